"""Closed loop at one corner: ten reference cycles of the whole PLL on transistors, and a
400 ns settling run with the oscillator and dividers in the phase domain, both from the
lock state found on the whole PLL, and the loop model against the ten cycles."""

import os
import shutil
import sys

import numpy as np

from benches import blocks, pool, slow_tuning, spice, steps
from measure import edges, waveform

SETTLING = 400e-9
TAIL = 2e-9
TRANSISTOR_CYCLES = 10
ALIGN_RUN = 10e-9
PRESET_TOLERANCE = 5e-3
ZERO_CHARGE_AGREEMENT = 2e-12
FEEDBACK_SLIP = 20e-12
FIRST_EDGE_SPAN = 1e-9
# span of the model's tuning table about the lock voltage, wider than the step moves vctrl
TUNING_SPAN = 0.2

# the stand-in's feedback path, and div16 on transistors clocked as by div2q, for the pump's pulsed deck
STAND_IN_FEEDBACK = """.include {path}
vfbrstn fbrstn 0 pwl(0 0 0.3n 0 0.35n {{vdd}})
xfeedback vdd 0 vctrl fbrstn fb phase_feedback fzero={fzero:.9e} vzero={vzero:.6f} kvco={kvco:.6e}
+ fnominal={fnominal:.9e} release=0.325n"""
DIVIDER_FEEDBACK = """vck0 ck0 0 pulse(0 {vdd} 0.2n 20p 20p 105p 250p)
vfbrstn fbrstn 0 pwl(0 0 0.3n 0 0.35n {vdd})
xdiv16 vdd 0 ck0 fbrstn fb div16
xwck0 ck0 0 cparasitic c=4f"""


def preset_offset(time, vctrl, reference_edges, preset):
    """vctrl at the first reference edge, less the voltage it was precharged to."""
    time, vctrl = edges.check_waveform(time, vctrl)
    if len(reference_edges) < 1:
        raise ValueError("no reference edge")
    first = reference_edges[0]
    if not time[0] <= first <= time[-1]:
        raise ValueError("the first reference edge is outside the waveform")
    return float(np.interp(first, time, vctrl)) - preset


def step_agreement(model_errors, transistor_errors, step):
    """Largest difference, cycle by cycle, between two phase-error responses, in % of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.shape != transistor_errors.shape or len(model_errors) < 2:
        raise ValueError("the two responses must be one-dimensional, equal in length and at least two cycles")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise ValueError("a phase error is not finite")
    if not step > 0:
        raise ValueError("the step must be positive")
    return float(100 * np.max(np.abs(model_errors - transistor_errors)) / step)


def loop_errors(corner, table, start):
    time = table["time"]
    reference = edges.crossings(time, table["ref"], corner.vdd / 2, "rise")
    feedback = edges.crossings(time, table["fb"], corner.vdd / 2, "rise")
    # a reference edge near the end may have its feedback edge past the end of the run
    reference = reference[(reference > start) & (reference < time[-1] - 0.4e-9)]
    return reference, feedback, edges.phase_errors(reference, feedback)


def first_feedback_slip(table, state, vdd):
    """Time from the predicted to the simulated first feedback edge after release."""
    feedback = edges.crossings(table["time"], table["fb"], vdd / 2, "rise")
    feedback = feedback[feedback > steps.PLL_RELEASE]
    if len(feedback) < 1:
        raise spice.SimulationError("no feedback edge after release in the transistor run")
    return feedback[0] - state["phase_step_at"]


def early_slip(corner, state):
    """The first feedback edge's slip in the transistor run's deck, from a run of it that stops a ns
    past the predicted edge and sends no reference edge."""
    stop = state["phase_step_at"] + FIRST_EDGE_SPAN
    spice.run(corner, "first_feedback", steps.pll_deck(corner, state["code"], state["vlock"], state["filt"], stop,
                                                       1e-6, True, ["v(xpll.fb)"]))
    path = os.path.join(corner.folder, "pll.txt")
    table = waveform.read_table(path, ["fb"])
    os.replace(path, os.path.join(corner.folder, "first_feedback.txt"))
    return first_feedback_slip(table, state, corner.vdd)


def placed_run(state, run, early, vdd):
    """The table of run(state), with the reference placed ahead of the first feedback edge.

    div16's release can fall within ps of a div2q edge and then count one div2q period more or less
    than the gain run did. The run goes first with the reference where the gain run puts it. Only
    when its first feedback edge has slipped does early(state), a short run of the same deck with no
    reference edge, find the edge, and the run is repeated with the reference moved there.
    """
    table = run(state)
    if abs(first_feedback_slip(table, state, vdd)) <= FEEDBACK_SLIP:
        return table
    slip = early(state)
    if abs(slip) <= FEEDBACK_SLIP:
        return table
    print(f"loop: transistors, first feedback edge {slip * 1e12:+.1f} ps from the gain run's prediction, "
          f"reference moved", file=sys.stderr)
    state["reference_delay"] += slip
    state["phase_step_at"] += slip
    return run(state)


def transistor_run(corner, state):
    failures = []
    period = 1 / steps.REFERENCE_HZ
    probes = ["v(xpll.tankp,xpll.tankn)", "v(xpll.ref)", "v(xpll.fb)", "v(vctrl)"]

    def run(placed):
        stop = placed["phase_step_at"] + (TRANSISTOR_CYCLES - 1) * period + 0.5e-9
        spice.run(corner, "transistors", steps.pll_deck(corner, placed["code"], placed["vlock"], placed["filt"], stop,
                                                        placed["reference_delay"], True, probes))
        path = os.path.join(corner.folder, "transistors.txt")
        os.replace(os.path.join(corner.folder, "pll.txt"), path)
        return waveform.read_table(path, ["tank", "ref", "fb", "vctrl"])

    table = placed_run(state, run, lambda placed: early_slip(corner, placed), corner.vdd)
    slip = first_feedback_slip(table, state, corner.vdd)
    if abs(slip) > FEEDBACK_SLIP:
        failures.append(f"transistor run: first feedback edge still {slip * 1e12:+.1f} ps from its placement")
    time = table["time"]
    tank = edges.crossings(time, table["tank"], 0.0, "rise")
    reference, feedback, errors = loop_errors(corner, table, steps.PLL_RELEASE)
    if len(errors) != TRANSISTOR_CYCLES:
        raise spice.SimulationError(f"{len(errors)} reference cycles in the transistor run, not {TRANSISTOR_CYCLES}")
    offset = preset_offset(time, table["vctrl"], reference, state["vlock"])
    vctrl = np.interp(reference, time, table["vctrl"])
    np.savetxt(os.path.join(corner.folder, "transistor_errors.txt"),
               np.column_stack([np.arange(len(errors)), reference - state["phase_step_at"], errors, vctrl]),
               header="cycle time_after_step_s phase_error_s vctrl_v")

    feedback = feedback[feedback > reference[0] - period / 2]
    counts = [int(np.sum((tank > early) & (tank <= late))) for early, late in zip(feedback[:-1], feedback[1:])]
    print(f"loop: transistors, phase error {' '.join(f'{error * 1e12:.1f}' for error in errors)} ps, "
          f"VCO cycles a feedback period {counts}, vctrl {vctrl[0]:.4f} to {vctrl[-1]:.4f} V, "
          f"{offset * 1e3:+.2f} mV from the preset at the first reference edge", file=sys.stderr)
    if abs(offset) > PRESET_TOLERANCE:
        failures.append(f"transistor run: vctrl {offset * 1e3:+.2f} mV from the preset at the first reference edge")
    if any(count != steps.DIVIDE for count in counts):
        failures.append(f"transistor run: feedback periods of {counts} VCO cycles, not {steps.DIVIDE}")
    # feedback lags, so the pump must raise vctrl and the lag must shrink
    if not (errors[0] > 0 and vctrl[-1] > vctrl[0] and errors[-1] < errors[0]):
        failures.append("transistor run: the phase step was not corrected in the right sense")
    return errors, failures


def settling_run(corner, state):
    failures = []
    # first feedback edge of the phase-domain path, with no reference edge
    probes = ["v(ref)", "v(fb)", "v(vctrl)"]
    spice.run(corner, "settling_align", slow_tuning.stand_in(steps.phase_domain_deck(corner, state, ALIGN_RUN, 1e-6,
                                                                                      False, probes), state["slow"]))
    table = waveform.read_table(os.path.join(corner.folder, "pll.txt"), ["ref", "fb", "vctrl"])
    feedback = edges.crossings(table["time"], table["fb"], corner.vdd / 2, "rise")
    feedback = feedback[feedback > steps.RELEASE]
    if len(feedback) < 1:
        raise spice.SimulationError("no feedback edge from the phase-domain path")
    buffer_delay = state["reference"] - steps.ALIGN_DELAY
    aligned = steps.place_step({"feedback": feedback[0], "reference": steps.ALIGN_DELAY + buffer_delay,
                                "delay": steps.ALIGN_DELAY})

    stop = aligned["phase_step_at"] + SETTLING + TAIL
    spice.run(corner, "settling", slow_tuning.stand_in(steps.phase_domain_deck(corner, state, stop,
                                                                               aligned["reference_delay"], True, probes),
                                                       state["slow"]))
    table = waveform.read_table(os.path.join(corner.folder, "pll.txt"), ["ref", "fb", "vctrl"])
    os.replace(os.path.join(corner.folder, "pll.txt"), os.path.join(corner.folder, "settling.txt"))
    reference, feedback, errors = loop_errors(corner, table, steps.RELEASE)
    offset = preset_offset(table["time"], table["vctrl"], reference, state["vlock"])
    vctrl = np.interp(reference, table["time"], table["vctrl"])
    np.savetxt(os.path.join(corner.folder, "phase_error.txt"),
               np.column_stack([reference - aligned["phase_step_at"], errors, vctrl]),
               header="time_after_step_s phase_error_s vctrl_v")
    lock_error = edges.lock_error(reference, feedback)
    print(f"loop: settling run, phase-domain oscillator and dividers, first errors "
          f"{' '.join(f'{error * 1e12:.1f}' for error in errors[:TRANSISTOR_CYCLES])} ps, "
          f"last 16 within {lock_error * 1e12:.2f} ps, mean {np.mean(errors[-16:]) * 1e12:+.2f} ps, "
          f"vctrl {vctrl[0]:.4f} to {vctrl[-1]:.4f} V, "
          f"{offset * 1e3:+.2f} mV from the preset at the first reference edge", file=sys.stderr)
    if abs(offset) > PRESET_TOLERANCE:
        failures.append(f"settling run: vctrl {offset * 1e3:+.2f} mV from the preset at the first reference edge")
    return errors, lock_error, failures


def stand_in_zero_charge(corner, state):
    from benches import pump

    # the pump's decks hold vctrl at a voltage of their own, so the stand-in runs at its lock frequency
    law = dict(steps.fitted_models(state), kvco=0.0)
    stand_in = STAND_IN_FEEDBACK.format(path=os.path.join(spice.ROOT, "behavioural", "feedback.spice"),
                                        fnominal=steps.TARGET_HZ, **law)
    return pump.zero_charge_phase(corner, "zero_charge_stand_in", state["vlock"], stand_in)


def divider_zero_charge(corner, state):
    from benches import pump

    aligned = pump.align(corner, "zero_charge_divider_align", DIVIDER_FEEDBACK)
    return pump.pulsed(corner, "zero_charge_divider", state["vlock"], DIVIDER_FEEDBACK, aligned)


def zero_charge(state, stand_in_phase, divider):
    """Zero-charge phase at the lock voltage with the stand-in's feedback edge and with div16's own."""
    print(f"loop: zero-charge phase at {state['vlock']:.4f} V, {stand_in_phase * 1e12:+.2f} ps with the "
          f"stand-in's feedback edge, {divider['offset'] * 1e12:+.2f} ps with div16's, pulsed gain "
          f"{divider['gain'] * 1e3:.4f} fC/ps, reset pulse {divider['reset'] * 1e12:.1f} ps", file=sys.stderr)
    if abs(stand_in_phase - divider["offset"]) > ZERO_CHARGE_AGREEMENT:
        return [f"zero-charge phases of the stand-in and div16 differ by "
                f"{(stand_in_phase - divider['offset']) * 1e12:+.2f} ps"]
    return []


def model_parameters(corner, state, pulsed, currents, pump_vctrl, filter_values):
    """The loop model's parameters at the lock state: the measured pump, filter, local gain and slow tuning."""
    import model

    r1, c1, loaded = filter_values
    c2 = loaded + state["slow"]["load_f"]
    count = len(pump_vctrl)
    pump = model.Pump(vctrl_v=np.array(pump_vctrl), up_a=np.array(currents["up"]), down_a=np.array(currents["down"]),
                      offset_s=np.full(count, pulsed["offset"]), gain_c_per_s=np.full(count, pulsed["gain"]),
                      reset_pulse_s=pulsed["reset"], standby_leak_a=0.0)
    vctrl = state["vlock"] + np.array([-TUNING_SPAN, 0.0, TUNING_SPAN])
    tuning = {state["code"]: (vctrl, steps.TARGET_HZ + state["gain"] * (vctrl - state["vlock"]))}
    return model.Parameters(vdd=corner.vdd, divide=steps.DIVIDE, r1_ohm=r1, c1_f=c1, c2_f=c2,
                            preset_v=corner.vdd / 2, preset_ohm=10e3, pump=pump, tuning=tuning,
                            bias_delay_s=0.0, oscillator_delay_s=0.0, amplitude_tau_s=0.0,
                            amplitude_shift_hz=0.0, slow_gain_hz_per_v=state["slow"]["slow_gain_hz_per_v"],
                            slow_tau_s=state["slow"]["slow_tau_s"], slow_reference_v=state["vlock"])


def model_step(corner, state, transistor_errors, pulsed, currents, pump_vctrl, filter_values):
    """The loop model from the same lock state and phase step as the ten transistor cycles."""
    from model.step import step_response

    r1, c1, c2 = filter_values
    parameters = model_parameters(corner, state, pulsed, currents, pump_vctrl, filter_values)

    # the model's first error is its zero-charge phase plus the step, the transistors' is the placed step
    step = transistor_errors[0] - pulsed["offset"]
    response = step_response(parameters, state["code"], steps.REFERENCE_HZ, step, edges=len(transistor_errors),
                             vctrl=state["vlock"])
    agreement = step_agreement(response.errors_s, transistor_errors, steps.PHASE_STEP)
    np.savetxt(os.path.join(corner.folder, "model_errors.txt"),
               np.column_stack([np.arange(len(transistor_errors)), response.errors_s, transistor_errors]),
               header="cycle model_error_s transistor_error_s")
    print(f"loop: model, R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF with the pump, "
          f"window comparator and wire, and {state['slow']['load_f'] * 1e15:.0f} fF of varactors, phase error "
          f"{' '.join(f'{error * 1e12:.1f}' for error in response.errors_s)} ps", file=sys.stderr)
    return agreement


def main():
    from benches import pump

    corner = spice.Corner()
    failures = []
    spent = {}

    state, spent["start"] = pool.timed(steps.start, corner)
    print("loop: " + steps.describe(state), file=sys.stderr)
    state["slow"], spent["slow tuning"] = pool.timed(slow_tuning.measure, pool.folder(corner, "slow_tuning"), state)
    print("loop: " + slow_tuning.describe(state["slow"]), file=sys.stderr)

    # both runs and the zero-charge decks start from the same lock state, each in a folder of its own
    with pool.Workers(pool.size(5)) as workers:
        transistors = workers.submit(pool.timed, transistor_run, pool.folder(corner, "transistors"), dict(state))
        settling = workers.submit(pool.timed, settling_run, pool.folder(corner, "settling"), state)
        stand_in = workers.submit(pool.timed, stand_in_zero_charge, pool.folder(corner, "zero_charge_stand_in"), state)
        divider = workers.submit(pool.timed, divider_zero_charge, pool.folder(corner, "zero_charge_divider"), state)
        static = workers.submit(pool.timed, pump.currents, pool.folder(corner, "currents"))
        r1, c1, c2, _ = blocks.loaded_filter_values(pool.folder(corner, "filter"), state["vlock"])

        (transistor_errors, found), spent["transistors"] = transistors.result()
        failures += found
        (settling_errors, lock_error, found), spent["settling"] = settling.result()
        failures += found
        stand_in_phase, stand_in_seconds = stand_in.result()
        pulsed, divider_seconds = divider.result()
        currents, currents_seconds = static.result()
    spent["zero-charge"] = stand_in_seconds + divider_seconds + currents_seconds
    # the plots read both runs' errors from the bench's own folder
    for run, name in (("transistors", "transistor_errors.txt"), ("settling", "phase_error.txt")):
        shutil.copy(os.path.join(corner.folder, run, name), corner.folder)
    failures += zero_charge(state, stand_in_phase, pulsed)
    agreement, spent["model"] = pool.timed(model_step, corner, state, transistor_errors, pulsed, currents, pump.VCTRL,
                                           (r1, c1, c2))

    print("loop: CPU seconds of the decks " + ", ".join(f"{step} {seconds:.0f}" for step, seconds in spent.items())
          + f", total {sum(spent.values()):.0f}", file=sys.stderr)
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"step_agreement_pct = {agreement:.2f}")
    for failure in failures:
        print(f"loop: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
