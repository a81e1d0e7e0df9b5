import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import crossings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


class Crossings(unittest.TestCase):
    def test_rows_keep_their_crossing_and_verdict(self):
        found = crossings.collect(os.path.join(CASES, "crossings"))
        self.assertEqual([(bench, crossing) for bench, crossing, _ in found],
                         [("amp", "ff_hot_low"), ("amp", "ff_hot_low"), ("amp", "ss_rc_low")])
        self.assertEqual(found[1][2]["Worst"], "-0.012")
        self.assertEqual(found[1][2]["Status"], "not met on the schematic")
        text = crossings.rst(found, "a test run")
        line = [row for row in text.splitlines() if "-0.012" in row][0]
        self.assertIn("ff_hot_low", line)
        self.assertTrue(line.rstrip().endswith("not met on the schematic"))
        self.assertIn("a test run", text)

    def test_garbled_table_fails(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.collect(os.path.join(CASES, "crossings_garbled"))

    def test_table_without_rows_fails(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.collect(os.path.join(CASES, "crossings_empty"))

    def test_nothing_run_fails(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.collect(os.path.join(CASES, "no_such_folder"))


if __name__ == "__main__":
    unittest.main()
