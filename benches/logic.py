import json
import os
import sys
from pathlib import Path

from cosim import results, simulation
from model.loop import CountOffsets
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parent.parent
TABLES = {
    "COSIM_PARAMETERS": "tests/cases/logic_parameters.json",
    "COSIM_DRIFTED": "tests/cases/logic_drifted.json",
    "COSIM_WIDE_STEPS": "tests/cases/logic_wide_steps.json",
    "COSIM_FLAT_TUNING": "tests/cases/logic_flat_tuning.json",
}
COUNT_OFFSETS = "model/count_offsets.json"


def reset_unknowns(folder, environment):
    figure = folder / "reset.json"
    if figure.exists():
        figure.unlink()
    outcome = results.outcomes(simulation.simulate("cosim.reset_cases", folder, environment, "reset"),
                               results.case_names(ROOT / "cosim" / "reset_cases.py"))
    if not all(outcome.values()):
        raise simulation.HarnessError(f"the reset test did not reach every state; see {folder}/reset.log")
    with open(figure) as file:
        unknowns = json.load(file)["unknowns"]
    if not isinstance(unknowns, int) or unknowns < 0:
        raise ValueError(f"unknown-bit count {unknowns!r} in {figure}")
    return unknowns


def bench_failures(folder, environment):
    outcome = results.outcomes(simulation.simulate("cosim.logic_cases", folder, environment, "logic"),
                               results.case_names(ROOT / "cosim" / "logic_cases.py"))
    for name, passed in outcome.items():
        print(f"logic: {'pass' if passed else 'FAIL'} {name}", file=sys.stderr)
    return [name for name, passed in outcome.items() if not passed]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = {"COSIM_RESULTS": str(folder), "COSIM_COUNT_OFFSETS": str(ROOT / COUNT_OFFSETS)}
    try:
        for name, path in TABLES.items():
            if not (ROOT / path).is_file():
                raise simulation.HarnessError(f"parameter file {path} is missing")
            Parameters.from_json(ROOT / path)
            environment[name] = str(ROOT / path)
        CountOffsets.from_json(ROOT / COUNT_OFFSETS, "tt")
        failed = bench_failures(folder, environment)
        unknowns = reset_unknowns(folder, environment)
    except (simulation.HarnessError, ValueError, OSError, KeyError, SystemExit) as error:
        print(f"logic: the bench could not run: {error}", file=sys.stderr)
        sys.exit(1)
    if failed:
        print(f"logic: failed cases: {', '.join(failed)}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
