import argparse
import json
import math
import os
import sys

import numpy as np

from benches import pool, spice, steps
from measure import edges, waveform

# ck90 at both ends of each corner's range (range_low and range_high over two). The crossings
# take the wider of their device corner's ends and of the crossing run's range (doc crossings).
# At slow, div2q driven from the sine below gives no steady ck90 at 4.75 GHz in this deck.
FREQUENCIES = {"tt": (3.68e9, 4.30e9),
               "slow": (3.58e9, 4.21e9),
               "fast": (3.78e9, 4.37e9),
               "slow_cold": (3.58e9, 4.21e9),
               "fast_hot": (3.60e9, 4.37e9)}
BITS = 12
TOP = 1 << BITS

# div2q runs from a sine across its inputs and the 10 uA the ptat gives it, and its other
# outputs carry the loads of the IP
TANK_SWING = 0.3
BIAS_CURRENT = 10e-6
# ck90 runs steadily from about 4 ns at tt and fast, 6 ns at slow_cold and 7 ns at slow and
# fast_hot. Before that its periods still move by a few ps, and a window's two marks can then fall
# either side of the flop's decision point.
START = {"tt": 5.0e-9, "slow": 9.0e-9, "fast": 5.0e-9, "slow_cold": 9.0e-9, "fast_hot": 8.0e-9}

# Every mark closes one counter's window and opens the other's, so the windows follow one
# another with no gap, A and B in turn. A counter is read at the mark that ends the other
# counter's next window, so each window lasts at least the window's close after its stop mark
# (up to 1 ns at slow) and a carry through all twelve stages (up to 3 ns at slow devices).
WINDOW_TIME = {"tt": 3.5e-9, "slow": 4.5e-9, "fast": 3.0e-9, "slow_cold": 4.5e-9, "fast_hot": 3.5e-9}
# The windows come in units of three: two whole windows side by side, one for each counter,
# and a spacer a phase step longer than whole, which moves the next unit's marks one step on
# in the period. The units of a frequency sweep a whole period.
PHASE_STEP = 20e-12
DECKS = 4
MARK_WIDTH = 0.4e-9
MARK_EDGE = 50e-12
# a reading must hold this long before it is taken
STEADY = 0.3e-9
READ_BEFORE = 20e-12

# Presets put one counter just below a carry through every bit, so that its first window
# carries through all twelve stages. The other counter counts ck90 as div2q starts, so its
# preset is arbitrary. Deck kinds, in turn: the counter closed at the start, its preset, and
# whether the toggle starts high (A counting).
CARRY_BELOW = 5
OTHER_PRESET = 0x400
KINDS = (("A", 0x7FF, False), ("B", 0x7FF, True), ("A", 0xFFF, False), ("B", 0xFFF, True))

# a retimed window must last a whole number of periods to within this. open rises and falls
# with different delays after clock_late, about an eighth of a period apart at slow.
WHOLE_TOLERANCE = 0.4
# the marks of a whole window lie this close to whole periods of ck90 once ck90 runs steadily
MARKS_TOLERANCE = 0.01
GENERATOR = "make ripple-check (benches/ripple_check.py) from the schematic counter"
NAMES = ["ck90", "mark", "open"] + [f"count{bit}" for bit in range(BITS)] + [f"countb{bit}" for bit in range(BITS)]


def phase_count(frequency):
    return int(np.ceil(1 / frequency / PHASE_STEP))


def window_periods(corner_name, frequency):
    return int(math.ceil(WINDOW_TIME[corner_name] * frequency))


def plan(corner_name, frequency, kind, first, units):
    """Mark rises, whether each window between them is whole, and the presets of one deck."""
    closed, below, start_high = KINDS[kind]
    period = 1 / frequency
    whole = window_periods(corner_name, frequency) * period
    unit = 3 * whole + PHASE_STEP
    base = START[corner_name] + first * PHASE_STEP
    rises, kinds = [], []
    for index in range(units):
        start = base + index * unit
        rises += [start, start + whole, start + 2 * whole]
        kinds += [True, True, False]
    presets = {"A": OTHER_PRESET, "B": OTHER_PRESET}
    presets[closed] = below - CARRY_BELOW
    return {"rises": rises, "whole": kinds[:-1], "start_high": start_high, "presets": presets,
            "stop": rises[-1] + WINDOW_TIME[corner_name]}


def pulses(rises, vdd):
    """A pwl pulse MARK_WIDTH long at each rise, its edges MARK_EDGE long and centred on the time."""
    points = ["0 0"]
    for rise in sorted(rises):
        start = rise - MARK_EDGE / 2
        end = start + MARK_WIDTH
        points.append(f"{start:.6e} 0 {start + MARK_EDGE:.6e} {vdd} {end:.6e} {vdd} {end + MARK_EDGE:.6e} 0")
    return f"pwl({' '.join(points)})"


def initial(presets, start_high, vdd):
    """The .ic values: each stage's state node is the inverse of its count bit."""
    values = []
    for counter, prefix in (("A", "x"), ("B", "xb")):
        for bit in range(BITS):
            level = 0 if presets[counter] >> bit & 1 else vdd
            values.append(f"v(xripple.{prefix}{bit}.state)={level}")
    high, low = (vdd, 0) if start_high else (0, vdd)
    values += [f"v(xripple.toggle_q)={high}", f"v(xripple.toggle_qb)={low}", f"v(xripple.open)={high}"]
    return " ".join(values)


def deck(vdd, frequency, marks):
    counts = " ".join(f"count{bit}" for bit in range(BITS - 1, -1, -1))
    counts_b = " ".join(f"countb{bit}" for bit in range(BITS - 1, -1, -1))
    loads = "\n".join(f"xlc{bit} count{bit} 0 cparasitic c=5f\nxlcb{bit} countb{bit} 0 cparasitic c=5f"
                      for bit in range(BITS))
    saved = " ".join(f"v({name})" for name in ["ck90", "mark", "xripple.open"] + NAMES[3:])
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
vclr clr 0 0
vmark mark 0 {pulses(marks['rises'], vdd)}
xripple vdd 0 ck90 mark clr {counts}
+ {counts_b} ripple
{loads}
.ic {initial(marks['presets'], marks['start_high'], vdd)}
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save {saved}
tran {steps.STEP} {marks['stop']:.6e}
wrdata counter.txt {saved}
.endc
"""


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
    if abs(mark_length - expected) > MARKS_TOLERANCE:
        raise ValueError(f"marks {mark_length:.3f} periods apart, not a whole number, or ck90 not yet steady")
    if abs(retimed_length - expected) > WHOLE_TOLERANCE:
        errors.append(f"retimed window of {retimed_length:.2f} periods")
    if count != expected:
        errors.append(f"count {count} for {expected}")
    return {"marks": mark_length, "expected": expected, "error": count - expected, "errors": errors}


def spacer_check(clock_rises, marks, count):
    """A spacer lasts a whole number of periods and a part; its count must be one of the two
    whole numbers either side."""
    if marks[1] <= marks[0]:
        raise ValueError(f"a spacer closes before it opens: marks {marks}")
    mark_length = np.diff(clock_cycles(clock_rises, marks))[0]
    errors = [] if abs(count - mark_length) < 1 else [f"count {count} for {mark_length:.2f} periods"]
    return {"marks": mark_length, "expected": None, "error": 0 if not errors else count - int(round(mark_length)),
            "errors": errors}


def read_count(table, at, vdd, counter="A"):
    prefix = "count" if counter == "A" else "countb"
    index = min(np.searchsorted(table["time"], at), len(table["time"]) - 1)
    return sum(1 << bit for bit in range(BITS) if table[f"{prefix}{bit}"][index] > vdd / 2)


def steady_count(table, at, vdd, counter):
    """The counter's reading at a time, and whether it held over the STEADY before it."""
    value = read_count(table, at, vdd, counter)
    return value, read_count(table, at - STEADY, vdd, counter) == value


def carry(before, after):
    """The carry through every bit that a window's readings span, if any."""
    if (before ^ after) & (TOP >> 1) == 0:
        return None
    return "0xfff" if after < before else "0x7ff"


def windows(table, vdd, whole, start_high):
    """Each window's check, from the mark rises, the latched window and both counters.

    whole says, for each window between two mark rises, whether it is whole or a spacer, and
    start_high whether A counts before the first mark, so that B counts the first window. The
    latched window (open, high while A counts) must switch once between each two marks and once
    after the last. A counter is read just before the mark that opens its window and just
    before the mark after the one that closes it (or at the end of the run), and both readings
    must have held for STEADY."""
    time = table["time"]
    half = vdd / 2
    clock_rises = edges.crossings(time, table["ck90"], half, "rise")
    rises = edges.crossings(time, table["mark"], half, "rise")
    if len(rises) != len(whole) + 1:
        raise ValueError(f"{len(rises)} mark rises for {len(whole)} windows")
    switches = np.sort(np.concatenate([edges.crossings(time, table["open"], half, "rise"),
                                       edges.crossings(time, table["open"], half, "fall")]))
    if np.any(switches < rises[0]):
        raise ValueError("the latched window switched before the first mark")
    bounds = np.append(rises, time[-1])
    retimed, extra = [], []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = switches[(switches > start) & (switches < end)]
        if len(inside) == 0:
            raise ValueError(f"the latched window did not switch after the mark at {start * 1e9:.3f} ns")
        retimed.append(inside[0])
        extra.append(len(inside) - 1)
    period = np.median(np.diff(clock_rises))
    reads = np.append(rises - READ_BEFORE, time[-1])
    results = []
    for index, is_whole in enumerate(whole):
        counter = ("B" if start_high else "A") if index % 2 == 0 else ("A" if start_high else "B")
        before, held_before = steady_count(table, reads[index], vdd, counter)
        after, held_after = steady_count(table, reads[min(index + 2, len(reads) - 1)], vdd, counter)
        count = (after - before) % TOP
        marks = (rises[index], rises[index + 1])
        if is_whole:
            result = window_check(clock_rises, marks, (retimed[index], retimed[index + 1]), count)
        else:
            result = spacer_check(clock_rises, marks, count)
        if not (held_before and held_after):
            result["errors"].append("count still moving at a reading")
        if extra[index]:
            result["errors"].append(f"open crossed half supply {extra[index]} more times inside the window")
        earlier = clock_rises[clock_rises <= marks[0]]
        if len(earlier) == 0:
            raise ValueError(f"no clock edge before the window from {marks[0] * 1e9:.3f} ns")
        result.update(phase=(marks[0] - earlier[-1]) / period, count=count, counter=counter, whole=is_whole,
                      readings=(before, after), carry=carry(before, after))
        results.append(result)
    return results


def pairs(results):
    """Each two whole windows side by side, one for each counter: their counts must add up to
    the periods between the first mark and the third."""
    found = []
    for first, second in zip(results[:-1], results[1:]):
        if not (first["whole"] and second["whole"]):
            continue
        if first["counter"] == second["counter"]:
            raise ValueError("two windows side by side on one counter")
        expected = int(round(first["marks"] + second["marks"]))
        total = first["count"] + second["count"]
        found.append({"phase": first["phase"], "counters": first["counter"] + second["counter"],
                      "counts": (first["count"], second["count"]), "expected": expected,
                      "error": total - expected,
                      "errors": [] if total == expected else [f"pair counts {total} for {expected}"]})
    return found


def missing_carries(results):
    """The carries through every bit that no whole window of a counter showed."""
    seen = {(result["counter"], result["carry"]) for result in results if result["whole"]}
    return [f"counter {counter} through {kind}" for counter in ("A", "B") for kind in ("0x7ff", "0xfff")
            if (counter, kind) not in seen]


def worst_error(results):
    """The window error of largest size, with its sign."""
    if not results:
        raise ValueError("no windows")
    errors = [result["error"] for result in results]
    return errors[int(np.argmax(np.abs(errors)))]


def offsets(frequency, periods, results):
    """A frequency's entry of the offsets file from its whole windows, phases in order."""
    ordered = sorted((result for result in results if result["whole"]), key=lambda result: result["phase"])
    if not ordered:
        raise ValueError("no whole windows")
    return {"frequency_hz": frequency, "periods": periods,
            "phase": [round(float(result["phase"]), 4) for result in ordered],
            "offset": [int(result["error"]) for result in ordered]}


def run_deck(corner, frequency, kind, first, units):
    name = f"ripple_{frequency / 1e9:.2f}_{first:02d}".replace(".", "p")
    moved = pool.folder(corner, name)
    marks = plan(corner.name, frequency, kind, first, units)
    spice.run(moved, name, deck(moved.vdd, frequency, marks))
    path = os.path.join(moved.folder, name + ".txt")
    os.replace(os.path.join(moved.folder, "counter.txt"), path)
    return windows(waveform.read_table(path, NAMES), moved.vdd, marks["whole"], marks["start_high"])


def tasks(corner, frequencies):
    for frequency in frequencies:
        total = phase_count(frequency)
        size = -(-total // DECKS)
        for kind, first in enumerate(range(0, total, size)):
            yield frequency, (run_deck, (corner, frequency, kind % len(KINDS), first, min(size, total - first)))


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
        results, paired = [], []
        for (which, _), part in zip(jobs, found):
            if which == frequency:
                results += part
                paired += pairs(part)
        for result in sorted(results, key=lambda result: result["phase"]):
            print(f"ripple_check: {frequency / 1e9:.2f} GHz phase {result['phase']:.3f}, counter {result['counter']}, "
                  f"{'whole' if result['whole'] else 'spacer'} {result['marks']:.2f} periods, count {result['count']}"
                  + (f", carry through {result['carry']}" if result["carry"] else "")
                  + "".join(f", {error}" for error in result["errors"]))
            failures += bool(result["errors"])
        for pair in paired:
            print(f"ripple_check: {frequency / 1e9:.2f} GHz pair {pair['counters']} phase {pair['phase']:.3f}, "
                  f"counts {pair['counts'][0]} and {pair['counts'][1]} for {pair['expected']}"
                  + "".join(f", {error}" for error in pair["errors"]))
            failures += bool(pair["errors"])
        for missing in missing_carries(results):
            print(f"ripple_check: {frequency / 1e9:.2f} GHz no whole window of {missing}")
            failures += 1
        error = worst_error(results)
        worst = error if abs(error) > abs(worst) else worst
        whole = [result for result in results if result["whole"]]
        wrong = sum(1 for result in whole if result["errors"])
        print(f"ripple_check: {frequency / 1e9:.2f} GHz {len(whole)} whole windows, {wrong} wrong, "
              f"{len(results) - len(whole)} spacers, {len(paired)} pairs, "
              f"{sum(1 for pair in paired if pair['errors'])} pairs wrong, worst count error {error}")
        entries.append(offsets(frequency, window_periods(corner.name, frequency), results))
    with open(os.path.join(corner.folder, "count_offsets.json"), "w") as handle:
        json.dump({"corner": corner.name, "entries": entries}, handle, indent=1)
    print(f"ripple_check: corner {corner.name} failures {failures}, worst count error {worst}, cpu {seconds:.0f} s")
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
