import io
import math
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))

import latch_char  # noqa: E402


def case(name):
    return os.path.join(HERE, 'cases', name)


def derived(name):
    with open(case(name)) as log:
        return latch_char.derive(latch_char.read_figures(log.read()))


def run(name):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = latch_char.main(['latch_char.py', case(name)])
    return status, out.getvalue()


class KnownAnswers(unittest.TestCase):
    def test_ideal_log_law(self):
        figures = derived('latch_char_ideal.log')
        self.assertAlmostEqual(figures['tau_us'], 1.5, places=6)
        self.assertAlmostEqual(figures['counts_per_efold'], 48.0, places=4)
        self.assertAlmostEqual(figures['count_err'], 0.0, places=4)

    def test_late_residue_counts_positive(self):
        self.assertAlmostEqual(derived('latch_char_late14.log')['count_err'], 2.0, places=4)

    def test_early_residue_counts_negative(self):
        self.assertAlmostEqual(derived('latch_char_early14.log')['count_err'], -1.0, places=4)

    def test_printed_figures(self):
        status, text = run('latch_char_ideal.log')
        self.assertEqual(status, 0)
        printed = dict(line.split(' = ') for line in text.splitlines())
        self.assertEqual(set(printed), {'tau_us', 'counts_per_efold', 'count_err'})
        self.assertTrue(math.isclose(float(printed['counts_per_efold']), 48.0, rel_tol=1e-5))


class BadInput(unittest.TestCase):
    def test_swapped_calibration_fails(self):
        self.assertEqual(run('latch_char_swapped.log')[0], 1)

    def test_missing_time_fails(self):
        self.assertEqual(run('latch_char_missing.log')[0], 1)

    def test_garbled_time_fails(self):
        self.assertEqual(run('latch_char_garbled.log')[0], 1)

    def test_absent_log_fails(self):
        self.assertEqual(run('no_such_run.log')[0], 1)

    def test_repeated_time_fails(self):
        with open(case('latch_char_ideal.log')) as log:
            text = log.read()
        with self.assertRaises(latch_char.BenchError):
            latch_char.read_figures(text + 't_5mv_ns = 100\n')


if __name__ == '__main__':
    unittest.main()
