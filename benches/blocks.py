"""Block measurements for the loop model: decks at one corner and the fits to their waveforms."""

import math
import os
import warnings

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import OptimizeWarning, brentq, curve_fit

from benches import spice, steps
from measure import edges, waveform

GAIN_SPAN_V = 0.025
BANDS = 32


# fits

def _fit(*arguments, **options):
    # a fit that lands exactly on clean data has no covariance to report
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", OptimizeWarning)
        return curve_fit(*arguments, maxfev=5000, **options)


def _samples(time, value, least=4):
    time, value = edges.check_waveform(time, value)
    if len(time) < least:
        raise ValueError(f"{len(time)} samples, at least {least} needed for a fit")
    return time, value


def first_order(time, value):
    """Fit value = final + shift * exp(-(time - time[0]) / tau).

    Returns final, shift and tau. The response must have settled inside the
    samples (tau under a third of their span), since otherwise the final value
    is a guess beyond the data.
    """
    time, value = _samples(time, value)
    origin = time[0]
    span = time[-1] - origin
    shift_guess = value[0] - value[-1]
    if shift_guess == 0:
        raise ValueError("the response does not move")
    target = value[-1] + shift_guess / math.e
    passed = np.nonzero(np.sign(value - target) != np.sign(shift_guess))[0]
    tau_guess = time[passed[0]] - origin if len(passed) else span / 3
    tau_guess = max(tau_guess, span / 100)

    def response(t, final, shift, tau):
        return final + shift * np.exp(-(t - origin) / tau)

    try:
        (final, shift, tau), _ = _fit(response, time, value, p0=(value[-1], shift_guess, tau_guess))
    except RuntimeError:
        raise ValueError("the first-order fit does not converge") from None
    if not (np.isfinite(final) and np.isfinite(shift) and np.isfinite(tau)) or tau <= 0:
        raise ValueError("the first-order fit gives no positive time constant")
    if tau > span / 3:
        raise ValueError(f"time constant {tau:.3g} s is over a third of the {span:.3g} s fitted: not settled")
    return float(final), float(shift), float(tau)


def delay_first_order(time, value):
    """Fit a step that starts after a delay: value holds its initial level until delay,
    then moves to its final level with time constant tau.

    Returns delay, tau, initial and final.
    """
    time, value = _samples(time, value, 6)
    initial_guess, final_guess = value[0], value[-1]
    swing = final_guess - initial_guess
    if swing == 0:
        raise ValueError("the response does not move")
    progress = (value - initial_guess) / swing
    start = time[np.argmax(progress > 0.1)]
    rise = time[np.argmax(progress > 0.632)]
    tau_guess = max(rise - start, (time[-1] - time[0]) / 1000)
    delay_guess = max(time[0], start - 0.1 * tau_guess)

    def response(t, delay, tau, initial, final):
        after = np.clip(t - delay, 0.0, None)
        return final + (initial - final) * np.exp(-after / tau)

    try:
        (delay, tau, initial, final), _ = _fit(response, time, value,
                                              p0=(delay_guess, tau_guess, initial_guess, final_guess))
    except RuntimeError:
        raise ValueError("the delay and first-order fit does not converge") from None
    if not all(np.isfinite((delay, tau, initial, final))) or tau <= 0:
        raise ValueError("the delay and first-order fit gives no positive time constant")
    if delay + 3 * tau > time[-1]:
        raise ValueError("the response has not settled inside the samples")
    return float(delay), float(tau), float(initial), float(final)


def settling_time(delay, tau, fraction):
    """Time until a delayed first-order step is within fraction of its final value."""
    if not 0 < fraction < 1 or tau <= 0:
        raise ValueError("the fraction must lie between 0 and 1 and tau must be positive")
    return delay + tau * math.log(1 / fraction)


def filter_impedance(frequency, r1, c1, c2):
    """R1 in series with C1, C2 across: impedance from vctrl to ground."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))


def fit_filter(frequency, impedance):
    """R1, C1 and C2 from the filter's complex impedance over frequency.

    C1 + C2 follows from the low-frequency capacitance, C2 from the high end
    and R1 from the real part between them; a least-squares fit of all three
    on the relative error then refines them.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < 6:
        raise ValueError("frequency and impedance must be one-dimensional, equal in length, six or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must increase and every value be finite")
    omega = 2 * np.pi * frequency
    capacitance = -1 / (omega * impedance.imag)
    total, c2 = capacitance[0], capacitance[-1]
    if not total > c2 > 0:
        raise ValueError("the impedance is not a filter of R1 and C1 with C2 across")
    c1 = total - c2
    r1 = np.max(impedance.real) * (total / c1) ** 2

    def residual(_, r1, c1, c2):
        model = filter_impedance(frequency, r1, c1, c2)
        error = (model - impedance) / np.abs(impedance)
        return np.concatenate([error.real, error.imag])

    try:
        (r1, c1, c2), _ = _fit(residual, frequency, np.zeros(2 * len(frequency)), p0=(r1, c1, c2))
    except RuntimeError:
        raise ValueError("the filter fit does not converge") from None
    worst = float(np.max(np.abs(filter_impedance(frequency, r1, c1, c2) - impedance) / np.abs(impedance)))
    if not (r1 > 0 and c1 > 0 and c2 > 0) or worst > 0.05:
        raise ValueError(f"the filter does not fit R1, C1 and C2 (worst error {worst * 100:.1f} %)")
    return float(r1), float(c1), float(c2), worst


# tuning tables

def _table(vctrl, frequency):
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or len(vctrl) < 2:
        raise ValueError("a tuning table needs two or more vctrl points, one frequency each")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("a tuning table holds a value that is not finite")
    if np.any(np.diff(vctrl) <= 0) or np.any(frequency <= 0):
        raise ValueError("vctrl must increase and frequencies be positive")
    return vctrl, frequency


def curve(vctrl, frequency):
    """Frequency of one measured band against vctrl, monotone cubic between points, held at the ends."""
    vctrl, frequency = _table(vctrl, frequency)
    shape = PchipInterpolator(vctrl, frequency)
    return lambda v: shape(np.clip(v, vctrl[0], vctrl[-1]))


def band_frequency(tables, band, vctrl):
    """Frequency of a band at vctrl from the measured tables (band -> (vctrl, frequency)).

    A band not measured lies between the two nearest measured bands (or beyond
    the outer two), linear in 1/f^2 because the bank's capacitance is linear
    in code.
    """
    if not 0 <= band < BANDS or int(band) != band:
        raise ValueError(f"band {band!r} is not a code from 0 to {BANDS - 1}")
    if band in tables:
        return curve(*tables[band])(vctrl)
    measured = sorted(tables)
    if len(measured) < 2:
        raise ValueError(f"band {band} is not measured and one band alone cannot be interpolated")
    place = min(max(int(np.searchsorted(measured, band)), 1), len(measured) - 1)
    lower, upper = measured[place - 1], measured[place]
    weight = (band - lower) / (upper - lower)
    inverse = (1 - weight) / curve(*tables[lower])(vctrl) ** 2 + weight / curve(*tables[upper])(vctrl) ** 2
    if np.any(inverse <= 0):
        raise ValueError(f"band {band} lies too far outside the measured bands")
    return 1 / np.sqrt(inverse)


def local_gain(frequency_of, vctrl, span=GAIN_SPAN_V):
    """Oscillator gain in Hz/V over vctrl +-span, for a function of vctrl."""
    return float((frequency_of(vctrl + span) - frequency_of(vctrl - span)) / (2 * span))


def lock_voltage(frequency_of, target_hz, low, high):
    """vctrl at which a band runs at target_hz, or None when the band does not reach it in low to high."""
    below, above = frequency_of(low) - target_hz, frequency_of(high) - target_hz
    if below > 0 or above < 0:
        return None
    if below == 0:
        return low
    return float(brentq(lambda v: frequency_of(v) - target_hz, low, high, xtol=1e-6))


WINDOW_CYCLES = 64


def window_count(frequency_hz, reference_hz, cycles=WINDOW_CYCLES):
    """Quadrature-clock count in a window of reference cycles, the clock being the VCO halved."""
    return math.floor(frequency_hz / 2 * cycles / reference_hz)


def search(frequency_of_band, reference_hz, divide=steps.DIVIDE):
    """The band the controller's search chooses, from each band's frequency at the search voltage.

    From the top bit down a bit is kept while the count stays above its
    target (more capacitance lowers the frequency). The fifth window measures
    the odd one of the last two candidates and the sixth the other; the count
    nearer the target wins, the fifth window's band on a tie.
    """
    target = divide // 2 * WINDOW_CYCLES
    counted = {}

    def count(band):
        if band not in counted:
            counted[band] = window_count(frequency_of_band(band), reference_hz)
        return counted[band]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if count(code | bit) > target:
            code |= bit
    candidates = [band for band in (code, code + 1) if band < BANDS]
    return min(candidates, key=lambda band: (abs(count(band) - target), band % 2 == 0))


def search_path(frequency_of_band, reference_hz, divide=steps.DIVIDE):
    """The bands of the search's windows in order, five or six, as the controller sets them.

    The sixth window measures c + 1 when the fifth kept its bit and c when it
    dropped it. A fifth window in band 31 that keeps its bit ends the search.
    """
    target = divide // 2 * WINDOW_CYCLES
    code = 0
    path = []
    for bit in (16, 8, 4, 2, 1):
        path.append(code | bit)
        if window_count(frequency_of_band(code | bit), reference_hz) > target:
            code |= bit
    kept = code & 1
    if kept and path[-1] < BANDS - 1:
        path.append(path[-1] + 1)
    elif not kept:
        path.append(path[-1] - 1)
    return path


def cycles_between(rising, start, stop):
    """Oscillator cycles from start to stop, counted in fractions between the rising edges."""
    rising = np.asarray(rising, dtype=float)
    if len(rising) < 2 or start < rising[0] or stop > rising[-1]:
        raise ValueError("the edges do not span the window")
    index = np.arange(len(rising), dtype=float)
    return float(np.interp(stop, rising, index) - np.interp(start, rising, index))


# decks

def _control_free(body):
    """A core deck without its own control block, so that a bench can add its own analyses."""
    start = body.find("\n.control\n")
    stop = body.find("\n.endc\n", start)
    if start < 0 or stop < 0:
        raise spice.SimulationError("the oscillator deck has no control block to replace")
    return body[:start] + body[stop + len("\n.endc"):]


def _replace_once(body, old, new):
    if body.count(old) != 1:
        raise spice.SimulationError(f"the oscillator deck does not hold exactly one {old!r}")
    return body.replace(old, new)


CONTROL = """.control
set num_threads=1
set wr_singlescale
set numdgt=12
{analyses}
.endc
"""


# filter and preset

FILTER_POINTS = "ac dec 10 1k 1g"


def impedance_fit(corner, name, vctrl, netlist):
    """R1, C1 and C2 from the impedance at vctrl of netlist, driven at vctrl by an AC source."""
    body = f"""
vdd vdd 0 {corner.vdd}
vvctrl vctrl 0 dc {vctrl:.4f} ac 1
{netlist}
""" + CONTROL.format(analyses=f"""save i(vvctrl)
{FILTER_POINTS}
let impedance = -1 / i(vvctrl)
wrdata filter.txt real(impedance) imag(impedance)""")
    spice.run(corner, name, body)
    path = os.path.join(corner.folder, "filter.txt")
    table = waveform.read_table(path, ["real", "imag"])
    os.replace(path, os.path.join(corner.folder, f"{name}.table.txt"))
    return fit_filter(table["time"], table["real"] + 1j * table["imag"])


def filter_values(corner):
    """R1, C1 and C2 of the loop filter at this corner, from its impedance at vctrl."""
    return impedance_fit(corner, "filter", corner.vdd / 2, "xlf vdd 0 vctrl lf")


def loaded_filter_values(corner, vctrl, name="loaded_filter"):
    """R1, C1 and C2 at vctrl with what the IP hangs on it besides the oscillator: the pump with its
    bias on and the detector in reset, the window comparator and the wire.

    The pump's cascodes and followers alone add some 0.4 to 0.5 pF, which shares each pump pulse
    with C2 and slows the loop's first cycles.
    """
    return impedance_fit(corner, name, vctrl, f"""ven en 0 {corner.vdd}
vreset resetb 0 {corner.vdd}
vlow low 0 0
xlf vdd 0 vctrl lf
xcp vdd 0 en low low resetb low resetb vctrl cp
xvwin vdd 0 en vctrl vwin vwin
xlvwin vwin 0 cparasitic c=5f
xwvctrl vctrl 0 cparasitic c=20f""")


PRESET_SWEEP = (0.4, 0.8, 0.025)
PRESET_SPAN_V = 0.05


def preset_source(corner):
    """Voltage and resistance that cp_preset pulls vctrl to, with the pump's bias up and the detector in
    reset as through the search, from the current into a swept vctrl."""
    vdd = corner.vdd
    low, high, step = PRESET_SWEEP
    body = f"""
vdd vdd 0 {vdd}
vbias bias_en 0 {vdd}
ven en 0 0
vpreset preset 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vvctrl vctrl 0 {vdd / 2:.4f}
xcp vdd 0 bias_en preset up upb dn dnb vctrl cp
""" + CONTROL.format(analyses=f"""save i(vvctrl)
dc vvctrl {low} {high} {step}
wrdata preset.txt i(vvctrl)""")
    spice.run(corner, "preset", body)
    path = os.path.join(corner.folder, "preset.txt")
    table = waveform.read_table(path, ["current"])
    os.replace(path, os.path.join(corner.folder, "preset.table.txt"))
    return thevenin(table["time"], table["current"])


def thevenin(voltage, current, span=PRESET_SPAN_V):
    """Open-circuit voltage and resistance of a source from the current it drives into a swept voltage.

    The pass switch saturates away from its own voltage, so the line is fitted
    within span of the zero-current point alone.
    """
    voltage, current = edges.check_waveform(voltage, current)
    zero = edges.crossings(voltage, -current, 0.0, "rise")
    if len(zero) != 1:
        raise ValueError("the current does not change sign exactly once over the sweep")
    near = np.abs(voltage - zero[0]) <= span + 1e-9
    if np.count_nonzero(near) < 3:
        raise ValueError("fewer than three points near the zero-current voltage")
    voltage, current = voltage[near], current[near]
    slope, intercept = np.polyfit(voltage, current, 1)
    if not slope < 0:
        raise ValueError("the current does not fall as the voltage rises: no source to hold the node")
    fitted = slope * voltage + intercept
    if np.max(np.abs(fitted - current)) > 0.05 * np.max(np.abs(current)):
        raise ValueError("the current is not a straight line in the voltage")
    return float(-intercept / slope), float(-1 / slope)


# tuning

TUNING_VCTRL = tuple(round(0.3 + 0.075 * step, 3) for step in range(9))
COARSE_VCTRL = (0.3, 0.6, 0.9)
# each point starts from its own operating point, so the varactor gates sit at their
# bias for that vctrl; a step in one run would leave them a few ns behind
POINT_START = 1e-9
POINT_WINDOW = 1e-9


def tuning(corner, band, points, held):
    """VCO frequency of one band at each vctrl point, the amplitude loop preset to held.

    One run holds every point of a band: each point is its own transient from
    its own operating point, with the same kick and timing, so that the start
    transient is common to all of them and falls out of the local gain.
    """
    name = f"tuning_b{band:02d}"
    stop = POINT_START + POINT_WINDOW
    body = _control_free(steps.core_deck(corner, band, points[0], f"{stop * 1e12:.0f}p", steps.STEP, held))
    analyses = [spice.save("v(tankp,tankn)")]
    for index, vctrl in enumerate(points):
        analyses += [f"alter vvctrl dc = {vctrl:.4f}",
                     f"tran {steps.STEP} {stop * 1e12:.0f}p",
                     f"wrdata {name}_{index}.txt v(tankp,tankn)",
                     "destroy all"]
    spice.run(corner, name, body + CONTROL.format(analyses="\n".join(analyses)))
    frequencies = []
    for index, vctrl in enumerate(points):
        path = os.path.join(corner.folder, f"{name}_{index}.txt")
        table = waveform.read_table(path, ["tank"])
        rising = edges.crossings(table["time"], table["tank"], 0.0, "rise")
        rising = rising[rising >= POINT_START]
        if len(rising) < 2 or rising[-1] < stop - 0.25e-9:
            raise spice.SimulationError(f"band {band} at {vctrl} V: the oscillator does not run")
        frequencies.append(edges.frequency(rising))
    return np.array(points, dtype=float), np.array(frequencies)


# start-up

ENABLE_AT = 1e-9
BIAS_STOP = 400e-9
BIAS_SETTLED = 0.01
# The cold start runs with the bypass closed until its amplitude has settled (steps.SETTLE_CHECKS),
# and COLD_STOP at most, just short of the search's wait at the fastest reference.
COLD_STOP = 300e-9
# div16 and the detector are released 8 clk cycles (128 ns) after a restart, and fast falls after
# 6 of them, at the fastest reference's clk. The run goes on until the bypass has opened.
RESTART_STOP = 150e-9
RESTART_FALLS = 6 * 4 / 256.25e6
START_STEP = "6p"
HELD_NODES = steps.HELD_NODES
# A cold start begins with the loop's capacitors empty. Left to the operating point, filt
# floats at 0 V under ref and the loop waits some 200 ns for c2 to charge through rrec.
COLD_HELD = {"vtail": 0.0, "xaac.filt": 0.0, "xaac.ref": 0.0}
SWITCH = "xaac.bypass"
SWITCH_BEFORE = 30e-9
STANDBY_AT = 10e-9
STANDBY_STOP = 40e-9
HELD_AVERAGE = steps.HELD_AVERAGE
RUNNING_FRACTION = 0.5
FREQUENCY_CYCLES = 16


def _enable(corner, body, pd, en, kick):
    vdd = corner.vdd
    body = _replace_once(body, "vpd pd 0 0", f"vpd pd 0 {pd}")
    body = _replace_once(body, f"ven en 0 {vdd}", f"ven en 0 {en}")
    return _replace_once(body, steps.tank_kick(), kick)


def _step_at(vdd, at, rising=True):
    low, high = (0, vdd) if rising else (vdd, 0)
    return f"pwl(0 {low} {at:.4e} {low} {at + 20e-12:.4e} {high})"


def _seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}.get(text[-1].lower())
    return float(text[:-1]) * scale if scale else float(text)


def _kick_at(at):
    # the deck's own kick, moved to the enable edge
    kick = steps.tank_kick()
    if kick.count("pwl(") != 1 or not kick.endswith(")"):
        raise spice.SimulationError(f"the kick {kick!r} is not one pwl source")
    source, points = kick[:-1].split("pwl(")
    values = points.split()
    moved = " ".join(f"{_seconds(time) + at:.4e} {value}" for time, value in zip(values[0::2], values[1::2]))
    return f"{source}pwl(0 0 {moved})"


def bias_start(corner):
    """Delay from bias_en to the bias current settled within BIAS_SETTLED, the oscillator off."""
    vdd = corner.vdd
    body = steps.core_deck(corner, 31, vdd / 2, "1n", "1n", divider=steps.DIVIDER_INPUTS)
    body = _enable(corner, _control_free(body), _step_at(vdd, ENABLE_AT, rising=False), "0", "")
    body += CONTROL.format(analyses=f"""save i(vsink1)
tran 0.1n {BIAS_STOP * 1e9:.0f}n
wrdata bias.txt i(vsink1)""")
    spice.run(corner, "bias", body)
    path = os.path.join(corner.folder, "bias.txt")
    table = waveform.read_table(path, ["current"])
    os.replace(path, os.path.join(corner.folder, "bias.table.txt"))
    delay, tau, initial, final = delay_first_order(table["time"], table["current"])
    if abs(final) < 1e-6:
        raise spice.SimulationError(f"the bias current settles at {final * 1e6:.2f} uA: the bias did not start")
    return {"delay": delay - ENABLE_AT, "tau": tau, "current": final,
            "bias_delay_s": settling_time(delay, tau, BIAS_SETTLED) - ENABLE_AT}


def _oscillator_track(time, tank, enable_at):
    """Amplitude and frequency of the tank against time after the enable edge."""
    rising = edges.crossings(time, tank, 0.0, "rise")
    rising = rising[rising > enable_at]
    if len(rising) < 4 * FREQUENCY_CYCLES:
        raise spice.SimulationError("the oscillator does not start")
    marks = rising[::FREQUENCY_CYCLES]
    centres = 0.5 * (marks[1:] + marks[:-1])
    frequency = FREQUENCY_CYCLES / np.diff(marks)
    amplitude = np.array([np.max(np.abs(tank[(time >= start) & (time < stop)]))
                          for start, stop in zip(marks[:-1], marks[1:])])
    return centres, frequency, amplitude


def _pulse(vdd, rise, fall):
    return f"pwl(0 0 {rise:.6e} 0 {rise + 20e-12:.6e} {vdd} {fall:.6e} {vdd} {fall + 20e-12:.6e} 0)"


def _track(corner, table, name):
    centres, frequency, amplitude = _oscillator_track(table["time"], table["tank"], ENABLE_AT)
    np.savetxt(os.path.join(corner.folder, name + ".track.txt"), np.column_stack([centres, frequency, amplitude]),
               header="time_s frequency_hz amplitude_v")
    return centres, frequency, amplitude


def restart_run(corner, band, held, name="restart"):
    """Restart from the standby presets, enabled with the bias up and the kick on the enable edge.

    fast rises with enable and falls RESTART_FALLS later, as the controller
    drives it over the release. Returns the frequency and amplitude track up
    to that fall, the whole track, the fall and the instant the bypass opens
    (None if it stays closed).
    """
    vdd = corner.vdd
    falls = ENABLE_AT + RESTART_FALLS
    body = steps.core_deck(corner, band, vdd / 2, "1n", START_STEP, held, divider=steps.DIVIDER_INPUTS,
                           fast=_pulse(vdd, ENABLE_AT, falls))
    body = _enable(corner, _control_free(body), "0", _step_at(vdd, ENABLE_AT), _kick_at(ENABLE_AT))
    body += CONTROL.format(analyses=f"""{spice.save("v(tankp,tankn)", f"v({SWITCH})")}
tran {START_STEP} {RESTART_STOP * 1e12:.0f}p
wrdata {name}.txt v(tankp,tankn) v({SWITCH})""")
    spice.run(corner, name, body)
    path = os.path.join(corner.folder, name + ".txt")
    table = waveform.read_table(path, ["tank", "switch"])
    os.replace(path, os.path.join(corner.folder, name + ".table.txt"))
    centres, frequency, amplitude = _track(corner, table, name)
    opened = edges.crossings(table["time"], table["switch"], vdd / 2, "fall")
    opened = opened[opened > falls - 1e-9]
    before = centres < falls
    return {"time": centres[before], "frequency": frequency[before], "amplitude": amplitude[before],
            "whole": (centres, frequency), "falls": falls, "opened": float(opened[0]) if len(opened) else None,
            "ended": RESTART_STOP}


def cold_start(corner, band):
    """The cold start with the bypass closed from enable, run until its amplitude has settled.

    The held nodes are left at the operating point with the oscillator off.
    Returns the frequency and amplitude track after the enable edge and the
    held nodes averaged over the end of the run.
    """
    vdd = corner.vdd
    body = steps.core_deck(corner, band, vdd / 2, "1n", START_STEP, COLD_HELD, divider=steps.DIVIDER_INPUTS,
                           fast=_step_at(vdd, ENABLE_AT))
    body = _enable(corner, _control_free(body), "0", _step_at(vdd, ENABLE_AT), _kick_at(ENABLE_AT))
    names = [f"held{index}" for index in range(len(HELD_NODES))]
    body += CONTROL.format(analyses=spice.save("v(tankp,tankn)", *(f"v({node})" for node in HELD_NODES), "v(vtail)")
                           + "\n" + steps.settling_control(names, COLD_STOP))
    found = spice.run(corner, "cold", body, names + ["ended"])
    path = os.path.join(corner.folder, "tank.txt")
    table = waveform.read_table(path, ["tank"])
    os.replace(path, os.path.join(corner.folder, "cold.table.txt"))
    centres, frequency, amplitude = _track(corner, table, "cold")
    return {"time": centres, "frequency": frequency, "amplitude": amplitude, "ended": found["ended"],
            "held": {node: found[name] for name, node in zip(names, HELD_NODES)}}


def standby_held(corner, band, held, name="standby_entry"):
    """Held nodes in standby, from a deck that starts running at held and enters standby.

    The oscillator's tail device gives its channel charge back to the tail-gate
    capacitor when its source floats, so vtail in standby sits above its running
    value, and a restart preset with the running value starts low.
    """
    vdd = corner.vdd
    body = steps.core_deck(corner, band, vdd / 2, "1n", START_STEP, held, divider=steps.DIVIDER_INPUTS)
    body = _enable(corner, _control_free(body), "0", _step_at(vdd, STANDBY_AT, rising=False), steps.tank_kick())
    names = [f"held{index}" for index in range(len(HELD_NODES))]
    averages = "\n".join(f"meas tran {name} avg v({node}) from={STANDBY_STOP - HELD_AVERAGE:.4e} "
                         f"to={STANDBY_STOP:.4e}" for name, node in zip(names, HELD_NODES))
    body += CONTROL.format(analyses=f"""tran {START_STEP} {STANDBY_STOP * 1e12:.0f}p
{averages}
print {' '.join(names)}""")
    found = spice.run(corner, name, body, names)
    return {node: found[name] for name, node in zip(names, HELD_NODES)}


def switch_step(time, frequency, opened, before=SWITCH_BEFORE):
    """Largest frequency excursion after the tail-gate switch opens, from the mean over the
    window before it, with its sign."""
    time, frequency = _samples(time, frequency)
    if opened is None or not time[0] <= opened - before or not opened < time[-1]:
        raise ValueError("the track does not hold the switch opening and the window before it")
    ahead = frequency[(time >= opened - before) & (time < opened)]
    after = frequency[time > opened]
    if len(ahead) < 2 or len(after) < 2:
        raise ValueError("too few frequency points about the switch opening")
    excursion = after - np.mean(ahead)
    return float(excursion[np.argmax(np.abs(excursion))])


# The search's last band switch and the bypass opening come on the same clk edge, the sixth
# window's clear, and the window's marks follow 1 and 17 clk later, at the fastest reference.
OPENING_AT = 40e-9
OPENING_CLOCK_S = 4 / 256.25e6
WINDOW_MARKS = (1, 17)
# the opening run ends a few tank periods after the window's last mark, where its count stops
MARK_MARGIN = 0.5e-9
# the step's decay is fitted from this long after the switch opens, once the amplitude has followed vtail
OPENING_FIT_FROM = 10e-9
# The run with the bypass held closed settles within tens of ns of the band switch, so it ends this
# long after it and its frequency over the last FINAL_SPAN stands for the rest of the window.
HELD_SPAN = 60e-9
FINAL_SPAN = 20e-9
SMOOTH_POINTS = 4


def _band_switch(vdd, before, after, at):
    lines = []
    for bit in range(5):
        low, high = (vdd if before >> bit & 1 else 0), (vdd if after >> bit & 1 else 0)
        lines.append(f"vband{bit} band{bit} 0 pwl(0 {low} {at:.6e} {low} {at + 50e-12:.6e} {high})")
    return "\n".join(lines)


def opening_run(corner, before, after, held, opens, name):
    """Core deck at vdd/2 in band before with fast high, switched to band after at OPENING_AT, where
    fast falls too when opens is true, and run through the sixth window (HELD_SPAN past the switch
    when fast stays high).

    Returns the tank's rising edges and its frequency track.
    """
    vdd = corner.vdd
    stop = OPENING_AT + (WINDOW_MARKS[-1] * OPENING_CLOCK_S + MARK_MARGIN if opens else HELD_SPAN)
    fast = f"pwl(0 {vdd} {OPENING_AT:.6e} {vdd} {OPENING_AT + 20e-12:.6e} 0)" if opens else True
    body = steps.core_deck(corner, before, vdd / 2, "1n", START_STEP, held, divider=steps.DIVIDER_INPUTS, fast=fast)
    body = _replace_once(_control_free(body), steps.band_sources(before, vdd), _band_switch(vdd, before, after,
                                                                                            OPENING_AT))
    body += CONTROL.format(analyses=f"""{spice.save("v(tankp,tankn)", f"v({SWITCH})")}
tran {START_STEP} {stop * 1e12:.0f}p
wrdata {name}.txt v(tankp,tankn) v({SWITCH})""")
    spice.run(corner, name, body)
    path = os.path.join(corner.folder, name + ".txt")
    table = waveform.read_table(path, ["tank", "switch"])
    os.replace(path, os.path.join(corner.folder, name + ".table.txt"))
    rising = edges.crossings(table["time"], table["tank"], 0.0, "rise")
    centres, frequency, _ = _oscillator_track(table["time"], table["tank"], 0.0)
    opened = edges.crossings(table["time"], table["switch"], vdd / 2, "fall")
    opened = opened[opened > OPENING_AT - 1e-9]
    return {"rising": rising, "time": centres, "frequency": frequency,
            "opened": float(opened[0]) if len(opened) else None}


def _cycles_at(rising, when, final_hz):
    """Oscillator cycles from the first rising edge to when, at final_hz past the last edge."""
    index = np.arange(len(rising), dtype=float)
    if when <= rising[-1]:
        return float(np.interp(when, rising, index))
    return float(index[-1] + (when - rising[-1]) * final_hz)


def opening_figures(opened, closed):
    """The bypass opening from a run where fast falls at the switch and a shorter one where it stays
    high, continued at its final frequency: the largest excursion of their frequency difference
    from its mean over the SWITCH_BEFORE before fast falls, the sixth window's count error in
    quadrature-clock periods, and the step and time constant of a decaying exponential fitted to
    the difference, taken from the fall of fast as the loop model takes it."""
    end = closed["rising"][-1]
    final = closed["rising"][closed["rising"] > end - FINAL_SPAN]
    final_hz = edges.frequency(final)
    time = opened["time"]
    reference = np.where(time <= closed["time"][-1], np.interp(time, closed["time"], closed["frequency"]), final_hz)
    # a running mean over SMOOTH_POINTS track points takes out most of the edge-timing noise
    difference = np.convolve(opened["frequency"] - reference, np.ones(SMOOTH_POINTS) / SMOOTH_POINTS, "same")
    step = switch_step(time, difference, OPENING_AT)
    start, stop = (OPENING_AT + mark * OPENING_CLOCK_S for mark in WINDOW_MARKS)
    held = _cycles_at(closed["rising"], stop, final_hz) - _cycles_at(closed["rising"], start, final_hz)
    count_error = 0.5 * (cycles_between(opened["rising"], start, stop) - held)
    if opened["opened"] is None:
        raise ValueError("the bypass does not open in the run")
    after = time > opened["opened"] + OPENING_FIT_FROM
    if np.count_nonzero(after) < 4:
        raise ValueError("too few frequency points after the opening to fit its step")

    def response(t, height, tau):
        return height * np.exp(-(t - OPENING_AT) / tau)

    try:
        (height, tau), _ = _fit(response, time[after], difference[after], p0=(step, 1e-6),
                                bounds=((-np.inf, 1e-9), (np.inf, 1e-3)))
    except RuntimeError:
        raise ValueError("the bypass step's fit does not converge") from None
    return {"step_hz": step, "count_error": float(count_error), "bypass_step_hz": float(height),
            "bypass_tau_s": float(tau), "final_hz": final_hz, "opened": opened["opened"], "track": (time, difference)}


def start_fit(time, frequency, amplitude, enable_at=ENABLE_AT, tail=10e-9):
    """Oscillator delay and first-order frequency settling from a start's track.

    The oscillator counts as running once its amplitude reaches half of its
    final value; from there the frequency is fitted as a first-order settling.
    """
    time, frequency = _samples(time, frequency)
    amplitude = np.asarray(amplitude, dtype=float)
    final_amplitude = np.mean(amplitude[time > time[-1] - tail])
    running = time[np.argmax(amplitude >= RUNNING_FRACTION * final_amplitude)]
    after = time >= running
    final, shift, tau = first_order(time[after], frequency[after])
    residual = frequency[after] - (final + shift * np.exp(-(time[after] - running) / tau))
    return {"oscillator_delay_s": float(running - enable_at), "amplitude_tau_s": tau, "amplitude_shift_hz": shift,
            "frequency": final, "residual_hz": float(np.max(np.abs(residual)))}


def settling_after(time, frequency, tolerance, tail=None):
    """Time after which the frequency stays within tolerance of its value at the end of the track.

    The end of the track (tail, by default the last 15 % and at least 10 ns)
    must itself lie within the tolerance, so that a loop still ringing is
    never taken for a settled one.
    """
    time, frequency = _samples(time, frequency)
    tail = max(10e-9, 0.15 * (time[-1] - time[0])) if tail is None else tail
    end = frequency[time >= time[-1] - tail]
    if np.ptp(end) > tolerance:
        raise ValueError(f"the frequency still moves by {np.ptp(end) / 1e6:.1f} MHz over the last "
                         f"{tail * 1e9:.0f} ns of the track")
    final = np.mean(end)
    outside = np.nonzero(np.abs(frequency - final) > tolerance)[0]
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])
