import os
import re
import sys

import numpy as np

from benches import pool, spice, steps
from measure import edges, waveform

# each band deck runs at the fast end, then steps vctrl to the slow end
VCTRL_ENDS = (0.9, 0.3)
# div16 leaves reset with fb high once the kick has built the swing; div2q's start puts its
# first fall 3 to 4 ns later. vctrl steps on the second fall, so that each end holds a whole
# feedback period, and the run stops 200 steps after the third fall or STOP_AFTER, whichever
# is later, so that the second window has been read.
RELEASE = 0.5e-9
STOP_AFTER = 13.75e-9
LIMIT = 16e-9
# the varactor bias nodes follow a vctrl step within 1 ns, so the slow end is measured 3 ns on
SETTLE = 1.0e-9
SETTLE_AFTER_STEP = 3.0e-9
# ck90 runs from about 4.6 ns at slow, but its duty cycle settles only by about 6 ns, so the
# first window opens then. Each window runs from one mark rise to the next. It closes up to a
# period and the retiming's delay after its stop mark, about 0.95 ns at slow, and a carry into
# bit 2 ripples for up to 0.6 ns more there (about 0.26 ns a stage), so each is read 1.7 ns after
# its stop mark. The clear between the windows lasts 1.3 ns, since stopped stages are reset
# through weak devices.
WINDOWS = ((6.0e-9, 7.2e-9), (10.45e-9, 12.05e-9))
MARK_WIDTH = 0.3e-9
CLEAR = ((0.0, 3.2e-9), (8.95e-9, 10.25e-9))
READ = (8.9e-9, STOP_AFTER)

# local gain, from short decks at fixed vctrl in the fastest and slowest bands; the range at
# the crossings comes from decks of the same length
KVCO_BANDS = (0, 31)
KVCO_CENTRES = np.round(np.arange(0.35, 0.851, 0.05), 3)
KVCO_HALF = 0.025
KVCO_STOP = 3.7e-9
KVCO_FROM = 0.7e-9

# a preset must reproduce the settled frequency this closely
PRESET_TOLERANCE_HZ = 5e6


def pulses(spans, vdd):
    """A pwl that is high over each (start, end), with 50 ps edges; a span may start at 0."""
    points = [] if spans[0][0] == 0 else ["0 0"]
    for start, end in spans:
        points.append(f"0 {vdd}" if start == 0 else f"{start:.4e} 0 {start + 50e-12:.4e} {vdd}")
        points.append(f"{end:.4e} {vdd} {end + 50e-12:.4e} 0")
    return f"pwl({' '.join(points)})"


# the step is an altered source behind a 50 ps RC, since a bare step stalls the varactors
VCTRL_SOURCE = (f"bvctrl vctrl 0 v={VCTRL_ENDS[0]}+({VCTRL_ENDS[1] - VCTRL_ENDS[0]:.3f})*v(stepped)\n"
                "vstep step 0 0\nrstep step stepped 1k\ncstep stepped 0 50f")


def mark_spans():
    """A mark pulse at the start and at the stop of each window."""
    return [(edge, edge + MARK_WIDTH) for window in WINDOWS for edge in window]


def divider_netlist(vdd, counter):
    return f"""
.include {counter['path']}
vrstn rstn 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 50e-12:.3e} {vdd})
vclr clr 0 {pulses(CLEAR, vdd)}
vmark mark 0 {pulses(mark_spans(), vdd)}
xdiv16 vdd 0 ck0 rstn fb div16
xripple {' '.join(counter['pins'])} {counter['name']}
xdummy180 vdd 0 ck180 rstn d180 d180b tspc
xdummy270 vdd 0 ck270 rstn d270 d270b tspc
xwfb fb 0 cparasitic c=10f
xpfdload fb 0 cparasitic c=5f"""


def divider_control(vdd):
    half = vdd / 2
    counts = [f"v(count{bit})" for bit in range(COUNTED_BITS)]
    waits = [f"v(fb) > {half}", f"v(fb) < {half}", f"v(fb) > {half}", f"v(fb) < {half}", f"time > {STOP_AFTER:.4e}"]
    lines = [spice.save("v(tankp,tankn)", "v(fb)", "v(vctrl)", *counts),
             f"stop when v(fb) < {half}", f"tran {steps.STEP} {LIMIT:.4e}"]
    for number, wait in enumerate(waits):
        lines += ["delete all", f"stop when {wait}", "resume"]
        if number == 1:
            lines.append("alter vstep dc = 1")
    lines += ["delete all", "let more = length(time) + 200", "stop after $&more", "resume"]
    lines.append(f"wrdata dividers.txt v(tankp,tankn) v(fb) v(vctrl) {' '.join(counts)}")
    return "\n".join(lines)


# the band decks carry counter A's first six stages, and the check reads A alone. Window counts
# stay under 32, so no stage above x4 toggles, and x5 stays as the load of x4. Counter B counts
# between the windows but is never read, so it keeps its first stage and xb1 as that stage's
# load. The cut is taken from the IP's netlist at run time and renamed, because every deck
# includes the whole counter as well.
COUNTED_BITS = 6
LOADED_BITS_B = 2
STAGES = [f"x{stage}" for stage in range(12)]
WIRES = [f"xwc{wire}" for wire in range(11)]
STAGES_B = [f"xb{stage}" for stage in range(12)]
WIRES_B = [f"xwcb{wire}" for wire in range(11)]
CUT = (set(STAGES[COUNTED_BITS:]) | set(WIRES[COUNTED_BITS - 1:]) | set(STAGES_B[LOADED_BITS_B:])
       | set(WIRES_B[LOADED_BITS_B - 1:]))
SHORT_COUNTER = "ripple_short"


def _elements(lines):
    """Lines grouped into elements, each a line and its continuation lines."""
    groups = []
    for line in lines:
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _fields(group):
    return " ".join(line.split("$")[0].lstrip().lstrip("+") for line in group).split()


def _nodes(group):
    # an instance's nodes lie between its name and its subcircuit or model
    return [field.lower() for field in _fields(group) if "=" not in field][1:-1]


def _instance(group):
    fields = _fields(group)
    return fields[0].lower() if fields and not fields[0].startswith("*") else ""


def short_counter(text, name=SHORT_COUNTER):
    """The ripple subcircuit of text without the stages above x5 and xb1 and their wires, renamed.

    Returns the subcircuit and the indices of the ports it keeps. A port that
    only the cut stages use is left off.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\s*\.subckt\s+ripple\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} ripple subcircuits, expected one")
    begin = starts[0]
    ends = [index for index in range(begin + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)]
    if not ends:
        raise ValueError("the ripple subcircuit has no .ends")
    groups = _elements(lines[begin:ends[0]])
    ports = [field.lower() for field in _fields(groups[0])[2:] if "=" not in field]
    names = [_instance(group) for group in groups[1:]]
    for expected in STAGES + WIRES + STAGES_B + WIRES_B:
        if names.count(expected) != 1:
            raise ValueError(f"the ripple subcircuit holds {names.count(expected)} instances {expected}, expected one")

    kept = [group for group in groups[1:] if _instance(group) not in CUT]
    removed = [group for group in groups[1:] if _instance(group) in CUT]
    used = {node for group in kept for node in _nodes(group)}
    dropped = {node for group in removed for node in _nodes(group)} & set(ports) - used
    expected = 2 * len(STAGES) - COUNTED_BITS - LOADED_BITS_B
    if len(dropped) != expected:
        raise ValueError(f"the cut stages leave {len(dropped)} ports unused, expected {expected}")
    keep = [index for index, port in enumerate(ports) if port not in dropped]
    first = f".subckt {name} " + " ".join(ports[index] for index in keep)
    subcircuit = [first] + [line for group in kept for line in group] + [".ends"]
    return "\n".join(subcircuit) + "\n", keep


def write_short_counter(corner):
    """The short counter in the run folder, and the nodes its instance connects in the IP's port order."""
    with open(os.path.join(spice.ROOT, "circuits", "ripple.spice")) as handle:
        subcircuit, keep = short_counter(handle.read())
    nodes = ["vdd", "0", "ck90", "mark", "clr"] + [f"count{bit}" for bit in range(11, -1, -1)] + [
        f"countb{bit}" for bit in range(11, -1, -1)]
    pins = [nodes[index] for index in keep]
    if pins != nodes[:5] + nodes[17 - COUNTED_BITS:17] + nodes[-LOADED_BITS_B:]:
        raise spice.SimulationError(f"the short counter would connect {' '.join(pins)}")
    path = os.path.join(corner.folder, SHORT_COUNTER + ".spice")
    with open(path, "w") as handle:
        handle.write(subcircuit)
    return {"path": path, "name": SHORT_COUNTER, "pins": pins}


def tank_cycles(rises, times):
    """Tank cycles elapsed at each of times, counted from the first rising zero crossing."""
    times = np.asarray(times, dtype=float)
    if len(rises) < 2 or np.any(times < rises[0]) or np.any(times > rises[-1]):
        raise ValueError("a time lies outside the tank's rising crossings")
    return np.interp(times, rises, np.arange(len(rises)))


def feedback_errors(rises, feedback_rise, feedback_fall, step):
    """Errors at each vctrl end: half periods of other than 16 tank cycles, or too few edges.

    Counting tank cycles between edges keeps the check exact across the vctrl step.
    """
    fall = feedback_fall[feedback_fall > RELEASE]
    before = fall[fall < step + 10e-12]
    after = fall[fall > step + 10e-12]
    if len(before) < 2 or len(after) < 1:
        error = f"falling feedback edges at {np.round(fall * 1e9, 2)} ns hold no whole period at each end"
        return [[error], [error]]
    rise = feedback_rise[(feedback_rise > fall[0]) & (feedback_rise < fall[-1])]
    marks = np.sort(np.concatenate([fall, rise]))
    if np.any(np.isin(marks, fall)[1:] == np.isin(marks, fall)[:-1]):
        error = f"feedback edges out of turn at {np.round(marks * 1e9, 3)} ns"
        return [[error], [error]]
    halves = np.diff(tank_cycles(rises, marks))
    errors = [[], []]
    for end, late in enumerate((marks[1:] <= step + 10e-12, marks[1:] > step + 10e-12)):
        wrong = late & (np.abs(halves - 16) > 0.5)
        if np.any(wrong):
            errors[end].append(f"feedback half periods of {np.round(halves[wrong], 2)} tank cycles")
    return errors


def window_error(rises, count, window):
    # the counter counts ck90, one edge for two tank cycles, from one mark's half-supply crossing
    # to the next
    expected = np.diff(tank_cycles(rises, [window[0] + 25e-12, window[1] + 25e-12]))[0] / 2
    if abs(count - expected) > 1:
        return [f"window count {count} for {expected:.2f} quadrature cycles"]
    return []


def read_count(table, at, vdd):
    index = np.searchsorted(table["time"], at)
    index = min(index, len(table["time"]) - 1)
    count = sum(1 << bit for bit in range(COUNTED_BITS) if table[f"count{bit}"][index] > vdd / 2)
    if count >= 32:
        raise spice.SimulationError(f"window count {count} at {at * 1e9:.2f} ns, but the band decks' counter "
                                    "is cut for counts under 32")
    return count


# Which solver setting finds a deck's operating point differs from deck to deck. div16 in reset
# leaves nodes that gmin alone holds, and with the tail gate preset KLU finds the matrix singular in
# some bands. So every deck tries these in turn. The first is 7 % faster than the shunt alone, and
# the settings move the frequency by under 0.02 MHz.
OPTIONS = ".options method=trap klu"
SETTINGS = (("KLU with the shunt and gmin", OPTIONS + " rshunt=1e12 gmin=1e-11"),
            ("KLU with the shunt", OPTIONS + " rshunt=1e12"),
            ("KLU alone", OPTIONS),
            ("the default solver", ".options method=trap"))


def solver_setting(body, options):
    if body.count(OPTIONS + "\n") != 1:
        raise spice.SimulationError("the deck does not hold exactly one options line to replace")
    return body.replace(OPTIONS + "\n", options + "\n")


def run_settings(corner, name, body):
    """Runs a deck with each solver setting in turn until one finds its operating point."""
    for number, (label, options) in enumerate(SETTINGS):
        try:
            found = spice.run(corner, name, solver_setting(body, options), fallback=False)
        except spice.SimulationError as failure:
            with open(os.path.join(corner.folder, name + ".log")) as handle:
                if not spice.operating_point_failed(failure, handle.read()):
                    raise
            print(f"vco: {name}: no operating point with {label} ({failure})", file=sys.stderr)
            continue
        if number:
            print(f"vco: {name}: operating point found with {label}", file=sys.stderr)
        return found
    raise spice.SimulationError(f"{name}: no operating point with any of {len(SETTINGS)} solver settings")


def band_deck(corner, code, held, counter):
    """Both vctrl ends of one band, with div2q, div16 and the ripple counter loaded as in the IP.

    Returns the frequency at each end and the number of ends with a divider error.
    """
    name = f"band{code:02d}"
    body = steps.core_deck(corner, code, VCTRL_SOURCE, f"{LIMIT:.4e}", steps.STEP, held,
                           divider_netlist(corner.vdd, counter), divider_control(corner.vdd), transient=False)
    run_settings(corner, name, body)
    names = ["tank", "fb", "vctrl"] + [f"count{bit}" for bit in range(COUNTED_BITS)]
    path = os.path.join(corner.folder, name + ".txt")
    os.replace(os.path.join(corner.folder, "dividers.txt"), path)
    table = waveform.read_table(path, names)
    time = table["time"]
    moved = np.nonzero(np.abs(table["vctrl"] - VCTRL_ENDS[0]) > 1e-3)[0]
    if len(moved) == 0:
        raise spice.SimulationError(f"{name}: vctrl never stepped, so fb never fell twice")
    step = time[moved[0] - 1]
    rises = edges.crossings(time, table["tank"], 0.0, "rise")
    spans = ((SETTLE, step), (step + SETTLE_AFTER_STEP, time[-1]))
    frequencies = [edges.frequency(rises[(rises > start) & (rises < end)]) for start, end in spans]
    feedback_rise = edges.crossings(time, table["fb"], corner.vdd / 2, "rise")
    feedback_fall = edges.crossings(time, table["fb"], corner.vdd / 2, "fall")
    errors = feedback_errors(rises, feedback_rise, feedback_fall, step)
    counts = [read_count(table, at, corner.vdd) for at in READ]
    for end, (vctrl, frequency, count, window) in enumerate(zip(VCTRL_ENDS, frequencies, counts, WINDOWS)):
        errors[end] += window_error(rises, count, window)
        print(f"vco: band {code:2d} vctrl {vctrl:.2f} V {frequency / 1e9:.4f} GHz, window count {count}"
              + "".join(f", {error}" for error in errors[end]), file=sys.stderr)
    print(f"vco: band {code:2d} vctrl stepped at {step * 1e9:.3f} ns, run ends at {time[-1] * 1e9:.3f} ns",
          file=sys.stderr)
    return dict(zip(VCTRL_ENDS, frequencies)), sum(1 for found in errors if found)


def fixed_point(corner, code, vctrl, held, divider=steps.DIVIDER_INPUTS):
    """Tank frequency at a fixed vctrl from a short deck, by default with div2q's inputs as capacitance."""
    name = f"{'kvco' if divider == steps.DIVIDER_INPUTS else 'range'}_b{code:02d}_v{int(round(vctrl * 1000)):03d}"
    body = steps.core_deck(corner, code, vctrl, f"{KVCO_STOP:.3e}", steps.STEP, held, divider=divider)
    run_settings(corner, name, body)
    return steps.tank_frequency(corner, name, KVCO_FROM)[0]


def local_gains(points, frequency):
    """Gain over +-25 mV about each centre from the frequencies at the points between the centres."""
    return np.diff(np.asarray(frequency, dtype=float)) / np.diff(np.asarray(points, dtype=float))


def gain_points():
    return np.round(np.concatenate([KVCO_CENTRES - KVCO_HALF, KVCO_CENTRES[-1:] + KVCO_HALF]), 4)


def settled_end(corner, code):
    """A settled band's run and preset, and the frequency of a short deck started from that preset."""
    run = steps.settled_preset(corner, code)
    run["check"], _ = steps.short_settled(corner, code, run["preset"], f"preset_b{code:02d}")
    return run


def overlaps(low, high):
    """Overlap of adjacent bands as a share of the step between their centres."""
    shares = []
    for faster, slower in zip(range(31), range(1, 32)):
        step = 0.5 * (low[faster] + high[faster]) - 0.5 * (low[slower] + high[slower])
        if step <= 0:
            raise spice.SimulationError(f"band {slower} is not slower than band {faster}")
        shares.append(100 * (high[slower] - low[faster]) / step)
    return shares


def main(mode):
    corner = spice.Corner()
    spent = {}
    ends = pool.run([(pool.timed, (settled_end, pool.folder(corner, f"presets_b{code:02d}"), code))
                     for code in steps.SETTLED_BANDS])
    settled = {code: run for code, (run, _) in zip(steps.SETTLED_BANDS, ends)}
    spent["settling runs and presets"] = sum(seconds for _, seconds in ends)
    for code, run in sorted(settled.items()):
        print(f"vco: band {code} settled, " + ", ".join(f"{node} {value:.4f} V" for node, value in run["held"].items())
              + f", vtail {run['vtail']:.4f} V, amplitude {run['late']:.4f} V, {run['frequency'] / 1e9:.5f} GHz; preset "
              + ", ".join(f"{node} {value:.4f} V" for node, value in run["preset"].items()), file=sys.stderr)
    for code, run in sorted(settled.items()):
        offset = run["check"] - run["frequency"]
        print(f"vco: band {code} preset check, short deck {run['check'] / 1e9:.5f} GHz, settled run "
              f"{run['frequency'] / 1e9:.5f} GHz, {offset / 1e6:+.2f} MHz", file=sys.stderr)
        if abs(offset) > PRESET_TOLERANCE_HZ:
            raise spice.SimulationError(f"band {code}: the preset misses the settled frequency by "
                                        f"{offset / 1e6:.2f} MHz")
    presets = steps.presets_between(settled)

    # the range alone, from short decks with div2q, for the crossings
    if mode == "range":
        tasks = [(fixed_point, (pool.folder(corner, f"range_b{code:02d}_v{int(round(vctrl * 1000)):03d}"), code, vctrl,
                                presets[code], steps.DIVIDER))
                 for code in range(32) for vctrl in (0.3, 0.9)]
        kinds = ["range decks"] * len(tasks)
    else:
        counter = write_short_counter(corner)
        tasks = [(band_deck, (pool.folder(corner, f"band{code:02d}"), code, presets[code], counter))
                 for code in range(32)]
        tasks += [(fixed_point, (pool.folder(corner, f"kvco_b{code:02d}_v{int(round(vctrl * 1000)):03d}"), code, vctrl,
                                 presets[code]))
                  for code in KVCO_BANDS for vctrl in gain_points()]
        kinds = ["band decks"] * 32 + ["gain decks"] * (len(tasks) - 32)
    timed = pool.run([(pool.timed, (function, *arguments)) for function, arguments in tasks])
    results = [result for result, _ in timed]
    for kind, (_, seconds) in zip(kinds, timed):
        spent[kind] = spent.get(kind, 0.0) + seconds

    low, high, failed = {}, {}, 0
    for code in range(32):
        if mode == "range":
            low[code], high[code] = results[2 * code:2 * code + 2]
            print(f"vco: band {code:2d} {low[code] / 1e9:.4f} to {high[code] / 1e9:.4f} GHz", file=sys.stderr)
        else:
            frequency, errors = results[code]
            low[code], high[code] = frequency[0.3], frequency[0.9]
            failed += errors
    with open(os.path.join(corner.folder, "tuning.txt"), "w") as handle:
        handle.write("band f_at_0.3V_hz f_at_0.9V_hz\n")
        for code in range(32):
            handle.write(f"{code} {low[code]:.6e} {high[code]:.6e}\n")
    print(f"fmin_ghz = {min(low.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(high.values()) / 1e9:.4f}")
    print(f"band_overlap_pct = {min(overlaps(low, high)):.2f}")

    if mode != "range":
        print(f"divider_errors = {failed}")
        # the gain scales with the tank's capacitance to the -3/2, so bands 0 and 31 bound it
        points = gain_points()
        gains = {}
        for number, code in enumerate(KVCO_BANDS):
            first = 32 + number * len(points)
            gains[code] = local_gains(points, np.array(results[first:first + len(points)]))
            print(f"vco: band {code} local gain (MHz/V) at vctrl {KVCO_CENTRES[0]:.2f} to {KVCO_CENTRES[-1]:.2f} V "
                  f"in 50 mV steps: " + " ".join(f"{value / 1e6:.0f}" for value in gains[code]), file=sys.stderr)
        every = np.concatenate(list(gains.values()))
        print(f"kvco_min_mhz_v = {every.min() / 1e6:.1f}")
        print(f"kvco_max_mhz_v = {every.max() / 1e6:.1f}")
    print("vco: CPU of the decks " + ", ".join(f"{kind} {seconds:.0f} s" for kind, seconds in spent.items())
          + f", total {sum(spent.values()):.0f} s, in {pool.size(len(tasks))} workers", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "all")
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"vco: {failure}", file=sys.stderr)
        sys.exit(1)
