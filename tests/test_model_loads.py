import unittest

import numpy as np

from benches import model as model_bench
from model.parameters import Pump


def points(voltages):
    return [{"reference": 244e6 + 1e6 * index, "band": 20 - index, "vctrl": vctrl, "kvco": 150e6}
            for index, vctrl in enumerate(voltages)]


class VaractorPoints(unittest.TestCase):
    def test_ends_and_the_nearest_to_midway(self):
        chosen = model_bench.varactor_points(points([0.55, 0.47, 0.60, 0.67, 0.52]))
        self.assertEqual([point["vctrl"] for point in chosen], [0.47, 0.55, 0.67])
        self.assertEqual([point["band"] for point in chosen], [19, 20, 17])

    def test_same_voltage_is_measured_once(self):
        chosen = model_bench.varactor_points(points([0.5, 0.5, 0.5]))
        self.assertEqual(len(chosen), 1)


class WithLoads(unittest.TestCase):
    FILTER = (20e3, 20e-12, 1.3e-12, 0.001)

    def test_interpolated_in_vctrl_and_added_to_c2(self):
        found = model_bench.with_loads(points([0.4, 0.5, 0.6]), [self.FILTER, self.FILTER, self.FILTER],
                                       {0.6: 100e-15, 0.4: 200e-15})
        self.assertEqual([round(point["varactors"] * 1e15, 6) for point in found], [200, 150, 100])
        self.assertAlmostEqual(found[1]["c2"] / 1.45e-12, 1.0, places=9)
        self.assertEqual(found[0]["r1"], 20e3)

    def test_missing_loads_fail(self):
        with self.assertRaises(Exception):
            model_bench.with_loads(points([0.4, 0.5]), [self.FILTER], {0.4: 1e-13})
        with self.assertRaises(Exception):
            model_bench.with_loads(points([0.4]), [self.FILTER], {})


class LoopDynamics(unittest.TestCase):
    PUMP = Pump(vctrl_v=np.array([0.3, 0.6, 0.9]), up_a=np.full(3, 184e-6), down_a=np.full(3, 184e-6),
                offset_s=np.zeros(3), gain_c_per_s=np.full(3, 0.205e-3),
                reset_pulse_s=100e-12, standby_leak_a=0.0)

    def test_more_c2_more_peaking(self):
        lean, loaded = (dict(point, r1=20.2e3, c1=20.4e-12, c2=c2)
                        for point, c2 in zip(points([0.5, 0.5]), (0.9e-12, 1.5e-12)))
        rows = model_bench.loop_dynamics([lean, loaded], self.PUMP)
        self.assertGreater(rows[1]["peaking"], rows[0]["peaking"] + 0.1)
        self.assertLess(rows[1]["bandwidth"], rows[0]["bandwidth"])
        self.assertAlmostEqual(rows[0]["pump_gain"], 0.205e-3)


if __name__ == "__main__":
    unittest.main()
