"""Loop model at one corner: block parameters from transistor decks, then the linear loop and the RTL."""

import functools
import os
import sys

import numpy as np

from benches import blocks, pool, pump as pump_bench, slow_tuning, spice, steps
from cosim import model as cosim_model
from model import linear
from model.parameters import Parameters, Pump

REFERENCES_HZ = cosim_model.REFERENCES_HZ
COARSE_BANDS = (0, 31)
# the search waits 12 clk cycles for the bias and 20 for the oscillator
BIAS_WAIT_CYCLES = 12
OSCILLATOR_WAIT_CYCLES = 20
# half a count of the search window, as VCO frequency at the fastest reference
COLD_TOLERANCE_HZ = 0.5 * 2 * max(REFERENCES_HZ) / blocks.WINDOW_CYCLES
LOCK_TOLERANCE_S = 20e-12
# span of the loop's response to the frequency step when the tail-gate switch opens
SWITCH_RESPONSE_S = np.linspace(0.0, 1e-6, 501)
# the bypass opening is checked on the sixth window at the fastest reference, the shortest window
OPENING_REFERENCE_HZ = max(REFERENCES_HZ)
HALF_COUNT = 0.5


def log(text):
    print("model: " + text, file=sys.stderr)


def search_frequencies(tables, vdd):
    return lambda band: float(blocks.band_frequency(tables, band, vdd / 2))


def used_bands(tables, vdd):
    at_mid = search_frequencies(tables, vdd)
    return {reference: blocks.search(at_mid, reference) for reference in REFERENCES_HZ}


def tuning_tables(corner, held, workers):
    """Tables of the bands the search visits: the outer bands coarsely, the bands used for the
    reference range in full, and a check of the interpolation in between."""
    vdd = corner.vdd
    spent = []

    def measure(bands, points):
        futures = {band: workers.submit(pool.timed, blocks.tuning, pool.folder(corner, f"tuning_b{band:02d}"), band,
                                        points, held)
                   for band in sorted(bands)}
        found = {band: future.result() for band, future in futures.items()}
        spent.extend(seconds for _, seconds in found.values())
        return {band: table for band, (table, _) in found.items()}

    coarse = tuple(sorted({blocks.COARSE_VCTRL[0], round(vdd / 2, 4), blocks.COARSE_VCTRL[-1]}))
    tables = measure(COARSE_BANDS, coarse)

    used = set(used_bands(tables, vdd).values())
    low, high = min(used), max(used)
    middle = (low + high) // 2
    full = {low, middle, high}
    tables.update(measure(full, blocks.TUNING_VCTRL))

    # once more if the measured bands move the ends of the range
    used = set(used_bands(tables, vdd).values())
    more = used - set(range(min(full), max(full) + 1))
    if more:
        tables.update(measure(more, blocks.TUNING_VCTRL))
        full |= more
    used = used_bands(tables, vdd)
    if not set(used.values()) <= set(range(min(full), max(full) + 1)):
        raise spice.SimulationError(f"the bands used, {sorted(set(used.values()))}, lie outside the bands "
                                    f"measured in full, {sorted(full)}")

    # the middle band against the 1/f^2 interpolation of the others
    check = None
    if min(full) < middle < max(full):
        others = {band: table for band, table in tables.items() if band != middle}
        vctrl, measured = tables[middle]
        interpolated = blocks.band_frequency(others, middle, vctrl)
        shape = blocks.curve(vctrl, measured)
        between = lambda v: blocks.band_frequency(others, middle, v)
        gains = [(blocks.local_gain(between, v), blocks.local_gain(shape, v)) for v in vctrl[1:-1]]
        check = {"band": middle, "error_hz": float(np.max(np.abs(interpolated - measured))),
                 "gain_error": max(abs(estimate / gain - 1) for estimate, gain in gains)}
    return tables, used, sorted(full), check, sum(spent)


def lock_points(tables, used):
    """The band that the search chooses for each reference, and its lock voltage and local gain there."""
    points = []
    for reference in REFERENCES_HZ:
        band = used[reference]
        shape = blocks.curve(*tables[band]) if band in tables else (
            lambda v, band=band: blocks.band_frequency(tables, band, v))
        vctrl = blocks.lock_voltage(shape, steps.DIVIDE * reference, blocks.COARSE_VCTRL[0], blocks.COARSE_VCTRL[-1])
        if vctrl is None:
            raise spice.SimulationError(f"band {band} does not reach {steps.DIVIDE * reference / 1e9:.4f} GHz "
                                        f"over vctrl {blocks.COARSE_VCTRL[0]} to {blocks.COARSE_VCTRL[-1]} V")
        points.append({"reference": reference, "band": band, "vctrl": vctrl, "kvco": blocks.local_gain(shape, vctrl)})
    return points


def varactor_points(points):
    """The lock points whose varactors' load is measured: the lowest and highest lock voltage and the
    one nearest midway, each in its own band.

    The load follows vctrl and hardly the band (at tt and 0.6 V, 138.0 fF in band 16 against 140.9
    and 140.8 fF in bands 0 and 31), so the other lock points take it interpolated in vctrl.
    """
    ordered = sorted(points, key=lambda point: point["vctrl"])
    middle = 0.5 * (ordered[0]["vctrl"] + ordered[-1]["vctrl"])
    between = min(ordered, key=lambda point: abs(point["vctrl"] - middle))
    chosen = {round(point["vctrl"], 3): point for point in (ordered[0], between, ordered[-1])}
    return [chosen[key] for key in sorted(chosen)]


def loaded_filters(corner, voltages):
    return [blocks.loaded_filter_values(corner, vctrl, f"loaded_filter_{index:02d}")
            for index, vctrl in enumerate(voltages)]


def submit_loads(workers, corner, points, held):
    """Decks of what vctrl holds at the lock points: the filter with the pump, the window comparator
    and the wire at every lock voltage, and the varactors at the varactor points."""
    filters = workers.submit(pool.timed, loaded_filters, pool.folder(corner, "loaded_filter"),
                             [point["vctrl"] for point in points])
    varactors = {point["vctrl"]: workers.submit(pool.timed, slow_tuning.varactor_load,
                                                pool.folder(corner, f"varactors_{index}"), point["band"],
                                                point["vctrl"], held)
                 for index, point in enumerate(varactor_points(points))}
    return filters, varactors


def collect_loads(filters, varactors):
    found, seconds = filters.result()
    loads = {}
    for vctrl, future in varactors.items():
        loads[vctrl], spent = future.result()
        seconds += spent
    return found, loads, seconds


def with_loads(points, filters, varactors):
    """Each lock point with R1, C1 and C2 of the loaded impedance fit at its lock voltage, C2 with
    the varactors' load added, interpolated in vctrl between the points where it was measured."""
    if len(filters) != len(points) or not varactors:
        raise spice.SimulationError("the loads on vctrl were not measured at every lock point")
    voltages = sorted(varactors)
    for point, (r1, c1, c2, error) in zip(points, filters):
        share = float(np.interp(point["vctrl"], voltages, [varactors[vctrl] for vctrl in voltages]))
        point.update(r1=r1, c1=c1, c2=c2 + share, varactors=share, fit_error=error)
    return points


def log_loads(points, varactors):
    log("varactors' load on vctrl over 10 ns of a 50 mV step: " + ", ".join(
        f"{vctrl:.4f} V {load * 1e15:.1f} fF" for vctrl, load in sorted(varactors.items())))
    worst = max(point["fit_error"] for point in points)
    low, high = (min(point["c2"] for point in points), max(point["c2"] for point in points))
    log(f"C2 with the pump, the window comparator, the wire and the varactors {low * 1e12:.4f} to "
        f"{high * 1e12:.4f} pF over the lock voltages (worst impedance error {worst * 100:.2f} %)")


def loop_dynamics(points, pump):
    """Bandwidth and peaking of the linear loop for each reference, in the band the search chooses,
    at that band's lock voltage and with C2 loaded there."""
    rows = []
    for point in points:
        pump_gain = float(np.interp(point["vctrl"], pump.vctrl_v, pump.gain_c_per_s))
        bandwidth, peaking = linear.closed_loop(pump_gain, point["kvco"], point["r1"], point["c1"], point["c2"],
                                                steps.DIVIDE)
        rows.append(dict(point, pump_gain=pump_gain, bandwidth=bandwidth, peaking=peaking))
    return rows


def settled_at(track, what):
    try:
        return blocks.settling_after(track["time"], track["frequency"], COLD_TOLERANCE_HZ) - blocks.ENABLE_AT
    except ValueError as failure:
        raise spice.SimulationError(f"{what}: {failure}, so the amplitude loop has not settled") from None


def restart_from_standby(corner, held):
    standby = blocks.standby_held(corner, 16, held)
    return standby, blocks.restart_run(corner, 16, standby)


def last_switch(tables, vdd):
    """The search's last band switch at the fastest reference: the fifth window's band and the sixth's
    (the same band when the fifth window ends the search)."""
    path = blocks.search_path(search_frequencies(tables, vdd), OPENING_REFERENCE_HZ)
    return path[4], path[-1]


def bypass_opening(corner, workers, tables, held):
    """The two opening decks from the search's last band switch, one with fast falling at the switch
    and one with it held high, started from the cold start's held nodes."""
    before, after = last_switch(tables, corner.vdd)
    start = dict(held, **{node: held["xaac.filt"] for node in ("xaac.rect", "xaac.mid")})
    runs = {opens: workers.submit(pool.timed, blocks.opening_run, pool.folder(corner, "opening"), before, after,
                                  start, opens, "opening" if opens else "opening_held")
            for opens in (True, False)}
    return before, after, runs


def opening_checks(corner, before, after, opened, closed):
    try:
        figures = blocks.opening_figures(opened, closed)
    except ValueError as failure:
        raise spice.SimulationError(f"bypass opening: {failure}") from None
    time, difference = figures["track"]
    np.savetxt(os.path.join(corner.folder, "opening.difference.txt"), np.column_stack([time, difference]),
               header="time_s frequency_difference_hz")
    log(f"bypass opening at the search's last band switch ({before} to {after}, vdd/2): the switch opens "
        f"{(figures['opened'] - blocks.OPENING_AT) * 1e9:.1f} ns after fast falls, and the frequency moves by up "
        f"to {figures['step_hz'] / 1e6:+.2f} MHz from its mean over the {blocks.SWITCH_BEFORE * 1e9:.0f} ns before; "
        f"the sixth window at {OPENING_REFERENCE_HZ / 1e6:.2f} MHz reads {figures['count_error']:+.3f} counts "
        f"against the bypass held closed, against {HALF_COUNT} count; fitted step "
        f"{figures['bypass_step_hz'] / 1e6:+.2f} MHz decaying with tau {figures['bypass_tau_s'] * 1e6:.2f} us")
    if abs(figures["count_error"]) > HALF_COUNT:
        raise spice.SimulationError("the bypass opening moves the sixth window's count by more than half a count")
    return figures


def short_held(corner):
    """Held nodes from a short core run with the tail-gate resistor shorted, in place of the cold start's end."""
    begin = dict(steps.HELD_START, **{node: steps.HELD_START["xaac.filt"] for node in ("xaac.rect", "xaac.mid")})
    nodes = steps.settle_band(corner, steps.SEARCH_BAND, corner.vdd / 2, begin, steps.BAND_SETTLE)
    return {node: nodes[node] for node in steps.HELD_NODES}


def filter_and_preset(corner):
    r1, c1, c2, fit_error = blocks.filter_values(corner)
    preset_v, preset_ohm = blocks.preset_source(corner)
    log(f"filter R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF "
        f"(worst impedance error {fit_error * 100:.2f} %), preset {preset_v:.4f} V through {preset_ohm / 1e3:.2f} kohm")
    return (r1, c1, c2), preset_v, preset_ohm


def cold_start_checks(cold, bias):
    """Checks of the cold start, the bypass closed throughout, against the sequencer."""
    log("held nodes at the end of the cold start: " + ", ".join(f"{node} {value:.4f} V"
                                                               for node, value in cold["held"].items()))
    cold_settling = settled_at(cold, "cold start")
    wait = OSCILLATOR_WAIT_CYCLES * 4 / max(REFERENCES_HZ)
    log(f"cold start: frequency within {COLD_TOLERANCE_HZ / 1e6:.1f} MHz of its final value "
        f"{cold_settling * 1e9:.1f} ns after enable (the run ends at {(cold['ended'] - blocks.ENABLE_AT) * 1e9:.1f} ns), "
        f"against the search's wait of {wait * 1e9:.1f} ns")
    if cold_settling > wait:
        raise spice.SimulationError("the oscillator settles from cold after the search has begun, which the "
                                    "model's restart parameters do not describe")
    if bias["bias_delay_s"] > BIAS_WAIT_CYCLES * 4 / max(REFERENCES_HZ):
        raise spice.SimulationError("the bias settles after the controller enables the oscillator")


def restart_fit(standby, restart):
    log("held nodes in standby: " + ", ".join(f"{node} {value:.4f} V" for node, value in standby.items()))
    if restart["opened"] is None:
        raise spice.SimulationError("restart from standby: the bypass does not open in the run")
    time, frequency = restart["whole"]
    try:
        step = blocks.switch_step(time, frequency, restart["opened"])
    except ValueError as failure:
        raise spice.SimulationError(f"restart from standby: {failure}") from None
    log(f"restart from standby: fast falls {(restart['falls'] - blocks.ENABLE_AT) * 1e9:.1f} ns after enable, "
        f"the bypass opens {(restart['opened'] - blocks.ENABLE_AT) * 1e9:.1f} ns after enable and the frequency "
        f"then moves by up to {step / 1e6:+.2f} MHz to the end of the run; the fit below ends at the fall")
    measured = settled_at(restart, "restart from standby")
    try:
        fitted = blocks.start_fit(restart["time"], restart["frequency"], restart["amplitude"])
    except ValueError as failure:
        raise spice.SimulationError(f"restart from standby: {failure}") from None
    model_settling = fitted["oscillator_delay_s"] + fitted["amplitude_tau_s"] * max(
        0.0, np.log(abs(fitted["amplitude_shift_hz"]) / COLD_TOLERANCE_HZ))
    log(f"restart from standby: running {fitted['oscillator_delay_s'] * 1e9:.1f} ns after enable, "
        f"then {fitted['amplitude_shift_hz'] / 1e6:+.1f} MHz settling with tau "
        f"{fitted['amplitude_tau_s'] * 1e9:.2f} ns (largest residual {fitted['residual_hz'] / 1e6:.1f} MHz); "
        f"within {COLD_TOLERANCE_HZ / 1e6:.1f} MHz {measured * 1e9:.1f} ns after enable, "
        f"{model_settling * 1e9:.1f} ns in the fit")
    return fitted


def log_tuning(tables, check):
    for band, (vctrl, frequency) in sorted(tables.items()):
        log(f"band {band:2d}: " + " ".join(f"{v:.3f} V {f / 1e9:.5f}" for v, f in zip(vctrl, frequency)))
    if check:
        log(f"band {check['band']} interpolated from the other bands in 1/f^2: largest frequency error "
            f"{check['error_hz'] / 1e6:.2f} MHz, local gain {check['gain_error'] * 100:.1f} %")


def log_pump(pump):
    static = 0.5 * (pump.up_a + pump.down_a)
    log("pulsed pump gain " + ", ".join(f"{v:.2f} V {g * 1e3:.4f} fC/ps ({g / i:.2f} of the static current)"
                                        for v, g, i in zip(pump.vctrl_v, pump.gain_c_per_s, static)))


def pump_checks(pump, capacitance):
    """The zero-charge phase and the standby drift on the filter against the pump's budgets."""
    worst = float(pump.offset_s[np.argmax(np.abs(pump.offset_s))])
    drift = pump_bench.drift(pump.standby_leak_a, capacitance)
    log(f"zero-charge phase {worst * 1e12:+.2f} ps at worst over {pump.vctrl_v[0]:.2f} to {pump.vctrl_v[-1]:.2f} V, "
        f"standby drift {drift * 1e3:+.3f} mV in {pump_bench.STANDBY_S * 1e6:.0f} us")
    if abs(worst) > pump_bench.OFFSET_BUDGET_S:
        raise spice.SimulationError(f"the pump's zero-charge phase reaches {worst * 1e12:+.2f} ps, "
                                    f"outside +-{pump_bench.OFFSET_BUDGET_S * 1e12:.0f} ps")
    if abs(drift) > pump_bench.STANDBY_BUDGET_V:
        raise spice.SimulationError(f"standby leakage moves vctrl by {drift * 1e3:+.2f} mV in "
                                    f"{pump_bench.STANDBY_S * 1e6:.0f} us, "
                                    f"over {pump_bench.STANDBY_BUDGET_V * 1e3:.0f} mV")
    return worst, drift


def log_dynamics(rows, parameters=None):
    for row in rows:
        model = f" (model {parameters.local_gain(row['band'], row['vctrl']) / 1e6:.1f})" if parameters else ""
        log(f"{row['reference'] / 1e6:.2f} MHz: band {row['band']}, lock at {row['vctrl']:.4f} V, "
            f"Kvco {row['kvco'] / 1e6:.1f} MHz/V{model}, "
            f"pump {row['pump_gain'] * 1e3:.4f} fC/ps, C2 {row['c2'] * 1e12:.4f} pF "
            f"({row['varactors'] * 1e15:.1f} fF of varactors), bandwidth {row['bandwidth'] / 1e6:.3f} MHz, "
            f"peaking {row['peaking']:.3f} dB")


def print_dynamics(rows):
    print(f"bandwidth_min_mhz = {min(row['bandwidth'] for row in rows) / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {max(row['bandwidth'] for row in rows) / 1e6:.4f}")
    print(f"peaking_db = {max(row['peaking'] for row in rows):.4f}", flush=True)


def log_cpu(spent):
    log("CPU of the decks " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in spent.items())
        + f", total {sum(spent.values()):.0f} s")


def dynamics(corner):
    """Bandwidth and peaking alone: the filter, the tuning of the bands used with held nodes from a
    short core run, and the pulsed pump."""
    spent = {}
    # signoff runs a fault's command on its own, after the rows, so this part takes half the cores
    with pool.Workers(pool.size(4, sharing=2)) as workers:
        pump_run = workers.submit(pool.timed, pump_bench.measure, pool.folder(corner, "pump"))
        filter_and_preset(corner)
        held, spent["held nodes"] = pool.timed(short_held, pool.folder(corner, "held"))
        log("held nodes after a short core run with the tail-gate resistor shorted: "
            + ", ".join(f"{node} {value:.4f} V" for node, value in held.items()))
        tables, used, _, check, spent["tuning"] = tuning_tables(corner, held, workers)
        log_tuning(tables, check)
        points = lock_points(tables, used)
        loads = submit_loads(workers, corner, points, held)
        fields, spent["pump"] = pump_run.result()
        filters, varactors, spent["loads on vctrl"] = collect_loads(*loads)
    pump = Pump(**fields)
    log_pump(pump)
    log_loads(with_loads(points, filters, varactors), varactors)
    rows = loop_dynamics(points, pump)
    log_dynamics(rows)
    log_cpu(spent)
    print_dynamics(rows)


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    spent = {}

    with pool.Workers(pool.size(4)) as workers:
        # the cold start is the longest deck, and the rest but tuning does not wait for it
        cold_run = workers.submit(pool.timed, blocks.cold_start, pool.folder(corner, "cold"), 16)
        pump_run = workers.submit(pool.timed, pump_bench.measure, pool.folder(corner, "pump"))

        (r1, c1, c2), preset_v, preset_ohm = filter_and_preset(corner)
        bias, spent["bias"] = pool.timed(blocks.bias_start, corner)
        log(f"bias current {bias['current'] * 1e6:.2f} uA after a delay of {bias['delay'] * 1e9:.1f} ns "
            f"and tau {bias['tau'] * 1e9:.1f} ns, within {blocks.BIAS_SETTLED * 100:.0f} % at "
            f"{bias['bias_delay_s'] * 1e9:.1f} ns")

        cold, spent["cold start"] = cold_run.result()
        held = cold["held"]
        cold_start_checks(cold, bias)
        restart_run = workers.submit(pool.timed, restart_from_standby, pool.folder(corner, "restart"), held)
        tables, used, full, check, spent["tuning"] = tuning_tables(corner, held, workers)
        points = lock_points(tables, used)
        before, after, opening_runs = bypass_opening(corner, workers, tables, held)
        loads = submit_loads(workers, corner, points, held)
        (standby, restart), spent["standby and restart"] = restart_run.result()
        fields, spent["pump"] = pump_run.result()
        filters, varactors, spent["loads on vctrl"] = collect_loads(*loads)
        (opened, spent["bypass opening"]), (closed, held_seconds) = (opening_runs[True].result(),
                                                                     opening_runs[False].result())
        spent["bypass opening"] += held_seconds

    opening = opening_checks(corner, before, after, opened, closed)

    fitted = restart_fit(standby, restart)
    log_tuning(tables, check)
    pump = Pump(**fields)
    log_pump(pump)
    # standby drift on the filter alone, since the pump's bias is off in standby
    pump_checks(pump, c1 + c2)
    log_loads(with_loads(points, filters, varactors), varactors)

    # The model takes one filter for every reference, so it takes the lock point with the most C2 on
    # vctrl, where the loop has the least phase margin and its first cycles are slowest.
    loaded = max(points, key=lambda point: point["c2"])
    r1, c1, c2 = loaded["r1"], loaded["c1"], loaded["c2"]
    log(f"the model's filter is that at {loaded['reference'] / 1e6:.2f} MHz (band {loaded['band']} at "
        f"{loaded['vctrl']:.4f} V): R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")
    parameters = Parameters(vdd=vdd, divide=steps.DIVIDE, r1_ohm=r1, c1_f=c1, c2_f=c2, preset_v=preset_v,
                            preset_ohm=preset_ohm, pump=pump, tuning=tables,
                            bias_delay_s=bias["bias_delay_s"],
                            oscillator_delay_s=fitted["oscillator_delay_s"],
                            amplitude_tau_s=fitted["amplitude_tau_s"],
                            amplitude_shift_hz=fitted["amplitude_shift_hz"],
                            bypass_step_hz=opening["bypass_step_hz"], bypass_tau_s=opening["bypass_tau_s"])
    path = os.path.join(corner.folder, "parameters.json")
    parameters.to_json(path)

    # linear loop over the reference range
    rows = loop_dynamics(points, pump)
    log_dynamics(rows, parameters)
    # the bypass opening's step taken by a locked loop
    switch_step = opening["step_hz"]
    switch_error = max(np.max(np.abs(linear.error_frequency_step(row["pump_gain"], row["kvco"], row["r1"],
                                                                  row["c1"], row["c2"], steps.DIVIDE,
                                                                  SWITCH_RESPONSE_S)))
                       * abs(switch_step) / (steps.DIVIDE * row["reference"]) for row in rows)
    log(f"a {switch_step / 1e6:+.2f} MHz step of the oscillator in lock peaks at {switch_error * 1e12:.2f} ps "
        f"of phase error, against the lock's {LOCK_TOLERANCE_S * 1e12:.0f} ps")
    if switch_error > LOCK_TOLERANCE_S:
        raise spice.SimulationError("the bypass opening throws a locked loop out of lock")
    print_dynamics(rows)

    # RTL with the model
    try:
        figures, spent["RTL with the model"] = pool.timed(functools.partial(cosim_model.run, corner=corner.name),
                                                          path, os.path.join(corner.folder, "cosim"))
    finally:
        log_cpu(spent)
    print(f"cold_start_us = {figures['cold_start_us']:.4f}")
    print(f"relock_us = {figures['relock_us']:.4f}")
    log(f"worst cold start at {figures['cold_start_reference_hz'] / 1e6:.2f} MHz, "
        f"worst relock at {figures['relock_reference_hz'] / 1e6:.2f} MHz")
    for entry in figures["runs"]:
        log(f"relock at {entry['reference_hz'] / 1e6:.2f} MHz: phase error within 20 ps after "
            f"{entry['relock_phase_s'] * 1e6:.3f} us, locked after {entry['relock_locked_s'] * 1e6:.3f} us")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["dynamics"]:
            dynamics(spice.Corner())
        elif sys.argv[1:]:
            raise ValueError(f"unknown part {' '.join(sys.argv[1:])}; the bench takes dynamics or nothing")
        else:
            main()
    except (spice.SimulationError, ValueError, OSError, ImportError, RuntimeError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
