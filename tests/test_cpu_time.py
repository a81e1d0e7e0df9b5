import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import cpu_time  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "cpu_time")

# seconds after 1000 at which each file of the case was last written
WRITTEN = {
    "spec/amp/tt/run.log": 5,
    "spec/amp/slow/run.log": 40,
    "spec/idac/tt/run.log": 30,
    "spec/model/tt_vdd_1.62_sample_1/model_decision.log": 12,
    "spec/model/tt_vdd_1.62_sample_1/model_idac_ratio.log": 20,
    "spec/model/tt_vdd_1.62_sample_1/command.log": 75,
    "faults/leak_fault/patch.log": 100,
    "faults/leak_fault/run/spec/leakage/tt/run.log": 130,
}


class CpuTime(unittest.TestCase):
    def setUp(self):
        self.folder = os.path.join(tempfile.mkdtemp(), "vinlog")
        shutil.copytree(CASE, self.folder)
        for name, seconds in WRITTEN.items():
            os.utime(os.path.join(self.folder, name), (1000 + seconds, 1000 + seconds))
        os.utime(os.path.join(self.folder, "report.json"), (1200, 1200))

    def tearDown(self):
        shutil.rmtree(os.path.dirname(self.folder))

    def test_ngspice_time_summed_over_runs(self):
        rows, _ = cpu_time.collect([self.folder])
        count, total, longest, first, last = rows[("vinlog", "amp")]
        self.assertEqual((count, total, longest), (2, 15.0, 10.5))
        self.assertEqual((first, last), (0, 35))

    def test_a_command_bench_sums_its_decks(self):
        rows, _ = cpu_time.collect([self.folder])
        self.assertEqual(rows[("vinlog", "model")][1], 57.5)

    def test_a_run_without_ngspice_counts_its_wall_time(self):
        # one file only, so it starts and ends at once
        rows, _ = cpu_time.collect([self.folder])
        self.assertEqual(rows[("vinlog", "idac")][1], 0.0)
        self.assertEqual(rows[("vinlog", "idac")][3], 25)

    def test_a_fault_counts_its_whole_copy(self):
        rows, _ = cpu_time.collect([self.folder])
        self.assertEqual(rows[("vinlog", "fault leak_fault")][1:], [6.0, 6.0, 95, 125])

    def test_layout_checks_from_the_report(self):
        _, checks = cpu_time.collect([self.folder])
        self.assertEqual(checks, [("vinlog", "drc", 21.5), ("vinlog", "lvs", 3.4)])

    def test_table_in_order_of_start_with_the_total(self):
        text = cpu_time.table(*cpu_time.collect([self.folder]), "a test")
        jobs = [line.split()[1] for line in text.splitlines() if line.startswith("vinlog")]
        self.assertEqual(jobs[:4], ["amp", "model", "idac", "fault"])
        self.assertIn("add up to 103 s", text)
        self.assertIn("ends 125 s after", text)

    def test_a_missing_report_fails(self):
        os.remove(os.path.join(self.folder, "report.json"))
        with self.assertRaises(cpu_time.CpuTimeError):
            cpu_time.collect([self.folder])

    def test_nothing_to_report_fails(self):
        with self.assertRaises(cpu_time.CpuTimeError):
            cpu_time.collect([os.path.join(CASE, "no_such_run")])


if __name__ == "__main__":
    unittest.main()
