"""Post script of the quad deck: quadrature error, latch error, duty and power at each frequency."""

import os
import sys

import numpy as np

from measure import quad

FREQUENCIES = ("7g8", "8g2")
COLUMNS = ("ck0", "ck90", "ck180", "ck270", "i", "ib_", "q", "qb", "supply")

# at slow and 8.2 GHz the converters take about 10 ns from the operating point to
# settle, so the 16 whole output cycles from 12 ns to the end of the 16 ns run are measured
START = 12e-9


def read(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing: the deck did not write it")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise ValueError(f"{path} is garbled: {problem}") from None
    if table.shape[1] != 1 + len(COLUMNS) or len(table) < 2:
        raise ValueError(f"{path} has {table.shape[1]} columns and {len(table)} rows, "
                         f"{1 + len(COLUMNS)} columns and a waveform expected")
    return table[:, 0], dict(zip(COLUMNS, table[:, 1:].T))


def figures(time, waves, vdd):
    outputs = [waves[name] for name in quad.PHASES]
    steps = quad.phase_steps(time, outputs, vdd / 2, START)
    i, ib, q, qb = (waves[name] for name in ("i", "ib_", "q", "qb"))
    latch = quad.phase_steps(time, [i - ib, q - qb, ib - i, qb - q], 0.0, START)
    after = time >= START
    result = {"error_deg": quad.error(steps), "latch_error_deg": quad.error(latch),
              "power_mw": -1e3 * vdd * float(np.trapezoid(waves["supply"][after], time[after]))
              / (time[-1] - START)}
    for name, wave in zip(quad.PHASES, outputs):
        result[f"duty_{name}_pct"] = quad.duty(time, wave, vdd / 2, START)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise ValueError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    worst = 0.0
    for frequency in FREQUENCIES:
        time, waves = read(os.path.join(folder, f"quad_{frequency}.txt"))
        found = figures(time, waves, float(vdd))
        for name, value in found.items():
            head, unit = name.rsplit("_", 1)
            print(f"{head}_{frequency}_{unit} = {value:.4f}")
        worst = max(worst, found["error_deg"])
    print(f"error_deg = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as problem:
        print(f"quad: {problem}", file=sys.stderr)
        sys.exit(1)
