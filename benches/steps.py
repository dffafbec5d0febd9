"""Steps that the loop and power benches share: each bench runs them itself."""

import math
import os
import re

import numpy as np

from benches import spice
from measure import edges, waveform

REFERENCE_HZ = 250e6
DIVIDE = 32
TARGET_HZ = REFERENCE_HZ * DIVIDE
STEP = "2.5p"
VCTRL_MID = 0.6
VCTRL_RANGE = (0.3, 0.9)
RELEASE = 1e-9
PHASE_STEP = 100e-12
ALIGN_DELAY = 0.5e-9

# The whole PLL's amplitude and frequency settle about 6 ns after the kick, so its dividers
# and detector are released then, and its frequency is measured from then on. The gain run
# holds vctrl until after the first feedback edge, then steps it by GAIN_SPAN.
PLL_RELEASE = 6e-9
FREQUENCY_FROM = PLL_RELEASE
FIRST_RUN = PLL_RELEASE + 3.5e-9
GAIN_STEP_AT = PLL_RELEASE + 6e-9
GAIN_WINDOW = 3e-9
GAIN_SPAN = 0.05
GAIN_RUN = GAIN_STEP_AT + 0.3e-9 + GAIN_WINDOW
WHOLE_PLL_RUNS = 3
# nominal local gain, for the first step only
GAIN_GUESS = 140e6


def band_sources(code, vdd):
    return "\n".join(f"vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))


# amplitude-loop nodes that hold their state, preset so the loop starts near where it settles,
# each held node with the node its capacitor returns to (None for ground)
HELD_RETURNS = {"xaac.filt": "xaac.ref", "vtail": None}
HELD_NODES = tuple(dict.fromkeys([*HELD_RETURNS, *(node for node in HELD_RETURNS.values() if node)]))
# a start near every corner's settled values, so the first settling run skips the loop's slewing
HELD_START = {"xaac.filt": 0.503, "xaac.ref": 0.5, "vtail": 0.5}
# A deck that starts from an operating point in lock drives fast low, so vtail keeps its preset on
# the tail-gate capacitor and is a held node. Settling runs drive fast high and settle through the bypass.
KICK_A = 1e-3


def tank_kick(prefix=""):
    """A 200 ps current pulse across the tank that starts the oscillation from a balanced operating point.

    An unbalanced .ic start stalls the rfmode varactor (time step too small) at fast devices.
    """
    return (f"ikick {prefix}tankp {prefix}tankn "
            f"pwl(0 0 20p {KICK_A:.3e} 200p {KICK_A:.3e} 220p 0)")


def preset(held, prefix=""):
    """.ic terms for the held nodes, a dict of node to voltage."""
    return " ".join(f"v({prefix}{node})={value:.5f}" for node, value in held.items())


DIVIDER = """xdiv2q vdd 0 ib_cml0 en tankp tankn i ib_ q qb ck0 ck90 ck180 ck270 div2q
xli i 0 cparasitic c=20f
xlib ib_ 0 cparasitic c=20f
xlq q 0 cparasitic c=20f
xlqb qb 0 cparasitic c=20f
xl0 ck0 0 cparasitic c=10f
xl90 ck90 0 cparasitic c=10f
xl180 ck180 0 cparasitic c=10f
xl270 ck270 0 cparasitic c=10f"""
# div2q's clock inputs alone, for the settling run
DIVIDER_INPUTS = "xdivp tankp 0 cparasitic c=15f\nxdivn tankn 0 cparasitic c=15f\nvsink0 ib_cml0 0 0.5"


def core_deck(corner, code, vctrl, stop, step, filt=None, netlist="", control="", divider=DIVIDER, transient=True,
              save=(), fast=False):
    """Bias, amplitude loop, oscillator and quadrature divider, loaded as in the IP.

    vctrl is a voltage or the line of a source that drives node vctrl. Without
    transient, control runs the analysis itself and saves what it reads. With
    it, save names the probes that control reads besides the tank. fast drives
    the amplitude loop's bypass: True or False, or the value of its source.
    """
    vdd = corner.vdd
    control_source = vctrl if isinstance(vctrl, str) else f"vvctrl vctrl 0 {vctrl}"
    bypass = fast if isinstance(fast, str) else (vdd if fast else 0)
    initial = f".ic {preset(filt)}" if filt else ""
    shunt = " rshunt=1e10" if filt and any(node in KICKED_NODES for node in filt) else ""
    return f"""
.options method=trap klu{shunt}
vdd vdd 0 {vdd}
vpd pd 0 0
ven en 0 {vdd}
vfast fast 0 {bypass}
{control_source}
{band_sources(code, vdd)}
xptat vdd 0 pd ib_vco ib_aac ib_cml0 ib_cml1 ib_cml2 ptat
xaac vdd 0 ib_aac ib_vco en fast tankp tankn vtail aac
xvco vdd 0 vtail vctrl band4 band3 band2 band1 band0 en tankp tankn vco
{divider}
vsink1 ib_cml1 0 0.5
vsink2 ib_cml2 0 0.5
xwtankp tankp 0 cparasitic c=10f
xwtankn tankn 0 cparasitic c=10f
xwvtail vtail 0 cparasitic c=5f
{tank_kick()}
{initial}
{netlist}
.control
set num_threads=1
set wr_singlescale
set numdgt=12
{spice.save("v(tankp,tankn)", *save) if transient else ""}
{f"tran {step} {stop}" if transient else ""}
{"wrdata tank.txt v(tankp,tankn)" if transient else ""}
{control}
.endc
"""


def tank_frequency(corner, name, settle):
    table = waveform.read_table(os.path.join(corner.folder, "tank.txt"), ["tank"])
    os.replace(os.path.join(corner.folder, "tank.txt"), os.path.join(corner.folder, name + ".tank.txt"))
    rising = edges.crossings(table["time"], table["tank"], 0.0, "rise")
    rising = rising[rising > settle]
    late = table["time"] > settle
    amplitude = 0.5 * (np.max(table["tank"][late]) - np.min(table["tank"][late]))
    return edges.frequency(rising), amplitude


HELD_AVERAGE = 2e-9


def held_measures(names, start, end):
    return "\n".join(f"meas tran {name} avg v({node}) from={start:.4e} to={end:.4e}"
                     for name, node in zip(names, HELD_NODES))


# a settling run ends at the first of these at which its amplitude has settled, or at its stop
SETTLE_CHECKS = (200e-9, 250e-9)
AMPLITUDE_SETTLED = 0.005


def amplitude_windows(end, suffix=""):
    """Control lines measuring the tank's peak 40 to 50 ns before end (early) and over the last 10 ns
    (late); end is a time, or the name of a control vector that holds one."""
    offsets = (50e-9, 40e-9, 10e-9, 0.0)
    if isinstance(end, str):
        lines = [f"let {end}_{index} = {end} - {offset:.4e}" for index, offset in enumerate(offsets)]
        at = [f"$&{end}_{index}" for index in range(len(offsets))]
    else:
        lines = []
        at = [f"{end - offset:.4e}" for offset in offsets]
    return "\n".join(lines + ["let tank = v(tankp) - v(tankn)",
                               f"meas tran early{suffix} max tank from={at[0]} to={at[1]}",
                               f"meas tran late{suffix} max tank from={at[2]} to={at[3]}"])


def settling_control(names, stop):
    """Control lines of a settling run: the transient, ended at the first of SETTLE_CHECKS at which
    the tank's peak has moved less than AMPLITUDE_SETTLED over the last 40 ns, or at stop, then the
    held nodes (as names), vtail and the tank's peak over the end of the run."""
    lines = [f"stop when time > {SETTLE_CHECKS[0]:.4e}", f"tran 6p {stop:.4e}"]
    for number, check in enumerate(SETTLE_CHECKS):
        following = SETTLE_CHECKS[number + 1] if number + 1 < len(SETTLE_CHECKS) else None
        lines += [amplitude_windows(check - 1e-9, f"{number}"),
                  f"let moved = abs(late{number} - early{number}) / late{number}",
                  f"if moved > {AMPLITUDE_SETTLED}", "delete all",
                  *([f"stop when time > {following:.4e}"] if following else []), "resume"]
    lines += ["end"] * len(SETTLE_CHECKS)
    lines += ["wrdata tank.txt v(tankp,tankn)",
              "let ended = time[length(time) - 1]",
              "let finish = ended - 1e-9",
              f"let held_from = finish - {HELD_AVERAGE:.4e}",
              *(f"meas tran {name} avg v({node}) from=$&held_from to=$&finish" for name, node in zip(names, HELD_NODES)),
              "meas tran vtail find v(vtail) at=$&finish",
              amplitude_windows("finish"),
              f"print {' '.join(names)} vtail early late ended"]
    return "\n".join(lines)


def settle_amplitude(corner, code=16, held=None, stop=300e-9):
    """Let the amplitude loop settle and return its held nodes, vtail and the tank frequency at the end.

    div2q's edges hold the time step near 2 ps, so this run carries its clock
    inputs as capacitance; only the held voltages are kept, and the short
    decks that follow have div2q itself.
    """
    name = f"settle_b{code:02d}"
    held = HELD_START if held is None else held
    names = [f"held{index}" for index in range(len(HELD_NODES))]
    control = spice.save("v(tankp,tankn)", *(f"v({node})" for node in HELD_NODES), "v(vtail)") + "\n" + \
        settling_control(names, stop)
    body = core_deck(corner, code, VCTRL_MID, f"{stop:.4e}", "6p", held, divider=DIVIDER_INPUTS,
                     transient=False, control=control, fast=True)
    found = spice.run(corner, name, body, names + ["vtail", "early", "late", "ended"])
    end = found["ended"] - 1e-9
    if abs(found["late"] - found["early"]) > AMPLITUDE_SETTLED * found["late"]:
        raise spice.SimulationError(f"band {code}: amplitude still moving at {found['ended'] * 1e9:.0f} ns: "
                                    f"{found['early']:.4f} then {found['late']:.4f} V")
    found["held"] = {node: found[name] for name, node in zip(names, HELD_NODES)}
    found["frequency"] = tank_frequency(corner, name, end - 10e-9)[0]
    return found


def short_settled(corner, code, held, name):
    """Frequency and held nodes of a 6 ns deck like the settling run, started from held."""
    names = [f"held{index}" for index in range(len(HELD_NODES))]
    body = core_deck(corner, code, VCTRL_MID, "6n", "6p", held, divider=DIVIDER_INPUTS,
                     save=[f"v({node})" for node in HELD_NODES],
                     control=f"{held_measures(names, 4e-9, 6e-9)}\nprint {' '.join(names)}")
    found = spice.run(corner, name, body, names)
    return tank_frequency(corner, name, 2e-9)[0], {node: found[name] for name, node in zip(names, HELD_NODES)}


def across(held, node):
    back = HELD_RETURNS[node]
    return held[node] - (held[back] if back else 0.0)


# bands whose amplitude loop is settled in full; the others take held nodes interpolated in band code
SETTLED_BANDS = (31, 0)


def settled_preset(corner, code):
    """The settled run of one band and the held nodes that make a short deck reproduce it.

    The settling run starts from HELD_START. A short deck started from the settled
    voltages ends with less across each held capacitor, because the node it
    returns to moves as the oscillation builds and the held node's own
    parasitics take part of that step. So each held node is preset higher by
    what a first short deck loses, and a secant step on the frequency of a
    second one trims it.
    """
    run = settle_amplitude(corner, code, HELD_START)
    first = dict(run["held"])
    first_frequency, ended = short_settled(corner, code, first, f"preset_trial1_b{code:02d}")
    second = dict(first)
    for node in HELD_RETURNS:
        second[node] += across(run["held"], node) - across(ended, node)
    second_frequency, _ = short_settled(corner, code, second, f"preset_trial2_b{code:02d}")
    held = dict(second)
    if second_frequency != first_frequency:
        share = (run["frequency"] - second_frequency) / (second_frequency - first_frequency)
        for node in HELD_RETURNS:
            held[node] += share * (second[node] - first[node])
    run["preset"] = held
    return run


def presets_between(settled):
    """Held nodes for every band, interpolated in band code between the settled bands' presets."""
    codes = sorted(settled)
    return {code: {node: float(np.interp(code, codes, [settled[known]["preset"][node] for known in codes]))
                   for node in HELD_NODES}
            for code in range(32)}


def core_frequency(corner, code, vctrl, filt):
    name = f"core_b{code:02d}_v{int(round(vctrl * 1000)):03d}"
    spice.run(corner, name, core_deck(corner, code, vctrl, "6n", STEP, filt))
    return tank_frequency(corner, name, 2e-9)[0]


def search_band(corner, filt, vctrl=VCTRL_MID):
    """The band the logic's search would choose, at vctrl held at mid-supply; filt is one preset for
    every band, or a function of the band that returns its preset."""
    measured = {}

    def frequency(code):
        if code not in measured:
            measured[code] = core_frequency(corner, code, vctrl, filt(code) if callable(filt) else filt)
        return measured[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        # more capacitance lowers the frequency: keep the bit while still above target
        if frequency(code | bit) > TARGET_HZ:
            code |= bit
    candidates = [c for c in (code, code + 1) if c < 32]
    best = min(candidates, key=lambda c: abs(frequency(c) - TARGET_HZ))
    return best, measured


def lock_voltage(corner, code, filt):
    low, high = 0.45, 0.75
    f_low = core_frequency(corner, code, low, filt)
    f_high = core_frequency(corner, code, high, filt)
    gain = (f_high - f_low) / (high - low)
    if gain <= 0:
        raise spice.SimulationError(f"band {code}: the oscillator gain is not positive ({gain:.3g} Hz/V)")
    estimate = low + (TARGET_HZ - f_low) / gain
    if not 0.3 <= estimate <= 0.9:
        raise spice.SimulationError(f"band {code}: lock voltage {estimate:.3f} V is outside 0.3 to 0.9 V")
    return estimate, gain


def transient(step, stop, probes):
    # stop rounded up to whole ps, so a window that ends at stop is always inside the run
    return f""".control
set num_threads=1
set wr_singlescale
set numdgt=12
{spice.save(*probes)}
tran {step} {math.ceil(stop * 1e12)}p
wrdata pll.txt {' '.join(probes)}
.endc
"""


def pll_deck(corner, code, vlock, filt, stop, reference_delay, pump, probes, step=STEP, held=False):
    """The whole PLL on transistors, precharged to vlock (or held there by a source), outputs loaded.

    The reference source stays low until reference_delay, and div16 and the
    detector are held in reset until PLL_RELEASE, so the detector sees no edge
    before both run.
    """
    vdd = corner.vdd
    period = 1 / REFERENCE_HZ
    edge = 100e-12
    enable = f"vcpen cp_en 0 {vdd if pump else 0}"
    # serializer pins; cmldrv carries the 200 um route itself
    loads = "\n".join(f"xpin{pin} {pin} 0 cparasitic c=40f" for pin in ("iop", "ion", "qop", "qon"))
    counts = " ".join(f"count{bit}" for bit in range(11, -1, -1)) + "\n+ " + " ".join(
        f"countb{bit}" for bit in range(11, -1, -1))
    count_loads = "\n".join(f"xlc{bit} count{bit} 0 cparasitic c=5f\nxlcb{bit} countb{bit} 0 cparasitic c=5f"
                             for bit in range(12))
    if held:
        control = f"vhold vctrl 0 {vlock:.6f}"
        precharge = ""
    else:
        control = ""
        precharge = f"v(vctrl)={vlock:.6f} v(xpll.xlf.mid)={vlock:.6f} "
    return f"""
.options method=trap klu rshunt=1e10
vdd vdd 0 {vdd}
vsource source 0 pulse(0 {vdd} {reference_delay:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rsource source ref_in 50
vrefen ref_en 0 {vdd}
vpd pd 0 0
vvcoen vco_en 0 {vdd}
vdiven div_en 0 {vdd}
{enable}
vpreset cp_preset 0 0
vfast aac_fast 0 0
{control}
* reset through the operating point, where the tspc stages have no state, and the start-up.
* The counter's toggle and latch hold state too, and without a 10 Gohm shunt on every node
* (under 0.13 nA anywhere) the operating point fails in some decks whichever state they start in.
vrstn fb_rstn 0 pwl(0 0 {PLL_RELEASE:.3e} 0 {PLL_RELEASE + 50e-12:.3e} {vdd})
vmark cnt_mark 0 0
vclr cnt_clr 0 pwl(0 {vdd} {PLL_RELEASE:.3e} {vdd} {PLL_RELEASE + 50e-12:.3e} 0)
{band_sources(code, vdd)}
xpll vdd 0 ref_in ref_en pd vco_en div_en cp_en cp_preset aac_fast band4 band3 band2 band1 band0
+ fb_rstn cnt_mark cnt_clr clk {counts} vctrl vwin iop ion qop qon overquadclock
{loads}
xlvwin vwin 0 cparasitic c=5f
xlclk clk 0 cparasitic c=20f
{count_loads}
{tank_kick('xpll.')}
.ic {precharge}{preset(filt, 'xpll.')}
{transient(step, stop, probes)}"""


# amplitude-loop nodes whose operating-point value is far from where they settle
SETTLED_NODES = ("xaac.filt", "xaac.ref", "xaac.refgate", "xaac.rect", "xaac.mid", "vtail")
# The oscillator's own slow nodes: the varactor gates on the bias taps and the band switches' nodes,
# each behind tens of kohm. The tank's common mode rises some 50 mV as the kick starts the
# oscillation, and the coupling capacitors carry that step onto them, so they start up to 65 mV off
# and relax over about 100 ns, moving the frequency by some 5 MHz at tt. Each is preset by the step
# it takes at the kick below where it heads at the end of the band's settling run. The taps touch
# only the kit's resistors, where a .ic finds no diagonal element under KLU, so a deck that presets
# them carries the whole-PLL decks' 10 Gohm shunt on every node.
KICKED_NODES = ("xvco.vmid", "xvco.vlow", *(f"xvco.gate{segment}{side}" for segment in "ml" for side in "pn"),
                *(f"xvco.xbank.s{side}{bit}" for bit in range(5) for side in "pn"))
# Each varactor gate settles on its tap through 5 kohm within about a ns, and its averages carry the
# tank's whole swing, so it takes its tap's preset and its own settled offset from the tap.
GATE_TAPS = {f"xvco.gate{segment}{side}": f"xvco.v{tap}" for segment, tap in (("m", "mid"), ("l", "low"))
             for side in "pn"}
KICK_WINDOW = (1.5e-9, 3.5e-9)
# the oscillation has grown by about then
KICK_AT = 1e-9
SLOW_NODE = 5e-9
TREND_NOISE = 0.5e-3
TREND_WINDOW = 2e-9
TREND_SPACING = 10e-9
# A deck that starts with en high skips the hold delay, whose switch would then share filt's charge
# with a rectifier that has no oscillation yet, so late starts at 0 as it does when en rises.
HOLD_DELAY = {"xaac.late": 0.0}
BAND_SETTLE = 40e-9
# the search's decks start from this band, settled from HELD_START
SEARCH_BAND = 16
SEARCH_SETTLE = 80e-9
# band 16 and band 15 between them settle every band switch once on and once off
SEARCH_BANDS = (SEARCH_BAND, SEARCH_BAND - 1)


def relaxation(first, second, third):
    """Where a node relaxing exponentially heads, and its time constant, from three averages
    TREND_SPACING apart; the last average and None when they do not shrink steadily."""
    early, late = second - first, third - second
    if abs(early) < TREND_NOISE or not 0 < late / early < 0.9:
        return third, None
    return third - late * late / (late - early), -TREND_SPACING / math.log(late / early)


def kicked_preset(start, kicked, trend):
    """A preset that the kick's step carries to where the node heads: start, the node at the start of
    the settling run, kicked, its average over KICK_WINDOW, and trend, three late averages.

    A node that relaxes within a few ns needs no more than the step. A slow one has relaxed a part
    of the way back by KICK_WINDOW, and from a preset it relaxes the other way before the step,
    so the step is scaled up for both.
    """
    heading, tau = relaxation(*trend)
    if tau is None or tau < SLOW_NODE:
        return heading - (kicked - start)
    step = (kicked - heading) * math.exp((sum(KICK_WINDOW) / 2 - KICK_AT) / tau) - (start - heading)
    return heading - step * math.exp(KICK_AT / tau)


def settle_band(corner, code, vctrl, held, duration=BAND_SETTLE):
    """Amplitude-loop nodes of the chosen band, from a short core deck started at the held nodes,
    and the oscillator's slow nodes, preset for the kick.

    The held nodes alone leave the replica's gate and the rectifier at
    their operating-point values, and the whole PLL's frequency then drifts by tens of MHz over
    the first 10 ns.
    """
    held = {node: value for node, value in held.items() if node not in KICKED_NODES and node not in HOLD_DELAY}
    at = f"{(duration - 1e-9) * 1e12:.0f}p"
    names = [f"node{index}" for index in range(len(SETTLED_NODES))]
    lines = [f"meas tran {name} find v({node}) at={at}" for name, node in zip(names, SETTLED_NODES)]
    ends = [duration - number * TREND_SPACING for number in (2, 1, 0)]
    kicked = {}
    for index, node in enumerate(KICKED_NODES):
        kicked[node] = [f"kick{index}_{part}" for part in ("start", "kicked", "trend0", "trend1", "trend2")]
        lines.append(f"meas tran {kicked[node][0]} find v({node}) at=0")
        lines.append(f"meas tran {kicked[node][1]} avg v({node}) from={KICK_WINDOW[0]:.4e} to={KICK_WINDOW[1]:.4e}")
        lines += [f"meas tran {name} avg v({node}) from={end - TREND_WINDOW:.4e} to={end:.4e}"
                  for name, end in zip(kicked[node][2:], ends)]
    results = names + [name for parts in kicked.values() for name in parts]
    body = core_deck(corner, code, vctrl, f"{duration * 1e12:.0f}p", "6p", held, divider=DIVIDER_INPUTS,
                     save=[f"v({node})" for node in SETTLED_NODES + KICKED_NODES],
                     control="\n".join(lines) + f"\nprint {' '.join(results)}", fast=True)
    found = spice.run(corner, f"band_nodes_b{code:02d}", body, results)
    nodes = {node: found[name] for name, node in zip(names, SETTLED_NODES)}
    for node, parts in kicked.items():
        nodes[node] = kicked_preset(found[parts[0]], found[parts[1]], [found[name] for name in parts[2:]])
    for gate, tap in GATE_TAPS.items():
        nodes[gate] = nodes[tap] + found[kicked[gate][-1]] - found[kicked[tap][-1]]
    nodes.update(HOLD_DELAY)
    return nodes


def search_preset(settled, code):
    """Presets for a search deck of any band, from the settled runs of SEARCH_BANDS: the amplitude
    loop and the varactor taps from SEARCH_BAND, each band switch's nodes from a run in which that
    switch was in the same state.

    The search reads its frequencies 2 ns after the kick, so without the oscillator's kicked nodes
    it would run up to some 30 MHz away from the settled whole PLL at slow and pick another band.
    """
    nodes = dict(settled[SEARCH_BAND])
    for bit in range(5):
        source = next(band for band in SEARCH_BANDS if band >> bit & 1 == code >> bit & 1)
        for side in "pn":
            node = f"xvco.xbank.s{side}{bit}"
            nodes[node] = settled[source][node]
    return nodes


def frequency_run(corner, code, vctrl, filt, name, step_to=None):
    """The whole PLL with vctrl held by a source: its frequency, first edges after release and,
    with step_to, its frequency once vctrl has stepped there.

    The pump is off. With the detector running, a disabled pump still moves a
    floating vctrl by tens of mV at each feedback edge, so vctrl is held.
    """
    probes = ["v(xpll.tankp,xpll.tankn)", "v(xpll.ref)", "v(xpll.fb)"]
    stop = FIRST_RUN if step_to is None else GAIN_RUN
    body = pll_deck(corner, code, vctrl, filt, stop, ALIGN_DELAY, False, probes, held=True)
    if step_to is not None:
        body = body.replace(f"vhold vctrl 0 {vctrl:.6f}", f"vhold vctrl 0 pwl(0 {vctrl:.6f} {GAIN_STEP_AT:.4e} "
                            f"{vctrl:.6f} {GAIN_STEP_AT + 50e-12:.4e} {step_to:.6f})")
    spice.run(corner, name, body)
    table = waveform.read_table(os.path.join(corner.folder, "pll.txt"), ["tank", "ref", "fb"])
    os.replace(os.path.join(corner.folder, "pll.txt"), os.path.join(corner.folder, name + ".txt"))
    rising = edges.crossings(table["time"], table["tank"], 0.0, "rise")
    held_until = stop if step_to is None else GAIN_STEP_AT
    found = {"vctrl": vctrl, "step_to": step_to,
             "frequency": edges.frequency(rising[(rising > FREQUENCY_FROM) & (rising < held_until)])}
    reference = edges.crossings(table["time"], table["ref"], corner.vdd / 2, "rise")
    if len(reference) < 1:
        raise spice.SimulationError(f"{name}: no reference edge")
    found["reference"] = reference[0]
    if step_to is not None:
        feedback = edges.crossings(table["time"], table["fb"], corner.vdd / 2, "rise")
        feedback = feedback[(feedback > PLL_RELEASE) & (feedback < GAIN_STEP_AT)]
        if len(feedback) < 1:
            raise spice.SimulationError(f"{name}: no feedback edge between release and the vctrl step")
        found["feedback"] = feedback[0]
        found["before"] = edges.frequency(rising[(rising > GAIN_STEP_AT - GAIN_WINDOW) & (rising < GAIN_STEP_AT)])
        found["after"] = edges.frequency(rising[rising > GAIN_STEP_AT + 0.3e-9])
    return found


def lock_law(run):
    """Lock voltage, local gain and the first feedback edge there, from a gain run."""
    span = run["step_to"] - run["vctrl"]
    if span == 0:
        raise ValueError("a vctrl step of zero gives no gain")
    gain = (run["after"] - run["before"]) / span
    if not gain > 0:
        raise ValueError(f"the whole PLL's oscillator gain is not positive ({gain:.3g} Hz/V)")
    vlock = run["vctrl"] + (TARGET_HZ - run["frequency"]) / gain
    # every VCO edge since the start moves in proportion to the period
    feedback = run["feedback"] * run["frequency"] / TARGET_HZ
    return vlock, gain, feedback


def next_vctrl(run, gain=GAIN_GUESS):
    return min(max(run["vctrl"] + (TARGET_HZ - run["frequency"]) / gain, VCTRL_RANGE[0]), VCTRL_RANGE[1])


def gain_step(vctrl):
    # up by GAIN_SPAN, or down where that leaves the range
    return vctrl + GAIN_SPAN if vctrl + GAIN_SPAN <= VCTRL_RANGE[1] else vctrl - GAIN_SPAN


def place_step(aligned):
    # the first reference edge 100 ps ahead of the first feedback edge after release
    first = aligned["feedback"]
    aligned["reference_delay"] = aligned["delay"] + (first - PHASE_STEP - aligned["reference"])
    aligned["phase_step_at"] = first
    if aligned["reference_delay"] <= 0:
        raise spice.SimulationError("the first feedback edge comes too early to place the phase step")
    return aligned


def start(corner):
    """Band, lock voltage, local gain and edge timing for a 250 MHz reference at this corner, on the whole PLL."""
    mid = corner.vdd / 2
    begin = dict(HELD_START, **{node: HELD_START["xaac.filt"] for node in ("xaac.rect", "xaac.mid")})
    settled = {band: settle_band(corner, band, mid, begin, SEARCH_SETTLE) for band in SEARCH_BANDS}
    searched_at = {node: settled[SEARCH_BAND][node] for node in SETTLED_NODES}
    code, searched = search_band(corner, lambda band: search_preset(settled, band), mid)

    # the band settles at the first run's vctrl, near the lock voltage, then a first run from there
    # and gain runs about the lock voltage
    vctrl = min(max(mid + (TARGET_HZ - searched[code]) / GAIN_GUESS, VCTRL_RANGE[0]), VCTRL_RANGE[1])
    nodes = settle_band(corner, code, vctrl, searched_at, SEARCH_SETTLE)
    runs = [frequency_run(corner, code, vctrl, nodes, "frequency_1")]
    vctrl = next_vctrl(runs[0])
    runs.append(frequency_run(corner, code, vctrl, nodes, "frequency_2", gain_step(vctrl)))
    vlock, gain, feedback = lock_law(runs[-1])
    if abs(vlock - runs[-1]["vctrl"]) > GAIN_SPAN and len(runs) < WHOLE_PLL_RUNS:
        vctrl = min(max(vlock, VCTRL_RANGE[0]), VCTRL_RANGE[1])
        runs.append(frequency_run(corner, code, vctrl, nodes, "frequency_3", gain_step(vctrl)))
        vlock, gain, feedback = lock_law(runs[-1])
    if not VCTRL_RANGE[0] <= vlock <= VCTRL_RANGE[1]:
        raise spice.SimulationError(f"band {code}: whole-PLL lock voltage {vlock:.3f} V is outside 0.3 to 0.9 V")

    state = place_step({"feedback": feedback, "reference": runs[-1]["reference"], "delay": ALIGN_DELAY})
    state.update(code=code, vlock=vlock, gain=gain, frequency=TARGET_HZ, runs=runs, filt=nodes,
                 searched=searched, mid_frequency=searched[code], vdd=corner.vdd)
    return state


def describe(state):
    runs = []
    for run in state["runs"]:
        text = f"{run['frequency'] / 1e9:.5f} GHz at {run['vctrl']:.4f} V"
        if run["step_to"] is not None:
            text += (f" ({run['before'] / 1e9:.5f} just before and {run['after'] / 1e9:.5f} after a step "
                     f"to {run['step_to']:.4f} V)")
        runs.append(text)
    return (f"band {state['code']} ({state['mid_frequency'] / 1e9:.5f} GHz at vdd/2 = {state['vdd'] / 2:.3f} V "
            f"in the short decks), whole PLL {', '.join(runs)}, lock voltage {state['vlock']:.4f} V, "
            f"local gain {state['gain'] / 1e6:.1f} MHz/V, amplitude-loop nodes "
            + ", ".join(f"{node} {value:.4f} V" for node, value in state["filt"].items()))


def fitted_models(state):
    """The whole PLL's frequency law in the chosen band near the lock voltage."""
    if not (state["gain"] > 0 and math.isfinite(state["frequency"]) and 0.3 <= state["vlock"] <= 0.9):
        raise spice.SimulationError("no whole-PLL frequency law to fit the phase-domain oscillator to")
    return {"fzero": state["frequency"], "vzero": state["vlock"], "kvco": state["gain"]}


def phase_domain_deck(corner, state, stop, reference_delay, pump, probes, step="10p"):
    """Reference buffer, detector, pump and filter on transistors, fed by the oscillator and
    dividers in the phase domain, whose feedback leaves through div16's last stage on transistors."""
    vdd = corner.vdd
    period = 1 / REFERENCE_HZ
    edge = 100e-12
    law = fitted_models(state)
    return f"""
.include {os.path.join(spice.ROOT, 'behavioural', 'feedback.spice')}
.options method=trap
vdd vdd 0 {vdd}
vsource source 0 pulse(0 {vdd} {reference_delay:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rsource source ref_in 50
vrefen ref_en 0 {vdd}
vcpen cp_en 0 {vdd if pump else 0}
vpreset cp_preset 0 0
vrstn fb_rstn 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 50e-12:.3e} {vdd})
xrefbuf vdd 0 ref_in ref_en ref clk refbuf
xpfd vdd 0 ref fb fb_rstn up upb dn dnb pfd
xcp vdd 0 cp_en cp_preset up upb dn dnb vctrl cp
xlf vdd 0 vctrl lf
xvwin vdd 0 vdd vctrl vwin vwin
xlvwin vwin 0 cparasitic c=5f
xfeedback vdd 0 vctrl fb_rstn fb phase_feedback fzero={law['fzero']:.9e} vzero={law['vzero']:.6f}
+ kvco={law['kvco']:.6e} fnominal={TARGET_HZ:.9e} release={RELEASE + 25e-12:.4e}
xwvctrl vctrl 0 cparasitic c=20f
xwref ref 0 cparasitic c=10f
xwfb fb 0 cparasitic c=10f
xwup up 0 cparasitic c=5f
xwupb upb 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f
xlclk clk 0 cparasitic c=20f
.ic v(vctrl)={state['vlock']:.5f} v(xlf.mid)={state['vlock']:.5f}
{transient(step, stop, probes)}"""
