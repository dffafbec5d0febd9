import importlib.util
import os
import tempfile
import unittest

PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "bench_times.py")
spec = importlib.util.spec_from_file_location("bench_times", PATH)
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def folder_with(log, started, ended):
    folder = tempfile.mkdtemp()
    first = os.path.join(folder, ".spiceinit")
    open(first, "w").close()
    os.utime(first, (started, started))
    path = os.path.join(folder, "command.log")
    with open(path, "w") as handle:
        handle.write(log)
    os.utime(path, (ended, ended))
    return folder


class BenchTime(unittest.TestCase):
    def test_wall_from_first_file_to_log_and_cpu_from_the_bench_count(self):
        folder = folder_with("vco: CPU of the decks band decks 1800 s, total 2400 s, in 3 workers\n", 1000, 1000 + 1800)
        self.assertEqual(bench_times.bench_time(folder), (30.0, 40.0))

    def test_the_loop_bench_wording(self):
        folder = folder_with("loop: CPU seconds of the decks start 564, total 1476\n", 0, 600)
        self.assertEqual(bench_times.bench_time(folder), (10.0, 1476 / 60))

    def test_the_last_count_stands(self):
        folder = folder_with("m: CPU of the decks total 60 s\nm: CPU of the decks total 120 s\n", 0, 60)
        self.assertEqual(bench_times.bench_time(folder)[1], 2.0)

    def test_no_count_is_none(self):
        self.assertIsNone(bench_times.bench_time(folder_with("power: analog_mw = 14.6\n", 0, 60))[1])

    def test_a_missing_log_fails(self):
        with self.assertRaises(ValueError):
            bench_times.bench_time(tempfile.mkdtemp())


def run_folder(parent, name, started, ended):
    folder = os.path.join(parent, name)
    os.makedirs(folder)
    first = os.path.join(folder, "run.sp")
    open(first, "w").close()
    os.utime(first, (started, started))
    log = os.path.join(folder, "post.log")
    open(log, "w").close()
    os.utime(log, (ended, ended))


class DeckTimes(unittest.TestCase):
    def test_each_run_from_its_deck_to_its_post_log(self):
        spec = tempfile.mkdtemp()
        run_folder(os.path.join(spec, "quad"), "tt", 0, 120)
        run_folder(os.path.join(spec, "quad"), "slow", 0, 300)
        self.assertEqual(sorted(bench_times.deck_times(spec, "quad")), [2.0, 5.0])

    def test_a_run_without_its_post_log_fails(self):
        spec = tempfile.mkdtemp()
        run_folder(os.path.join(spec, "quad"), "tt", 0, 120)
        os.makedirs(os.path.join(spec, "quad", "fast"))
        open(os.path.join(spec, "quad", "fast", "run.sp"), "w").close()
        with self.assertRaises(ValueError):
            bench_times.deck_times(spec, "quad")

    def test_a_missing_bench_fails(self):
        with self.assertRaises(ValueError):
            bench_times.deck_times(tempfile.mkdtemp(), "quad")

    def test_the_line_gives_the_span_of_runs(self):
        self.assertEqual(bench_times.deck_line("quad", [2.0, 5.0], 12), "| quad | 2 runs | 2.0 to 5.0 a run | not counted | 12 |")


class Earlier(unittest.TestCase):
    def test_rows_read_back(self):
        text = bench_times.table([("bench", "corner", "wall", "CPU"), ("vco", "tt", "31.4", "41.3"),
                                  ("loop", "slow", "36.0", "not counted")])
        found = bench_times.earlier(text + "\n")
        self.assertEqual(found[("vco", "tt")], ("31.4", "41.3"))
        self.assertEqual(found[("loop", "slow")], ("36.0", "not counted"))


class Span(unittest.TestCase):
    def test_span_in_either_order(self):
        self.assertEqual(bench_times.span([31.44, 24.02]), "24.0 to 31.4")
        self.assertEqual(bench_times.span([24.02, 31.44]), "24.0 to 31.4")

    def test_equal_at_the_digits_shown_is_one_figure(self):
        self.assertEqual(bench_times.span([1.51, 1.49]), "1.5")


if __name__ == "__main__":
    unittest.main()
