import unittest

import numpy as np

from benches import vco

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

    def test_read_count(self):
        time = np.array([0.0, 1e-9, 2e-9])
        table = {"time": time}
        for bit in range(12):
            table[f"count{bit}"] = np.array([0.0, 1.2 * (bit in (0, 2)), 1.2 * (bit in (1, 3))])
        self.assertEqual(vco.read_count(table, 1e-9, 1.2), 5)
        self.assertEqual(vco.read_count(table, 5e-9, 1.2), 10)


class Shunted(unittest.TestCase):
    def test_one_options_line_gains_the_shunt(self):
        body = "title\n.options method=trap klu\nr1 a 0 1k\n"
        self.assertEqual(vco.shunted(body), "title\n.options method=trap klu rshunt=1e12 gmin=1e-11\nr1 a 0 1k\n")

    def test_missing_or_doubled_options_line_fails(self):
        with self.assertRaises(vco.spice.SimulationError):
            vco.shunted("title\nr1 a 0 1k\n")
        with self.assertRaises(vco.spice.SimulationError):
            vco.shunted(".options method=trap klu\n.options method=trap klu\n")


class RunShunted(unittest.TestCase):
    def test_operating_point_failure_runs_again_without_klu(self):
        bodies = []

        def run(corner, name, body):
            bodies.append(body)
            if len(bodies) == 1:
                raise vco.spice.SimulationError("Warning: source stepping failed")
            return {}

        original = vco.spice.run
        vco.spice.run = run
        try:
            vco.run_shunted(None, "band02", vco.shunted("title\n.options method=trap klu\n"))
        finally:
            vco.spice.run = original
        self.assertEqual(len(bodies), 2)
        self.assertIn(" klu ", bodies[0])
        self.assertNotIn("klu", bodies[1])

    def test_other_failures_stand(self):
        def run(corner, name, body):
            raise vco.spice.SimulationError("Error: no such vector tankp")

        original = vco.spice.run
        vco.spice.run = run
        try:
            with self.assertRaises(vco.spice.SimulationError):
                vco.run_shunted(None, "band02", vco.shunted("title\n.options method=trap klu\n"))
        finally:
            vco.spice.run = original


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
