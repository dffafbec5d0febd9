import math
import unittest

import numpy as np

from benches import slow_tuning

STEP_AT = 20e-9


def response(span, instant, slow, tau, stop=420e-9, points=400):
    time = np.linspace(5e-9, stop, points)
    after = np.clip(time - STEP_AT, 0.0, None)
    shift = np.where(time > STEP_AT, span * (instant + slow * (1 - np.exp(-after / tau))), 0.0)
    return time, shift


class SlowFit(unittest.TestCase):
    def test_reads_back_a_first_order_response(self):
        for span, slow, tau in ((0.05, -12e6, 150e-9), (-0.05, 8e6, 60e-9), (0.05, -12e6, 600e-9)):
            with self.subTest(span=span, slow=slow, tau=tau):
                found = slow_tuning.slow_fit(*response(span, 165e6, slow, tau), STEP_AT, span)
                self.assertAlmostEqual(found["slow_gain_hz_per_v"] / slow, 1.0, delta=0.02)
                self.assertAlmostEqual(found["slow_tau_s"] / tau, 1.0, delta=0.02)
                self.assertAlmostEqual(found["fast_hz_per_v"] / 165e6, 1.0, delta=0.02)
                self.assertAlmostEqual(found["instant_hz_per_v"] / 165e6, 1.0, delta=0.02)

    def test_factor_of_two_and_sign(self):
        base = slow_tuning.slow_fit(*response(0.05, 165e6, -10e6, 100e-9), STEP_AT, 0.05)
        double = slow_tuning.slow_fit(*response(0.05, 165e6, -20e6, 100e-9), STEP_AT, 0.05)
        longer = slow_tuning.slow_fit(*response(0.05, 165e6, -10e6, 200e-9), STEP_AT, 0.05)
        swapped = slow_tuning.slow_fit(*response(0.05, 165e6, 10e6, 100e-9), STEP_AT, 0.05)
        self.assertAlmostEqual(double["slow_gain_hz_per_v"] / base["slow_gain_hz_per_v"], 2.0, delta=0.02)
        self.assertAlmostEqual(longer["slow_tau_s"] / base["slow_tau_s"], 2.0, delta=0.04)
        self.assertLess(base["slow_gain_hz_per_v"], 0)
        self.assertGreater(swapped["slow_gain_hz_per_v"], 0)
        # a step down with the same shift is the opposite gain
        down = slow_tuning.slow_fit(*response(0.05, 165e6, -10e6, 100e-9), STEP_AT, -0.05)
        self.assertAlmostEqual(down["slow_gain_hz_per_v"], -base["slow_gain_hz_per_v"], delta=1e3)
        self.assertAlmostEqual(down["fast_hz_per_v"], -base["fast_hz_per_v"], delta=1e3)

    def test_short_or_garbled_track_fails(self):
        time, shift = response(0.05, 165e6, -10e6, 100e-9)
        with self.assertRaises(ValueError):
            slow_tuning.slow_fit(*response(0.05, 165e6, -10e6, 100e-9, stop=40e-9, points=40), STEP_AT, 0.05)
        with self.assertRaises(ValueError):
            slow_tuning.slow_fit(time[:5], shift[:5], STEP_AT, 0.05)
        garbled = shift.copy()
        garbled[100] = math.nan
        with self.assertRaises(ValueError):
            slow_tuning.slow_fit(time, garbled, STEP_AT, 0.05)
        with self.assertRaises(ValueError):
            slow_tuning.slow_fit(time[::-1], shift, STEP_AT, 0.05)
        with self.assertRaises(ValueError):
            slow_tuning.slow_fit(time, shift[:-1], STEP_AT, 0.05)
        with self.assertRaises(ValueError):
            slow_tuning.slow_fit(time, shift, STEP_AT, 0.0)

    def test_unresolved_time_constant_fails(self):
        with self.assertRaises(ValueError):
            slow_tuning.slow_fit(*response(0.05, 165e6, -10e6, 20e-6), STEP_AT, 0.05)


class Track(unittest.TestCase):
    def test_known_tank(self):
        time = np.arange(0.0, 60e-9, 2e-12)
        tank = 0.6 * np.sin(2 * np.pi * 8e9 * time + 0.3)
        centres, frequency, amplitude = slow_tuning.tank_track(time, tank, 1e-9, 59e-9)
        self.assertTrue(np.all(np.abs(frequency / 8e9 - 1) < 1e-6))
        self.assertTrue(np.all(np.abs(amplitude - 0.6) < 1e-3))
        self.assertTrue(np.all(np.diff(centres) > 0))

    def test_difference_keeps_its_sign(self):
        time = np.linspace(0.0, 100e-9, 101)
        late, shift = slow_tuning.difference((time, 2.0 + time * 0), (time, 1.0 + time * 0))
        self.assertTrue(np.all(shift == 1.0))
        _, shift = slow_tuning.difference((time, 1.0 + time * 0), (time, 2.0 + time * 0))
        self.assertTrue(np.all(shift == -1.0))

    def test_too_few_cycles_fails(self):
        time = np.arange(0.0, 2e-9, 2e-12)
        with self.assertRaises(ValueError):
            slow_tuning.tank_track(time, np.sin(2 * np.pi * 8e9 * time), 0.0, 2e-9)
        with self.assertRaises(ValueError):
            slow_tuning.tank_track(time, np.zeros_like(time), 0.0, 2e-9)


class LoadCapacitance(unittest.TestCase):
    STEP_AT = 20e-9

    def currents(self, charge, sign=1.0):
        # the stepped source delivers charge in a 1 ns pulse at the step; a source current is negative
        # when it drives charge into the circuit
        time = np.linspace(0, 40e-9, 4001)
        pulse = np.where((time >= self.STEP_AT) & (time < self.STEP_AT + 1e-9), charge / 1e-9, 0.0)
        steady = np.full_like(time, 3e-9)
        return time, steady, steady - sign * pulse

    def test_known_charge(self):
        time, steady, stepped = self.currents(15e-15)
        self.assertAlmostEqual(slow_tuning.load_capacitance(time, steady, stepped, self.STEP_AT, 0.05) / 300e-15,
                               1.0, delta=0.01)

    def test_factor_of_two_and_step_sign(self):
        time, steady, stepped = self.currents(30e-15)
        self.assertAlmostEqual(slow_tuning.load_capacitance(time, steady, stepped, self.STEP_AT, 0.05) / 600e-15,
                               1.0, delta=0.01)
        time, steady, stepped = self.currents(15e-15, sign=-1.0)
        self.assertAlmostEqual(slow_tuning.load_capacitance(time, steady, stepped, self.STEP_AT, -0.05) / 300e-15,
                               1.0, delta=0.01)

    def test_mean_over_the_end_takes_out_the_ripple(self):
        # the cores' ripple drifts apart in phase after the step, so the point value at the window's
        # end is off by the growing ripple
        time, steady, stepped = self.currents(15e-15)
        frequency = 8e9
        after = np.clip(time - self.STEP_AT, 0.0, None)
        ripple = 2e-3 * np.sin(2 * np.pi * frequency * time)
        steady = steady + ripple
        stepped = stepped + 2e-3 * np.sin(2 * np.pi * frequency * time + 2 * np.pi * 8e6 * after)
        point = slow_tuning.load_capacitance(time, steady, stepped, self.STEP_AT, 0.05)
        mean = slow_tuning.load_capacitance(time, steady, stepped, self.STEP_AT, 0.05, average=1e-9)
        self.assertAlmostEqual(mean / 300e-15, 1.0, delta=0.02)
        self.assertGreater(abs(point / 300e-15 - 1.0), 0.1)
        _, _, doubled = self.currents(30e-15)
        doubled = doubled + stepped - self.currents(15e-15)[2]
        mean = slow_tuning.load_capacitance(time, steady, doubled, self.STEP_AT, 0.05, average=1e-9)
        self.assertAlmostEqual(mean / 600e-15, 1.0, delta=0.02)

    def test_average_as_long_as_the_window_fails(self):
        time, steady, stepped = self.currents(15e-15)
        for average in (10e-9, 12e-9, -1e-9):
            with self.assertRaises(ValueError):
                slow_tuning.load_capacitance(time, steady, stepped, self.STEP_AT, 0.05, average=average)

    def test_swapped_currents_fail(self):
        time, steady, stepped = self.currents(15e-15)
        with self.assertRaises(ValueError):
            slow_tuning.load_capacitance(time, stepped, steady, self.STEP_AT, 0.05)

    def test_short_or_garbled_currents_fail(self):
        time, steady, stepped = self.currents(15e-15)
        with self.assertRaises(ValueError):
            slow_tuning.load_capacitance(time[:2000], steady[:2000], stepped[:2000], self.STEP_AT, 0.05)
        stepped[100] = np.nan
        with self.assertRaises(ValueError):
            slow_tuning.load_capacitance(time, steady, stepped, self.STEP_AT, 0.05)


class Running(unittest.TestCase):
    def test_running_and_stopped_tanks(self):
        time = np.arange(0.0, 14e-9, 2e-12)
        tank = np.sin(2 * np.pi * 8e9 * time)
        self.assertTrue(slow_tuning.running(time, tank, 2e-9, 13e-9))
        stopped = np.where(time < 8e-9, tank, 0.0)
        self.assertFalse(slow_tuning.running(time, stopped, 2e-9, 13e-9))
        late = np.where(time > 3e-9, tank, 0.0)
        self.assertFalse(slow_tuning.running(time, late, 2e-9, 13e-9))
        self.assertFalse(slow_tuning.running(time, np.zeros_like(time), 2e-9, 13e-9))

    def test_garbled_tank_fails(self):
        time = np.arange(0.0, 14e-9, 2e-12)
        tank = np.sin(2 * np.pi * 8e9 * time)
        tank[10] = np.nan
        with self.assertRaises(ValueError):
            slow_tuning.running(time, tank, 2e-9, 13e-9)


class Decks(unittest.TestCase):
    STATE = {"vlock": 0.5123, "code": 19, "filt": {"xaac.filt": 0.47, "xaac.ref": 0.46, "xaac.refgate": 1.01,
                                                    "xaac.rect": 0.471, "xaac.mid": 0.472, "vtail": 0.55,
                                                    "xvco.vlow": 0.6123, "xvco.xbank.sp4": 1.1111,
                                                    "xaac.late": 0.0}}

    class Corner:
        vdd = 1.14

    def test_fills_the_lock_state(self):
        _, body = slow_tuning.deck(self.Corner, self.STATE, -0.05)
        self.assertNotIn(".include", body)
        self.assertIn(".param vdd=1.1400 vlock=0.512300 span=-0.0500", body)
        self.assertIn(".param b4=1 b3=0 b2=0 b1=1 b0=1", body)
        self.assertIn("v(vtails)=0.55000", body)
        self.assertIn("v(vtail)=0.55000", body)
        self.assertIn("v(xstepped.xaac.refgate)=1.01000", body)
        self.assertEqual(body.count("=0.47000"), 2)
        self.assertEqual(body.count("xvco.vlow)=0.61230"), 2)
        self.assertEqual(body.count("xvco.xbank.sp4)=1.11110"), 2)

    def test_unknown_preset_fails(self):
        state = dict(self.STATE, filt=dict(self.STATE["filt"], **{"xvco.nothing": 0.1}))
        with self.assertRaises(Exception):
            slow_tuning.deck(self.Corner, state)

    def test_varactor_deck_fills_band_voltage_and_held_nodes(self):
        held = {"xaac.filt": 0.4641, "vtail": 0.4935, "xaac.ref": 0.4564}
        _, body = slow_tuning.varactor_deck(self.Corner, 18, 0.5378, held)
        self.assertNotIn(".include", body)
        self.assertIn(".param vdd=1.1400 vlock=0.537800 span=0.0500 step_at=3.0000e-09", body)
        self.assertIn(".param b4=1 b3=0 b2=0 b1=1 b0=0", body)
        self.assertIn("v(xsteady.xaac.filt)=0.46410", body)
        self.assertIn("v(xstepped.xaac.ref)=0.45640", body)
        self.assertIn("v(vtails)=0.49350", body)
        self.assertIn("v(vtail)=0.49350", body)
        self.assertIn("tran 2.5p 13.5n", body)
        with self.assertRaises(Exception):
            slow_tuning.varactor_deck(self.Corner, 18, 0.5378, dict(held, **{"xvco.vlow": 0.6}))

    def test_stand_in_takes_the_term(self):
        body = "x\nxfeedback vdd 0 vctrl r fb phase_feedback fzero=8e9\n+ kvco=1e8 release=1n\nxwvctrl vctrl 0 c\n"
        found = {"slow_gain_hz_per_v": 12e6, "slow_tau_s": 10e-9, "load_f": 250e-15}
        lines = slow_tuning.stand_in(body, found).splitlines()
        self.assertEqual(lines[3], "+ slowgain=1.200000e+07 slowtau=1.000000e-08")
        self.assertEqual(lines[4], "xvaractors vctrl 0 cparasitic c=2.5000e-13")
        self.assertEqual(lines[5], "xwvctrl vctrl 0 c")
        with self.assertRaises(Exception):
            slow_tuning.stand_in("x\nxwvctrl vctrl 0 c\n", found)


if __name__ == "__main__":
    unittest.main()
