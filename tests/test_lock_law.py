import unittest

from benches import steps


def run(vctrl, frequency, feedback=5e-9):
    return {"vctrl": vctrl, "frequency": frequency, "feedback": feedback}


class LockLaw(unittest.TestCase):
    def test_bracketed(self):
        vlock, gain, feedback = steps.lock_law([run(0.55, 7.997e9, 5.010e-9), run(0.60, 8.002e9, 5.000e-9)])
        self.assertAlmostEqual(gain / 100e6, 1.0, delta=1e-9)
        self.assertAlmostEqual(vlock, 0.58, delta=1e-9)
        self.assertAlmostEqual(feedback, 5.004e-9, delta=1e-16)

    def test_order_of_the_runs(self):
        low, high = run(0.50, 7.990e9, 5.02e-9), run(0.62, 8.002e9, 5.00e-9)
        forward = steps.lock_law([low, high])
        backward = steps.lock_law([high, low])
        for one, other in zip(forward, backward):
            self.assertAlmostEqual(one / other, 1.0, delta=1e-12)
        self.assertAlmostEqual(forward[0], 0.60, delta=1e-9)

    def test_last_two_runs_only(self):
        runs = [run(0.3, 7.5e9), run(0.50, 7.995e9), run(0.55, 8.0e9)]
        vlock, gain, _ = steps.lock_law(runs)
        self.assertAlmostEqual(gain / 100e6, 1.0, delta=1e-9)
        self.assertAlmostEqual(vlock, 0.55, delta=1e-9)

    def test_extrapolated_above(self):
        vlock, _, _ = steps.lock_law([run(0.40, 7.980e9), run(0.45, 7.985e9)])
        self.assertAlmostEqual(vlock, 0.60, delta=1e-9)

    def test_no_gain(self):
        with self.assertRaises(ValueError):
            steps.lock_law([run(0.5, 7.99e9), run(0.5, 8.01e9)])
        with self.assertRaises(ValueError):
            steps.lock_law([run(0.5, 8.01e9), run(0.6, 7.99e9)])
        with self.assertRaises(ValueError):
            steps.lock_law([run(0.5, 8.0e9), run(0.6, 8.0e9)])


class NextVctrl(unittest.TestCase):
    def test_newton_step(self):
        self.assertAlmostEqual(steps.next_vctrl(run(0.5, 7.986e9), 140e6), 0.6, delta=1e-9)
        self.assertAlmostEqual(steps.next_vctrl(run(0.5, 8.014e9), 140e6), 0.4, delta=1e-9)

    def test_never_closer_than_the_span(self):
        self.assertAlmostEqual(steps.next_vctrl(run(0.6, 7.9999e9)), 0.6 + steps.GAIN_SPAN, delta=1e-9)
        self.assertAlmostEqual(steps.next_vctrl(run(0.6, 8.0001e9)), 0.6 - steps.GAIN_SPAN, delta=1e-9)

    def test_kept_inside_the_range(self):
        self.assertAlmostEqual(steps.next_vctrl(run(0.8, 7.9e9)), 0.9, delta=1e-12)
        self.assertAlmostEqual(steps.next_vctrl(run(0.4, 8.1e9)), 0.3, delta=1e-12)


if __name__ == "__main__":
    unittest.main()
