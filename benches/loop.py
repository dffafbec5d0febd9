"""Closed loop at one corner, in the two runs that stand in for a whole-transistor settling run.

The whole PLL on transistors takes 10 to 15 CPU seconds a simulated ns here,
over two hours a corner for a 600 ns settling run, so the loop settles with
the oscillator and dividers as behavioural models fitted to this corner's
short decks, and ten reference cycles of the whole PLL on transistors,
started in lock with the same phase step, show the right count and a
correction of the right sign.
"""

import os
import sys

import numpy as np

from benches import spice, steps
from measure import edges, waveform

RUN_AFTER_STEP = 250e-9
TAIL = 2e-9
TRANSISTOR_CYCLES = 10


def settling_run(corner, state):
    models = steps.fitted_models(corner, state)
    period = 1 / steps.REFERENCE_HZ

    # feedback edges of the model path with the pump off
    probes = ["v(ref)", "v(fb)", "v(vctrl)"]
    spice.run(corner, "settling_align", steps.path_deck(corner, state["code"], state["vlock"], 20e-9, 0.5e-9,
                                                         False, probes), models=models)
    table = waveform.read_table(os.path.join(corner.folder, "pll.txt"), ["ref", "fb", "vctrl"])
    feedback = edges.crossings(table["time"], table["fb"], corner.vdd / 2, "rise")
    reference = edges.crossings(table["time"], table["ref"], corner.vdd / 2, "rise")
    aligned = steps.place_step({"feedback": feedback, "reference": reference[0], "delay": 0.5e-9})

    stop = aligned["phase_step_at"] + RUN_AFTER_STEP + TAIL
    spice.run(corner, "settling", steps.path_deck(corner, state["code"], state["vlock"], stop,
                                                  aligned["reference_delay"], True, probes), models=models)
    table = waveform.read_table(os.path.join(corner.folder, "pll.txt"), ["ref", "fb", "vctrl"])
    os.replace(os.path.join(corner.folder, "pll.txt"), os.path.join(corner.folder, "settling.txt"))
    reference = edges.crossings(table["time"], table["ref"], corner.vdd / 2, "rise")
    # a reference edge in the last ns may have its feedback edge past the end of the run
    reference = reference[reference < table["time"][-1] - TAIL / 2]
    feedback = edges.crossings(table["time"], table["fb"], corner.vdd / 2, "rise")
    errors = edges.phase_errors(reference, feedback)
    vctrl = np.interp(reference, table["time"], table["vctrl"])
    np.savetxt(os.path.join(corner.folder, "phase_error.txt"),
               np.column_stack([reference - aligned["phase_step_at"], errors, vctrl]),
               header="time_after_step_s phase_error_s vctrl_v")
    return errors, vctrl, edges.lock_error(reference, feedback)


def transistor_run(corner, state):
    period = 1 / steps.REFERENCE_HZ
    stop = state["phase_step_at"] + TRANSISTOR_CYCLES * period + TAIL
    probes = ["v(xpll.tankp,xpll.tankn)", "v(xpll.ref)", "v(xpll.fb)", "v(vctrl)"]
    spice.run(corner, "transistors", steps.pll_deck(corner, state["code"], state["vlock"], state["filt"], stop,
                                                    state["reference_delay"], True, probes))
    table = waveform.read_table(os.path.join(corner.folder, "pll.txt"), ["tank", "ref", "fb", "vctrl"])
    os.replace(os.path.join(corner.folder, "pll.txt"), os.path.join(corner.folder, "transistors.txt"))
    time = table["time"]
    tank = edges.crossings(time, table["tank"], 0.0, "rise")
    feedback = edges.crossings(time, table["fb"], corner.vdd / 2, "rise")
    reference = edges.crossings(time, table["ref"], corner.vdd / 2, "rise")
    reference = reference[reference < time[-1] - TAIL / 2]
    errors = edges.phase_errors(reference, feedback)
    if len(errors) < TRANSISTOR_CYCLES:
        raise spice.SimulationError(f"only {len(errors)} reference cycles in the transistor run")

    counts = [int(np.sum((tank > early) & (tank <= late))) for early, late in zip(feedback[:-1], feedback[1:])]
    vctrl = np.interp(reference, time, table["vctrl"])
    print(f"loop: transistors, {len(errors)} reference cycles, VCO cycles a feedback period {counts}, "
          f"phase error {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps, "
          f"vctrl {vctrl[0]:.4f} to {vctrl[-1]:.4f} V", file=sys.stderr)
    if any(count != steps.DIVIDE for count in counts):
        raise spice.SimulationError(f"feedback periods of {counts} VCO cycles, not {steps.DIVIDE}")
    # feedback lags, so the pump must raise vctrl and the lag must shrink
    if not (errors[0] > 0 and vctrl[-1] > vctrl[0] and errors[-1] < errors[0]):
        raise spice.SimulationError("the transistor loop did not correct the phase step in the right sense")


def main():
    corner = spice.Corner()
    state = steps.start(corner)
    print("loop: " + steps.describe(state), file=sys.stderr)
    transistor_run(corner, state)
    errors, vctrl, lock_error = settling_run(corner, state)
    print(f"loop: settling run with behavioural oscillator and dividers, first error {errors[0] * 1e12:.1f} ps, "
          f"vctrl {vctrl[0]:.4f} to {vctrl[-1]:.4f} V", file=sys.stderr)
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
