import os
import subprocess
import sys
import tempfile
import time
import unittest

from benches import pool, spice


def slow_square(value, delay):
    time.sleep(delay)
    return value * value


def process():
    return os.getpid()


def fail(value):
    raise spice.SimulationError(f"deck {value} failed")


class Corner:
    def __init__(self, folder):
        self.folder = folder


class Size(unittest.TestCase):
    def test_a_third_of_the_cores_rounded_up(self):
        self.assertEqual(pool.size(64, available=8), 3)
        self.assertEqual(pool.size(64, available=24), 8)
        self.assertEqual(pool.size(64, available=2), 1)

    def test_other_shares(self):
        self.assertEqual(pool.size(64, available=8, sharing=2), 4)
        self.assertEqual(pool.size(64, available=2, sharing=2), 1)

    def test_never_more_than_the_tasks(self):
        self.assertEqual(pool.size(1, available=24), 1)
        self.assertEqual(pool.size(3, available=24), 3)

    def test_no_tasks_fails(self):
        with self.assertRaises(ValueError):
            pool.size(0, available=8)


class Run(unittest.TestCase):
    def test_results_in_the_order_given(self):
        # the first task ends last, so completion order differs from the order given
        tasks = [(slow_square, (value, delay)) for value, delay in ((3, 0.3), (2, 0.0), (5, 0.1))]
        self.assertEqual(pool.run(tasks, workers=3), [9, 4, 25])
        self.assertEqual(pool.run(tasks, workers=1), [9, 4, 25])

    def test_tasks_run_in_other_processes(self):
        found = pool.run([(process, ())] * 2, workers=2)
        self.assertNotIn(os.getpid(), found)
        self.assertEqual(pool.run([(process, ())], workers=1), [os.getpid()])

    def test_a_failed_task_fails_the_run(self):
        tasks = [(slow_square, (2, 0.0)), (fail, (7,)), (slow_square, (3, 0.0))]
        for workers in (1, 2):
            with self.assertRaisesRegex(spice.SimulationError, "deck 7 failed"):
                pool.run(tasks, workers=workers)

    def test_no_worker_fails(self):
        with self.assertRaises(ValueError):
            pool.run([(process, ())], workers=0)


def spin(seconds):
    # a child process that burns CPU for the given time
    subprocess.run([sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
                    "while time.process_time() < end: pass"], check=True)
    return seconds


class Timed(unittest.TestCase):
    def test_counts_the_children_it_ran(self):
        result, seconds = pool.timed(spin, 0.3)
        self.assertEqual(result, 0.3)
        self.assertGreater(seconds, 0.25)
        self.assertLess(seconds, 0.6)

    def test_in_a_worker(self):
        (result, seconds), = pool.run([(pool.timed, (spin, 0.3))], workers=2)
        self.assertGreater(seconds, 0.25)
        self.assertLess(seconds, 0.6)


class Folder(unittest.TestCase):
    def test_own_folder_with_the_models(self):
        with tempfile.TemporaryDirectory() as root:
            corner = Corner(root)
            moved = pool.folder(corner, "band05")
            self.assertEqual(moved.folder, os.path.join(root, "band05"))
            self.assertEqual(corner.folder, root)
            self.assertTrue(os.path.exists(os.path.join(moved.folder, ".spiceinit")))

    def test_bad_names_fail(self):
        with tempfile.TemporaryDirectory() as root:
            for name in ("", ".", "..", "a/b"):
                with self.assertRaises(ValueError):
                    pool.folder(Corner(root), name)


if __name__ == "__main__":
    unittest.main()
