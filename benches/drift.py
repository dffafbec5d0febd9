"""Band tables at one temperature end for the drift model: every band the search visits, amplitude loop settled."""

import json
import os
import subprocess
import sys

import numpy as np

from benches import blocks, pool, pump as pump_bench, spice, steps
from measure import edges, waveform
from model.parameters import Parameters, Pump

REFERENCES_HZ = (243.75e6, 250e6, 256.25e6)
COARSE_BANDS = (0, 31)
SEARCH_ROUNDS = 4
# make drift can run all six corners side by side
CORNERS = 6


def log(text):
    print("drift: " + text, file=sys.stderr)


def visited_bands(tables, vdd, references=REFERENCES_HZ):
    """Each reference's search path (band -> list of window bands), from the tables at vdd/2."""
    at_mid = lambda band: float(blocks.band_frequency(tables, band, vdd / 2))
    return {reference: blocks.search_path(at_mid, reference) for reference in references}


def chosen_bands(tables, vdd, references=REFERENCES_HZ):
    at_mid = lambda band: float(blocks.band_frequency(tables, band, vdd / 2))
    return {reference: blocks.search(at_mid, reference) for reference in references}


def sourcing_side(voltage, current):
    """The preset's voltage and resistance from the sweep at and below its zero-current voltage, and the
    first point above it."""
    voltage, current = edges.check_waveform(voltage, current)
    above = np.nonzero(current < 0)[0]
    if len(above) == 0:
        raise ValueError("the preset current never changes sign over the sweep")
    keep = slice(0, above[0] + 1)
    return blocks.thevenin(voltage[keep], current[keep])


def preset(corner):
    """The preset source as the model bench fits it, or its sourcing side alone where that line fails.

    From power-up the preset charges C1 upwards, so the search meets the side that sources current. At
    slow devices and -40 C the pass switch sinks under 3 uA above its voltage, which bends the line there.
    """
    try:
        return (*blocks.preset_source(corner), "both sides")
    except ValueError as failure:
        table = waveform.read_table(os.path.join(corner.folder, "preset.table.txt"), ["current"])
        log(f"preset: {failure} over both sides, so the sourcing side alone is fitted")
        return (*sourcing_side(table["time"], table["current"]), "sourcing side")


def presets(corner):
    """Held nodes of every band, from the settled bands' presets."""
    ends = pool.run([(pool.timed, (steps.settled_preset, pool.folder(corner, f"presets_b{code:02d}"), code))
                     for code in steps.SETTLED_BANDS], pool.size(len(steps.SETTLED_BANDS), sharing=CORNERS))
    settled = {code: run for code, (run, _) in zip(steps.SETTLED_BANDS, ends)}
    for code, run in sorted(settled.items()):
        log(f"band {code} settled at {run['frequency'] / 1e9:.5f} GHz, amplitude {run['late']:.4f} V; preset "
            + ", ".join(f"{node} {value:.4f} V" for node, value in run["preset"].items()))
    return steps.presets_between(settled), sum(seconds for _, seconds in ends)


def tuning_tables(corner, held, workers):
    """Full tables of every band on a search path, the outer bands coarse until the paths are known.

    Each measured band can move the paths, so the paths are found again until
    every band on them is measured in full.
    """
    vdd = corner.vdd
    spent = []

    def measure(bands, points):
        futures = {band: workers.submit(pool.timed, blocks.tuning, pool.folder(corner, f"tuning_b{band:02d}"), band,
                                        points, held[band])
                   for band in sorted(bands)}
        found = {band: future.result() for band, future in futures.items()}
        spent.extend(seconds for _, seconds in found.values())
        return {band: table for band, (table, _) in found.items()}

    coarse = tuple(sorted({blocks.COARSE_VCTRL[0], round(vdd / 2, 4), blocks.COARSE_VCTRL[-1]}))
    tables = measure(COARSE_BANDS, coarse)
    full = set()
    for _ in range(SEARCH_ROUNDS):
        paths = visited_bands(tables, vdd)
        missing = set().union(*paths.values()) - full
        if not missing:
            return tables, paths, sum(spent)
        tables.update(measure(missing, blocks.TUNING_VCTRL))
        full |= missing
    raise spice.SimulationError(f"the search paths still reach unmeasured bands after {SEARCH_ROUNDS} rounds")


def describe_paths(tables, paths, vdd):
    chosen = chosen_bands(tables, vdd)
    for reference, path in paths.items():
        band = chosen[reference]
        shape = blocks.curve(*tables[band])
        vlock = blocks.lock_voltage(shape, steps.DIVIDE * reference, blocks.COARSE_VCTRL[0], blocks.COARSE_VCTRL[-1])
        label = f"{reference / 1e6:.2f}".replace(".", "_")
        log(f"{reference / 1e6:.2f} MHz: windows in bands {', '.join(str(code) for code in path)}, band {band}, "
            + ("no lock voltage in 0.3 to 0.9 V" if vlock is None else f"lock voltage {vlock:.4f} V"))
        print(f"band_{label} = {band}")
        if vlock is not None:
            print(f"vlock_{label}_v = {vlock:.4f}")


def commit():
    """The tree's commit, marked dirty when the tree differs from it."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=spice.ROOT,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as failure:
        raise spice.SimulationError(f"no commit to name the run by ({failure})") from None
    return found.stdout.strip()


def main():
    corner = spice.Corner()
    tree = commit()
    spent = {}
    with pool.Workers(pool.size(4, sharing=CORNERS)) as workers:
        pump_run = workers.submit(pool.timed, pump_bench.measure, pool.folder(corner, "pump"))
        r1, c1, c2, fit_error = blocks.filter_values(corner)
        log(f"filter R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF "
            f"(worst impedance error {fit_error * 100:.2f} %)")
        preset_v, preset_ohm, preset_fit = preset(corner)
        log(f"preset {preset_v:.4f} V through {preset_ohm / 1e3:.2f} kohm, fitted on {preset_fit}")
        bias, spent["bias"] = pool.timed(blocks.bias_start, corner)
        held, spent["settling runs and presets"] = presets(corner)
        tables, paths, spent["tuning"] = tuning_tables(corner, held, workers)
        fields, spent["pump"] = pump_run.result()

    for band, (vctrl, frequency) in sorted(tables.items()):
        log(f"band {band:2d}: " + " ".join(f"{v:.3f} V {f / 1e9:.5f}" for v, f in zip(vctrl, frequency)))
    describe_paths(tables, paths, corner.vdd)

    # The search's windows start after the oscillator has settled from cold (the model bench checks
    # this at every corner), so these tables carry the bias delay alone and no start-up transient.
    parameters = Parameters(vdd=corner.vdd, divide=steps.DIVIDE, r1_ohm=r1, c1_f=c1, c2_f=c2, preset_v=preset_v,
                            preset_ohm=preset_ohm, pump=Pump(**fields), tuning=tables,
                            bias_delay_s=bias["bias_delay_s"], oscillator_delay_s=0.0, amplitude_tau_s=0.0,
                            amplitude_shift_hz=0.0, bypass_step_hz=0.0, bypass_tau_s=0.0)
    parameters.to_json(os.path.join(corner.folder, "parameters.json"))
    print(f"bands_measured = {len(tables)}")
    log("CPU of the decks " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in spent.items())
        + f", total {sum(spent.values()):.0f} s")
    print(f"cpu_s = {sum(spent.values()):.0f}")
    chosen = chosen_bands(tables, corner.vdd)
    with open(os.path.join(corner.folder, "run.json"), "w") as handle:
        json.dump({"corner": corner.name, "commit": tree, "cpu_s": sum(spent.values()), "preset_fit": preset_fit,
                   "paths": {f"{reference:.0f}": path for reference, path in paths.items()},
                   "bands": {f"{reference:.0f}": band for reference, band in chosen.items()}}, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"drift: {failure}", file=sys.stderr)
        sys.exit(1)
