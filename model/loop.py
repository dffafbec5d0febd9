"""Edge-by-edge time-domain model of the charge-pump loop, with the controls that the logic drives."""

import json
import math

import numpy as np
from scipy.optimize import brentq

COUNT_MODULUS = 4096
# div16 counts from the first quadrature edge after its reset is released, so
# its first output edge comes about one quadrature cycle late
RELEASE_LATENCY_CYCLES = 2.0
# edges this close past the end of an advance still belong to it; the logic
# clock is derived from the reference, so its steps land on reference edges
EDGE_TOLERANCE_S = 1e-15
PHASE_TOLERANCE_CYCLES = 1e-9

_nodes, _weights = np.polynomial.legendre.leggauss(4)
GAUSS = tuple(zip(((_nodes + 1) / 2).tolist(), (_weights / 2).tolist()))


class CountOffsets:
    """Count minus whole periods of a window against its gate phase, as the ripple check measured them.

    Each entry holds one ck90 frequency. The entry nearest the running frequency
    is used, and within it the nearest gate phase, taken round the period.
    """

    def __init__(self, entries):
        if not isinstance(entries, list) or not entries:
            raise ValueError("count offsets must be a non-empty list of frequencies")
        self.entries = []
        for index, entry in enumerate(entries):
            if not isinstance(entry, dict):
                raise ValueError(f"count offset entry {index} is not an object")
            try:
                frequency = float(entry["frequency_hz"])
                phase = [float(value) for value in entry["phase"]]
                offset = [int(value) for value in entry["offset"]]
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"count offset entry {index} lacks frequency_hz, phase or offset") from None
            if any(int(value) != value for value in entry["offset"]):
                raise ValueError(f"count offset entry {index} holds an offset that is not whole")
            if not (math.isfinite(frequency) and frequency > 0) or not phase or len(phase) != len(offset):
                raise ValueError(f"count offset entry {index} is malformed")
            if any(not (0.0 <= value < 1.0) for value in phase):
                raise ValueError(f"count offset entry {index} holds a phase outside 0 to 1")
            self.entries.append((frequency, phase, offset))

    @classmethod
    def zero(cls):
        return cls([{"frequency_hz": 4e9, "phase": [0.0], "offset": [0]}])

    @classmethod
    def from_json(cls, path, corner):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except OSError as error:
            raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
        except ValueError as error:
            raise ValueError(f"{path}: not valid JSON ({error})") from None
        corners = data.get("corners") if isinstance(data, dict) else None
        if not isinstance(corners, dict) or corner not in corners:
            raise ValueError(f"{path}: no count offsets for corner {corner}")
        try:
            return cls(corners[corner])
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    def __call__(self, frequency_hz, phase):
        _, phases, offsets = min(self.entries, key=lambda entry: abs(entry[0] - frequency_hz))
        nearest = min(range(len(phases)), key=lambda index: abs((phases[index] - phase + 0.5) % 1.0 - 0.5))
        return offsets[nearest]


class Segment:
    """Filter voltages over an interval of constant input, v(s) = p + q s + sum a_k exp(l_k s)."""

    __slots__ = ("p", "q", "a", "p1", "q1", "b", "rates")

    def __init__(self, p, q, a, p1, q1, b, rates):
        self.p, self.q, self.a = p, q, a
        self.p1, self.q1, self.b = p1, q1, b
        self.rates = rates

    def vctrl(self, s):
        value = self.p + self.q * s
        for amplitude, rate in zip(self.a, self.rates):
            value += amplitude * math.exp(rate * s)
        return value

    def state(self, s):
        v1 = self.p1 + self.q1 * s
        for amplitude, rate in zip(self.b, self.rates):
            v1 += amplitude * math.exp(rate * s)
        return self.vctrl(s), v1


class Loop:
    """The loop from the reference input to the ripple count, advanced edge by edge.

    Times are seconds of model time, phases of the oscillator are in VCO cycles.
    With vctrl=None the filter starts discharged, as at power-up. Reference
    edges fall at reference_phase_s + k / reference_hz. Each mark reaches the
    counter gate_delay_s after the logic sets it, which places the gate phase.
    The counter holds two 12-bit counters on one window toggle: A counts ck90
    periods while the toggle is high and B while it is low, so every period
    between two marks goes to exactly one of them.
    """

    def __init__(self, parameters, reference_hz, *, frequency_offset_hz=0.0, counter_limit_hz=math.inf,
                 vctrl=None, reference_phase_s=0.0, gate_delay_s=0.0, count_offsets=None):
        if not (math.isfinite(reference_hz) and reference_hz > 0):
            raise ValueError("reference_hz must be positive and finite")
        if not (math.isfinite(frequency_offset_hz) and math.isfinite(reference_phase_s)):
            raise ValueError("frequency_offset_hz and reference_phase_s must be finite")
        if not counter_limit_hz > 0:
            raise ValueError("counter_limit_hz must be positive")
        if not (math.isfinite(gate_delay_s) and gate_delay_s >= 0):
            raise ValueError("gate_delay_s must be finite and not negative")
        self.parameters = parameters
        self.reference_hz = float(reference_hz)
        self.frequency_offset_hz = float(frequency_offset_hz)
        self.counter_limit_hz = float(counter_limit_hz)
        self.reference_phase_s = float(reference_phase_s)

        # filter
        start = 0.0 if vctrl is None else float(vctrl)
        if not math.isfinite(start):
            raise ValueError("vctrl must be finite")
        self.time = 0.0
        self.vctrl = start
        self.vc1 = start
        self._rail = 0
        self._preset_modes = _preset_modes(parameters)

        # oscillator and counter
        self.phase = 0.0
        self._oscillator_start = math.inf
        self._bias_since = math.inf
        self._vco_since = math.inf
        self._edges = [0.0, 0.0]
        self.count_a = 0
        self.count_b = 0
        self.gate_delay_s = float(gate_delay_s)
        self.count_offsets = CountOffsets.zero() if count_offsets is None else count_offsets
        self.gate_phase = None
        self._start_frequency = 0.0
        self.windows = 0
        self._gate_a = False
        self._window_open = False
        self._marks = []
        self._bypass_since = math.inf
        self.vwin_force = None

        # detector and divider
        self.errors = []
        self._running = False
        self._release = False
        self._up = False
        self._down = False
        self._down_edge = 0.0
        self._reset_at = math.inf
        self._pending = []
        self._feedback_phase = math.inf
        self._edge = math.ceil(-self.reference_phase_s * self.reference_hz - 1e-9)
        self._edge_event = self._reference_edge(self._edge)

        self.release_latency_cycles = RELEASE_LATENCY_CYCLES
        self._controls = dict(bias_en=False, vco_en=False, div_en=False, cp_en=False, cp_preset=False, band=31,
                              cnt_mark=False, cnt_clr=False, aac_fast=False)
        self._curve = None
        self.slow = self._slow_settled(self.vctrl)

    # controls
    def control(self, *, bias_en, vco_en, div_en, cp_en, cp_preset, band, cnt_mark, cnt_clr, aac_fast):
        new = dict(bias_en=bool(bias_en), vco_en=bool(vco_en), div_en=bool(div_en), cp_en=bool(cp_en),
                   cp_preset=bool(cp_preset), band=int(band), cnt_mark=bool(cnt_mark), cnt_clr=bool(cnt_clr),
                   aac_fast=bool(aac_fast))
        old = self._controls
        now = self.time
        if new["band"] != old["band"] or self._curve is None:
            self._curve = self.parameters.curve(new["band"])

        # bias and oscillator
        if new["bias_en"] and not old["bias_en"]:
            self._bias_since = now
        if not new["bias_en"]:
            self._bias_since = math.inf
        if new["vco_en"] and not old["vco_en"]:
            self._vco_since = now
        if not new["vco_en"]:
            self._vco_since = math.inf
        oscillating = self._oscillator_start <= now
        if new["bias_en"] and new["vco_en"]:
            if not (oscillating and old["bias_en"] and old["vco_en"]):
                self._oscillator_start = (max(self._bias_since + self.parameters.bias_delay_s, self._vco_since)
                                          + self.parameters.oscillator_delay_s)
        else:
            self._oscillator_start = math.inf

        # amplitude-loop bypass, whose opening steps the frequency
        if old["aac_fast"] and not new["aac_fast"]:
            self._bypass_since = now
        if new["aac_fast"] or not (new["bias_en"] and new["vco_en"]):
            self._bypass_since = math.inf

        # detector and divider
        enabled = new["bias_en"] and new["div_en"] and new["cp_en"]
        was_enabled = old["bias_en"] and old["div_en"] and old["cp_en"]
        if enabled and not was_enabled:
            self._release = True
        if not enabled:
            self._release = False
            self._running = False
            self._up = self._down = False
            self._reset_at = math.inf
            self._pending = []
            self._feedback_phase = math.inf
            self.errors = []
            self._schedule_reference()

        # counter
        if new["cnt_clr"]:
            self._edges = [0.0, 0.0]
            self._read()
            self._gate_a = False
            self._window_open = False
            self._marks = []
        elif new["cnt_mark"] and not old["cnt_mark"]:
            self._marks.append(now + self.gate_delay_s)
        self._controls = new

    @property
    def vwin(self):
        """Window comparator output, high while vctrl lies between vdd/4 and 3 vdd/4 and low while it is off."""
        if self.vwin_force is not None:
            return bool(self.vwin_force)
        c = self._controls
        vdd = self.parameters.vdd
        return c["bias_en"] and c["vco_en"] and vdd / 4 < self.vctrl < 3 * vdd / 4
    def start_settled(self, band):
        """Every block on and settled long ago, and the detector released on the next reference edge."""
        self.control(bias_en=True, vco_en=True, div_en=True, cp_en=True, cp_preset=False, band=band,
                     cnt_mark=False, cnt_clr=False, aac_fast=False)
        self._bias_since = -math.inf
        self._vco_since = -math.inf
        self._oscillator_start = -math.inf

    def use_parameters(self, parameters):
        """Continues the run on other block figures (a drift of temperature or supply, for example)."""
        self.parameters = parameters
        self._preset_modes = _preset_modes(parameters)
        self._curve = parameters.curve(self._controls["band"])
        if self._running:
            self._schedule_reference()

    def move_reference(self, seconds):
        """Every reference edge from the next one on comes later by seconds (earlier when negative)."""
        self.reference_phase_s += seconds
        if self._reference_edge(self._edge) < self.time:
            raise ValueError("the reference cannot move its next edge into the past")
        self._schedule_reference()

    # reference
    def _reference_edge(self, index):
        return self.reference_phase_s + index / self.reference_hz

    def _schedule_reference(self):
        edge = self._reference_edge(self._edge)
        if self._running:
            edge -= self.parameters.pump.feedback_shift(self.vctrl)
        self._edge_event = max(edge, self.time)

    # oscillator
    def _oscillating(self):
        return self._oscillator_start <= self.time

    def frequency(self):
        if not self._oscillating():
            return 0.0
        return self._curve(self.vctrl) + self.frequency_offset_hz + self._amplitude(self.time) + self._slow_now()

    # slow part of the tuning response
    def _slow_settled(self, vctrl):
        p = self.parameters
        return p.slow_gain_hz_per_v * (vctrl - p.slow_reference_v)

    def _slow_held(self):
        # with the bypass closed the amplitude loop settles within tens of ns, taken here as at once
        return self._controls["aac_fast"] or not self._oscillating()

    def _slow_now(self):
        return self._slow_settled(self.vctrl) if self._slow_held() else self.slow

    def _slow_at(self, segment, s):
        """Frequency offset of the slow tuning term s into the segment, from self.slow at its start."""
        p = self.parameters
        if p.slow_gain_hz_per_v == 0.0:
            return 0.0
        if self._slow_held():
            return self._slow_settled(segment.vctrl(s))
        tau, gain = p.slow_tau_s, p.slow_gain_hz_per_v
        decay = math.exp(-s / tau)
        value = self.slow * decay + gain * (segment.p - p.slow_reference_v) * (1 - decay)
        value += gain * segment.q * (s - tau * (1 - decay))
        for amplitude, rate in zip(segment.a, segment.rates):
            share = 1 + rate * tau
            if abs(share) < 1e-9:
                value += gain * amplitude * s / tau * decay
            else:
                value += gain * amplitude * (math.exp(rate * s) - decay) / share
        return value

    def _amplitude(self, time):
        p = self.parameters
        shift = 0.0
        if p.amplitude_tau_s > 0:
            shift += p.amplitude_shift_hz * math.exp(-(time - self._oscillator_start) / p.amplitude_tau_s)
        if time >= self._bypass_since and p.bypass_tau_s > 0:
            shift += p.bypass_step_hz * math.exp(-(time - self._bypass_since) / p.bypass_tau_s)
        return shift

    def _phase_gain(self, segment, s):
        """VCO cycles from the start of the segment to s."""
        if s <= 0:
            return 0.0
        curve = self._curve
        total = 0.0
        for node, weight in GAUSS:
            total += weight * curve(segment.vctrl(node * s))
        if self.parameters.slow_gain_hz_per_v != 0.0:
            for node, weight in GAUSS:
                total += weight * self._slow_at(segment, node * s)
        total = (total + self.frequency_offset_hz) * s
        tau = self.parameters.amplitude_tau_s
        if tau > 0:
            settled = self.time - self._oscillator_start
            total += (self.parameters.amplitude_shift_hz * tau
                      * (math.exp(-settled / tau) - math.exp(-(settled + s) / tau)))
        tau = self.parameters.bypass_tau_s
        if self.time >= self._bypass_since and tau > 0:
            opened = self.time - self._bypass_since
            total += (self.parameters.bypass_step_hz * tau
                      * (math.exp(-opened / tau) - math.exp(-(opened + s) / tau)))
        return total

    def _rate(self, segment, s):
        return (self._curve(segment.vctrl(s)) + self.frequency_offset_hz + self._amplitude(self.time + s)
                + self._slow_at(segment, s))

    def _phase_crossing(self, segment, target, span):
        """Offset s in (0, span] at which the phase gain reaches target."""
        s = min(span, max(target / max(self._rate(segment, 0.0), 1.0), 0.0))
        low, high = 0.0, span
        for _ in range(30):
            miss = self._phase_gain(segment, s) - target
            if abs(miss) < PHASE_TOLERANCE_CYCLES:
                return s
            if miss > 0:
                high = s
            else:
                low = s
            step = s - miss / self._rate(segment, s)
            s = step if low < step < high else (low + high) / 2
        return brentq(lambda x: self._phase_gain(segment, x) - target, low, high, xtol=1e-18)

    # filter
    def _current(self):
        pump = self.parameters.pump
        if self._running and not self._controls["cp_preset"]:
            if not (self._up or self._down):
                return 0.0
            up, down = pump.currents(self.vctrl)
            return (up if self._up else 0.0) - (down if self._down else 0.0)
        return pump.standby_leak_a

    def _segment(self, current):
        p = self.parameters
        v, v1 = self.vctrl, self.vc1
        if self._controls["cp_preset"] and self._controls["bias_en"]:
            self._rail = 0
            vectors, inverse, rates = self._preset_modes
            settle = p.preset_v + current * p.preset_ohm
            d0, d1 = v - settle, v1 - settle
            c0 = inverse[0][0] * d0 + inverse[0][1] * d1
            c1 = inverse[1][0] * d0 + inverse[1][1] * d1
            return Segment(settle, 0.0, (vectors[0][0] * c0, vectors[0][1] * c1),
                           settle, 0.0, (vectors[1][0] * c0, vectors[1][1] * c1), rates)

        if self._rail:
            rail = p.vdd if self._rail > 0 else 0.0
            hold = (rail - v1) / p.r1_ohm
            if (current >= hold) if self._rail > 0 else (current <= hold):
                return Segment(rail, 0.0, (), rail, 0.0, (v1 - rail,), (-1 / (p.r1_ohm * p.c1_f),))
            self._rail = 0

        total = p.c1_f + p.c2_f
        tau = p.r1_ohm * p.c1_f * p.c2_f / total
        charge = p.c1_f * v1 + p.c2_f * v
        settled = current * tau / p.c2_f
        excess = v - v1 - settled
        slope = current / total
        return Segment((charge + p.c1_f * settled) / total, slope, (p.c1_f * excess / total,),
                       (charge - p.c2_f * settled) / total, slope, (-p.c2_f * excess / total,), (-1 / tau,))

    def _rail_crossing(self, segment, span):
        if self._rail or self._controls["cp_preset"] and self._controls["bias_en"]:
            return None
        end = segment.vctrl(span)
        vdd = self.parameters.vdd
        if end > vdd:
            return brentq(lambda s: segment.vctrl(s) - vdd, 0.0, span, xtol=1e-18), 1
        if end < 0.0:
            return brentq(segment.vctrl, 0.0, span, xtol=1e-18), -1
        return None

    # events
    def advance(self, until_s):
        until = float(until_s)
        if not math.isfinite(until):
            raise ValueError("until_s must be finite")
        if until < self.time:
            raise ValueError("advance cannot go back in time")
        while True:
            if until < self._edge_event <= until + EDGE_TOLERANCE_S:
                until = self._edge_event
            oscillating = self._oscillating()
            end = min(until, self._edge_event, self._reset_at)
            if self._marks and self._marks[0] < end:
                end = max(self._marks[0], self.time)
            if self.time < self._oscillator_start < end:
                end = self._oscillator_start
            span = max(end - self.time, 0.0)
            current = self._current()
            segment = self._segment(current)
            event = None

            rail = self._rail_crossing(segment, span) if span > 0 else None
            if rail is not None:
                span, event = rail[0], ("rail", rail[1])

            gain = 0.0
            if oscillating and span > 0:
                gain = self._phase_gain(segment, span)
                if self._feedback_phase - self.phase <= gain:
                    span = self._phase_crossing(segment, self._feedback_phase - self.phase, span)
                    gain = self._feedback_phase - self.phase
                    event = ("feedback",)

            self._count(gain)
            self.slow = self._slow_at(segment, span) if self.parameters.slow_gain_hz_per_v != 0.0 else 0.0
            self.vctrl, self.vc1 = segment.state(span)
            self.phase += gain
            if event is None:
                self.time = max(end, self.time)
            else:
                self.time += span

            if event is not None and event[0] == "rail":
                self._rail = event[1]
                self.vctrl = self.parameters.vdd if event[1] > 0 else 0.0
                continue
            if event is not None and event[0] == "feedback":
                self.phase = self._feedback_phase
                self._feedback_phase += self.parameters.divide
                self._on_feedback()
                continue
            handled = False
            if self._marks and self._marks[0] <= self.time:
                self._marks.pop(0)
                self._on_mark()
                handled = True
            if self._reset_at <= self.time:
                self._up = self._down = False
                self._reset_at = math.inf
                handled = True
            if self._edge_event <= self.time:
                self._on_reference()
                handled = True
            if not handled and self.time >= until:
                return

    def _read(self):
        self.count_a = math.floor(self._edges[0]) % COUNT_MODULUS
        self.count_b = math.floor(self._edges[1]) % COUNT_MODULUS

    def _count(self, gain):
        c = self._controls
        if gain <= 0 or not (c["div_en"] and c["bias_en"]) or c["cnt_clr"]:
            return
        edges = math.floor((self.phase + gain) / 2) - math.floor(self.phase / 2)
        # past its limit the first counter stage misses every other edge
        if self.counter_limit_hz < math.inf and self.frequency() / 2 > self.counter_limit_hz:
            edges /= 2
        self._edges[0 if self._gate_a else 1] += edges
        self._read()

    def _on_mark(self):
        """A mark's rise reaching the counter closes the open window, if any, and opens the other counter's.

        The window that closes gets the count offset of its gate phase. A mark decided early hands
        the periods it skips from the closing counter to the opening one.
        """
        if self._controls["cnt_clr"]:
            return
        closing, opening = (0, 1) if self._gate_a else (1, 0)
        lead = self.mark_lead()
        self._edges[closing] -= lead
        self._edges[opening] += lead
        if self._window_open:
            self._edges[closing] += self.window_offset(self._start_frequency, self.gate_phase)
            self.windows += 1
        self._gate_a = not self._gate_a
        self._window_open = True
        self.gate_phase = (self.phase / 2) % 1.0
        self._start_frequency = self.frequency() / 2
        self._read()

    def window_offset(self, frequency_hz, phase):
        """Count offset of the window that closes now, from its ck90 frequency and gate phase."""
        return self.count_offsets(frequency_hz, phase)

    def mark_lead(self):
        """ck90 periods by which the mark now reaching the counter is decided early."""
        return 0

    def _on_reference(self):
        edge = self._reference_edge(self._edge)
        self._edge += 1
        if self._running:
            if self._reset_at < math.inf:
                self._pending.append(edge)
            elif self._down and not self._up:
                self._up = True
                self._reset_at = self.time + self.parameters.pump.reset_pulse_s
                self.errors.append((edge, self._down_edge - edge))
            else:
                self._up = True
                self._pending.append(edge)
        elif self._release:
            self._release = False
            self._running = True
            self._feedback_phase = self.phase + self.parameters.divide + self.release_latency_cycles
        self._schedule_reference()

    def _on_feedback(self):
        edge = self.time
        for reference in self._pending:
            self.errors.append((reference, edge - reference))
        self._pending = []
        if self._reset_at < math.inf:
            return
        if self._up and not self._down:
            self._down = True
            self._reset_at = edge + self.parameters.pump.reset_pulse_s
        elif not self._down:
            self._down = True
            self._down_edge = edge


def _preset_modes(parameters):
    """Eigenvectors, their inverse and the rates of the filter with the preset resistor across it."""
    p = parameters
    matrix = np.array([[-(1 / p.preset_ohm + 1 / p.r1_ohm) / p.c2_f, 1 / (p.r1_ohm * p.c2_f)],
                       [1 / (p.r1_ohm * p.c1_f), -1 / (p.r1_ohm * p.c1_f)]])
    rates, vectors = np.linalg.eig(matrix)
    inverse = np.linalg.inv(vectors)
    return vectors.real.tolist(), inverse.real.tolist(), tuple(rates.real.tolist())
