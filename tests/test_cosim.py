import os
import unittest

from cosim import model, results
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
    RUNS = [{"reference_hz": 244e6, "cold_start_s": 3.1e-6, "relock_s": 0.6e-6},
            {"reference_hz": 250e6, "cold_start_s": 2.9e-6, "relock_s": 0.7e-6}]

    def test_microseconds_by_reference(self):
        cold, relock = model.collect(self.RUNS, [244e6, 250e6])
        self.assertAlmostEqual(cold[244e6], 3.1)
        self.assertAlmostEqual(relock[250e6], 0.7)

    def test_reference_without_lock_fails(self):
        runs = [self.RUNS[0], {"reference_hz": 250e6, "error": "no lock within 20 us of enable"}]
        with self.assertRaises(ValueError):
            model.collect(runs, [244e6, 250e6])

    def test_missing_reference_fails(self):
        with self.assertRaises(ValueError):
            model.collect(self.RUNS[:1], [244e6, 250e6])


if __name__ == "__main__":
    unittest.main()
