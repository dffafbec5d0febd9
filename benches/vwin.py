"""vctrl window comparator: trip points, hysteresis, supply, standby leakage and kickback."""

import os
import sys

import numpy as np

from benches import blocks, pump, spice
from measure import edges, supply, waveform

# vctrl is fed as in the IP, through a resistance like R1 into the loop filter, and a twin
# filter with no comparator on it gives the undisturbed vctrl
SOURCE_OHM = 20.2e3
DISABLE_AT = 4e-6
ENABLE_AT = 14e-6
SETTLE = 10e-6
HOLD = 3e-6
EDGE = 100e-12
# slow near each threshold, so the trip point is read within a fraction of a mV
SLOW_SPAN = 0.06
SLOW_RATE = 2e3
FAST_RATE = 50e3
OVERSHOOT = 0.15
STEP = 20e-9

# a disturbance is read against a line fitted to the difference before the edge
BASELINE = (-4e-6, -1e-6)
KICK_WINDOW = (-1e-6, 3e-6)
CHARGE_WINDOW = (-0.5e-6, 1e-6)

# standby, vctrl anywhere the loop may leave it
STANDBY_VCTRL = np.round(np.arange(0.3, 0.9001, 0.05), 3)

# limits
TRIP_TOLERANCE = 0.03
HYSTERESIS_MIN = 2e-3
HYSTERESIS_MAX = 30e-3
LEAK_MAX = 0.3e-9
LOW = 0.1

KINDS = ("low_rise", "high_rise", "high_fall", "low_fall")
NAMES = ["vctrl", "twin", "vwin", "current", "input"]


# sweep arithmetic

def ramp(levels, vdd, start):
    """A pwl through levels from start: slow within SLOW_SPAN of vdd/4 and 3 vdd/4, fast
    elsewhere, with a hold of HOLD at each turn.

    Returns the pwl points and the sweeps as (start, stop, direction).
    """
    thresholds = (vdd / 4, 3 * vdd / 4)
    time, level = start, levels[0]
    points = [(time, level)]
    sweeps = []
    for target in levels[1:]:
        if target == level:
            raise ValueError("a sweep must move")
        direction = "up" if target > level else "down"
        marks = {level, target}
        for threshold in thresholds:
            for edge in (threshold - SLOW_SPAN, threshold + SLOW_SPAN):
                if min(level, target) < edge < max(level, target):
                    marks.add(edge)
        path = sorted(marks, reverse=direction == "down")
        begin = time
        for first, second in zip(path, path[1:]):
            middle = (first + second) / 2
            slow = any(abs(middle - threshold) < SLOW_SPAN for threshold in thresholds)
            time += abs(second - first) / (SLOW_RATE if slow else FAST_RATE)
            points.append((time, second))
        sweeps.append((begin, time, direction))
        time += HOLD
        points.append((time, target))
        level = target
    return points, sweeps


def trip_points(time, vctrl, vwin, level, sweeps):
    """vctrl at each switching of vwin, named by the threshold and the sweep's direction.

    vwin rises on entering the window and falls on leaving it, so in an up sweep
    a rise is the low threshold and a fall the high one, and in a down sweep the
    other way round. Each sweep's vctrl must move the way it is labelled, and
    each of the four trip points must be met exactly once.
    """
    time, vctrl = edges.check_waveform(time, vctrl)
    time, vwin = edges.check_waveform(time, vwin)
    found = {kind: [] for kind in KINDS}
    for start, stop, direction in sweeps:
        if direction not in ("up", "down"):
            raise ValueError(f"sweep direction {direction!r} is neither up nor down")
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no samples in the sweep from {start:.4g} to {stop:.4g} s")
        moved = vctrl[inside][-1] - vctrl[inside][0]
        if (moved > 0) != (direction == "up") or moved == 0:
            raise ValueError(f"vctrl moves {moved * 1e3:+.1f} mV in the sweep labelled {direction}")
        rises = edges.crossings(time[inside], vwin[inside], level, "rise")
        falls = edges.crossings(time[inside], vwin[inside], level, "fall")
        entering, leaving = ("low_rise", "high_rise") if direction == "up" else ("high_fall", "low_fall")
        found[entering] += [float(np.interp(t, time, vctrl)) for t in rises]
        found[leaving] += [float(np.interp(t, time, vctrl)) for t in falls]
    missing = [kind for kind in KINDS if not found[kind]]
    if missing:
        raise ValueError("the output does not switch at " + ", ".join(missing))
    repeated = [kind for kind in KINDS if len(found[kind]) > 1]
    if repeated:
        raise ValueError("the output switches more than once at " + ", ".join(repeated))
    return {kind: found[kind][0] for kind in KINDS}


def hysteresis(trips):
    return {"low": trips["low_rise"] - trips["low_fall"], "high": trips["high_rise"] - trips["high_fall"]}


def switch_times(time, vwin, level):
    time, vwin = edges.check_waveform(time, vwin)
    return np.sort(np.concatenate([edges.crossings(time, vwin, level, "rise"),
                                   edges.crossings(time, vwin, level, "fall")]))


def disturbance(time, difference, at, baseline=BASELINE, window=KICK_WINDOW):
    """Largest move of difference from the line fitted to it over baseline, within window,
    both relative to at."""
    time, difference = edges.check_waveform(time, difference)
    before = (time >= at + baseline[0]) & (time <= at + baseline[1])
    after = (time >= at + window[0]) & (time <= at + window[1])
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 1:
        raise ValueError(f"too few samples about {at:.4g} s to read a disturbance")
    slope, intercept = np.polyfit(time[before], difference[before], 1)
    return float(np.max(np.abs(difference[after] - (slope * time[after] + intercept))))


def charge(time, current, at, baseline=BASELINE, window=CHARGE_WINDOW):
    """Charge that current carries within window beyond its mean over baseline, both relative
    to at."""
    time, current = edges.check_waveform(time, current)
    start, stop = at + baseline[0], at + baseline[1]
    if start < time[0] or at + window[1] > time[-1]:
        raise ValueError(f"the waveform does not cover the spans about {at:.4g} s")
    steady = integrate(time, current, start, stop) / (stop - start)
    return integrate(time, current, at + window[0], at + window[1]) - steady * (window[1] - window[0])


def integrate(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def failures(trips, vdd, loops, leaks):
    """Reasons the comparator fails its limits, none when it passes."""
    reasons = []
    targets = {"low": vdd / 4, "high": 3 * vdd / 4}
    for kind, value in trips.items():
        error = value - targets[kind.split("_")[0]]
        if abs(error) > TRIP_TOLERANCE * vdd:
            reasons.append(f"{kind} trip point {value:.4f} V is {error / vdd * 100:+.2f} % of vdd from its target")
    for name, value in loops.items():
        if not HYSTERESIS_MIN <= value <= HYSTERESIS_MAX:
            reasons.append(f"{name} hysteresis {value * 1e3:.2f} mV is outside {HYSTERESIS_MIN * 1e3:.0f} to "
                           f"{HYSTERESIS_MAX * 1e3:.0f} mV")
    for name, value in leaks.items():
        if abs(value) > LEAK_MAX:
            reasons.append(f"{name} leakage into vctrl {value * 1e9:.3f} nA is over {LEAK_MAX * 1e9:.1f} nA")
    return reasons


def signed_worst(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values))])


# decks

def sweep_deck(corner, points, stop):
    vdd = corner.vdd
    source = "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"
    enable = (f"pwl(0 {vdd} {DISABLE_AT:.6e} {vdd} {DISABLE_AT + EDGE:.6e} 0 {ENABLE_AT:.6e} 0 "
              f"{ENABLE_AT + EDGE:.6e} {vdd})")
    probes = ["v(vctrl)", "v(twin)", "v(vwin)", "i(vdd)", "i(vinput)"]
    return f"""
.options method=trap reltol=1e-4 trtol=1
vdd vdd 0 {vdd}
ven en 0 {enable}
vsource source 0 {source}
rsource source vctrl {SOURCE_OHM:.4g}
rtwin source twin {SOURCE_OHM:.4g}
xlf vdd 0 vctrl lf
xlftwin vdd 0 twin lf
xwvctrl vctrl 0 cparasitic c=20f
xwtwin twin 0 cparasitic c=20f
vinput vctrl input 0
xvwin vdd 0 en input vwin vwin
* the controller's synchroniser input and its route
xload vwin 0 cparasitic c=10f
.control
set num_threads=1
set wr_singlescale
set numdgt=12
{spice.save(*probes)}
tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
wrdata sweep.txt {' '.join(probes)}
.endc
"""


def standby_deck(vdd):
    return f"""
vdd vdd 0 {vdd}
ven en 0 0
vvctrl vctrl 0 0.6
xvwin vdd 0 en vctrl vwin vwin
xload vwin 0 cparasitic c=10f
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save i(vvctrl) i(vdd) v(vwin)
dc vvctrl {STANDBY_VCTRL[0]} {STANDBY_VCTRL[-1]} 0.05
wrdata standby.txt i(vvctrl) i(vdd) v(vwin)
.endc
"""


def standby_table(path, vdd):
    """Current into vctrl and from the supply at each point of STANDBY_VCTRL, from the standby
    deck's table, whose vwin must be low throughout."""
    table = waveform.read_table(path, ["source", "supply", "vwin"])
    vctrl = table["time"]
    if len(vctrl) != len(STANDBY_VCTRL) or not np.allclose(vctrl, STANDBY_VCTRL, atol=1e-6):
        raise ValueError(f"{path}: the sweep does not hold every vctrl point")
    if np.max(table["vwin"]) > LOW * vdd:
        raise ValueError(f"{path}: vwin is not low with en low")
    # the sources' branch currents flow into their positive nodes
    return {"vctrl": vctrl, "leak": -table["source"], "supply": -table["supply"]}


def standby(corner, name, header=None, vdd=None):
    """Current into vctrl and from the supply with en low, over STANDBY_VCTRL."""
    vdd = corner.vdd if vdd is None else vdd
    spice.run(corner if header is None else pump.Shifted(corner, header), name, standby_deck(vdd))
    path = os.path.join(corner.folder, name + ".txt")
    os.replace(os.path.join(corner.folder, "standby.txt"), path)
    return standby_table(path, vdd)


def sweep(corner):
    vdd = corner.vdd
    low, high = vdd / 4 - SLOW_SPAN - OVERSHOOT, 3 * vdd / 4 + SLOW_SPAN + OVERSHOOT
    points, sweeps = ramp([vdd / 2, low, high, vdd / 2], vdd, ENABLE_AT + SETTLE)
    points = [(0.0, vdd / 2)] + points
    stop = points[-1][0] + SETTLE
    spice.run(corner, "sweep", sweep_deck(corner, points, stop))
    path = os.path.join(corner.folder, "sweep_waveform.txt")
    os.replace(os.path.join(corner.folder, "sweep.txt"), path)
    return waveform.read_table(path, NAMES), sweeps, stop


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    table, sweeps, stop = sweep(corner)
    time = table["time"]
    level = vdd / 2
    trips = trip_points(time, table["vctrl"], table["vwin"], level, sweeps)
    loops = hysteresis(trips)
    switching = switch_times(time, table["vwin"], level)
    decisions = switching[switching > ENABLE_AT + SETTLE]
    if len(decisions) != len(KINDS):
        raise ValueError(f"vwin switches {len(decisions)} times in the sweeps, {len(KINDS)} expected")
    off = (time > DISABLE_AT + SETTLE / 10) & (time < ENABLE_AT)
    if np.max(table["vwin"][off]) > LOW * vdd:
        raise ValueError("vwin is not low with en low")
    first = switching[(switching > ENABLE_AT) & (switching < ENABLE_AT + SETTLE)]
    if len(first) != 1:
        raise ValueError(f"vwin switches {len(first)} times after en rises with vctrl at vdd/2, once expected")

    # kickback, from the difference to the twin filter and the charge into the comparator
    _, c1, c2, _ = blocks.filter_values(corner)
    difference = table["vctrl"] - table["twin"]
    kicks = [(disturbance(time, difference, at), charge(time, table["input"], at)) for at in decisions]
    enables = [(disturbance(time, difference, at), charge(time, table["input"], at))
               for at in (DISABLE_AT, ENABLE_AT)]

    # supply with en high, inside the window and beyond each end
    holds = [(ENABLE_AT + SETTLE / 2, ENABLE_AT + SETTLE)] + [(end, end + HOLD) for _, end, _ in sweeps]
    supply_on = max(supply.mean_power(time, table["current"], vdd, start + HOLD / 3, end)
                    for start, end in holds) / vdd

    held = standby(corner, "standby")
    crossing = standby(corner, "standby_crossing", pump.crossing_header(corner), pump.CROSSING["vdd"])
    leaks = {"standby": signed_worst(held["leak"]), "crossing": signed_worst(crossing["leak"])}

    for kind in KINDS:
        print(f"{kind}_v = {trips[kind]:.5f}")
    errors = [(value - (vdd / 4 if kind.startswith("low") else 3 * vdd / 4)) / vdd for kind, value in trips.items()]
    print(f"trip_error_pct = {signed_worst(errors) * 100:.3f}")
    print(f"low_hysteresis_mv = {loops['low'] * 1e3:.3f}")
    print(f"high_hysteresis_mv = {loops['high'] * 1e3:.3f}")
    print(f"valid_ns = {(first[0] - ENABLE_AT - EDGE / 2) * 1e9:.1f}")
    print(f"supply_on_ua = {supply_on * 1e6:.3f}")
    print(f"supply_off_na = {signed_worst(held['supply']) * 1e9:.3f}")
    print(f"crossing_supply_off_na = {signed_worst(crossing['supply']) * 1e9:.3f}")
    print(f"standby_leak_na = {leaks['standby'] * 1e9:.4f}")
    print(f"crossing_leak_na = {leaks['crossing'] * 1e9:.4f}")
    for name, found in (("standby", held), ("crossing", crossing)):
        print(f"{name} leakage into vctrl: " + ", ".join(f"{vctrl:.2f} V {leak * 1e12:+.2f} pA"
                                                        for vctrl, leak in zip(found["vctrl"], found["leak"])),
              file=sys.stderr)
    # a charge taken from the filter moves vctrl by charge / (c1 + c2) once the pump holds it
    capacitance = c1 + c2
    print(f"kick_peak_uv = {max(peak for peak, _ in kicks) * 1e6:.3f}")
    print(f"kick_step_uv = {-signed_worst([taken for _, taken in kicks]) / capacitance * 1e6:.4f}")
    print(f"enable_peak_uv = {max(peak for peak, _ in enables) * 1e6:.3f}")
    print(f"enable_step_uv = {-signed_worst([taken for _, taken in enables]) / capacitance * 1e6:.4f}")
    print("kickback: " + ", ".join(f"{at * 1e6:.2f} us peak {peak * 1e6:.2f} uV, {taken * 1e18:+.1f} aC taken"
                                   for at, (peak, taken) in zip(list(decisions) + [DISABLE_AT, ENABLE_AT],
                                                                 kicks + enables)), file=sys.stderr)

    reasons = failures(trips, vdd, loops, leaks)
    if reasons:
        raise ValueError("; ".join(reasons))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"vwin: {failure}", file=sys.stderr)
        sys.exit(1)
