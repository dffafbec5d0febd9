"""Core slots shared by every ngspice run of the project, so that the benches and corners that signoff
starts side by side never run more decks at once than the machine has cores."""

import fcntl
import multiprocessing
import os
import random
import time

FOLDER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "cores")
# a bench's own process waits on a chain of decks, its pool workers on independent ones, so the
# former asks more often and takes most freed slots first
CHAIN_WAIT_S = 0.05
POOL_WAIT_S = 0.25


def count():
    return len(os.sched_getaffinity(0))


class Slot:
    """One of count slots, held as an exclusive lock on its file while a deck runs.

    The kernel drops the lock when its holder exits, so a killed run never keeps a slot.
    """

    def __init__(self, slots=None, folder=FOLDER, wait=None):
        self.slots = count() if slots is None else slots
        if self.slots < 1:
            raise ValueError("a deck needs one core slot or more")
        self.folder = folder
        self.wait = wait
        self.handle = None
        self.index = None

    def take(self):
        """Takes a free slot and returns its index, or None while all are held."""
        os.makedirs(self.folder, exist_ok=True)
        for index in random.sample(range(self.slots), self.slots):
            handle = open(os.path.join(self.folder, f"slot{index}"), "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            self.handle, self.index = handle, index
            return index
        return None

    def release(self):
        if self.handle:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
        self.handle = self.index = None

    def __enter__(self):
        wait = self.wait
        if wait is None:
            wait = CHAIN_WAIT_S if multiprocessing.parent_process() is None else POOL_WAIT_S
        while self.take() is None:
            time.sleep(wait)
        return self

    def __exit__(self, *failure):
        self.release()
        return False
