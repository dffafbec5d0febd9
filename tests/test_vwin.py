import os
import tempfile
import unittest

import numpy as np

from benches import vwin

VDD = 1.2
TRIPS = {"low_rise": 0.306, "high_rise": 0.905, "high_fall": 0.895, "low_fall": 0.294}


def comparator(vctrl, trips=TRIPS, vdd=VDD):
    """An ideal window comparator with hysteresis, sample by sample."""
    inside = False
    previous = vctrl[0]
    output = []
    for value in vctrl:
        rising = value >= previous
        if rising:
            inside = trips["low_rise"] <= value < trips["high_rise"] if not inside else value < trips["high_rise"]
        else:
            inside = trips["low_fall"] < value <= trips["high_fall"] if not inside else value > trips["low_fall"]
        output.append(vdd if inside else 0.0)
        previous = value
    return np.array(output)


def up_and_down(samples=120001):
    """vctrl up from 0.1 to 1.1 V in the first second, held, then back down in the third."""
    time = np.linspace(0.0, 3.0, samples)
    vctrl = np.interp(time, [0.0, 1.0, 2.0, 3.0], [0.1, 1.1, 1.1, 0.1])
    return time, vctrl, [(0.0, 1.0, "up"), (2.0, 3.0, "down")]


class TripPoints(unittest.TestCase):
    def test_known_trip_points(self):
        time, vctrl, sweeps = up_and_down()
        found = vwin.trip_points(time, vctrl, comparator(vctrl), VDD / 2, sweeps)
        for kind, value in TRIPS.items():
            self.assertAlmostEqual(found[kind], value, delta=2e-5, msg=kind)
        loops = vwin.hysteresis(found)
        self.assertAlmostEqual(loops["low"], 0.012, delta=4e-5)
        self.assertAlmostEqual(loops["high"], 0.010, delta=4e-5)

    def test_swapped_sweeps_fail(self):
        time, vctrl, _ = up_and_down()
        with self.assertRaises(ValueError):
            vwin.trip_points(time, vctrl, comparator(vctrl), VDD / 2, [(0.0, 1.0, "down"), (2.0, 3.0, "up")])

    def test_unknown_direction_fails(self):
        time, vctrl, _ = up_and_down()
        with self.assertRaises(ValueError):
            vwin.trip_points(time, vctrl, comparator(vctrl), VDD / 2, [(0.0, 1.0, "rise"), (2.0, 3.0, "down")])

    def test_inverted_output_fails_its_limits(self):
        # a comparator high outside the window reads its trip points at the wrong thresholds
        time, vctrl, sweeps = up_and_down()
        found = vwin.trip_points(time, vctrl, VDD - comparator(vctrl), VDD / 2,
                                 sweeps)
        self.assertTrue(vwin.failures(found, VDD, vwin.hysteresis(found), {}))

    def test_output_that_does_not_switch_fails(self):
        time, vctrl, sweeps = up_and_down()
        for output in (np.zeros_like(vctrl), np.full_like(vctrl, VDD)):
            with self.assertRaises(ValueError):
                vwin.trip_points(time, vctrl, output, VDD / 2, sweeps)

    def test_one_threshold_missing_fails(self):
        time, vctrl, sweeps = up_and_down()
        output = np.where(vctrl > 0.3, VDD, 0.0)
        with self.assertRaises(ValueError):
            vwin.trip_points(time, vctrl, output, VDD / 2, sweeps)

    def test_chatter_fails(self):
        time, vctrl, sweeps = up_and_down()
        output = comparator(vctrl)
        output[(time > 0.5) & (time < 0.5001)] = 0.0
        with self.assertRaises(ValueError):
            vwin.trip_points(time, vctrl, output, VDD / 2, sweeps)

    def test_garbled_waveform_fails(self):
        time, vctrl, sweeps = up_and_down()
        output = comparator(vctrl)
        broken = vctrl.copy()
        broken[100] = np.nan
        for arguments in ((time, broken, output), (time, vctrl[:-1], output), (time[::-1], vctrl, output),
                          (time[:1], vctrl[:1], output[:1])):
            with self.assertRaises(ValueError):
                vwin.trip_points(*arguments, VDD / 2, sweeps)

    def test_sweep_outside_the_waveform_fails(self):
        time, vctrl, _ = up_and_down()
        with self.assertRaises(ValueError):
            vwin.trip_points(time, vctrl, comparator(vctrl), VDD / 2, [(4.0, 5.0, "up")])


class Failures(unittest.TestCase):
    def test_pass(self):
        self.assertEqual(vwin.failures(TRIPS, VDD, vwin.hysteresis(TRIPS), {"standby": 0.29e-9}), [])

    def test_trip_point_off_target(self):
        for kind, shift in (("low_rise", 0.037), ("high_fall", -0.037)):
            trips = dict(TRIPS, **{kind: TRIPS[kind] + shift})
            self.assertEqual(len(vwin.failures(trips, VDD, {}, {})), 1, kind)
        trips = dict(TRIPS, low_rise=0.3 + 0.035)
        self.assertEqual(vwin.failures(trips, VDD, {}, {}), [])

    def test_targets_follow_vdd(self):
        trips = {kind: value * 1.14 / VDD for kind, value in TRIPS.items()}
        self.assertEqual(vwin.failures(trips, 1.14, {}, {}), [])
        self.assertEqual(len(vwin.failures(TRIPS, 1.0, {}, {})), 4)

    def test_hysteresis_limits(self):
        for low, high, count in ((1.9e-3, 10e-3, 1), (10e-3, 31e-3, 1), (-10e-3, 10e-3, 1), (2e-3, 30e-3, 0)):
            self.assertEqual(len(vwin.failures({}, VDD, {"low": low, "high": high}, {})), count, (low, high))

    def test_leakage_either_sign(self):
        for leak in (0.31e-9, -0.31e-9):
            self.assertEqual(len(vwin.failures({}, VDD, {}, {"crossing": leak})), 1)

    def test_worst_in_both_orders(self):
        for values, worst in (([1.0, -2.0], -2.0), ([-2.0, 1.0], -2.0), ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)):
            self.assertEqual(vwin.signed_worst(values), worst)
        with self.assertRaises(ValueError):
            vwin.signed_worst([])


class Kickback(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0.0, 20e-6, 20001)
        self.at = 10e-6

    def test_known_disturbance(self):
        for height in (5e-6, -5e-6):
            kick = height * np.exp(-np.clip(self.time - self.at, 0, None) / 20e-9) * (self.time >= self.at)
            slope = 3e-7 * self.time / 1e-6
            found = vwin.disturbance(self.time, slope + kick, self.at)
            self.assertAlmostEqual(found, abs(height), delta=0.05 * abs(height))

    def test_known_charge(self):
        pulse = 1e-9 * ((self.time >= self.at) & (self.time < self.at + 20e-9))
        found = vwin.charge(self.time, 1e-12 + pulse, self.at)
        self.assertAlmostEqual(found, 20e-18, delta=0.5e-18)
        self.assertAlmostEqual(vwin.charge(self.time, 1e-12 - pulse, self.at), -20e-18, delta=0.5e-18)

    def test_window_outside_the_waveform_fails(self):
        with self.assertRaises(ValueError):
            vwin.charge(self.time, np.zeros_like(self.time), 1e-6)
        with self.assertRaises(ValueError):
            vwin.disturbance(self.time, np.zeros_like(self.time), 30e-6)


class Ramp(unittest.TestCase):
    def test_slow_through_each_threshold(self):
        points, sweeps = vwin.ramp([0.6, 0.075, 1.065, 0.6], VDD, 0.0)
        self.assertEqual([direction for _, _, direction in sweeps], ["down", "up", "down"])
        times, levels = np.array(points).T
        slopes = np.diff(levels) / np.diff(times)
        middles = (levels[1:] + levels[:-1]) / 2
        for threshold in (0.3, 0.9):
            near = (np.abs(middles - threshold) < vwin.SLOW_SPAN) & (slopes != 0)
            self.assertTrue(np.any(near))
            self.assertTrue(np.allclose(np.abs(slopes[near]), vwin.SLOW_RATE))
        far = (np.abs(middles - 0.6) < 0.1) & (slopes != 0)
        self.assertTrue(np.allclose(np.abs(slopes[far]), vwin.FAST_RATE))
        for start, stop, _ in sweeps:
            self.assertIn(start, times)
            self.assertIn(stop, times)

    def test_flat_sweep_fails(self):
        with self.assertRaises(ValueError):
            vwin.ramp([0.6, 0.6], VDD, 0.0)


class StandbyTable(unittest.TestCase):
    def write(self, rows):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        self.addCleanup(os.remove, handle.name)
        handle.write("\n".join(rows) + "\n")
        handle.close()
        return handle.name

    def rows(self, vwin_level=0.0):
        return [f"{vctrl:.3f} {-1e-12 * vctrl:.6e} {-2e-9:.6e} {vwin_level:.3f}" for vctrl in vwin.STANDBY_VCTRL]

    def test_known_table(self):
        found = vwin.standby_table(self.write(self.rows()), VDD)
        self.assertTrue(np.allclose(found["leak"], 1e-12 * vwin.STANDBY_VCTRL))
        self.assertTrue(np.allclose(found["supply"], 2e-9))

    def test_missing_point_fails(self):
        with self.assertRaises(ValueError):
            vwin.standby_table(self.write(self.rows()[:-1]), VDD)

    def test_garbled_table_fails(self):
        rows = self.rows()
        rows[3] = rows[3].replace("e-", "x-")
        with self.assertRaises(ValueError):
            vwin.standby_table(self.write(rows), VDD)
        with self.assertRaises(ValueError):
            vwin.standby_table(self.write([row.rsplit(" ", 1)[0] for row in self.rows()]), VDD)

    def test_missing_table_fails(self):
        with self.assertRaises(OSError):
            vwin.standby_table(os.path.join(tempfile.gettempdir(), "no_such_standby_table.txt"), VDD)

    def test_output_high_in_standby_fails(self):
        with self.assertRaises(ValueError):
            vwin.standby_table(self.write(self.rows(VDD)), VDD)


if __name__ == "__main__":
    unittest.main()
