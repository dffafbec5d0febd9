import math
import os
import unittest

import numpy as np

from model import Parameters, linear

GAIN = 445e-6
KVCO = 140e6
DIVIDE = 32
C1 = 24e-12


def second_order(zeta, natural_hz):
    omega = 2 * math.pi * natural_hz

    def response(frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return (2 * zeta * omega * s + omega ** 2) / (s ** 2 + 2 * zeta * omega * s + omega ** 2)
    return response


def textbook_bandwidth(zeta, natural_hz):
    spread = 1 + 2 * zeta ** 2
    return natural_hz * math.sqrt(spread + math.sqrt(spread ** 2 + 1))


def damped_loop(zeta):
    """R1 and the natural frequency of the charge-pump loop with C2 left out."""
    natural = math.sqrt(GAIN * KVCO / (DIVIDE * C1)) / (2 * math.pi)
    r1 = 2 * zeta / math.sqrt(GAIN * KVCO * C1 / DIVIDE)
    return r1, natural


class Measurement(unittest.TestCase):
    def test_textbook_second_order(self):
        for zeta, peaking in ((1.0, 1.25), (0.707, 2.09), (0.5, 3.33)):
            bandwidth, peak = linear.bandwidth_and_peaking(second_order(zeta, 1e6), 1e3, 1e9)
            with self.subTest(zeta=zeta):
                self.assertAlmostEqual(bandwidth / textbook_bandwidth(zeta, 1e6), 1.0, delta=1e-6)
                self.assertAlmostEqual(peak, peaking, delta=0.01)

    def test_span_must_hold_the_corner(self):
        with self.assertRaises(ValueError):
            linear.bandwidth_and_peaking(second_order(1.0, 1e6), 1e3, 1e6)
        with self.assertRaises(ValueError):
            linear.bandwidth_and_peaking(second_order(1.0, 1e6), 1e8, 1e9)
        with self.assertRaises(ValueError):
            linear.bandwidth_and_peaking(second_order(1.0, 1e6), 1e9, 1e3)


class ChargePumpLoop(unittest.TestCase):
    def test_second_order_limit(self):
        # with C2 a millionth of C1 the loop is the textbook one: zeta = R1/2 sqrt(Kpd' Kvco C1 / N)
        for zeta, peaking in ((1.0, 1.25), (0.707, 2.09)):
            r1, natural = damped_loop(zeta)
            bandwidth, peak = linear.closed_loop(GAIN, KVCO, r1, C1, C1 * 1e-6, DIVIDE)
            with self.subTest(zeta=zeta):
                self.assertAlmostEqual(bandwidth / textbook_bandwidth(zeta, natural), 1.0, delta=2e-3)
                self.assertAlmostEqual(peak, peaking, delta=0.01)

    def test_plan_loop(self):
        # R1 13 kOhm, C1 24 pF, C2 0.9 pF, 400 uA, 140 MHz/V: 5.0 MHz and 0.96 dB in the plan
        bandwidth, peak = linear.closed_loop(400e-6, KVCO, 13e3, C1, 0.9e-12, DIVIDE)
        self.assertAlmostEqual(bandwidth / 5.0e6, 1.0, delta=0.01)
        self.assertAlmostEqual(peak, 0.96, delta=0.01)

    def test_gain_moves_bandwidth(self):
        low, low_peak = linear.closed_loop(GAIN, 0.75 * KVCO, 13e3, C1, 0.9e-12, DIVIDE)
        high, high_peak = linear.closed_loop(GAIN, 1.25 * KVCO, 13e3, C1, 0.9e-12, DIVIDE)
        self.assertGreater(high / low, 1.4)
        self.assertGreater(low_peak, high_peak)
        # the pump gain and Kvco enter only as their product
        same = linear.closed_loop(GAIN * 1.25, KVCO, 13e3, C1, 0.9e-12, DIVIDE)
        self.assertAlmostEqual(same[0] / high, 1.0, delta=1e-9)
        self.assertAlmostEqual(same[1], high_peak, delta=1e-9)

    def test_bad_values(self):
        for values in ((0.0, KVCO, 13e3, C1, 1e-12, DIVIDE), (GAIN, math.nan, 13e3, C1, 1e-12, DIVIDE),
                       (GAIN, KVCO, -13e3, C1, 1e-12, DIVIDE), (GAIN, KVCO, 13e3, C1, math.inf, DIVIDE),
                       (GAIN, KVCO, 13e3, C1, 1e-12, "32")):
            with self.subTest(values=values), self.assertRaises(ValueError):
                linear.closed_loop(*values)


class ErrorStep(unittest.TestCase):
    def test_critically_damped(self):
        # 1/(1+G) at zeta = 1 steps as (1 - wn t) exp(-wn t)
        r1, natural = damped_loop(1.0)
        omega = 2 * math.pi * natural
        times = np.linspace(0, 6 / omega, 25)
        error = linear.error_step(GAIN, KVCO, r1, C1, C1 * 1e-6, DIVIDE, times)
        expected = (1 - omega * times) * np.exp(-omega * times)
        self.assertLess(np.max(np.abs(error - expected)), 2e-3)
        self.assertEqual(linear.error_step(GAIN, KVCO, r1, C1, C1 * 1e-6, DIVIDE, [-1e-9])[0], 0.0)


if __name__ == "__main__":
    unittest.main()


class BandDynamics(unittest.TestCase):
    def test_straight_band(self):
        parameters = Parameters.from_json(os.path.join(os.path.dirname(__file__), "cases", "model_linear_loop.json"))
        figures = linear.band_dynamics(parameters, 13, 250e6)
        self.assertAlmostEqual(figures["vctrl_v"], 0.6, delta=1e-6)
        self.assertAlmostEqual(figures["kvco_hz_per_v"] / 140e6, 1.0, delta=1e-9)
        bandwidth, peak = linear.closed_loop(445e-6, 140e6, 13e3, 24e-12, 0.9e-12, 32)
        self.assertAlmostEqual(figures["bandwidth_hz"] / bandwidth, 1.0, delta=1e-9)
        self.assertAlmostEqual(figures["peaking_db"], peak, delta=1e-9)
        # with the pulsed gain of 445 uA in place of 400 uA the plan's loop widens to 5.6 MHz
        self.assertAlmostEqual(bandwidth / 5.61e6, 1.0, delta=0.01)
