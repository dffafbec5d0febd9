"""Detector and pump with real reference and feedback edges, vctrl held by a source."""

import os
import re
import sys

import numpy as np

from benches import blocks, pool, spice
from measure import edges, waveform

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
VCTRL = (0.3, 0.45, 0.6, 0.75, 0.9)
# feedback minus reference in each group of cycles, about the feedback edge
PHASES = (-25e-12, 0.0, 25e-12)
START_CYCLES = 1
SETTLE_CYCLES = 1
COUNT_CYCLES = 1
DN_PULSE = 5e-9
RECOVERY_CYCLES = 6
RECOVERED_V = 5e-3
SOURCE_EDGE = 100e-12
ALIGN_STOP = 12e-9
STANDBY_BAND = 16
CROSSING = {"process": "ff", "temp": 105, "vdd": 1.14}
# budgets over VCTRL, the drift in a standby of STANDBY_S on the filter
OFFSET_BUDGET_S = 5e-12
STANDBY_S = 20e-6
STANDBY_BUDGET_V = 5e-3

# div16's last stage, clocked as by the stage before it
FEEDBACK = """vfbclk fbclk 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)
vfbrstn fbrstn 0 pwl(0 0 0.3n 0 0.35n {vdd})
xfbstage vdd 0 fbclk fbrstn fbq fb tspc
xwfbclk fbclk 0 cparasitic c=1f"""

PROBES = ["v(ref)", "v(fb)", "i(vvctrl)", "v(upb)", "v(dn)", "v(xcp.dump)"]
NAMES = ["ref", "fb", "current", "upb", "dn", "dump"]


# measurement arithmetic

def zero_charge(phases, charges):
    """Zero-charge phase and gain from the net charge a cycle at known phases.

    A straight line is fitted to charge against phase (feedback minus
    reference). The gain must be positive, since a lagging feedback edge must
    add charge, and the zero may lie at most one span outside the phases.
    """
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.ndim != 1 or phases.shape != charges.shape:
        raise ValueError("phases and charges must be one-dimensional and equal in length")
    if len(phases) < 2:
        raise ValueError("fewer than two phases")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise ValueError("a phase or a charge is not finite")
    span = np.ptp(phases)
    if span <= 0:
        raise ValueError("the phases are all equal")
    gain, intercept = np.polyfit(phases, charges, 1)
    if not gain > 0:
        raise ValueError(f"charge falls as feedback lags ({gain * 1e3:.3g} fC/ps): up and down are swapped")
    zero = -intercept / gain
    if not phases.min() - span <= zero <= phases.max() + span:
        raise ValueError(f"zero-charge phase {zero * 1e12:.1f} ps lies too far outside the phases measured")
    return float(zero), float(gain)


def integrate(time, value, start, stop):
    """Trapezoidal integral of a sampled waveform from start to stop."""
    time, value = edges.check_waveform(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def cycle_charges(time, current, reference, feedback, period=PERIOD):
    """Phase and net charge of each cycle.

    Each reference edge is paired with its nearest feedback edge, and the
    charge is counted over one period centred between the two, so each window
    holds exactly one cycle's pulses.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) < 1 or len(feedback) < 1:
        raise ValueError("no reference or no feedback edge")
    nearest = feedback[np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)]
    phases = nearest - reference
    if np.any(np.abs(phases) >= period / 2):
        raise ValueError("a feedback edge is half a period or more from its reference edge")
    charges = []
    for edge, phase in zip(reference, phases):
        centre = edge + phase / 2
        charges.append(integrate(time, current, centre - period / 2, centre + period / 2))
    return phases, np.array(charges)


def intervals(time, value, level, active_high):
    """Start and end times of each pulse in which value is on the active side of level."""
    rise, fall = ("rise", "fall") if active_high else ("fall", "rise")
    starts = edges.crossings(time, value, level, rise)
    ends = edges.crossings(time, value, level, fall)
    ends = ends[ends > starts[0]] if len(starts) else ends
    count = min(len(starts), len(ends))
    return starts[:count], ends[:count]


def overlaps(first, second):
    """Length of each overlap between two lists of (start, end) pulses."""
    result = []
    for start, end in zip(*first):
        for other_start, other_end in zip(*second):
            length = min(end, other_end) - max(start, other_start)
            if length > 0:
                result.append(length)
    return np.array(result)


def recovery(time, difference, start, limit=RECOVERED_V):
    """Time from start until |difference| first comes within limit, or None."""
    time, difference = edges.check_waveform(time, difference)
    after = (time >= start) & (np.abs(difference) <= limit)
    if not np.any(after):
        return None
    return float(time[np.argmax(after)] - start)


# decks

def deck(corner, feedback_netlist, vctrl, source, enable_at, stop):
    vdd = corner.vdd
    enable = f"pwl(0 0 {enable_at:.6e} 0 {enable_at + 50e-12:.6e} {vdd})" if enable_at is not None else "0"
    return f"""
.options method=trap
vdd vdd 0 {vdd}
vsource source 0 {source}
rsource source ref_in 50
vrefen ref_en 0 {vdd}
xrefbuf vdd 0 ref_in ref_en ref clk refbuf
xlclk clk 0 cparasitic c=20f
{feedback_netlist.replace("{vdd}", str(vdd))}
* the pump is biased from the operating point; the detector leaves reset as with div16
vcpen cp_en 0 {vdd}
vrstn fb_rstn 0 {enable}
vpreset preset 0 0
xpfd vdd 0 ref fb fb_rstn up upb dn dnb pfd
xcp vdd 0 cp_en preset up upb dn dnb vctrl cp
vvctrl vctrl 0 {vctrl}
xwvctrl vctrl 0 cparasitic c=20f
xwref ref 0 cparasitic c=10f
xwfb fb 0 cparasitic c=10f
xwup up 0 cparasitic c=5f
xwupb upb 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f
.control
set num_threads=1
set wr_singlescale
set numdgt=12
{spice.save(*PROBES)}
tran 2p {stop * 1e12:.0f}p 0 10p
wrdata pump.txt {' '.join(PROBES)}
.endc
"""


def read(corner, name):
    path = os.path.join(corner.folder, "pump.txt")
    table = waveform.read_table(path, NAMES)
    os.replace(path, os.path.join(corner.folder, name + ".txt"))
    return table


def align(corner, name, feedback_netlist):
    """Feedback edges and the reference buffer's delay, with the detector held in reset."""
    delay = 2e-9
    source = (f"pulse(0 {corner.vdd} {delay:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} "
              f"{PERIOD / 2 - SOURCE_EDGE:.6e} {PERIOD:.6e})")
    spice.run(corner, name, deck(corner, feedback_netlist, 0.6, source, None, ALIGN_STOP))
    table = read(corner, name)
    feedback = edges.crossings(table["time"], table["fb"], corner.vdd / 2, "rise")
    reference = edges.crossings(table["time"], table["ref"], corner.vdd / 2, "rise")
    if len(feedback) < 2 or len(reference) < 1:
        raise spice.SimulationError(f"{name}: too few feedback or reference edges in {ALIGN_STOP * 1e9:.0f} ns")
    return {"feedback": steady_edge(feedback), "buffer_delay": reference[0] - (delay + SOURCE_EDGE / 2)}


def steady_edge(feedback, tolerance=1e-12):
    """The first feedback edge from which every period is 4 ns."""
    feedback = np.asarray(feedback, dtype=float)
    steady = np.abs(np.diff(feedback) - PERIOD) <= tolerance
    if len(steady) == 0 or not steady[-1]:
        raise spice.SimulationError("the feedback edges do not settle to a 4 ns period")
    first = len(steady)
    while first > 0 and steady[first - 1]:
        first -= 1
    return float(feedback[first])


def schedule(aligned, recover):
    """Reference edges (source mid-level times) and the groups they form.

    Returns the edges, the index range of each counted group, and the time of
    the long DN pulse's reference edge when recover is set.
    """
    anchor = aligned["feedback"]
    times, groups = [], []
    cycle = 1
    for number, phase in enumerate(PHASES):
        lead = (START_CYCLES if number == 0 else 0) + SETTLE_CYCLES
        for _ in range(lead):
            times.append(anchor + cycle * PERIOD - phase)
            cycle += 1
        first = len(times)
        for _ in range(COUNT_CYCLES):
            times.append(anchor + cycle * PERIOD - phase)
            cycle += 1
        groups.append((first, len(times)))
    long_edge = None
    if recover:
        # feedback edge at cycle, reference DN_PULSE later, two reference edges dropped
        long_edge = anchor + cycle * PERIOD + DN_PULSE
        times.append(long_edge)
        cycle += 2
        for _ in range(RECOVERY_CYCLES):
            times.append(anchor + cycle * PERIOD)
            cycle += 1
    stop = anchor + (cycle - 0.5) * PERIOD
    return times, groups, long_edge, stop


def source_pwl(times, delay, vdd):
    points = ["0 0"]
    for mid in times:
        rise = mid - delay - SOURCE_EDGE / 2
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + SOURCE_EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}",
                   f"{fall + SOURCE_EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def pulsed(corner, name, vctrl, feedback_netlist, aligned, recover=False):
    """One deck at a held vctrl: zero-charge phase, gain and the side figures."""
    times, groups, long_edge, stop = schedule(aligned, recover)
    source = source_pwl(times, aligned["buffer_delay"], corner.vdd)
    enable_at = aligned["feedback"] + 0.75 * PERIOD
    spice.run(corner, name, deck(corner, feedback_netlist, vctrl, source, enable_at, stop))
    table = read(corner, name)
    time = table["time"]
    level = corner.vdd / 2
    reference = edges.crossings(time, table["ref"], level, "rise")
    feedback = edges.crossings(time, table["fb"], level, "rise")
    if len(reference) != len(times):
        raise spice.SimulationError(f"{name}: {len(reference)} reference edges at the detector, {len(times)} sent")

    phases, charges, quiet = [], [], []
    difference = table["dump"] - vctrl
    for first, last in groups:
        group_phases, group_charges = cycle_charges(time, table["current"], reference[first:last], feedback)
        phases.append(np.mean(group_phases))
        charges.append(np.mean(group_charges))
        quiet += [np.interp(edge - PERIOD / 4, time, difference) for edge in reference[first:last]]
    offset, gain = zero_charge(phases, charges)

    middle = groups[len(groups) // 2]
    window = (time > reference[middle[0]] - PERIOD / 2) & (time < reference[middle[1] - 1] + PERIOD / 2)
    up = intervals(time[window], table["upb"][window], level, False)
    down = intervals(time[window], table["dn"][window], level, True)
    reset = overlaps(up, down)
    if len(reset) != middle[1] - middle[0]:
        raise spice.SimulationError(f"{name}: {len(reset)} reset pulses in {middle[1] - middle[0]} cycles")

    counted = (time > reference[groups[0][0]] - PERIOD / 2) & (time < reference[groups[-1][1] - 1] + PERIOD / 2)
    result = {"vctrl": vctrl, "offset": offset, "gain": gain, "phases": phases, "charges": charges,
              "reset": float(np.mean(reset)), "quiet": float(quiet[np.argmax(np.abs(quiet))]),
              "peak": float(np.max(np.abs(difference[counted])))}
    if recover:
        # the long pulse ends at the reference edge that follows the dropped ones
        ends = edges.crossings(time, table["dn"], level, "fall")
        ends = ends[ends > long_edge - PERIOD / 2]
        if len(ends) == 0:
            raise spice.SimulationError(f"{name}: the long DN pulse never ends")
        end = ends[0]
        starts = edges.crossings(time, table["dn"], level, "rise")
        starts = starts[starts < end]
        result["dn_pulse"] = float(end - starts[-1])
        result["excursion"] = float(np.max(np.abs(difference[(time > starts[-1]) & (time < end + 1e-9)])))
        # back to the dump error that held before the pulse
        settled = np.interp(long_edge - DN_PULSE - PERIOD / 4, time, difference)
        result["recovery"] = recovery(time, difference - settled, end)
        result["residual"] = float(difference[-1] - settled)
    return result


def currents(corner):
    """Up and down currents into the held vctrl, each switched on alone."""
    vdd = corner.vdd
    states = {"up": (vdd, 0, 0, vdd), "down": (0, vdd, vdd, 0)}
    found = {}
    for state, (up, upb, dn, dnb) in states.items():
        body = f"""
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vup up 0 {up}
vupb upb 0 {upb}
vdn dn 0 {dn}
vdnb dnb 0 {dnb}
vvctrl vctrl 0 0.6
xcp vdd 0 en preset up upb dn dnb vctrl cp
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save i(vvctrl)
dc vvctrl {VCTRL[0]} {VCTRL[-1]} 0.15
wrdata current.txt i(vvctrl)
.endc
"""
        name = f"current_{state}"
        spice.run(corner, name, body)
        table = dc_table(corner, name, ["current"])
        found[state] = (1 if state == "up" else -1) * table["current"]
    return found


def dc_table(corner, name, names):
    path = os.path.join(corner.folder, "current.txt")
    table = waveform.read_table(path, names)
    os.replace(path, os.path.join(corner.folder, name + ".txt"))
    table["vctrl"] = table.pop("time")
    if len(table["vctrl"]) != len(VCTRL) or not np.allclose(table["vctrl"], VCTRL, atol=1e-6):
        raise spice.SimulationError(f"{name}: the sweep did not reach every vctrl point")
    return table


def standby(corner, name="standby", header=None, vdd=None):
    """Current into vctrl in standby: detector in reset, pump off, filter and oscillator on vctrl."""
    vdd = corner.vdd if vdd is None else vdd
    bands = "\n".join(f"vband{bit} band{bit} 0 {vdd if STANDBY_BAND >> bit & 1 else 0}" for bit in range(5))
    body = f"""
vdd vdd 0 {vdd}
ven en 0 0
vpreset preset 0 0
vref ref 0 0
vfb fb 0 0
vtail vtail 0 0
{bands}
xpfd vdd 0 ref fb en up upb dn dnb pfd
xcp vdd 0 en preset up upb dn dnb vctrl cp
xlf vdd 0 vctrl lf
xvco vdd 0 vtail vctrl band4 band3 band2 band1 band0 en tankp tankn vco
vvctrl vctrl 0 0.6
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save i(vvctrl) v(xcp.dump)
dc vvctrl {VCTRL[0]} {VCTRL[-1]} 0.15
wrdata current.txt i(vvctrl) v(xcp.dump)
.endc
"""
    if header is None:
        spice.run(corner, name, body)
    else:
        spice.run(Shifted(corner, header), name, body)
    table = dc_table(corner, name, ["current", "dump"])
    return table


class Shifted:
    """A corner whose header is replaced, for a crossing of device corner, temperature and supply."""

    def __init__(self, corner, header):
        self.folder = corner.folder
        self.netlist = corner.netlist
        self.header = header

    def includes(self, models=()):
        return spice.Corner.includes(self, models)


def crossing_header(corner):
    with open(corner.header) as handle:
        text = handle.read()
    text, count = re.subn(r"(cornerMOSlv\.lib\s+)mos_\w+", r"\1mos_" + CROSSING["process"], text)
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {CROSSING['temp']}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param vdd=\S+", f".param vdd={CROSSING['vdd']}", text, flags=re.MULTILINE)
    if count != 1 or temps != 1 or supplies != 1:
        raise spice.SimulationError(f"{corner.header}: no device corner, temperature or supply line to replace")
    path = os.path.join(corner.folder, "crossing_header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def signed_worst(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values))])


# interfaces

def zero_charge_phase(corner, name, vctrl, feedback_netlist):
    """Zero-charge phase (feedback minus reference, s) of the transistor detector and pump, at a held
    vctrl, with the feedback edge made by feedback_netlist.

    feedback_netlist is deck text that makes node fb from vdd and ground with
    sources of its own, rising at 250 MHz; {vdd} in it is replaced by the
    corner's supply. Its edges are found with the detector held in reset, then
    the reference is stepped to three phases about them.
    """
    aligned = align(corner, name + "_align", feedback_netlist)
    return pulsed(corner, name, vctrl, feedback_netlist, aligned)["offset"]


def characterise(corner, recover_at=0.6):
    """Every pulsed point, the long DN pulse's recovery at recover_at (None for none), the static
    currents and the standby leakage."""
    aligned = align(corner, "align", FEEDBACK)
    tasks = []
    for vctrl in VCTRL:
        name = f"pulsed_{int(round(vctrl * 1000)):03d}"
        recover = recover_at is not None and abs(vctrl - recover_at) < 1e-6
        tasks.append((pulsed, (pool.folder(corner, name), name, vctrl, FEEDBACK, aligned, recover)))
    tasks += [(currents, (pool.folder(corner, "currents"),)), (standby, (pool.folder(corner, "standby"),))]
    *points, static, held = pool.run(tasks)
    return {"points": points, "currents": static, "standby": held}


def pump_fields(found):
    points = found["points"]
    middle = [point for point in points if abs(point["vctrl"] - 0.6) < 1e-6][0]
    return {
        "vctrl_v": np.array([point["vctrl"] for point in points]),
        "up_a": np.array(found["currents"]["up"]),
        "down_a": np.array(found["currents"]["down"]),
        "offset_s": np.array([point["offset"] for point in points]),
        "gain_c_per_s": np.array([point["gain"] for point in points]),
        "reset_pulse_s": middle["reset"],
        "standby_leak_a": signed_worst(found["standby"]["current"]),
    }


def drift(leak, capacitance):
    """vctrl's move over a standby of STANDBY_S from a leakage into the filter."""
    return leak * STANDBY_S / capacitance


def measure(corner):
    """The loop model's Pump fields at this corner, from the transistor detector and pump. The model
    takes nothing from the long DN pulse, so its cycles are not run."""
    return pump_fields(characterise(corner, recover_at=None))


def main():
    corner = spice.Corner()
    found = characterise(corner)
    fields = pump_fields(found)
    _, c1, c2, _ = blocks.filter_values(corner)
    capacitance = c1 + c2
    for point, up, down in zip(found["points"], fields["up_a"], fields["down_a"]):
        label = f"{int(round(point['vctrl'] * 100)):02d}"
        print(f"offset_{label}_ps = {point['offset'] * 1e12:.3f}")
        print(f"gain_{label}_fc_per_ps = {point['gain'] * 1e3:.4f}")
        print(f"up_{label}_ua = {up * 1e6:.2f}")
        print(f"down_{label}_ua = {down * 1e6:.2f}")
        print(f"dump_quiet_{label}_mv = {point['quiet'] * 1e3:.2f}")
        print(f"dump_peak_{label}_mv = {point['peak'] * 1e3:.2f}")
        print(f"charges {label}: " + ", ".join(f"{p * 1e12:+.1f} ps {q * 1e15:+.2f} fC"
                                                for p, q in zip(point["phases"], point["charges"])),
              file=sys.stderr)
    print(f"offset_worst_ps = {signed_worst(fields['offset_s']) * 1e12:.3f}")
    print(f"dump_quiet_worst_mv = {signed_worst([p['quiet'] for p in found['points']]) * 1e3:.2f}")
    print(f"reset_pulse_ps = {fields['reset_pulse_s'] * 1e12:.1f}")
    for vctrl, leak in zip(found["standby"]["vctrl"], found["standby"]["current"]):
        print(f"standby_leak_{int(round(vctrl * 100)):02d}_na = {leak * 1e9:.3f}")
    print(f"standby_leak_na = {fields['standby_leak_a'] * 1e9:.3f}")
    print(f"standby_drift_mv = {drift(fields['standby_leak_a'], capacitance) * 1e3:.3f}")

    crossing = standby(corner, "standby_crossing", crossing_header(corner), CROSSING["vdd"])
    for vctrl, leak in zip(crossing["vctrl"], crossing["current"]):
        print(f"crossing_leak_{int(round(vctrl * 100)):02d}_na = {leak * 1e9:.3f}")
    leak = signed_worst(crossing["current"])
    print(f"crossing_leak_na = {leak * 1e9:.3f}")
    # the crossing's drift uses this corner's filter capacitance
    print(f"crossing_drift_mv = {drift(leak, capacitance) * 1e3:.3f}")

    long_pulse = [point for point in found["points"] if "recovery" in point][0]
    print(f"dn_pulse_ns = {long_pulse['dn_pulse'] * 1e9:.3f}")
    print(f"dn_excursion_mv = {long_pulse['excursion'] * 1e3:.1f}")
    if long_pulse["recovery"] is None:
        print(f"pump: dump was not back within {RECOVERED_V * 1e3:.0f} mV {RECOVERY_CYCLES + 1} cycles after the "
              f"long DN pulse, {long_pulse['residual'] * 1e3:.1f} mV off at the end", file=sys.stderr)
    else:
        print(f"dn_recovery_ns = {long_pulse['recovery'] * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"pump: {failure}", file=sys.stderr)
        sys.exit(1)
