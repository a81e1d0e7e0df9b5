import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))

import decision  # noqa: E402


def case(name):
    return os.path.join(HERE, 'cases', name)


def landings(name):
    with open(case(name)) as log:
        return decision.landings(decision.read_figures(log.read()))


def run(name):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = decision.main(['decision.py', case(name)])
    return status, out.getvalue()


class KnownAnswers(unittest.TestCase):
    def test_ideal_log_law_lands_on_every_threshold(self):
        result = landings('decision_ideal.log')
        self.assertAlmostEqual(result['counts_per_efold'], 48.0, places=4)
        for name in ('up', 'gain1', 'gain2', 'down'):
            self.assertAlmostEqual(result['landing_' + name], 0.0, places=4)
            self.assertAlmostEqual(result['landing_startup_' + name], 0.0, places=4)

    def test_a_late_five_after_forty_moves_the_startup_thresholds(self):
        # three of the four start-up 5 mV conversions read 0.8 count late, so their
        # mean is 0.6 late and the step-up threshold 0.6 (1 - 216/1024) = 0.473 late
        result = landings('decision_memory.log')
        self.assertAlmostEqual(result['landing_up'], 0.0, places=4)
        self.assertAlmostEqual(result['landing_startup_up'], -0.6 * (1 - 216 / 1024), places=4)
        self.assertAlmostEqual(result['landing_startup_down'], -0.6 * (1 - 994 / 1024), places=4)
        self.assertAlmostEqual(result['landing_counts'], -0.6 * (1 - 216 / 1024), places=4)

    # a later resolution reads as a smaller residue, a positive landing
    def test_late_residue_lands_positive(self):
        result = landings('decision_late_up.log')
        self.assertAlmostEqual(result['landing_up'], 2.0, places=4)
        self.assertAlmostEqual(result['landing_gain2'], 0.5, places=4)

    def test_early_residue_lands_negative(self):
        self.assertAlmostEqual(landings('decision_early_down.log')['landing_down'], -1.0, places=4)

    def test_worst_is_picked_in_both_orders(self):
        self.assertAlmostEqual(landings('decision_late_up.log')['landing_counts'], 2.0, places=4)
        self.assertAlmostEqual(landings('decision_early_down.log')['landing_counts'], -1.0, places=4)

    def test_printed_figures(self):
        status, text = run('decision_late_up.log')
        self.assertEqual(status, 0)
        printed = dict(line.split(' = ') for line in text.splitlines())
        names = {'landing_%s' % name for name in ('up', 'gain1', 'gain2', 'down')}
        names |= {'landing_startup_%s' % name for name in ('up', 'gain1', 'gain2', 'down')}
        self.assertEqual(set(printed), names | {'counts_per_efold', 'landing_counts'})
        self.assertAlmostEqual(float(printed['landing_counts']), 2.0, places=4)


class BadInput(unittest.TestCase):
    def test_swapped_calibration_fails(self):
        self.assertEqual(run('decision_swapped.log')[0], 1)

    def test_missing_time_fails(self):
        self.assertEqual(run('decision_missing.log')[0], 1)

    def test_garbled_time_fails(self):
        self.assertEqual(run('decision_garbled.log')[0], 1)

    def test_absent_log_fails(self):
        self.assertEqual(run('no_such_run.log')[0], 1)

    def test_repeated_time_fails(self):
        with open(case('decision_ideal.log')) as log:
            text = log.read()
        with self.assertRaises(decision.BenchError):
            decision.read_figures(text + 't_up_ns = 100\n')


if __name__ == '__main__':
    unittest.main()
