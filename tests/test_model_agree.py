import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))

import model_agree  # noqa: E402


def figures(name):
    with open(os.path.join(HERE, 'cases', name)) as handle:
        return model_agree.figures(handle.read())


class KnownAnswers(unittest.TestCase):
    def test_ideal_law_agrees(self):
        result = figures('model_agree_ideal.log')
        self.assertEqual(result['count_diff'], 0)
        self.assertAlmostEqual(result['law_err_counts'], 0.0, places=3)
        self.assertAlmostEqual(result['counts_per_efold'], 45.0, places=3)
        self.assertEqual(result['c5_code'], 164)
        self.assertEqual(result['code_14mv1'], result['model_14mv1'])

    # a transistor code above the model's reads negative
    def test_late_code_reads_negative(self):
        result = figures('model_agree_high.log')
        self.assertEqual(result['count_diff'], -2)
        self.assertEqual(result['code_14mv1'] - result['model_14mv1'], 2)

    def test_worst_in_both_orders(self):
        self.assertEqual(figures('model_agree_worst_last.log')['count_diff'], -3)
        self.assertEqual(figures('model_agree_worst_first.log')['count_diff'], -3)

    def test_phase_from_the_fitted_conversions(self):
        fitted = [(2, 10, 9.7, 0.1), (2, 10, 9.5, 0.1), (3, 4, 3.9, 1.0)]
        # each allows [code - time, code - time + 1), together [0.5, 1.1)
        low, high = model_agree.phase(fitted)
        self.assertAlmostEqual(low, 0.5, places=9)
        self.assertAlmostEqual(high, 1.1, places=9)

    def test_codes_over_the_phase_interval(self):
        self.assertEqual(model_agree.codes(99.53, (0.275, 0.7)), (99, 100))
        self.assertEqual(model_agree.codes(142.14, (0.275, 0.7)), (142, 142))

    def test_miss_outside_the_predicted_codes(self):
        self.assertEqual(model_agree.miss(101, (99, 100)), -1)
        self.assertEqual(model_agree.miss(97, (99, 100)), 2)
        self.assertEqual(model_agree.miss(100, (99, 100)), 0)


class BadInput(unittest.TestCase):
    def run_main(self, name):
        saved = os.environ.get('SIGNOFF_DIR')
        folder = os.path.join(HERE, 'cases', 'model_agree_run')
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(HERE, 'cases', name)) as source:
            text = source.read()
        with open(os.path.join(folder, 'run.log'), 'w') as handle:
            handle.write(text)
        os.environ['SIGNOFF_DIR'] = folder
        try:
            with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
                return model_agree.main()
        finally:
            os.remove(os.path.join(folder, 'run.log'))
            os.rmdir(folder)
            if saved is None:
                del os.environ['SIGNOFF_DIR']
            else:
                os.environ['SIGNOFF_DIR'] = saved

    def test_ideal_run_passes(self):
        self.assertEqual(self.run_main('model_agree_ideal.log'), 0)

    def test_garbled_time_fails(self):
        self.assertEqual(self.run_main('model_agree_garbled.log'), 1)

    def test_missing_time_fails(self):
        self.assertEqual(self.run_main('model_agree_missing.log'), 1)

    def test_saturated_calibration_gives_its_code_alone(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(figures('model_agree_saturated.log'), {'c5_code': 511})

    def test_empty_log_fails(self):
        with self.assertRaises(model_agree.LogcalError):
            model_agree.figures('')


if __name__ == '__main__':
    unittest.main()
