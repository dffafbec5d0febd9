"""A standby release of the reference buffer, detector, pump and filter on transistors, with the
oscillator and dividers in the phase domain, and the pump's start from its bias enable."""

import os
import sys

import numpy as np

from benches import pool, spice, steps
from measure import edges, waveform

PERIOD = 1 / steps.REFERENCE_HZ
QUADRATURE = 2 / steps.TARGET_HZ
EDGE = 100e-12

# filter held at a lock voltage of a band used, the phase-domain oscillator locked there
LOCK_V = 0.45
GAIN = steps.GAIN_GUESS

# vco_en on a clk edge, then cp_en, fb_rstn and div16 8 clk cycles later on a reference edge
CLOCK_DIVIDE = 4
RELEASE_CYCLES = 8
SWITCH_ON = 10e-9
RELEASE = SWITCH_ON + RELEASE_CYCLES * CLOCK_DIVIDE * PERIOD
CYCLES = 10

# pump start from standby, one switch held on into a held vctrl
START_VCTRL = (0.3, 0.6, 0.9)
START_STOP = 400e-9
SETTLED_FROM = 300e-9
SETTLED_TO = 390e-9
START_TOLERANCE = 0.02

PROBES = ["v(ref)", "v(fb)", "v(vctrl)"]
NAMES = ["ref", "fb", "vctrl"]


def release_deck(corner, reference_delay, stop, held=False):
    vdd = corner.vdd
    on = f"pwl(0 0 {SWITCH_ON:.4e} 0 {SWITCH_ON + 50e-12:.4e} {vdd})"
    release = f"pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} {vdd})"
    if held:
        hold, start = f"vhold vctrl 0 {LOCK_V}", ""
    else:
        hold, start = "", f".ic v(vctrl)={LOCK_V} v(xlf.mid)={LOCK_V}"
    return f"""
.include {os.path.join(spice.ROOT, 'behavioural', 'feedback.spice')}
.options method=trap
vdd vdd 0 {vdd}
vsource source 0 pulse(0 {vdd} {reference_delay:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rsource source ref_in 50
vrefen ref_en 0 {vdd}
vvcoen vco_en 0 {on}
vrstn fb_rstn 0 {release}
vpreset cp_preset 0 0
{hold}
xrefbuf vdd 0 ref_in ref_en ref clk refbuf
xpfd vdd 0 ref fb fb_rstn up upb dn dnb pfd
xcp vdd 0 vco_en cp_preset up upb dn dnb vctrl cp
xlf vdd 0 vctrl lf
xfeedback vdd 0 vctrl fb_rstn fb phase_feedback fzero={steps.TARGET_HZ:.9e} vzero={LOCK_V:.6f}
+ kvco={GAIN:.6e} fnominal={steps.TARGET_HZ:.9e} release={RELEASE + 25e-12:.4e}
xwvctrl vctrl 0 cparasitic c=20f
xwref ref 0 cparasitic c=10f
xwfb fb 0 cparasitic c=10f
xwup up 0 cparasitic c=5f
xwupb upb 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f
xlclk clk 0 cparasitic c=20f
{start}
{steps.transient("10p", stop, PROBES)}"""


def read(corner, name):
    path = os.path.join(corner.folder, "pll.txt")
    table = waveform.read_table(path, NAMES)
    os.replace(path, os.path.join(corner.folder, name + ".txt"))
    return table


def placement(reference, feedback, delay):
    """Source delay that puts the first reference edge after the release one quadrature period
    ahead of the first feedback edge, from the edges of a run with the source at delay."""
    feedback = feedback[feedback > RELEASE]
    if len(feedback) < 1:
        raise spice.SimulationError("no feedback edge after the release")
    target = feedback[0] - QUADRATURE
    if not RELEASE < target < RELEASE + PERIOD:
        raise spice.SimulationError(f"the first feedback edge comes {(feedback[0] - RELEASE) * 1e9:.3f} ns after "
                                    f"the release, so no reference edge can sit a quadrature period ahead of it")
    if len(reference) < 1:
        raise spice.SimulationError("no reference edge")
    shift = (target - reference[0]) % PERIOD
    return (delay + shift) % PERIOD, target


def release_run(corner):
    """Phase error and vctrl at the first reference edges after a standby release."""
    delay = steps.ALIGN_DELAY
    spice.run(corner, "release_align", release_deck(corner, delay, RELEASE + PERIOD + 1e-9, held=True))
    table = read(corner, "release_align")
    level = corner.vdd / 2
    delay, target = placement(edges.crossings(table["time"], table["ref"], level, "rise"),
                              edges.crossings(table["time"], table["fb"], level, "rise"), delay)

    stop = target + (CYCLES - 1) * PERIOD + 0.6e-9
    spice.run(corner, "release", release_deck(corner, delay, stop))
    table = read(corner, "release")
    time = table["time"]
    reference = edges.crossings(time, table["ref"], level, "rise")
    feedback = edges.crossings(time, table["fb"], level, "rise")
    before = reference[reference < RELEASE]
    reference = reference[reference > RELEASE][:CYCLES]
    if len(reference) != CYCLES or len(before) < 1:
        raise spice.SimulationError(f"{len(reference)} reference edges after the release, not {CYCLES}")
    errors = edges.phase_errors(reference, feedback)
    waiting = (time >= SWITCH_ON) & (time <= RELEASE)
    return {"errors": errors, "vctrl": np.interp(reference, time, table["vctrl"]),
            "at_switch_on": float(np.interp(SWITCH_ON, time, table["vctrl"])),
            "at_release": float(np.interp(RELEASE, time, table["vctrl"])),
            "peak": float(table["vctrl"][waiting][np.argmax(np.abs(table["vctrl"][waiting] - LOCK_V))]),
            "retiming": float(RELEASE - before[-1]), "placed": float(reference[0] - target)}


def settle_time(time, current, start, tolerance=START_TOLERANCE):
    """Time from start after which current stays within tolerance of its settled value."""
    time, current = edges.check_waveform(time, current)
    settled = (time >= SETTLED_FROM) & (time <= SETTLED_TO)
    if not np.any(settled):
        raise ValueError("the run does not reach the settled window")
    final = float(np.mean(current[settled]))
    if not final > 0:
        raise ValueError("no current flows once settled")
    window = time <= SETTLED_TO
    outside = np.nonzero(np.abs(current[window] - final) > tolerance * final)[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= np.count_nonzero(window):
        raise ValueError("the current never settles within the tolerance")
    return float(time[window][last + 1] - start), final


def start(corner, vctrl, side):
    """Up or down current into a held vctrl from a standby operating point, bias_en and en rising together."""
    vdd = corner.vdd
    up, upb, dn, dnb = (vdd, 0, 0, vdd) if side == "up" else (0, vdd, vdd, 0)
    on = f"pwl(0 0 {SWITCH_ON:.4e} 0 {SWITCH_ON + 50e-12:.4e} {vdd})"
    body = f"""
.options method=trap
vdd vdd 0 {vdd}
von on 0 {on}
vpreset preset 0 0
vup up 0 {up}
vupb upb 0 {upb}
vdn dn 0 {dn}
vdnb dnb 0 {dnb}
vvctrl vctrl 0 {vctrl}
xcp vdd 0 on preset up upb dn dnb vctrl cp
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save i(vvctrl)
tran 0.1n {START_STOP * 1e9:.0f}n 0 0.5n
wrdata current.txt i(vvctrl)
.endc
"""
    name = f"start_{side}_{int(round(vctrl * 100)):02d}"
    spice.run(corner, name, body)
    path = os.path.join(corner.folder, "current.txt")
    table = waveform.read_table(path, ["current"])
    os.replace(path, os.path.join(corner.folder, name + ".txt"))
    return settle_time(table["time"], np.abs(table["current"]), SWITCH_ON)


def main():
    corner = spice.Corner()
    points = [(vctrl, side) for vctrl in START_VCTRL for side in ("up", "down")]
    tasks = [(start, (pool.folder(corner, f"start_{side}_{int(round(vctrl * 100)):02d}"), vctrl, side))
             for vctrl, side in points]
    tasks.append((release_run, (pool.folder(corner, "release"),)))
    (*starts, found), seconds = pool.timed(pool.run, tasks)

    for (vctrl, side), (settle, final) in zip(points, starts):
        label = f"{side}_{int(round(vctrl * 100)):02d}"
        print(f"start_{label}_ns = {settle * 1e9:.1f}")
        print(f"current_{label}_ua = {final * 1e6:.2f}")
    print(f"start_worst_ns = {max(settle for settle, _ in starts) * 1e9:.1f}")
    print(f"release_cycles_ns = {(RELEASE - SWITCH_ON) * 1e9:.1f}")
    print(f"retiming_ps = {found['retiming'] * 1e12:.1f}")
    print(f"vctrl_at_switch_on_mv = {(found['at_switch_on'] - LOCK_V) * 1e3:+.3f}")
    print(f"vctrl_at_release_mv = {(found['at_release'] - LOCK_V) * 1e3:+.3f}")
    print(f"vctrl_peak_before_release_mv = {(found['peak'] - LOCK_V) * 1e3:+.3f}")
    for cycle, (error, vctrl) in enumerate(zip(found["errors"], found["vctrl"]), 1):
        print(f"error_{cycle:02d}_ps = {error * 1e12:.2f}")
        print(f"vctrl_{cycle:02d}_mv = {(vctrl - LOCK_V) * 1e3:+.3f}")
    print(f"release run: first reference edge {found['placed'] * 1e12:+.2f} ps from its placement, "
          f"{seconds / 60:.2f} CPU minutes", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"release run: {failure}", file=sys.stderr)
        sys.exit(1)
