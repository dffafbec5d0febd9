import multiprocessing
import os
import tempfile
import unittest

from benches import cores


def hold_and_exit(folder, taken):
    slot = cores.Slot(1, folder, wait=0.01)
    slot.take()
    taken.set()
    os._exit(0)


class Slots(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_never_more_holders_than_slots(self):
        held = [cores.Slot(3, self.folder) for _ in range(3)]
        self.assertEqual(sorted(slot.take() for slot in held), [0, 1, 2])
        waiting = cores.Slot(3, self.folder)
        self.assertIsNone(waiting.take())
        held[1].release()
        self.assertIsNotNone(waiting.take())
        self.assertIsNone(cores.Slot(3, self.folder).take())

    def test_a_holder_that_exits_frees_its_slot(self):
        taken = multiprocessing.get_context("fork").Event()
        process = multiprocessing.get_context("fork").Process(target=hold_and_exit, args=(self.folder, taken))
        process.start()
        process.join()
        self.assertTrue(taken.is_set())
        self.assertEqual(cores.Slot(1, self.folder).take(), 0)

    def test_context_holds_the_slot_inside_only(self):
        with cores.Slot(1, self.folder, wait=0.01) as slot:
            self.assertEqual(slot.index, 0)
            self.assertIsNone(cores.Slot(1, self.folder).take())
        self.assertEqual(cores.Slot(1, self.folder).take(), 0)

    def test_no_slots_fails(self):
        with self.assertRaises(ValueError):
            cores.Slot(0, self.folder)

    def test_slots_follow_the_cores_given(self):
        self.assertEqual(cores.Slot(folder=self.folder).slots, len(os.sched_getaffinity(0)))


if __name__ == "__main__":
    unittest.main()
