import os
import sys

import numpy as np

from benches import spice, steps
from measure import edges, waveform

RUN_AFTER_STEP = 300e-9
TAIL = 2e-9


def main():
    corner = spice.Corner()
    state = steps.start(corner)
    print("loop: " + steps.describe(state), file=sys.stderr)

    stop = state["phase_step_at"] + RUN_AFTER_STEP + TAIL
    probes = ["v(xpll.ref)", "v(xpll.fb)", "v(vctrl)"]
    body = steps.pll_deck(corner, state["code"], state["vlock"], state["filt"], stop,
                          state["reference_delay"], True, probes)
    spice.run(corner, "loop", body)
    table = waveform.read_table(os.path.join(corner.folder, "pll.txt"), ["ref", "fb", "vctrl"])
    os.replace(os.path.join(corner.folder, "pll.txt"), os.path.join(corner.folder, "loop.txt"))

    reference = edges.crossings(table["time"], table["ref"], corner.vdd / 2, "rise")
    # a reference edge in the last ns may have its feedback edge past the end of the run
    reference = reference[reference < table["time"][-1] - TAIL / 2]
    feedback = edges.crossings(table["time"], table["fb"], corner.vdd / 2, "rise")
    errors = edges.phase_errors(reference, feedback)
    vctrl = np.interp(reference, table["time"], table["vctrl"])
    np.savetxt(os.path.join(corner.folder, "phase_error.txt"),
               np.column_stack([reference - state["phase_step_at"], errors, vctrl]),
               header="time_after_step_s phase_error_s vctrl_v")
    print(f"loop: first error {errors[0] * 1e12:.1f} ps, vctrl {vctrl[0]:.4f} to {vctrl[-1]:.4f} V", file=sys.stderr)
    print(f"lock_error_ps = {edges.lock_error(reference, feedback) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
