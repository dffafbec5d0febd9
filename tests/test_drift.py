import unittest

import numpy as np

from measure import drift

START = 6e-9
SPAN = 200e-9
WINDOW = 10e-9
LIMIT = 0.5e6


def track(change, nominal=8.0e9, stop=220e-9):
    """Rising edges of a frequency that moves linearly by change over START to START + SPAN."""
    step = 0.1e-12
    time = np.arange(0.0, stop, step)
    slope = change / SPAN
    frequency = nominal + slope * np.clip(time - START, 0.0, SPAN)
    phase = np.cumsum(frequency) * step
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


class DriftTest(unittest.TestCase):
    def test_small_drift_up_and_down(self):
        for change in (0.3e6, -0.3e6):
            found = drift.drift(track(change), START, SPAN, WINDOW)
            # window centres span 190 of the 200 ns
            self.assertAlmostEqual(found, abs(change) * 190 / 200, delta=0.03e6)
            self.assertLess(found, LIMIT)

    def test_large_drift_up_and_down(self):
        for change in (0.7e6, -0.7e6):
            found = drift.drift(track(change), START, SPAN, WINDOW)
            self.assertAlmostEqual(found, abs(change) * 190 / 200, delta=0.03e6)
            self.assertGreater(found, LIMIT)

    def test_window_frequencies(self):
        centres, frequencies = drift.window_frequencies(track(0.0), START, SPAN, WINDOW)
        self.assertEqual(len(centres), 20)
        self.assertAlmostEqual(centres[0], START + WINDOW / 2)
        np.testing.assert_allclose(frequencies, 8.0e9, rtol=1e-6)

    def test_short_track_fails(self):
        edges = track(0.3e6)
        with self.assertRaises(ValueError):
            drift.drift(edges[edges < 150e-9], START, SPAN, WINDOW)
        with self.assertRaises(ValueError):
            drift.drift(edges[edges > 10e-9], START, SPAN, WINDOW)
        with self.assertRaises(ValueError):
            drift.drift([], START, SPAN, WINDOW)

    def test_garbled_track_fails(self):
        edges = track(0.3e6)
        backwards = edges.copy()
        backwards[100], backwards[101] = backwards[101], backwards[100]
        with self.assertRaises(ValueError):
            drift.drift(backwards, START, SPAN, WINDOW)
        broken = edges.copy()
        broken[200] = np.nan
        with self.assertRaises(ValueError):
            drift.drift(broken, START, SPAN, WINDOW)
        with self.assertRaises(ValueError):
            drift.drift(edges, START, SPAN, 0.0)


if __name__ == "__main__":
    unittest.main()
