import unittest

import numpy as np

from benches import model as model_bench, pump
from benches.spice import SimulationError
from model.parameters import Pump

GAIN = 445e-6
PERIOD = 4e-9


def pump_current(reference, feedback, current=400e-6, reset=120e-12, step=0.5e-12):
    """Ideal pump current of a tristate detector: up from each reference edge and down from each
    feedback edge, both ending a reset pulse after the later one."""
    time = np.arange(0.0, (len(reference) + 2) * PERIOD, step)
    value = np.zeros_like(time)
    for up, down in zip(reference, feedback):
        end = max(up, down) + reset
        value += current * ((time >= up) & (time < end))
        value -= current * ((time >= down) & (time < end))
    return time, value


class ZeroCharge(unittest.TestCase):
    def test_line_through_three_phases(self):
        phases = np.array([-25e-12, 0.0, 25e-12])
        charges = GAIN * (phases - 3e-12)
        zero, gain = pump.zero_charge(phases, charges)
        self.assertAlmostEqual(zero, 3e-12, delta=1e-15)
        self.assertAlmostEqual(gain, GAIN, delta=1e-9)

    def test_order_of_points_does_not_matter(self):
        phases = np.array([25e-12, -25e-12, 0.0])
        charges = GAIN * (phases + 7e-12)
        zero, gain = pump.zero_charge(phases, charges)
        self.assertAlmostEqual(zero, -7e-12, delta=1e-15)
        self.assertAlmostEqual(gain, GAIN, delta=1e-9)

    def test_two_points_interpolate(self):
        zero, gain = pump.zero_charge([-20e-12, 20e-12], [-4e-15, 12e-15])
        self.assertAlmostEqual(zero, -10e-12, delta=1e-15)
        self.assertAlmostEqual(gain, 16e-15 / 40e-12, delta=1e-9)

    def test_swapped_sign_fails(self):
        phases = np.array([-25e-12, 0.0, 25e-12])
        with self.assertRaises(ValueError):
            pump.zero_charge(phases, -GAIN * phases)

    def test_zero_far_outside_fails(self):
        phases = np.array([-25e-12, 0.0, 25e-12])
        with self.assertRaises(ValueError):
            pump.zero_charge(phases, GAIN * (phases - 200e-12))

    def test_missing_or_garbled_input_fails(self):
        for phases, charges in (([], []), ([1e-12], [1e-15]), ([0.0, 1e-12], [1e-15]),
                                ([0.0, 1e-12], [float("nan"), 1e-15]), ([1e-12, 1e-12], [0.0, 1e-15])):
            with self.assertRaises(ValueError):
                pump.zero_charge(phases, charges)


class CycleCharges(unittest.TestCase):
    def test_charge_follows_phase(self):
        reference = 3e-9 + PERIOD * np.arange(4)
        lags = np.array([-30e-12, -10e-12, 10e-12, 40e-12])
        feedback = reference + lags
        time, current = pump_current(reference, feedback)
        phases, charges = pump.cycle_charges(time, current, reference, feedback, PERIOD)
        self.assertTrue(np.allclose(phases, lags, atol=1e-15))
        # a lagging feedback edge adds charge, 400 uA for the lag
        self.assertTrue(np.allclose(charges, 400e-6 * lags, atol=0.5e-12 * 400e-6))

    def test_zero_from_simulated_cycles(self):
        reference = 3e-9 + PERIOD * np.arange(3)
        feedback = reference + np.array([-25e-12, 0.0, 25e-12])
        # a 5 uA standing current into vctrl moves the zero to -5 uA x 4 ns / 400 uA = -50 ps
        time, current = pump_current(reference, feedback)
        phases, charges = pump.cycle_charges(time, current + 5e-6, reference, feedback, PERIOD)
        zero, gain = pump.zero_charge(phases, charges)
        self.assertAlmostEqual(zero, -50e-12, delta=1e-12)
        self.assertAlmostEqual(gain, 400e-6, delta=4e-6)

    def test_missing_or_distant_edges_fail(self):
        time, current = pump_current([3e-9], [3e-9])
        with self.assertRaises(ValueError):
            pump.cycle_charges(time, current, [], [3e-9], PERIOD)
        with self.assertRaises(ValueError):
            pump.cycle_charges(time, current, [3e-9], [], PERIOD)
        with self.assertRaises(ValueError):
            pump.cycle_charges(time, current, [3e-9], [5.5e-9], PERIOD)

    def test_window_outside_waveform_fails(self):
        with self.assertRaises(ValueError):
            pump.integrate([0.0, 1e-9], [1.0, 1.0], -1e-9, 0.5e-9)


class SteadyEdge(unittest.TestCase):
    def test_first_edge_of_the_steady_run(self):
        self.assertAlmostEqual(pump.steady_edge([1e-9, 2.5e-9, 6.5e-9, 10.5e-9]), 2.5e-9, delta=1e-15)
        self.assertAlmostEqual(pump.steady_edge([2.66e-9, 6.66e-9, 10.66e-9]), 2.66e-9, delta=1e-15)

    def test_unsettled_or_single_edge_fails(self):
        for edges in ([2e-9], [2e-9, 6e-9, 9e-9]):
            with self.assertRaises(RuntimeError):
                pump.steady_edge(edges)


class Pulses(unittest.TestCase):
    def test_reset_overlap(self):
        time = np.arange(0.0, 10e-9, 1e-12)
        up = 1.2 - 1.2 * (((time > 1e-9) & (time < 1.2e-9)) | ((time > 5e-9) & (time < 5.15e-9)))
        down = 1.2 * (((time > 1.05e-9) & (time < 1.2e-9)) | ((time > 4.9e-9) & (time < 5.15e-9)))
        first = pump.intervals(time, up, 0.6, False)
        second = pump.intervals(time, down, 0.6, True)
        self.assertTrue(np.allclose(pump.overlaps(first, second), [150e-12, 150e-12], atol=2e-12))

    def test_recovery(self):
        time = np.linspace(0.0, 10e-9, 1001)
        difference = 0.3 * np.exp(-time / 1e-9)
        self.assertAlmostEqual(pump.recovery(time, difference, 0.0), np.log(60) * 1e-9, delta=20e-12)
        self.assertIsNone(pump.recovery(time, difference + 0.1, 0.0))

    def test_signed_worst(self):
        self.assertEqual(pump.signed_worst([1.0, -3.0, 2.0]), -3.0)
        self.assertEqual(pump.signed_worst([-1.0, 3.0, -2.0]), 3.0)
        with self.assertRaises(ValueError):
            pump.signed_worst([])



class Budgets(unittest.TestCase):
    @staticmethod
    def made_up(offsets_ps, leak_na):
        vctrl = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
        return Pump(vctrl_v=vctrl, up_a=np.full(5, 184e-6), down_a=np.full(5, 184e-6),
                    offset_s=np.array(offsets_ps) * 1e-12, gain_c_per_s=np.full(5, 0.2e-3),
                    reset_pulse_s=170e-12, standby_leak_a=leak_na * 1e-9)

    def test_worst_offset_and_drift(self):
        worst, drift = model_bench.pump_checks(self.made_up([-1.7, 0.8, 0.3, -0.7, -3.7], 2.4), 21.3e-12)
        self.assertAlmostEqual(worst, -3.7e-12)
        self.assertAlmostEqual(drift, 2.4e-9 * 20e-6 / 21.3e-12)

    def test_offset_outside_either_side_fails(self):
        for offsets in ([0, 0, 0, 0, 5.2], [-5.2, 0, 0, 0, 0], [4.9, 0, 0, 0, -5.1], [-5.1, 0, 0, 0, 4.9]):
            with self.assertRaises(SimulationError):
                model_bench.pump_checks(self.made_up(offsets, 0.1), 21.3e-12)

    def test_drift_over_budget_fails(self):
        for leak in (5.4, -5.4):
            with self.assertRaises(SimulationError):
                model_bench.pump_checks(self.made_up([0, 0, 0, 0, 0], leak), 21.3e-12)
        model_bench.pump_checks(self.made_up([0, 0, 0, 0, 0], 5.2), 21.3e-12)


if __name__ == "__main__":
    unittest.main()
