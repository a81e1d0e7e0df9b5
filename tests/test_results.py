import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, 'doc'))

import results  # noqa: E402

CASES = os.path.join(HERE, 'cases', 'results')


def table():
    rows, benches = results.read_rows(os.path.join(ROOT, 'signoff', 'vinlog.toml'))
    values = results.read_values(os.path.join(CASES, 'values.csv'))
    status = results.read_status(os.path.join(CASES, 'table.md'))
    return {line[0]: line for line in results.characteristics(values, rows, benches, status)}, rows


class Worst(unittest.TestCase):
    def test_largest_against_a_max(self):
        self.assertEqual(results.worst({'max': 300}, [250.0, 271.5]), 271.5)
        self.assertEqual(results.worst({'max': 300}, [271.5, 250.0]), 271.5)

    def test_smallest_against_a_min(self):
        self.assertEqual(results.worst({'min': 60}, [68.2, 71.0]), 68.2)
        self.assertEqual(results.worst({'min': 60}, [71.0, 68.2]), 68.2)

    def test_farthest_from_the_middle_of_a_range(self):
        self.assertEqual(results.worst({'min': -1, 'max': 1}, [0.4, -0.6]), -0.6)
        self.assertEqual(results.worst({'min': -1, 'max': 1}, [-0.6, 0.4]), -0.6)

    def test_a_negative_value_against_a_lone_max_counts_by_size(self):
        self.assertEqual(results.worst({'max': 1}, [0.5, -1.0]), -1.0)


class Tables(unittest.TestCase):
    def test_each_corner_in_its_column(self):
        lines, rows = table()
        settle = lines[rows['sensor_settle']['about']]
        self.assertEqual(settle[2:5], ['250.1', '271.5', '240'])
        self.assertEqual(settle[1], 'at most 300')

    def test_samples_and_supply_fold_into_their_corner(self):
        lines, rows = table()
        self.assertEqual(lines[rows['p_wrong']['about']][2], '3e-18')
        self.assertEqual(lines[rows['p_wrong']['about']][-2], 'model')

    def test_a_statistic_folds_into_its_corner(self):
        lines, rows = table()
        self.assertEqual(lines[rows['latch_offset']['about']][3], '0.0195')

    def test_status_as_signoff_states_it(self):
        lines, rows = table()
        self.assertEqual(lines[rows['power']['about']][-1], 'met on the schematic')

    def test_a_row_without_status_fails(self):
        rows, benches = results.read_rows(os.path.join(ROOT, 'signoff', 'vinlog.toml'))
        values = results.read_values(os.path.join(CASES, 'values.csv'))
        with self.assertRaises(results.ResultsError):
            results.characteristics(values, rows, benches, {})

    def test_absent_corner_is_blank(self):
        lines, rows = table()
        self.assertEqual(lines[rows['power']['about']][3:5], ['', ''])

    def test_readme_block_replaces_only_its_part(self):
        text = f'# vinlog\n\nbefore\n{results.START}\nold\n{results.END}\nafter\n'
        new = results.replace_block(text, results.START + '\nnew\n' + results.END)
        self.assertIn('before', new)
        self.assertIn('after', new)
        self.assertIn('new', new)
        self.assertNotIn('old', new)


class BadInput(unittest.TestCase):
    def test_garbled_value_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_values(os.path.join(CASES, 'garbled.csv'))

    def test_missing_values_fail(self):
        with self.assertRaises(results.ResultsError):
            results.read_values(os.path.join(CASES, 'no_such.csv'))

    def test_readme_without_markers_fails(self):
        with open(os.path.join(CASES, 'readme_without_markers.md')) as handle:
            with self.assertRaises(results.ResultsError):
                results.replace_block(handle.read(), 'x')

    def test_verdict_is_read(self):
        self.assertEqual(results.verdict_of(os.path.join(CASES, 'report.json')), 'SIGNOFF OPEN')

    def test_a_bare_verdict_is_named(self):
        path = os.path.join(CASES, 'report_bare.json')
        self.assertEqual(results.verdict_of(path), 'SIGNOFF PASS')

    def test_missing_report_fails(self):
        with self.assertRaises(results.ResultsError):
            results.verdict_of(os.path.join(CASES, 'no_such.json'))


if __name__ == '__main__':
    unittest.main()
