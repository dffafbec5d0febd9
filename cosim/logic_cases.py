import dataclasses
import os
import random

import cocotb

from cosim.harness import (BAND, CAL_DONE, CAL_FAIL, COUNT, CTRL, ENABLE, ID, IDENTIFIER, LOCKCFG, LOCKED, LOSS,
                           MANUAL, RECAL, STANDBY, STATUS, Bench, IdealCounter, count_hz, state_name,
                           step_reference)
from model.drift import blend
from model.lock import lock_instant
from model.loop import CountOffsets, Loop
from model.parameters import Parameters

NOMINAL_HZ = 250e6
FIRST_TRIAL = 0b10000
# a search window is a clear, a mark and 16 cycles; in tracking each mark closes one window and opens the next
SEARCH_WINDOW = 18
WINDOW = 16
SEARCH_CYCLES = 6 * SEARCH_WINDOW
COLD_LIMIT = 12 + 20 + SEARCH_CYCLES + 300
LOCK_WINDOWS_CYCLES = 4 * WINDOW + 20
SETTLE_AFTER_LOCK = 120
STANDBY_CYCLES = 40
RELEASE_CYCLES = 8
CK90_PERIOD_S = 1 / 4e9
DITHER_SEED = 20
DITHER_WINDOWS = 2000


def parameters(name="COSIM_PARAMETERS"):
    return Parameters.from_json(os.environ[name])


def count_offsets():
    return CountOffsets.from_json(os.environ["COSIM_COUNT_OFFSETS"], "tt")


class Metastable(Loop):
    """A counter at its metastable point, reading one high in one window of eight."""

    def window_offset(self, frequency_hz, phase):
        return super().window_offset(frequency_hz, phase) + (1 if self.windows % 8 == 7 else 0)


class Dithered(Loop):
    """Every mark decided one ck90 edge early with probability early, as near the retiming flop's decision point."""

    def __init__(self, *arguments, early, seed=DITHER_SEED, **options):
        super().__init__(*arguments, **options)
        self.early = early
        self.random = random.Random(seed)
        self.marks = 0
        self.early_marks = 0

    def mark_lead(self):
        self.marks += 1
        if self.random.random() < self.early:
            self.early_marks += 1
            return 1
        return 0


async def started(dut, reference_hz=NOMINAL_HZ, parameter_file="COSIM_PARAMETERS", plant=Loop, **options):
    table = parameters(parameter_file)
    options.setdefault("count_offsets", count_offsets())
    bench = Bench(dut, plant(table, reference_hz, **options))
    bench.parameters = table
    bench.offset_hz = options.get("frequency_offset_hz", 0.0)
    await bench.reset()
    return bench


def rises(bench, name, since=0):
    return [cycle for cycle, value in bench.edges(name, since) if value]


def falls(bench, name, since=0):
    return [cycle for cycle, value in bench.edges(name, since) if not value]


def band_errors(bench):
    """Frequency error at the preset voltage of every band, in counts."""
    loop = bench.plant
    target = 32 * loop.reference_hz
    unit = count_hz(loop.reference_hz)
    table = bench.parameters
    return {band: (table.frequency(band, table.preset_v) + bench.offset_hz - target) / unit for band in range(32)}


def allowed_bands(errors):
    """Bands that the search may choose: within half the local step plus one count of the target."""
    above = [band for band in errors if errors[band] >= 0]
    below = [band for band in errors if errors[band] < 0]
    if not above:
        return {min(errors, key=lambda band: abs(errors[band]))}
    if not below:
        return {min(errors, key=lambda band: abs(errors[band]))}
    upper = max(above, key=lambda band: -errors[band])
    lower = min(below, key=lambda band: -errors[band])
    step = errors[upper] - errors[lower]
    return {band for band in (upper, lower) if abs(errors[band]) <= step / 2 + 1}


async def lock(bench, limit=COLD_LIMIT):
    """Enables the controller and waits for locked; returns the cycle of the enable write."""
    await bench.write(CTRL, ENABLE)
    enabled = bench.cycle - 1
    taken = await bench.run_until(lambda values: values["locked"], limit)
    assert taken is not None, f"no lock within {limit} cycles of enable (state {state_name(await bench.status())})"
    return enabled


async def check_locked_band(bench):
    errors = band_errors(bench)
    allowed = allowed_bands(errors)
    band = bench.last("band")
    assert band in allowed, (f"band {band} chosen, {errors[band]:.2f} counts off at the preset voltage; "
                             f"allowed {sorted(allowed)}")
    status = await bench.status()
    assert status & CAL_DONE and not status & CAL_FAIL, f"status {status:#06x} after lock"
    assert state_name(status) == "track", f"state {state_name(status)} after lock"


async def check_phase(bench, cycles=SETTLE_AFTER_LOCK):
    await bench.step(cycles)
    loop = bench.plant
    assert loop.errors, "no phase errors recorded while tracking"
    times, errors = zip(*loop.errors)
    lock_instant(list(times), list(errors))
    assert 0.3 <= loop.vctrl <= 0.9, f"vctrl {loop.vctrl:.3f} V in lock, outside 0.3 to 0.9 V"
    status = await bench.status()
    assert status & LOCKED and not status & LOSS, f"status {status:#06x} in lock"


def search_trials(bench, since):
    """Band codes of the windows opened from cycle since on, in order."""
    return [values["band"] for cycle, _, values in bench.trace if cycle >= since and values["cnt_clr"]
            and values["cp_preset"]]


async def cold_start(dut, reference_hz, **options):
    bench = await started(dut, reference_hz, **options)
    await lock(bench)
    await check_locked_band(bench)
    await check_phase(bench)
    return bench


@cocotb.test()
async def cold_start_243p75(dut):
    await cold_start(dut, 243.75e6)


@cocotb.test()
async def cold_start_250(dut):
    await cold_start(dut, 250e6)


@cocotb.test()
async def cold_start_256p25(dut):
    await cold_start(dut, 256.25e6)


def offset_to(reference_hz, band_low, band_high, counts):
    """Offset that puts the target counts (in count units) above the midpoint of two bands' preset frequencies."""
    table = parameters()
    middle = (table.frequency(band_low, table.preset_v) + table.frequency(band_high, table.preset_v)) / 2
    return 32 * reference_hz + counts * count_hz(reference_hz) - middle


async def boundary(dut, band_low, band_high, counts):
    offset = offset_to(NOMINAL_HZ, band_low, band_high, counts)
    await cold_start(dut, NOMINAL_HZ, frequency_offset_hz=offset)


@cocotb.test()
async def boundary_15_16_below(dut):
    await boundary(dut, 15, 16, -0.1)


@cocotb.test()
async def boundary_15_16_above(dut):
    await boundary(dut, 15, 16, 0.1)


@cocotb.test()
async def boundary_7_8_below(dut):
    await boundary(dut, 7, 8, -0.1)


@cocotb.test()
async def boundary_7_8_above(dut):
    await boundary(dut, 7, 8, 0.1)


@cocotb.test()
async def boundary_23_24_below(dut):
    await boundary(dut, 23, 24, -0.1)


@cocotb.test()
async def boundary_23_24_above(dut):
    await boundary(dut, 23, 24, 0.1)


@cocotb.test()
async def band_16_below(dut):
    await boundary(dut, 16, 16, -0.1)


@cocotb.test()
async def band_16_above(dut):
    await boundary(dut, 16, 16, 0.1)


async def standby_then_search(bench, at_cycle):
    """Writes standby at_cycle cycles after enable, releases it and expects a whole new search and a lock."""
    await bench.write(CTRL, ENABLE)
    await bench.step(at_cycle)
    await bench.write(CTRL, ENABLE | STANDBY)
    await bench.step(STANDBY_CYCLES)
    status = await bench.status()
    assert state_name(status) == "standby", f"state {state_name(status)} after standby during start-up"
    assert not status & (CAL_DONE | CAL_FAIL | LOCKED), f"status {status:#06x} in an aborted standby"
    for name in ("vco_en", "div_en", "cp_en", "cnt_mark", "aac_fast"):
        assert not bench.last(name), f"{name} high in standby"
    released = bench.cycle
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    assert taken is not None, "no lock after standby during start-up was released"
    trials = search_trials(bench, released)
    assert len(trials) >= 5 and trials[0] == FIRST_TRIAL, f"no whole search after release: windows {trials}"
    await check_locked_band(bench)
    await check_phase(bench)


@cocotb.test()
async def standby_in_bias(dut):
    bench = await started(dut)
    await standby_then_search(bench, 5)


@cocotb.test()
async def standby_in_oscillator(dut):
    bench = await started(dut)
    await standby_then_search(bench, 12 + 10)


async def standby_in_window(dut, window):
    bench = await started(dut)
    await standby_then_search(bench, 12 + 20 + SEARCH_WINDOW * window + 9)


@cocotb.test()
async def standby_in_window_1(dut):
    await standby_in_window(dut, 0)


@cocotb.test()
async def standby_in_window_2(dut):
    await standby_in_window(dut, 1)


@cocotb.test()
async def standby_in_window_3(dut):
    await standby_in_window(dut, 2)


@cocotb.test()
async def standby_in_window_4(dut):
    await standby_in_window(dut, 3)


@cocotb.test()
async def standby_in_window_5(dut):
    await standby_in_window(dut, 4)


@cocotb.test()
async def standby_in_window_6(dut):
    await standby_in_window(dut, 5)


@cocotb.test()
async def standby_while_settling(dut):
    # after the search, before the lock detector has seen three good windows
    bench = await started(dut)
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["cp_en"], COLD_LIMIT)
    assert taken is not None, "the search did not finish"
    band = bench.last("band")
    await bench.step(20)
    assert not bench.last("locked"), "locked before three windows"
    await bench.write(CTRL, ENABLE | STANDBY)
    await bench.step(STANDBY_CYCLES)
    status = await bench.status()
    assert state_name(status) == "standby" and status & CAL_DONE, f"status {status:#06x} in standby while settling"
    released = bench.cycle
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    assert taken is not None, "no lock after standby while settling"
    assert not search_trials(bench, released), "searched again after a standby that followed a finished search"
    assert bench.last("band") == band, "band changed across standby"
    await check_locked_band(bench)
    await check_phase(bench)


async def enter_standby(bench):
    await bench.write(CTRL, ENABLE | STANDBY)
    await bench.step(2)
    status = await bench.status()
    assert state_name(status) == "standby", f"state {state_name(status)} after standby while tracking"
    assert not bench.last("locked") and not status & LOCKED, "locked still set in standby"
    assert not status & LOSS, "standby set the loss-of-lock bit"
    assert status & CAL_DONE, "standby from tracking cleared cal done"


@cocotb.test()
async def recal_in_standby(dut):
    bench = await started(dut)
    await lock(bench)
    await enter_standby(bench)
    await bench.write(CTRL, ENABLE | STANDBY | RECAL)
    await bench.step(STANDBY_CYCLES)
    control = await bench.read(CTRL)
    assert not control & RECAL, f"recal still set ({control:#06x})"
    released = bench.cycle
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    assert taken is not None, "no lock after recal during standby"
    trials = search_trials(bench, released)
    assert len(trials) >= 5 and trials[0] == FIRST_TRIAL, f"no whole search after recal in standby: windows {trials}"
    await check_locked_band(bench)
    await check_phase(bench)


@cocotb.test()
async def recal_while_tracking(dut):
    bench = await started(dut)
    await lock(bench)
    requested = bench.cycle
    await bench.write(CTRL, ENABLE | RECAL)
    await bench.step(2)
    assert not bench.last("locked"), "locked still set during recal"
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    assert taken is not None, "no lock after recal"
    trials = search_trials(bench, requested)
    assert len(trials) >= 5 and trials[0] == FIRST_TRIAL, f"no whole search after recal: windows {trials}"
    await check_locked_band(bench)


@cocotb.test()
async def relock(dut):
    bench = await started(dut, 243.75e6)
    await lock(bench)
    await check_phase(bench)
    band = bench.last("band")
    await enter_standby(bench)
    await bench.step(round(20e-6 / bench.period))
    released = bench.cycle
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["locked"], LOCK_WINDOWS_CYCLES + 20)
    assert taken is not None, "no lock after standby release"
    pump_on = rises(bench, "cp_en", released)[0]
    dut._log.info(f"window counts after release: {bench.window_counts(released)}")
    windows = len(bench.window_counts(pump_on))
    assert windows == 2, f"locked {bench.cycle - pump_on} cycles after the pump came on, after {windows} windows"
    locked_s = bench.time_of(bench.cycle - 1) - bench.time_of(released)
    assert locked_s <= 1e-6, f"locked {locked_s * 1e6:.3f} us after the release write"
    dut._log.info(f"locked {bench.cycle - released} cycles, {locked_s * 1e6:.3f} us after the release write")
    assert not search_trials(bench, released), "standby release searched again"
    assert bench.last("band") == band, f"band {bench.last('band')} after release, {band} before"
    await check_phase(bench)
    first_error_time = bench.plant.errors[0][0]
    times, errors = zip(*bench.plant.errors)
    relock_s = lock_instant(list(times), list(errors)) - bench.time_of(released)
    dut._log.info(f"relock to 20 ps in {relock_s * 1e6:.3f} us, first phase error at "
                  f"{(first_error_time - bench.time_of(released)) * 1e6:.3f} us")


@cocotb.test()
async def loss_of_lock(dut):
    bench = await started(dut)
    await lock(bench)
    await check_phase(bench)
    # the oscillator cannot follow 5 % more than the highest reference
    step_reference(bench.plant, 1.05 * 256.25e6)
    taken = await bench.run_until(lambda values: not values["locked"], 4 * WINDOW)
    assert taken is not None, "locked held with the reference out of range"
    status = await bench.status()
    assert status & LOSS, f"loss of lock not set ({status:#06x})"
    await bench.step(5 * WINDOW)
    status = await bench.status()
    assert status & LOSS and not status & LOCKED, f"status {status:#06x} out of range"
    await bench.write(STATUS, LOSS)
    status = await bench.status()
    assert not status & LOSS, "loss of lock not cleared by writing 1"
    step_reference(bench.plant, NOMINAL_HZ)
    taken = await bench.run_until(lambda values: values["locked"], 40 * WINDOW)
    assert taken is not None, "no lock after the reference came back"


DRIFT_WINDOWS = 40
DRIFT_STEPS = 80


@cocotb.test()
async def drift_past_the_fine_range(dut):
    """A part searched cold and warmed to the hot end, whose tuning then needs vctrl beyond 0.9 V."""
    bench = await started(dut)
    await lock(bench)
    await check_phase(bench)
    loop = bench.plant
    band = bench.last("band")
    drifted = parameters("COSIM_DRIFTED")
    moved = bench.cycle
    for step in range(1, DRIFT_STEPS + 1):
        loop.use_parameters(blend(bench.parameters, drifted, band, step / DRIFT_STEPS))
        await bench.step(DRIFT_WINDOWS * WINDOW // DRIFT_STEPS)
    await bench.step(10 * WINDOW)
    fell = falls(bench, "locked", moved)
    vwin_fell = falls(bench, "vwin", moved)
    counts = bench.window_counts(moved)
    dut._log.info(f"band {band}: vctrl {loop.vctrl:.3f} V at the end, locked fell at {fell}, vwin fell at "
                  f"{vwin_fell}, window errors {[count - 1024 for count in counts]}")
    assert fell, "locked held through the drift"
    assert not rises(bench, "locked", fell[0]), "locked rose again on the drifted tuning"
    assert vwin_fell or any(abs(sum(count - 1024 for count in counts[max(0, end - 16):end])) > 2
                            for end in range(1, len(counts) + 1)), "neither vwin nor the 16-window sum saw the drift"
    status = await bench.status()
    assert not status & LOCKED and status & LOSS, f"status {status:#06x} after the drift"


async def expect_cal_fail(bench):
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    assert taken is None, "locked with no band within the cal-fail tolerance"
    status = await bench.status()
    assert status & CAL_FAIL and not status & CAL_DONE, f"status {status:#06x}, cal fail expected"
    assert state_name(status) == "fail", f"state {state_name(status)} after a failed search"
    assert not bench.last("cp_en"), "pump enabled after a failed search"


@cocotb.test()
async def cal_fail_between_bands(dut):
    table = parameters("COSIM_WIDE_STEPS")
    middle = (table.frequency(10, table.preset_v) + table.frequency(11, table.preset_v)) / 2
    bench = await started(dut, parameter_file="COSIM_WIDE_STEPS",
                          frequency_offset_hz=32 * NOMINAL_HZ - middle)
    await expect_cal_fail(bench)


@cocotb.test()
async def cal_fail_out_of_range(dut):
    bench = await started(dut, frequency_offset_hz=1.5e9)
    await expect_cal_fail(bench)
    requested = bench.cycle
    await bench.write(CTRL, ENABLE | RECAL)
    await bench.step(30)
    status = await bench.status()
    assert not status & CAL_FAIL, f"cal fail not cleared by recal ({status:#06x})"
    await expect_cal_fail(bench)
    trials = search_trials(bench, requested)
    assert len(trials) >= 5 and trials[0] == FIRST_TRIAL, f"recal after cal fail did not search again: {trials}"


async def stuck(dut, offset_hz):
    table = parameters("COSIM_FLAT_TUNING")
    offset = 32 * NOMINAL_HZ + offset_hz - table.frequency(16, table.preset_v)
    bench = await started(dut, parameter_file="COSIM_FLAT_TUNING", plant=Metastable, frequency_offset_hz=offset)
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["cp_en"], COLD_LIMIT)
    assert taken is not None, "the search did not finish"
    tracking = bench.cycle
    await bench.step(40 * WINDOW)
    dut._log.info(f"window counts while tracking: {bench.window_counts(tracking)}")
    declared = rises(bench, "locked", tracking)
    assert not declared, (f"lock declared {len(declared)} times with the loop {offset_hz / 1e6:+.0f} MHz off, "
                          f"first at cycle {declared[0]}")


@cocotb.test()
async def stuck_10mhz(dut):
    await stuck(dut, 10e6)


@cocotb.test()
async def stuck_10mhz_slow(dut):
    await stuck(dut, -10e6)


@cocotb.test()
async def counter_limit_above_search(dut):
    # every band that the search visits for an in-range reference runs below the limit
    bench = await started(dut, 256.25e6, counter_limit_hz=4.2e9)
    await lock(bench)
    await check_locked_band(bench)
    await check_phase(bench)


@cocotb.test()
async def counter_limit_in_search(dut):
    # the second window (band 8) overspeeds, so the search must report cal fail or still lock correctly
    bench = await started(dut, NOMINAL_HZ, counter_limit_hz=4.1e9)
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    status = await bench.status()
    if taken is None:
        assert status & CAL_FAIL, f"neither lock nor cal fail ({status:#06x}, state {state_name(status)})"
    else:
        await check_locked_band(bench)


@cocotb.test()
async def enable_order(dut):
    bench = await started(dut)
    enabled = await lock(bench)

    def rises(name, since):
        return [cycle for cycle, value in bench.edges(name, since) if value]

    def falls(name, since):
        return [cycle for cycle, value in bench.edges(name, since) if not value]

    bias = rises("bias_en", enabled)[0]
    assert rises("cp_preset", enabled)[0] == bias, "preset not applied with the bias"
    assert rises("vco_en", enabled) == [bias + 12], f"vco_en rose at {rises('vco_en', enabled)}, bias at {bias}"
    assert rises("div_en", enabled) == [bias + 12], "div2q not started with the oscillator"
    assert rises("cnt_clr", enabled)[0] == bias + 32, "first window not 20 cycles after the oscillator"
    assert rises("cp_en", enabled) == falls("cp_preset", enabled), "pump not enabled on the edge that ends preset"

    await check_phase(bench)
    band = bench.last("band")
    entered = bench.cycle
    await enter_standby(bench)
    for name in ("vco_en", "div_en", "cp_en"):
        assert falls(name, entered) == falls("vco_en", entered), f"{name} did not fall with vco_en"
    assert not falls("bias_en", entered), "bias turned off in standby"
    await bench.step(20)

    released = bench.cycle
    await bench.write(CTRL, ENABLE)
    await bench.step(LOCK_WINDOWS_CYCLES)
    start = rises("vco_en", released)
    assert len(start) == 1 and rises("div_en", released) == start, "oscillator and div2q not restarted together"
    assert rises("cp_en", released) == [start[0] + 8], (f"cp_en rose at {rises('cp_en', released)}, "
                                                        f"oscillator at {start}")
    assert not rises("cp_preset", released), "preset applied on release"
    assert not rises("cnt_mark", released) or rises("cnt_mark", released)[0] > start[0] + 8, "window before release"
    assert bench.last("band") == band, "band changed on release"

    disabled = bench.cycle
    await bench.write(CTRL, 0)
    await bench.step(2)
    off = {name: bench.last(name) for name in ("bias_en", "vco_en", "div_en", "cp_en", "cp_preset", "cnt_mark",
                                                "cnt_clr", "aac_fast", "locked")}
    assert not any(off.values()), f"outputs still on after disable: {off}"
    assert len({cycle for name in ("bias_en", "vco_en", "div_en", "cp_en") for cycle in falls(name, disabled)}) == 1, \
        "disable did not turn every enable off on one edge"
    assert bench.last("band") == 0b11111, "band not back to the slowest after disable"


@cocotb.test()
async def registers(dut):
    bench = await started(dut)
    assert await bench.read(ID) == IDENTIFIER, "identifier"
    assert await bench.read(LOCKCFG) == 0x4699, "lock configuration default"
    assert await bench.read(BAND) == 0b11111, "band reset value"
    status = await bench.status()
    assert status == 0, f"status {status:#06x} after reset"

    await bench.write(BAND, 0b00101)
    assert await bench.read(BAND) == 0b11111, "band written without manual band"

    await bench.write(CTRL, MANUAL)
    await bench.write(BAND, 15)
    assert await bench.read(BAND) == 15, "manual band not written"
    await bench.write(CTRL, MANUAL | ENABLE)
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    assert taken is not None, "no lock on manual band 15"
    assert not search_trials(bench, 0), "searched with manual band set"
    assert bench.last("band") == 15, "manual band not kept"

    await bench.write(CTRL, MANUAL | ENABLE | RECAL)
    await bench.step()
    control = await bench.read(CTRL)
    assert control == MANUAL | ENABLE, f"recal did not clear itself ({control:#06x})"

    await bench.write(LOCKCFG, 0x2691)
    assert await bench.read(LOCKCFG) == 0x2691, "lock configuration not written"
    status = await bench.status()
    assert status & LOCKED == bench.last("locked"), "locked in status differs from the output"


@cocotb.test()
async def counter_high_at_lock(dut):
    bench = await started(dut, plant=Metastable)
    await lock(bench)
    await check_locked_band(bench)
    held = bench.cycle
    await bench.step(40 * WINDOW)
    counts = bench.window_counts(held)
    dut._log.info(f"window counts after lock: {counts}")
    assert counts.count(1025) >= 4, f"the counter did not read high in lock: {counts}"
    assert not falls(bench, "locked", held), f"locked fell at cycles {falls(bench, 'locked', held)}"
    status = await bench.status()
    assert status & LOCKED and not status & LOSS, f"status {status:#06x} after 40 windows in lock"


@cocotb.test()
async def gate_phase_sweep(dut):
    missed = []
    for step in range(8):
        bench = await started(dut, gate_delay_s=step / 8 * CK90_PERIOD_S)
        await bench.write(CTRL, ENABLE)
        taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
        if taken is not None:
            held = bench.cycle
            await bench.step(10 * WINDOW)
            if falls(bench, "locked", held):
                taken = None
        phase = bench.plant.gate_phase
        dut._log.info(f"gate delay {step}/8 of a ck90 period: gate phase {phase:.3f}, "
                      f"{'locked' if taken is not None else 'no lock held'}, counts {bench.window_counts()[-4:]}")
        if taken is None:
            missed.append(f"{step}/8 (phase {phase:.3f})")
    assert not missed, f"no lock held for 10 windows at gate delays {', '.join(missed)}"


def stuck_table(table, frequency_hz):
    """Every band flat at one frequency, so the loop cannot pull it."""
    vctrl = [0.0, table.vdd]
    return dataclasses.replace(table, tuning={band: (vctrl, [frequency_hz, frequency_hz]) for band in range(32)})


async def relock_into(dut, counts, delay_s):
    bench = await started(dut, gate_delay_s=delay_s)
    await lock(bench)
    await bench.step(4 * WINDOW)
    await enter_standby(bench)
    await bench.step(STANDBY_CYCLES)
    loop = bench.plant
    loop.use_parameters(stuck_table(bench.parameters, 32 * loop.reference_hz + counts * count_hz(loop.reference_hz)))
    released = bench.cycle
    await bench.write(CTRL, ENABLE)
    await bench.step(RELEASE_CYCLES + 20 * WINDOW)
    return bench, released


@cocotb.test()
async def relock_into_stuck(dut):
    declared = []
    for counts in (1.28, -1.28, 1.5, -1.5):
        for step in range(4):
            bench, released = await relock_into(dut, counts, step / 4 * CK90_PERIOD_S)
            window_counts = bench.window_counts(released)
            dut._log.info(f"stuck {counts:+.2f} counts, gate delay {step}/4: counts {window_counts}")
            if rises(bench, "locked", released):
                declared.append(f"{counts:+.2f} counts at gate delay {step}/4")
    assert not declared, f"lock declared after release into a stuck loop: {', '.join(declared)}"


@cocotb.test()
async def relock_release_steps(dut):
    late = []
    for latency in (2, 3, 4):
        for step in range(4):
            bench = await started(dut, 252e6, gate_delay_s=step / 4 * CK90_PERIOD_S)
            await lock(bench)
            await enter_standby(bench)
            await bench.step(STANDBY_CYCLES)
            bench.plant.release_latency_cycles = latency
            released = bench.cycle
            await bench.write(CTRL, ENABLE)
            taken = await bench.run_until(lambda values: values["locked"], LOCK_WINDOWS_CYCLES + 20)
            counts = bench.window_counts(released)
            dut._log.info(f"release {latency} VCO cycles late, gate delay {step}/4: counts {counts}")
            if taken is None or len(bench.window_counts(rises(bench, "cp_en", released)[0])) != 2:
                late.append(f"{latency} cycles at gate delay {step}/4 ({counts})")
                continue
            locked_s = bench.time_of(bench.cycle - 1) - bench.time_of(released)
            if locked_s > 1e-6:
                late.append(f"{latency} cycles at gate delay {step}/4 ({locked_s * 1e6:.3f} us)")
    assert not late, f"relock took more than two windows: {'; '.join(late)}"


@cocotb.test()
async def relock_standby_before_lock(dut):
    bench = await started(dut)
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["cp_en"], COLD_LIMIT)
    assert taken is not None, "the search did not finish"
    await bench.step(2 * WINDOW)
    assert not bench.last("locked"), "locked before three windows"
    await bench.write(CTRL, ENABLE | STANDBY)
    await bench.step(STANDBY_CYCLES)
    released = bench.cycle
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    assert taken is not None, "no lock after the release"
    pump_on = rises(bench, "cp_en", released)[0]
    windows = len(bench.window_counts(pump_on))
    assert windows >= 3, (f"locked {bench.cycle - pump_on} cycles after the pump came on, after {windows} windows, "
                          "so the relock count was used")


@cocotb.test()
async def relock_recal_in_standby(dut):
    bench = await started(dut)
    await lock(bench)
    await enter_standby(bench)
    await bench.write(CTRL, ENABLE | STANDBY | RECAL)
    await bench.step(STANDBY_CYCLES)
    released = bench.cycle
    await bench.write(CTRL, ENABLE)
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    assert taken is not None, "no lock after recal in standby"
    pump_on = rises(bench, "cp_en", released)[0]
    windows = len(bench.window_counts(pump_on))
    assert windows >= 3, (f"locked {bench.cycle - pump_on} cycles after the pump came on, after {windows} windows, "
                          "so the relock count was used")


async def steady_error(dut, forced):
    for counts in (0.55, 0.6, 0.65):
        bench = await started(dut)
        await lock(bench)
        await check_phase(bench)
        loop = bench.plant
        band = bench.last("band")
        if forced:
            loop.vwin_force = True
        # the band cannot reach the reference, so vctrl runs to the rail a fraction of a count slow
        top = bench.parameters.frequency(band, bench.parameters.vdd)
        loop.frequency_offset_hz = 32 * loop.reference_hz - counts * count_hz(loop.reference_hz) - top
        stepped = bench.cycle
        await bench.step(50 * WINDOW)
        tail = bench.window_counts(stepped)[10:]
        mean = sum(tail) / len(tail) - 1024
        dut._log.info(f"{counts} count slow: vctrl {loop.vctrl:.3f} V, mean error {mean:+.3f} counts over the last "
                      f"{len(tail)} windows, locked fell at {falls(bench, 'locked', stepped)}, "
                      f"rose at {rises(bench, 'locked', stepped)}")
        assert abs(mean + counts) < 0.03, f"the loop sat {mean:+.3f} counts off, not {-counts}"
        status = await bench.status()
        assert not status & LOCKED and status & LOSS, f"status {status:#06x} after 50 windows {counts} count off"


@cocotb.test()
async def steady_error_at_rail(dut):
    await steady_error(dut, forced=False)


@cocotb.test()
async def steady_error_in_window(dut):
    await steady_error(dut, forced=True)


@cocotb.test()
async def aac_fast_cold_start(dut):
    bench = await started(dut)
    enabled = await lock(bench)
    clears = rises(bench, "cnt_clr", enabled)
    assert rises(bench, "aac_fast", enabled) == rises(bench, "vco_en", enabled), "bypass not closed with vco_en"
    assert len(clears) >= 6 and falls(bench, "aac_fast", enabled) == [clears[5]], \
        f"bypass opened at {falls(bench, 'aac_fast', enabled)}, sixth window cleared at {clears[5:6]}"

    # a part whose slowest band is just fast enough ends the search after the fifth window
    table = bench.parameters
    target = 32 * NOMINAL_HZ + 1.5 * count_hz(NOMINAL_HZ)
    bench = await started(dut, frequency_offset_hz=target - table.frequency(31, table.preset_v))
    enabled = await lock(bench)
    trials = search_trials(bench, enabled)
    assert len(trials) == 5 and bench.last("band") == 31, f"search windows {trials}, band {bench.last('band')}"
    assert falls(bench, "aac_fast", enabled) == rises(bench, "cp_en", enabled), \
        f"bypass opened at {falls(bench, 'aac_fast', enabled)}, tracking from {rises(bench, 'cp_en', enabled)}"


@cocotb.test()
async def aac_fast_release(dut):
    bench = await started(dut)
    await lock(bench)
    await enter_standby(bench)
    assert not bench.last("aac_fast"), "bypass closed in standby"
    await bench.step(STANDBY_CYCLES)
    released = bench.cycle
    await bench.write(CTRL, ENABLE)
    await bench.step(3 * WINDOW)
    start = rises(bench, "vco_en", released)
    assert rises(bench, "aac_fast", released) == start, "bypass not closed with the oscillator's restart"
    assert falls(bench, "aac_fast", released) == [start[0] + 6], \
        f"bypass opened at {falls(bench, 'aac_fast', released)}, oscillator at {start}"
    assert rises(bench, "cp_en", released) == [start[0] + RELEASE_CYCLES], "release not 8 cycles long"


@cocotb.test()
async def aac_fast_manual_band(dut):
    bench = await started(dut)
    await bench.write(CTRL, MANUAL)
    await bench.write(BAND, 16)
    enabled = bench.cycle
    await bench.write(CTRL, MANUAL | ENABLE)
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    assert taken is not None, "no lock on manual band 16"
    assert rises(bench, "aac_fast", enabled) == rises(bench, "vco_en", enabled), "bypass not closed with vco_en"
    assert falls(bench, "aac_fast", enabled) == rises(bench, "cp_en", enabled), \
        f"bypass opened at {falls(bench, 'aac_fast', enabled)}, tracking from {rises(bench, 'cp_en', enabled)}"


@cocotb.test()
async def aac_fast_recal(dut):
    bench = await started(dut)
    await lock(bench)
    requested = bench.cycle
    await bench.write(CTRL, ENABLE | RECAL)
    await bench.step(2)
    taken = await bench.run_until(lambda values: values["locked"], COLD_LIMIT)
    assert taken is not None, "no lock after recal"
    closed = rises(bench, "aac_fast", requested)
    clears = rises(bench, "cnt_clr", requested)
    assert len(closed) == 1 and closed[0] <= requested + 2, f"bypass closed at {closed} after recal at {requested}"
    searched = [cycle for cycle in clears if cycle > closed[0]]
    assert len(searched) >= 6 and falls(bench, "aac_fast", requested) == [searched[5]], \
        f"bypass opened at {falls(bench, 'aac_fast', requested)}, search windows cleared at {searched}"


async def dithered_marks(dut, early):
    bench = await started(dut, plant=Dithered, early=early)
    await lock(bench)
    await check_locked_band(bench)
    held = bench.cycle
    loop = bench.plant
    marks, early_marks = loop.marks, loop.early_marks
    await bench.step(DITHER_WINDOWS * WINDOW)
    errors = [count - 1024 for count in bench.window_counts(held)]
    marks, early_marks = loop.marks - marks, loop.early_marks - early_marks
    pairs = [errors[index] + errors[index - 1] for index in range(1, len(errors))]
    sums = [sum(errors[index - 16:index]) for index in range(16, len(errors) + 1)]
    dut._log.info(f"{early:.2f} of marks early: {early_marks} of {marks} marks early, {len(errors)} windows, errors "
                  f"-1/0/+1 {errors.count(-1)}/{errors.count(0)}/{errors.count(1)}, pairs {min(pairs)} to "
                  f"{max(pairs)}, 16-window sums {min(sums)} to {max(sums)}, locked fell at "
                  f"{falls(bench, 'locked', held)}")
    assert not falls(bench, "locked", held), f"locked fell at cycles {falls(bench, 'locked', held)}"
    status = await bench.status()
    assert status & LOCKED and not status & LOSS, f"status {status:#06x} after {len(errors)} dithered windows"
    assert len(errors) >= DITHER_WINDOWS, f"{len(errors)} windows in {DITHER_WINDOWS * WINDOW} cycles"
    expected = early * marks
    assert abs(early_marks - expected) < 5 * (expected * (1 - early)) ** 0.5, \
        f"{early_marks} of {marks} marks early, {expected:.0f} expected"
    assert errors.count(-1) and errors.count(1), "no window read one short and one long"


@cocotb.test()
async def dithered_marks_0p02(dut):
    await dithered_marks(dut, 0.02)


@cocotb.test()
async def dithered_marks_0p1(dut):
    await dithered_marks(dut, 0.1)


@cocotb.test()
async def dithered_marks_0p5(dut):
    await dithered_marks(dut, 0.5)


class ScriptedCounter(IdealCounter):
    """Counts that the bench chooses for each window, and a clear that leaves counter B at a chosen reading.

    Each counter counts steadily over its own window, so the open counter reads a part of a window
    at every mark.
    """

    def __init__(self, counts, after_clear_b):
        super().__init__()
        self.counts = list(counts)
        self.after_clear_b = after_clear_b
        self.window = -1

    def control(self, *, cnt_mark, cnt_clr, **controls):
        if cnt_mark and not self.mark and not cnt_clr:
            self.window += 1
        super().control(cnt_mark=cnt_mark, cnt_clr=cnt_clr, **controls)

    def advance(self, until_s):
        if self.clear:
            self.window = -1
            self.totals = [0.0, float(self.after_clear_b)]
            self.time = until_s
            self.count_a, self.count_b = 0, self.after_clear_b
            return
        if 0 <= self.window < len(self.counts):
            self.per_cycle = self.counts[self.window] / WINDOW
        super().advance(until_s)


@cocotb.test()
async def window_arithmetic(dut):
    # windows 1, 3, 5, 7 and 9 close counter A, which wraps in window 7, and B reads 4090 after the
    # clear, so it wraps in window 2
    counts = [1025, 1023, 1030, 1018, 1024, 1040, 1031, 1001, 1024]
    bench = Bench(dut, ScriptedCounter(counts, after_clear_b=4090))
    await bench.reset()
    await bench.write(CTRL, MANUAL)
    await bench.write(BAND, 12)
    await bench.write(CTRL, MANUAL | ENABLE)
    taken = await bench.run_until(lambda values: values["cp_en"], 100)
    assert taken is not None, "tracking not entered on a manual band"
    tracking = bench.cycle
    read = []
    while len(bench.window_counts(tracking)) < len(counts):
        await bench.step()
        if bench.last("cnt_mark") and bench.window_counts(tracking):
            await bench.step(4)
            read.append(await bench.read(COUNT))
    formed = bench.window_counts(tracking)
    dut._log.info(f"window counts {formed}, COUNT read {read}")
    assert formed == counts, f"the bench formed {formed} from the counters, {counts} counted"
    assert read == counts, f"COUNT read {read}, {counts} counted"
