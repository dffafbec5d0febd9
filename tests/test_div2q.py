import contextlib
import io
import os
import re
import tempfile
import unittest
import unittest.mock

import numpy as np

from benches import div2q
from measure import divide

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2
STEP = 2e-12
SLOPE = 20e-12


def clock(time, rises, falls, high=VDD):
    """A clock with linear edges, low before its first edge."""
    events = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    order = np.argsort(events)
    events, kinds = events[order], kinds[order]
    last = np.searchsorted(events, time, side="right") - 1
    ramp = np.clip((time - events[np.maximum(last, 0)]) / SLOPE, 0.0, 1.0)
    level = np.where(kinds[np.maximum(last, 0)] == 1, ramp, 1.0 - ramp)
    return high * np.where(last < 0, 0.0, level)


def halved(frequency, stop, delay=30e-12):
    """Rising and falling edges of a perfect divide-by-2 of a clock starting at 0."""
    period = 1 / frequency
    rises = delay + 2 * period * np.arange(int(stop * frequency / 2) + 1)
    return rises, rises + period


class Edges(unittest.TestCase):
    def test_full_swing_edges_timed_at_the_middle(self):
        time = np.arange(0, 2e-9, STEP)
        value = clock(time, np.array([0.2e-9, 1.2e-9]), np.array([0.7e-9]))
        rises = divide.rising_edges(time, value, 0.3 * VDD, 0.7 * VDD)
        self.assertTrue(np.allclose(rises, [0.2e-9 + SLOPE / 2, 1.2e-9 + SLOPE / 2], atol=1e-13))

    def test_runt_is_no_edge(self):
        time = np.arange(0, 2e-9, STEP)
        value = clock(time, np.array([0.2e-9, 1.2e-9]), np.array([0.7e-9]))
        value[(time > 0.9e-9) & (time < 1.0e-9)] = 0.5 * VDD
        self.assertEqual(len(divide.rising_edges(time, value, 0.3 * VDD, 0.7 * VDD)), 2)

    def test_levels_out_of_order(self):
        with self.assertRaises(ValueError):
            divide.rising_edges([0.0, 1.0], [0.0, 1.0], 0.8, 0.2)


class Errors(unittest.TestCase):
    frequency = 8e9
    start, stop = 2e-9, 6e-9

    def setUp(self):
        self.input = np.arange(int(8e-9 * self.frequency) + 1) / self.frequency
        self.rises, self.falls = halved(self.frequency, 8e-9)

    def count(self, rises):
        return divide.divide_errors(self.input, rises, self.start, self.stop)

    def test_perfect_divide_by_two(self):
        self.assertEqual(self.count(self.rises), 0)

    def test_dropped_cycle(self):
        self.assertEqual(self.count(np.delete(self.rises, 20)), 1)

    def test_extra_edge(self):
        extra = self.rises[20] + 1 / self.frequency
        self.assertEqual(self.count(np.sort(np.append(self.rises, extra))), 2)

    def test_period_of_three(self):
        rises = self.rises.copy()
        rises[20:] += 1 / self.frequency
        self.assertEqual(self.count(rises), 1)

    def test_divide_by_four_counts_every_period(self):
        # 2 to 6 ns holds seven whole periods of 4 input cycles and 3.8 cycles after the last edge
        self.assertEqual(self.count(self.rises[::2]), 8)

    def test_edge_off_by_a_third_of_a_cycle(self):
        rises = self.rises.copy()
        rises[20] += 0.3 / self.frequency
        self.assertEqual(self.count(rises), 2)
        rises[20] = self.rises[20] + 0.1 / self.frequency
        self.assertEqual(self.count(rises), 0)

    def test_stopped_and_silent_outputs(self):
        self.assertEqual(self.count(self.rises[self.rises < 4e-9]), 1)
        self.assertEqual(self.count(self.rises[self.rises > 4e-9]), 1)
        self.assertEqual(self.count(np.array([])), 1)

    def test_window_outside_the_input(self):
        with self.assertRaises(ValueError):
            divide.divide_errors(self.input, self.rises, self.start, 9e-9)
        with self.assertRaises(ValueError):
            divide.divide_errors(self.input, self.rises, self.stop, self.start)


def write_run(path, megahertz, stop=33e-9, enable=2e-9, outputs=None, drop=None, columns=div2q.COLUMNS):
    frequency = megahertz * 1e6
    time = np.arange(0, stop, STEP)
    rises, falls = halved(frequency, stop)
    if drop is not None:
        rises, falls = np.delete(rises, drop), np.delete(falls, drop)
    signals = {
        "vdd": np.full_like(time, VDD),
        "div_en": clock(time, np.array([enable]), np.array([])),
        "sourcep": 0.85 + 0.275 * np.sin(2 * np.pi * frequency * time),
        "sourcen": 0.85 - 0.275 * np.sin(2 * np.pi * frequency * time),
        "tankp": 0.85 + 0.26 * np.sin(2 * np.pi * frequency * time),
        "tankn": 0.85 - 0.26 * np.sin(2 * np.pi * frequency * time),
    }
    quarter = 0.5 / frequency
    for number, name in enumerate(div2q.OUTPUTS):
        signals[name] = clock(time, rises + number * quarter, falls + number * quarter)
    for name, value in (outputs or {}).items():
        signals[name] = np.broadcast_to(value, time.shape)
    np.savetxt(path, np.column_stack([time] + [signals[name] for name in columns]), fmt="%.9e")


class Bench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, div2q.table_name(8000))

    def tearDown(self):
        self.folder.cleanup()

    def count(self):
        return div2q.count_errors(div2q.read_run(self.path), 8000)

    def test_perfect_run(self):
        write_run(self.path, 8000)
        errors, peak = self.count()
        self.assertEqual(errors, 0)
        self.assertAlmostEqual(peak, 0.52, delta=1e-3)

    def test_dropped_cycle_on_one_output(self):
        write_run(self.path, 8000, drop=110)
        self.assertEqual(self.count()[0], 4)

    def test_output_stuck_mid_rail(self):
        write_run(self.path, 8000, outputs={"ck90": 0.5 * VDD})
        self.assertEqual(self.count()[0], 1)

    def test_run_shorter_than_the_window(self):
        write_run(self.path, 8000, stop=30e-9)
        with self.assertRaisesRegex(ValueError, "window"):
            self.count()

    def test_missing_output(self):
        write_run(self.path, 8000, columns=div2q.COLUMNS[:-1])
        with self.assertRaisesRegex(ValueError, "columns"):
            self.count()

    def test_garbled_file(self):
        write_run(self.path, 8000)
        with open(self.path, "a") as handle:
            handle.write("3.3e-08 1.2 1.2 0.85 0.85 0.85 0.85 ck0 0 0 0\n")
        with self.assertRaisesRegex(ValueError, "not a number"):
            self.count()

    def test_wrong_clock_frequency(self):
        write_run(self.path, 8000)
        with self.assertRaisesRegex(ValueError, "MHz"):
            div2q.count_errors(div2q.read_run(self.path), 9000)

    def test_enable_never_rises(self):
        write_run(self.path, 8000, outputs={"div_en": 0.0})
        with self.assertRaisesRegex(ValueError, "div_en"):
            self.count()

    def test_total_over_the_frequencies(self):
        for megahertz in div2q.FREQUENCIES_MHZ:
            write_run(os.path.join(self.folder.name, div2q.table_name(megahertz)), megahertz,
                      drop=110 if megahertz == 9000 else None)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), unittest.mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder.name}):
            div2q.main()
        figures = dict(line.split(" = ") for line in printed.getvalue().splitlines())
        self.assertEqual(figures["divide_errors_9000mhz"], "4")
        self.assertEqual(figures["divide_errors_7000mhz"], "0")
        self.assertEqual(figures["divide_errors"], "4")

    def test_missing_table(self):
        write_run(self.path, 8000)
        with self.assertRaises(OSError), unittest.mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder.name}):
            div2q.main()


class Deck(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(ROOT, "benches", "div2q.sp")) as handle:
            self.deck = handle.read()

    def test_tables_match_the_post_script(self):
        frequencies = re.search(r"(?m)^\s*foreach frequency (.*)$", self.deck)[1].split()
        self.assertEqual(tuple(map(int, frequencies)), div2q.FREQUENCIES_MHZ)
        written = re.search(r"(?m)^\s*wrdata div2q_\{\$frequency\}mhz\.txt (.*)$", self.deck)[1].split()
        self.assertEqual(written, [f"v({name})" for name in div2q.COLUMNS])

    def test_counter_input_follows_the_ripple_counter(self):
        with open(os.path.join(ROOT, "circuits", "ripple.spice")) as handle:
            ripple = {line.split()[0]: line.split("$")[0].split() for line in handle if line.strip()}
        body = self.deck[self.deck.index(".subckt counter_input"):self.deck.index(".ends counter_input")]
        devices = [line.split() for line in body.splitlines()[1:] if line.strip()]
        self.assertEqual([device[0] for device in devices], ["xmpb", "xmnb", "xmpk1", "xmnk1"])
        for device in devices:
            self.assertEqual(device, ripple[device[0]])
