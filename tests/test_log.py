import time
import unittest

from benches import spice

RECOVERED = """Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
vlock = 6.1234e-01
"""


class ReadLog(unittest.TestCase):
    def test_results(self):
        found = spice.read_log("Circuit: loop\nfmax = 8.5315e+09\nratio = -2.5\n")
        self.assertEqual(found, {"fmax": 8.5315e9, "ratio": -2.5})

    def test_operating_point_recovered_by_source_stepping(self):
        self.assertEqual(spice.read_log(RECOVERED), {"vlock": 0.61234})

    def test_gmin_failure_without_recovery(self):
        with self.assertRaises(spice.SimulationError):
            spice.read_log("Warning: Dynamic gmin stepping failed\nvlock = 0.6\n")

    def test_singular_start_recovered_by_gmin_stepping(self):
        text = ("Warning: singular matrix:  check node n.xpll.xpfd.xc2n2.nsg13_lv_nmos#NOI\n"
                "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nfmax = 8e9\n")
        self.assertEqual(spice.read_log(text), {"fmax": 8e9})

    def test_singular_matrix_in_the_transient(self):
        with self.assertRaises(spice.SimulationError):
            spice.read_log("Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node x\n")

    def test_source_stepping_failure(self):
        text = RECOVERED.replace("Note: Source stepping completed", "Warning: source stepping failed")
        with self.assertRaises(spice.OperatingPointError):
            spice.read_log(text)

    def test_transient_op_after_every_stepping_failed(self):
        text = RECOVERED.replace("Note: Source stepping completed", "Warning: source stepping failed\n"
                                 "Note: Transient op started\nNote: Transient op finished successfully")
        with self.assertRaises(spice.OperatingPointError):
            spice.read_log(text)

    def test_other_failures_are_no_operating_point_error(self):
        for text in ("Error: no such vector tankp\n", RECOVERED + "doAnalyses: TRAN:  Timestep too small\n"):
            with self.assertRaises(spice.SimulationError) as caught:
                spice.read_log(text)
            self.assertNotIsInstance(caught.exception, spice.OperatingPointError)

    def test_failure_after_recovery(self):
        with self.assertRaises(spice.SimulationError):
            spice.read_log(RECOVERED + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10\n")

    def test_failed_measure(self):
        with self.assertRaises(spice.SimulationError):
            spice.read_log("meas tran early max tank from=200n to=210n failed!\n")


class Watched(unittest.TestCase):
    def test_output_and_exit_code(self):
        output, code = spice.watched(["sh", "-c", "echo 'fmax = 8.5e9'; exit 3"], "/tmp", {})
        self.assertEqual((output, code), ("fmax = 8.5e9\n", 3))

    def test_stopped_when_the_last_stepping_fails(self):
        started = time.monotonic()
        output, code = spice.watched(["sh", "-c", "echo 'Warning: source stepping failed'; sleep 30; echo late"],
                                     "/tmp", {})
        self.assertLess(time.monotonic() - started, 10)
        self.assertIsNone(code)
        self.assertEqual(output, "Warning: source stepping failed\n")


if __name__ == "__main__":
    unittest.main()
