import unittest

import numpy as np

from benches import release_run


class SettleTime(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 400e-9, 0.1e-9)

    def rising(self, tau, final=180e-6, start=10e-9):
        current = final * (1 - np.exp(-np.clip(self.time - start, 0, None) / tau))
        return current

    def test_first_order_rise(self):
        # within 2 % after ln(50) time constants
        settle, final = release_run.settle_time(self.time, self.rising(20e-9), 10e-9)
        self.assertAlmostEqual(settle, 20e-9 * np.log(50), delta=0.2e-9)
        self.assertAlmostEqual(final, 180e-6, delta=0.01e-6)

    def test_slower_rise_takes_longer(self):
        fast, _ = release_run.settle_time(self.time, self.rising(10e-9), 10e-9)
        slow, _ = release_run.settle_time(self.time, self.rising(20e-9), 10e-9)
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.02)

    def test_overshoot_counts_until_it_ends(self):
        current = self.rising(5e-9)
        current[(self.time > 100e-9) & (self.time < 150e-9)] *= 1.5
        settle, _ = release_run.settle_time(self.time, current, 10e-9)
        self.assertAlmostEqual(settle, 140e-9, delta=0.2e-9)

    def test_no_current_fails(self):
        with self.assertRaises(ValueError):
            release_run.settle_time(self.time, np.zeros_like(self.time), 10e-9)

    def test_short_run_fails(self):
        short = self.time < 200e-9
        with self.assertRaises(ValueError):
            release_run.settle_time(self.time[short], self.rising(20e-9)[short], 10e-9)

    def test_garbled_waveform_fails(self):
        current = self.rising(20e-9)
        current[100] = np.nan
        with self.assertRaises(ValueError):
            release_run.settle_time(self.time, current, 10e-9)


class Placement(unittest.TestCase):
    def test_first_edge_a_quadrature_period_ahead(self):
        period = release_run.PERIOD
        feedback = np.array([release_run.RELEASE + 3.9e-9, release_run.RELEASE + 3.9e-9 + period])
        for delay in (0.5e-9, 2.2e-9):
            reference = delay + 0.3e-9 + period * np.arange(60)
            placed, target = release_run.placement(reference, feedback, delay)
            moved = placed + 0.3e-9 + period * np.arange(60)
            after = moved[moved > release_run.RELEASE][0]
            self.assertAlmostEqual(after, feedback[0] - release_run.QUADRATURE, delta=1e-15)
            self.assertAlmostEqual(target, after, delta=1e-15)
            self.assertTrue(0 <= placed < period)

    def test_feedback_too_late_fails(self):
        feedback = np.array([release_run.RELEASE + 5e-9])
        with self.assertRaises(release_run.spice.SimulationError):
            release_run.placement(np.array([1e-9]), feedback, 0.5e-9)

    def test_no_feedback_fails(self):
        with self.assertRaises(release_run.spice.SimulationError):
            release_run.placement(np.array([1e-9]), np.array([1e-9]), 0.5e-9)


if __name__ == "__main__":
    unittest.main()
