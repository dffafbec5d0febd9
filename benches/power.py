import os
import sys

from benches import spice, steps
from measure import supply, waveform

BAND = 16
WINDOW_START = 8e-9
WINDOW = 16e-9


def main():
    corner = spice.Corner()
    settled = steps.settle_amplitude(corner, BAND)
    vctrl = corner.vdd / 2

    # A loop within a band step of lock draws within a few uA of one in lock,
    # so the band search and the alignment are left out.
    print(f"power: band {BAND} preset, vctrl precharged to vdd/2 = {vctrl:.3f} V, pump and reference running, "
          f"no band search or alignment, held amplitude nodes "
          + ", ".join(f"{node} {value:.4f} V" for node, value in settled["held"].items())
          + f", mean over {WINDOW * 1e9:.0f} ns from {WINDOW_START * 1e9:.0f} ns",
          file=sys.stderr)
    body = steps.pll_deck(corner, BAND, vctrl, settled["held"], WINDOW_START + WINDOW, steps.ALIGN_DELAY, True,
                          ["i(vdd)"])
    spice.run(corner, "power", body)
    table = waveform.read_table(os.path.join(corner.folder, "pll.txt"), ["current"])
    power = supply.mean_power(table["time"], table["current"], corner.vdd, WINDOW_START, WINDOW_START + WINDOW)
    print(f"analog_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"power: {failure}", file=sys.stderr)
        sys.exit(1)
