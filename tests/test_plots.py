import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'doc'))

import plots  # noqa: E402

BUILD = os.path.join(HERE, 'cases', 'plots')


class Readers(unittest.TestCase):
    def test_model_readings_in_order(self):
        (corner, values), = plots.model_runs(BUILD)
        self.assertEqual(corner, 'tt')
        rows = plots.readings(values)
        self.assertEqual([row[0] for row in rows], [1e4, 1e7])
        self.assertEqual([row[1] for row in rows], [0, 14])
        self.assertAlmostEqual(rows[1][3], 0.2)

    def test_ranging_sensor_from_its_error(self):
        (corner, sensor, vout, error), = plots.ranging_runs(BUILD)
        self.assertEqual(corner, 'tt')
        self.assertAlmostEqual(sensor, 1e4, places=3)
        self.assertAlmostEqual(vout, 0.5151)
        self.assertAlmostEqual(error, 0.6)

    def test_agreement_fits_the_slope(self):
        residues, codes, (fitted, offset) = plots.agreement(BUILD)['tt']
        self.assertAlmostEqual(fitted.slope, 45.0, places=3)
        self.assertAlmostEqual(float(fitted.count(1.1 / 8)) + offset, 164.3 + 0.5, delta=0.5)
        self.assertEqual(len(residues), len(codes))
        self.assertAlmostEqual(min(residues), 5.0, places=6)

    def test_power_sweep_and_its_run(self):
        rows, commit = plots.power_sweep(os.path.join(BUILD, 'power_sweep.csv'))
        self.assertEqual(rows, [(20000.0, 7.5), (5120000.0, 8.2)])
        self.assertEqual(commit, 'abc123')

    def test_power_sweep_without_its_generator_line_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.power_sweep(os.path.join(BUILD, 'power_sweep_headless.csv'))

    def test_missing_runs_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.model_runs(os.path.join(HERE, 'cases', 'no_such_build'))
        with self.assertRaises(plots.PlotError):
            plots.agreement(os.path.join(HERE, 'cases', 'no_such_build'))

    def test_missing_log_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.printed(os.path.join(BUILD, 'no_such.log'))


if __name__ == '__main__':
    unittest.main()
