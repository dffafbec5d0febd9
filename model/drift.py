"""Band search at one temperature end, then tracking while the tuning drifts to the other end."""

import argparse
import dataclasses
import json
import os
import subprocess
import sys
import time
import tomllib

import numpy as np

from model.loop import Loop
from model.parameters import Parameters

CLOCK_REFERENCE_CYCLES = 4
WINDOW_CYCLES = 16
TARGET_COUNT = 1024
BIAS_CYCLES = 12
OSCILLATOR_CYCLES = 20
FINE_RANGE_V = (0.3, 0.9)
LOCK_TOLERANCE_S = 20e-12
REFERENCES_HZ = (243.75e6, 250e6, 256.25e6)
# 145 degC / 64, about 2.3 degC
RESOLUTION = 1 / 64


@dataclasses.dataclass
class DriftResult:
    band: int
    counts: dict            # band -> count of its window in the search
    vctrl_searched_v: float  # C1 after tracking on the tables of the search
    vctrl_drifted_v: float   # C1 after the drift
    lowest_v: float          # least and most vctrl over the drift
    highest_v: float
    error_s: float           # last phase error
    holds: bool


class Sequencer:
    """Drives a Loop through power-up and the band search one logic clock at a time."""

    def __init__(self, loop):
        self.loop = loop
        self.clock = CLOCK_REFERENCE_CYCLES / loop.reference_hz
        self.controls = dict(bias_en=False, vco_en=False, div_en=False, cp_en=False, cp_preset=False, band=31,
                             cnt_mark=False, cnt_clr=False, aac_fast=False)

    def run(self, cycles, **changes):
        self.controls.update(changes)
        for _ in range(cycles):
            self.loop.control(**self.controls)
            self.loop.advance(self.loop.time + self.clock)

    def window(self, band):
        self.run(1, band=band, cnt_clr=True)
        self.run(1, cnt_clr=False, cnt_mark=True)
        self.run(WINDOW_CYCLES - 1, cnt_mark=False)
        self.run(1, cnt_mark=True)
        self.controls["cnt_mark"] = False
        return self.loop.count_a

    def search(self):
        """Top bit first, a bit kept when the count is above target; the nearer of c and c + 1 wins."""
        # preset from power-up, because C1 takes (R1 + preset) C1 to reach mid-supply
        self.run(BIAS_CYCLES, bias_en=True, cp_preset=True)
        self.run(OSCILLATOR_CYCLES, vco_en=True, div_en=True)
        counts = {}
        code = 0
        for bit in range(4, -1, -1):
            trial = code | (1 << bit)
            counts[trial] = self.window(trial)
            if counts[trial] > TARGET_COUNT:
                code = trial
        for other in (code, code + 1):
            if other <= 31 and other not in counts:
                counts[other] = self.window(other)
        candidates = [band for band in (code, code + 1) if band in counts]
        band = min(candidates, key=lambda band: (abs(counts[band] - TARGET_COUNT), band))
        self.controls["band"] = band
        return band, counts

    def track(self, cycles):
        self.run(cycles, cp_preset=False, cp_en=True)


def blend(searched, drifted, band, weight):
    """The searched figures with the band's tuning moved a fraction weight of the way to the drifted ones."""
    grid = np.union1d(searched.tuning_span(band), drifted.tuning_span(band))
    frequency = (1 - weight) * searched.frequency(band, grid) + weight * drifted.frequency(band, grid)
    return dataclasses.replace(searched, tuning={band: (grid, frequency)})


def drift_hold(searched, drifted, reference_hz, *, reach=1.0, settle_s=4e-6, drift_s=20e-6, steps=200):
    """Searches and locks on the searched tables, then moves the tuning a fraction reach of the way to the
    drifted ones while tracking.

    Lock holds when vctrl stays inside the fine range throughout the drift and
    the last phase error is within the lock tolerance.
    """
    if not 0.0 <= reach <= 1.0:
        raise ValueError(f"reach {reach!r} lies outside 0 to 1")
    loop = Loop(searched, reference_hz)
    sequencer = Sequencer(loop)
    band, counts = sequencer.search()
    clock = sequencer.clock
    sequencer.track(int(round(settle_s / clock)))
    before = loop.vc1

    lowest, highest = loop.vctrl, loop.vctrl
    per_step = max(int(round(drift_s / steps / clock)), 1)
    for step in range(1, steps + 1):
        loop.use_parameters(blend(searched, drifted, band, reach * step / steps))
        for _ in range(per_step):
            sequencer.track(1)
            lowest, highest = min(lowest, loop.vctrl), max(highest, loop.vctrl)
    sequencer.track(int(round(settle_s / clock)))
    lowest, highest = min(lowest, loop.vctrl), max(highest, loop.vctrl)

    error = loop.errors[-1][1] if loop.errors else float("inf")
    holds = (FINE_RANGE_V[0] <= lowest and highest <= FINE_RANGE_V[1] and abs(error) <= LOCK_TOLERANCE_S)
    return DriftResult(band, counts, before, loop.vc1, lowest, highest, error, holds)


@dataclasses.dataclass
class Survival:
    reach: float     # largest fraction of the way across for which lock holds
    held: object     # the run at that fraction, None when lock fails at the search temperature itself
    full: object     # the run of the whole way


def survived_reach(searched, drifted, reference_hz, resolution=RESOLUTION, **options):
    """The largest fraction of the way from the searched tables to the drifted ones that lock survives.

    The tables are blended linearly, and lock is taken to hold up to one
    fraction and fail beyond it, so the fraction is bisected to resolution
    and the value returned is the last one that held.
    """
    if not 0.0 < resolution < 1.0:
        raise ValueError(f"resolution {resolution!r} lies outside 0 to 1")
    full = drift_hold(searched, drifted, reference_hz, reach=1.0, **options)
    if full.holds:
        return Survival(1.0, full, full)
    start = drift_hold(searched, drifted, reference_hz, reach=0.0, **options)
    if not start.holds:
        return Survival(0.0, None, full)
    low, high, held = 0.0, 1.0, start
    while high - low > resolution:
        middle = 0.5 * (low + high)
        result = drift_hold(searched, drifted, reference_hz, reach=middle, **options)
        if result.holds:
            low, held = middle, result
        else:
            high = middle
    return Survival(low, held, full)


# corners and runs

def read_corners(path):
    """Corners of the drift configuration, name -> (pair key, temperature)."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            name, temperature = entry["name"], float(entry["temp"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: a corner lacks its name or temperature") from None
        key = tuple(entry.get(field) for field in ("process", "vdd", "res", "cap", "hbt"))
        corners[name] = (key, temperature)
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners


def read_run(folder):
    """Parameters and run record of one corner's run folder."""
    record_path = os.path.join(folder, "run.json")
    try:
        with open(record_path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ValueError(f"{record_path}: cannot be read ({error.strerror})") from None
    except ValueError as error:
        raise ValueError(f"{record_path}: not valid JSON ({error})") from None
    if not isinstance(record, dict) or not all(key in record for key in ("corner", "commit", "cpu_s")):
        raise ValueError(f"{record_path}: lacks corner, commit or cpu_s")
    return Parameters.from_json(os.path.join(folder, "parameters.json")), record


def pairs(corners, folders, missing=()):
    """Process label -> {temperature: (parameters, record)}, two temperatures each; a process with a corner
    named in missing is left out."""
    runs = {}
    for folder in folders:
        parameters, record = read_run(folder)
        name = record["corner"]
        if name not in corners:
            raise ValueError(f"{folder}: corner {name!r} is not in the drift configuration")
        if name in runs:
            raise ValueError(f"corner {name} is given twice")
        runs[name] = (parameters, record)
    grouped = {}
    for name in missing:
        if name not in corners:
            raise ValueError(f"corner {name!r} is not in the drift configuration")
    left_out = {corners[name][0] for name in missing}
    for name, (key, temperature) in corners.items():
        if key in left_out:
            continue
        if name not in runs:
            raise ValueError(f"no run of corner {name}")
        label = name.rsplit("_", 1)[0]
        group = grouped.setdefault(key, {"label": label, "ends": {}})
        if group["label"] != label:
            raise ValueError(f"corners {group['label']} and {name} share a process but not a name")
        group["ends"][temperature] = runs[name]
    for group in grouped.values():
        if len(group["ends"]) != 2:
            raise ValueError(f"{group['label']}: {len(group['ends'])} temperatures, two needed")
    return {group["label"]: group["ends"] for group in grouped.values()}


def interpolation_error(parameters):
    """Worst error, in Hz, of a measured band between the outer two left out and interpolated in 1/f^2 from
    the others, over its own vctrl points; None when no band lies between the outer two."""
    measured = sorted(parameters.tuning)
    worst = None
    for band in measured[1:-1]:
        others = dataclasses.replace(parameters, tuning={code: table for code, table in parameters.tuning.items()
                                                         if code != band})
        vctrl, frequency = parameters.tuning[band]
        error = float(np.max(np.abs(others.frequency(band, vctrl) - frequency)))
        worst = error if worst is None else max(worst, error)
    return worst


def survivals(paired, references=REFERENCES_HZ, resolution=RESOLUTION):
    """Rows of the record: each process, search temperature and reference."""
    rows = []
    for label, ends in paired.items():
        for searched_at, drifted_to in (sorted(ends), sorted(ends, reverse=True)):
            searched, drifted = ends[searched_at][0], ends[drifted_to][0]
            for reference in references:
                found = survived_reach(searched, drifted, reference, resolution)
                rows.append({"process": label, "searched_c": searched_at, "drifted_c": drifted_to,
                             "reference_hz": reference, "band": found.full.band,
                             "measured_both": found.full.band in searched.tuning and found.full.band in drifted.tuning,
                             "before_v": found.full.vctrl_searched_v, "after_v": found.full.vctrl_drifted_v,
                             "lowest_v": found.full.lowest_v, "highest_v": found.full.highest_v,
                             "reach": found.reach, "holds": found.held is not None,
                             "survives_c": searched_at + found.reach * (drifted_to - searched_at)})
    return rows


def lost_by(row):
    if row["reach"] >= 1.0:
        return ""
    if row["highest_v"] > FINE_RANGE_V[1]:
        return f"vctrl above {FINE_RANGE_V[1]} V"
    if row["lowest_v"] < FINE_RANGE_V[0]:
        return f"vctrl below {FINE_RANGE_V[0]} V"
    return "phase error"


def survives_text(row):
    if not row["holds"]:
        return "no lock"
    if row["reach"] >= 1.0:
        return f"{row['drifted_c']:.0f} (whole range)"
    return f"{row['survives_c']:.0f}"


def table(headings, lines):
    widths = [max(len(heading), *(len(line[index]) for line in lines)) for index, heading in enumerate(headings)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(heading.ljust(width) for heading, width in zip(headings, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def commit():
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                               cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as failure:
        raise ValueError(f"no commit to name the run by ({failure})") from None
    return found.stdout.strip()


def left_out(missing):
    if not missing:
        return ""
    return "".join(f" The process of corner {name} is not in this record, because {reason}." for name, reason in
                   sorted(missing.items()))


def summary(rows):
    whole = sum(1 for row in rows if row["reach"] >= 1.0)
    if whole == len(rows):
        return f"Lock survives the whole range in every one of the {len(rows)} cases."
    if whole == 0:
        return f"Lock survives the whole range in none of the {len(rows)} cases."
    return f"Lock survives the whole range in {whole} of the {len(rows)} cases."


def record(rows, paired, model_cpu_s, model_commit, missing=None):
    runs = []
    for label, ends in paired.items():
        for temperature, (parameters, run) in sorted(ends.items()):
            error = interpolation_error(parameters)
            runs.append([run["corner"], f"{temperature:.0f}", run["commit"], f"{run['cpu_s'] / 60:.1f}",
                         ", ".join(str(band) for band in sorted(parameters.tuning)),
                         "" if error is None else f"{error / 1e6:.2f}"])
    results = [[row["process"], f"{row['searched_c']:.0f}", f"{row['reference_hz'] / 1e6:.2f}",
                f"{row['band']}" + ("" if row["measured_both"] else " *"), f"{row['before_v']:.3f}",
                f"{row['after_v']:.3f}", survives_text(row), lost_by(row)] for row in rows]
    note = ""
    if any(not row["measured_both"] for row in rows):
        note = (" A band marked * was not on a search path at the other end, so its tuning there is interpolated"
                " in 1/f^2 from the measured bands on either side.")
    return f""".. written by python3 -m model.drift (make drift) from the drift bench's run folders; do not edit by hand

Drift after the band search
===========================

The search picks the band at one temperature and leaves the loop to track
every later change of temperature with vctrl alone. The oscillator's
frequency at a fixed band and vctrl falls as the die warms, so a part
searched cold runs vctrl up as it warms and a part searched hot runs it down
as it cools. Lock survives while vctrl stays within the fine range (0.3 to
0.9 V) and the loop still settles within 20 ps of phase error. This record
gives how far each search temperature can move before that fails. The
controller does not search again by itself, so a part that must run over the
whole range has to be recalibrated by software (a recal write) when the
temperature has moved.

Method
------

``make drift`` runs the drift bench (``benches/drift.py``, configuration
``checks/drift.toml``) at six corners: tt at 1.2 V, ss at 1.14 V with wcs
passives and ff at 1.26 V with bcs passives, each at -40 and 105 °C. At each
corner the bench settles the amplitude loop in bands 31 and 0, interpolates
its held nodes for the other bands, and measures the tuning of every band on
the search path of a 243.75, 250 and 256.25 MHz reference at nine vctrl
points from 0.3 to 0.9 V, with the filter, the preset source, the bias delay
and the pulsed pump at the same corner. The search's windows are run on a
settled oscillator, so the tables carry no start-up transient. The preset
source is fitted as in the model bench, over 50 mV either side of its
voltage. At ss and -40 °C its pass switch sinks under 3 uA above that
voltage and the line fails, so the bench fits the side that sources current,
which is the side the search meets as the preset charges C1 from power-up.

The drift model (``model/drift.py``) then powers up the loop model on the
tables of one end, runs the band search and tracks for 4 us, moves the chosen
band's tuning linearly in temperature towards the other end over 20 us in
200 steps, and tracks for 4 us more. The pump, the filter and the preset
keep the values of the search end. Lock holds when vctrl stays within 0.3
to 0.9 V throughout and the last phase error is within 20 ps. The fraction of
the way that lock survives is bisected to 1/64 of the range (about 2.3 °C).
The window comparator trips at a quarter and three quarters of vdd, which is
0.285 and 0.855 V at 1.14 V, so a slow part flags loss of lock somewhat
before it leaves the fine range.

Results
-------

Loop model on band tables from the schematic (transistors and the kit's
passives). vctrl before is the filter's C1 voltage after lock at the search
temperature, and vctrl after is the same at the end of the whole drift.
{summary(rows)}{note}{left_out(missing)}

{table(["process", "searched at (°C)", "reference (MHz)", "band", "vctrl before (V)", "vctrl after (V)", "lock survives to (°C)", "lost by"], results)}

Runs
----

The bench ran ``signoff sim checks/drift.toml drift`` at each corner, one
ngspice process at a time. CPU minutes are the bench's own count of its
decks. Bands 0 and 31 are measured at 0.3 V, vdd/2 and 0.9 V alone. The
interpolation check leaves out each measured band between the outer two,
interpolates it in 1/f^2 from the others and gives the worst frequency error
over its vctrl points. It estimates the error of a band marked * above,
although such a band can lie in a wider gap between measured bands.

{table(["corner", "temperature (°C)", "commit", "CPU (min)", "bands measured", "interpolation check (MHz)"], runs)}

The drift model ran at commit {model_commit} in {model_cpu_s:.0f} CPU seconds.
"""


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.drift",
                                     description="lock after the search against temperature, from the drift bench")
    parser.add_argument("config", help="the drift bench's configuration (checks/drift.toml)")
    parser.add_argument("output", help="the record to write (doc/drift.rst)")
    parser.add_argument("folders", nargs="+", help="the run folder of every corner")
    parser.add_argument("--missing", action="append", default=[], metavar="CORNER=REASON",
                        help="a corner without a run, whose process the record leaves out, and why")
    options = parser.parse_args(arguments)
    started = time.process_time()
    missing = {}
    for entry in options.missing:
        name, _, reason = entry.partition("=")
        if not name or not reason.strip():
            raise ValueError(f"--missing {entry!r} needs a corner and a reason")
        missing[name] = reason.strip()
    paired = pairs(read_corners(options.config), options.folders, missing)
    rows = survivals(paired)
    for row in rows:
        print(f"drift: {row['process']} searched at {row['searched_c']:.0f} C, {row['reference_hz'] / 1e6:.2f} MHz: "
              f"band {row['band']}, vctrl {row['before_v']:.4f} V then {row['after_v']:.4f} V "
              f"({row['lowest_v']:.4f} to {row['highest_v']:.4f} V), survives to {survives_text(row)}",
              file=sys.stderr)
    text = record(rows, paired, time.process_time() - started, commit(), missing)
    with open(options.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as failure:
        print(f"drift: {failure}", file=sys.stderr)
        sys.exit(1)
