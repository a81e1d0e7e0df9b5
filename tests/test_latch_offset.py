import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))

import latch_offset  # noqa: E402


def case(name):
    return os.path.join(HERE, 'cases', name)


def offset(name):
    with open(case(name)) as log:
        return latch_offset.offset_mv(latch_offset.read_trials(log.read()))


def run(name):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = latch_offset.main(['latch_offset.py', case(name)])
    return status, out.getvalue()


class KnownAnswers(unittest.TestCase):
    # the bisection ends within 0.27 mV of drop, 0.01 mV of residue
    def test_positive_offset(self):
        self.assertAlmostEqual(offset('latch_offset_positive.log'), 3.5 / 27.5, delta=0.01)

    def test_negative_offset(self):
        self.assertAlmostEqual(offset('latch_offset_negative.log'), -50.0 / 27.5, delta=0.01)

    def test_printed_figure(self):
        status, text = run('latch_offset_negative.log')
        self.assertEqual(status, 0)
        name, value = text.strip().split(' = ')
        self.assertEqual(name, 'offset_mv')
        self.assertAlmostEqual(float(value), -50.0 / 27.5, delta=0.01)


class BadInput(unittest.TestCase):
    def test_offset_beyond_range_fails(self):
        self.assertEqual(run('latch_offset_outside.log')[0], 1)

    def test_skipped_step_fails(self):
        self.assertEqual(run('latch_offset_skipped.log')[0], 1)

    def test_step_off_the_middle_fails(self):
        self.assertEqual(run('latch_offset_bent.log')[0], 1)

    def test_undecided_latch_fails(self):
        self.assertEqual(run('latch_offset_undecided.log')[0], 1)

    def test_garbled_step_fails(self):
        self.assertEqual(run('latch_offset_garbled.log')[0], 1)

    def test_absent_log_fails(self):
        self.assertEqual(run('no_such_run.log')[0], 1)


if __name__ == '__main__':
    unittest.main()
