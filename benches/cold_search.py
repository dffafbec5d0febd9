"""Cold start from band 31 through the whole band search, on transistors, at one corner (outside CI).

The band pins follow the path that the search takes over the model bench's
band tables at this corner, and the deck's own window counts are checked
against the decisions of that path.
"""

import json
import os
import sys

import numpy as np

from benches import blocks, pool, spice, steps
from measure import edges, waveform

REFERENCE_HZ = 250e6
CLOCK_S = 4 / REFERENCE_HZ
OSCILLATOR_WAIT_CYCLES = 20
WINDOW_STEPS = 18
MARKS = (1, 17)
FIRST_BAND = 31
EDGE_S = 50e-12
STEP = "6p"
# the frequency after the opening is taken over the sixth window, the step against the 30 ns before it
BEFORE_S = 30e-9
TABLES = os.environ.get("SEARCH_TABLES") or os.path.join(
    spice.ROOT, "build", "signoff", "overquadclock.sim.model", "spec", "model", "{corner}", "parameters.json")


def log(text):
    print("cold_search: " + text, file=sys.stderr)


def tables_of(path):
    with open(path) as handle:
        tuning = json.load(handle)["tuning"]
    return {int(band): (np.asarray(table["vctrl_v"], float), np.asarray(table["frequency_hz"], float))
            for band, table in tuning.items()}


def clear_at(window):
    """Clear of a window (1 to 6), after enable; its band is set on the same edge."""
    return (OSCILLATOR_WAIT_CYCLES + WINDOW_STEPS * (window - 1)) * CLOCK_S


def band_pins(path, vdd):
    """pwl sources for the band pins: band 31 until the first clear, then the path."""
    codes = [(0.0, FIRST_BAND)] + [(blocks.ENABLE_AT + clear_at(window), band)
                                   for window, band in enumerate(path, start=1)]
    lines = []
    for bit in range(5):
        points = [f"0 {vdd if FIRST_BAND >> bit & 1 else 0}"]
        level = FIRST_BAND >> bit & 1
        for at, code in codes[1:]:
            new = code >> bit & 1
            if new != level:
                points += [f"{at:.6e} {vdd if level else 0}", f"{at + EDGE_S:.6e} {vdd if new else 0}"]
                level = new
        lines.append(f"vband{bit} band{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(corner, path):
    vdd = corner.vdd
    # fast falls at the sixth window's clear, or at tracking entry when five windows end the search
    opening = blocks.ENABLE_AT + clear_at(6)
    stop = blocks.ENABLE_AT + clear_at(len(path) + 1)
    fast = f"pwl(0 0 {blocks.ENABLE_AT:.4e} 0 {blocks.ENABLE_AT + 20e-12:.4e} {vdd} {opening:.6e} {vdd} " \
           f"{opening + 20e-12:.6e} 0)"
    body = steps.core_deck(corner, FIRST_BAND, vdd / 2, "1n", STEP, blocks.COLD_HELD, divider=steps.DIVIDER_INPUTS,
                           fast=fast)
    body = blocks._enable(corner, blocks._control_free(body), "0", blocks._step_at(vdd, blocks.ENABLE_AT),
                          blocks._kick_at(blocks.ENABLE_AT))
    body = blocks._replace_once(body, steps.band_sources(FIRST_BAND, vdd), band_pins(path, vdd))
    body += blocks.CONTROL.format(analyses=f"""{spice.save("v(tankp,tankn)", "v(vtail)", f"v({blocks.SWITCH})")}
tran {STEP} {stop * 1e12:.0f}p
wrdata search.txt v(tankp,tankn) v(vtail) v({blocks.SWITCH})""")
    return body, opening, stop


def main():
    corner = spice.Corner()
    source = TABLES.format(corner=corner.name)
    tables = tables_of(source)
    path = blocks.search_path(lambda band: float(blocks.band_frequency(tables, band, corner.vdd / 2)), REFERENCE_HZ)
    log(f"bands {path} from the tables in {source}")
    body, opening, stop = deck(corner, path)
    _, seconds = pool.timed(spice.run, corner, "search", body)
    log(f"CPU of the deck {seconds:.0f} s")
    table = waveform.read_table(os.path.join(corner.folder, "search.txt"), ["tank", "vtail", "switch"])
    rising = edges.crossings(table["time"], table["tank"], 0.0, "rise")
    target = steps.DIVIDE // 2 * blocks.WINDOW_CYCLES
    rows = []
    for window, band in enumerate(path, start=1):
        start = blocks.ENABLE_AT + clear_at(window) + MARKS[0] * CLOCK_S
        end = blocks.ENABLE_AT + clear_at(window) + MARKS[1] * CLOCK_S
        periods = blocks.cycles_between(rising, start, end) / 2
        inside = rising[(rising > start) & (rising < end)]
        rows.append({"window": window, "band": band, "periods": periods, "count": int(np.floor(periods)),
                     "frequency_hz": edges.frequency(inside)})
    first = path[-2]
    counts = {row["band"]: row["count"] for row in rows[-2:]}
    for row in rows[:5]:
        kept = row["count"] > target
        bit = row["band"] & -row["band"]
        row["kept"] = kept
        if row["window"] < 5:
            agrees = bool(path[row["window"]] & bit) == kept
        else:
            agrees = (len(path) == 6 and path[5] == row["band"] + (1 if kept else -1)) or (len(path) == 5 and kept)
        row["agrees"] = agrees
    chosen = min(counts, key=lambda band: (abs(counts[band] - target), band != path[4])) if len(path) == 6 else first
    ahead = rising[(rising > opening - BEFORE_S) & (rising < opening)]
    vtail = table["vtail"]
    at = lambda when: float(np.interp(when, table["time"], vtail))
    for row in rows:
        flag = "" if row.get("agrees", True) else ", differs from the path"
        decision = "" if "kept" not in row else (", bit kept" if row["kept"] else ", bit dropped")
        log(f"window {row['window']}: band {row['band']}, {row['periods']:.2f} periods, count {row['count']}, "
            f"{row['frequency_hz'] / 1e9:.5f} GHz{decision}{flag}")
    opened = edges.crossings(table["time"], table["switch"], corner.vdd / 2, "fall")
    opened = opened[opened > opening - 1e-9]
    if len(opened):
        log(f"fast falls {(opening - blocks.ENABLE_AT) * 1e9:.1f} ns after enable and the bypass opens "
            f"{(opened[0] - opening) * 1e9:.1f} ns later, vtail {at(opened[0]):.4f} V, then {at(stop):.4f} V at the end")
    if len(ahead) > 2:
        log(f"{edges.frequency(ahead) / 1e9:.5f} GHz over the {BEFORE_S * 1e9:.0f} ns before the opening "
            f"(band {first})")
    print(f"chosen_band = {chosen}")
    print(f"last_count = {rows[-1]['count']}")
    print(f"last_window_ghz = {rows[-1]['frequency_hz'] / 1e9:.5f}")
    print(f"path_mismatches = {sum(not row.get('agrees', True) for row in rows)}")
    np.savetxt(os.path.join(corner.folder, "search.windows.txt"),
               [[row["window"], row["band"], row["periods"], row["count"], row["frequency_hz"]] for row in rows],
               header="window band periods count frequency_hz")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"cold_search: {failure}", file=sys.stderr)
        sys.exit(1)
