import os
import unittest

import numpy as np

from benches import spice, vco

CASES = os.path.join(os.path.dirname(__file__), "cases")


def known():
    with open(os.path.join(CASES, "ripple_counter.spice")) as handle:
        return handle.read()


def instances(text):
    return [line.split()[0] for line in text.splitlines()
            if line.strip() and line.split()[0].lower().startswith("x")]


class ShortCounter(unittest.TestCase):
    def test_cuts_exactly_the_upper_stages_and_their_wires(self):
        text = known()
        short, keep = vco.short_counter(text)
        before, after = instances(text.split(".subckt ripple")[1]), instances(short)
        cut = {"x6", "x7", "x8", "x9", "x10", "x11", "xwc5", "xwc6", "xwc7", "xwc8", "xwc9", "xwc10"}
        cut |= {f"xb{stage}" for stage in range(2, 12)} | {f"xwcb{wire}" for wire in range(1, 11)}
        self.assertEqual(set(before) - set(after), cut)
        self.assertEqual(set(after) - set(before), set())
        self.assertEqual(short.splitlines()[0], ".subckt ripple_short vdd vss clk mark clr "
                         + " ".join(f"count{bit}" for bit in range(5, -1, -1)) + " "
                         + "countb1 countb0")
        self.assertEqual(keep, [0, 1, 2, 3, 4] + list(range(11, 17)) + [27, 28])
        self.assertIn("xmnb clkb clk vss vss sg13_lv_nmos\n+ w=1.3u l=0.13u ng=1\n", short)
        self.assertTrue(short.rstrip().endswith(".ends"))
        self.assertNotIn("r1 a b 1k", short)

    def test_missing_stage_fails(self):
        text = known().replace("x9 vdd vss carry8 clearn count9 carry9 tspc_hold\n", "")
        with self.assertRaises(ValueError):
            vco.short_counter(text)
        text = known().replace("xwc3 carry3 vss cparasitic c=1f $ about 10 um\n", "")
        with self.assertRaises(ValueError):
            vco.short_counter(text)
        text = known().replace("xb9 vdd vss carry8_b clearn countb9 carry9_b tspc_hold\n", "")
        with self.assertRaises(ValueError):
            vco.short_counter(text)

    def test_garbled_file_fails(self):
        for text in ("", known().replace(".subckt ripple ", ".subckt counter "), known().rsplit(".ends", 1)[0],
                     known().replace("x3 vdd", "x2 vdd"), known() + known()):
            with self.assertRaises(ValueError):
                vco.short_counter(text)

    def test_port_used_by_a_kept_element_stays(self):
        # a count pin that something else still reads cannot be left off
        text = known().replace(".ends\n", "xload count9 vss cparasitic c=1f\n.ends\n")
        with self.assertRaises(ValueError):
            vco.short_counter(text)

    def test_project_counter_cuts(self):
        with open(os.path.join(spice.ROOT, "circuits", "ripple.spice")) as handle:
            text = handle.read()
        short, keep = vco.short_counter(text)
        self.assertEqual(keep, [0, 1, 2, 3, 4] + list(range(11, 17)) + [27, 28])
        self.assertEqual(len(instances(short)) + 32, len(instances(text)))


class ReadCount(unittest.TestCase):
    def table(self, count):
        time = np.array([0.0, 1e-9, 2e-9])
        table = {"time": time}
        for bit in range(vco.COUNTED_BITS):
            table[f"count{bit}"] = np.array([0.0, 1.2 if count >> bit & 1 else 0.0, 0.0])
        return table

    def test_known_count(self):
        self.assertEqual(vco.read_count(self.table(13), 1e-9, 1.2), 13)
        self.assertEqual(vco.read_count(self.table(13), 0.5e-9, 1.2), 13)
        self.assertEqual(vco.read_count(self.table(13), 2e-9, 1.2), 0)

    def test_count_beyond_the_cut_fails(self):
        with self.assertRaises(spice.SimulationError):
            vco.read_count(self.table(33), 1e-9, 1.2)


class SaveLine(unittest.TestCase):
    def test_probes(self):
        self.assertEqual(spice.save("v(xpll.tankp,xpll.tankn)", "i(vdd)", "V(fb)", "v(fb)"),
                         "save v(xpll.tankp) v(xpll.tankn) i(vdd) v(fb)")

    def test_expression_fails(self):
        for probe in ("real(v(vctrl))", "tank", "v()"):
            with self.assertRaises(spice.SimulationError):
                spice.save(probe)


if __name__ == "__main__":
    unittest.main()
