import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import powerup  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN_LOG = os.path.join("slow", "spec", "powerup", "slow_rsensor_242340.0", "run.log")


class Powerup(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        shutil.copytree(os.path.join(CASES, "powerup"), self.folder, dirs_exist_ok=True)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def rewrite(self, old, new):
        path = os.path.join(self.folder, RUN_LOG)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def test_runs_keep_their_corner_sensor_and_figures(self):
        found = powerup.collect(self.folder)
        self.assertEqual([corner for corner, _, _ in found], ["tt", "slow", "fast"])
        slow = found[1][2]
        self.assertEqual([ohms for ohms, _ in slow], [1e4, 242340.0])
        self.assertEqual(slow[0][1]["vb_settle_us"], 568.82)
        self.assertEqual(slow[1][1]["vb_settle_us"], 281.4)
        self.assertEqual(slow[1][1]["code"], 6)
        text = powerup.rst(found, "a test run")
        self.assertIn("a test run", text)
        self.assertIn("for 1000 us after the ramp", text)
        self.assertIn("slow    242.34 kOhm  6     281", text)
        self.assertIn("slow    10 kOhm      0     569", text)
        line = [row for row in text.splitlines() if "0.34899" in row][0]
        self.assertTrue(line.startswith("slow"))
        self.assertTrue(line.rstrip().endswith("met on the schematic"))

    def test_sensors_in_order_of_resistance(self):
        fast = powerup.collect(self.folder)[2][2]
        self.assertEqual([ohms for ohms, _ in fast], [242340.0, 1e7])
        self.assertEqual([figures["code"] for _, figures in fast], [6, 12])
        self.assertIn("fast    10 MOhm      12    538", powerup.rst(powerup.collect(self.folder), "run"))

    def test_garbled_figure_fails(self):
        self.rewrite("vb_settle_us = 2.8140000000e+02", "vb_settle_us = nan")
        with self.assertRaises(powerup.PowerupError):
            powerup.collect(self.folder)

    def test_unreadable_figure_fails(self):
        self.rewrite("vb_settle_us = 2.8140000000e+02", "vb_settle_us = 2.81.4")
        with self.assertRaises(powerup.PowerupError):
            powerup.collect(self.folder)

    def test_missing_figure_fails(self):
        self.rewrite("code = 6.0000000000e+00\n", "")
        with self.assertRaises(powerup.PowerupError):
            powerup.collect(self.folder)

    def test_runs_with_another_wait_fail(self):
        self.rewrite("wait_us = 1.0000000000e+03", "wait_us = 2.0000000000e+01")
        with self.assertRaises(powerup.PowerupError):
            powerup.collect(self.folder)

    def test_missing_corner_fails(self):
        shutil.rmtree(os.path.join(self.folder, "fast"))
        with self.assertRaises(OSError):
            powerup.collect(self.folder)
        self.assertEqual(powerup.main([self.folder, "run"]), 1)

    def test_corner_without_runs_fails(self):
        shutil.rmtree(os.path.join(self.folder, "tt", "spec", "powerup"))
        with self.assertRaises(powerup.PowerupError):
            powerup.collect(self.folder)

    def test_garbled_table_fails(self):
        with open(os.path.join(self.folder, "tt", "spec", "table.md"), "a") as handle:
            handle.write("| a row | cut short |\n")
        with self.assertRaises(powerup.PowerupError):
            powerup.collect(self.folder)


if __name__ == "__main__":
    unittest.main()
