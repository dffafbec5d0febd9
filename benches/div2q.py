"""Divide errors of div2q alone, from the tables that benches/div2q.sp writes."""

import os
import sys

import numpy as np

from measure import divide, edges, waveform

FREQUENCIES_MHZ = (7000, 8000, 9000, 9500)
COLUMNS = ("vdd", "div_en", "sourcep", "sourcen", "tankp", "tankn", "ck0", "ck90", "ck180", "ck270")
OUTPUTS = ("ck0", "ck90", "ck180", "ck270")

# counted from 20 ns after div_en rises, over at least 10 ns
SETTLE = 20e-9
WINDOW = 10e-9

# full-swing edges only, so a converter idling near its trip point gives none
LOW = 0.3
HIGH = 0.7


def table_name(megahertz):
    return f"div2q_{megahertz}mhz.txt"


def read_run(path):
    try:
        return waveform.read_table(path, COLUMNS)
    except ValueError as failure:
        raise ValueError(f"{failure} ({' '.join(COLUMNS)} after time)") from None


def count_errors(table, megahertz):
    """Errors over the four outputs in one run, and the differential peak at the pins over the window."""
    time = table["time"]
    vdd = float(np.median(table["vdd"]))
    if not 0.9 < vdd < 1.5:
        raise ValueError(f"vdd reads {vdd:.3f} V")
    enable = edges.crossings(time, table["div_en"], vdd / 2, "rise")
    if len(enable) != 1:
        raise ValueError(f"div_en rises {len(enable)} times, expected once")
    drive = edges.crossings(time, table["sourcep"] - table["sourcen"], 0, "rise")
    if len(drive) < 2:
        raise ValueError("the clock source never swings")
    start = enable[0] + SETTLE
    stop = drive[-1]
    if stop < start + WINDOW:
        raise ValueError(f"the run ends at {time[-1] * 1e9:.2f} ns, before {(start + WINDOW) * 1e9:.2f} ns, "
                         f"so it holds no {WINDOW * 1e9:.0f} ns window from {SETTLE * 1e9:.0f} ns after div_en")
    measured = edges.frequency(drive[drive > start])
    if abs(measured / (megahertz * 1e6) - 1) > 1e-3:
        raise ValueError(f"the clock source runs at {measured / 1e6:.1f} MHz, not {megahertz} MHz")

    errors = 0
    for name in OUTPUTS:
        rises = divide.rising_edges(time, table[name], LOW * vdd, HIGH * vdd)
        errors += divide.divide_errors(drive, rises, start, stop)

    pins = (table["tankp"] - table["tankn"])[time > start]
    peak = 0.5 * (np.max(pins) - np.min(pins))
    return errors, peak


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise ValueError("no run folder: set SIGNOFF_DIR or name it")
    total = 0
    for megahertz in FREQUENCIES_MHZ:
        errors, peak = count_errors(read_run(os.path.join(folder, table_name(megahertz))), megahertz)
        total += errors
        print(f"divide_errors_{megahertz}mhz = {errors}")
        print(f"clock_peak_{megahertz}mhz = {peak:.4f}")
    print(f"divide_errors = {total}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as failure:
        print(f"div2q: {failure}", file=sys.stderr)
        sys.exit(1)
