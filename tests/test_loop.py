import unittest

import numpy as np

from benches import loop


class PresetOffset(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0.0, 10e-9, 1001)
        self.vctrl = 0.6 + 1e6 * self.time

    def test_value_at_the_first_reference_edge(self):
        offset = loop.preset_offset(self.time, self.vctrl, [2e-9, 6e-9], 0.6)
        self.assertAlmostEqual(offset, 2e-3, delta=1e-9)

    def test_sign_below_the_preset(self):
        offset = loop.preset_offset(self.time, self.vctrl, [3e-9], 0.61)
        self.assertAlmostEqual(offset, -7e-3, delta=1e-9)

    def test_missing_or_garbled(self):
        with self.assertRaises(ValueError):
            loop.preset_offset(self.time, self.vctrl, [], 0.6)
        with self.assertRaises(ValueError):
            loop.preset_offset(self.time, self.vctrl, [11e-9], 0.6)
        with self.assertRaises(ValueError):
            loop.preset_offset(self.time[::-1], self.vctrl, [2e-9], 0.6)
        with self.assertRaises(ValueError):
            loop.preset_offset(self.time, np.full_like(self.time, np.nan), [2e-9], 0.6)


class StepAgreement(unittest.TestCase):
    def test_known_difference(self):
        model = [100e-12, 80e-12, 62e-12, 45e-12]
        transistors = [100e-12, 72e-12, 65e-12, 47e-12]
        self.assertAlmostEqual(loop.step_agreement(model, transistors, 100e-12), 8.0, delta=1e-9)

    def test_worst_in_either_order(self):
        early = [100e-12, 90e-12, 50e-12]
        late = [100e-12, 85e-12, 62e-12]
        self.assertAlmostEqual(loop.step_agreement(early, late, 100e-12), 12.0, delta=1e-9)
        self.assertAlmostEqual(loop.step_agreement(late, early, 100e-12), 12.0, delta=1e-9)
        self.assertAlmostEqual(loop.step_agreement(late[::-1], early[::-1], 100e-12), 12.0, delta=1e-9)

    def test_share_of_the_step(self):
        self.assertAlmostEqual(loop.step_agreement([50e-12, 0.0], [50e-12, 10e-12], 50e-12), 20.0, delta=1e-9)

    def test_opposite_signs_add(self):
        self.assertAlmostEqual(loop.step_agreement([100e-12, 5e-12], [100e-12, -5e-12], 100e-12), 10.0, delta=1e-9)

    def test_missing_or_garbled(self):
        with self.assertRaises(ValueError):
            loop.step_agreement([1e-12, 2e-12], [1e-12], 100e-12)
        with self.assertRaises(ValueError):
            loop.step_agreement([], [], 100e-12)
        with self.assertRaises(ValueError):
            loop.step_agreement([1e-12, float("nan")], [1e-12, 2e-12], 100e-12)
        with self.assertRaises(ValueError):
            loop.step_agreement([1e-12, 2e-12], [1e-12, 2e-12], 0.0)


def feedback_table(first_rise):
    """A feedback wave with 20 ps edges that crosses half supply rising at first_rise and every 4 ns after."""
    time = np.linspace(0.0, 40e-9, 40001)
    rises = np.arange(first_rise, 40e-9, 4e-9)
    corners = np.sort(np.concatenate([rises - 10e-12, rises + 10e-12, rises + 2e-9 - 10e-12, rises + 2e-9 + 10e-12]))
    levels = np.tile([0.0, 1.2, 1.2, 0.0], len(rises))
    return {"time": time, "fb": np.interp(time, corners, levels)}


class PlacedRun(unittest.TestCase):
    def setUp(self):
        self.state = {"phase_step_at": 10e-9, "reference_delay": 9.9e-9}
        self.runs = []
        self.early_runs = []

    def runs_slipping(self, slips):
        def run(state):
            self.runs.append(dict(state))
            return feedback_table(10e-9 + slips[len(self.runs) - 1])
        return run

    def early(self, slip):
        def early(state):
            self.early_runs.append(dict(state))
            return slip
        return early

    def test_no_slip_runs_once(self):
        table = loop.placed_run(self.state, self.runs_slipping([5e-12]), self.early(0.0), 1.2)
        self.assertEqual(len(self.runs), 1)
        self.assertEqual(self.early_runs, [])
        self.assertAlmostEqual(self.state["reference_delay"], 9.9e-9, delta=1e-15)
        self.assertAlmostEqual(loop.first_feedback_slip(table, self.state, 1.2), 5e-12, delta=1e-13)

    def test_slip_moves_the_reference_by_the_short_run(self):
        for slip in (250e-12, -250e-12):
            self.setUp()
            table = loop.placed_run(self.state, self.runs_slipping([slip + 1e-12, slip]), self.early(slip), 1.2)
            self.assertEqual(len(self.runs), 2)
            self.assertEqual(len(self.early_runs), 1)
            self.assertAlmostEqual(self.runs[1]["reference_delay"], 9.9e-9 + slip, delta=1e-15)
            self.assertAlmostEqual(self.state["phase_step_at"], 10e-9 + slip, delta=1e-15)
            self.assertAlmostEqual(loop.first_feedback_slip(table, self.state, 1.2), 0.0, delta=1e-13)

    def test_short_run_without_slip_keeps_the_first_run(self):
        table = loop.placed_run(self.state, self.runs_slipping([30e-12]), self.early(10e-12), 1.2)
        self.assertEqual((len(self.runs), len(self.early_runs)), (1, 1))
        self.assertAlmostEqual(self.state["reference_delay"], 9.9e-9, delta=1e-15)
        self.assertAlmostEqual(loop.first_feedback_slip(table, self.state, 1.2), 30e-12, delta=1e-13)

    def test_missing_feedback_fails(self):
        def run(state):
            return {"time": np.linspace(0.0, 40e-9, 401), "fb": np.zeros(401)}
        with self.assertRaises(loop.spice.SimulationError):
            loop.placed_run(self.state, run, self.early(0.0), 1.2)


if __name__ == "__main__":
    unittest.main()
