import math
import unittest

from benches import steps


def relaxing(final, start, tau, times):
    return [final + (start - final) * math.exp(-time / tau) for time in times]


class HeadingTest(unittest.TestCase):
    def test_exponential_from_above_and_below(self):
        times = (59e-9, 69e-9, 79e-9)
        for start in (0.76, 0.64):
            found = steps.heading(*relaxing(0.698, start, 18e-9, times))
            self.assertAlmostEqual(found, 0.698, places=6)

    def test_settled_node_keeps_its_last_average(self):
        self.assertEqual(steps.heading(1.1767, 1.1767, 1.1767), 1.1767)

    def test_ringing_or_growing_keeps_the_last(self):
        self.assertEqual(steps.heading(0.70, 0.71, 0.69), 0.69)
        self.assertEqual(steps.heading(0.70, 0.71, 0.73), 0.73)


class KickedPresetTest(unittest.TestCase):
    def test_step_taken_off_in_both_senses(self):
        self.assertAlmostEqual(steps.kicked_preset(0.6967, 0.7605, (0.70, 0.70, 0.70)), 0.70 - 0.0638)
        self.assertAlmostEqual(steps.kicked_preset(1.20, 1.15, (1.17, 1.17, 1.17)), 1.17 + 0.05)


if __name__ == "__main__":
    unittest.main()
