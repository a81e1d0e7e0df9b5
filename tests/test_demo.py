import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import demo  # noqa: E402


class Parse(unittest.TestCase):
    def test_suffixes(self):
        self.assertEqual(demo.parse("320k"), 320e3)
        self.assertEqual(demo.parse("1.8M"), 1.8e6)
        self.assertEqual(demo.parse("56000"), 56e3)
        self.assertEqual(demo.parse("10meg"), 10e6)

    def test_range(self):
        self.assertEqual(demo.parse("10k"), 10e3)
        for text in ("9.9k", "10.1M", "0"):
            with self.assertRaises(demo.DemoError):
                demo.parse(text)

    def test_not_a_number(self):
        for text in ("", "abc", "3.2.1k", "320x", "-320k"):
            with self.assertRaises(demo.DemoError):
                demo.parse(text)


class StartCurrent(unittest.TestCase):
    def drop(self, value):
        return value * demo.CURRENTS[demo.start_current(value)]

    def test_both_edges_of_every_window(self):
        for current in demo.CURRENTS:
            for edge in (demo.STEP_UP_V / current * 1.001, demo.STEP_DOWN_V / current * 0.999):
                if demo.LOW <= edge <= demo.HIGH:
                    self.assertGreaterEqual(self.drop(edge), demo.STEP_UP_V, edge)
                    self.assertLessEqual(self.drop(edge), demo.STEP_DOWN_V, edge)

    def test_every_sensor_starts_inside_a_window(self):
        for step in range(301):
            value = demo.LOW * 1000 ** (step / 300)
            drop = self.drop(value)
            clamped = demo.start_current(value) == len(demo.CURRENTS) - 1 and drop > demo.STEP_DOWN_V
            self.assertTrue(demo.STEP_UP_V <= drop <= demo.STEP_DOWN_V or clamped, value)

    def test_known_starts(self):
        self.assertEqual([demo.start_current(v) for v in (10e3, 56e3, 320e3, 1.8e6, 10e6)], [0, 1, 2, 3, 4])
        self.assertEqual(demo.start_current(26e3), 0)
        self.assertEqual(demo.start_current(520e3), 2)


if __name__ == "__main__":
    unittest.main()
