import os
import tempfile
import unittest

import numpy as np

from benches import spice, vco

PERIOD = 125e-12


def tank_rises(stop=14e-9):
    return np.arange(0, stop, PERIOD)


def feedback(first_fall, periods, extra_cycles=0.0, after=None):
    """Falls every 32 tank cycles from first_fall, rises half way; extra_cycles stretch the period after `after`."""
    falls, time = [], first_fall
    for _ in range(periods + 1):
        falls.append(time)
        time += (32 + (extra_cycles if after is not None and time > after else 0)) * PERIOD
    falls = np.array(falls)
    rises = falls[:-1] + 16 * PERIOD
    return rises, falls


class TankCycles(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(vco.tank_cycles(tank_rises(), [2.5 * PERIOD])[0], 2.5)
        self.assertAlmostEqual(np.diff(vco.tank_cycles(tank_rises(), [PERIOD, 33 * PERIOD]))[0], 32)

    def test_outside_or_missing_fails(self):
        with self.assertRaises(ValueError):
            vco.tank_cycles(tank_rises(), [20e-9])
        with self.assertRaises(ValueError):
            vco.tank_cycles(np.array([1e-9]), [1e-9])


class FeedbackErrors(unittest.TestCase):
    def test_clean_divider(self):
        rises, falls = feedback(3.9e-9, 2)
        self.assertEqual(vco.feedback_errors(tank_rises(), rises, falls, falls[1] + 20e-12), [[], []])

    def test_slip_lands_at_its_own_end(self):
        rises, falls = feedback(3.9e-9, 2, extra_cycles=1, after=5e-9)
        step = 3.9e-9 + 32 * PERIOD + 20e-12
        early = vco.feedback_errors(tank_rises(), rises, falls, step)
        self.assertEqual(len(early[0]), 0)
        self.assertEqual(len(early[1]), 1)
        rises, falls = feedback(3.9e-9, 2, extra_cycles=-2, after=3e-9)
        late = vco.feedback_errors(tank_rises(), rises, falls, falls[1] + 20e-12)
        self.assertEqual([len(errors) for errors in late], [1, 1])

    def test_too_few_edges_fail_both_ends(self):
        rises, falls = feedback(3.9e-9, 1)
        errors = vco.feedback_errors(tank_rises(), rises, falls, falls[1] + 20e-12)
        self.assertTrue(errors[0] and errors[1])

    def test_missing_rise_fails(self):
        rises, falls = feedback(3.9e-9, 2)
        errors = vco.feedback_errors(tank_rises(), rises[:1], falls, falls[1] + 20e-12)
        self.assertTrue(errors[0] and errors[1])


class WindowError(unittest.TestCase):
    def test_count_against_quadrature_cycles(self):
        window = (3.6e-9, 6.7e-9)
        self.assertAlmostEqual((window[1] - window[0]) / PERIOD / 2, 12.4)
        for count in (12, 13):
            self.assertEqual(vco.window_error(tank_rises(), count, window), [])
        for count in (11, 14, 25, 6):
            self.assertEqual(len(vco.window_error(tank_rises(), count, window)), 1)

    def test_mark_pulses_at_both_edges_of_every_window(self):
        spans = vco.mark_spans()
        self.assertEqual([start for start, _ in spans], [edge for window in vco.WINDOWS for edge in window])
        ends = [end for _, end in spans]
        self.assertTrue(all(end < start for end, start in zip(ends, [start for start, _ in spans][1:])))
        self.assertTrue(all(read > window[1] + 1e-9 for read, window in zip(vco.READ, vco.WINDOWS)))

    def test_read_count(self):
        time = np.array([0.0, 1e-9, 2e-9])
        table = {"time": time}
        for bit in range(12):
            table[f"count{bit}"] = np.array([0.0, 1.2 * (bit in (0, 2)), 1.2 * (bit in (1, 3))])
        self.assertEqual(vco.read_count(table, 1e-9, 1.2), 5)
        self.assertEqual(vco.read_count(table, 5e-9, 1.2), 10)


OPERATING_POINT_LOST = """Warning: singular matrix:  check node xdiv16.x1.n1
Warning: Dynamic gmin stepping failed
Warning: source stepping failed
doAnalyses: TRAN:  Timestep too small; initial timepoint
"""
RAN = """Initial Transient Solution
--------------------------
tankp 0.66
Error: no such vector tankp
"""


class SolverSetting(unittest.TestCase):
    def test_options_line_replaced(self):
        body = "title\n.options method=trap klu\nr1 a 0 1k\n"
        self.assertEqual(vco.solver_setting(body, ".options method=trap"), "title\n.options method=trap\nr1 a 0 1k\n")

    def test_missing_or_doubled_options_line_fails(self):
        for body in ("title\nr1 a 0 1k\n", ".options method=trap klu\n.options method=trap klu\n"):
            with self.assertRaises(vco.spice.SimulationError):
                vco.solver_setting(body, ".options method=trap")


TRANSIENT_OP = """Warning: Dynamic gmin stepping failed
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
Initial Transient Solution
--------------------------
tankp 0.66
"""


class OperatingPointFailed(unittest.TestCase):
    def failure(self, log):
        try:
            vco.spice.read_log(log)
        except vco.spice.SimulationError as failure:
            return failure
        return vco.spice.SimulationError("ngspice exited with 1")

    def test_failure_before_the_transient(self):
        self.assertTrue(spice.operating_point_failed(self.failure(OPERATING_POINT_LOST), OPERATING_POINT_LOST))

    def test_stepping_failed_and_transient_op_used(self):
        failure = self.failure(TRANSIENT_OP)
        self.assertIsInstance(failure, vco.spice.OperatingPointError)
        self.assertTrue(spice.operating_point_failed(failure, TRANSIENT_OP))

    def test_failure_after_the_transient_began(self):
        self.assertFalse(spice.operating_point_failed(self.failure(RAN), RAN))

    def test_other_failure_before_the_transient(self):
        for log in ("Error: unknown subckt: xdiv16 div16\n", ""):
            self.assertFalse(spice.operating_point_failed(self.failure(log), log))


class Corner:
    def __init__(self, folder):
        self.folder = folder


class RunSettings(unittest.TestCase):
    def run_with(self, logs):
        """Runs a deck through run_settings with a stand-in for ngspice that writes logs in turn."""
        bodies = []

        def run(corner, name, body, fallback=True):
            # the bench's own settings end on the default solver, so the generic fallback stays off
            self.assertFalse(fallback)
            bodies.append(body)
            log = logs[len(bodies) - 1]
            with open(os.path.join(corner.folder, name + ".log"), "w") as handle:
                handle.write(log)
            if log != "fine":
                vco.spice.read_log(log)
                raise vco.spice.SimulationError(f"{name}: failed")
            return {"fine": 1.0}

        original = vco.spice.run
        vco.spice.run = run
        try:
            with tempfile.TemporaryDirectory() as folder:
                found = vco.run_settings(Corner(folder), "band05", "title\n.options method=trap klu\n")
        finally:
            vco.spice.run = original
        return found, bodies

    def test_settings_tried_in_turn(self):
        found, bodies = self.run_with([OPERATING_POINT_LOST] * 3 + ["fine"])
        self.assertEqual(found, {"fine": 1.0})
        options = [body.splitlines()[1] for body in bodies]
        self.assertEqual(options, [".options method=trap klu rshunt=1e12 gmin=1e-11", ".options method=trap klu rshunt=1e12",
                                   ".options method=trap klu", ".options method=trap"])

    def test_first_setting_that_converges_is_kept(self):
        found, bodies = self.run_with([OPERATING_POINT_LOST, "fine"])
        self.assertEqual(len(bodies), 2)
        self.assertEqual(bodies[1].splitlines()[1], ".options method=trap klu rshunt=1e12")

    def test_every_setting_failing_fails(self):
        with self.assertRaises(vco.spice.SimulationError):
            self.run_with([OPERATING_POINT_LOST] * 4)

    def test_transient_op_tries_the_next_setting(self):
        found, bodies = self.run_with([TRANSIENT_OP, TRANSIENT_OP, "fine"])
        self.assertEqual(len(bodies), 3)

    def test_other_failures_stand(self):
        with self.assertRaises(vco.spice.SimulationError):
            self.run_with([RAN, "fine"])


class LocalGains(unittest.TestCase):
    def test_known_gains_in_both_orders(self):
        points = vco.gain_points()
        self.assertEqual(len(points), len(vco.KVCO_CENTRES) + 1)
        self.assertAlmostEqual(points[1] - points[0], 2 * vco.KVCO_HALF)
        frequency = 8e9 + 140e6 * points
        np.testing.assert_allclose(vco.local_gains(points, frequency), 140e6)
        # a steeper top half shows in the centres above 0.6 V alone
        frequency = 8e9 + 140e6 * points + 140e6 * np.clip(points - 0.6, 0, None)
        gains = vco.local_gains(points, frequency)
        np.testing.assert_allclose(gains[vco.KVCO_CENTRES < 0.6], 140e6)
        np.testing.assert_allclose(gains[vco.KVCO_CENTRES > 0.6], 280e6)
        np.testing.assert_allclose(vco.local_gains(points, frequency[::-1]), -gains[::-1])


class Overlaps(unittest.TestCase):
    def test_known_answer_both_orders(self):
        low = {code: 8.5e9 - code * 40e6 for code in range(32)}
        high = {code: low[code] + 80e6 for code in range(32)}
        shares = vco.overlaps(low, high)
        self.assertEqual(len(shares), 31)
        self.assertAlmostEqual(min(shares), 100.0)
        high[7] -= 20e6
        shares = vco.overlaps(low, high)
        step = (low[6] + high[6]) / 2 - (low[7] + high[7]) / 2
        self.assertAlmostEqual(step, 50e6)
        self.assertAlmostEqual(shares[6], 40.0)
        self.assertAlmostEqual(min(shares), shares[6])

    def test_band_out_of_order_fails(self):
        low = {code: 8.5e9 - code * 40e6 for code in range(32)}
        high = {code: low[code] + 80e6 for code in range(32)}
        low[5], high[5] = low[4] + 10e6, high[4] + 10e6
        with self.assertRaises(Exception):
            vco.overlaps(low, high)


if __name__ == "__main__":
    unittest.main()
