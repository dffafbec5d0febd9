import os
import tempfile
import unittest
from unittest import mock

from benches import spice

FAILED_OP = "Warning: singular matrix:  check node xdiv2q.xconv90.amp\nError: KLU factorization failed\n"
FINE = "Initial Transient Solution\nnode voltage\nresult = 1.5\n"


class Corner:
    def __init__(self, folder):
        self.folder = folder

    def includes(self, models):
        return "* includes"


class WithoutKlu(unittest.TestCase):
    def test_klu_goes_and_the_shunt_comes(self):
        body = "v1 a 0 1\n.options method=trap klu\n.control\n.endc"
        changed = spice.without_klu(body)
        self.assertNotIn("klu", changed)
        self.assertIn("method=trap", changed)
        self.assertEqual(changed.count("rshunt=1e10"), 1)

    def test_the_deck_keeps_its_own_shunt(self):
        changed = spice.without_klu(".options method=trap klu rshunt=1e12\nr1 a 0 1k")
        self.assertEqual(changed.splitlines()[0], ".options method=trap rshunt=1e12")
        self.assertNotIn("1e10", changed)

    def test_klu_first_in_the_line(self):
        self.assertEqual(spice.without_klu(".options klu method=trap rshunt=1e10"), ".options method=trap rshunt=1e10")

    def test_a_deck_without_klu_has_no_fallback(self):
        self.assertIsNone(spice.without_klu(".options method=trap\nr1 a 0 1k\n* klu named in a comment"))


class Fallback(unittest.TestCase):
    def setUp(self):
        self.corner = Corner(tempfile.mkdtemp())
        self.decks = []

    def ngspice(self, outputs):
        def watched(command, folder, environment):
            with open(command[-1]) as handle:
                self.decks.append(handle.read())
            return outputs[len(self.decks) - 1]
        return mock.patch.object(spice, "watched", side_effect=watched)

    def test_no_operating_point_on_klu_runs_again_without_it(self):
        with self.ngspice([(FAILED_OP, 1), (FINE, 0)]):
            found = spice.run(self.corner, "deck", ".options method=trap klu\nr1 a 0 1k", ["result"])
        self.assertEqual(found, {"result": 1.5})
        self.assertIn("klu", self.decks[0])
        self.assertNotIn("klu", self.decks[1])
        self.assertTrue(os.path.exists(os.path.join(self.corner.folder, "deck.klu.log")))

    def test_a_failure_on_both_solvers_fails(self):
        with self.ngspice([(FAILED_OP, 1), (FAILED_OP, 1)]):
            with self.assertRaises(spice.SimulationError):
                spice.run(self.corner, "deck", ".options method=trap klu\nr1 a 0 1k", ["result"])
        self.assertEqual(len(self.decks), 2)

    def test_a_failure_in_the_transient_is_not_retried(self):
        with self.ngspice([("Initial Transient Solution\nError: timestep too small\n", 1)]):
            with self.assertRaises(spice.SimulationError):
                spice.run(self.corner, "deck", ".options method=trap klu\nr1 a 0 1k")
        self.assertEqual(len(self.decks), 1)

    def test_no_fallback_when_asked(self):
        with self.ngspice([(FAILED_OP, 1)]):
            with self.assertRaises(spice.SimulationError):
                spice.run(self.corner, "deck", ".options method=trap klu\nr1 a 0 1k", fallback=False)
        self.assertEqual(len(self.decks), 1)

    def test_a_stopped_stepping_is_retried(self):
        with self.ngspice([("source stepping failed\n", None), (FINE, 0)]):
            self.assertEqual(spice.run(self.corner, "deck", ".options klu\nr1 a 0 1k", ["result"]), {"result": 1.5})


if __name__ == "__main__":
    unittest.main()
