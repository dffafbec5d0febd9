import dataclasses
import os
import unittest

from model import Parameters
from model.drift import drift_hold
from model.step import lock_voltage

CASES = os.path.join(os.path.dirname(__file__), "cases")
REFERENCE = 250e6


def shifted(parameters, hz):
    return dataclasses.replace(parameters, tuning={band: (vctrl, frequency + hz)
                                                   for band, (vctrl, frequency) in parameters.tuning.items()})


class DriftHold(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.parameters = Parameters.from_json(os.path.join(CASES, "model_plan.json"))

    def test_search_counts_and_choice(self):
        result = drift_hold(self.parameters, self.parameters, REFERENCE, drift_s=1e-6, steps=4)
        # band 14 runs at 7.9906 GHz and band 13 at 8.0299 GHz at 0.6 V: 1023 and 1028 counts
        for band, count in result.counts.items():
            with self.subTest(band=band):
                self.assertLessEqual(abs(count - self.parameters.frequency(band, 0.6) * 128e-9), 1.0)
        self.assertEqual([result.counts[13], result.counts[14]], [1028, 1023])
        self.assertEqual(result.band, 14)
        self.assertTrue(result.holds)

    def test_drift_inside_the_fine_range(self):
        for hz in (-20e6, 20e6):
            drifted = shifted(self.parameters, hz)
            result = drift_hold(self.parameters, drifted, REFERENCE)
            with self.subTest(hz=hz):
                self.assertTrue(result.holds)
                self.assertAlmostEqual(result.vctrl_searched_v, lock_voltage(self.parameters, 14, REFERENCE),
                                       delta=2e-3)
                self.assertAlmostEqual(result.vctrl_drifted_v, lock_voltage(drifted, 14, REFERENCE), delta=2e-3)
                # a slower oscillator needs more vctrl
                self.assertEqual(result.vctrl_drifted_v > result.vctrl_searched_v, hz < 0)

    def test_drift_past_the_fine_range(self):
        result = drift_hold(self.parameters, shifted(self.parameters, -45e6), REFERENCE)
        self.assertFalse(result.holds)
        self.assertGreater(result.highest_v, 0.9)


if __name__ == "__main__":
    unittest.main()
