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


if __name__ == "__main__":
    unittest.main()
