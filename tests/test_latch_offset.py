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


def figures(name):
    with open(case(name)) as log:
        return latch_offset.figures(*latch_offset.read_log(log.read()))


def run(name):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = latch_offset.main(['latch_offset.py', case(name)])
    return status, out.getvalue()


class KnownAnswers(unittest.TestCase):
    # times follow the law exactly and are printed to 0.01 ns; the steps are whole microvolts
    def test_positive_offset(self):
        result = figures('latch_offset_positive.log')
        self.assertAlmostEqual(result['attenuation'], 28.0, delta=0.01)
        self.assertAlmostEqual(result['offset_mv'], 3.5 / 28.0, delta=1e-4)
        self.assertAlmostEqual(result['tau_us'], 1.4, delta=1e-4)

    def test_negative_offset_from_the_second_pair(self):
        result = figures('latch_offset_negative.log')
        self.assertAlmostEqual(result['attenuation'], 27.0, delta=0.01)
        self.assertAlmostEqual(result['offset_mv'], -50.0 / 27.0, delta=1e-4)
        self.assertAlmostEqual(result['tau_us'], 1.3, delta=1e-4)

    def test_pair_centred_on_an_undecided_drop(self):
        self.assertAlmostEqual(figures('latch_offset_recentred.log')['offset_mv'], 6.875 / 27.5, delta=1e-4)

    def test_printed_figures(self):
        status, text = run('latch_offset_negative.log')
        self.assertEqual(status, 0)
        printed = dict(line.split(' = ') for line in text.strip().splitlines())
        self.assertEqual(set(printed), {'offset_mv', 'attenuation', 'tau_us'})
        self.assertAlmostEqual(float(printed['offset_mv']), -50.0 / 27.0, delta=1e-4)


class BadInput(unittest.TestCase):
    def test_offset_beyond_range_fails(self):
        self.assertEqual(run('latch_offset_outside.log')[0], 1)
        self.assertEqual(run('latch_offset_beyond.log')[0], 1)

    def test_skipped_attempt_fails(self):
        self.assertEqual(run('latch_offset_skipped.log')[0], 1)

    def test_undecided_latch_fails(self):
        self.assertEqual(run('latch_offset_undecided.log')[0], 1)

    def test_garbled_time_fails(self):
        self.assertEqual(run('latch_offset_garbled.log')[0], 1)

    def test_missing_time_fails(self):
        self.assertEqual(run('latch_offset_missing.log')[0], 1)
        self.assertEqual(run('latch_offset_no_pair.log')[0], 1)

    def test_pair_resolving_against_its_drops_fails(self):
        self.assertEqual(run('latch_offset_against.log')[0], 1)

    def test_times_out_of_order_fail(self):
        self.assertEqual(run('latch_offset_disordered.log')[0], 1)

    def test_outl_rising_with_the_drop_fails(self):
        self.assertEqual(run('latch_offset_rising.log')[0], 1)

    def test_missing_attenuation_step_fails(self):
        self.assertEqual(run('latch_offset_no_attenuation.log')[0], 1)

    def test_absent_log_fails(self):
        self.assertEqual(run('no_such_run.log')[0], 1)


if __name__ == '__main__':
    unittest.main()
