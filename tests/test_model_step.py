import dataclasses
import os
import unittest

import numpy as np

from model import Parameters, linear
from model.step import lock_voltage, step_response

CASES = os.path.join(os.path.dirname(__file__), "cases")
REFERENCE = 250e6
PERIOD = 1 / REFERENCE


def straight():
    """One band of 140 MHz/V through 8 GHz at 0.6 V, a matched pump without offset."""
    return Parameters.from_json(os.path.join(CASES, "model_linear_loop.json"))


def linear_error(parameters, times):
    return linear.error_step(445e-6, 140e6, parameters.r1_ohm, parameters.c1_f, parameters.c2_f,
                             parameters.divide, times)


class LinearRegime(unittest.TestCase):
    def test_matches_the_linear_loop(self):
        parameters = straight()
        for step in (20e-12, -20e-12, 100e-12):
            response = step_response(parameters, 13, REFERENCE, step, edges=200)
            relative = response.errors_s / step
            # each pump pulse lands at its reference edge, half a period ahead of a continuous pump
            ahead = np.abs(relative - linear_error(parameters, response.times_s + PERIOD / 2))
            plain = np.abs(relative - linear_error(parameters, response.times_s))
            with self.subTest(step=step):
                self.assertAlmostEqual(response.lock_vctrl_v, 0.6, delta=1e-6)
                self.assertAlmostEqual(relative[0], 1.0, delta=1e-3)
                self.assertLess(np.max(ahead), 0.01)
                self.assertLess(np.max(plain), 0.05)
                # the undershoot of the third-order loop is about 10 % near 160 ns
                self.assertAlmostEqual(np.min(relative), -0.105, delta=0.01)

    def test_slow_tuning_term_matches_the_linear_loop(self):
        # the slow term settled at the lock voltage, of either sign and twice the size
        for gain, tau in ((-60e6, 300e-9), (-120e6, 300e-9), (40e6, 100e-9)):
            parameters = dataclasses.replace(straight(), slow_gain_hz_per_v=gain, slow_tau_s=tau, slow_reference_v=0.6)
            response = step_response(parameters, 13, REFERENCE, 100e-12, edges=200)
            relative = response.errors_s / 100e-12
            expected = linear.error_step(445e-6, 140e6, parameters.r1_ohm, parameters.c1_f, parameters.c2_f,
                                         parameters.divide, response.times_s + PERIOD / 2, gain, tau)
            without = linear_error(parameters, response.times_s + PERIOD / 2)
            with self.subTest(gain=gain, tau=tau):
                self.assertLess(np.max(np.abs(relative - expected)), 0.01)
                self.assertGreater(np.max(np.abs(expected - without)), 0.04)

    def test_frequency_step(self):
        # the error ramps from the step, so the pulse lead and the hold of each error cancel
        parameters = straight()
        for step in (1e6, -1e6, 5e6):
            response = step_response(parameters, 13, REFERENCE, 0.0, edges=200, frequency_step_hz=step)
            expected = linear.error_frequency_step(445e-6, 140e6, parameters.r1_ohm, parameters.c1_f,
                                                   parameters.c2_f, parameters.divide, response.times_s) * step / 8e9
            peak = np.max(np.abs(expected))
            with self.subTest(step=step):
                # 1 MHz on 8 GHz peaks at 4.5 ps, and a faster VCO brings the feedback early
                self.assertAlmostEqual(peak / (abs(step) / 1e6), 4.54e-12, delta=0.02e-12)
                self.assertLess(np.max(np.abs(response.errors_s - expected)), 0.01 * peak)
                self.assertEqual(np.min(response.errors_s) < -0.9 * peak, step > 0)

    def test_sense_of_correction(self):
        parameters = straight()
        lagging = step_response(parameters, 13, REFERENCE, 50e-12, edges=20)
        leading = step_response(parameters, 13, REFERENCE, -50e-12, edges=20)
        # feedback lags, so the pump raises vctrl and the lag shrinks
        self.assertGreater(lagging.errors_s[0], 45e-12)
        self.assertGreater(lagging.vctrl_v[-1], lagging.lock_vctrl_v + 0.01)
        self.assertLess(lagging.errors_s[-1], lagging.errors_s[0] / 2)
        self.assertLess(leading.errors_s[0], -45e-12)
        self.assertLess(leading.vctrl_v[-1], leading.lock_vctrl_v - 0.01)
        self.assertGreater(leading.errors_s[-1], leading.errors_s[0] / 2)

    def test_later_step_edge(self):
        parameters = straight()
        first = step_response(parameters, 13, REFERENCE, 30e-12, edges=60)
        later = step_response(parameters, 13, REFERENCE, 30e-12, step_edge=10, edges=70)
        self.assertEqual(len(later.errors_s), 60)
        self.assertAlmostEqual(later.times_s[0], 0.0, delta=1e-18)
        self.assertLess(np.max(np.abs(first.errors_s - later.errors_s)), 0.05e-12)


class StaticOffset(unittest.TestCase):
    def test_step_settles_to_the_offset(self):
        parameters = Parameters.from_json(os.path.join(CASES, "model_plan.json"))
        response = step_response(parameters, 14, REFERENCE, 100e-12, edges=400)
        vlock = lock_voltage(parameters, 14, REFERENCE)
        self.assertAlmostEqual(response.errors_s[-1], parameters.pump.offset(vlock), delta=0.1e-12)
        self.assertAlmostEqual(response.errors_s[0], 100e-12 + parameters.pump.offset(vlock), delta=0.5e-12)

    def test_no_lock_voltage(self):
        parameters = straight()
        with self.assertRaises(ValueError):
            lock_voltage(parameters, 13, 260e6)
        with self.assertRaises(ValueError):
            step_response(parameters, 13, REFERENCE, 20e-12, step_edge=20, edges=20)


if __name__ == "__main__":
    unittest.main()
