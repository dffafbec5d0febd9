import argparse
import json
import math
import sys
from pathlib import Path

from cosim import results, simulation
from model.loop import CountOffsets
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parent.parent
COUNT_OFFSETS = ROOT / "model" / "count_offsets.json"
REFERENCES_HZ = [243.75e6] + [float(mhz) * 1e6 for mhz in range(244, 257)] + [256.25e6]


def worst(values):
    """The largest of a mapping of reference to value, as (reference, value)."""
    if not values:
        raise ValueError("no values to take the worst of")
    for reference, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"value {value!r} at {reference}")
    reference = max(values, key=lambda key: values[key])
    return reference, values[reference]


def collect(outcomes, references):
    """Cold-start and relock times in us by reference, from the cocotb test's records.

    The relock time is the later of the phase error's lock instant and the rise of locked.
    """
    cold, relock = {}, {}
    seen = [entry.get("reference_hz") for entry in outcomes]
    if sorted(seen) != sorted(references):
        raise ValueError(f"references run {seen}, expected {references}")
    for entry in outcomes:
        reference = entry["reference_hz"]
        if "error" in entry:
            raise ValueError(f"{reference / 1e6:.2f} MHz: {entry['error']}")
        cold[reference] = entry["cold_start_s"] * 1e6
        # the part can only poll locked, so the later of the two instants counts
        relock[reference] = max(entry["relock_phase_s"], entry["relock_locked_s"]) * 1e6
    return cold, relock


def run(parameters_path, folder, references=REFERENCES_HZ, corner="tt", offsets_path=COUNT_OFFSETS):
    Parameters.from_json(parameters_path)
    CountOffsets.from_json(offsets_path, corner)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "model.json"
    if record.exists():
        record.unlink()
    environment = {
        "COSIM_PARAMETERS": str(Path(parameters_path).resolve()),
        "COSIM_REFERENCES": ",".join(repr(reference) for reference in references),
        "COSIM_RESULTS": str(folder),
        "COSIM_COUNT_OFFSETS": str(Path(offsets_path).resolve()),
        "COSIM_CORNER": corner,
    }
    outcome = results.outcomes(simulation.simulate("cosim.model_cases", folder, environment, "model"),
                               results.case_names(ROOT / "cosim" / "model_cases.py"))
    if not all(outcome.values()):
        raise simulation.HarnessError(f"the model run failed; see {folder / 'model.log'}")
    with open(record) as file:
        outcomes = json.load(file)
    cold, relock = collect(outcomes, references)
    cold_reference, cold_worst = worst(cold)
    relock_reference, relock_worst = worst(relock)
    return {
        "cold_start_us": cold_worst,
        "cold_start_reference_hz": cold_reference,
        "relock_us": relock_worst,
        "relock_reference_hz": relock_reference,
        "cold_start_by_reference_us": cold,
        "relock_by_reference_us": relock,
        "runs": outcomes,
    }


def main():
    parser = argparse.ArgumentParser(prog="python3 -m cosim.model")
    parser.add_argument("--parameters", required=True)
    parser.add_argument("--folder", default=str(ROOT / "build" / "cosim_model"))
    parser.add_argument("--corner", default="tt", help="corner of the count offsets")
    arguments = parser.parse_args()
    try:
        figures = run(arguments.parameters, arguments.folder, corner=arguments.corner)
    except (simulation.HarnessError, ValueError, OSError, KeyError, SystemExit) as error:
        print(f"cosim: {error}", file=sys.stderr)
        sys.exit(1)
    runs = {entry["reference_hz"]: entry for entry in figures["runs"]}
    for reference in REFERENCES_HZ:
        cold = figures["cold_start_by_reference_us"][reference]
        entry = runs[reference]
        print(f"cosim: {reference / 1e6:.2f} MHz, cold start {cold:.3f} us, "
              f"relock {figures['relock_by_reference_us'][reference]:.3f} us (phase error "
              f"{entry['relock_phase_s'] * 1e6:.3f} us, locked {entry['relock_locked_s'] * 1e6:.3f} us)",
              file=sys.stderr)
    print(f"cold_start_us = {figures['cold_start_us']:.4f}")
    print(f"relock_us = {figures['relock_us']:.4f}")


if __name__ == "__main__":
    main()
