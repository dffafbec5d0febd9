import re
import unittest

from benches import steps


class Transient(unittest.TestCase):
    def stop_of(self, stop):
        text = steps.transient("2.5p", stop, ["v(vctrl)"])
        return int(re.search(r"^tran 2\.5p (\d+)p$", text, re.MULTILINE).group(1)) * 1e-12

    def test_stop_never_short(self):
        for stop in (4.6123456789e-08, 4.61234567891234e-08, 2.52e-7, 20e-9, 1.0000000001e-9):
            self.assertGreaterEqual(self.stop_of(stop), stop)
            self.assertLess(self.stop_of(stop) - stop, 1.001e-12)


if __name__ == "__main__":
    unittest.main()
