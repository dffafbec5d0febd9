import json
import os
import tempfile
import unittest

import numpy as np

from benches import ripple_check
from measure import waveform

PERIOD = 200e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")

MARKS = (1.05e-9, 2.65e-9)
RETIMED = (1.45e-9, 3.05e-9)


def clock_rises(period=PERIOD, stop=20e-9):
    return np.arange(0, stop, period)


class WindowCheck(unittest.TestCase):
    def test_known_window(self):
        result = ripple_check.window_check(clock_rises(), MARKS, RETIMED, 8)
        self.assertAlmostEqual(result["marks"], 8)
        self.assertEqual(result["expected"], 8)
        self.assertEqual(result["error"], 0)
        self.assertEqual(result["errors"], [])

    def test_extra_and_missing_count(self):
        extra = ripple_check.window_check(clock_rises(), MARKS, RETIMED, 9)
        missing = ripple_check.window_check(clock_rises(), MARKS, RETIMED, 7)
        self.assertEqual((extra["error"], missing["error"]), (1, -1))
        self.assertTrue(extra["errors"] and missing["errors"])

    def test_window_a_period_too_long(self):
        # a count that follows a retimed window one period long is still wrong
        result = ripple_check.window_check(clock_rises(), MARKS, (1.45e-9, 3.25e-9), 9)
        self.assertEqual(result["error"], 1)
        self.assertEqual(len(result["errors"]), 2)

    def test_marks_not_whole_periods_fail(self):
        with self.assertRaises(ValueError):
            ripple_check.window_check(clock_rises(), (1.05e-9, 2.75e-9), RETIMED, 8)

    def test_factor_of_two_in_frequency(self):
        result = ripple_check.window_check(clock_rises(PERIOD / 2), MARKS, RETIMED, 8)
        self.assertEqual(result["expected"], 16)
        self.assertTrue(result["errors"])

    def test_swapped_edges_fail(self):
        with self.assertRaises(ValueError):
            ripple_check.window_check(clock_rises(), MARKS[::-1], RETIMED, 8)
        with self.assertRaises(ValueError):
            ripple_check.window_check(clock_rises(), MARKS, RETIMED[::-1], 8)

    def test_window_outside_clock_fails(self):
        with self.assertRaises(ValueError):
            ripple_check.window_check(clock_rises(stop=2e-9), MARKS, RETIMED, 8)


class WorstError(unittest.TestCase):
    def test_both_orders(self):
        for errors, worst in (([1, -2], -2), ([-2, 1], -2), ([2, -1], 2), ([-1, 2], 2)):
            self.assertEqual(ripple_check.worst_error([{"error": error} for error in errors]), worst)

    def test_no_windows_fails(self):
        with self.assertRaises(ValueError):
            ripple_check.worst_error([])


def counter_table(windows, counts, vdd=1.2, step=1e-12, stop=12e-9, start=0):
    """ck90 rising every PERIOD from 0, a mark pulse at each window's start and stop, the retimed
    window, and a count that never clears and gains each window's count 0.3 ns after it closes."""
    time = np.arange(0, stop, step)
    table = {"time": time, "ck90": vdd * ((time % PERIOD) < PERIOD / 2)}
    table["mark"] = np.zeros_like(time)
    table["open"] = np.zeros_like(time)
    total = np.full(len(time), start, dtype=int)
    for (marks, retimed), count in zip(windows, counts):
        for rise in marks:
            table["mark"][(time >= rise) & (time < rise + ripple_check.MARK_WIDTH)] = vdd
        table["open"][(time >= retimed[0]) & (time < retimed[1])] = vdd
        total[time >= retimed[1] + 0.3e-9] += count
    total %= 1 << ripple_check.BITS
    for bit in range(ripple_check.BITS):
        table[f"count{bit}"] = vdd * ((total >> bit) & 1)
    return table


WINDOWS = [(MARKS, RETIMED), ((4.65e-9, 6.25e-9), (4.85e-9, 6.45e-9))]


class Windows(unittest.TestCase):
    def test_counts_from_the_readings_around_each_window(self):
        results = ripple_check.windows(counter_table(WINDOWS, [8, 8]), 1.2)
        self.assertEqual([result["count"] for result in results], [8, 8])
        self.assertEqual([result["error"] for result in results], [0, 0])
        self.assertAlmostEqual(results[0]["phase"], 0.25, delta=0.01)
        self.assertAlmostEqual(results[1]["phase"], 0.25, delta=0.01)

    def test_count_wrapping_past_the_top(self):
        results = ripple_check.windows(counter_table(WINDOWS, [8, 8], start=4090), 1.2)
        self.assertEqual([result["count"] for result in results], [8, 8])

    def test_wrong_count_is_found_in_its_window(self):
        results = ripple_check.windows(counter_table(WINDOWS, [8, 9]), 1.2)
        self.assertEqual([result["error"] for result in results], [0, 1])
        self.assertTrue(results[1]["errors"])

    def test_missing_retimed_edge_fails(self):
        table = counter_table(WINDOWS, [8, 8])
        table["open"][table["time"] > 4e-9] = 0
        with self.assertRaises(ValueError):
            ripple_check.windows(table, 1.2)

    def test_dip_in_the_window_fails_that_window(self):
        table = counter_table(WINDOWS, [8, 8])
        table["open"][(table["time"] > 5e-9) & (table["time"] < 5.05e-9)] = 0
        results = ripple_check.windows(table, 1.2)
        self.assertEqual([result["error"] for result in results], [0, 0])
        self.assertEqual([bool(result["errors"]) for result in results], [False, True])

    def test_unpaired_mark_fails(self):
        table = counter_table(WINDOWS, [8, 8])
        table["mark"][(table["time"] > 8e-9) & (table["time"] < 8.5e-9)] = 1.2
        with self.assertRaises(ValueError):
            ripple_check.windows(table, 1.2)


class Offsets(unittest.TestCase):
    def test_entry_in_phase_order(self):
        results = [{"phase": 0.5, "error": 1}, {"phase": 0.1, "error": 0}]
        entry = ripple_check.offsets(4e9, results)
        self.assertEqual(entry, {"frequency_hz": 4e9, "periods": ripple_check.PERIODS,
                                 "phase": [0.1, 0.5], "offset": [0, 1]})

    def test_collected_file(self):
        with tempfile.TemporaryDirectory() as folder:
            parts = []
            for name in ripple_check.FREQUENCIES:
                part = os.path.join(folder, name)
                os.makedirs(part)
                with open(os.path.join(part, "count_offsets.json"), "w") as handle:
                    json.dump({"corner": name, "entries": [ripple_check.offsets(4e9, [{"phase": 0.2, "error": 0}])]},
                              handle)
                parts.append(part)
            path = os.path.join(folder, "count_offsets.json")
            ripple_check.collect(parts, path)
            with open(path) as handle:
                found = json.load(handle)
            self.assertIn("make ripple-check", found["generator"])
            self.assertEqual(list(found["corners"]), list(ripple_check.FREQUENCIES))
            self.assertEqual(found["corners"]["slow"][0]["offset"], [0])
            with self.assertRaises(ValueError):
                ripple_check.collect(parts[:2], path)
            with self.assertRaises(ValueError):
                ripple_check.collect(parts + parts[:1], path)


class Table(unittest.TestCase):
    def test_garbled_table_fails(self):
        with self.assertRaises(ValueError):
            waveform.read_table(os.path.join(CASES, "ripple_garbled.txt"), ripple_check.NAMES)

    def test_missing_table_fails(self):
        with self.assertRaises(OSError):
            waveform.read_table(os.path.join(CASES, "ripple_absent.txt"), ripple_check.NAMES)


if __name__ == "__main__":
    unittest.main()
