import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ranging  # noqa: E402
from logcal import LogcalError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Landing(unittest.TestCase):
    # the latch's drop lies half-way between 5 and 40 mV in log, so the line through
    # the means of 150 and 60 counts gives 105; the amplifier's drop would give 94
    def test_count_above_the_line(self):
        result = ranging.figures(case("ranging_high.log"))
        self.assertEqual(result["sample_count"], 106)
        self.assertAlmostEqual(result["interp_count"], 105, places=4)
        self.assertAlmostEqual(result["count_err"], 1, places=4)

    def test_count_below_the_line(self):
        self.assertAlmostEqual(ranging.figures(case("ranging_low.log"))["count_err"], -2, places=4)

    def test_garbled_count(self):
        with self.assertRaises(LogcalError):
            ranging.figures(case("ranging_garbled.log"))

    def test_missing_drop(self):
        with self.assertRaises(LogcalError):
            ranging.figures(case("ranging_missing_drop.log"))

    def test_missing_sample(self):
        with self.assertRaises(LogcalError):
            ranging.figures(case("ranging_missing_sample.log"))

    def test_empty(self):
        with self.assertRaises(LogcalError):
            ranging.figures("")


if __name__ == "__main__":
    unittest.main()
