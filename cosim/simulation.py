import os
import shutil
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

# cocotb draws a seed from the clock otherwise
SEED = 1

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["overquadclock_registers.sv", "overquadclock_window.sv", "overquadclock_sequencer.sv",
           "overquadclock_lock_detector.sv", "overquadclock_ctrl.sv"]
TOP = "overquadclock_ctrl"


class HarnessError(RuntimeError):
    pass


def simulate(module, folder, environment, name):
    """Builds the controller in Icarus and runs the cocotb tests of module; returns the results file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise HarnessError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    build = folder / "icarus"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / source for source in SOURCES], hdl_toplevel=TOP, build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=folder / f"{name}_build.log")
    results = folder / f"{name}.xml"
    if results.exists():
        results.unlink()
    path = os.pathsep.join([str(ROOT)] + [entry for entry in sys.path if entry])
    env = {"PYTHONPATH": path, **environment}
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=folder, results_xml=str(results),
                extra_env=env, log_file=folder / f"{name}.log", seed=SEED)
    if not results.exists():
        raise HarnessError(f"no results from {module}; see {folder / (name + '.log')}")
    return results
