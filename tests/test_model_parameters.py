import dataclasses
import math
import os
import tempfile
import unittest

import numpy as np

from model import Parameters

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


class Reading(unittest.TestCase):
    def test_round_trip(self):
        parameters = Parameters.from_json(case("model_two_bands.json"))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.json")
            parameters.to_json(path)
            again = Parameters.from_json(path)
        self.assertEqual(parameters.to_dict(), again.to_dict())
        self.assertEqual(again.divide, 32)
        self.assertEqual(sorted(again.tuning), [10, 14])
        self.assertAlmostEqual(again.pump.reset_pulse_s, 120e-12, delta=1e-18)

    def test_bypass_step_defaults_and_round_trip(self):
        parameters = Parameters.from_json(case("model_two_bands.json"))
        self.assertEqual((parameters.bypass_step_hz, parameters.bypass_tau_s), (0.0, 1e-9))
        stepped = dataclasses.replace(parameters, bypass_step_hz=-2.6e6, bypass_tau_s=0.7e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.json")
            stepped.to_json(path)
            again = Parameters.from_json(path)
        self.assertEqual((again.bypass_step_hz, again.bypass_tau_s), (-2.6e6, 0.7e-6))
        with self.assertRaises(ValueError):
            dataclasses.replace(parameters, bypass_tau_s=-1e-9)

    def test_slow_term_defaults_and_round_trip(self):
        parameters = Parameters.from_json(case("model_two_bands.json"))
        self.assertEqual((parameters.slow_gain_hz_per_v, parameters.slow_tau_s, parameters.slow_reference_v),
                         (0.0, 1e-6, 0.6))
        slow = dataclasses.replace(parameters, slow_gain_hz_per_v=-12e6, slow_tau_s=0.4e-6, slow_reference_v=0.4263)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.json")
            slow.to_json(path)
            again = Parameters.from_json(path)
        self.assertEqual((again.slow_gain_hz_per_v, again.slow_tau_s, again.slow_reference_v), (-12e6, 0.4e-6, 0.4263))
        for field, value in (("slow_tau_s", 0.0), ("slow_tau_s", -1e-9), ("slow_gain_hz_per_v", math.inf),
                             ("slow_gain_hz_per_v", "1e6"), ("slow_reference_v", -0.1)):
            with self.subTest(field=field, value=value), self.assertRaises(ValueError):
                dataclasses.replace(parameters, **{field: value})

    def test_bad_files_fail(self):
        for name in ("model_missing_key.json", "model_not_finite.json", "model_overflow.json",
                     "model_unsorted.json", "model_repeated_vctrl.json", "model_misspelt_key.json",
                     "model_bad_band.json", "model_short_table.json", "model_text_number.json",
                     "model_truncated.json", "model_not_json.json", "model_no_such_file.json"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                Parameters.from_json(case(name))

    def test_binary_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.json")
            with open(path, "wb") as handle:
                handle.write(bytes(range(256)))
            with self.assertRaises(ValueError):
                Parameters.from_json(path)


class Tuning(unittest.TestCase):
    def setUp(self):
        self.parameters = Parameters.from_json(case("model_two_bands.json"))

    def test_measured_band_and_gain(self):
        self.assertAlmostEqual(self.parameters.frequency(14, 0.6), 7.99e9, delta=1.0)
        self.assertAlmostEqual(self.parameters.frequency(10, 0.45), 8.09e9, delta=1.0)
        # a straight table, 40 MHz in 0.3 V
        self.assertAlmostEqual(self.parameters.local_gain(10, 0.6) / (0.04e9 / 0.3), 1.0, delta=1e-9)

    def test_held_outside_the_table(self):
        self.assertEqual(self.parameters.frequency(14, 0.1), 7.95e9)
        self.assertEqual(self.parameters.frequency(14, 1.1), 8.03e9)

    def test_unmeasured_band_in_inverse_square(self):
        lower, upper = 8.11e9, 7.99e9
        for band, weight in ((12, 0.5), (11, 0.25), (13, 0.75)):
            expected = 1 / math.sqrt((1 - weight) / lower ** 2 + weight / upper ** 2)
            self.assertAlmostEqual(self.parameters.frequency(band, 0.6) / expected, 1.0, delta=1e-12)
        # linear in frequency would give 8.05 GHz; the inverse square sits 0.67 MHz lower
        self.assertAlmostEqual(self.parameters.frequency(12, 0.6) - 8.05e9, -0.67e6, delta=0.01e6)

    def test_band_beyond_the_measured_ones(self):
        step = self.parameters.frequency(10, 0.6) - self.parameters.frequency(14, 0.6)
        self.assertGreater(self.parameters.frequency(6, 0.6), self.parameters.frequency(10, 0.6) + 0.9 * step)
        self.assertLess(self.parameters.frequency(18, 0.6), self.parameters.frequency(14, 0.6) - 0.9 * step)

    def test_array_vctrl(self):
        values = self.parameters.frequency(14, np.array([0.3, 0.9]))
        self.assertTrue(np.allclose(values, [7.95e9, 8.03e9], rtol=0, atol=1.0))

    def test_bad_band(self):
        for band in (-1, 32, 2.5, True):
            with self.subTest(band=band), self.assertRaises(ValueError):
                self.parameters.frequency(band, 0.6)


class Pump(unittest.TestCase):
    def setUp(self):
        self.pump = Parameters.from_json(case("model_plan.json")).pump

    def test_currents_keep_ratio_and_take_pulsed_gain(self):
        up, down = self.pump.currents(0.3)
        self.assertAlmostEqual((up + down) / 2, 445e-6, delta=1e-12)
        self.assertAlmostEqual(up / down, 1.02 / 0.97, delta=1e-12)

    def test_shift_puts_zero_charge_at_offset(self):
        # net charge of one pulse pair is zero at the detector's error shift + offset, both signs of mismatch
        for vctrl in (0.3, 0.6, 0.9):
            up, down = self.pump.currents(vctrl)
            seen = self.pump.offset(vctrl) + self.pump.feedback_shift(vctrl)
            pulse = self.pump.reset_pulse_s
            if seen >= 0:
                charge = up * (seen + pulse) - down * pulse
            else:
                charge = up * pulse - down * (pulse - seen)
            with self.subTest(vctrl=vctrl):
                self.assertLess(abs(charge), 1e-22)
        # mismatch alone gives -6.19 ps at 0.3 V and +4.92 ps at 0.9 V against offsets of -3 and +4 ps
        self.assertAlmostEqual(self.pump.feedback_shift(0.3), 120e-12 * (0.97 - 1.02) / 0.97 + 3e-12, delta=1e-16)
        self.assertAlmostEqual(self.pump.feedback_shift(0.9), 120e-12 * (1.015 - 0.975) / 0.975 - 4e-12,
                               delta=1e-16)


if __name__ == "__main__":
    unittest.main()
