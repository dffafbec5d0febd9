import os
import subprocess
import tempfile
import unittest

from benches import blocks, spice, steps

# a stand-in for the amplitude loop's nodes, named as in the IP's decks
NODES = """.subckt aac vss
vfilt filt vss 0.45
vref ref vss 0.44
.ends
xaac 0 aac
vvtail vtail 0 0.5
"""


def run(deck):
    """Results a deck printed, from ngspice in a folder of its own."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        completed = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, timeout=120)
    if completed.returncode != 0:
        raise spice.SimulationError(completed.stdout[-2000:])
    return spice.read_log(completed.stdout)


class SettlingControl(unittest.TestCase):
    def run_with(self, tau):
        # a 1 GHz tank whose peak decays from 0.9 to 0.6 V with time constant tau
        names = [f"held{index}" for index in range(len(steps.HELD_NODES))]
        deck = f"""settling stops
{NODES}
btank tankp 0 v=(0.6 + 0.3 * exp(-time / {tau:.3e})) * sin(6.283185307e9 * time)
vtankn tankn 0 0
.control
set wr_singlescale
{steps.settling_control(names, 300e-9)}
.endc
.end
"""
        return run(deck)

    def test_settled_early_ends_at_the_first_check(self):
        found = self.run_with(10e-9)
        self.assertAlmostEqual(found["ended"], 200e-9, delta=0.1e-9)
        self.assertAlmostEqual(found["late"], 0.6, delta=0.01)
        self.assertAlmostEqual(found["held0"], 0.45, delta=1e-6)
        self.assertAlmostEqual(found["vtail"], 0.5, delta=1e-6)

    def test_settled_between_checks_ends_at_the_second(self):
        # at 200 ns the peak still moves 0.8 % over 40 ns, at 250 ns 0.2 %
        self.assertAlmostEqual(self.run_with(40e-9)["ended"], 250e-9, delta=0.1e-9)

    def test_never_settled_runs_to_the_stop(self):
        found = self.run_with(200e-9)
        self.assertAlmostEqual(found["ended"], 300e-9, delta=0.1e-9)
        self.assertGreater(abs(found["late"] - found["early"]), steps.AMPLITUDE_SETTLED * found["late"])


if __name__ == "__main__":
    unittest.main()
