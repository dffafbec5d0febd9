import unittest

import numpy as np

from measure import quad

FREQUENCY = 4e9
TIME = np.arange(0.0, 4e-9, 0.5e-12)


def sine(degrees, frequency=FREQUENCY):
    return 0.6 + 0.5 * np.sin(2 * np.pi * frequency * TIME - np.radians(degrees))


def phases(delays):
    return [sine(delay) for delay in delays]


class Steps(unittest.TestCase):
    def test_sines_87_degrees_apart(self):
        steps = quad.phase_steps(TIME, phases([0, 87, 180, 270]), 0.6, 0.3e-9)
        self.assertAlmostEqual(steps[0], 87.0, delta=0.01)
        self.assertAlmostEqual(steps[1], 93.0, delta=0.01)
        self.assertAlmostEqual(quad.error(steps), 3.0, delta=0.01)

    def test_exact_quadrature(self):
        steps = quad.phase_steps(TIME, phases([0, 90, 180, 270]), 0.6, 0.3e-9)
        self.assertLess(quad.error(steps), 0.01)

    def test_frequency_does_not_scale_the_answer(self):
        time = np.arange(0.0, 8e-9, 0.5e-12)
        waves = [0.6 + 0.5 * np.sin(2 * np.pi * 2e9 * time - np.radians(delay)) for delay in (0, 87, 180, 270)]
        steps = quad.phase_steps(time, waves, 0.6, 0.3e-9)
        self.assertAlmostEqual(steps[0], 87.0, delta=0.01)

    def test_ck90_and_ck270_exchanged(self):
        with self.assertRaises(ValueError):
            quad.phase_steps(TIME, phases([0, 270, 180, 90]), 0.6, 0.3e-9)

    def test_falling_edge_taken(self):
        waves = phases([0, 90, 180, 270])
        waves[1] = 1.2 - waves[1]
        with self.assertRaises(ValueError):
            quad.phase_steps(TIME, waves, 0.6, 0.3e-9)
        waves = phases([0, 90, 180, 270])
        waves[0] = 1.2 - waves[0]
        with self.assertRaises(ValueError):
            quad.phase_steps(TIME, waves, 0.6, 0.3e-9)

    def test_twice_the_frequency(self):
        waves = phases([0, 90, 180, 270])
        waves[1] = sine(90, 2 * FREQUENCY)
        with self.assertRaises(ValueError):
            quad.phase_steps(TIME, waves, 0.6, 0.3e-9)
        waves = phases([0, 90, 180, 270])
        waves[0] = sine(0, 2 * FREQUENCY)
        with self.assertRaises(ValueError):
            quad.phase_steps(TIME, waves, 0.6, 0.3e-9)


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(quad.error([95.0, 88.0, 87.0, 90.0]), 5.0)
        self.assertAlmostEqual(quad.error([90.0, 87.0, 88.0, 95.0]), 5.0)
        self.assertAlmostEqual(quad.error([85.0, 92.0, 93.0, 90.0]), 5.0)
        self.assertAlmostEqual(quad.error([90.0, 93.0, 92.0, 85.0]), 5.0)

    def test_sines_unequal_both_ways(self):
        early = quad.error(quad.phase_steps(TIME, phases([0, 86, 180, 272]), 0.6, 0.3e-9))
        late = quad.error(quad.phase_steps(TIME, phases([0, 88, 174, 270]), 0.6, 0.3e-9))
        self.assertAlmostEqual(early, 4.0, delta=0.01)
        self.assertAlmostEqual(late, 6.0, delta=0.01)


class Duty(unittest.TestCase):
    def test_square_duty(self):
        phase = np.mod(TIME * FREQUENCY, 1.0)
        wave = np.where(phase < 0.3, 1.2, 0.0)
        self.assertAlmostEqual(quad.duty(TIME, wave, 0.6, 0.1e-9), 30.0, delta=0.5)

    def test_sine_duty(self):
        self.assertAlmostEqual(quad.duty(TIME, sine(0), 0.6, 0.1e-9), 50.0, delta=0.05)


class Garbled(unittest.TestCase):
    def test_missing_waveform(self):
        with self.assertRaises(ValueError):
            quad.phase_steps(TIME, phases([0, 90, 180]), 0.6, 0.3e-9)

    def test_flat_waveform(self):
        waves = phases([0, 90, 180, 270])
        waves[2] = np.full_like(TIME, 0.2)
        with self.assertRaisesRegex(ValueError, "ck180"):
            quad.phase_steps(TIME, waves, 0.6, 0.3e-9)

    def test_not_a_number(self):
        waves = phases([0, 90, 180, 270])
        waves[3][100] = np.nan
        with self.assertRaises(ValueError):
            quad.phase_steps(TIME, waves, 0.6, 0.3e-9)

    def test_too_short(self):
        with self.assertRaisesRegex(ValueError, "whole cycles"):
            quad.phase_steps(TIME, phases([0, 90, 180, 270]), 0.6, 3.2e-9)

    def test_bad_steps(self):
        with self.assertRaises(ValueError):
            quad.error([90.0, 90.0, 90.0])
        with self.assertRaises(ValueError):
            quad.error([90.0, float("nan"), 90.0, 90.0])
