import os
import unittest

from cosim import model, results
from cosim.harness import window_counts
from cosim.unknowns import unknown_bits, unknown_outputs

CASES = os.path.join(os.path.dirname(__file__), "cases")
EXPECTED = ["cold_start_250", "stuck_10mhz", "relock"]


def case(name):
    return os.path.join(CASES, name)


class UnknownBits(unittest.TestCase):
    def test_known_value(self):
        self.assertEqual(unknown_bits("0110"), 0)

    def test_counts_each_unknown_bit(self):
        self.assertEqual(unknown_bits("01x0z"), 2)
        self.assertEqual(unknown_bits("XXXX"), 4)
        self.assertEqual(unknown_bits("Z"), 1)

    def test_sums_over_outputs(self):
        self.assertEqual(unknown_outputs({"locked": "x", "band": "0z1zz", "cp_en": "1"}), 4)

    def test_garbled_value_fails(self):
        for value in ("", "  ", "01a1", "0b101"):
            with self.subTest(value=value), self.assertRaises(ValueError):
                unknown_bits(value)

    def test_no_outputs_fails(self):
        with self.assertRaises(ValueError):
            unknown_outputs({})


def trace(*rows):
    """(cycle, clear, mark, count_a, count_b) rows as a bench trace, the cycles between them quiet."""
    entries = []
    for (cycle, clear, mark, a, b), following in zip(rows, rows[1:] + ((rows[-1][0] + 2,),)):
        entries.append((cycle, cycle * 16e-9, {"cnt_clr": clear, "cnt_mark": mark, "count_a": a, "count_b": b}))
        for quiet in range(cycle + 1, following[0]):
            entries.append((quiet, quiet * 16e-9, {"cnt_clr": 0, "cnt_mark": 0, "count_a": a, "count_b": b}))
    return entries


class WindowCounts(unittest.TestCase):
    # B reads 4000 when the first mark closes its stub, so its first window wraps; the open counter
    # has counted one cycle (about 64) at every mark, so a read of the wrong counter gives about 64
    TRACKING = trace((0, 1, 0, 0, 0), (1, 0, 1, 64, 4000), (2, 0, 0, 128, 4000), (17, 0, 1, 1025, 4064),
                     (33, 0, 1, 1089, 927), (34, 0, 0, 1153, 927), (49, 0, 1, 2055, 991))

    def test_windows_from_the_closed_counter_across_a_wrap(self):
        self.assertEqual(window_counts(self.TRACKING), [1025, 1023, 1030])

    def test_since_drops_earlier_windows_but_keeps_their_readings(self):
        self.assertEqual(window_counts(self.TRACKING, since=18), [1023, 1030])

    def test_clear_restarts_and_first_mark_is_no_window(self):
        search = trace((0, 1, 0, 0, 0), (1, 0, 1, 64, 2), (17, 0, 1, 1023, 66), (18, 1, 0, 1023, 130),
                       (19, 0, 1, 64, 1), (35, 0, 1, 1026, 65))
        self.assertEqual(window_counts(search), [1023, 1026])

    def test_held_mark_is_one_mark(self):
        held = trace((0, 1, 0, 0, 0), (1, 0, 1, 64, 0), (2, 0, 1, 128, 0), (17, 0, 1, 1024, 64))
        self.assertEqual(window_counts(held), [1024])

    def test_missing_or_garbled_reading_fails(self):
        for change in ({"count_b": None}, {"count_a": 4096}, {"count_b": -1}, {"cnt_mark": None}):
            broken = [(cycle, time, dict(values)) for cycle, time, values in self.TRACKING]
            for name, value in change.items():
                if value is None:
                    del broken[17][2][name]
                else:
                    broken[17][2][name] = value
            with self.subTest(change=change), self.assertRaises(ValueError):
                window_counts(broken)


class Outcomes(unittest.TestCase):
    def test_pass_and_fail(self):
        self.assertEqual(results.outcomes(case("cosim_results_mixed.xml"), EXPECTED),
                         {"cold_start_250": True, "stuck_10mhz": False, "relock": True})

    def test_error_is_a_failure(self):
        self.assertEqual(results.outcomes(case("cosim_results_error.xml"), EXPECTED),
                         {"cold_start_250": True, "stuck_10mhz": False, "relock": False})

    def test_missing_case_fails(self):
        with self.assertRaises(ValueError):
            results.outcomes(case("cosim_results_mixed.xml"), EXPECTED + ["enable_order"])

    def test_unexpected_case_fails(self):
        with self.assertRaises(ValueError):
            results.outcomes(case("cosim_results_mixed.xml"), EXPECTED[:2])

    def test_simulator_stop_fails(self):
        with self.assertRaises(ValueError):
            results.outcomes(case("cosim_results_crash.xml"), EXPECTED)

    def test_garbled_or_missing_file_fails(self):
        for name in ("cosim_results_truncated.xml", "cosim_results_absent.xml"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                results.outcomes(case(name), EXPECTED)

    def test_case_names(self):
        self.assertEqual(results.case_names(case("cosim_cases_three.py")), ["first", "second", "third"])

    def test_module_without_tests_fails(self):
        with self.assertRaises(ValueError):
            results.case_names(case("cosim_cases_none.py"))


class Worst(unittest.TestCase):
    def test_largest_in_both_orders(self):
        self.assertEqual(model.worst({244e6: 2.5, 250e6: 3.25}), (250e6, 3.25))
        self.assertEqual(model.worst({244e6: 3.25, 250e6: 2.5}), (244e6, 3.25))

    def test_empty_or_not_finite_fails(self):
        for values in ({}, {250e6: float("nan")}, {250e6: float("inf"), 244e6: 1.0}, {250e6: None}):
            with self.subTest(values=values), self.assertRaises(ValueError):
                model.worst(values)


class Collect(unittest.TestCase):
    RUNS = [{"reference_hz": 244e6, "cold_start_s": 3.1e-6, "relock_phase_s": 0.6e-6, "relock_locked_s": 0.75e-6},
            {"reference_hz": 250e6, "cold_start_s": 2.9e-6, "relock_phase_s": 0.8e-6, "relock_locked_s": 0.7e-6}]

    def test_microseconds_by_reference(self):
        cold, relock = model.collect(self.RUNS, [244e6, 250e6])
        self.assertAlmostEqual(cold[244e6], 3.1)
        self.assertAlmostEqual(relock[250e6], 0.8)

    def test_relock_is_the_later_instant(self):
        _, relock = model.collect(self.RUNS, [244e6, 250e6])
        self.assertAlmostEqual(relock[244e6], 0.75)

    def test_relock_without_locked_fails(self):
        runs = [self.RUNS[0], {"reference_hz": 250e6, "cold_start_s": 2.9e-6, "relock_phase_s": 0.8e-6}]
        with self.assertRaises(KeyError):
            model.collect(runs, [244e6, 250e6])

    def test_reference_without_lock_fails(self):
        runs = [self.RUNS[0], {"reference_hz": 250e6, "error": "no lock within 20 us of enable"}]
        with self.assertRaises(ValueError):
            model.collect(runs, [244e6, 250e6])

    def test_missing_reference_fails(self):
        with self.assertRaises(ValueError):
            model.collect(self.RUNS[:1], [244e6, 250e6])


if __name__ == "__main__":
    unittest.main()


class SettleTime(unittest.TestCase):
    ERRORS = [(0.0, 50e-12), (4e-9, -30e-12), (8e-9, 15e-12), (12e-9, -5e-12), (16e-9, 2e-12)]

    def test_known_instant(self):
        from cosim.model_cases import settle_time
        self.assertAlmostEqual(settle_time(self.ERRORS, 1e-9), 7e-9, delta=1e-15)

    def test_late_error_of_either_sign_moves_the_instant(self):
        from cosim.model_cases import settle_time
        for late in (25e-12, -25e-12):
            errors = self.ERRORS[:3] + [(12e-9, late)] + self.ERRORS[4:]
            with self.subTest(late=late):
                self.assertAlmostEqual(settle_time(errors, 1e-9), 15e-9, delta=1e-15)

    def test_no_lock_or_no_errors_fails(self):
        from cosim.model_cases import settle_time
        for errors, start in ((self.ERRORS[:2], 0.0), ([], 0.0), (self.ERRORS, 9e-9)):
            with self.subTest(errors=errors, start=start), self.assertRaises(ValueError):
                settle_time(errors, start)


class AllowedBands(unittest.TestCase):
    def test_either_band_near_the_middle(self):
        from cosim.logic_cases import allowed_bands
        self.assertEqual(allowed_bands({14: 7.4, 15: 2.4, 16: -2.6, 17: -7.6}), {15, 16})
        self.assertEqual(allowed_bands({17: -7.6, 16: -2.6, 15: 2.4, 14: 7.4}), {15, 16})

    def test_far_band_is_refused(self):
        from cosim.logic_cases import allowed_bands
        self.assertEqual(allowed_bands({15: 1.0, 16: -4.0}), {15})
        self.assertEqual(allowed_bands({15: 4.0, 16: -1.0}), {16})

    def test_target_outside_every_band(self):
        from cosim.logic_cases import allowed_bands
        self.assertEqual(allowed_bands({30: 12.0, 31: 7.0}), {31})
        self.assertEqual(allowed_bands({0: -7.0, 1: -12.0}), {0})
