import os
import sys

from benches import spice, steps
from measure import supply, waveform

SETTLE = 24e-9
WINDOW = 16e-9


def main():
    corner = spice.Corner()
    state = steps.start(corner)
    print("power: " + steps.describe(state), file=sys.stderr)

    start = state["phase_step_at"] + SETTLE
    body = steps.pll_deck(corner, state["code"], state["vlock"], state["filt"], start + WINDOW,
                          state["reference_delay"], True, ["i(vdd)"])
    spice.run(corner, "power", body)
    table = waveform.read_table(os.path.join(corner.folder, "pll.txt"), ["current"])
    power = supply.mean_power(table["time"], table["current"], corner.vdd, start, start + WINDOW)
    print(f"analog_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"power: {failure}", file=sys.stderr)
        sys.exit(1)
