import unittest

from benches import steps


def run(vctrl, frequency, step_to, before, after, feedback=10e-9):
    return {"vctrl": vctrl, "frequency": frequency, "step_to": step_to, "before": before, "after": after,
            "feedback": feedback}


class LockLaw(unittest.TestCase):
    def test_known_law(self):
        vlock, gain, feedback = steps.lock_law(run(0.55, 7.997e9, 0.60, 7.9972e9, 8.0022e9, 10e-9))
        self.assertAlmostEqual(gain / 100e6, 1.0, delta=1e-9)
        self.assertAlmostEqual(vlock, 0.58, delta=1e-9)
        self.assertAlmostEqual(feedback, 10e-9 * 7.997 / 8.0, delta=1e-16)

    def test_gain_from_the_step_alone(self):
        # a frequency drifting between the windows of the held run leaves the gain to the step
        vlock, gain, _ = steps.lock_law(run(0.50, 8.004e9, 0.45, 8.0045e9, 7.9975e9))
        self.assertAlmostEqual(gain / 140e6, 1.0, delta=1e-9)
        self.assertAlmostEqual(vlock, 0.50 - 4e6 / 140e6, delta=1e-9)

    def test_feedback_earlier_when_fast(self):
        _, _, slow = steps.lock_law(run(0.5, 7.99e9, 0.55, 7.99e9, 7.996e9, 11e-9))
        _, _, fast = steps.lock_law(run(0.5, 8.01e9, 0.55, 8.01e9, 8.016e9, 11e-9))
        self.assertGreater(fast, 11e-9)
        self.assertLess(slow, 11e-9)

    def test_no_gain(self):
        with self.assertRaises(ValueError):
            steps.lock_law(run(0.5, 7.99e9, 0.5, 7.99e9, 8.0e9))
        with self.assertRaises(ValueError):
            steps.lock_law(run(0.5, 7.99e9, 0.55, 7.99e9, 7.98e9))
        with self.assertRaises(ValueError):
            steps.lock_law(run(0.5, 7.99e9, 0.55, 7.99e9, 7.99e9))


class NextVctrl(unittest.TestCase):
    def test_newton_step(self):
        self.assertAlmostEqual(steps.next_vctrl({"vctrl": 0.5, "frequency": 7.986e9}, 140e6), 0.6, delta=1e-9)
        self.assertAlmostEqual(steps.next_vctrl({"vctrl": 0.5, "frequency": 8.014e9}, 140e6), 0.4, delta=1e-9)

    def test_kept_inside_the_range(self):
        self.assertAlmostEqual(steps.next_vctrl({"vctrl": 0.8, "frequency": 7.9e9}), 0.9, delta=1e-12)
        self.assertAlmostEqual(steps.next_vctrl({"vctrl": 0.4, "frequency": 8.1e9}), 0.3, delta=1e-12)


class GainStep(unittest.TestCase):
    def test_up_unless_past_the_range(self):
        self.assertAlmostEqual(steps.gain_step(0.6), 0.6 + steps.GAIN_SPAN, delta=1e-12)
        self.assertAlmostEqual(steps.gain_step(0.88), 0.88 - steps.GAIN_SPAN, delta=1e-12)


if __name__ == "__main__":
    unittest.main()
