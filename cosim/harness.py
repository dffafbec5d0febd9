import math

from cocotb.triggers import Timer

OUTPUTS = ("bias_en", "vco_en", "div_en", "cp_en", "cp_preset", "band", "cnt_mark", "cnt_clr", "aac_fast", "locked",
           "reg_rdata")
CONTROLS = ("bias_en", "vco_en", "div_en", "cp_en", "cp_preset", "band", "cnt_mark", "cnt_clr", "aac_fast")

CTRL, BAND, STATUS, COUNT, LOCKCFG, ID = range(6)
ENABLE, STANDBY, RECAL, MANUAL = 1, 2, 4, 8
LOCKED, LOSS, CAL_DONE, CAL_FAIL = 1, 2, 4, 8
STATES = ("off", "bias", "oscillator", "search", "release", "track", "standby", "fail")
IDENTIFIER = 0x4F51
TARGET_COUNT = 1024
WINDOW_CYCLES = 16
COUNT_MODULUS = 4096
WINDOW_SIGNALS = ("cnt_clr", "cnt_mark", "count_a", "count_b")


def state_name(status):
    return STATES[(status >> 4) & 7]


class IdealCounter:
    """Plant that counts exactly 1024 in every window, for tests that need no loop."""

    def __init__(self, reference_hz=250e6, count_per_window=TARGET_COUNT):
        self.reference_hz = reference_hz
        self.time = 0.0
        self.count_a = 0
        self.count_b = 0
        self.per_cycle = count_per_window / WINDOW_CYCLES
        self.mark = False
        self.gate_a = False
        self.clear = False
        self.totals = [0.0, 0.0]
        self.vwin = True

    def control(self, *, cnt_mark, cnt_clr, **_):
        self.clear = bool(cnt_clr)
        if self.clear:
            self.gate_a = False
        elif cnt_mark and not self.mark:
            self.gate_a = not self.gate_a
        self.mark = bool(cnt_mark)

    def advance(self, until_s):
        cycles = (until_s - self.time) * self.reference_hz / 4
        if self.clear:
            self.totals = [0.0, 0.0]
        else:
            self.totals[0 if self.gate_a else 1] += cycles * self.per_cycle
        self.count_a, self.count_b = (int(round(total)) % COUNT_MODULUS for total in self.totals)
        self.time = until_s


def window_counts(trace, since=0):
    """Counts of the windows closed from cycle since on, as the logic forms them from the two counters.

    Each entry of trace is (cycle, time, values), where values holds cnt_clr and cnt_mark during the
    cycle and count_a and count_b as sampled at its end. A clear sets the toggle low and both
    previous readings to zero. Every mark reads the counter that it closes, and every mark after the
    first since a clear ends a window, whose count is that reading less the same counter's previous
    reading, modulo 4096.
    """
    counts = []
    gate_a = False
    opened = False
    previous = {"count_a": 0, "count_b": 0}
    mark = False
    for cycle, _, values in trace:
        missing = [name for name in WINDOW_SIGNALS if name not in values]
        if missing:
            raise ValueError(f"cycle {cycle} lacks {', '.join(missing)}")
        for name in ("count_a", "count_b"):
            if not (isinstance(values[name], int) and 0 <= values[name] < COUNT_MODULUS):
                raise ValueError(f"{name} reads {values[name]!r} at cycle {cycle}")
        if values["cnt_clr"]:
            gate_a = False
            opened = False
            previous = {"count_a": 0, "count_b": 0}
        elif values["cnt_mark"] and not mark:
            closed = "count_a" if gate_a else "count_b"
            reading = values[closed]
            if opened and cycle >= since:
                counts.append((reading - previous[closed]) % COUNT_MODULUS)
            previous[closed] = reading
            gate_a = not gate_a
            opened = True
        mark = bool(values["cnt_mark"])
    return counts


class Bench:
    """Steps the controller one clk cycle at a time and closes the loop through a plant.

    The outputs read after a rising edge hold for the whole cycle in the plant, and the count
    that the plant gives at the end of the cycle is what the next rising edge samples.
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycle = 0
        self.trace = []

    @property
    def period(self):
        return 4 / self.plant.reference_hz

    def quarter_ps(self):
        return max(1, round(self.period * 1e12 / 4))

    def outputs(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise AssertionError(f"output {name} is {value} at cycle {self.cycle}")
            values[name] = int(value)
        return values

    async def reset(self, cycles=4):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.reg_re.value = 0
        dut.count_a.value = 0
        dut.count_b.value = 0
        dut.vwin.value = int(self.plant.vwin)
        await Timer(self.quarter_ps(), "ps")
        await self.step(cycles)
        dut.rst_n.value = 1
        await self.step(1)

    async def step(self, cycles=1):
        dut = self.dut
        quarter = self.quarter_ps()
        for _ in range(cycles):
            await Timer(quarter, "ps")
            dut.clk.value = 1
            await Timer(2 * quarter, "ps")
            values = self.outputs()
            self.plant.control(**{name: values[name] for name in CONTROLS})
            self.plant.advance(self.plant.time + self.period)
            dut.count_a.value = int(self.plant.count_a)
            dut.count_b.value = int(self.plant.count_b)
            dut.vwin.value = int(self.plant.vwin)
            values["count_a"] = int(self.plant.count_a)
            values["count_b"] = int(self.plant.count_b)
            values["vwin"] = int(self.plant.vwin)
            self.trace.append((self.cycle, self.plant.time - self.period, values))
            self.cycle += 1
            dut.clk.value = 0
            await Timer(quarter, "ps")

    async def write(self, address, value):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_we.value = 1
        await self.step()
        self.dut.reg_we.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        self.dut.reg_re.value = 1
        await self.step()
        self.dut.reg_re.value = 0
        return int(self.dut.reg_rdata.value)

    async def status(self):
        return await self.read(STATUS)

    async def run_until(self, condition, limit):
        """Steps until condition(outputs) holds; returns the cycles taken, or None past limit."""
        for taken in range(limit + 1):
            if condition(self.outputs()):
                return taken
            await self.step()
        return None

    def last(self, name):
        return self.trace[-1][2][name]

    def edges(self, name, since=0):
        """Cycles after which output name rose or fell, as (cycle, new value), from cycle since on."""
        found = []
        previous = None
        for cycle, _, values in self.trace:
            if previous is not None and cycle >= since and values[name] != previous:
                found.append((cycle, values[name]))
            previous = values[name]
        return found

    def window_counts(self, since=0):
        return window_counts(self.trace, since)

    def time_of(self, cycle):
        for entry_cycle, time, _ in self.trace:
            if entry_cycle == cycle:
                return time
        raise KeyError(cycle)


def step_reference(loop, reference_hz):
    """Changes the reference frequency at the present clk edge, which is also a reference edge.

    The model has no frequency step of its own, so the edge just passed is kept in place and the
    following edges are spaced at the new period through the reference phase.
    """
    edge = round((loop.time - loop.reference_phase_s) * loop.reference_hz)
    loop.reference_hz = float(reference_hz)
    loop.move_reference(loop.time - edge / loop.reference_hz - loop.reference_phase_s)


def count_hz(reference_hz):
    """VCO frequency that moves the window count by one."""
    return reference_hz / 32


def nearest(values, target):
    return min(values, key=lambda value: abs(value - target))


def finite(value):
    return value is not None and math.isfinite(value)
