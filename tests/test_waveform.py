import os
import unittest

from measure import waveform

CASES = os.path.join(os.path.dirname(__file__), "cases")


class ReadTable(unittest.TestCase):
    def test_columns_in_order(self):
        table = waveform.read_table(os.path.join(CASES, "wrdata_good.txt"), ["ref", "fb"])
        self.assertEqual(list(table["time"]), [0.0, 1e-12, 2e-12])
        self.assertEqual(list(table["ref"]), [0.0, 0.6, 1.2])
        self.assertEqual(list(table["fb"]), [1.2, 1.1, 1.0])

    def test_repeated_time_keeps_last_row(self):
        table = waveform.read_table(os.path.join(CASES, "wrdata_repeated.txt"), ["ref", "fb"])
        self.assertEqual(list(table["time"]), [0.0, 1e-12, 2e-12])
        self.assertEqual(list(table["ref"]), [0.0, 0.7, 1.2])

    def test_wrong_column_count(self):
        with self.assertRaises(ValueError):
            waveform.read_table(os.path.join(CASES, "wrdata_good.txt"), ["ref"])
        with self.assertRaises(ValueError):
            waveform.read_table(os.path.join(CASES, "wrdata_ragged.txt"), ["ref", "fb"])

    def test_garbled(self):
        for name in ("wrdata_text.txt", "wrdata_backwards.txt"):
            with self.assertRaises(ValueError):
                waveform.read_table(os.path.join(CASES, name), ["ref", "fb"])

    def test_missing_file(self):
        with self.assertRaises(OSError):
            waveform.read_table(os.path.join(CASES, "absent.txt"), ["ref", "fb"])


if __name__ == "__main__":
    unittest.main()
