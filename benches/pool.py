"""Independent decks of one bench, side by side in worker processes."""

import concurrent.futures
import copy
import multiprocessing
import os
import resource

from benches import spice

# signoff runs the three corners of a bench side by side, each on a core of its own
CORNERS = 3


def cores():
    return len(os.sched_getaffinity(0))


def size(tasks, available=None, sharing=CORNERS):
    """Workers for a number of tasks: the cores over the runs that share them, rounded up, and never
    more than the tasks."""
    available = cores() if available is None else available
    if tasks < 1:
        raise ValueError("no tasks to run")
    return max(1, min(tasks, -(-available // sharing)))


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(function, *arguments):
    """function(*arguments), and the CPU seconds of the processes it ran and waited for."""
    before = children_seconds()
    result = function(*arguments)
    return result, children_seconds() - before


def folder(corner, name):
    """A copy of corner that works in a run folder of its own, so that decks writing fixed file names never meet."""
    if not name or os.sep in name or name in (".", ".."):
        raise ValueError(f"{name!r} is no run folder name")
    moved = copy.copy(corner)
    moved.folder = os.path.join(corner.folder, name)
    os.makedirs(moved.folder, exist_ok=True)
    spice.write_spiceinit(moved.folder)
    return moved


class Workers:
    """Worker processes that take tasks as they are submitted; with one worker each task runs at once, here."""

    def __init__(self, count):
        if count < 1:
            raise ValueError("a pool needs one worker or more")
        self.count = count
        self.executor = None

    def __enter__(self):
        if self.count > 1:
            self.executor = concurrent.futures.ProcessPoolExecutor(
                self.count, mp_context=multiprocessing.get_context("fork"))
        return self

    def __exit__(self, *failure):
        if self.executor:
            self.executor.shutdown(wait=True, cancel_futures=failure[0] is not None)
        return False

    def submit(self, function, *arguments):
        if self.executor:
            return self.executor.submit(function, *arguments)
        done = concurrent.futures.Future()
        try:
            done.set_result(function(*arguments))
        except Exception as failure:
            done.set_exception(failure)
        return done


def run(tasks, workers=None):
    """Results of function(*arguments) for each (function, arguments) in tasks, in the order given.

    A task's error is raised once every task has ended.
    """
    tasks = list(tasks)
    with Workers(size(len(tasks)) if workers is None else workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]
