import argparse
import json
import os
import sys

import numpy as np

from benches import pool, spice, steps
from measure import edges, waveform

# ck90 at 4.0 GHz and at both ends of the corner's range (range_low and range_high over two).
# At slow, div2q driven from the sine below gives no steady ck90 at 4.75 GHz in this deck.
FREQUENCIES = {"tt": (3.68e9, 4.0e9, 4.30e9),
               "slow": (3.58e9, 4.0e9, 4.21e9),
               "fast": (3.78e9, 4.0e9, 4.37e9)}
BITS = 12

# div2q runs from a sine across its inputs and the 10 uA the ptat gives it, and its other
# outputs carry the loads of the IP
TANK_SWING = 0.3
BIAS_CURRENT = 10e-6
# ck90 runs steadily from about 2 ns at tt and fast and 7 ns at slow, and the clear lasts until
# the toggle and the counter have settled in their reset state
START = {"tt": 5.0e-9, "slow": 9.0e-9, "fast": 5.0e-9}
CLEAR_TO_START = 0.5e-9

# Every window is exactly PERIODS ck90 periods from one mark rise to the next, and each window
# starts one phase step later in the period than the last, so the windows walk over a whole
# period. The count is never cleared between windows. A window's count is the difference of
# the readings as it opens and as the next one opens, when the carries have settled.
PERIODS = 6
PHASE_STEP = 5e-12
WINDOWS_PER_DECK = 25
# A mark must span a sampling edge, and stay low for a few periods between the start and stop
# of a window so that the toggle's master settles, as it does between the controller's marks.
MARK_WIDTH = 0.4e-9
MARK_EDGE = 50e-12
# from the stop mark to the next start mark: the window closes up to 1.0 ns after its stop
# mark at slow, and a carry through eight stages takes up to 1.5 ns more there
CLOSED = 1.8e-9
SETTLE = 0.6e-9

# a retimed window must last a whole number of periods to within this. open rises and falls
# with different delays after clock_late, about an eighth of a period apart at slow.
WHOLE_TOLERANCE = 0.4
GENERATOR = "make ripple-check (benches/ripple_check.py) from the schematic counter"


def phase_count(frequency):
    return int(np.ceil(1 / frequency / PHASE_STEP))


def mark_rises(start, frequency, first, number):
    """Start and stop mark rises of windows first to first + number - 1."""
    period = 1 / frequency
    slot = (PERIODS + np.ceil(CLOSED / period)) * period
    starts = start + np.arange(first, first + number) * PHASE_STEP
    starts = starts + np.arange(number) * slot
    return starts, starts + PERIODS * period


def pulses(rises, vdd):
    """A pwl pulse MARK_WIDTH long at each rise, its edges MARK_EDGE long and centred on the time."""
    points = ["0 0"]
    for rise in sorted(rises):
        start = rise - MARK_EDGE / 2
        end = start + MARK_WIDTH
        points.append(f"{start:.6e} 0 {start + MARK_EDGE:.6e} {vdd} {end:.6e} {vdd} {end + MARK_EDGE:.6e} 0")
    return f"pwl({' '.join(points)})"


def deck(vdd, start, frequency, first, number):
    starts, stops = mark_rises(start, frequency, first, number)
    clear_end = start - CLEAR_TO_START
    stop = stops[-1] + CLOSED + SETTLE
    counts = " ".join(f"count{bit}" for bit in range(BITS - 1, -1, -1))
    saved = " ".join(f"v(count{bit})" for bit in range(BITS))
    # div2q with the IP's loads, driven from the sources in place of the tank
    divider = steps.DIVIDER.replace("ib_cml0 en tankp tankn", "ib en ckp ckn", 1)
    return f"""
.options method=trap klu
vdd vdd 0 {vdd}
ven en 0 {vdd}
iib vdd ib dc {BIAS_CURRENT:.3e}
vckp ckp 0 sin(0.6 {TANK_SWING} {2 * frequency:.6e} 0 0 0)
vckn ckn 0 sin(0.6 {TANK_SWING} {2 * frequency:.6e} 0 0 180)
{divider}
xdummy0 vdd 0 ck0 vdd d0 d0b tspc
xdummy180 vdd 0 ck180 vdd d180 d180b tspc
xdummy270 vdd 0 ck270 vdd d270 d270b tspc
vclr clr 0 pwl(0 {vdd} {clear_end:.4e} {vdd} {clear_end + MARK_EDGE:.4e} 0)
vmark mark 0 {pulses(np.concatenate([starts, stops]), vdd)}
xripple vdd 0 ck90 mark clr {counts} ripple
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(ck90) v(mark) v(xripple.open) {saved}
tran {steps.STEP} {stop:.6e}
wrdata counter.txt v(ck90) v(mark) v(xripple.open) {saved}
.endc
"""


NAMES = ["ck90", "mark", "open"] + [f"count{bit}" for bit in range(BITS)]


def clock_cycles(rises, times):
    """Clock periods elapsed at each of times, from the first rising edge."""
    rises = np.asarray(rises, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(rises) < 2 or np.any(np.diff(rises) <= 0):
        raise ValueError("too few rising clock edges, or out of order")
    if np.any(times < rises[0]) or np.any(times > rises[-1]):
        raise ValueError("a time lies outside the clock's rising edges")
    return np.interp(times, rises, np.arange(len(rises)))


def window_check(clock_rises, marks, retimed, count):
    """The count a window must give and the errors of one window.

    marks and retimed are (start, stop) of the mark rises and of the counter's retimed window.
    The marks must lie a whole number of periods apart, the retimed window must last exactly
    as long, and the count must equal it.
    """
    if marks[1] <= marks[0] or retimed[1] <= retimed[0]:
        raise ValueError(f"a window closes before it opens: marks {marks}, retimed {retimed}")
    mark_length = np.diff(clock_cycles(clock_rises, marks))[0]
    retimed_length = np.diff(clock_cycles(clock_rises, retimed))[0]
    expected = int(round(mark_length))
    errors = []
    if abs(mark_length - expected) > WHOLE_TOLERANCE:
        raise ValueError(f"marks {mark_length:.2f} periods apart, not a whole number")
    if abs(retimed_length - expected) > WHOLE_TOLERANCE:
        errors.append(f"retimed window of {retimed_length:.2f} periods")
    if count != expected:
        errors.append(f"count {count} for {expected}")
    return {"marks": mark_length, "expected": expected, "error": count - expected, "errors": errors}


def read_count(table, at, vdd):
    index = min(np.searchsorted(table["time"], at), len(table["time"]) - 1)
    return sum(1 << bit for bit in range(BITS) if table[f"count{bit}"][index] > vdd / 2)


def windows(table, vdd):
    """Each window's check. Mark rises pair into start and stop in turn; the retimed window
    must open between them and close before the next start, once each (a dip is a failed
    window), and the count is read as it opens and as the next window opens (or at the end of
    the run)."""
    time = table["time"]
    half = vdd / 2
    clock_rises = edges.crossings(time, table["ck90"], half, "rise")
    rises = edges.crossings(time, table["mark"], half, "rise")
    if len(rises) == 0 or len(rises) % 2:
        raise ValueError(f"{len(rises)} mark rises, not pairs of start and stop")
    starts, stops = rises[0::2], rises[1::2]
    ends = np.append(starts[1:], time[-1])
    open_rises = edges.crossings(time, table["open"], half, "rise")
    open_falls = edges.crossings(time, table["open"], half, "fall")
    period = np.median(np.diff(clock_rises))
    retimed = []
    for start, stop, end in zip(starts, stops, ends):
        opened = open_rises[(open_rises > start) & (open_rises < end)]
        closed = open_falls[(open_falls > start) & (open_falls < end)]
        if len(opened) == 0 or len(closed) == 0 or not start < opened[0] < stop < closed[-1]:
            raise ValueError(f"window from {start * 1e9:.3f} ns opened {len(opened)} and closed "
                             f"{len(closed)} times, or out of turn")
        retimed.append((opened[0], closed[-1], len(opened) + len(closed) - 2))
    readings = [read_count(table, opened, vdd) for opened, _, _ in retimed] + [read_count(table, time[-1], vdd)]
    results = []
    for index, (start, stop) in enumerate(zip(starts, stops)):
        count = (readings[index + 1] - readings[index]) % (1 << BITS)
        result = window_check(clock_rises, (start, stop), retimed[index][:2], count)
        if retimed[index][2]:
            result["errors"].append(f"open crossed half supply {retimed[index][2]} more times inside the window")
        earlier = clock_rises[clock_rises <= start]
        if len(earlier) == 0:
            raise ValueError(f"no clock edge before the window from {start * 1e9:.3f} ns")
        result["phase"] = (start - earlier[-1]) / period
        result["count"] = count
        results.append(result)
    return results


def worst_error(results):
    """The window error of largest size, with its sign."""
    if not results:
        raise ValueError("no windows")
    errors = [result["error"] for result in results]
    return errors[int(np.argmax(np.abs(errors)))]


def offsets(frequency, results):
    """A frequency's entry of the offsets file, phases in order."""
    ordered = sorted(results, key=lambda result: result["phase"])
    return {"frequency_hz": frequency, "periods": PERIODS,
            "phase": [round(float(result["phase"]), 4) for result in ordered],
            "offset": [int(result["error"]) for result in ordered]}


def run_deck(corner, frequency, first, number):
    name = f"ripple_{frequency / 1e9:.2f}_{first:02d}".replace(".", "p")
    moved = pool.folder(corner, name)
    spice.run(moved, name, deck(moved.vdd, START[corner.name], frequency, first, number))
    path = os.path.join(moved.folder, name + ".txt")
    os.replace(os.path.join(moved.folder, "counter.txt"), path)
    return windows(waveform.read_table(path, NAMES), moved.vdd)


def tasks(corner, frequencies):
    for frequency in frequencies:
        total = phase_count(frequency)
        for first in range(0, total, WINDOWS_PER_DECK):
            yield frequency, (run_deck, (corner, frequency, first, min(WINDOWS_PER_DECK, total - first)))


def collect(folders, path):
    """The offsets file from the corners' own files, which the bench leaves in each corner's folder."""
    corners = {}
    for folder in folders:
        with open(os.path.join(folder, "count_offsets.json")) as handle:
            part = json.load(handle)
        if set(part) != {"corner", "entries"} or part["corner"] in corners:
            raise ValueError(f"{folder}: not one corner's offsets, or a corner twice")
        corners[part["corner"]] = part["entries"]
    missing = set(FREQUENCIES) - set(corners)
    if missing:
        raise ValueError("no offsets at " + ", ".join(sorted(missing)))
    with open(path, "w") as handle:
        json.dump({"generator": GENERATOR, "corners": {name: corners[name] for name in FREQUENCIES}},
                  handle, indent=1)
        handle.write("\n")


def main():
    corner = spice.Corner()
    if corner.name not in FREQUENCIES:
        raise spice.SimulationError(f"no frequencies for corner {corner.name!r}")
    frequencies = FREQUENCIES[corner.name]
    jobs = list(tasks(corner, frequencies))
    found, seconds = pool.timed(pool.run, [job for _, job in jobs])
    failures = 0
    worst = 0
    entries = []
    for frequency in frequencies:
        results = [result for (which, _), part in zip(jobs, found) if which == frequency for result in part]
        for result in sorted(results, key=lambda result: result["phase"]):
            print(f"ripple_check: {frequency / 1e9:.2f} GHz phase {result['phase']:.3f}, "
                  f"{result['marks']:.2f} periods, count {result['count']}"
                  + "".join(f", {error}" for error in result["errors"]))
            failures += bool(result["errors"])
        error = worst_error(results)
        worst = error if abs(error) > abs(worst) else worst
        wrong = sum(1 for result in results if result["error"])
        print(f"ripple_check: {frequency / 1e9:.2f} GHz {len(results)} phases, {wrong} off, worst count error {error}")
        entries.append(offsets(frequency, results))
    with open(os.path.join(corner.folder, "count_offsets.json"), "w") as handle:
        json.dump({"corner": corner.name, "entries": entries}, handle, indent=1)
    print(f"ripple_check: corner {corner.name} failed windows {failures}, worst count error {worst}, "
          f"cpu {seconds:.0f} s")
    print(f"failed_windows = {failures}")
    print(f"worst_count_error = {worst}")
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        parser = argparse.ArgumentParser(description="collects the corners' count offsets into one file")
        parser.add_argument("output")
        parser.add_argument("folders", nargs="+")
        arguments = parser.parse_args()
        collect(arguments.folders, arguments.output)
    else:
        sys.exit(main())
