import dataclasses
import json
import os
import shutil
import tempfile
import unittest

from model import Parameters
from model import drift
from model.drift import drift_hold, survived_reach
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


class SurvivedReach(unittest.TestCase):
    """Every band shifted by one frequency, so band 14's lock voltage at 250 MHz moves by the shift over its
    local gain, and lock is lost where it passes the end of the fine range."""

    @classmethod
    def setUpClass(cls):
        cls.parameters = Parameters.from_json(os.path.join(CASES, "model_plan.json"))
        cls.above = cls.parameters.frequency(14, 0.9) - 32 * REFERENCE
        cls.below = 32 * REFERENCE - cls.parameters.frequency(14, 0.3)

    def reach(self, hz, searched=None):
        searched = self.parameters if searched is None else searched
        return survived_reach(searched, shifted(searched, hz), REFERENCE, drift_s=10e-6, steps=100)

    def test_warming_runs_vctrl_up(self):
        # 0.9 V is passed 0.6 of the way across
        found = self.reach(-self.above / 0.6)
        self.assertLessEqual(found.reach, 0.6)
        # the bisection's step, and the pump's ripple on vctrl a little before the end
        self.assertGreater(found.reach, 0.6 - 2 * drift.RESOLUTION)
        self.assertGreater(found.full.highest_v, 0.9)
        self.assertLessEqual(found.held.highest_v, 0.9)

    def test_cooling_runs_vctrl_down(self):
        # 0.3 V is passed 0.3 of the way across
        found = self.reach(self.below / 0.3)
        self.assertLessEqual(found.reach, 0.3)
        self.assertGreater(found.reach, 0.3 - 2 * drift.RESOLUTION)
        self.assertLess(found.full.lowest_v, 0.3)

    def test_whole_range(self):
        found = self.reach(-0.5 * self.above)
        self.assertEqual(found.reach, 1.0)
        self.assertIs(found.held, found.full)

    def test_reach_outside_the_range(self):
        for reach in (-0.1, 1.1):
            with self.subTest(reach=reach), self.assertRaises(ValueError):
                drift_hold(self.parameters, self.parameters, REFERENCE, reach=reach)


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.config = os.path.join(self.folder, "drift.toml")
        with open(self.config, "w") as handle:
            handle.write('[[corner]]\nname = "tt_cold"\nprocess = "tt"\nvdd = 1.2\ntemp = -40\n\n'
                         '[[corner]]\nname = "tt_hot"\nprocess = "tt"\nvdd = 1.2\ntemp = 105\n')

    def run_folder(self, corner, parameters="model_plan.json", record=True):
        folder = os.path.join(self.folder, corner)
        os.makedirs(folder)
        shutil.copy(os.path.join(CASES, parameters), os.path.join(folder, "parameters.json"))
        if record:
            with open(os.path.join(folder, "run.json"), "w") as handle:
                json.dump({"corner": corner, "commit": "0000000", "cpu_s": 60.0}, handle)
        return folder

    def test_pairs_by_process(self):
        folders = [self.run_folder("tt_hot"), self.run_folder("tt_cold")]
        paired = drift.pairs(drift.read_corners(self.config), folders)
        self.assertEqual(list(paired), ["tt"])
        self.assertEqual(sorted(paired["tt"]), [-40.0, 105.0])
        self.assertEqual(paired["tt"][105.0][1]["corner"], "tt_hot")

    def test_missing_corner(self):
        with self.assertRaisesRegex(ValueError, "no run of corner tt_hot"):
            drift.pairs(drift.read_corners(self.config), [self.run_folder("tt_cold")])

    def test_process_left_out(self):
        self.assertEqual(drift.pairs(drift.read_corners(self.config), [], ["tt_hot"]), {})
        with self.assertRaisesRegex(ValueError, "not in the drift configuration"):
            drift.pairs(drift.read_corners(self.config), [], ["nokit_hot"])

    def test_garbled_or_missing_tables(self):
        for name, parameters, record in (("truncated", "model_truncated.json", True),
                                         ("not_json", "model_not_json.json", True),
                                         ("missing_key", "model_missing_key.json", True),
                                         ("no_record", "model_plan.json", False)):
            with self.subTest(name=name), self.assertRaises(ValueError):
                drift.read_run(self.run_folder(name, parameters, record))
        with self.assertRaisesRegex(ValueError, "cannot be read"):
            drift.read_run(os.path.join(self.folder, "absent"))

    def test_garbled_configuration(self):
        with open(self.config, "w") as handle:
            handle.write("[[corner]\nname = tt_cold\n")
        with self.assertRaisesRegex(ValueError, "not valid TOML"):
            drift.read_corners(self.config)

    def test_unknown_corner(self):
        folder = self.run_folder("ss_cold")
        with self.assertRaisesRegex(ValueError, "not in the drift configuration"):
            drift.pairs(drift.read_corners(self.config), [folder])


class Record(unittest.TestCase):
    def row(self, **changes):
        row = {"process": "tt", "searched_c": -40.0, "drifted_c": 105.0, "reference_hz": 250e6, "band": 14,
               "measured_both": True, "before_v": 0.6, "after_v": 0.95, "lowest_v": 0.6, "highest_v": 0.95,
               "reach": 0.5, "holds": True, "survives_c": 32.5}
        row.update(changes)
        return row

    def test_survival_text(self):
        self.assertEqual(drift.survives_text(self.row()), "32")
        self.assertEqual(drift.survives_text(self.row(reach=1.0)), "105 (whole range)")
        self.assertEqual(drift.survives_text(self.row(holds=False, reach=0.0)), "no lock")

    def test_record_rows(self):
        tables = Parameters.from_json(os.path.join(CASES, "model_two_bands.json"))
        paired = {"tt": {-40.0: (tables, {"corner": "tt_cold", "commit": "1111111", "cpu_s": 600.0}),
                         105.0: (tables, {"corner": "tt_hot", "commit": "2222222", "cpu_s": 90.0})}}
        text = drift.record([self.row(), self.row(searched_c=105.0, drifted_c=-40.0, reach=1.0, measured_both=False,
                                                  band=9, before_v=0.8, after_v=0.45)], paired, 12.0, "3333333")
        lines = text.splitlines()
        self.assertIn("tt       -40               250.00           14    0.600             0.950            32"
                      "                     vctrl above 0.9 V", lines)
        self.assertIn("tt       105               250.00           9 *   0.800             0.450            -40 (whole range)",
                      lines)
        self.assertIn("tt_cold  -40               1111111  10.0", "\n".join(lines))
        self.assertIn("tt_hot   105               2222222  1.5", "\n".join(lines))
        self.assertIn("Lock survives the whole range in 1 of the 2 cases.", text)

    def test_interpolation_error(self):
        # band 1 of three bands spaced evenly in 1/f^2 is interpolated exactly, and 2 MHz off when moved by 2 MHz
        vctrl = [0.3, 0.6, 0.9]
        tuning = {band: (vctrl, [1 / (1 / 8e9 ** 2 + band * 1e-21) ** 0.5] * 3) for band in (0, 1, 2)}
        parameters = dataclasses.replace(Parameters.from_json(os.path.join(CASES, "model_plan.json")), tuning=tuning)
        self.assertAlmostEqual(drift.interpolation_error(parameters), 0.0, delta=1.0)
        moved = dict(tuning)
        moved[1] = (vctrl, [value + 2e6 for value in tuning[1][1]])
        parameters = dataclasses.replace(parameters, tuning=moved)
        self.assertAlmostEqual(drift.interpolation_error(parameters), 2e6, delta=1e3)
        self.assertIsNone(drift.interpolation_error(dataclasses.replace(parameters, tuning={0: tuning[0],
                                                                                              2: tuning[2]})))

    def test_lost_by(self):
        self.assertEqual(drift.lost_by(self.row()), "vctrl above 0.9 V")
        self.assertEqual(drift.lost_by(self.row(highest_v=0.6, lowest_v=0.25)), "vctrl below 0.3 V")
        self.assertEqual(drift.lost_by(self.row(highest_v=0.6)), "phase error")
        self.assertEqual(drift.lost_by(self.row(reach=1.0)), "")


if __name__ == "__main__":
    unittest.main()
