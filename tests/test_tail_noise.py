import os
import re
import tempfile
import unittest

import numpy as np

from benches import tail_noise
from benches.spice import SimulationError
from model.parameters import Parameters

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

    def test_oscillator_frequency(self):
        flat = np.full_like(GRID, 1e-14)
        self.assertAlmostEqual(tail_noise.jitter_seconds(GRID, flat, oscillator_hz=4e9)
                               / tail_noise.jitter_seconds(GRID, flat), 2.0, delta=1e-9)

    def test_band_matters(self):
        density = 1e-14 * (GRID > 5e6)
        self.assertLess(tail_noise.jitter_seconds(GRID, density, 1e4, 4e6), 1e-18)


def flat_loop(pump=200e-6, kvco=150e6, r1=20e3, c1=20e-12, c2=2e-15, divide=32):
    return {"pump": pump, "kvco": kvco, "r1": r1, "c1": c1, "c2": c2, "divide": divide}


class HighPass(unittest.TestCase):
    WIDE = np.logspace(1, 12, 2201)

    def wander(self, loop):
        # flat frequency noise of 1 Hz^2/Hz, as phase noise 1 / f^2
        phase = tail_noise.phase_noise(self.WIDE, 1.0, np.ones_like(self.WIDE))
        return tail_noise.integrate(self.WIDE, tail_noise.locked_phase_noise(self.WIDE, phase, loop), 1e1, 1e12)

    def test_flat_frequency_noise_against_closed_form(self):
        # with C2 negligible the loop is second order and the variance is pi^2 / (2 zeta omega_n)
        loop = flat_loop()
        damping_rate = loop["pump"] * loop["kvco"] * loop["r1"] / loop["divide"]
        self.assertAlmostEqual(self.wander(loop) / (np.pi ** 2 / damping_rate), 1.0, delta=0.005)

    def test_value_at_the_natural_frequency(self):
        loop = flat_loop()
        natural = np.sqrt(loop["pump"] * loop["kvco"] / (loop["c1"] * loop["divide"]))
        zeta = loop["pump"] * loop["kvco"] * loop["r1"] / loop["divide"] / (2 * natural)
        passed = np.abs(tail_noise.error_transfer(np.array([natural / (2 * np.pi)]), loop)) ** 2
        self.assertAlmostEqual(passed[0] * 4 * zeta ** 2, 1.0, delta=0.001)

    def test_factor_of_two_in_each_gain(self):
        reference = self.wander(flat_loop())
        for doubled in (flat_loop(pump=400e-6), flat_loop(kvco=300e6), flat_loop(r1=40e3)):
            self.assertAlmostEqual(self.wander(doubled) / reference, 0.5, delta=0.005)
        self.assertAlmostEqual(self.wander(flat_loop(divide=64)) / reference, 2.0, delta=0.01)

    def test_ends_of_the_band(self):
        passed = np.abs(tail_noise.error_transfer(np.array([1e4, 1e9]), flat_loop())) ** 2
        self.assertLess(passed[0], 1e-3)
        self.assertAlmostEqual(passed[1], 1.0, delta=0.01)


class PhaseNoise(unittest.TestCase):
    def test_known_answer(self):
        # 1 GHz/V and 1e-16 V^2/Hz at 1 MHz give 1e-10 rad^2/Hz
        found = tail_noise.phase_noise(np.array([1e6, 2e6]), 1e9, np.array([1e-16, 1e-16]))
        self.assertTrue(np.allclose(found, [1e-10, 2.5e-11], rtol=1e-9, atol=0))

    def test_sign_of_the_gain_does_not_matter(self):
        density = np.array([3e-16])
        self.assertEqual(tail_noise.phase_noise([1e6], -1.5e9, density)[0],
                         tail_noise.phase_noise([1e6], 1.5e9, density)[0])
        self.assertAlmostEqual(tail_noise.phase_noise([1e6], 3e9, density)[0]
                               / tail_noise.phase_noise([1e6], 1.5e9, density)[0], 4.0, delta=1e-9)


class NoiseSum(unittest.TestCase):
    def test_parts_add_up(self):
        total = np.array([4e-16, 1e-18])
        tail_noise.check_sum(np.array([3.97e-16, 1.01e-18]), total, "here")
        tail_noise.check_sum(total * 1.019, total, "here")

    def test_parts_missing(self):
        # a device left out at one frequency, in both orders
        for parts in (np.array([2e-16, 1e-18]), np.array([4e-16, 0.5e-18])):
            with self.subTest(parts=parts), self.assertRaisesRegex(SimulationError, "misses the total"):
                tail_noise.check_sum(parts, np.array([4e-16, 1e-18]), "here")

    def test_garbled(self):
        for parts, total in ((np.array([np.nan, 1e-18]), np.array([4e-16, 1e-18])),
                             (np.array([4e-16, 1e-18]), np.array([4e-16, 0.0])),
                             (np.array([4e-16]), np.array([4e-16, 1e-18]))):
            with self.subTest(parts=parts, total=total), self.assertRaises(SimulationError):
                tail_noise.check_sum(parts, total, "here")


class ModelLoop(unittest.TestCase):
    def test_plan(self):
        path = os.path.join(CASES, "model_plan.json")
        loop = tail_noise.read_loop(path, 1.2)
        self.assertEqual(loop["band"], 14)
        self.assertEqual((loop["r1"], loop["c1"], loop["c2"], loop["divide"]), (13e3, 24e-12, 0.9e-12, 32))
        self.assertAlmostEqual(loop["pump"], 445e-6, delta=1e-12)
        table = Parameters.from_json(path).tuning[14]
        self.assertAlmostEqual(float(np.interp(loop["vctrl"], *table)) / 8e9, 1.0, delta=2e-4)
        position = int(np.searchsorted(table[0], loop["vctrl"]))
        slope = (table[1][position] - table[1][position - 1]) / (table[0][position] - table[0][position - 1])
        self.assertAlmostEqual(loop["kvco"] / slope, 1.0, delta=0.15)

    def test_other_supply(self):
        with self.assertRaisesRegex(SimulationError, "model_plan.json"):
            tail_noise.read_loop(os.path.join(CASES, "model_plan.json"), 1.14)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "slow", "parameters.json")
            with self.assertRaisesRegex(SimulationError, re.escape(path)):
                tail_noise.read_loop(path, 1.14)

    def test_garbled_files(self):
        for name in ("model_truncated.json", "model_not_json.json", "model_missing_key.json",
                     "model_not_finite.json"):
            with self.subTest(name=name), self.assertRaisesRegex(SimulationError, re.escape(name)):
                tail_noise.read_loop(os.path.join(CASES, name), 1.2)


class TailStack(unittest.TestCase):
    def test_from_the_oscillator(self):
        lines = tail_noise.tail_stack().splitlines()
        self.assertEqual([line.split()[:5] for line in lines],
                         [["xtail", "tail", "vtail", "foot", "vss"], ["xen", "foot", "en", "vss", "vss"]])
        self.assertFalse(any("$" in line for line in lines))

    def test_missing_device_or_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "vco.spice")
            with open(path, "w") as handle:
                handle.write(".subckt vco vss vtail\nxtail tail vtail foot vss sg13_lv_nmos w=1u l=1u ng=1\n.ends\n")
            with self.assertRaisesRegex(SimulationError, "xen"):
                tail_noise.tail_stack(path)
            with self.assertRaisesRegex(SimulationError, "cannot be read"):
                tail_noise.tail_stack(os.path.join(folder, "none.spice"))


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
