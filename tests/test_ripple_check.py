import os
import unittest

import numpy as np

from benches import ripple_check
from measure import waveform

PERIOD = 200e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")


def clock_rises(period=PERIOD, stop=20e-9):
    return np.arange(0, stop, period)


class WindowCheck(unittest.TestCase):
    def test_known_window(self):
        result = ripple_check.window_check(clock_rises(), (1.05e-9, 3.03e-9), (1.45e-9, 3.45e-9), 10)
        self.assertAlmostEqual(result["gate"], 9.9)
        self.assertEqual(result["expected"], 10)
        self.assertEqual(result["error"], 0)
        self.assertEqual(result["errors"], [])

    def test_extra_and_missing_count(self):
        extra = ripple_check.window_check(clock_rises(), (1.05e-9, 3.03e-9), (1.45e-9, 3.45e-9), 11)
        missing = ripple_check.window_check(clock_rises(), (1.05e-9, 3.03e-9), (1.45e-9, 3.45e-9), 9)
        self.assertEqual((extra["error"], missing["error"]), (1, -1))
        self.assertTrue(extra["errors"] and missing["errors"])

    def test_window_a_period_too_long(self):
        # the count follows the retimed window, which is itself a period long
        result = ripple_check.window_check(clock_rises(), (1.05e-9, 3.03e-9), (1.45e-9, 3.65e-9), 11)
        self.assertEqual(result["error"], 0)
        self.assertEqual(len(result["errors"]), 1)

    def test_window_not_whole(self):
        result = ripple_check.window_check(clock_rises(), (1.05e-9, 3.03e-9), (1.45e-9, 3.55e-9), 10)
        self.assertTrue(result["errors"])

    def test_factor_of_two_in_frequency(self):
        result = ripple_check.window_check(clock_rises(PERIOD / 2), (1.05e-9, 3.03e-9), (1.45e-9, 3.45e-9), 10)
        self.assertEqual(result["expected"], 20)
        self.assertTrue(result["errors"])

    def test_swapped_edges_fail(self):
        with self.assertRaises(ValueError):
            ripple_check.window_check(clock_rises(), (3.03e-9, 1.05e-9), (1.45e-9, 3.45e-9), 10)
        with self.assertRaises(ValueError):
            ripple_check.window_check(clock_rises(), (1.05e-9, 3.03e-9), (3.45e-9, 1.45e-9), 10)

    def test_window_outside_clock_fails(self):
        with self.assertRaises(ValueError):
            ripple_check.window_check(clock_rises(stop=2e-9), (1.05e-9, 3.03e-9), (1.45e-9, 3.45e-9), 10)


class WorstError(unittest.TestCase):
    def test_both_orders(self):
        for errors, worst in (([1, -2], -2), ([-2, 1], -2), ([2, -1], 2), ([-1, 2], 2)):
            self.assertEqual(ripple_check.worst_error([{"error": error} for error in errors]), worst)

    def test_no_windows_fails(self):
        with self.assertRaises(ValueError):
            ripple_check.worst_error([])


def counter_table(windows, counts, vdd=1.2, step=1e-12, stop=12e-9):
    """ck90 rising every PERIOD from 0, gate and retimed windows, and each window's count held
    from the retimed fall until a clear READ_AFTER past the gate's fall."""
    time = np.arange(0, stop, step)
    table = {"time": time, "ck90": vdd * ((time % PERIOD) < PERIOD / 2)}
    table["gate"] = np.zeros_like(time)
    table["open"] = np.zeros_like(time)
    total = np.zeros(len(time), dtype=int)
    for (gate, retimed), count in zip(windows, counts):
        table["gate"][(time >= gate[0]) & (time < gate[1])] = vdd
        table["open"][(time >= retimed[0]) & (time < retimed[1])] = vdd
        total[(time >= retimed[1] + 0.3e-9) & (time < gate[1] + ripple_check.READ_AFTER + 0.1e-9)] = count
    for bit in range(ripple_check.BITS):
        table[f"count{bit}"] = vdd * ((total >> bit) & 1)
    return table


WINDOWS = [((1.05e-9, 3.03e-9), (1.45e-9, 3.45e-9)), ((5.12e-9, 7.18e-9), (5.45e-9, 7.65e-9))]


class Windows(unittest.TestCase):
    def test_counts_read_between_windows(self):
        results = ripple_check.windows(counter_table(WINDOWS, [10, 11]), 1.2)
        self.assertEqual([result["expected"] for result in results], [10, 11])
        self.assertEqual([result["error"] for result in results], [0, 0])
        self.assertAlmostEqual(results[0]["phase"], 0.25, delta=0.01)

    def test_wrong_count_is_found_in_its_window(self):
        results = ripple_check.windows(counter_table(WINDOWS, [10, 12]), 1.2)
        self.assertEqual([result["error"] for result in results], [0, 1])

    def test_missing_retimed_edge_fails(self):
        table = counter_table(WINDOWS, [10, 11])
        table["open"][table["time"] > 5e-9] = 0
        with self.assertRaises(ValueError):
            ripple_check.windows(table, 1.2)

    def test_count_left_before_a_window(self):
        table = counter_table(WINDOWS, [10, 11])
        table["count3"][(table["time"] > 4.5e-9) & (table["time"] < 5.2e-9)] = 1.2
        results = ripple_check.windows(table, 1.2)
        self.assertEqual([bool(result["errors"]) for result in results], [False, True])


class Table(unittest.TestCase):
    def test_garbled_table_fails(self):
        with self.assertRaises(ValueError):
            waveform.read_table(os.path.join(CASES, "ripple_garbled.txt"), ripple_check.NAMES)

    def test_missing_table_fails(self):
        with self.assertRaises(OSError):
            waveform.read_table(os.path.join(CASES, "ripple_absent.txt"), ripple_check.NAMES)
