import os
import sys

from benches import spice, steps
from measure import supply, waveform

BAND = 16
SETTLE = 60e-9
WINDOW_START = 7e-9
WINDOW = 12e-9


def main():
    corner = spice.Corner()
    vctrl = corner.vdd / 2
    begin = dict(steps.HELD_START, **{node: steps.HELD_START["xaac.filt"] for node in ("xaac.rect", "xaac.mid")})
    held = steps.settle_band(corner, BAND, vctrl, begin, SETTLE)

    # The band search and the alignment are left out to save CPU. Band 16 at vdd/2 runs a few
    # band steps from lock, where the CML and bias currents that set most of the power are
    # the same as in lock.
    print(f"power: band {BAND} preset, vctrl precharged to vdd/2 = {vctrl:.3f} V, pump and reference running, "
          f"no band search or alignment, amplitude-loop nodes after {SETTLE * 1e9:.0f} ns of the core from a common start "
          + ", ".join(f"{node} {value:.4f} V" for node, value in held.items())
          + f", mean over {WINDOW * 1e9:.0f} ns from {WINDOW_START * 1e9:.0f} ns",
          file=sys.stderr)
    body = steps.pll_deck(corner, BAND, vctrl, held, WINDOW_START + WINDOW, steps.ALIGN_DELAY, True,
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
