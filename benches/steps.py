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
# 2 MHz off drifts the phase by 1 ps a reference cycle, about a fifth of the loop's correction of a 100 ps step at tt
LOCK_OFFSET_HZ = 2e6
WHOLE_PLL_RUNS = 3
RELEASE = 1e-9


def band_sources(code, vdd):
    return "\n".join(f"vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))


# amplitude-loop nodes that hold their state, preset so the loop starts near where it settles,
# each held node with the node its capacitor returns to (None for ground)
HELD_RETURNS = {"xaac.filt": "xaac.ref"}
HELD_NODES = tuple(dict.fromkeys([*HELD_RETURNS, *(node for node in HELD_RETURNS.values() if node)]))
# a start near every corner's settled values, so the first settling run skips the loop's slewing
HELD_START = {"xaac.filt": 0.503, "xaac.ref": 0.5}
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


def core_deck(corner, code, vctrl, stop, step, filt=None, netlist="", control="", divider=DIVIDER, transient=True):
    """Bias, amplitude loop, oscillator and quadrature divider, loaded as in the IP.

    vctrl is a voltage or the line of a source that drives node vctrl. Without
    transient, control runs the analysis itself.
    """
    vdd = corner.vdd
    control_source = vctrl if isinstance(vctrl, str) else f"vvctrl vctrl 0 {vctrl}"
    initial = f".ic {preset(filt)}" if filt else ""
    return f"""
.options method=trap klu
vdd vdd 0 {vdd}
vpd pd 0 0
ven en 0 {vdd}
{control_source}
{band_sources(code, vdd)}
xptat vdd 0 pd ib_vco ib_aac ib_cml0 ib_cml1 ib_cml2 ptat
xaac vdd 0 ib_aac ib_vco en tankp tankn vtail aac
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


def held_measures(names, start, end):
    return "\n".join(f"meas tran {name} avg v({node}) from={start:.4e} to={end:.4e}"
                     for name, node in zip(names, HELD_NODES))


def settle_amplitude(corner, code=16, held=None, stop=300e-9):
    """Let the amplitude loop settle and return its held nodes, vtail and the tank frequency at the end.

    div2q's edges hold the time step near 2 ps, so this run carries its clock
    inputs as capacitance; only the held voltages are kept, and the short
    decks that follow have div2q itself.
    """
    name = f"settle_b{code:02d}"
    held = HELD_START if held is None else held
    end = stop - 1e-9
    names = [f"held{index}" for index in range(len(HELD_NODES))]
    body = core_deck(corner, code, VCTRL_MID, f"{stop:.4e}", "6p", held, divider=DIVIDER_INPUTS,
                     control=f"""
{held_measures(names, end - 2e-9, end)}
meas tran vtail find v(vtail) at={end:.4e}
let tank = v(tankp) - v(tankn)
meas tran early max tank from={end - 50e-9:.4e} to={end - 40e-9:.4e}
meas tran late max tank from={end - 10e-9:.4e} to={end:.4e}
print {' '.join(names)} vtail early late""")
    found = spice.run(corner, name, body, names + ["vtail", "early", "late"])
    if abs(found["late"] - found["early"]) > 0.005 * found["late"]:
        raise spice.SimulationError(f"band {code}: amplitude still moving at {stop * 1e9:.0f} ns: "
                                    f"{found['early']:.4f} then {found['late']:.4f} V")
    found["held"] = {node: found[name] for name, node in zip(names, HELD_NODES)}
    found["frequency"] = tank_frequency(corner, name, end - 10e-9)[0]
    return found


def short_settled(corner, code, held, name):
    """Frequency and held nodes of a 6 ns deck like the settling run, started from held."""
    names = [f"held{index}" for index in range(len(HELD_NODES))]
    body = core_deck(corner, code, VCTRL_MID, "6n", "6p", held, divider=DIVIDER_INPUTS,
                     control=f"{held_measures(names, 4e-9, 6e-9)}\nprint {' '.join(names)}")
    found = spice.run(corner, name, body, names)
    return tank_frequency(corner, name, 2e-9)[0], {node: found[name] for name, node in zip(names, HELD_NODES)}


def across(held, node):
    back = HELD_RETURNS[node]
    return held[node] - (held[back] if back else 0.0)


# bands whose amplitude loop is settled in full; the others take held nodes interpolated in band code
SETTLED_BANDS = (31, 0)


def band_presets(corner):
    """Held nodes for every band, and the settled runs they come from.

    Each settling run starts from HELD_START. A short deck started from the settled
    voltages ends with less across each held capacitor, because the node it
    returns to moves as the oscillation builds and the held node's own
    parasitics take part of that step. So each held node is preset higher by
    what a first short deck loses, and a secant step on the frequency of a
    second one trims it.
    """
    settled = {}
    for code in SETTLED_BANDS:
        run = settled[code] = settle_amplitude(corner, code, HELD_START, 200e-9)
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
    codes = sorted(settled)
    presets = {}
    for code in range(32):
        presets[code] = {node: float(np.interp(code, codes, [settled[known]["preset"][node] for known in codes]))
                         for node in HELD_NODES}
    return presets, settled


def core_frequency(corner, code, vctrl, filt):
    name = f"core_b{code:02d}_v{int(round(vctrl * 1000)):03d}"
    spice.run(corner, name, core_deck(corner, code, vctrl, "6n", STEP, filt))
    return tank_frequency(corner, name, 2e-9)[0]


def search_band(corner, filt):
    """The band the logic's search would choose, at vctrl held at mid-supply."""
    measured = {}

    def frequency(code):
        if code not in measured:
            measured[code] = core_frequency(corner, code, VCTRL_MID, filt)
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
tran {step} {math.ceil(stop * 1e12)}p
wrdata pll.txt {' '.join(probes)}
.endc
"""


def pll_deck(corner, code, vlock, filt, stop, reference_delay, pump, probes, step=STEP):
    """The whole PLL on transistors, precharged to vlock, outputs loaded.

    The reference source stays low until reference_delay, and div16 is held in
    reset until RELEASE, so the detector sees no edge before both run.
    """
    vdd = corner.vdd
    period = 1 / REFERENCE_HZ
    edge = 100e-12
    enable = f"vcpen cp_en 0 {vdd if pump else 0}"
    # serializer pins; cmldrv carries the 200 um route itself
    loads = "\n".join(f"xpin{pin} {pin} 0 cparasitic c=40f" for pin in ("iop", "ion", "qop", "qon"))
    counts = " ".join(f"count{bit}" for bit in range(11, -1, -1))
    count_loads = "\n".join(f"xlc{bit} count{bit} 0 cparasitic c=5f" for bit in range(12))
    return f"""
.options method=trap klu
vdd vdd 0 {vdd}
vsource source 0 pulse(0 {vdd} {reference_delay:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rsource source ref_in 50
vrefen ref_en 0 {vdd}
vpd pd 0 0
vvcoen vco_en 0 {vdd}
vdiven div_en 0 {vdd}
{enable}
vpreset cp_preset 0 0
* reset through the operating point, where the tspc stages have no state
vrstn fb_rstn 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 50e-12:.3e} {vdd})
vgate cnt_gate 0 0
vclr cnt_clr 0 0
{band_sources(code, vdd)}
xpll vdd 0 ref_in ref_en pd vco_en div_en cp_en cp_preset band4 band3 band2 band1 band0
+ fb_rstn cnt_gate cnt_clr clk {counts} vctrl iop ion qop qon overquadclock
{loads}
xlclk clk 0 cparasitic c=20f
{count_loads}
{tank_kick('xpll.')}
.ic v(vctrl)={vlock:.5f} v(xpll.xlf.mid)={vlock:.5f} {preset(filt, 'xpll.')}
{transient(step, stop, probes)}"""


def align(corner, code, vlock, filt, name):
    """Runs the whole PLL with the pump off and finds its frequency and feedback edges."""
    probes = ["v(xpll.tankp,xpll.tankn)", "v(xpll.ref)", "v(xpll.fb)"]
    delay = 0.5e-9
    spice.run(corner, name, pll_deck(corner, code, vlock, filt, 20e-9, delay, False, probes))
    table = waveform.read_table(os.path.join(corner.folder, "pll.txt"), ["tank", "ref", "fb"])
    os.replace(os.path.join(corner.folder, "pll.txt"), os.path.join(corner.folder, name + ".txt"))
    rising = edges.crossings(table["time"], table["tank"], 0.0, "rise")
    frequency = edges.frequency(rising[rising > 3e-9])
    feedback = edges.crossings(table["time"], table["fb"], corner.vdd / 2, "rise")
    reference = edges.crossings(table["time"], table["ref"], corner.vdd / 2, "rise")
    if len(feedback) < 3 or len(reference) < 1:
        raise spice.SimulationError("the dividers or the reference buffer gave too few edges in 20 ns")
    return place_step({"vlock": vlock, "frequency": frequency, "feedback": feedback,
                       "reference": reference[0], "delay": delay})


def place_step(aligned):
    # the first reference edge 100 ps ahead of the first feedback edge after release
    first = aligned["feedback"][0]
    aligned["reference_delay"] = aligned["delay"] + (first - 100e-12 - aligned["reference"])
    aligned["phase_step_at"] = first
    if aligned["reference_delay"] <= 0:
        raise spice.SimulationError("the first feedback edge comes too early to place the phase step")
    return aligned


def start(corner):
    """Band, lock voltage and edge timing for a 250 MHz reference at this corner."""
    settled = settle_amplitude(corner)
    code, searched = search_band(corner, settled["held"])
    vlock, gain = lock_voltage(corner, code, settled["held"])

    # The whole PLL runs some MHz off the short decks, so its lock voltage is
    # found on the whole PLL itself: a step by the short decks' gain, then
    # secant steps on the whole PLL's own gain.
    runs = [align(corner, code, vlock, settled["held"], "align_short_decks")]
    while abs(runs[-1]["frequency"] - TARGET_HZ) > LOCK_OFFSET_HZ:
        if len(runs) == WHOLE_PLL_RUNS:
            raise spice.SimulationError(f"the whole PLL runs at {runs[-1]['frequency'] / 1e9:.5f} GHz at "
                                        f"{runs[-1]['vlock']:.4f} V after {len(runs)} runs")
        if len(runs) > 1:
            gain = whole_pll_gain(runs)
        vlock = runs[-1]["vlock"] + (TARGET_HZ - runs[-1]["frequency"]) / gain
        if not 0.3 <= vlock <= 0.9:
            raise spice.SimulationError(f"band {code}: whole-PLL lock voltage {vlock:.3f} V is outside 0.3 to 0.9 V")
        runs.append(align(corner, code, vlock, settled["held"], f"align_{len(runs)}"))
    gain_from = "short decks"
    if len(runs) > 1:
        gain, gain_from = whole_pll_gain(runs), "whole PLL"
    aligned = runs[-1]
    aligned.update(code=code, gain=gain, gain_from=gain_from, filt=settled["held"], searched=searched,
                   short_deck_vlock=runs[0]["vlock"], short_deck_frequency=runs[0]["frequency"])
    return aligned


def whole_pll_gain(runs):
    gain = (runs[-1]["frequency"] - runs[-2]["frequency"]) / (runs[-1]["vlock"] - runs[-2]["vlock"])
    if gain <= 0:
        raise spice.SimulationError(f"the whole PLL's oscillator gain is not positive ({gain:.3g} Hz/V)")
    return gain


def describe(state):
    return (f"band {state['code']}, gain {state['gain'] / 1e6:.1f} MHz/V from the {state['gain_from']}, "
            f"whole PLL at {state['short_deck_frequency'] / 1e9:.5f} GHz at the short decks' lock voltage "
            f"{state['short_deck_vlock']:.4f} V, lock voltage {state['vlock']:.4f} V, "
            f"frequency there in the whole PLL {state['frequency'] / 1e9:.5f} GHz, "
            "held amplitude nodes " + ", ".join(f"{node} {value:.4f} V" for node, value in state["filt"].items()))


def fitted_models(corner, state):
    """Behavioural oscillator fitted to the whole PLL's lock voltage and gain at this corner, with the
    band step of the short decks, and the divider models."""
    searched = state["searched"]
    codes = sorted(searched)
    step = (searched[codes[0]] - searched[codes[-1]]) / (codes[-1] - codes[0])
    at_mid = TARGET_HZ + state["gain"] * (VCTRL_MID - state["vlock"])
    with open(spice.model_file("vco")) as handle:
        text = handle.read()
    law = f"+ ftop={at_mid + state['code'] * step:.6e} fstep={step:.6e} kvco={state['gain']:.6e}"
    fitted = re.sub(r"^\+ ftop=\S+ fstep=\S+ kvco=\S+", law, text, count=1, flags=re.MULTILINE)
    if fitted == text:
        raise spice.SimulationError("the behavioural oscillator has no frequency law to fit")
    path = os.path.join(corner.folder, "vco_fitted.spice")
    with open(path, "w") as handle:
        handle.write(fitted)
    return {"vco": path, "div2q": spice.model_file("div2q"), "div16": spice.model_file("div16")}


def path_deck(corner, code, vlock, stop, reference_delay, pump, probes):
    """The loop's own path: reference buffer, detector, pump and filter on transistors,
    with the behavioural oscillator and dividers."""
    vdd = corner.vdd
    period = 1 / REFERENCE_HZ
    edge = 100e-12
    return f"""
.options method=trap
vdd vdd 0 {vdd}
vsource source 0 pulse(0 {vdd} {reference_delay:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rsource source ref_in 50
vrefen ref_en 0 {vdd}
ven en 0 {vdd}
vcpen cp_en 0 {vdd if pump else 0}
vpreset cp_preset 0 0
{band_sources(code, vdd)}
xrefbuf vdd 0 ref_in ref_en ref clk refbuf
xpfd vdd 0 ref fb fb_rstn up upb dn dnb pfd
xcp vdd 0 cp_en cp_preset up upb dn dnb vctrl cp
xlf vdd 0 vctrl lf
xvco vdd 0 vtail vctrl band4 band3 band2 band1 band0 en tankp tankn vco
xdiv2q vdd 0 ib en tankp tankn i ib_ q qb ck0 ck90 ck180 ck270 div2q
vrstn fb_rstn 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 50e-12:.3e} {vdd})
xdiv16 vdd 0 ck0 fb_rstn fb div16
xwvctrl vctrl 0 cparasitic c=20f
xwref ref 0 cparasitic c=10f
xwfb fb 0 cparasitic c=10f
xwup up 0 cparasitic c=5f
xwupb upb 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f
xlclk clk 0 cparasitic c=20f
.ic v(vctrl)={vlock:.5f} v(xlf.mid)={vlock:.5f}
{transient(STEP, stop, probes)}"""
