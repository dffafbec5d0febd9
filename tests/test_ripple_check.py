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
        # marks 15.96 periods apart, as from a clock that has not yet settled
        with self.assertRaises(ValueError):
            ripple_check.window_check(clock_rises(), (1.05e-9, 1.05e-9 + 7.96 * PERIOD), RETIMED, 8)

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


class SpacerCheck(unittest.TestCase):
    def test_either_whole_number_passes(self):
        marks = (1.05e-9, 2.70e-9)
        for count in (8, 9):
            self.assertEqual(ripple_check.spacer_check(clock_rises(), marks, count)["errors"], [])
        for count in (7, 10):
            self.assertTrue(ripple_check.spacer_check(clock_rises(), marks, count)["errors"])


class WorstError(unittest.TestCase):
    def test_both_orders(self):
        for errors, worst in (([1, -2], -2), ([-2, 1], -2), ([2, -1], 2), ([-1, 2], 2)):
            self.assertEqual(ripple_check.worst_error([{"error": error} for error in errors]), worst)

    def test_no_windows_fails(self):
        with self.assertRaises(ValueError):
            ripple_check.worst_error([])


class Carry(unittest.TestCase):
    def test_carries(self):
        self.assertEqual(ripple_check.carry(0x7FA, 0x802), "0x7ff")
        self.assertEqual(ripple_check.carry(0xFFA, 0x002), "0xfff")
        self.assertIsNone(ripple_check.carry(0x7E0, 0x7F0))
        self.assertIsNone(ripple_check.carry(0x800, 0x810))


START = 1.05e-9
WHOLE = 8 * PERIOD
# two units: whole, whole, spacer a quarter period long, whole, whole
RISES = [START, START + WHOLE, START + 2 * WHOLE, START + 3 * WHOLE + 50e-12, START + 4 * WHOLE + 50e-12,
         START + 5 * WHOLE + 50e-12]
KINDS = [True, True, False, True, True]
RETIME = 0.45e-9


def counter_table(counts, start_high=False, presets=(0x7FA, 0x400), vdd=1.2, step=1e-12, stop=None,
                  rises=RISES, settle=0.3e-9):
    """ck90 rising every PERIOD from 0, a mark pulse at each rise, the latched window switching
    RETIME after each, and two counters that gain each window's count settle after it closes.
    The counter open before the first mark gains 17 at 0.2 ns."""
    stop = stop or rises[-1] + 2e-9
    time = np.arange(0, stop, step)
    table = {"time": time, "ck90": vdd * ((time % PERIOD) < PERIOD / 2)}
    table["mark"] = np.zeros_like(time)
    for rise in rises:
        table["mark"][(time >= rise) & (time < rise + ripple_check.MARK_WIDTH)] = vdd
    level = np.full(len(time), start_high, dtype=bool)
    for rise in rises:
        level[time >= rise + RETIME] ^= True
    table["open"] = vdd * level
    totals = {"A": np.full(len(time), presets[0], dtype=int), "B": np.full(len(time), presets[1], dtype=int)}
    first, other = ("B", "A") if start_high else ("A", "B")
    totals[other][time >= 0.2e-9] += 17
    for index, count in enumerate(counts):
        counter = first if index % 2 == 0 else other
        totals[counter][time >= rises[index + 1] + RETIME + settle] += count
    for counter, prefix in (("A", "count"), ("B", "countb")):
        total = totals[counter] % ripple_check.TOP
        for bit in range(ripple_check.BITS):
            table[f"{prefix}{bit}"] = vdd * ((total >> bit) & 1)
    return table


class Windows(unittest.TestCase):
    def test_known_answer(self):
        results = ripple_check.windows(counter_table([8, 8, 8, 8, 8]), 1.2, KINDS, False)
        self.assertEqual([result["count"] for result in results], [8] * 5)
        self.assertEqual([result["counter"] for result in results], ["A", "B", "A", "B", "A"])
        self.assertEqual([result["errors"] for result in results], [[]] * 5)
        self.assertEqual([result["whole"] for result in results], KINDS)
        self.assertEqual(results[0]["carry"], "0x7ff")
        self.assertAlmostEqual(results[0]["phase"], 0.25, delta=0.01)
        self.assertAlmostEqual(results[3]["phase"], 0.5, delta=0.01)
        found = ripple_check.pairs(results)
        self.assertEqual([pair["counters"] for pair in found], ["AB", "BA"])
        self.assertEqual([pair["errors"] for pair in found], [[], []])

    def test_start_high_gives_the_first_window_to_b(self):
        results = ripple_check.windows(counter_table([8, 8, 8, 8, 8], True, (0x400, 0xFFA)), 1.2, KINDS, True)
        self.assertEqual([result["counter"] for result in results], ["B", "A", "B", "A", "B"])
        self.assertEqual([result["errors"] for result in results], [[]] * 5)
        self.assertEqual(results[0]["carry"], "0xfff")
        self.assertEqual(ripple_check.missing_carries(results),
                         ["counter A through 0x7ff", "counter A through 0xfff", "counter B through 0x7ff"])

    def test_window_off_by_one_is_caught_with_its_pair(self):
        results = ripple_check.windows(counter_table([8, 9, 8, 8, 8]), 1.2, KINDS, False)
        self.assertEqual([result["error"] for result in results], [0, 1, 0, 0, 0])
        self.assertTrue(results[1]["errors"])
        found = ripple_check.pairs(results)
        self.assertEqual([pair["error"] for pair in found], [1, 0])
        self.assertTrue(found[0]["errors"])

    def test_mark_taken_early_shows_in_both_windows_not_the_pair(self):
        results = ripple_check.windows(counter_table([7, 9, 8, 8, 8]), 1.2, KINDS, False)
        self.assertEqual([result["error"] for result in results], [-1, 1, 0, 0, 0])
        found = ripple_check.pairs(results)
        self.assertEqual([pair["error"] for pair in found], [0, 0])

    def test_spacer_off_by_two_fails(self):
        results = ripple_check.windows(counter_table([8, 8, 10, 8, 8]), 1.2, KINDS, False)
        self.assertEqual([bool(result["errors"]) for result in results], [False, False, True, False, False])

    def test_count_still_moving_at_the_read(self):
        results = ripple_check.windows(counter_table([8, 8, 8, 8, 8], settle=1.0e-9), 1.2, KINDS, False)
        self.assertTrue(any("moving" in error for result in results for error in result["errors"]))

    def test_missing_switch_fails(self):
        table = counter_table([8, 8, 8, 8, 8])
        table["open"][table["time"] > RISES[2]] = table["open"][table["time"] > RISES[2]][0]
        with self.assertRaises(ValueError):
            ripple_check.windows(table, 1.2, KINDS, False)

    def test_dip_in_the_window_fails_that_window(self):
        table = counter_table([8, 8, 8, 8, 8])
        dip = (table["time"] > 2.2e-9) & (table["time"] < 2.25e-9)
        table["open"][dip] = 1.2 - table["open"][dip]
        results = ripple_check.windows(table, 1.2, KINDS, False)
        self.assertEqual([bool(result["errors"]) for result in results], [True, False, False, False, False])

    def test_marks_not_matching_the_plan_fail(self):
        with self.assertRaises(ValueError):
            ripple_check.windows(counter_table([8, 8, 8, 8, 8]), 1.2, KINDS[:-1], False)
        table = counter_table([8, 8, 8, 8, 8])
        table["mark"][(table["time"] > 11e-9) & (table["time"] < 11.4e-9)] = 1.2
        with self.assertRaises(ValueError):
            ripple_check.windows(table, 1.2, KINDS, False)


class Plan(unittest.TestCase):
    def test_units_sweep_the_period(self):
        frequency = 4e9
        marks = ripple_check.plan("tt", frequency, 1, 3, 2)
        period = 1 / frequency
        whole = ripple_check.window_periods("tt", frequency)
        self.assertEqual(whole, 14)
        self.assertEqual(marks["whole"], [True, True, False, True, True])
        lengths = np.diff(marks["rises"]) / period
        np.testing.assert_allclose(lengths, [whole, whole, whole + ripple_check.PHASE_STEP / period, whole, whole])
        self.assertAlmostEqual(marks["rises"][0], ripple_check.START["tt"] + 3 * ripple_check.PHASE_STEP)
        self.assertEqual(marks["presets"], {"A": ripple_check.OTHER_PRESET, "B": 0x7FA})
        self.assertTrue(marks["start_high"])

    def test_presets_on_the_state_nodes(self):
        text = ripple_check.initial({"A": 0x7FA, "B": 0x400}, False, 1.2)
        self.assertIn("v(xripple.x0.state)=1.2", text)
        self.assertIn("v(xripple.x1.state)=0", text)
        self.assertIn("v(xripple.x11.state)=1.2", text)
        self.assertIn("v(xripple.xb10.state)=0", text)
        self.assertIn("v(xripple.toggle_q)=0 v(xripple.toggle_qb)=1.2", text)

    def test_every_kind_of_deck_at_each_frequency(self):
        for name, frequencies in ripple_check.FREQUENCIES.items():
            for frequency in frequencies:
                kinds = [job[1][2] for which, job in ripple_check.tasks(None, [frequency])]
                self.assertEqual(sorted(kinds), list(range(len(ripple_check.KINDS))))


class Offsets(unittest.TestCase):
    def test_entry_in_phase_order_from_whole_windows(self):
        results = [{"phase": 0.5, "error": 1, "whole": True}, {"phase": 0.1, "error": 0, "whole": True},
                   {"phase": 0.3, "error": 0, "whole": False}]
        entry = ripple_check.offsets(4e9, 14, results)
        self.assertEqual(entry, {"frequency_hz": 4e9, "periods": 14, "phase": [0.1, 0.5], "offset": [0, 1]})
        with self.assertRaises(ValueError):
            ripple_check.offsets(4e9, 14, results[2:])

    def test_collected_file(self):
        with tempfile.TemporaryDirectory() as folder:
            parts = []
            for name in ripple_check.FREQUENCIES:
                part = os.path.join(folder, name)
                os.makedirs(part)
                entry = ripple_check.offsets(4e9, 14, [{"phase": 0.2, "error": 0, "whole": True}])
                with open(os.path.join(part, "count_offsets.json"), "w") as handle:
                    json.dump({"corner": name, "entries": [entry]}, handle)
                parts.append(part)
            path = os.path.join(folder, "count_offsets.json")
            ripple_check.collect(parts, path)
            with open(path) as handle:
                found = json.load(handle)
            self.assertIn("make ripple-check", found["generator"])
            self.assertEqual(list(found["corners"]), list(ripple_check.FREQUENCIES))
            self.assertEqual(found["corners"]["slow_cold"][0]["offset"], [0])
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
