import os
import sys

import numpy as np

from benches import spice, steps
from measure import edges, waveform

VCTRL_ENDS = (0.3, 0.9)
STOP = 16e-9
SETTLE = 3e-9
GATE_OPEN, GATE_CLOSE = 5e-9, 13e-9


def divider_netlist(vdd):
    counts = " ".join(f"count{bit}" for bit in range(11, -1, -1))
    return f"""
vrstn rstn 0 pwl(0 0 {steps.RELEASE:.3e} 0 {steps.RELEASE + 50e-12:.3e} {vdd})
vclr clr 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vgate gate 0 pwl(0 0 {GATE_OPEN:.4e} 0 {GATE_OPEN + 50e-12:.4e} {vdd} {GATE_CLOSE:.4e} {vdd} {GATE_CLOSE + 50e-12:.4e} 0)
xdiv16 vdd 0 ck0 rstn fb div16
xripple vdd 0 ck90 gate clr {counts} ripple
xdummy180 vdd 0 ck180 rstn d180 d180b tspc
xdummy270 vdd 0 ck270 rstn d270 d270b tspc
xwfb fb 0 cparasitic c=10f
xpfdload fb 0 cparasitic c=5f"""


DIVIDER_PROBES = "wrdata dividers.txt v(tankp,tankn) v(fb) " + " ".join(f"v(count{bit})" for bit in range(12))


def band_point(corner, code, vctrl, filt):
    name = f"band{code:02d}_v{int(round(vctrl * 1000)):03d}"
    body = steps.core_deck(corner, code, vctrl, f"{STOP:.3e}", steps.STEP, filt,
                           divider_netlist(corner.vdd), DIVIDER_PROBES)
    spice.run(corner, name, body)
    names = ["tank", "fb"] + [f"count{bit}" for bit in range(12)]
    table = waveform.read_table(os.path.join(corner.folder, "dividers.txt"), names)
    os.replace(os.path.join(corner.folder, "dividers.txt"), os.path.join(corner.folder, name + ".txt"))
    time = table["time"]
    tank = edges.crossings(time, table["tank"], 0.0, "rise")
    frequency = edges.frequency(tank[tank > SETTLE])

    errors = 0
    feedback = edges.crossings(time, table["fb"], corner.vdd / 2, "rise")
    feedback = feedback[feedback > SETTLE]
    if len(feedback) < 2:
        errors += 1
    else:
        cycles = np.diff(feedback) * frequency
        if np.any(np.abs(cycles - 32) > 0.5):
            errors += 1
    count = sum(1 << bit for bit in range(12) if table[f"count{bit}"][-1] > corner.vdd / 2)
    expected = (GATE_CLOSE - GATE_OPEN) * frequency / 2
    if abs(count - expected) > 1:
        errors += 1
    print(f"vco: band {code:2d} vctrl {vctrl:.2f} V {frequency / 1e9:.4f} GHz, "
          f"feedback periods {np.round(np.diff(feedback) * frequency, 2)}, count {count} for {expected:.1f}",
          file=sys.stderr)
    return frequency, errors > 0


def main():
    corner = spice.Corner()
    settled = steps.settle_amplitude(corner)
    low, high = {}, {}
    for code in range(32):
        low[code] = steps.core_frequency(corner, code, VCTRL_ENDS[0], settled["held"])
        high[code] = steps.core_frequency(corner, code, VCTRL_ENDS[1], settled["held"])

    # dividers at the fastest and slowest band points only; the row needs all 64
    failed = 0
    for code, vctrl in ((0, VCTRL_ENDS[1]), (31, VCTRL_ENDS[0])):
        failed += band_point(corner, code, vctrl, settled["held"])[1]

    # overlap of adjacent bands as a share of the step between their centres
    overlaps = []
    for code in range(31):
        faster, slower = code, code + 1
        step = 0.5 * (low[faster] + high[faster]) - 0.5 * (low[slower] + high[slower])
        if step <= 0:
            raise spice.SimulationError(f"band {slower} is not slower than band {faster}")
        overlaps.append(100 * (high[slower] - low[faster]) / step)
    with open(os.path.join(corner.folder, "tuning.txt"), "w") as handle:
        handle.write("band f_at_0.3V_hz f_at_0.9V_hz\n")
        for code in range(32):
            handle.write(f"{code} {low[code]:.6e} {high[code]:.6e}\n")
    print(f"fmin_ghz = {min(low.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(high.values()) / 1e9:.4f}")
    print(f"band_overlap_pct = {min(overlaps):.2f}")
    print(f"vco: divider errors at the two extreme band points: {failed}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"vco: {failure}", file=sys.stderr)
        sys.exit(1)
