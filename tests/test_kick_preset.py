import math
import unittest

from benches import steps

TAU = 18e-9


def relaxing(final, start, tau, times):
    return [final + (start - final) * math.exp(-time / tau) for time in times]


def trend(final, start, tau):
    ends = (60e-9, 70e-9, 80e-9)
    return relaxing(final, start, tau, [end - steps.TREND_WINDOW / 2 for end in ends])


def kicked(level, step, final, tau):
    """A node held at level until KICK_AT, stepped there, relaxing towards final with tau, sampled
    at the middle of KICK_WINDOW."""
    before = final + (level - final) * math.exp(-steps.KICK_AT / tau)
    middle = sum(steps.KICK_WINDOW) / 2
    return final + (before + step - final) * math.exp(-(middle - steps.KICK_AT) / tau)


class RelaxationTest(unittest.TestCase):
    def test_exponential_from_above_and_below(self):
        for start in (0.76, 0.64):
            heading, tau = steps.relaxation(*trend(0.698, start, TAU))
            self.assertAlmostEqual(heading, 0.698, places=6)
            self.assertAlmostEqual(tau, TAU, delta=1e-12)

    def test_settled_node_keeps_its_last_average(self):
        self.assertEqual(steps.relaxation(1.1767, 1.1767, 1.1767), (1.1767, None))

    def test_ringing_or_growing_keeps_the_last(self):
        self.assertEqual(steps.relaxation(0.70, 0.71, 0.69), (0.69, None))
        self.assertEqual(steps.relaxation(0.70, 0.71, 0.73), (0.73, None))


class KickedPresetTest(unittest.TestCase):
    def test_preset_lands_where_the_node_heads(self):
        for step in (0.065, -0.04):
            final = 0.6967
            measured = kicked(final, step, final, TAU)
            preset = steps.kicked_preset(final, measured, trend(final, final + step, TAU))
            self.assertAlmostEqual(preset, final - step * math.exp(steps.KICK_AT / TAU), places=6)
            # from that preset the node sits where it heads right after the step
            before = final + (preset - final) * math.exp(-steps.KICK_AT / TAU)
            self.assertAlmostEqual(before + step, final, places=6)

    def test_fast_or_settled_node_takes_the_step_alone(self):
        self.assertAlmostEqual(steps.kicked_preset(1.20, 1.15, (1.17, 1.17, 1.17)), 1.17 + 0.05)
        self.assertAlmostEqual(steps.kicked_preset(0.6967, 0.7605, (0.70, 0.70, 0.70)), 0.70 - 0.0638)


if __name__ == "__main__":
    unittest.main()
