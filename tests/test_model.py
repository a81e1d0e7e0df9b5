import io
import math
import os
import re
import sys
import unittest

import numpy as np
from contextlib import redirect_stderr
from dataclasses import replace

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, 'benches'))

from model import law, sweep  # noqa: E402
import error_model  # noqa: E402

QUIET = 1e-9


def ideal_law(slope=45.0, count5=164.0, offset=0.0):
    intercept = count5 + slope * math.log(law.VCAL / law.UNITS + offset)
    return law.Law(intercept, slope, offset)


# eight phases keep the sweeps short; the bench averages over 32
def die(law_=None, count5=164.0, count40=None, noise=QUIET, currents=law.CURRENTS):
    law_ = law_ or ideal_law()
    if count40 is None:
        count40 = float(law_.count(law.VCAL))
    return law.Die(law_, count5, count40, noise, tuple(currents), phases=8)


class CountLaw(unittest.TestCase):
    def test_fit_recovers_a_known_law(self):
        known = law.Law(300.0, 45.0, 0.012)
        drops = [law.threshold_drop(name) for name in law.FRACTIONS]
        fitted = law.fit_law(drops, known.count(drops))
        self.assertAlmostEqual(fitted.slope, 45.0, places=2)
        self.assertAlmostEqual(fitted.offset, 0.012, places=4)
        self.assertAlmostEqual(fitted.intercept, 300.0, places=1)

    def test_fit_finds_a_negative_offset(self):
        known = law.Law(300.0, 30.0, -0.02)
        drops = [0.21, 0.41, 0.58, 1.03]
        self.assertAlmostEqual(law.fit_law(drops, known.count(drops)).offset, -0.02, places=4)

    def test_rising_counts_fail(self):
        with self.assertRaises(ValueError):
            law.fit_law([0.2, 0.4, 0.6, 1.0], [100, 110, 120, 130])

    def test_too_few_points_fail(self):
        with self.assertRaises(ValueError):
            law.fit_law([0.2, 1.0], [150, 80])

    def test_noise_spread_falls_with_the_drop(self):
        ideal = ideal_law()
        self.assertAlmostEqual(float(ideal.sigma(0.5, 1e-3)), 0.09, places=6)
        self.assertAlmostEqual(float(ideal.sigma(1.0, 1e-3)), 0.045, places=6)


class Controller(unittest.TestCase):
    def test_threshold_arithmetic(self):
        # span 380, 380 * 213 + 512 = 81452, >> 10 is 79
        self.assertEqual(law.threshold(656, 276, 213), 577)
        self.assertEqual(law.threshold(656, 276, 994), 656 - 369)

    def test_threshold_clamps_a_negative_span(self):
        self.assertEqual(law.threshold(276, 656, 213), 276)

    def test_fractions_match_the_controller_and_the_deck(self):
        with open(os.path.join(ROOT, 'rtl', 'vinlog_ctrl.sv')) as handle:
            rtl = handle.read()
        names = {'up': 'FRAC_STEP_UP', 'gain1': 'FRAC_GAIN1', 'gain2': 'FRAC_GAIN2', 'down': 'FRAC_STEP_DOWN'}
        for name, parameter in names.items():
            match = re.search(parameter + r"\s*=\s*10'd(\d+)", rtl)
            self.assertIsNotNone(match, parameter)
            self.assertEqual(int(match.group(1)), law.FRACTIONS[name])
        with open(os.path.join(ROOT, 'benches', 'decision.sp')) as handle:
            deck = handle.read()
        for name, fraction in law.FRACTIONS.items():
            self.assertRegex(deck, rf'\bf_{name}={fraction}\b')

    def test_decisions(self):
        limits = {'up': 600, 'gain1': 500, 'gain2': 400, 'down': 300}
        self.assertEqual(law.decide(151, limits, 2), (-1, 0))
        self.assertEqual(law.decide(151, limits, 0), (0, 0))
        self.assertEqual(law.decide(110, limits, 2), (0, 1))
        self.assertEqual(law.decide(90, limits, 2), (0, 2))
        self.assertEqual(law.decide(74, limits, 2), (1, 2))
        self.assertEqual(law.decide(74, limits, 4), (0, 2))

    def test_wrong_decisions(self):
        self.assertTrue(law.is_wrong(0.3, -1, 0))
        self.assertTrue(law.is_wrong(0.9, 1, 2))
        self.assertFalse(law.is_wrong(0.21, -1, 0))
        self.assertFalse(law.is_wrong(0.21, 0, 0))
        self.assertTrue(law.is_wrong(0.21, 0, 2))
        self.assertTrue(law.is_wrong(1.15, 0, 2))
        self.assertFalse(law.is_wrong(1.15, 1, 2))
        self.assertTrue(law.is_wrong(0.7, 0, 0))
        self.assertFalse(law.is_wrong(0.7, 0, 2))

    def test_a_step_the_wrong_way_is_wrong(self):
        self.assertTrue(law.is_wrong(1.125, -1, 2))
        self.assertTrue(law.is_wrong(1.0, -1, 2))
        self.assertFalse(law.is_wrong(1.125, 1, 2))
        self.assertTrue(law.is_wrong(0.195, 1, 0))
        self.assertTrue(law.is_wrong(0.21, 1, 0))
        self.assertFalse(law.is_wrong(0.195, -1, 0))
        self.assertFalse(law.is_wrong(1.0, 1, 2))
        self.assertFalse(law.is_wrong(0.22, -1, 0))

    def test_a_valid_output_keeps_the_amplifier_budget(self):
        self.assertFalse(law.is_wrong(0.2006, 0, 0))
        self.assertTrue(law.is_wrong(0.2004, 0, 0))
        self.assertFalse(law.is_wrong(0.5985, 0, 0))
        self.assertTrue(law.is_wrong(0.5990, 0, 0))


class Quantization(unittest.TestCase):
    def test_a_quiet_count_is_one_code(self):
        first, weights = law.count_pmf(100.3, 1e-6, 0.5)
        self.assertEqual(first + int(weights.argmax()), 100)
        self.assertAlmostEqual(float(weights.max()), 1.0, places=9)
        first, weights = law.count_pmf(100.3, 1e-6, 0.8)
        self.assertEqual(first + int(weights.argmax()), 101)

    def test_noise_spreads_the_code(self):
        first, weights = law.count_pmf(100.0, 1.0, 0.5)
        self.assertAlmostEqual(float(weights.sum()), 1.0, places=9)
        mean = sum((first + k) * w for k, w in enumerate(weights))
        self.assertAlmostEqual(mean, 100.0, places=3)

    def test_saturation_holds_the_rest(self):
        first, weights = law.count_pmf(520.0, 2.0, 0.5)
        self.assertEqual(first + len(weights) - 1, law.COUNT_FULL)
        self.assertAlmostEqual(float(weights[-1]), 1.0, places=5)

    def test_startup_sum_of_a_quiet_count(self):
        origin, weights = law.startup_sum(100, [0.0, 1.0])
        self.assertEqual(origin + int(weights.argmax()), 404)

    def test_startup_sum_with_later_conversions_apart(self):
        origin, weights = law.startup_sum(100, [1.0], (102, [1.0]))
        self.assertEqual(origin + int(weights.argmax()), 406)

    def test_running_sum_keeps_a_quiet_start(self):
        first, weights = law.count_pmf(100.2, 1e-6, 0.5)
        low, state = law.running_sum(first, weights, law.startup_sum(first, weights))
        self.assertEqual(low + int(state.argmax()), 400)
        self.assertAlmostEqual(float(state.sum()), 1.0, places=9)


class WrongSubRange(unittest.TestCase):
    def test_ideal_die_is_never_wrong(self):
        self.assertLess(sweep.p_wrong(die())[0], 1e-12)

    def test_a_sensor_half_a_code_from_stepping_is_wrong_at_its_worst_phase(self):
        # integer calibration counts fix the thresholds; the sample's mean count is
        # put half a code below the first count that steps, so at half the phases
        # a quiet sample steps from the keep band
        limits = {name: law.threshold(656, 276, fraction) for name, fraction in law.FRACTIONS.items()}
        stepping = limits['up'] // 4 + 1
        drop = 0.2276
        base = ideal_law()
        shifted = law.Law(base.intercept + stepping - 0.5 - float(base.count(drop)), base.slope, 0.0)
        one = die(shifted, count5=164.0, count40=69.0)
        self.assertAlmostEqual(one.p_wrong(drop / law.CURRENTS[4], 4), 1.0, places=6)
        early = law.Law(shifted.intercept - 0.6, base.slope, 0.0)
        self.assertLess(die(early, count5=164.0, count40=69.0).p_wrong(drop / law.CURRENTS[4], 4), 1e-12)

    def test_gaussian_tail_at_one_phase(self):
        # quiet calibration in the middle of its codes; the sample's mean lies 0.15
        # count below the first stepping code with 0.05 count of spread, so it steps
        # with probability Phi(-3)
        limits = {name: law.threshold(656, 276, fraction) for name, fraction in law.FRACTIONS.items()}
        stepping = limits['up'] // 4 + 1
        drop = 0.2276
        base = ideal_law()
        mean = stepping - 0.5 - 0.15
        shifted = law.Law(base.intercept + mean - float(base.count(drop)), base.slope, 0.0)
        noise = 0.05 * drop / base.slope
        one = law.Die(shifted, 164.0, 69.0, noise, law.CURRENTS, phases=1)
        expected = 0.5 * math.erfc(3 / math.sqrt(2))
        self.assertAlmostEqual(one.p_wrong_drop(drop, 4) / expected, 1.0, places=2)
        self.assertGreater(one.scaled(2).p_wrong_drop(drop, 4), 20 * expected)
        self.assertLess(one.scaled(0.5).p_wrong_drop(drop, 4), expected / 1e5)

    def test_array_decisions_match_the_scalar_ones(self):
        counts = np.arange(60, 200)
        for index in range(5):
            for drop in (0.15, 0.2, 0.2251, 0.5, 0.975, 1.05, 1.2):
                limits = {'up': np.array([600, 610]), 'gain1': np.array([500, 480]),
                          'gain2': np.array([400, 420]), 'down': np.array([300, 290])}
                wrong = law.wrong_codes(drop, index, counts, limits)
                for row in range(2):
                    single = {name: int(value[row]) for name, value in limits.items()}
                    expected = [law.is_wrong(drop, *law.decide(int(c), single, index)) for c in counts]
                    self.assertEqual(list(wrong[row]), expected)

    def test_noise_makes_a_near_threshold_sensor_wrong(self):
        quiet = die().p_wrong(2.2758e6, 4)
        loud = die(noise=0.1e-3 * 27.5 * 4).p_wrong(2.2758e6, 4)
        self.assertLess(quiet, loud)
        self.assertGreater(loud, 1e-6)


class Edges(unittest.TestCase):
    def test_edge_cases_stay_in_the_sensor_range(self):
        found = sweep.edge_cases()
        self.assertEqual([drop for drop, index in found if index == 0], [0.975, 1.1, 1.1 * 1.025])
        self.assertEqual([drop for drop, index in found if index == 4], [0.2 * 0.975, 0.2, 0.225, 0.975])
        self.assertEqual(len(found), 25)
        self.assertIn((1.1 * 1.025, 0), found)

    def test_a_quiet_die_reports_no_worst_case(self):
        self.assertEqual(sweep.p_wrong(die()), (0.0, None, None))
        self.assertEqual(sweep.p_wrong_edges(die()), (0.0, None, None))

    def test_the_worst_case_is_picked_in_either_order(self):
        class Table:
            def __init__(self, values):
                self.values = values
                self.currents = law.CURRENTS

            def p_wrong_drop(self, drop, index):
                return self.values.get((drop, index), 1e-9)

            def p_wrong(self, resistance, index):
                return self.values.get((resistance, index), 1e-9)

        first, last = sweep.edge_cases()[0], sweep.edge_cases()[-1]
        self.assertEqual(sweep.p_wrong_edges(Table({first: 0.3, last: 0.2})), (0.3,) + first)
        self.assertEqual(sweep.p_wrong_edges(Table({first: 0.2, last: 0.3})), (0.3,) + last)
        cases = sweep.cases(die())
        self.assertEqual(sweep.p_wrong(Table({cases[0]: 0.3, cases[-1]: 0.2})), (0.3,) + cases[0])
        self.assertEqual(sweep.p_wrong(Table({cases[0]: 0.2, cases[-1]: 0.3})), (0.3,) + cases[-1])

    def test_noise_margin_against_a_scan(self):
        one = die(noise=1e-3, count40=69.0)
        sensors = (2.2758e6,)
        margin = sweep.noise_margin(one, sensors=sensors, halvings=5)
        factors = [1.8 + 0.02 * k for k in range(60)]
        first = next(f for f in factors if sweep.worst(replace(one, floor=1e-10).scaled(f), sensors) >= 1e-4)
        self.assertGreater(margin, first * 0.95)
        self.assertLess(margin, first)
        self.assertAlmostEqual(sweep.noise_margin(one.scaled(2), sensors=sensors, halvings=5) * 2 / margin, 1, delta=0.05)

    def test_noise_margin_of_a_deterministic_miss_is_zero(self):
        limits = {name: law.threshold(656, 276, fraction) for name, fraction in law.FRACTIONS.items()}
        base = ideal_law()
        shifted = law.Law(base.intercept + limits['up'] / 4 + 2 - float(base.count(0.225)), base.slope, 0.0)
        self.assertEqual(sweep.noise_margin(die(shifted, count5=164.0, count40=69.0, noise=1e-6)), 0.0)


class Sweep(unittest.TestCase):
    def test_sensors(self):
        self.assertEqual(len(sweep.SENSORS), 15)
        self.assertAlmostEqual(sweep.SENSORS[0], 1e4)
        self.assertAlmostEqual(sweep.SENSORS[-1], 1e7)

    def test_cases_hold_every_window(self):
        found = sweep.cases(die())
        self.assertEqual(len(found), 17)
        self.assertIn((1e4, 0), found)
        self.assertIn((1e7, 4), found)

    def test_ideal_currents_recover_within_the_adc_step(self):
        self.assertLess(abs(sweep.resistance_error(die(), amplifier=0)), 0.2)

    def test_the_amplifier_budget_adds_to_the_error(self):
        exact = abs(sweep.resistance_error(die(), amplifier=0))
        budget = abs(sweep.resistance_error(die()))
        self.assertGreater(budget, exact + 0.2)
        self.assertLess(budget, exact + 0.3)

    def test_a_high_current_reads_high(self):
        currents = list(law.CURRENTS)
        currents[4] *= 1.02
        error = sweep.resistance_error(die(currents=currents), amplifier=0)
        self.assertGreater(error, 1.8)
        self.assertLess(error, 2.2)

    def test_a_low_current_reads_low(self):
        currents = list(law.CURRENTS)
        currents[0] *= 0.97
        error = sweep.resistance_error(die(currents=currents), amplifier=0)
        self.assertLess(error, -2.8)
        self.assertGreater(error, -3.2)

    def test_adc_reconstruction(self):
        lsb = 1.2 / 1024
        self.assertAlmostEqual(law.adc_reading(0.6), (512 + 0.5) * lsb)
        self.assertAlmostEqual(law.adc_reading(5.0), (1023 + 0.5) * lsb)


def latch_figures(slope=45.0, offset=0.0):
    known = ideal_law(slope, offset=offset)
    figures = {f't_{name}_ns': float(known.count(law.threshold_drop(name))) * 31.25 for name in law.FRACTIONS}
    figures['t_cal5_ns'] = float(known.count(law.VCAL / law.UNITS)) * 31.25
    figures['t_cal40_ns'] = float(known.count(law.VCAL)) * 31.25
    figures['t_cal5_after40_ns'] = figures['t_cal5_ns']
    figures['supply_v'] = 1.62
    return figures


IDAC = {f'err_{name}_pct': 0.0 for name in error_model.CURRENT_NAMES}
NOISE = {'gate_noise_uv': 15.0, 'node_noise_uv': 20.0}


class Bench(unittest.TestCase):
    def test_report_of_an_ideal_die(self):
        lines = error_model.report(latch_figures(), IDAC, NOISE)
        printed = dict(line.split(' = ') for line in lines)
        self.assertAlmostEqual(float(printed['counts_per_efold']), 45.0, places=2)
        self.assertAlmostEqual(float(printed['tau_ns']), 45.0 * 31.25, delta=0.5)
        self.assertAlmostEqual(float(printed['noise_uv']), 25.0, places=2)
        self.assertAlmostEqual(float(printed['landing_counts']), 0.0, places=3)
        self.assertEqual(printed['supply_v'], '1.6200')
        self.assertLess(float(printed['p_wrong']), 1e-12)
        # the 2.28 MOhm sensor keeps both 0.4 and 0.1 uA
        self.assertEqual(sum(name.startswith('code_') for name in printed), 16)

    def test_drop_noise_is_the_decided_noise_through_the_attenuation(self):
        one, _, _ = error_model.die_from(latch_figures(), IDAC, NOISE)
        self.assertAlmostEqual(one.noise, 25e-6 * 27.5, places=12)
        quiet, _, _ = error_model.die_from(latch_figures(), IDAC, {'gate_noise_uv': 7.5, 'node_noise_uv': 10.0})
        self.assertAlmostEqual(quiet.noise, one.noise / 2, places=12)

    def test_a_silent_noise_run_fails(self):
        with self.assertRaises(error_model.ModelError):
            error_model.die_from(latch_figures(), IDAC, {'gate_noise_uv': 0.0, 'node_noise_uv': 20.0})

    def test_the_die_keeps_its_own_currents(self):
        errors = dict(IDAC, err_0u1_pct=5.0)
        loud = {'gate_noise_uv': 150.0, 'node_noise_uv': 200.0}
        one, _, _ = error_model.die_from(latch_figures(), errors, loud)
        one = replace(one, phases=4)
        self.assertAlmostEqual(one.currents[4], 1.05e-7, places=15)
        self.assertAlmostEqual(one.currents[3], 4e-7, places=15)
        # the 2.2 MOhm sensor drops 0.231 V at 0.105 uA, in the keep band, and 0.22 V
        # at the nominal current
        resistance = 2.2e6
        self.assertAlmostEqual(one.p_wrong(resistance, 4), one.p_wrong_drop(0.231, 4), places=12)
        self.assertGreater(one.p_wrong(resistance, 4), 1e-3)
        self.assertLess(one.p_wrong_drop(0.22, 4), 1e-6)

    def test_offset_is_read_from_the_law(self):
        lines = error_model.report(latch_figures(offset=0.01), IDAC, NOISE)
        printed = dict(line.split(' = ') for line in lines)
        self.assertAlmostEqual(float(printed['law_offset_mv']), 10.0, delta=0.1)

    def test_figures_need_every_name(self):
        with self.assertRaises(error_model.ModelError):
            error_model.figures('err_25u6_pct = 1.0\n', ('err_25u6_pct', 'err_6u4_pct'), 'idac')

    def test_garbled_figure_fails(self):
        with self.assertRaises(error_model.ModelError):
            error_model.figures('node_noise_uv = nan\n', ('node_noise_uv',), 'noise')
        with self.assertRaises(error_model.ModelError):
            error_model.figures('node_noise_uv = abc\n', ('node_noise_uv',), 'noise')

    def test_repeated_figure_fails(self):
        with self.assertRaises(error_model.ModelError):
            error_model.figures('a = 1\na = 2\n', ('a',), 'deck')

    def test_rising_law_fails(self):
        figures = latch_figures()
        figures['t_up_ns'], figures['t_down_ns'] = figures['t_down_ns'], figures['t_up_ns']
        with self.assertRaises(error_model.ModelError):
            error_model.report(figures, IDAC, NOISE)

    def test_block_deck_includes_the_netlist(self):
        text = error_model.block_deck('latch_noise', '/h.spice', '/n.spice')
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith('vinlog latch noise'))
        self.assertEqual(lines[1:3], ['.include /h.spice', '.include /n.spice'])
        self.assertNotIn('$ROOT', text)

    def test_a_run_without_operating_point_fails(self):
        error_model.check_run('decision', 0, 'Note: True gmin stepping completed\n', 'log')
        with self.assertRaises(error_model.ModelError):
            error_model.check_run('decision', 0, 'Note: Transient op started\n', 'log')
        with self.assertRaises(error_model.ModelError):
            error_model.check_run('decision', 1, '', 'log')
        with self.assertRaises(error_model.ModelError):
            error_model.check_run('decision', 0, 'Error: no such vector\n', 'log')

    def test_missing_environment_fails(self):
        saved = os.environ.pop('SIGNOFF_DIR', None)
        try:
            with redirect_stderr(io.StringIO()):
                self.assertEqual(error_model.main(), 1)
        finally:
            if saved is not None:
                os.environ['SIGNOFF_DIR'] = saved


if __name__ == '__main__':
    unittest.main()
