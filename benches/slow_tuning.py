"""Slow part of the oscillator's tuning response: a vctrl step against an unstepped run from the same start."""

import math
import os
import re

import numpy as np
from scipy.optimize import minimize_scalar

from benches import spice
from measure import edges, waveform

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "slow_tuning.sp")
STEP_AT = 20e-9
VARACTOR_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "varactor_load.sp")
# The varactors' own deck starts at the operating point with the amplitude loop preset, as the model
# bench's tuning decks do, so its oscillator runs within about 1 ns. At tt a step at 3 ns read
# 171 fF and one at 20 ns 169 fF (band 12 at 0.4263 V).
VARACTOR_STEP_AT = 3e-9
SPAN = 0.05
# the steady core's track starts this long after the kick
TRACK_FROM = 3e-9

# frequency and amplitude are averaged over windows of this many tank cycles
TRACK_CYCLES = 16
# The oscillator's load on vctrl is the charge its varactors take within this window of a step,
# about the time over which the filter shares a pump pulse between C2 and C1.
LOAD_WINDOW = 10e-9
LOAD_BEFORE = 1e-9
# Once the step parts their frequencies, the two cores drift apart in phase, and the charge between
# them ripples at the tank's frequency, by about 4 fF more of the result each ns (40 fF at 10 ns at
# tt). The model bench takes its mean over the window's last ns, about eight tank periods.
LOAD_AVERAGE = 1e-9
# the instant gain is read this long after the step, once vctrl and the tank have followed it
INSTANT_FROM = 2e-9
INSTANT_TO = 5e-9
TAU_RANGE = (2e-9, 1e-3)
# a time constant this many times the track's span is not resolved by the track
RESOLVED_SPANS = 3.0
LEAST_POINTS = 8


def tank_track(time, tank, start, stop, cycles=TRACK_CYCLES):
    """Window centres, frequency and peak amplitude of the tank from start to stop, over windows of
    cycles rising edges each, the first window opening at the first rising edge after start."""
    time, tank = edges.check_waveform(time, tank)
    if not (cycles >= 1 and start < stop):
        raise ValueError("a track needs whole cycles and a start before its stop")
    rising = edges.crossings(time, tank, 0.0, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    marks = rising[::cycles]
    if len(marks) < LEAST_POINTS + 1:
        raise ValueError(f"{len(rising)} tank cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                         f"too few for a track")
    centres = 0.5 * (marks[1:] + marks[:-1])
    frequency = cycles / np.diff(marks)
    amplitude = np.array([0.5 * np.ptp(tank[(time >= early) & (time < late)]) for early, late in
                          zip(marks[:-1], marks[1:])])
    return centres, frequency, amplitude


def difference(stepped, unstepped):
    """The stepped track less the unstepped one, interpolated on the stepped track's times, over
    the span both cover."""
    time, value = (np.asarray(part, dtype=float) for part in stepped)
    base_time, base = (np.asarray(part, dtype=float) for part in unstepped)
    time, value = edges.check_waveform(time, value)
    base_time, base = edges.check_waveform(base_time, base)
    inside = (time >= base_time[0]) & (time <= base_time[-1])
    if np.count_nonzero(inside) < LEAST_POINTS:
        raise ValueError("the two tracks share too little time")
    return time[inside], value[inside] - np.interp(time[inside], base_time, base)


def slow_fit(time, shift, step_at, span):
    """Instant gain, slow gain and time constant of shift(t) = span (instant + slow (1 - exp(-t' / tau))),
    t' the time since step_at, fitted from INSTANT_FROM after the step on.

    The instant gain is also read alone as the mean over INSTANT_FROM to INSTANT_TO.
    A track that is short, not finite, unordered or that cannot resolve tau fails.
    """
    time, shift = edges.check_waveform(time, shift)
    if not (math.isfinite(span) and span != 0 and math.isfinite(step_at)):
        raise ValueError("the vctrl step must be finite and not zero")
    after = time - step_at
    first = (after >= INSTANT_FROM) & (after <= INSTANT_TO)
    if np.count_nonzero(first) < 2:
        raise ValueError("too few track points just after the step to read the instant gain")
    used = after >= INSTANT_FROM
    after, shift = after[used], shift[used] / span
    if len(after) < LEAST_POINTS or after[-1] < 10 * INSTANT_TO:
        raise ValueError(f"the track ends {after[-1] * 1e9:.1f} ns after the step, too short for the slow fit")

    def solve(tau):
        basis = np.column_stack([np.ones_like(after), 1 - np.exp(-after / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, shift, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - shift) ** 2))

    grid = np.geomspace(*TAU_RANGE, 200)
    costs = [solve(tau)[1] for tau in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    found = minimize_scalar(lambda x: solve(math.exp(x))[1], bounds=(math.log(low), math.log(high)),
                            method="bounded", options={"xatol": 1e-6})
    tau = math.exp(found.x)
    (instant, slow), cost = solve(tau)
    if tau > RESOLVED_SPANS * after[-1]:
        raise ValueError(f"the slow time constant ({tau * 1e6:.2f} us) is beyond what a track of "
                         f"{after[-1] * 1e9:.0f} ns resolves")
    residual = math.sqrt(cost / len(after))
    return {"instant_hz_per_v": float(np.mean(shift[(after >= INSTANT_FROM) & (after <= INSTANT_TO)])),
            "fast_hz_per_v": float(instant), "slow_gain_hz_per_v": float(slow), "slow_tau_s": tau,
            "residual_hz_per_v": residual}


def load_capacitance(time, steady, stepped, step_at, span, window=LOAD_WINDOW, average=0.0):
    """Capacitance that the oscillator puts on vctrl: the charge that the stepped source delivers
    beyond the steady one from just before the step to window after it, over the step. With
    average, the charge is its mean over the last average of the window.

    Currents are ngspice's source currents, which flow into the source's positive node, so the
    charge into the circuit is their negative integral.
    """
    time, steady = edges.check_waveform(time, steady)
    _, stepped = edges.check_waveform(time, stepped)
    if not (math.isfinite(span) and span != 0 and window > 0 and 0 <= average < window):
        raise ValueError("the vctrl step must be finite and not zero, the window positive and the "
                         "average shorter than the window")
    start, stop = step_at - LOAD_BEFORE, step_at + window
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"the currents do not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    grid = np.linspace(start, stop, 4001)
    delivered = -(np.interp(grid, time, stepped) - np.interp(grid, time, steady))
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(grid))])
    capacitance = float(np.mean(charge[grid >= stop - average]) if average else charge[-1]) / span
    if not capacitance > 0:
        raise ValueError(f"the oscillator's load on vctrl reads {capacitance * 1e15:.1f} fF, not positive")
    return capacitance


def _filled(path, corner, values, presets):
    """A plain deck with the corner's includes left to spice.run, its parameters set to values and
    both cores' presets of the nodes in presets."""
    with open(path) as handle:
        text = handle.read()
    title, body = text.split("\n", 1)
    if body.count(".include corner.spice\n") != 1:
        raise spice.SimulationError(f"{path}: no single include of corner.spice to replace")
    body = body.replace(".include corner.spice\n", "")
    for name, value in values.items():
        body, count = re.subn(rf"(?<=[ .]){name}=\S+", f"{name}={value}", body, count=1)
        if count != 1:
            raise spice.SimulationError(f"{path}: no parameter {name}")
    for node, value in presets.items():
        for prefix in ("xsteady.", "xstepped."):
            name = prefix + node if node != "vtail" else {"xsteady.": "vtails", "xstepped.": "vtail"}[prefix]
            body, count = re.subn(rf"v\({re.escape(name)}\)=\S+", f"v({name})={value:.5f}", body)
            if count != 1:
                raise spice.SimulationError(f"{path}: no preset of {name}")
    return title, body.replace("\n.end\n", "\n")


def _band_bits(code):
    return {f"b{bit}": str(code >> bit & 1) for bit in range(5)}


def deck(corner, state, span=SPAN):
    """The plain deck with the corner's includes, the lock state's band, vctrl and amplitude-loop
    presets, and the step."""
    values = {"vdd": f"{corner.vdd:.4f}", "vlock": f"{state['vlock']:.6f}", "span": f"{span:.4f}",
              "step_at": f"{STEP_AT:.4e}", **_band_bits(state["code"])}
    return _filled(DECK, corner, values, state["filt"])


def varactor_deck(corner, band, vctrl, held, span=SPAN):
    """The varactors' own deck at a band and vctrl, the amplitude loop preset to held."""
    values = {"vdd": f"{corner.vdd:.4f}", "vlock": f"{vctrl:.6f}", "span": f"{span:.4f}",
              "step_at": f"{VARACTOR_STEP_AT:.4e}", **_band_bits(band)}
    return _filled(VARACTOR_DECK, corner, values, held)


def running(time, tank, start, stop, gap=0.25e-9):
    """Whether the tank oscillates throughout start to stop: rising edges no more than gap apart,
    from gap or less after start to gap or less before stop."""
    rising = edges.crossings(*edges.check_waveform(time, tank), 0.0, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    return bool(len(rising) >= 2 and rising[0] - start <= gap and stop - rising[-1] <= gap
                and np.max(np.diff(rising)) <= gap)


def varactor_load(corner, band, vctrl, held, span=SPAN):
    """The varactors' load on vctrl at a band and vctrl, from a short deck of their own that starts
    at the operating point with the amplitude loop preset to held."""
    name = f"varactors_b{band:02d}_{int(round(vctrl * 1000)):03d}"
    _, body = varactor_deck(corner, band, vctrl, held, span)
    spice.run(corner, name, body)
    path = os.path.join(corner.folder, "varactor_load.txt")
    table = waveform.read_table(path, ["tank", "steady", "stepped"])
    os.replace(path, os.path.join(corner.folder, name + ".table.txt"))
    if not running(table["time"], table["tank"], VARACTOR_STEP_AT - LOAD_BEFORE, VARACTOR_STEP_AT + LOAD_WINDOW):
        raise spice.SimulationError(f"{name}: the oscillator does not run through the step's window")
    return load_capacitance(table["time"], table["steady"], table["stepped"], VARACTOR_STEP_AT, span,
                            average=LOAD_AVERAGE)


def measure(corner, state, span=SPAN):
    """Instant gain, slow gain and time constant of the tuning response at the lock state."""
    _, body = deck(corner, state, span)
    spice.run(corner, "slow_tuning", body)
    path = os.path.join(corner.folder, "slow_tuning.txt")
    table = waveform.read_table(path, ["steady", "stepped", "steady_current", "stepped_current"])
    os.replace(path, os.path.join(corner.folder, "slow_tuning.table.txt"))
    end = table["time"][-1]
    steady = tank_track(table["time"], table["steady"], TRACK_FROM, end)
    stepped = tank_track(table["time"], table["stepped"], TRACK_FROM, end)
    time, shift = difference(stepped[:2], steady[:2])
    _, amplitude = difference((stepped[0], stepped[2]), (steady[0], steady[2]))
    np.savetxt(os.path.join(corner.folder, "slow_tuning.difference.txt"), np.column_stack([time, shift, amplitude]),
               header="time_s frequency_difference_hz amplitude_difference_v")
    found = slow_fit(time, shift, STEP_AT, span)
    found["amplitude_v"] = float(np.mean(amplitude[time > end - 20e-9]))
    found["load_f"] = load_capacitance(table["time"], table["steady_current"], table["stepped_current"], STEP_AT, span)
    return found


def describe(found, span=SPAN):
    return (f"a {span * 1e3:+.0f} mV step of vctrl moves the frequency by {found['instant_hz_per_v'] / 1e6:.1f} MHz/V "
            f"2 to 5 ns after it, then by {found['slow_gain_hz_per_v'] / 1e6:+.2f} MHz/V more with tau "
            f"{found['slow_tau_s'] * 1e9:.1f} ns (fit from {found['fast_hz_per_v'] / 1e6:.1f} MHz/V, rms residual "
            f"{found['residual_hz_per_v'] / 1e6:.2f} MHz/V), the amplitude by "
            f"{found['amplitude_v'] / span * 1e3:+.1f} mV/V at the end, and the varactors load vctrl with "
            f"{found['load_f'] * 1e15:.0f} fF over {LOAD_WINDOW * 1e9:.0f} ns")


def stand_in(body, found):
    """A phase-domain deck whose stand-in carries the slow term, from the deck without it."""
    line = re.search(r"^xfeedback .*\n(\+ .*\n)*", body, re.MULTILINE)
    if not line:
        raise spice.SimulationError("no stand-in in the phase-domain deck")
    term = f"+ slowgain={found['slow_gain_hz_per_v']:.6e} slowtau={found['slow_tau_s']:.6e}\n"
    # the stand-in has no varactors, so their load on vctrl is put beside it
    load = f"xvaractors vctrl 0 cparasitic c={found['load_f']:.4e}\n"
    return body[:line.end()] + term + load + body[line.end():]
