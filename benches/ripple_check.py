import os
import resource
import sys

import numpy as np

from benches import spice, steps
from measure import edges, waveform

FREQUENCIES = (4.37e9, 4.75e9)
PHASES = 8
BITS = 12

# div2q runs from a sine across its inputs and the 10 uA the ptat gives it, and its other
# outputs carry the loads of the IP
TANK_SWING = 0.3
BIAS_CURRENT = 10e-6
# ck90 runs steadily from about 1.5 ns at tt and 4.4 ns at slow, and the first clear lasts
# until the retiming has flushed the state it started in
START = 6.0e-9
FIRST_CLEAR_END = 5.5e-9

# Each slot holds one window and is a whole number of periods plus one phase step longer than
# the last, so the gate edges walk over a clock period. The window is a hair short of or past
# a whole number of periods, so that a retiming that takes a rising and a falling gate at
# different instants gives a window a period too long or too short at some phase.
CYCLES = 10
SHORTFALL = 0.02
GATE_EDGE = 50e-12

# as in the IP, the count is read a while after the gate falls and then cleared, since stopped
# stages reset through their weak keepers
READ_AFTER = 1.0e-9
CLEAR = 1.8e-9
CLEAR_TO_GATE = 0.3e-9

# a retimed window must last a whole number of periods to within this
WHOLE_TOLERANCE = 0.25


def gate_edges(frequency):
    """Gate rise and fall times of every slot (PHASES windows short of CYCLES, then PHASES past
    it), the spans of the clears, and the stop time."""
    period = 1 / frequency
    spare = READ_AFTER + CLEAR + CLEAR_TO_GATE + SHORTFALL * period
    slot = (CYCLES + np.ceil(spare / period) + 1 / PHASES) * period
    rises, falls, clears = [], [], [(0.0, FIRST_CLEAR_END)]
    for number, length in enumerate([CYCLES - SHORTFALL] * PHASES + [CYCLES + SHORTFALL] * PHASES):
        rise = START + number * slot
        rises.append(rise)
        falls.append(rise + length * period)
        clears.append((falls[-1] + READ_AFTER, falls[-1] + READ_AFTER + CLEAR))
    return np.array(rises), np.array(falls), clears[:-1], START + 2 * PHASES * slot


def pulses(rises, falls, vdd, start_high=False):
    """A pwl high between each rise and fall, each edge GATE_EDGE long and centred on its time."""
    points = [f"0 {vdd if start_high else 0}"]
    for rise, fall in zip(rises, falls):
        start, end = rise - GATE_EDGE / 2, fall - GATE_EDGE / 2
        if rise > 0:
            points.append(f"{start:.5e} 0 {start + GATE_EDGE:.5e} {vdd}")
        points.append(f"{end:.5e} {vdd} {end + GATE_EDGE:.5e} 0")
    return f"pwl({' '.join(points)})"


def deck(corner, frequency):
    rises, falls, clears, stop = gate_edges(frequency)
    counts = " ".join(f"count{bit}" for bit in range(BITS - 1, -1, -1))
    saved = " ".join(f"v(count{bit})" for bit in range(BITS))
    vdd = corner.vdd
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
vclr clr 0 {pulses(*zip(*clears), vdd, start_high=True)}
vgate gate 0 {pulses(rises, falls, vdd)}
xripple vdd 0 ck90 gate clr {counts} ripple
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(ck90) v(gate) v(xripple.open) {saved}
tran {steps.STEP} {stop:.5e}
wrdata counter.txt v(ck90) v(gate) v(xripple.open) {saved}
.endc
"""


NAMES = ["ck90", "gate", "open"] + [f"count{bit}" for bit in range(BITS)]


def clock_cycles(rises, times):
    """Clock periods elapsed at each of times, from the first rising edge."""
    rises = np.asarray(rises, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(rises) < 2 or np.any(np.diff(rises) <= 0):
        raise ValueError("too few rising clock edges, or out of order")
    if np.any(times < rises[0]) or np.any(times > rises[-1]):
        raise ValueError("a time lies outside the clock's rising edges")
    return np.interp(times, rises, np.arange(len(rises)))


def window_check(clock_rises, gate, retimed, count):
    """The whole count a window must give, and the errors of one window.

    gate and retimed are (rise, fall) of the gate and of the counter's retimed window. The
    retimed window must last a whole number of clock periods, the count must equal it, and it
    must be within one of the gate's length in periods.
    """
    if gate[1] <= gate[0] or retimed[1] <= retimed[0]:
        raise ValueError(f"a window falls before it rises: gate {gate}, retimed {retimed}")
    gate_length = np.diff(clock_cycles(clock_rises, gate))[0]
    retimed_length = np.diff(clock_cycles(clock_rises, retimed))[0]
    expected = int(round(retimed_length))
    errors = []
    if abs(retimed_length - expected) > WHOLE_TOLERANCE:
        errors.append(f"retimed window of {retimed_length:.2f} periods")
    if abs(expected - gate_length) >= 1:
        errors.append(f"retimed window of {expected} periods for a gate of {gate_length:.2f}")
    if count != expected:
        errors.append(f"count {count} for {expected}")
    return {"gate": gate_length, "expected": expected, "error": count - expected, "errors": errors}


def read_count(table, at, vdd):
    index = min(np.searchsorted(table["time"], at), len(table["time"]) - 1)
    return sum(1 << bit for bit in range(BITS) if table[f"count{bit}"][index] > vdd / 2)


def windows(table, vdd):
    """Each window's check, pairing gate and retimed edges in order and reading the count just
    before the clear that follows the window."""
    time = table["time"]
    half = vdd / 2
    clock_rises = edges.crossings(time, table["ck90"], half, "rise")
    gate_rises = edges.crossings(time, table["gate"], half, "rise")
    gate_falls = edges.crossings(time, table["gate"], half, "fall")
    number = len(gate_rises)
    if number == 0:
        raise ValueError("no gate rises")
    if len(gate_falls) != number or np.any(gate_falls <= gate_rises) or np.any(gate_rises[1:] <= gate_falls[:-1]):
        raise ValueError(f"{number} gate rises and {len(gate_falls)} falls out of turn")
    # a retimed window runs from its first rise after the gate rises to its last fall before the
    # next gate rise, so that a dip inside the window does not split it
    open_rises = edges.crossings(time, table["open"], half, "rise")
    open_falls = edges.crossings(time, table["open"], half, "fall")
    ends = np.append(gate_rises[1:], np.inf)
    retimed = []
    for rise, fall, end in zip(gate_rises, gate_falls, ends):
        first = open_rises[(open_rises > rise) & (open_rises < end)]
        last = open_falls[(open_falls > fall) & (open_falls < end)]
        if len(first) == 0 or len(last) == 0 or last[-1] <= first[0]:
            raise ValueError(f"no retimed window for the gate window from {rise * 1e9:.3f} ns")
        retimed.append((first[0], last[-1]))
    results = []
    for index in range(number):
        left = read_count(table, gate_rises[index], vdd)
        count = read_count(table, gate_falls[index] + READ_AFTER - GATE_EDGE, vdd)
        result = window_check(clock_rises, (gate_rises[index], gate_falls[index]),
                              retimed[index], count)
        before = clock_rises[clock_rises <= gate_rises[index]]
        result["phase"] = (gate_rises[index] - before[-1]) / np.diff(clock_rises[-2:])[0] if len(before) else np.nan
        result["count"] = count
        if left:
            result["errors"].append(f"count {left} left before the window")
        results.append(result)
    return results


def worst_error(results):
    """The window error of largest size, with its sign."""
    if not results:
        raise ValueError("no windows")
    errors = [result["error"] for result in results]
    return errors[int(np.argmax(np.abs(errors)))]


def main():
    corner = spice.Corner()
    failures = 0
    worst = 0
    for frequency in FREQUENCIES:
        name = f"ripple_{frequency / 1e9:.2f}".replace(".", "p")
        spice.run(corner, name, deck(corner, frequency))
        path = os.path.join(corner.folder, name + ".txt")
        os.replace(os.path.join(corner.folder, "counter.txt"), path)
        results = windows(waveform.read_table(path, NAMES), corner.vdd)
        for result in results:
            print(f"ripple_check: {frequency / 1e9:.2f} GHz gate phase {result['phase']:.3f}, "
                  f"{result['gate']:.2f} periods, count {result['count']}, expected {result['expected']}"
                  + "".join(f", {error}" for error in result["errors"]))
            failures += bool(result["errors"])
        error = worst_error(results)
        worst = error if abs(error) > abs(worst) else worst
        print(f"ripple_check: {frequency / 1e9:.2f} GHz worst count error {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ripple_check: corner {corner.name} failed windows {failures}, worst count error {worst}, "
          f"cpu {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"failed_windows = {failures}")
    print(f"worst_count_error = {worst}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
