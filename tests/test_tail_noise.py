import os
import unittest

import numpy as np

from benches import tail_noise
from benches.spice import SimulationError

CASES = os.path.join(os.path.dirname(__file__), "cases")
GRID = np.logspace(3, 9, 121)


class Integral(unittest.TestCase):
    def test_inverse_square(self):
        found = tail_noise.integrate(GRID, 1 / GRID ** 2, 1e4, 1e8)
        self.assertAlmostEqual(found / (1 / 1e4 - 1 / 1e8), 1.0, delta=0.005)

    def test_band_edges_between_grid_points(self):
        found = tail_noise.integrate(GRID, np.full_like(GRID, 2.0), 3e4, 7e6)
        self.assertAlmostEqual(found / (2.0 * (7e6 - 3e4)), 1.0, delta=0.005)

    def test_garbled_density(self):
        density = 1 / GRID ** 2
        density[50] = np.nan
        with self.assertRaises(SimulationError):
            tail_noise.integrate(GRID, density, 1e4, 1e8)
        with self.assertRaises(SimulationError):
            tail_noise.integrate(GRID[::-1], 1 / GRID[::-1] ** 2, 1e4, 1e8)
        with self.assertRaises(SimulationError):
            tail_noise.integrate(GRID[21:], 1 / GRID[21:] ** 2, 1e4, 1e8)
        with self.assertRaises(SimulationError):
            tail_noise.integrate([], [], 1e4, 1e8)


class Jitter(unittest.TestCase):
    def test_flat_phase_noise(self):
        # 1e-14 rad^2/Hz over 100 MHz is 1 mrad rms, 19.9 fs at 8 GHz
        found = tail_noise.jitter_seconds(GRID, np.full_like(GRID, 1e-14))
        self.assertAlmostEqual(found / (1e-3 / (2 * np.pi * 8e9)), 1.0, delta=0.005)

    def test_band_matters(self):
        density = 1e-14 * (GRID > 5e6)
        self.assertLess(tail_noise.jitter_seconds(GRID, density, 1e4, 4e6), 1e-18)


class PlannedLoop(unittest.TestCase):
    def test_bandwidth_and_peaking(self):
        frequency = np.logspace(4, 8, 4001)
        closed = np.abs(tail_noise.planned_loop(frequency))
        bandwidth = frequency[np.nonzero(closed >= 1 / np.sqrt(2))[0][-1]]
        self.assertAlmostEqual(bandwidth / 5.0e6, 1.0, delta=0.03)
        self.assertAlmostEqual(20 * np.log10(closed.max()), 0.96, delta=0.05)

    def test_high_pass_on_the_oscillator(self):
        passed = np.abs(1 - tail_noise.planned_loop(np.array([1e5, 1e8])))
        self.assertLess(passed[0], 0.01)
        self.assertAlmostEqual(passed[1], 1.0, delta=0.01)


class RawFile(unittest.TestCase):
    def test_good(self):
        names, data = tail_noise.read_raw(os.path.join(CASES, "tail_noise_good_ascii.txt"))
        self.assertEqual(names, ["frequency", "v(vtail)"])
        self.assertTrue(np.allclose(data[:, 0].real, [1e3, 1e4, 1e5]))
        self.assertTrue(np.allclose(data[:, 1], [-4 + 0.5j, -2 - 1j, 0.25 - 0.125j]))

    def test_truncated(self):
        with self.assertRaises(SimulationError):
            tail_noise.read_raw(os.path.join(CASES, "tail_noise_truncated_ascii.txt"))


if __name__ == "__main__":
    unittest.main()
