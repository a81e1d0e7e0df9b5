import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logcal  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
EXPECTED = 150 - 90 * math.log(0.38775 / 0.1375) / math.log(8)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Interpolation(unittest.TestCase):
    def test_end_points(self):
        self.assertAlmostEqual(logcal.interpolated(150, 60, 1.1 / 8, 1.1), 150)
        self.assertAlmostEqual(logcal.interpolated(150, 60, 1.1, 1.1), 60)

    def test_geometric_middle(self):
        middle = 1.1 / 8 * math.sqrt(8)
        self.assertAlmostEqual(logcal.interpolated(150, 60, middle, 1.1), 105)

    def test_swapped_counts_fail(self):
        with self.assertRaises(logcal.LogcalError):
            logcal.interpolated(60, 150, 0.4, 1.1)


class Figures(unittest.TestCase):
    def test_ideal(self):
        result = logcal.figures(case("logcal_ideal.log"))
        self.assertAlmostEqual(result["c5_count"], 150)
        self.assertAlmostEqual(result["c40_count"], 60)
        self.assertEqual(result["samples"], 3)
        self.assertAlmostEqual(result["count_err"], 104 - EXPECTED, places=6)
        self.assertAlmostEqual(result["count_err_fine"], 0.3, places=3)
        self.assertAlmostEqual(result["counts_per_efold"], 90 / math.log(8))
        self.assertAlmostEqual(result["bg_count_diff"], -2)
        self.assertAlmostEqual(result["bg_count_diff_fine"], -0.7, places=3)

    def test_worst_sample_in_either_order(self):
        late = logcal.figures(case("logcal_late_sample.log"))
        self.assertAlmostEqual(late["count_err"], 107 - EXPECTED, places=6)
        self.assertAlmostEqual(late["count_err_fine"], 1.4, places=3)
        early = logcal.figures(case("logcal_early_sample.log"))
        self.assertAlmostEqual(early["count_err"], 103 - EXPECTED, places=6)
        self.assertAlmostEqual(early["count_err_fine"], -1.7, places=3)

    def test_worst_background_in_either_order(self):
        low5 = logcal.figures(case("logcal_background_low5.log"))
        low40 = logcal.figures(case("logcal_background_low40.log"))
        self.assertAlmostEqual(low5["bg_count_diff"], -3)
        self.assertAlmostEqual(low40["bg_count_diff"], -3)
        self.assertAlmostEqual(low5["bg_count_diff_fine"], -1.2, places=3)
        self.assertAlmostEqual(low40["bg_count_diff_fine"], -1.3, places=3)
        self.assertEqual(logcal.worst([1, -3]), -3)
        self.assertEqual(logcal.worst([-3, 1]), -3)

    def test_garbled(self):
        with self.assertRaises(logcal.LogcalError):
            logcal.figures(case("logcal_garbled.log"))

    def test_a_run_without_operating_point_fails(self):
        with self.assertRaises(logcal.LogcalError):
            logcal.figures(case("logcal_transient_op.log"))

    def test_missing_drop(self):
        with self.assertRaises(logcal.LogcalError):
            logcal.figures(case("logcal_missing_drop.log"))

    def test_short_calibration(self):
        with self.assertRaises(logcal.LogcalError):
            logcal.figures(case("logcal_short_calibration.log"))

    def test_missing_resolve_time(self):
        text = "\n".join(line for line in case("logcal_ideal.log").splitlines()
                         if not line.startswith("conversion 5 "))
        with self.assertRaises(logcal.LogcalError):
            logcal.figures(text)

    def test_garbled_background_resolve_time(self):
        text = case("logcal_ideal.log").replace("conversion 10 resolve_ns 4700", "conversion 10 resolve_ns 47o0")
        with self.assertRaises(logcal.LogcalError):
            logcal.figures(text)

    def test_empty(self):
        with self.assertRaises(logcal.LogcalError):
            logcal.figures("")


if __name__ == "__main__":
    unittest.main()
