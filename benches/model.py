"""Loop model at one corner: block parameters from transistor decks, then the linear loop and the RTL."""

import os
import resource
import sys

import numpy as np

from benches import blocks, pump as pump_bench, spice, steps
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


def log(text):
    print("model: " + text, file=sys.stderr)


def search_frequencies(tables, vdd):
    return lambda band: float(blocks.band_frequency(tables, band, vdd / 2))


def used_bands(tables, vdd):
    at_mid = search_frequencies(tables, vdd)
    return {reference: blocks.search(at_mid, reference) for reference in REFERENCES_HZ}


def tuning_tables(corner, held):
    """Tables of the bands the search visits: the outer bands coarsely, the bands used for the
    reference range in full, and a check of the interpolation in between."""
    vdd = corner.vdd
    coarse = tuple(sorted({blocks.COARSE_VCTRL[0], round(vdd / 2, 4), blocks.COARSE_VCTRL[-1]}))
    tables = {band: blocks.tuning(corner, band, coarse, held) for band in COARSE_BANDS}

    used = set(used_bands(tables, vdd).values())
    low, high = min(used), max(used)
    middle = (low + high) // 2
    full = {low, middle, high}
    for band in sorted(full):
        tables[band] = blocks.tuning(corner, band, blocks.TUNING_VCTRL, held)

    # once more if the measured bands move the ends of the range
    used = set(used_bands(tables, vdd).values())
    for band in sorted(used - set(range(min(full), max(full) + 1))):
        tables[band] = blocks.tuning(corner, band, blocks.TUNING_VCTRL, held)
        full.add(band)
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
    return tables, used, sorted(full), check


def loop_dynamics(tables, pump, filter_values, used):
    """Bandwidth and peaking of the linear loop for each reference, in the band the search
    chooses and at that band's lock voltage."""
    r1, c1, c2 = filter_values
    rows = []
    for reference in REFERENCES_HZ:
        band = used[reference]
        shape = blocks.curve(*tables[band]) if band in tables else (
            lambda v, band=band: blocks.band_frequency(tables, band, v))
        vctrl = blocks.lock_voltage(shape, steps.DIVIDE * reference, blocks.COARSE_VCTRL[0], blocks.COARSE_VCTRL[-1])
        if vctrl is None:
            raise spice.SimulationError(f"band {band} does not reach {steps.DIVIDE * reference / 1e9:.4f} GHz "
                                        f"over vctrl {blocks.COARSE_VCTRL[0]} to {blocks.COARSE_VCTRL[-1]} V")
        gain = blocks.local_gain(shape, vctrl)
        pump_gain = float(np.interp(vctrl, pump.vctrl_v, pump.gain_c_per_s))
        bandwidth, peaking = linear.closed_loop(pump_gain, gain, r1, c1, c2, steps.DIVIDE)
        rows.append({"reference": reference, "band": band, "vctrl": vctrl, "kvco": gain, "pump_gain": pump_gain,
                     "bandwidth": bandwidth, "peaking": peaking})
    return rows


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def settled_at(track, what):
    try:
        return blocks.settling_after(track["time"], track["frequency"], COLD_TOLERANCE_HZ) - blocks.ENABLE_AT
    except ValueError as failure:
        raise spice.SimulationError(f"{what}: {failure}, so the amplitude loop has not settled") from None


def log_cpu(spent):
    before = 0.0
    parts = []
    for part, total in spent.items():
        parts.append(f"{part} {total - before:.0f} s")
        before = total
    log("CPU " + ", ".join(parts) + f", total {before:.0f} s")


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    spent = {}

    # filter and preset
    r1, c1, c2, fit_error = blocks.filter_values(corner)
    preset_v, preset_ohm = blocks.preset_source(corner)
    log(f"filter R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF "
        f"(worst impedance error {fit_error * 100:.2f} %), preset {preset_v:.4f} V through {preset_ohm / 1e3:.2f} kohm")
    spent["filter and preset"] = cpu_seconds()

    # bias, then the oscillator from cold and from standby
    bias = blocks.bias_start(corner)
    log(f"bias current {bias['current'] * 1e6:.2f} uA after a delay of {bias['delay'] * 1e9:.1f} ns "
        f"and tau {bias['tau'] * 1e9:.1f} ns, within {blocks.BIAS_SETTLED * 100:.0f} % at "
        f"{bias['bias_delay_s'] * 1e9:.1f} ns")
    cold = blocks.oscillator_run(corner, 16, None, blocks.COLD_STOP, "cold")
    held = cold["held"]
    log("held nodes at the end of the cold start: " + ", ".join(f"{node} {value:.4f} V"
                                                               for node, value in held.items()))
    cold_settling = settled_at(cold, "cold start")
    wait = OSCILLATOR_WAIT_CYCLES * 4 / max(REFERENCES_HZ)
    log(f"cold start: frequency within {COLD_TOLERANCE_HZ / 1e6:.1f} MHz of its final value "
        f"{cold_settling * 1e9:.1f} ns after enable, against the search's wait of {wait * 1e9:.1f} ns")
    if cold_settling > wait:
        raise spice.SimulationError("the oscillator settles from cold after the search has begun, which the "
                                    "model's restart parameters do not describe")
    try:
        switch_step = blocks.switch_step(cold["time"], cold["frequency"], cold["opened"])
    except ValueError as failure:
        raise spice.SimulationError(f"cold start: {failure}") from None
    log(f"tail-gate switch opens {(cold['opened'] - blocks.ENABLE_AT) * 1e9:.1f} ns after enable, then the "
        f"frequency moves by up to {switch_step / 1e6:+.2f} MHz from its mean over the {blocks.SWITCH_BEFORE * 1e9:.0f} ns "
        f"before, against the search's half count of {COLD_TOLERANCE_HZ / 1e6:.1f} MHz")
    if abs(switch_step) > COLD_TOLERANCE_HZ:
        raise spice.SimulationError("the tail-gate switch moves the frequency by more than half a count of the search")
    if bias["bias_delay_s"] > BIAS_WAIT_CYCLES * 4 / max(REFERENCES_HZ):
        raise spice.SimulationError("the bias settles after the controller enables the oscillator")
    standby = blocks.standby_held(corner, 16, held)
    log("held nodes in standby: " + ", ".join(f"{node} {value:.4f} V" for node, value in standby.items()))
    restart = blocks.oscillator_run(corner, 16, standby, blocks.RESTART_STOP, "restart")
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
    spent["bias and oscillator start"] = cpu_seconds()

    # tuning
    tables, used, full, check = tuning_tables(corner, held)
    for band, (vctrl, frequency) in sorted(tables.items()):
        log(f"band {band:2d}: " + " ".join(f"{v:.3f} V {f / 1e9:.5f}" for v, f in zip(vctrl, frequency)))
    if check:
        log(f"band {check['band']} interpolated from the other bands in 1/f^2: largest frequency error "
            f"{check['error_hz'] / 1e6:.2f} MHz, local gain {check['gain_error'] * 100:.1f} %")
    spent["tuning"] = cpu_seconds()

    # pump
    pump = Pump(**pump_bench.measure(corner))
    static = 0.5 * (pump.up_a + pump.down_a)
    log("pulsed pump gain " + ", ".join(f"{v:.2f} V {g * 1e3:.4f} fC/ps ({g / i:.2f} of the static current)"
                                        for v, g, i in zip(pump.vctrl_v, pump.gain_c_per_s, static)))
    spent["pump"] = cpu_seconds()

    parameters = Parameters(vdd=vdd, divide=steps.DIVIDE, r1_ohm=r1, c1_f=c1, c2_f=c2, preset_v=preset_v,
                            preset_ohm=preset_ohm, pump=pump, tuning=tables,
                            bias_delay_s=bias["bias_delay_s"],
                            oscillator_delay_s=fitted["oscillator_delay_s"],
                            amplitude_tau_s=fitted["amplitude_tau_s"],
                            amplitude_shift_hz=fitted["amplitude_shift_hz"])
    path = os.path.join(corner.folder, "parameters.json")
    parameters.to_json(path)

    # linear loop over the reference range
    rows = loop_dynamics(tables, pump, (r1, c1, c2), used)
    for row in rows:
        model_gain = parameters.local_gain(row["band"], row["vctrl"])
        log(f"{row['reference'] / 1e6:.2f} MHz: band {row['band']}, lock at {row['vctrl']:.4f} V, "
            f"Kvco {row['kvco'] / 1e6:.1f} MHz/V (model {model_gain / 1e6:.1f}), "
            f"pump {row['pump_gain'] * 1e3:.4f} fC/ps, bandwidth {row['bandwidth'] / 1e6:.3f} MHz, "
            f"peaking {row['peaking']:.3f} dB")
    # the switch opening in lock, after a restart whose relock ends before it
    switch_error = max(np.max(np.abs(linear.error_frequency_step(row["pump_gain"], row["kvco"], r1, c1, c2,
                                                                  steps.DIVIDE, SWITCH_RESPONSE_S)))
                       * abs(switch_step) / (steps.DIVIDE * row["reference"]) for row in rows)
    log(f"a {switch_step / 1e6:+.2f} MHz step of the oscillator in lock peaks at {switch_error * 1e12:.2f} ps "
        f"of phase error, against the lock's {LOCK_TOLERANCE_S * 1e12:.0f} ps")
    if switch_error > LOCK_TOLERANCE_S:
        raise spice.SimulationError("the tail-gate switch throws a locked loop out of lock")
    bandwidths = [row["bandwidth"] for row in rows]
    peaking = max(row["peaking"] for row in rows)
    spent["linear loop"] = cpu_seconds()

    print(f"bandwidth_min_mhz = {min(bandwidths) / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {max(bandwidths) / 1e6:.4f}")
    print(f"peaking_db = {peaking:.4f}", flush=True)

    # RTL with the model
    try:
        figures = cosim_model.run(path, os.path.join(corner.folder, "cosim"))
    finally:
        spent["RTL with the model"] = cpu_seconds()
        log_cpu(spent)
    print(f"cold_start_us = {figures['cold_start_us']:.4f}")
    print(f"relock_us = {figures['relock_us']:.4f}")
    log(f"worst cold start at {figures['cold_start_reference_hz'] / 1e6:.2f} MHz, "
        f"worst relock at {figures['relock_reference_hz'] / 1e6:.2f} MHz")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, ImportError, RuntimeError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
