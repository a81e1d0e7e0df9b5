import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import cpu_time  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "cpu_time")


class CpuTime(unittest.TestCase):
    def test_sum_and_longest(self):
        times = cpu_time.collect(CASE)
        self.assertEqual(sorted(times["amp"]), [4.5, 10.5])
        self.assertNotIn("idac", times)
        text = cpu_time.table(times, "a test")
        row = [line for line in text.splitlines() if line.startswith("amp")][0].split()
        self.assertEqual(row[1:], ["2", "15", "10"])

    def test_a_command_bench_sums_its_decks(self):
        self.assertEqual(cpu_time.collect(CASE)["model"], [57.5])

    def test_nothing_to_report_fails(self):
        with self.assertRaises(SystemExit):
            cpu_time.table({}, "empty")


if __name__ == "__main__":
    unittest.main()
