"""Band search at one temperature end, then tracking while the tuning drifts to the other end."""

import dataclasses

import numpy as np

from model.loop import Loop

CLOCK_REFERENCE_CYCLES = 4
WINDOW_CYCLES = 16
TARGET_COUNT = 1024
BIAS_CYCLES = 12
OSCILLATOR_CYCLES = 20
FINE_RANGE_V = (0.3, 0.9)
LOCK_TOLERANCE_S = 20e-12


@dataclasses.dataclass
class DriftResult:
    band: int
    counts: dict            # band -> count of its window in the search
    vctrl_searched_v: float  # C1 after tracking on the tables of the search
    vctrl_drifted_v: float   # C1 after the drift
    lowest_v: float          # least and most vctrl over the drift
    highest_v: float
    error_s: float           # last phase error
    holds: bool


class Sequencer:
    """Drives a Loop through power-up and the band search one logic clock at a time."""

    def __init__(self, loop):
        self.loop = loop
        self.clock = CLOCK_REFERENCE_CYCLES / loop.reference_hz
        self.controls = dict(bias_en=False, vco_en=False, div_en=False, cp_en=False, cp_preset=False, band=31,
                             cnt_mark=False, cnt_clr=False, aac_fast=False)

    def run(self, cycles, **changes):
        self.controls.update(changes)
        for _ in range(cycles):
            self.loop.control(**self.controls)
            self.loop.advance(self.loop.time + self.clock)

    def window(self, band):
        self.run(1, band=band, cnt_clr=True)
        self.run(1, cnt_clr=False, cnt_mark=True)
        self.run(WINDOW_CYCLES - 1, cnt_mark=False)
        self.run(1, cnt_mark=True)
        self.controls["cnt_mark"] = False
        return self.loop.count

    def search(self):
        """Top bit first, a bit kept when the count is above target; the nearer of c and c + 1 wins."""
        # preset from power-up, because C1 takes (R1 + preset) C1 to reach mid-supply
        self.run(BIAS_CYCLES, bias_en=True, cp_preset=True)
        self.run(OSCILLATOR_CYCLES, vco_en=True, div_en=True)
        counts = {}
        code = 0
        for bit in range(4, -1, -1):
            trial = code | (1 << bit)
            counts[trial] = self.window(trial)
            if counts[trial] > TARGET_COUNT:
                code = trial
        for other in (code, code + 1):
            if other <= 31 and other not in counts:
                counts[other] = self.window(other)
        candidates = [band for band in (code, code + 1) if band in counts]
        band = min(candidates, key=lambda band: (abs(counts[band] - TARGET_COUNT), band))
        self.controls["band"] = band
        return band, counts

    def track(self, cycles):
        self.run(cycles, cp_preset=False, cp_en=True)


def blend(searched, drifted, band, weight):
    """The searched figures with the band's tuning moved a fraction weight of the way to the drifted ones."""
    grid = np.union1d(searched.tuning_span(band), drifted.tuning_span(band))
    frequency = (1 - weight) * searched.frequency(band, grid) + weight * drifted.frequency(band, grid)
    return dataclasses.replace(searched, tuning={band: (grid, frequency)})


def drift_hold(searched, drifted, reference_hz, *, settle_s=4e-6, drift_s=20e-6, steps=200):
    """Searches and locks on the searched tables, then moves the tuning to the drifted ones while tracking.

    Lock holds when vctrl stays inside the fine range throughout the drift and
    the last phase error is within the lock tolerance.
    """
    loop = Loop(searched, reference_hz)
    sequencer = Sequencer(loop)
    band, counts = sequencer.search()
    clock = sequencer.clock
    sequencer.track(int(round(settle_s / clock)))
    before = loop.vc1

    lowest, highest = loop.vctrl, loop.vctrl
    per_step = max(int(round(drift_s / steps / clock)), 1)
    for step in range(1, steps + 1):
        loop.use_parameters(blend(searched, drifted, band, step / steps))
        for _ in range(per_step):
            sequencer.track(1)
            lowest, highest = min(lowest, loop.vctrl), max(highest, loop.vctrl)
    sequencer.track(int(round(settle_s / clock)))
    lowest, highest = min(lowest, loop.vctrl), max(highest, loop.vctrl)

    error = loop.errors[-1][1] if loop.errors else float("inf")
    holds = (FINE_RANGE_V[0] <= lowest and highest <= FINE_RANGE_V[1] and abs(error) <= LOCK_TOLERANCE_S)
    return DriftResult(band, counts, before, loop.vc1, lowest, highest, error, holds)
