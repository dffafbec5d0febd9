import os
import unittest

import numpy as np

from model.lock import lock_instant

CASES = os.path.join(os.path.dirname(__file__), "cases")


def decay():
    table = np.loadtxt(os.path.join(CASES, "model_lock_decay.txt"))
    return table[:, 0], table[:, 1]


class LockInstant(unittest.TestCase):
    def test_known_sequence(self):
        # the last error outside 20 ps is -25 ps at 16 ns; 20 ps itself counts as inside
        times, errors = decay()
        self.assertAlmostEqual(lock_instant(times, errors), 20e-9, delta=1e-15)

    def test_both_signs(self):
        times, errors = decay()
        self.assertAlmostEqual(lock_instant(times, -errors), 20e-9, delta=1e-15)

    def test_tolerance(self):
        times, errors = decay()
        self.assertAlmostEqual(lock_instant(times, errors, tolerance_s=10e-12), 36e-9, delta=1e-15)
        self.assertAlmostEqual(lock_instant(times, errors, tolerance_s=30e-12), 8e-9, delta=1e-15)
        self.assertAlmostEqual(lock_instant(times, errors, tolerance_s=200e-12), 0.0, delta=1e-15)

    def test_late_excursion_moves_lock(self):
        times = np.arange(8) * 4e-9
        errors = np.array([50, 5, 3, 2, 1, 21, 1, 0]) * 1e-12
        self.assertAlmostEqual(lock_instant(times, errors), 24e-9, delta=1e-15)
        early = np.array([50, 5, -21, 2, 1, 3, 1, 0]) * 1e-12
        self.assertAlmostEqual(lock_instant(times, early), 12e-9, delta=1e-15)

    def test_never_locked(self):
        times, errors = decay()
        with self.assertRaises(ValueError):
            lock_instant(times, np.append(errors[:-1], 25e-12))
        with self.assertRaises(ValueError):
            lock_instant(times, np.append(errors[:-1], -25e-12))

    def test_bad_input(self):
        times, errors = decay()
        bad = [([], []), (times, errors[:-1]), (times[::-1], errors), (np.append(times[:-1], times[-2]), errors),
               (times, np.where(np.arange(len(errors)) == 3, np.nan, errors)),
               (np.where(np.arange(len(times)) == 2, np.inf, times), errors)]
        for index, (t, e) in enumerate(bad):
            with self.subTest(case=index), self.assertRaises(ValueError):
                lock_instant(t, e)
        with self.assertRaises(ValueError):
            lock_instant(times, errors, tolerance_s=0.0)
        with self.assertRaises(ValueError):
            lock_instant(times, errors, tolerance_s=-20e-12)


if __name__ == "__main__":
    unittest.main()
