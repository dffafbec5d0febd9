import dataclasses
import math
import os
import time
import unittest

import numpy as np
from scipy.integrate import quad, solve_ivp
from scipy.linalg import expm

from model import Loop, Parameters, Pump
from model.loop import CountOffsets
from model.lock import lock_instant
from model.step import lock_voltage

CASES = os.path.join(os.path.dirname(__file__), "cases")
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
CLOCK = 4 * PERIOD
ON = dict(bias_en=True, vco_en=True, div_en=True, cp_en=False, cp_preset=False, band=13, cnt_mark=False,
          cnt_clr=False, aac_fast=False)


def plan():
    return Parameters.from_json(os.path.join(CASES, "model_plan.json"))


def flat(frequency, band=13):
    """Plan parameters with one band at a fixed frequency."""
    vctrl = np.array([0.3, 0.9])
    return dataclasses.replace(plan(), tuning={band: (vctrl, np.full(2, frequency))})


def matched_pump(current, leak=0.0):
    vctrl = np.array([0.3, 0.9])
    return Pump(vctrl, np.full(2, current), np.full(2, current), np.zeros(2), np.full(2, current), 120e-12, leak)


class Filter(unittest.TestCase):
    def test_charge_through_r1(self):
        # no oscillator, so the detector holds UP from the first edge after release
        current = 20e-6
        parameters = dataclasses.replace(plan(), pump=matched_pump(current))
        loop = Loop(parameters, REFERENCE, vctrl=0.3)
        loop.control(**{**ON, "vco_en": False, "cp_en": True})
        total = parameters.c1_f + parameters.c2_f
        tau = parameters.r1_ohm * parameters.c1_f * parameters.c2_f / total
        for after in (0.5e-9, 10e-9, 30e-9, 60e-9):
            loop.advance(PERIOD + after)
            settle = 1 - math.exp(-after / tau)
            drop = current * parameters.r1_ohm * settle
            vctrl = 0.3 + current * after / total + drop * (parameters.c1_f / total) ** 2
            vc1 = 0.3 + current * after / total - drop * parameters.c1_f * parameters.c2_f / total ** 2
            with self.subTest(after=after):
                self.assertAlmostEqual(loop.vctrl, vctrl, delta=1e-9)
                self.assertAlmostEqual(loop.vc1, vc1, delta=1e-9)
        # 60 ns at 20 uA: 48 mV on C1 + C2 and most of I R1 = 0.26 V across R1
        self.assertAlmostEqual(loop.vctrl - 0.3, 0.048 + 0.26 * 0.9645 ** 2 * (1 - math.exp(-60e-9 / tau)),
                               delta=2e-3)

    def test_held_at_the_rail(self):
        parameters = dataclasses.replace(plan(), pump=matched_pump(400e-6))
        loop = Loop(parameters, REFERENCE, vctrl=0.6)
        loop.control(**{**ON, "vco_en": False, "cp_en": True})
        highest = 0.0
        for step in range(1, 200):
            loop.advance(step * 1e-9)
            highest = max(highest, loop.vctrl)
        self.assertLessEqual(highest, parameters.vdd)
        self.assertEqual(loop.vctrl, parameters.vdd)
        # C1 follows through R1 C1 = 312 ns
        self.assertAlmostEqual(loop.vc1, 1.2 - 0.6 * math.exp(-185e-9 / 312e-9), delta=0.01)

    def test_standby_leak(self):
        for leak in (-5e-9, 5e-9):
            parameters = dataclasses.replace(plan(), pump=matched_pump(400e-6, leak))
            loop = Loop(parameters, REFERENCE, vctrl=0.6)
            loop.control(**ON)
            loop.advance(20e-6)
            with self.subTest(leak=leak):
                # 5 nA for 20 us on 24.9 pF is 4.016 mV, and 5 nA through R1 adds 61 uV
                expected = leak * (20e-6 / 24.9e-12 + 13e3 * (24 / 24.9) ** 2)
                self.assertAlmostEqual(loop.vctrl - 0.6, expected, delta=1e-8)
                self.assertAlmostEqual(loop.vc1 - 0.6, leak * (20e-6 / 24.9e-12 - 13e3 * 24 * 0.9 / 24.9 ** 2),
                                       delta=1e-8)

    def test_preset(self):
        p = plan()
        loop = Loop(p, REFERENCE)
        loop.control(**{**ON, "cp_preset": True})
        matrix = np.array([[-(1 / p.preset_ohm + 1 / p.r1_ohm) / p.c2_f, 1 / (p.r1_ohm * p.c2_f)],
                           [1 / (p.r1_ohm * p.c1_f), -1 / (p.r1_ohm * p.c1_f)]])
        settle = p.preset_v + p.pump.standby_leak_a * p.preset_ohm
        for when in (2e-9, 20e-9, 100e-9, 400e-9):
            loop.advance(when)
            expected = settle + expm(matrix * when) @ np.array([-settle, -settle])
            with self.subTest(when=when):
                self.assertAlmostEqual(loop.vctrl, expected[0], delta=1e-9)
                self.assertAlmostEqual(loop.vc1, expected[1], delta=1e-9)
        loop.advance(5e-6)
        self.assertAlmostEqual(loop.vctrl, settle, delta=1e-4)
        self.assertAlmostEqual(loop.vc1, settle, delta=1e-4)


class Oscillator(unittest.TestCase):
    def test_phase_while_vctrl_moves(self):
        # a curved table and UP held on: the phase must match a fine integral of the tuning along vctrl
        p = dataclasses.replace(plan(), pump=matched_pump(20e-6))
        loop = Loop(p, REFERENCE, vctrl=0.35)
        loop.start_settled(13)
        loop.release_latency_cycles = 1e9
        total = p.c1_f + p.c2_f
        tau = p.r1_ohm * p.c1_f * p.c2_f / total

        def vctrl(t):
            if t < PERIOD:
                return 0.35
            after = t - PERIOD
            settle = 1 - math.exp(-after / tau)
            return 0.35 + 20e-6 * after / total + 20e-6 * p.r1_ohm * (p.c1_f / total) ** 2 * settle
        for when in (3e-9, 20e-9, 60e-9):
            loop.advance(when)
            expected, _ = quad(lambda t: p.frequency(13, vctrl(t)), 0, when, points=[PERIOD], epsabs=1e-8,
                               epsrel=1e-14, limit=500)
            with self.subTest(when=when):
                self.assertAlmostEqual(loop.phase, expected, delta=1e-6)
        self.assertGreater(loop.vctrl, 0.6)

    def test_start_delays_and_settling(self):
        p = flat(8e9)
        loop = Loop(p, REFERENCE, vctrl=0.6)
        loop.control(**ON)
        start = p.bias_delay_s + p.oscillator_delay_s
        loop.advance(start - 1e-9)
        self.assertEqual(loop.frequency(), 0.0)
        self.assertEqual(loop.phase, 0.0)
        loop.advance(start + p.amplitude_tau_s)
        self.assertAlmostEqual(loop.frequency() - 8e9, p.amplitude_shift_hz / math.e, delta=1.0)
        cycles = 8e9 * p.amplitude_tau_s + p.amplitude_shift_hz * p.amplitude_tau_s * (1 - 1 / math.e)
        self.assertAlmostEqual(loop.phase, cycles, delta=1e-6)

    def test_late_vco_enable(self):
        p = flat(8e9)
        loop = Loop(p, REFERENCE, vctrl=0.6)
        loop.control(**{**ON, "vco_en": False})
        loop.advance(400e-9)
        loop.control(**ON)
        loop.advance(400e-9 + p.oscillator_delay_s - 1e-9)
        self.assertEqual(loop.frequency(), 0.0)
        loop.advance(400e-9 + p.oscillator_delay_s + 1e-12)
        self.assertAlmostEqual(loop.frequency(), 8e9 + p.amplitude_shift_hz, delta=2e3)
        loop.control(**{**ON, "vco_en": False})
        self.assertEqual(loop.frequency(), 0.0)

    def test_bypass_opening_steps_the_frequency(self):
        p = dataclasses.replace(flat(8e9), bypass_step_hz=2e6, bypass_tau_s=100e-9)
        loop = Loop(p, REFERENCE, vctrl=0.6)
        loop.start_settled(13)
        loop.release_latency_cycles = 1e9
        loop.control(**{**ON, "cp_en": True, "aac_fast": True})
        loop.advance(50e-9)
        self.assertAlmostEqual(loop.frequency(), 8e9, delta=1.0)
        loop.control(**{**ON, "cp_en": True})
        start = loop.phase
        loop.advance(150e-9)
        self.assertAlmostEqual(loop.frequency() - 8e9, 2e6 / math.e, delta=1.0)
        self.assertAlmostEqual(loop.phase - start, 8e9 * 100e-9 + 2e6 * 100e-9 * (1 - 1 / math.e), delta=1e-6)
        # closing the bypass again ends the step
        loop.control(**{**ON, "cp_en": True, "aac_fast": True})
        self.assertAlmostEqual(loop.frequency(), 8e9, delta=1.0)


class SlowTuning(unittest.TestCase):
    GAIN = -30e6
    TAU = 150e-9

    def slow(self, **changes):
        changes = {"pump": matched_pump(400e-6), **changes}
        return dataclasses.replace(plan(), slow_gain_hz_per_v=self.GAIN, slow_tau_s=self.TAU, slow_reference_v=0.35,
                                   **changes)

    def still(self, p):
        """Settled at 0.35 V with the pump and detector off, so vctrl stays where it is put."""
        loop = Loop(p, REFERENCE, vctrl=0.35)
        loop.start_settled(13)
        loop.control(**ON)
        return loop

    def test_vctrl_step_follows_first_order(self):
        p = self.slow()
        loop = self.still(p)
        self.assertAlmostEqual(loop.frequency(), p.frequency(13, 0.35), delta=1.0)
        # the filter jumps to 0.40 V, as after a step of vctrl, and stays there with no pump
        loop.vctrl = loop.vc1 = 0.40
        start, phase = loop.time, loop.phase
        instant = p.frequency(13, 0.40)
        settled = self.GAIN * 0.05
        for when in (20e-9, 150e-9, 600e-9):
            loop.advance(start + when)
            decay = math.exp(-when / self.TAU)
            with self.subTest(when=when):
                self.assertAlmostEqual(loop.frequency(), instant + settled * (1 - decay), delta=1.0)
                cycles = instant * when + settled * (when - self.TAU * (1 - decay))
                self.assertAlmostEqual(loop.phase - phase, cycles, delta=1e-6)

    def test_sign_and_size_follow_the_gain(self):
        shifts = []
        for gain in (self.GAIN, 2 * self.GAIN, -self.GAIN):
            p = dataclasses.replace(self.slow(), slow_gain_hz_per_v=gain)
            loop = self.still(p)
            loop.vctrl = loop.vc1 = 0.40
            loop.advance(self.TAU)
            shifts.append(loop.frequency() - p.frequency(13, 0.40))
        self.assertLess(shifts[0], 0)
        self.assertAlmostEqual(shifts[1] / shifts[0], 2.0, delta=1e-6)
        self.assertAlmostEqual(shifts[2] / shifts[0], -1.0, delta=1e-6)

    def test_phase_while_vctrl_moves(self):
        # UP held on: vctrl ramps with the filter's own exponential, and the phase must match a fine
        # integral of the table plus the slow term solved as its differential equation
        p = self.slow(pump=matched_pump(20e-6))
        loop = Loop(p, REFERENCE, vctrl=0.35)
        loop.start_settled(13)
        loop.release_latency_cycles = 1e9
        total = p.c1_f + p.c2_f
        tau = p.r1_ohm * p.c1_f * p.c2_f / total

        def vctrl(t):
            if t < PERIOD:
                return 0.35
            after = t - PERIOD
            settle = 1 - math.exp(-after / tau)
            return 0.35 + 20e-6 * after / total + 20e-6 * p.r1_ohm * (p.c1_f / total) ** 2 * settle

        def slope(t, state):
            delta, _ = state
            return [(self.GAIN * (vctrl(t) - 0.35) - delta) / self.TAU, p.frequency(13, vctrl(t)) + delta]
        solved = solve_ivp(slope, (0, 60e-9), [0.0, 0.0], method="DOP853", rtol=1e-12, atol=[1e-3, 1e-9],
                           t_eval=[3e-9, 20e-9, 60e-9], max_step=0.2e-9)
        for index, when in enumerate(solved.t):
            loop.advance(when)
            with self.subTest(when=when):
                self.assertAlmostEqual(loop.phase, solved.y[1][index], delta=1e-5)
                self.assertAlmostEqual(loop.frequency() - p.frequency(13, loop.vctrl), solved.y[0][index], delta=1.0)
        self.assertLess(loop.frequency() - p.frequency(13, loop.vctrl), -1e5)

    def test_bypass_closed_holds_the_term_settled(self):
        p = self.slow()
        loop = self.still(p)
        loop.control(**{**ON, "aac_fast": True})
        loop.vctrl = loop.vc1 = 0.40
        self.assertAlmostEqual(loop.frequency(), p.frequency(13, 0.40) + self.GAIN * 0.05, delta=1.0)
        loop.advance(10e-9)
        loop.control(**ON)
        loop.vctrl = loop.vc1 = 0.35
        loop.advance(10e-9 + self.TAU)
        expected = p.frequency(13, 0.35) + self.GAIN * 0.05 / math.e
        self.assertAlmostEqual(loop.frequency(), expected, delta=1.0)

    def test_no_term_by_default(self):
        p = dataclasses.replace(plan(), pump=matched_pump(400e-6))
        self.assertEqual(p.slow_gain_hz_per_v, 0.0)
        loop = self.still(p)
        loop.vctrl = loop.vc1 = 0.40
        loop.advance(100e-9)
        self.assertEqual(loop.frequency(), p.frequency(13, 0.40))


class Window(unittest.TestCase):
    def test_inside_the_middle_half_of_the_supply(self):
        loop = Loop(plan(), REFERENCE, vctrl=0.6)
        loop.control(**ON)
        self.assertTrue(loop.vwin)
        for vctrl in (0.29, 0.91, 0.0, 1.2):
            with self.subTest(vctrl=vctrl):
                loop.vctrl = vctrl
                self.assertFalse(loop.vwin)

    def test_off_without_the_oscillator_and_forced(self):
        loop = Loop(plan(), REFERENCE, vctrl=0.6)
        loop.control(**{**ON, "vco_en": False})
        self.assertFalse(loop.vwin)
        loop.vctrl = 1.2
        loop.vwin_force = True
        self.assertTrue(loop.vwin)


def count_window(loop, windows, controls):
    """Clear, then a mark at the start and one 16 logic cycles per window later, as the search does."""
    loop.control(**{**controls, "cnt_clr": True})
    loop.advance(loop.time + CLOCK)
    loop.control(**{**controls, "cnt_mark": True})
    loop.advance(loop.time + CLOCK)
    loop.control(**controls)
    loop.advance(loop.time + (16 * windows - 1) * CLOCK)
    loop.control(**{**controls, "cnt_mark": True})
    loop.advance(loop.time + CLOCK)
    loop.control(**controls)
    loop.advance(loop.time + CLOCK)
    return loop.count_a


def tracking_windows(loop, windows, controls):
    """Clear, then a mark every 16 logic cycles, as in tracking; each window's count from the counter it closed."""
    loop.control(**{**controls, "cnt_clr": True})
    loop.advance(loop.time + CLOCK)
    previous = {True: 0, False: 0}
    gate_a = False
    counts = []
    for window in range(windows + 1):
        loop.control(**{**controls, "cnt_mark": True})
        loop.advance(loop.time + CLOCK)
        reading = loop.count_a if gate_a else loop.count_b
        if window:
            counts.append((reading - previous[gate_a]) % 4096)
        previous[gate_a] = reading
        gate_a = not gate_a
        loop.control(**controls)
        loop.advance(loop.time + 15 * CLOCK)
    return counts


class EarlyMarks(Loop):
    """Marks decided one ck90 period early at the listed mark numbers, counted from 0 after a clear."""

    def __init__(self, *arguments, early=(), **options):
        super().__init__(*arguments, **options)
        self.early = set(early)
        self.marks = 0

    def mark_lead(self):
        self.marks += 1
        return 1 if self.marks - 1 in self.early else 0


class Counter(unittest.TestCase):
    def run_counter(self, frequency, windows=1, limit=math.inf):
        loop = Loop(flat(frequency), REFERENCE, vctrl=0.6, counter_limit_hz=limit, reference_phase_s=0.37e-9)
        loop.start_settled(13)
        # the logic clock runs on reference edges, which sit off the VCO's edges here
        loop.advance(0.37e-9)
        controls = {**ON, "cp_preset": True}
        loop.control(**controls)
        return count_window(loop, windows, controls)

    def test_known_frequencies(self):
        self.assertEqual(self.run_counter(8e9), 1024)
        self.assertIn(self.run_counter(8.2e9), (1049, 1050))
        self.assertIn(self.run_counter(7.8e9), (998, 999))
        self.assertIn(self.run_counter(4e9), (512,))

    def test_wraps_at_twelve_bits(self):
        self.assertEqual(self.run_counter(8e9, windows=4), 0)
        self.assertEqual(self.run_counter(8e9, windows=5), 1024)

    def test_limit_drops_counts(self):
        self.assertEqual(self.run_counter(8e9, limit=3.9e9), 512)
        self.assertEqual(self.run_counter(8e9, limit=4.1e9), 1024)

    def test_closed_gate_and_clear(self):
        loop = Loop(flat(8e9), REFERENCE, vctrl=0.6, reference_phase_s=0.37e-9)
        loop.start_settled(13)
        loop.control(**ON)
        loop.advance(0.37e-9)
        self.assertEqual(count_window(loop, 1, ON), 1024)
        # B counts from the mark that closed A
        self.assertEqual(loop.count_b, 128)
        loop.advance(loop.time + 10 * CLOCK)
        self.assertEqual((loop.count_a, loop.count_b), (1024, 128 + 640))
        loop.control(**{**ON, "cnt_clr": True})
        self.assertEqual((loop.count_a, loop.count_b), (0, 0))
        loop.control(**{**ON, "cnt_clr": True, "cnt_mark": True})
        loop.advance(loop.time + 4 * CLOCK)
        self.assertEqual((loop.count_a, loop.count_b), (0, 0))
        loop.control(**{**ON, "div_en": False})
        loop.control(**{**ON, "div_en": False, "cnt_mark": True})
        loop.advance(loop.time + 4 * CLOCK)
        self.assertEqual((loop.count_a, loop.count_b), (0, 0))

    def test_tracking_windows_alternate_counters(self):
        # a quarter of a count fast, so eight windows hold exactly 8194 periods at any start phase
        loop = Loop(flat(2 * 1024.25 / (16 * CLOCK)), REFERENCE, vctrl=0.6, reference_phase_s=0.37e-9)
        loop.start_settled(13)
        controls = {**ON, "cp_preset": True}
        loop.control(**controls)
        loop.advance(0.37e-9)
        counts = tracking_windows(loop, 8, controls)
        self.assertEqual(sorted(counts), [1024] * 6 + [1025] * 2)
        self.assertEqual(loop.windows, 8)

    def test_early_mark_moves_one_period_to_the_next_window(self):
        for early, expected in (({2}, [1024, 1023, 1025, 1024]), ({1, 2}, [1023, 1024, 1025, 1024]),
                                ({0}, [1025, 1024, 1024, 1024])):
            loop = EarlyMarks(flat(8e9), REFERENCE, vctrl=0.6, reference_phase_s=0.37e-9, early=early)
            loop.start_settled(13)
            controls = {**ON, "cp_preset": True}
            loop.control(**controls)
            loop.advance(0.37e-9)
            with self.subTest(early=sorted(early)):
                self.assertEqual(tracking_windows(loop, 4, controls), expected)


def offsets(name):
    return CountOffsets.from_json(os.path.join(CASES, f"count_offsets_{name}.json"), "tt")


class GatePhase(unittest.TestCase):
    def run_window(self, delay_periods, table=None, frequency=8e9):
        loop = Loop(flat(frequency), REFERENCE, vctrl=0.6, gate_delay_s=delay_periods * 2 / frequency,
                    count_offsets=table)
        loop.start_settled(13)
        controls = {**ON, "cp_preset": True}
        loop.control(**controls)
        count = count_window(loop, 1, controls)
        return count, loop.gate_phase

    def test_delay_moves_the_gate_phase(self):
        _, first = self.run_window(0.0)
        for delay in (0.1, 0.45, 0.8):
            with self.subTest(delay=delay):
                _, phase = self.run_window(delay)
                self.assertAlmostEqual((phase - first) % 1.0, delay, delta=1e-6)

    def test_whole_periods_count_exactly_at_every_phase(self):
        # a mark exactly on a ck90 edge is the metastable point, so the sweep steps round it
        for step in range(16):
            with self.subTest(step=step):
                self.assertEqual(self.run_window(step / 16 + 0.003)[0], 1024)
                self.assertEqual(self.run_window(step / 16 + 0.003, offsets("zero"))[0], 1024)

    def test_offset_follows_the_table(self):
        table = offsets("third")
        seen = set()
        for step in range(50):
            count, phase = self.run_window(step / 50 + 0.003, table)
            expected = 1 if 0.19 < phase < 0.53 else 0
            with self.subTest(phase=phase):
                self.assertEqual(count, 1024 + expected)
            seen.add(count)
        self.assertEqual(seen, {1024, 1025})

    def test_one_point_high(self):
        table = offsets("plus_one")
        counts = [self.run_window(step / 50 + 0.003, table)[0] for step in range(50)]
        self.assertEqual(counts.count(1025), 1)
        self.assertEqual(counts.count(1024), 49)

    def test_a_third_mark_closes_b_and_reopens_a_without_clearing(self):
        loop = Loop(flat(8e9), REFERENCE, vctrl=0.6, gate_delay_s=0.1e-9)
        loop.start_settled(13)
        self.assertEqual(count_window(loop, 1, ON), 1024)
        for mark in (True, False):
            loop.control(**{**ON, "cnt_mark": mark})
            loop.advance(loop.time + CLOCK)
        self.assertEqual((loop.count_a, loop.count_b), (1024 + 2 * 64, 2 * 64))

    def test_offset_applies_to_every_tracking_window(self):
        table = offsets("third")
        for delay, expected in ((0.3, 1025), (0.7, 1024)):
            loop = Loop(flat(8e9), REFERENCE, vctrl=0.6, gate_delay_s=delay * 2 / 8e9, count_offsets=table)
            loop.start_settled(13)
            controls = {**ON, "cp_preset": True}
            loop.control(**controls)
            counts = tracking_windows(loop, 4, controls)
            with self.subTest(phase=loop.gate_phase):
                self.assertEqual(counts, [expected] * 4)


class Offsets(unittest.TestCase):
    ENTRIES = [{"frequency_hz": 3.7e9, "phase": [0.0, 0.5], "offset": [1, 0]},
               {"frequency_hz": 4.3e9, "phase": [0.0, 0.5], "offset": [0, -1]}]

    def test_nearest_frequency_and_phase_round_the_period(self):
        table = CountOffsets(self.ENTRIES)
        self.assertEqual(table(3.6e9, 0.97), 1)
        self.assertEqual(table(3.6e9, 0.4), 0)
        self.assertEqual(table(4.1e9, 0.6), -1)
        self.assertEqual(table(4.1e9, 0.1), 0)

    def test_bad_tables_fail(self):
        bad = [[], [{"frequency_hz": 4e9, "phase": [0.0], "offset": [0, 1]}],
               [{"frequency_hz": 4e9, "phase": [1.2], "offset": [0]}],
               [{"frequency_hz": 4e9, "phase": [0.0], "offset": [0.5]}],
               [{"frequency_hz": -4e9, "phase": [0.0], "offset": [0]}],
               [{"phase": [0.0], "offset": [0]}], ["text"]]
        for entries in bad:
            with self.subTest(entries=entries), self.assertRaises(ValueError):
                CountOffsets(entries)

    def test_file_without_the_corner_fails(self):
        with self.assertRaises(ValueError):
            CountOffsets.from_json(os.path.join(CASES, "count_offsets_zero.json"), "typical")
        with self.assertRaises(ValueError):
            CountOffsets.from_json(os.path.join(CASES, "model_not_json.json"), "tt")
        with self.assertRaises(ValueError):
            CountOffsets.from_json(os.path.join(CASES, "no_such_file.json"), "tt")


class Detector(unittest.TestCase):
    def test_first_error_after_release(self):
        loop = Loop(flat(8e9), REFERENCE, vctrl=0.6)
        loop.start_settled(13)
        loop.advance(0.5 * PERIOD)
        self.assertEqual(loop.errors, [])
        loop.advance(1.5 * PERIOD)
        # div16 starts one quadrature cycle (two VCO cycles) after the release edge
        self.assertEqual(len(loop.errors), 1)
        self.assertAlmostEqual(loop.errors[0][0], PERIOD, delta=1e-18)
        self.assertAlmostEqual(loop.errors[0][1], 2 / 8e9, delta=1e-15)

    def test_release_waits_for_a_reference_edge(self):
        loop = Loop(flat(8e9), REFERENCE, vctrl=0.6)
        loop.start_settled(13)
        loop.control(**ON)
        loop.advance(1.2 * PERIOD)
        loop.control(**{**ON, "cp_en": True})
        loop.advance(3.2 * PERIOD)
        self.assertEqual(len(loop.errors), 1)
        self.assertAlmostEqual(loop.errors[0][0], 3 * PERIOD, delta=1e-18)
        loop.control(**ON)
        self.assertEqual(loop.errors, [])
        # the pump stops, so only the leak moves the charge on C1 and C2
        p = loop.parameters
        before = p.c1_f * loop.vc1 + p.c2_f * loop.vctrl
        loop.advance(10 * PERIOD)
        self.assertEqual(loop.errors, [])
        after = p.c1_f * loop.vc1 + p.c2_f * loop.vctrl
        self.assertAlmostEqual(after - before, p.pump.standby_leak_a * (10 * PERIOD - 3.2 * PERIOD), delta=1e-22)

    def test_no_feedback_holds_up(self):
        # the detector released with the oscillator still off charges vctrl up
        loop = Loop(plan(), REFERENCE, vctrl=0.6)
        loop.control(**{**ON, "vco_en": False, "cp_en": True})
        loop.advance(20e-9)
        self.assertGreater(loop.vctrl, 0.9)
        self.assertEqual(loop.errors, [])


class Locking(unittest.TestCase):
    def test_lock_and_static_offset(self):
        # band 13 starts 30 MHz fast and locks near 0.38 V (offset -2 ps),
        # band 14 starts 9 MHz slow and locks near 0.67 V (offset +1.2 ps)
        p = plan()
        for band, falls in ((13, True), (14, False)):
            vlock = lock_voltage(p, band, REFERENCE)
            loop = Loop(p, REFERENCE, vctrl=0.6)
            loop.start_settled(band)
            loop.advance(4e-6)
            times, errors = np.array(loop.errors).T
            with self.subTest(band=band):
                self.assertAlmostEqual(errors[-1], p.pump.offset(vlock), delta=0.05e-12)
                self.assertAlmostEqual(loop.vc1, vlock, delta=1e-3)
                self.assertEqual(loop.vc1 < 0.6, falls)
                self.assertLess(lock_instant(times, errors), 2.5e-6)
        self.assertLess(p.pump.offset(lock_voltage(p, 13, REFERENCE)), -1.5e-12)
        self.assertGreater(p.pump.offset(lock_voltage(p, 14, REFERENCE)), 1.0e-12)

    def test_stepped_like_the_logic_bench(self):
        # one advance per logic clock, controls rewritten each time, gives the same lock as one long advance
        p = plan()
        single = Loop(p, REFERENCE, vctrl=0.6)
        single.start_settled(14)
        single.advance(2e-6)
        stepped = Loop(p, REFERENCE, vctrl=0.6)
        stepped.start_settled(14)
        for cycle in range(int(round(2e-6 / CLOCK))):
            stepped.control(**{**ON, "band": 14, "cp_en": True})
            stepped.advance((cycle + 1) * CLOCK)
        self.assertEqual(len(single.errors), len(stepped.errors))
        self.assertLess(max(abs(a[1] - b[1]) for a, b in zip(single.errors, stepped.errors)), 1e-15)

    def test_six_microseconds_under_a_second(self):
        p = plan()
        loop = Loop(p, REFERENCE, vctrl=0.6)
        loop.start_settled(13)
        start = time.process_time()
        for cycle in range(int(round(6e-6 / CLOCK))):
            loop.control(**{**ON, "cp_en": True})
            loop.advance((cycle + 1) * CLOCK)
        spent = time.process_time() - start
        self.assertGreater(len(loop.errors), 1450)
        self.assertLess(spent, 0.5)


if __name__ == "__main__":
    unittest.main()


class RandomControls(unittest.TestCase):
    def test_invariants(self):
        # fixed seed: vctrl between the rails, a 12-bit count, reference edges in order
        p = plan()
        rng = np.random.default_rng(7)
        names = list(ON)
        for trial in range(8):
            loop = Loop(p, REFERENCE, vctrl=float(rng.uniform(0, 1.2)),
                        reference_phase_s=float(rng.uniform(-5e-9, 5e-9)),
                        frequency_offset_hz=float(rng.uniform(-50e6, 50e6)), counter_limit_hz=4e9)
            controls = {**ON, "bias_en": False, "vco_en": False, "div_en": False, "band": 31}
            for _ in range(300):
                if rng.random() < 0.1:
                    name = names[rng.integers(len(names))]
                    controls[name] = int(rng.integers(32)) if name == "band" else not controls[name]
                loop.control(**controls)
                loop.advance(loop.time + CLOCK * float(rng.choice([1.0, 1.0, 0.37, 2.5])))
                with self.subTest(trial=trial, time=loop.time):
                    self.assertTrue(0.0 <= loop.vctrl <= p.vdd)
                    self.assertTrue(0 <= loop.count_a < 4096 and 0 <= loop.count_b < 4096)
                    times = [edge for edge, _ in loop.errors]
                    self.assertTrue(all(later > earlier for earlier, later in zip(times, times[1:])))
