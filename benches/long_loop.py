"""The whole PLL on transistors for 100 reference cycles after a phase step, against the loop model
from the same lock state, compared cycle by cycle and on the lock instant."""

import concurrent.futures
import os
import sys

import numpy as np

from benches import blocks, loop, pool, slow_tuning, spice, steps
from measure import edges, waveform
from model.lock import lock_instant

CYCLES = 100
LOCK_WINDOW = 20e-12
# the relock step at tt only, since each run is about 100 CPU minutes
PHASE_STEPS = {"tt": (steps.PHASE_STEP, 250e-12)}
# a shorter run for a smoke test of the bench; its figures are no record
SHORT_RUN = "LONG_LOOP_CYCLES"
TABLE_COLUMNS = ("cycle", "time_after_step_s", "transistor_error_s", "model_error_s", "transistor_vctrl_v",
                 "model_vctrl_v")


def cycles(environment=os.environ):
    text = environment.get(SHORT_RUN)
    if text is None:
        return CYCLES
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"{SHORT_RUN}={text!r} is not a whole number of cycles") from None
    if not 2 <= count <= CYCLES:
        raise ValueError(f"{SHORT_RUN}={count} lies outside 2 to {CYCLES} cycles")
    return count


def run_name(step):
    return f"step{round(step * 1e12)}"


def undershoot(errors):
    """The most negative phase error, or zero where the response never crosses."""
    return min(0.0, float(np.min(errors)))


def settled_instant(times, errors, tolerance):
    """The lock instant, or None where the last error is still outside the window."""
    if abs(errors[-1]) > tolerance:
        return None
    return lock_instant(times, errors, tolerance)


def compare(transistor_times, transistor_errors, model_times, model_errors, step, tolerance=LOCK_WINDOW):
    """Cycle-by-cycle agreement, lock instants and undershoots of two responses to one phase step.

    Times are those of the reference edges from the edge that carries the
    step. A lock instant is None where that response never locked.
    """
    agreement = loop.step_agreement(model_errors, transistor_errors, step)
    transistor_times = np.asarray(transistor_times, dtype=float)
    model_times = np.asarray(model_times, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if transistor_times.shape != transistor_errors.shape or model_times.shape != model_errors.shape:
        raise ValueError("each response needs one time for each phase error")
    if abs(transistor_errors[0]) <= tolerance:
        raise ValueError(f"the transistors start {transistor_errors[0] * 1e12:.1f} ps off, inside the lock window, "
                         "so no step was applied")

    found = {"agreement_pct": agreement,
             "lock_transistors_s": settled_instant(transistor_times, transistor_errors, tolerance),
             "lock_model_s": settled_instant(model_times, model_errors, tolerance),
             "undershoot_transistors_s": undershoot(transistor_errors),
             "undershoot_model_s": undershoot(model_errors),
             "last_transistors_s": float(transistor_errors[-1]), "last_model_s": float(model_errors[-1])}
    found["lock_difference_pct"] = None
    if found["lock_transistors_s"] is not None and found["lock_model_s"] is not None:
        found["lock_difference_pct"] = 100 * (found["lock_model_s"] - found["lock_transistors_s"]) \
            / found["lock_transistors_s"]
    return found


def judge(found, count):
    failures = []
    for side, name in (("transistors", "the transistors"), ("model", "the model")):
        if found[f"lock_{side}_s"] is None:
            failures.append(f"{name} never locked within the {count} cycles, the last error is "
                            f"{found[f'last_{side}_s'] * 1e12:+.1f} ps")
    return failures


def write_table(path, times, transistor_errors, model_errors, transistor_vctrl, model_vctrl):
    columns = [np.asarray(column, dtype=float) for column in
               (times, transistor_errors, model_errors, transistor_vctrl, model_vctrl)]
    if len({len(column) for column in columns}) != 1:
        raise ValueError("the table's columns differ in length")
    np.savetxt(path, np.column_stack([np.arange(len(columns[0])), *columns]), header=" ".join(TABLE_COLUMNS))


def read_table(path):
    """The per-cycle table of one run as a dict of columns; anything short, ragged or garbled raises."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise ValueError(f"{path}: {failure}") from None
    if table.shape[0] < 2 or table.shape[1] != len(TABLE_COLUMNS):
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected two or more rows "
                         f"of {len(TABLE_COLUMNS)}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if not np.array_equal(table[:, 0], np.arange(len(table))):
        raise ValueError(f"{path}: the cycles are not numbered 0, 1, 2 and on")
    if np.any(np.diff(table[:, 1]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(TABLE_COLUMNS)}


def placed(state, step):
    """The lock state with the first reference edge step ahead of the first feedback edge."""
    moved = dict(state)
    moved["reference_delay"] = state["reference_delay"] - (step - steps.PHASE_STEP)
    if moved["reference_delay"] <= 0:
        raise spice.SimulationError(f"the first feedback edge comes too early to place a {step * 1e12:.0f} ps step")
    return moved


def transistor_run(corner, state, step, count):
    failures = []
    period = 1 / steps.REFERENCE_HZ
    probes = ["v(xpll.tankp,xpll.tankn)", "v(xpll.ref)", "v(xpll.fb)", "v(vctrl)"]

    # the loop bench's slip handling: div16's release can fall within ps of a div2q edge
    slip = loop.early_slip(corner, state)
    if abs(slip) > loop.FEEDBACK_SLIP:
        print(f"long_loop: {run_name(step)}, first feedback edge {slip * 1e12:+.1f} ps from the gain run's "
              f"prediction, reference moved", file=sys.stderr)
        state["reference_delay"] += slip
        state["phase_step_at"] += slip
    stop = state["phase_step_at"] + (count - 1) * period + 0.5e-9
    spice.run(corner, "transistors", steps.pll_deck(corner, state["code"], state["vlock"], state["filt"], stop,
                                                    state["reference_delay"], True, probes))
    os.replace(os.path.join(corner.folder, "pll.txt"), os.path.join(corner.folder, "transistors.txt"))
    return transistor_errors(corner, state, step, count, failures)


def transistor_errors(corner, state, step, count, failures=()):
    """Phase errors, vctrl and checks of a finished transistor run, from its table in the run folder."""
    failures = list(failures)
    period = 1 / steps.REFERENCE_HZ
    table = waveform.read_table(os.path.join(corner.folder, "transistors.txt"), ["tank", "ref", "fb", "vctrl"])
    slip = loop.first_feedback_slip(table, state, corner.vdd)
    if abs(slip) > loop.FEEDBACK_SLIP:
        failures.append(f"first feedback edge still {slip * 1e12:+.1f} ps from its placement")

    time = table["time"]
    reference, feedback, errors = loop.loop_errors(corner, table, steps.PLL_RELEASE)
    if len(errors) != count:
        raise spice.SimulationError(f"{len(errors)} reference cycles in the transistor run, not {count}")
    if abs(reference[0] - (state["phase_step_at"] - step)) > loop.FEEDBACK_SLIP:
        failures.append(f"the first reference edge after the release is "
                        f"{(state['phase_step_at'] - reference[0]) * 1e12:.1f} ps ahead of the first feedback edge, "
                        f"not {step * 1e12:.0f} ps")
    offset = loop.preset_offset(time, table["vctrl"], reference, state["vlock"])
    if abs(offset) > loop.PRESET_TOLERANCE:
        failures.append(f"vctrl {offset * 1e3:+.2f} mV from the preset at the first reference edge")
    tank = edges.crossings(time, table["tank"], 0.0, "rise")
    feedback = feedback[feedback > reference[0] - period / 2]
    counts = [int(np.sum((tank > early) & (tank <= late))) for early, late in zip(feedback[:-1], feedback[1:])]
    wrong = sorted({count for count in counts if count != steps.DIVIDE})
    if wrong:
        failures.append(f"feedback periods of {wrong} VCO cycles among {len(counts)}, not {steps.DIVIDE}")
    return {"times": reference - reference[0], "errors": errors, "vctrl": np.interp(reference, time, table["vctrl"]),
            "offset": offset, "failures": failures}


def model_response(corner, state, transistors, pulsed, currents, pump_vctrl, filter_values):
    """The loop model as the loop bench runs it, from the same lock state and first error."""
    from model.step import step_response

    parameters = loop.model_parameters(corner, state, pulsed, currents, pump_vctrl, filter_values)
    first = transistors["errors"][0] - pulsed["offset"]
    return step_response(parameters, state["code"], steps.REFERENCE_HZ, first, edges=len(transistors["errors"]),
                         vctrl=state["vlock"])


def report(name, found, seconds):
    print(f"{name}_agreement_pct = {found['agreement_pct']:.2f}")
    for side in ("transistors", "model"):
        if found[f"lock_{side}_s"] is not None:
            print(f"{name}_lock_{side}_ns = {found[f'lock_{side}_s'] * 1e9:.1f}")
    if found["lock_difference_pct"] is not None:
        print(f"{name}_lock_difference_pct = {found['lock_difference_pct']:.1f}")
    print(f"{name}_undershoot_transistors_ps = {found['undershoot_transistors_s'] * 1e12:.2f}")
    print(f"{name}_undershoot_model_ps = {found['undershoot_model_s'] * 1e12:.2f}")
    print(f"{name}_cpu_minutes = {seconds / 60:.2f}")


def main():
    from benches import pump

    corner = spice.Corner()
    count = cycles()
    if count != CYCLES:
        print(f"long_loop: {count} reference cycles from {SHORT_RUN}, a smoke test and no record", file=sys.stderr)
    failures = []
    state, start_seconds = pool.timed(steps.start, corner)
    print("long_loop: " + steps.describe(state), file=sys.stderr)

    # the transistor runs go first, so that they start first when the workers are fewer than the tasks
    sizes = PHASE_STEPS.get(corner.name, (steps.PHASE_STEP,))
    with pool.Workers(pool.size(len(sizes) + 4)) as workers:
        runs = {run_name(step): (step, workers.submit(pool.timed, transistor_run,
                                                      pool.folder(corner, run_name(step)), placed(state, step),
                                                      step, count))
                for step in sizes}
        divider = workers.submit(pool.timed, loop.divider_zero_charge, pool.folder(corner, "zero_charge_divider"),
                                 state)
        static = workers.submit(pool.timed, pump.currents, pool.folder(corner, "currents"))
        impedance = workers.submit(pool.timed, blocks.loaded_filter_values, pool.folder(corner, "filter"),
                                   state["vlock"])
        slow = workers.submit(pool.timed, slow_tuning.measure, pool.folder(corner, "slow_tuning"), state)
        concurrent.futures.wait([future for _, future in runs.values()] + [divider, static, impedance, slow])
    state["slow"], slow_seconds = slow.result()
    print("long_loop: " + slow_tuning.describe(state["slow"]), file=sys.stderr)
    pulsed, divider_seconds = divider.result()
    currents, currents_seconds = static.result()
    (r1, c1, c2, _), filter_seconds = impedance.result()
    print(f"long_loop: model from R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, pulsed gain "
          f"{pulsed['gain'] * 1e3:.4f} fC/ps, zero-charge phase {pulsed['offset'] * 1e12:+.2f} ps, local gain "
          f"{state['gain'] / 1e6:.1f} MHz/V", file=sys.stderr)

    spent = start_seconds + divider_seconds + currents_seconds + filter_seconds + slow_seconds
    for name, (step, future) in runs.items():
        try:
            transistors, seconds = future.result()
        except (spice.SimulationError, ValueError, OSError) as failure:
            failures.append(f"{name}: {failure}")
            continue
        spent += seconds
        response = model_response(corner, state, transistors, pulsed, currents, pump.VCTRL, (r1, c1, c2))
        write_table(os.path.join(corner.folder, f"{name}.txt"), transistors["times"], transistors["errors"],
                    response.errors_s, transistors["vctrl"], response.vctrl_v)
        found = compare(transistors["times"], transistors["errors"], response.times_s, response.errors_s, step)
        print(f"long_loop: {name}, vctrl {transistors['offset'] * 1e3:+.2f} mV from the preset at the first "
              f"reference edge, last error {found['last_transistors_s'] * 1e12:+.1f} ps on transistors and "
              f"{found['last_model_s'] * 1e12:+.1f} ps in the model", file=sys.stderr)
        report(name, found, seconds)
        failures += [f"{name}: {failure}" for failure in transistors["failures"] + judge(found, count)]

    print(f"long_loop: {spent / 60:.2f} CPU minutes of the decks", file=sys.stderr)
    print(f"cpu_minutes = {spent / 60:.2f}")
    for failure in failures:
        print(f"long_loop: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"long_loop: {failure}", file=sys.stderr)
        sys.exit(1)
