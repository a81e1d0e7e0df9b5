import io
import math
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..'))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))

import model_agree  # noqa: E402
from model import law  # noqa: E402

sys.path.insert(0, os.path.join(HERE, 'cases'))
from model_agree_cases import COUNT5, SLOPE  # noqa: E402


def latch(scale=1.0, shift=0.0):
    """The decision deck's resolve times for the cases' ideal law; scale multiplies
    the drops that the threshold conversions really see, shift moves their counts."""
    def count(drop):
        return COUNT5 - SLOPE * math.log(drop / (law.VCAL / law.UNITS))
    times = {f't_{name}_ns': (count(scale * law.threshold_drop(name)) + shift) * 31.25 for name in law.FRACTIONS}
    times['t_cal5_ns'] = count(law.VCAL / law.UNITS) * 31.25
    times['t_cal40_ns'] = count(law.VCAL) * 31.25
    times['t_cal5_after40_ns'] = times['t_cal5_ns']
    times['supply_v'] = 1.8
    return times


def figures(name, figures_of_latch=None):
    with open(os.path.join(HERE, 'cases', name)) as handle:
        return model_agree.figures(figures_of_latch or latch(), handle.read())


class KnownAnswers(unittest.TestCase):
    def test_ideal_law_agrees(self):
        result = figures('model_agree_ideal.log')
        self.assertEqual(result['count_diff'], 0)
        self.assertAlmostEqual(result['law_err_counts'], 0.0, places=3)
        self.assertAlmostEqual(result['deck_offset_counts'], 0.0, places=3)
        self.assertAlmostEqual(result['counts_per_efold'], 45.0, places=3)
        self.assertEqual(result['c5_code'], 164)
        self.assertEqual(result['code_14mv1'], result['model_14mv1'])

    def test_a_code_off_either_way_counts_its_size(self):
        result = figures('model_agree_high.log')
        self.assertEqual(result['count_diff'], 2)
        self.assertEqual(result['code_14mv1'] - result['model_14mv1'], 2)
        low = figures('model_agree_low.log')
        self.assertEqual(low['code_14mv1'] - low['model_14mv1'], -2)
        self.assertGreaterEqual(low['count_diff'], 1)

    def test_worst_in_both_orders(self):
        self.assertEqual(figures('model_agree_worst_last.log')['count_diff'], 3)
        self.assertEqual(figures('model_agree_worst_first.log')['count_diff'], 3)

    def test_a_five_percent_drop_scale_in_the_latch_deck_fails(self):
        # the law then reads every threshold drop 5% large, 45 ln 1.05 = 2.2 counts early
        result = figures('model_agree_ideal.log', latch(scale=1.05))
        self.assertAlmostEqual(result['law_err_counts'], 45 * math.log(1.05), delta=0.05)
        self.assertGreaterEqual(result['count_diff'], 2)

    def test_a_law_off_by_a_count_and_a_half_shows_in_the_law_error(self):
        result = figures('model_agree_ideal.log', latch(shift=1.5))
        self.assertAlmostEqual(result['law_err_counts'], -1.5, delta=0.01)
        self.assertGreaterEqual(result['count_diff'], 1)

    def test_a_constant_deck_offset_is_not_an_error(self):
        shifted = latch()
        for name in shifted:
            if name.startswith('t_'):
                shifted[name] += 0.7 * 31.25
        result = figures('model_agree_ideal.log', shifted)
        self.assertAlmostEqual(result['deck_offset_counts'], -0.7, places=3)
        self.assertAlmostEqual(result['law_err_counts'], 0.0, places=3)
        self.assertEqual(result['count_diff'], 0)

    def test_phase_from_the_model_counts(self):
        pairs = [(10, 9.7), (10, 9.5), (4, 3.9)]
        # each allows [code - count, code - count + 1), together [0.5, 1.1)
        low, high = model_agree.phase(pairs)
        self.assertAlmostEqual(low, 0.5, places=9)
        self.assertAlmostEqual(high, 1.1, places=9)

    def test_codes_over_the_phase_interval(self):
        self.assertEqual(model_agree.codes(99.53, (0.275, 0.7)), (99, 100))
        self.assertEqual(model_agree.codes(142.14, (0.275, 0.7)), (142, 142))

    def test_miss_outside_the_predicted_codes(self):
        self.assertEqual(model_agree.miss(101, (99, 100)), 1)
        self.assertEqual(model_agree.miss(97, (99, 100)), 2)
        self.assertEqual(model_agree.miss(100, (99, 100)), 0)


class BadInput(unittest.TestCase):
    def test_garbled_time_fails(self):
        with self.assertRaises(model_agree.LogcalError):
            figures('model_agree_garbled.log')

    def test_missing_time_fails(self):
        with self.assertRaises(model_agree.LogcalError):
            figures('model_agree_missing.log')

    def test_saturated_calibration_gives_its_code_alone(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(figures('model_agree_saturated.log'), {'c5_code': 511})

    def test_empty_log_fails(self):
        with self.assertRaises(model_agree.LogcalError):
            model_agree.figures(latch(), '')

    def test_a_rising_latch_law_fails(self):
        rising = latch()
        rising['t_up_ns'], rising['t_down_ns'] = rising['t_down_ns'], rising['t_up_ns']
        with self.assertRaises(model_agree.error_model.ModelError):
            figures('model_agree_ideal.log', rising)

    def test_missing_environment_fails(self):
        saved = os.environ.pop('SIGNOFF_HEADER', None)
        try:
            with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
                self.assertEqual(model_agree.main(), 1)
        finally:
            if saved is not None:
                os.environ['SIGNOFF_HEADER'] = saved


if __name__ == '__main__':
    unittest.main()
