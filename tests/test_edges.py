import unittest

import numpy as np

from measure import edges


def square(period, high_fraction, stop, delay=0.0, step=1e-12, low=0.0, high=1.2, slope=20e-12):
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / slope, 0.0, 1.0)
    fall = np.clip((phase - high_fraction * period) / slope, 0.0, 1.0)
    return time, low + (high - low) * (rise - fall)


class Crossings(unittest.TestCase):
    def test_sine_rising_and_falling(self):
        time = np.linspace(0.0, 1.1e-9, 22001)
        value = 0.6 + 0.3 * np.sin(2 * np.pi * 4e9 * time)
        rising = edges.crossings(time, value, 0.6, "rise")
        falling = edges.crossings(time, value, 0.6, "fall")
        self.assertTrue(np.allclose(rising, [250e-12, 500e-12, 750e-12, 1000e-12], atol=1e-14))
        self.assertTrue(np.allclose(falling, [125e-12, 375e-12, 625e-12, 875e-12], atol=1e-14))

    def test_duty_cycle_tells_edges_apart(self):
        time, value = square(1e-9, 0.3, 5e-9)
        rising = edges.crossings(time, value, 0.6, "rise")
        falling = edges.crossings(time, value, 0.6, "fall")
        self.assertAlmostEqual(falling[0] - rising[0], 0.3e-9, delta=1e-13)

    def test_bad_edge_name(self):
        with self.assertRaises(ValueError):
            edges.crossings([0, 1], [0, 1], 0.5, "both")

    def test_garbled_waveforms(self):
        with self.assertRaises(ValueError):
            edges.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
        with self.assertRaises(ValueError):
            edges.crossings([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 0.5)
        with self.assertRaises(ValueError):
            edges.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)
        with self.assertRaises(ValueError):
            edges.crossings([], [], 0.5)


class Frequency(unittest.TestCase):
    def test_known_clock(self):
        time, value = square(250e-12, 0.5, 10e-9)
        rising = edges.crossings(time, value, 0.6, "rise")
        self.assertAlmostEqual(edges.frequency(rising) / 4e9, 1.0, delta=1e-6)

    def test_both_edges_would_double(self):
        time, value = square(250e-12, 0.5, 10e-9)
        both = np.sort(np.concatenate([edges.crossings(time, value, 0.6, "rise"),
                                       edges.crossings(time, value, 0.6, "fall")]))
        self.assertAlmostEqual(edges.frequency(both) / 8e9, 1.0, delta=1e-3)

    def test_skip_drops_start_up(self):
        times = np.concatenate([[0.0, 0.3e-9], 0.5e-9 + 0.125e-9 * np.arange(40)])
        self.assertAlmostEqual(edges.frequency(times, skip=2) / 8e9, 1.0, delta=1e-9)

    def test_too_few_edges(self):
        with self.assertRaises(ValueError):
            edges.frequency([1e-9])
        with self.assertRaises(ValueError):
            edges.frequency([1e-9, 2e-9, 3e-9], skip=2)


class PhaseError(unittest.TestCase):
    reference = 4e-9 * np.arange(1, 41)

    def test_sign_follows_lag(self):
        lagging = edges.phase_errors(self.reference, self.reference + 30e-12)
        leading = edges.phase_errors(self.reference, self.reference - 30e-12)
        self.assertTrue(np.allclose(lagging, 30e-12))
        self.assertTrue(np.allclose(leading, -30e-12))

    def test_nearest_edge_is_paired(self):
        feedback = np.sort(np.concatenate([self.reference + 10e-12, self.reference + 2e-9 + 10e-12]))
        self.assertTrue(np.allclose(edges.phase_errors(self.reference, feedback), 10e-12))

    def test_lock_error_takes_largest_of_last_cycles(self):
        offsets = np.full(40, 5e-12)
        offsets[30] = -17e-12
        offsets[35] = 12e-12
        offsets[3] = 300e-12
        self.assertAlmostEqual(edges.lock_error(self.reference, self.reference + offsets), 17e-12, delta=1e-16)
        offsets[30], offsets[35] = 12e-12, -17e-12
        self.assertAlmostEqual(edges.lock_error(self.reference, self.reference + offsets), 17e-12, delta=1e-16)
        offsets[30], offsets[35] = 17e-12, -12e-12
        self.assertAlmostEqual(edges.lock_error(self.reference, self.reference + offsets), 17e-12, delta=1e-16)

    def test_early_error_outside_window(self):
        offsets = np.full(40, 2e-12)
        offsets[23] = 90e-12
        self.assertAlmostEqual(edges.lock_error(self.reference, self.reference + offsets), 2e-12, delta=1e-16)
        self.assertAlmostEqual(edges.lock_error(self.reference, self.reference + offsets, cycles=17), 90e-12, delta=1e-16)

    def test_no_lock_fails(self):
        with self.assertRaises(ValueError):
            edges.phase_errors(self.reference, self.reference + 2.1e-9)
        with self.assertRaises(ValueError):
            edges.lock_error(self.reference[:10], self.reference[:10])
        with self.assertRaises(ValueError):
            edges.phase_errors(self.reference, [])


if __name__ == "__main__":
    unittest.main()
