import unittest

import numpy as np

from measure import supply


class MeanPower(unittest.TestCase):
    def test_constant_current(self):
        time = np.linspace(0.0, 10e-9, 101)
        current = np.full_like(time, -10e-3)
        self.assertAlmostEqual(supply.mean_power(time, current, 1.2, 1e-9, 9e-9), 12e-3, delta=1e-12)

    def test_sign_of_delivered_power(self):
        time = np.linspace(0.0, 10e-9, 101)
        self.assertLess(supply.mean_power(time, np.full_like(time, 10e-3), 1.2, 0.0, 10e-9), 0.0)

    def test_pulsed_current_on_uneven_steps(self):
        time = np.concatenate([np.linspace(0.0, 2.5e-9, 4), np.linspace(2.5e-9 + 1e-12, 10e-9, 3000)])
        current = np.where(time <= 2.5e-9, -40e-3, 0.0)
        # a quarter of the window at 40 mA
        self.assertAlmostEqual(supply.mean_power(time, current, 1.2, 0.0, 10e-9), 12e-3, delta=0.02e-3)

    def test_window_checks(self):
        time = np.linspace(0.0, 10e-9, 11)
        current = np.zeros_like(time)
        with self.assertRaises(ValueError):
            supply.mean_power(time, current, 1.2, 5e-9, 5e-9)
        with self.assertRaises(ValueError):
            supply.mean_power(time, current, 1.2, 0.0, 11e-9)
        with self.assertRaises(ValueError):
            supply.mean_power(time, np.full_like(time, np.nan), 1.2, 0.0, 10e-9)


if __name__ == "__main__":
    unittest.main()
