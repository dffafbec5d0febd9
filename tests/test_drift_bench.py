import unittest

import numpy as np

from benches import drift

VOLTAGE = np.round(np.arange(0.4, 0.801, 0.025), 3)


class SourcingSide(unittest.TestCase):
    def test_line_below_a_saturated_sink(self):
        current = np.where(VOLTAGE < 0.57, (0.57 - VOLTAGE) / 12e3, -np.minimum((VOLTAGE - 0.57) / 12e3, 1e-6))
        voltage, resistance = drift.sourcing_side(VOLTAGE, current)
        self.assertAlmostEqual(voltage, 0.57, delta=1e-3)
        self.assertAlmostEqual(resistance / 12e3, 1.0, delta=0.02)

    def test_no_sign_change(self):
        with self.assertRaises(ValueError):
            drift.sourcing_side(VOLTAGE, (0.9 - VOLTAGE) / 12e3)

    def test_bent_sourcing_side(self):
        current = np.where(VOLTAGE < 0.57, 1e-4 * (0.57 - VOLTAGE) ** 2 / 0.01, -1e-6)
        with self.assertRaises(ValueError):
            drift.sourcing_side(VOLTAGE, current)

    def test_garbled_sweep(self):
        with self.assertRaises(ValueError):
            drift.sourcing_side(VOLTAGE[::-1], (0.57 - VOLTAGE[::-1]) / 12e3)


class Paths(unittest.TestCase):
    def test_paths_and_choice(self):
        # bands 39 MHz apart from 8.6 GHz at vdd/2: band 15 counts 1025 and band 16 1020
        tables = {band: (np.array([0.3, 0.6, 0.9]), 8.6e9 - 39e6 * band + np.array([-42e6, 0.0, 42e6]))
                  for band in range(32)}
        self.assertEqual(drift.visited_bands(tables, 1.2, (250e6,)), {250e6: [16, 8, 12, 14, 15, 16]})
        self.assertEqual(drift.chosen_bands(tables, 1.2, (250e6,)), {250e6: 15})


if __name__ == "__main__":
    unittest.main()
