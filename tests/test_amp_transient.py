import io
import math
import os
import subprocess
import sys
import unittest
from contextlib import redirect_stdout

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, '..', 'benches')
sys.path.insert(0, BENCHES)

import amp_transient  # noqa: E402

SCHEDULE = {'tick': 13.0208e-6, 't0': 2e-6, 'a': 2.0, 'm': 4.0}
TICK, T0 = SCHEDULE['tick'], SCHEDULE['t0']
T_ON, T_SAMPLE, T_AMPLIFY = T0 + TICK, T0 + 2 * TICK, T0 + 4 * TICK
T_VALID, T_END = T_AMPLIFY + 4 * TICK, T_AMPLIFY + 8 * TICK
GUARD = 2e-9

FINAL = 1.1
SETTLE_LEFT = 0.001      # 0.1 % left at the end of the amplify phase
KICK = 0.7
KICK_TAU = 4e-6
DROP, RETURN = 0.549, 0.001
DROP_HIGH = 0.52


def out_at(t):
    t = np.asarray(t, dtype=float)
    tau = 10e-6
    start = SETTLE_LEFT * FINAL * math.exp((T_VALID - T_AMPLIFY) / tau)
    amplify = FINAL + start * np.exp(-(t - T_AMPLIFY) / tau)
    hold = FINAL - KICK * np.exp(-(t - T_VALID) / KICK_TAU)
    return np.where(t < T_AMPLIFY, 0.6, np.where(t < T_VALID, amplify, np.where(t < T_END, hold, 0.0)))


def wave(x_dips=((T_AMPLIFY + 1e-6, 0.3),), current=2.8e-6, step=0.05e-6, drop=DROP):
    time = np.unique(np.concatenate([
        np.arange(0, 165e-6, step),
        [T_ON, T_SAMPLE - GUARD, T_VALID - GUARD, T_VALID + 25e-6, T_END - GUARD],
        [when for when, _ in x_dips],
        np.linspace(T_VALID, T_VALID + 1e-6, 11),
    ]))
    out = out_at(time)
    x = np.full_like(time, 0.6)
    for when, level in x_dips:
        x[time == when] = level
    # outside the window, and deeper: before the OTA is on and after the hold
    x[np.argmin(abs(time - (T_ON - 2e-6)))] = 0.0
    x[np.argmin(abs(time - (T_END + 1e-6)))] = -0.3
    sense_p = np.where(time < T_SAMPLE + TICK / 2, drop + RETURN, 0.0)
    sense_n = np.full_like(time, RETURN)
    supply = np.where((time >= T_ON) & (time <= T_END), -current, -50e-6)
    return time, out, x, sense_p, sense_n, supply


def write_case(directory, waves):
    """waves maps the file suffix (gain index, then level) to the signals."""
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, 'amp_schedule'), 'w') as handle:
        for key in ('tick', 't0', 'a', 'm'):
            handle.write(f'{key} {SCHEDULE[key]:.6g}\n')
    for suffix, signals in waves.items():
        time = signals[0]
        columns = []
        for signal in signals[1:]:
            columns += [time, signal]
        np.savetxt(os.path.join(directory, f'amp_wave_{suffix}'), np.column_stack(columns), fmt='%.9e')


def case(name):
    return os.path.join(HERE, 'cases', name)


def run(directory):
    out = io.StringIO()
    with redirect_stdout(out):
        amp_transient.main(directory)
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(' = ')
        figures.setdefault(name, []).append(float(value))
    return figures


class KnownAnswers(unittest.TestCase):
    def setUp(self):
        self.figures = amp_transient.figures(SCHEDULE, wave(), 2.0)
        self.reference = float(out_at(T_END - GUARD))

    def test_settling_error(self):
        want = 100 * abs(float(out_at(T_VALID - GUARD)) - self.reference) / self.reference
        self.assertAlmostEqual(self.figures['settle_pct'], want, delta=0.002 * want)
        self.assertAlmostEqual(self.figures['settle_pct'], 100 * SETTLE_LEFT, delta=0.002)

    def test_kick_error_after_25_us(self):
        want = 100 * KICK * math.exp(-25e-6 / KICK_TAU) / self.reference
        self.assertAlmostEqual(self.figures['kick_err_pct'], want, delta=0.002 * want)

    def test_gain_error_sign(self):
        want = 100 * (self.reference / (2.0 * DROP) - 1)
        self.assertGreater(want, 0)
        self.assertAlmostEqual(self.figures['gain_err_pct'], want, delta=1e-6)

    def test_supply_current_inside_window(self):
        self.assertAlmostEqual(self.figures['iota_ua'], 2.8, delta=1e-3)

    def test_summing_node_window(self):
        self.assertAlmostEqual(self.figures['x_min_v'], 0.3, delta=1e-9)

    def test_printed_figures_of_each_gain_and_level(self):
        figures = run(case('amp_transient'))
        self.assertEqual(sorted(figures), ['gain_err_pct', 'iota_ua', 'kick_err_pct', 'settle_pct', 'x_min_v'])
        self.assertEqual(len(figures['gain_err_pct']), 6)
        index = 0
        for drop in (DROP, DROP_HIGH):
            for gain in (2.0, 10 / 7, 1.0):
                want = 100 * (self.reference / (gain * drop) - 1)
                self.assertAlmostEqual(figures['gain_err_pct'][index], want, delta=1e-5 * abs(want))
                self.assertAlmostEqual(figures['iota_ua'][index], 2.8, delta=1e-3)
                index += 1


class LowestPoint(unittest.TestCase):
    def lowest(self, first, second):
        dips = ((T_AMPLIFY + 1e-6, first), (T_VALID + 1e-6, second))
        return amp_transient.figures(SCHEDULE, wave(x_dips=dips), 2.0)['x_min_v']

    def test_lower_dip_first(self):
        self.assertAlmostEqual(self.lowest(0.25, 0.35), 0.25, delta=1e-9)

    def test_lower_dip_second(self):
        self.assertAlmostEqual(self.lowest(0.35, 0.25), 0.25, delta=1e-9)


class BadInput(unittest.TestCase):
    def test_missing_wave(self):
        with self.assertRaises(amp_transient.TransientError):
            run(case('amp_transient_missing'))

    def test_garbled_wave(self):
        with self.assertRaises(amp_transient.TransientError):
            run(case('amp_transient_garbled'))

    def test_garbled_schedule(self):
        with self.assertRaises(amp_transient.TransientError):
            amp_transient.read_schedule(case('amp_transient_schedule_swapped'))

    def test_exit_status(self):
        env = dict(os.environ, SIGNOFF_DIR=case('amp_transient_missing'))
        result = subprocess.run([sys.executable, os.path.join(BENCHES, 'amp_transient.py')],
                                env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, '')

    def test_flat_output(self):
        time, out, x, sense_p, sense_n, supply = wave()
        with self.assertRaises(amp_transient.TransientError):
            amp_transient.figures(SCHEDULE, (time, 0 * out, x, sense_p, sense_n, supply), 2.0)

    def test_short_run(self):
        signals = [signal[:1000] for signal in wave()]
        with self.assertRaises(amp_transient.TransientError):
            amp_transient.figures(SCHEDULE, signals, 2.0)


def write_cases():
    coarse = dict(step=1e-6)
    waves = {f'{gain}{level}': wave(drop=drop, **coarse)
             for level, drop in enumerate((DROP, DROP_HIGH)) for gain in range(3)}
    write_case(case('amp_transient'), waves)

    # the last wave of the bench is missing
    write_case(case('amp_transient_missing'), {suffix: waves[suffix] for suffix in list(waves)[:-1]})

    # the first wave has a summing-node value that is not a number
    time, out, x, sense_p, sense_n, supply = wave(**coarse)
    x[100] = np.nan
    write_case(case('amp_transient_garbled'), {'00': (time, out, x, sense_p, sense_n, supply)})


if __name__ == '__main__':
    if sys.argv[1:] == ['--write-cases']:
        write_cases()
    else:
        unittest.main()
