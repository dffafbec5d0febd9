import json
import os

import cocotb

from cosim.harness import CTRL, ENABLE, STANDBY, Bench
from model.lock import lock_instant
from model.loop import CountOffsets, Loop
from model.parameters import Parameters

STANDBY_S = 20e-6
COLD_RUN_S = 8e-6
RELOCK_RUN_S = 4e-6
SETTLED_AFTER_LOCKED_S = 3e-6
LIMIT_S = 20e-6


def settle_time(errors, start_s):
    """Time from start_s to the lock instant of a list of (reference edge, phase error) pairs."""
    if not errors:
        raise ValueError("no phase errors recorded")
    times, values = zip(*errors)
    instant = lock_instant(list(times), list(values))
    if instant < start_s:
        raise ValueError(f"lock instant {instant:.3e} s before the start at {start_s:.3e} s")
    return instant - start_s


async def run_until_settled(bench, start_s, minimum_s):
    """Runs until locked has held SETTLED_AFTER_LOCKED_S and minimum_s has passed; False past LIMIT_S."""
    locked_at = None
    while bench.plant.time - start_s < LIMIT_S:
        await bench.step()
        if bench.last("locked"):
            if locked_at is None:
                locked_at = bench.plant.time
        else:
            locked_at = None
        elapsed = bench.plant.time - start_s
        if locked_at is not None and elapsed >= minimum_s and bench.plant.time - locked_at >= SETTLED_AFTER_LOCKED_S:
            return True
    return False


def locked_since(bench, cycle):
    """Time of the last rise of locked from cycle on."""
    rises = [entry for entry, value in bench.edges("locked", cycle) if value]
    if not rises:
        raise ValueError("locked never rose")
    return bench.time_of(rises[-1])


async def measure(dut, table, offsets, reference_hz):
    bench = Bench(dut, Loop(table, reference_hz, count_offsets=offsets))
    await bench.reset()
    outcome = {"reference_hz": reference_hz}

    await bench.write(CTRL, ENABLE)
    enabled = bench.time_of(bench.cycle - 1)
    if not await run_until_settled(bench, enabled, COLD_RUN_S):
        outcome["error"] = f"no lock within {LIMIT_S * 1e6:.0f} us of enable"
        return outcome
    outcome["cold_start_s"] = settle_time(bench.plant.errors, enabled)
    outcome["band"] = bench.last("band")
    outcome["vctrl_v"] = bench.plant.vctrl

    await bench.write(CTRL, ENABLE | STANDBY)
    await bench.step(round(STANDBY_S / bench.period))
    outcome["vctrl_standby_v"] = bench.plant.vctrl
    await bench.write(CTRL, ENABLE)
    write = bench.cycle - 1
    released = bench.time_of(write)
    if not await run_until_settled(bench, released, RELOCK_RUN_S):
        outcome["error"] = f"no lock within {LIMIT_S * 1e6:.0f} us of standby release"
        return outcome
    outcome["relock_phase_s"] = settle_time(bench.plant.errors, released)
    outcome["relock_locked_s"] = locked_since(bench, write) - released
    return outcome


@cocotb.test()
async def cold_start_and_relock(dut):
    table = Parameters.from_json(os.environ["COSIM_PARAMETERS"])
    offsets = CountOffsets.from_json(os.environ["COSIM_COUNT_OFFSETS"], os.environ["COSIM_CORNER"])
    references = [float(value) for value in os.environ["COSIM_REFERENCES"].split(",")]
    outcomes = []
    for reference_hz in references:
        outcome = await measure(dut, table, offsets, reference_hz)
        dut._log.info(f"{reference_hz / 1e6:.2f} MHz: {outcome}")
        outcomes.append(outcome)
    with open(os.path.join(os.environ["COSIM_RESULTS"], "model.json"), "w") as file:
        json.dump(outcomes, file, indent=1)
