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


if __name__ == "__main__":
    unittest.main()
