import os
import tempfile
import unittest

import numpy as np

from benches import long_loop, spice, steps

PERIOD = 4e-9
# the case of the design review's F7: the model reaches -12 ps where the transistors reach -30 ps
TRANSISTORS = np.array([100, 70, 40, 10, -30, -25, -10, 5, 2, 1]) * 1e-12
MODEL = np.array([100, 65, 30, 5, -12, -5, 0, 1, 0, 0]) * 1e-12
TIMES = np.arange(len(TRANSISTORS)) * PERIOD


class Cycles(unittest.TestCase):
    def test_whole_run_by_default(self):
        self.assertEqual(long_loop.cycles({}), 100)

    def test_short_run(self):
        self.assertEqual(long_loop.cycles({long_loop.SHORT_RUN: "4"}), 4)

    def test_garbled_or_out_of_range(self):
        for text in ("four", "4.5", "", "1", "101", "-3"):
            with self.assertRaises(ValueError, msg=text):
                long_loop.cycles({long_loop.SHORT_RUN: text})


class Compare(unittest.TestCase):
    def test_known_answers(self):
        found = long_loop.compare(TIMES, TRANSISTORS, TIMES, MODEL, 100e-12)
        self.assertAlmostEqual(found["agreement_pct"], 20.0, delta=1e-9)
        # last exits from +-20 ps: -25 ps at cycle 5 and 30 ps at cycle 2
        self.assertAlmostEqual(found["lock_transistors_s"], 24e-9, delta=1e-15)
        self.assertAlmostEqual(found["lock_model_s"], 12e-9, delta=1e-15)
        self.assertAlmostEqual(found["lock_difference_pct"], -50.0, delta=1e-9)
        self.assertAlmostEqual(found["undershoot_transistors_s"], -30e-12, delta=1e-18)
        self.assertAlmostEqual(found["undershoot_model_s"], -12e-12, delta=1e-18)
        self.assertEqual(long_loop.judge(found, 10), [])

    def test_both_orders(self):
        found = long_loop.compare(TIMES, MODEL, TIMES, TRANSISTORS, 100e-12)
        self.assertAlmostEqual(found["agreement_pct"], 20.0, delta=1e-9)
        self.assertAlmostEqual(found["lock_transistors_s"], 12e-9, delta=1e-15)
        self.assertAlmostEqual(found["lock_model_s"], 24e-9, delta=1e-15)
        self.assertAlmostEqual(found["lock_difference_pct"], 100.0, delta=1e-9)
        self.assertAlmostEqual(found["undershoot_transistors_s"], -12e-12, delta=1e-18)
        self.assertAlmostEqual(found["undershoot_model_s"], -30e-12, delta=1e-18)

    def test_share_of_a_larger_step(self):
        found = long_loop.compare(TIMES, TRANSISTORS * 2.5, TIMES, MODEL * 2.5, 250e-12)
        self.assertAlmostEqual(found["agreement_pct"], 20.0, delta=1e-9)

    def test_edge_on_the_window_counts_inside(self):
        errors = np.array([100, 50, -20, 20, 5]) * 1e-12
        times = TIMES[:5]
        found = long_loop.compare(times, errors, times, errors, 100e-12)
        self.assertAlmostEqual(found["lock_transistors_s"], 8e-9, delta=1e-15)

    def test_no_undershoot(self):
        errors = np.array([100, 60, 30, 10, 3]) * 1e-12
        found = long_loop.compare(TIMES[:5], errors, TIMES[:5], errors, 100e-12)
        self.assertEqual(found["undershoot_transistors_s"], 0.0)

    def test_transistors_never_settle(self):
        unsettled = TRANSISTORS.copy()
        unsettled[-1] = -30e-12
        found = long_loop.compare(TIMES, unsettled, TIMES, MODEL, 100e-12)
        self.assertIsNone(found["lock_transistors_s"])
        self.assertIsNone(found["lock_difference_pct"])
        failures = long_loop.judge(found, 10)
        self.assertEqual(len(failures), 1)
        self.assertIn("the transistors never locked", failures[0])

    def test_model_never_settles(self):
        unsettled = MODEL.copy()
        unsettled[-1] = 21e-12
        found = long_loop.compare(TIMES, TRANSISTORS, TIMES, unsettled, 100e-12)
        self.assertIsNone(found["lock_model_s"])
        self.assertEqual(len(long_loop.judge(found, 10)), 1)
        self.assertIn("the model never locked", long_loop.judge(found, 10)[0])

    def test_garbled(self):
        nan = TRANSISTORS.copy()
        nan[3] = np.nan
        backwards = TIMES[::-1].copy()
        cases = [(TIMES, nan, TIMES, MODEL, 100e-12), (TIMES, TRANSISTORS, TIMES, MODEL[:-1], 100e-12),
                 (TIMES[:-1], TRANSISTORS, TIMES, MODEL, 100e-12), (backwards, TRANSISTORS, TIMES, MODEL, 100e-12),
                 (TIMES, TRANSISTORS, TIMES, MODEL, 0.0), (TIMES, MODEL * 0.1, TIMES, MODEL, 100e-12),
                 ([], [], [], [], 100e-12)]
        for case in cases:
            with self.assertRaises(ValueError):
                long_loop.compare(*case)


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "step100.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_round_trip(self):
        vctrl = 0.45 + np.arange(len(TIMES)) * 1e-3
        long_loop.write_table(self.path, TIMES, TRANSISTORS, MODEL, vctrl, vctrl[::-1])
        table = long_loop.read_table(self.path)
        np.testing.assert_array_equal(table["cycle"], np.arange(len(TIMES)))
        np.testing.assert_allclose(table["transistor_error_s"], TRANSISTORS, rtol=1e-12)
        np.testing.assert_allclose(table["model_error_s"], MODEL, rtol=1e-12)
        np.testing.assert_allclose(table["model_vctrl_v"], vctrl[::-1], rtol=1e-12)

    def test_unequal_columns_fail(self):
        with self.assertRaises(ValueError):
            long_loop.write_table(self.path, TIMES, TRANSISTORS, MODEL[:-1], TIMES, TIMES)

    def test_garbled_fails(self):
        good = "0 0 1e-10 1e-10 0.45 0.45\n1 4e-9 7e-11 6e-11 0.46 0.47\n"
        for text in ("0 0 1e-10 1e-10 0.45 0.45\n", "0 0 1e-10 1e-10 0.45\n1 4e-9 7e-11 6e-11 0.46\n",
                     good.replace("7e-11", "nan"), good.replace("7e-11", "x"), good.replace("1 4e-9", "2 4e-9"),
                     good.replace("4e-9", "0"), "0 0 1e-10 1e-10 0.45 0.45\n1 4e-9 7e-11 6e-11 0.46\n"):
            self.write(text)
            with self.assertRaises(ValueError, msg=text):
                long_loop.read_table(self.path)

    def test_missing_fails(self):
        with self.assertRaises(OSError):
            long_loop.read_table(self.path)


class Placed(unittest.TestCase):
    def test_larger_step_moves_the_reference_earlier(self):
        state = {"reference_delay": 2e-9, "phase_step_at": 8e-9}
        moved = long_loop.placed(state, 250e-12)
        self.assertAlmostEqual(moved["reference_delay"], 2e-9 - 150e-12, delta=1e-18)
        self.assertEqual(state["reference_delay"], 2e-9)
        self.assertEqual(long_loop.placed(state, steps.PHASE_STEP)["reference_delay"], 2e-9)

    def test_no_room_fails(self):
        with self.assertRaises(spice.SimulationError):
            long_loop.placed({"reference_delay": 100e-12, "phase_step_at": 8e-9}, 250e-12)


if __name__ == "__main__":
    unittest.main()
