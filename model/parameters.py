"""Measured block figures that the loop model runs on, and their JSON form."""

import bisect
import dataclasses
import json
import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

BANDS = 32
GAIN_SPAN_V = 0.025
# files written before the bypass step or the slow tuning term was measured hold none of these fields
OPTIONAL = {"bypass_step_hz": 0.0, "bypass_tau_s": 1e-9, "slow_gain_hz_per_v": 0.0, "slow_tau_s": 1e-6,
            "slow_reference_v": 0.6}


def _array(name, value):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _number(name, value, low=-math.inf, low_open=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    if value < low or (low_open and value == low):
        raise ValueError(f"{name} is {value:g}, below its least value {low:g}")
    return value


def _increasing(name, array):
    if len(array) < 2 or np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must hold at least two strictly increasing values")


class Linear:
    """Piecewise-linear table held at its end values, for scalar use in the event loop."""

    def __init__(self, x, y):
        self.x = [float(value) for value in x]
        self.y = [float(value) for value in y]

    def __call__(self, x):
        if x <= self.x[0]:
            return self.y[0]
        if x >= self.x[-1]:
            return self.y[-1]
        index = bisect.bisect_right(self.x, x) - 1
        x0 = self.x[index]
        return self.y[index] + (self.y[index + 1] - self.y[index]) * (x - x0) / (self.x[index + 1] - x0)


class Curve:
    """Tuning curve of one measured band: monotone cubic between points, held at the ends.

    The oscillator is never credited with tuning outside the measured span, so a
    loop that needs vctrl beyond it runs against the end frequency.
    """

    def __init__(self, vctrl, frequency):
        self.x = [float(value) for value in vctrl]
        self.low = float(frequency[0])
        self.high = float(frequency[-1])
        coefficients = PchipInterpolator(np.asarray(vctrl, float), np.asarray(frequency, float)).c
        self.c = [tuple(float(value) for value in coefficients[:, index]) for index in range(len(self.x) - 1)]

    def __call__(self, v):
        if v <= self.x[0]:
            return self.low
        if v >= self.x[-1]:
            return self.high
        index = bisect.bisect_right(self.x, v) - 1
        c3, c2, c1, c0 = self.c[index]
        h = v - self.x[index]
        return ((c3 * h + c2) * h + c1) * h + c0


class Blend:
    """Band between (or beyond) two measured bands, linear in 1/f^2 because capacitance is linear in code."""

    def __init__(self, lower, upper, weight):
        self.lower = lower
        self.upper = upper
        self.weight = weight

    def __call__(self, v):
        inverse = (1 - self.weight) / self.lower(v) ** 2 + self.weight / self.upper(v) ** 2
        if inverse <= 0:
            raise ValueError("band lies too far outside the measured bands to extrapolate")
        return 1 / math.sqrt(inverse)


@dataclasses.dataclass
class Pump:
    vctrl_v: np.ndarray
    up_a: np.ndarray
    down_a: np.ndarray
    offset_s: np.ndarray
    gain_c_per_s: np.ndarray
    reset_pulse_s: float
    standby_leak_a: float

    def __post_init__(self):
        for field in ("vctrl_v", "up_a", "down_a", "offset_s", "gain_c_per_s"):
            setattr(self, field, _array("pump " + field, getattr(self, field)))
        _increasing("pump vctrl_v", self.vctrl_v)
        for field in ("up_a", "down_a", "offset_s", "gain_c_per_s"):
            if len(getattr(self, field)) != len(self.vctrl_v):
                raise ValueError(f"pump {field} and vctrl_v differ in length")
        for field in ("up_a", "down_a", "gain_c_per_s"):
            if np.any(getattr(self, field) <= 0):
                raise ValueError(f"pump {field} must be positive")
        self.reset_pulse_s = _number("pump reset_pulse_s", self.reset_pulse_s, 0.0)
        self.standby_leak_a = _number("pump standby_leak_a", self.standby_leak_a)
        self.up = Linear(self.vctrl_v, self.up_a)
        self.down = Linear(self.vctrl_v, self.down_a)
        self.offset = Linear(self.vctrl_v, self.offset_s)
        self.gain = Linear(self.vctrl_v, self.gain_c_per_s)

    def currents(self, vctrl):
        """Switched up and down currents at vctrl, scaled so that their mean is the pulsed gain.

        The pulsed gain (charge per second of phase error, measured with real
        edges) differs from the static currents. The model keeps the measured
        up-to-down ratio and takes the magnitude from the pulsed gain, so the
        loop gain is the one the linear loop uses.
        """
        up = self.up(vctrl)
        down = self.down(vctrl)
        scale = 2 * self.gain(vctrl) / (up + down)
        return scale * up, scale * down

    def feedback_shift(self, vctrl):
        """Shift of the feedback edge, as the detector sees it, that moves the zero-charge phase to offset_s.

        The up-down mismatch through the reset pulse already sets a zero-charge
        phase of its own; the measured offset includes it, so only the rest is
        added.
        """
        up, down = self.up(vctrl), self.down(vctrl)
        if down >= up:
            mismatch = self.reset_pulse_s * (down - up) / up
        else:
            mismatch = self.reset_pulse_s * (down - up) / down
        return mismatch - self.offset(vctrl)

    def to_dict(self):
        return {"vctrl_v": self.vctrl_v.tolist(), "up_a": self.up_a.tolist(), "down_a": self.down_a.tolist(),
                "offset_s": self.offset_s.tolist(), "gain_c_per_s": self.gain_c_per_s.tolist(),
                "reset_pulse_s": self.reset_pulse_s, "standby_leak_a": self.standby_leak_a}


@dataclasses.dataclass
class Parameters:
    vdd: float
    divide: int
    r1_ohm: float
    c1_f: float
    c2_f: float
    preset_v: float
    preset_ohm: float
    pump: Pump
    tuning: dict
    bias_delay_s: float
    oscillator_delay_s: float
    amplitude_tau_s: float
    amplitude_shift_hz: float
    bypass_step_hz: float = OPTIONAL["bypass_step_hz"]
    bypass_tau_s: float = OPTIONAL["bypass_tau_s"]
    # The tables hold the oscillator's fast response to vctrl, from decks whose amplitude loop was
    # settled at slow_reference_v. With the bypass open the amplitude loop then moves the frequency
    # by slow_gain_hz_per_v of the change in vctrl over slow_tau_s.
    slow_gain_hz_per_v: float = OPTIONAL["slow_gain_hz_per_v"]
    slow_tau_s: float = OPTIONAL["slow_tau_s"]
    slow_reference_v: float = OPTIONAL["slow_reference_v"]

    def __post_init__(self):
        self.vdd = _number("vdd", self.vdd, 0.0, low_open=True)
        if isinstance(self.divide, bool) or not isinstance(self.divide, (int, np.integer)) or self.divide < 2:
            raise ValueError("divide must be an integer of 2 or more")
        self.divide = int(self.divide)
        for field in ("r1_ohm", "c1_f", "c2_f", "preset_ohm"):
            setattr(self, field, _number(field, getattr(self, field), 0.0, low_open=True))
        self.preset_v = _number("preset_v", self.preset_v, 0.0)
        for field in ("bias_delay_s", "oscillator_delay_s", "amplitude_tau_s", "bypass_tau_s"):
            setattr(self, field, _number(field, getattr(self, field), 0.0))
        self.amplitude_shift_hz = _number("amplitude_shift_hz", self.amplitude_shift_hz)
        self.bypass_step_hz = _number("bypass_step_hz", self.bypass_step_hz)
        self.slow_gain_hz_per_v = _number("slow_gain_hz_per_v", self.slow_gain_hz_per_v)
        self.slow_tau_s = _number("slow_tau_s", self.slow_tau_s, 0.0, low_open=True)
        self.slow_reference_v = _number("slow_reference_v", self.slow_reference_v, 0.0)
        if not isinstance(self.pump, Pump):
            raise ValueError("pump must be a Pump")
        if not isinstance(self.tuning, dict) or not self.tuning:
            raise ValueError("tuning must map at least one band to its table")
        tuning = {}
        for band, table in self.tuning.items():
            if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
                raise ValueError(f"band {band!r} is not a code from 0 to {BANDS - 1}")
            try:
                vctrl, frequency = table
            except (TypeError, ValueError):
                raise ValueError(f"band {band}: the table must be a pair of vctrl and frequency lists") from None
            vctrl = _array(f"band {band} vctrl_v", vctrl)
            frequency = _array(f"band {band} frequency_hz", frequency)
            _increasing(f"band {band} vctrl_v", vctrl)
            if len(frequency) != len(vctrl):
                raise ValueError(f"band {band}: vctrl and frequency differ in length")
            if np.any(frequency <= 0):
                raise ValueError(f"band {band}: frequencies must be positive")
            tuning[int(band)] = (vctrl, frequency)
        self.tuning = dict(sorted(tuning.items()))
        self._curves = {}

    # tuning
    def curve(self, band):
        """Scalar function vctrl -> VCO frequency in Hz for a band code."""
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
            raise ValueError(f"band {band!r} is not a code from 0 to {BANDS - 1}")
        band = int(band)
        if band not in self._curves:
            if band in self.tuning:
                self._curves[band] = Curve(*self.tuning[band])
            else:
                measured = list(self.tuning)
                if len(measured) < 2:
                    raise ValueError(f"band {band} is not measured and one band alone cannot be interpolated")
                position = bisect.bisect_left(measured, band)
                position = min(max(position, 1), len(measured) - 1)
                lower, upper = measured[position - 1], measured[position]
                self._curves[band] = Blend(self.curve(lower), self.curve(upper), (band - lower) / (upper - lower))
        return self._curves[band]

    def tuning_span(self, band):
        """vctrl points of the band's table, or of the measured bands it is interpolated from."""
        curve = self.curve(band)
        if isinstance(curve, Blend):
            return np.union1d(curve.lower.x, curve.upper.x)
        return np.array(curve.x)

    def lock_voltage(self, band, frequency_hz):
        """vctrl at which the band runs at frequency_hz, inside its measured span."""
        span = self.tuning_span(band)
        low, high = float(span[0]), float(span[-1])
        curve = self.curve(band)
        miss_low, miss_high = curve(low) - frequency_hz, curve(high) - frequency_hz
        if miss_low * miss_high > 0:
            raise ValueError(f"band {band} does not reach {frequency_hz / 1e9:.4f} GHz between {low} and {high} V")
        return brentq(lambda v: curve(v) - frequency_hz, low, high, xtol=1e-9)

    def frequency(self, band, vctrl):
        curve = self.curve(band)
        if np.ndim(vctrl) == 0:
            return curve(float(vctrl))
        return np.array([curve(float(v)) for v in np.ravel(vctrl)]).reshape(np.shape(vctrl))

    def local_gain(self, band, vctrl):
        curve = self.curve(band)
        return (curve(vctrl + GAIN_SPAN_V) - curve(vctrl - GAIN_SPAN_V)) / (2 * GAIN_SPAN_V)

    # JSON
    def to_dict(self):
        return {"vdd": self.vdd, "divide": self.divide, "r1_ohm": self.r1_ohm, "c1_f": self.c1_f,
                "c2_f": self.c2_f, "preset_v": self.preset_v, "preset_ohm": self.preset_ohm,
                "pump": self.pump.to_dict(),
                "tuning": {str(band): {"vctrl_v": vctrl.tolist(), "frequency_hz": frequency.tolist()}
                           for band, (vctrl, frequency) in self.tuning.items()},
                "bias_delay_s": self.bias_delay_s, "oscillator_delay_s": self.oscillator_delay_s,
                "amplitude_tau_s": self.amplitude_tau_s, "amplitude_shift_hz": self.amplitude_shift_hz,
                "bypass_step_hz": self.bypass_step_hz, "bypass_tau_s": self.bypass_tau_s,
                "slow_gain_hz_per_v": self.slow_gain_hz_per_v, "slow_tau_s": self.slow_tau_s,
                "slow_reference_v": self.slow_reference_v}

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(self.to_dict(), handle, indent=1)
            handle.write("\n")

    @classmethod
    def from_dict(cls, data):
        if isinstance(data, dict):
            data = {**OPTIONAL, **data}
        data = _exact_keys("parameters", data, [field.name for field in dataclasses.fields(cls)])
        pump = _exact_keys("pump", data["pump"], [field.name for field in dataclasses.fields(Pump)])
        tuning_data = data["tuning"]
        if not isinstance(tuning_data, dict):
            raise ValueError("tuning must be an object of bands")
        tuning = {}
        for key, table in tuning_data.items():
            try:
                band = int(key)
            except ValueError:
                raise ValueError(f"tuning key {key!r} is not a band code") from None
            if str(band) != key.strip():
                raise ValueError(f"tuning key {key!r} is not a band code")
            table = _exact_keys(f"band {key}", table, ["vctrl_v", "frequency_hz"])
            tuning[band] = (table["vctrl_v"], table["frequency_hz"])
        values = dict(data)
        values["pump"] = Pump(**pump)
        values["tuning"] = tuning
        return cls(**values)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle, parse_constant=_reject_constant)
        except OSError as error:
            raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
        except ValueError as error:
            raise ValueError(f"{path}: not valid JSON ({error})") from None
        try:
            return cls.from_dict(data)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None


def _reject_constant(name):
    raise ValueError(f"{name} is not a finite number")


def _exact_keys(name, data, keys):
    if not isinstance(data, dict):
        raise ValueError(f"{name} must be a JSON object")
    missing = [key for key in keys if key not in data]
    unknown = [key for key in data if key not in keys]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{name} holds unknown keys {', '.join(unknown)}")
    return data
