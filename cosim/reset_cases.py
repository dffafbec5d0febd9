import json
import os

import cocotb
from cocotb.triggers import Timer

from cosim.harness import CTRL, ENABLE, LOSS, MANUAL, BAND, OUTPUTS, STANDBY, STATUS, Bench, IdealCounter, state_name
from cosim.unknowns import unknown_outputs

QUARTER_PS = 4000


def printed(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS}


async def reset_and_count(dut, record, label):
    """Asserts rst_n between clock edges and counts unknown output bits in reset and after release."""
    dut.rst_n.value = 0
    await Timer(QUARTER_PS, "ps")
    in_reset = unknown_outputs(printed(dut))
    for _ in range(2):
        dut.clk.value = 1
        await Timer(2 * QUARTER_PS, "ps")
        dut.clk.value = 0
        await Timer(2 * QUARTER_PS, "ps")
    dut.reg_we.value = 0
    dut.reg_re.value = 0
    dut.count_a.value = 0
    dut.count_b.value = 0
    dut.vwin.value = 0
    dut.rst_n.value = 1
    after = 0
    for _ in range(2):
        dut.clk.value = 1
        await Timer(2 * QUARTER_PS, "ps")
        after += unknown_outputs(printed(dut))
        dut.clk.value = 0
        await Timer(2 * QUARTER_PS, "ps")
    record[label] = in_reset + after
    dut._log.info(f"reset from {label}: {in_reset} unknown bits in reset, {after} after")


async def reach(bench, state, limit):
    for _ in range(limit):
        if state_name(await bench.status()) == state:
            return
        await bench.step()
    raise AssertionError(f"state {state} not reached")


@cocotb.test()
async def reset_from_every_state(dut):
    record = {}

    # power-up: every flop unknown, inputs known, no clock edge
    dut.clk.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    dut.reg_re.value = 0
    dut.count_a.value = 0
    dut.count_b.value = 0
    dut.vwin.value = 0
    await Timer(QUARTER_PS, "ps")
    await reset_and_count(dut, record, "power-up")

    bench = Bench(dut, IdealCounter())
    await bench.write(CTRL, ENABLE)
    await reach(bench, "bias", 4)
    await reset_and_count(dut, record, "bias")

    bench = Bench(dut, IdealCounter())
    await bench.write(CTRL, ENABLE)
    await reach(bench, "oscillator", 20)
    await bench.step(5)
    await reset_and_count(dut, record, "oscillator")

    bench = Bench(dut, IdealCounter())
    await bench.write(CTRL, ENABLE)
    await reach(bench, "search", 40)
    await bench.step(18 * 2 + 7)
    await reset_and_count(dut, record, "search")

    bench = Bench(dut, IdealCounter())
    await bench.write(CTRL, ENABLE)
    await bench.run_until(lambda values: values["locked"], 400)
    assert bench.last("locked"), "no lock on the ideal counter"
    await bench.step(9)
    await reset_and_count(dut, record, "track")

    bench = Bench(dut, IdealCounter())
    await bench.write(CTRL, ENABLE)
    await bench.run_until(lambda values: values["locked"], 400)
    await bench.write(CTRL, ENABLE | STANDBY)
    await reach(bench, "standby", 4)
    await reset_and_count(dut, record, "standby")

    bench = Bench(dut, IdealCounter())
    await bench.write(CTRL, ENABLE)
    await bench.run_until(lambda values: values["locked"], 400)
    await bench.write(CTRL, ENABLE | STANDBY)
    await bench.step(5)
    await bench.write(CTRL, ENABLE)
    await reach(bench, "release", 4)
    await reset_and_count(dut, record, "release")

    bench = Bench(dut, IdealCounter())
    await bench.write(CTRL, ENABLE)
    await bench.run_until(lambda values: values["locked"], 400)
    assert bench.last("locked"), "no lock on the ideal counter"
    bench.plant.per_cycle = 1100 / 16
    await bench.run_until(lambda values: not values["locked"], 100)
    assert (await bench.status()) & LOSS, "loss of lock not set on the ideal counter"
    await reset_and_count(dut, record, "loss of lock")

    bench = Bench(dut, IdealCounter(count_per_window=1500))
    await bench.write(CTRL, ENABLE)
    await reach(bench, "fail", 200)
    await reset_and_count(dut, record, "cal fail")

    bench = Bench(dut, IdealCounter())
    await bench.write(CTRL, MANUAL)
    await bench.write(BAND, 9)
    await bench.write(CTRL, MANUAL | ENABLE)
    await bench.run_until(lambda values: values["locked"], 200)
    dut.reg_addr.value = STATUS
    dut.reg_re.value = 1
    await reset_and_count(dut, record, "manual band, read under way")

    with open(os.path.join(os.environ["COSIM_RESULTS"], "reset.json"), "w") as file:
        json.dump({"unknowns": sum(record.values()), "resets": record}, file, indent=1)
