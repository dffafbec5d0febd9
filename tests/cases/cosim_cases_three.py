import cocotb


@cocotb.test()
async def first(dut):
    pass


async def helper(dut):
    pass


@cocotb.test(timeout_time=10, timeout_unit="us")
async def second(dut):
    pass


@cocotb.test
async def third(dut):
    pass
