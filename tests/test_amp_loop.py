import io
import math
import os
import shutil
import subprocess
import sys
import unittest
from contextlib import redirect_stdout

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, '..', 'benches')
sys.path.insert(0, BENCHES)

import amp_loop  # noqa: E402

FREQUENCY = np.logspace(1, 9, 41)
CIN = 0.5e-12
CX = 1e-12


def probe(frequency, gm, p2, gx, cx, cin):
    """Probe quantities of a loop with a known answer.

    A transconductance gm/(1 + s/p2), driven from the OTA side of the probe,
    drives the network side, which has gx + s cx to ground; the OTA side has
    s cin. Without the probe the loop gain is gm/((1 + s/p2)(gx + s (cx + cin))).
    """
    s = 2j * math.pi * frequency
    g = gm / (1 + s / p2)
    y_network = gx + s * cx
    y_input = s * cin
    v_drive = y_network / (g + y_network + y_input)
    v_return = v_drive - 1.0
    i_probe = (g + y_network) / (g + y_network + y_input)
    return v_return, v_drive, i_probe


def two_pole_loop(ugf, ratio=1.0, gain_dc=1e3):
    """First-pole crossing at ugf, second pole at ratio times ugf."""
    omega = 2 * math.pi * ugf
    gm = omega * (CX + CIN)
    return dict(gm=gm, p2=ratio * omega, gx=gm / gain_dc, cx=CX, cin=CIN)


def expected(ugf, ratio=1.0, gain_dc=1e3):
    """Crossover and phase margin of two_pole_loop."""
    share = math.sqrt(ratio ** 2 / 2 * (math.sqrt(1 + 4 / ratio ** 2) - 1))
    phase = math.degrees(math.atan(share * gain_dc) + math.atan(share / ratio))
    return ugf * share, 180 - phase


# every loop of the bench with its own crossover and second pole; the hold
# loops cross lower and the unity-gain loop higher, and a hold loop in the
# middle of the list has the worst margin
LOOPS = {}
for _gain in (0, 1, 2):
    for _level, _step in (('0.4', 1.0), ('1.2', 1.1)):
        LOOPS[f'amplify_{_gain}_{_level}'] = (150e3 * 1.4 ** _gain * _step, 6.0 + _gain)
        LOOPS[f'hold_{_gain}_{_level}'] = (50e3 * 1.4 ** _gain * _step, 12.0 + _gain)
LOOPS['hold_1_1.2'] = (77e3, 1.6)
LOOPS['unity'] = (550e3, 3.0)
WORST_LAST = dict(LOOPS, unity=(550e3, 1.2))
WORST_FIRST = dict(LOOPS)
WORST_FIRST['amplify_0_0.4'] = (150e3, 1.2)


def write_case(directory, loops, frequency=FREQUENCY):
    os.makedirs(directory, exist_ok=True)
    for name, (ugf, ratio) in loops.items():
        v_return, v_drive, i_probe = probe(frequency, **two_pole_loop(ugf, ratio))
        for prefix, first, second in (('loopv', v_return, v_drive), ('loopi', i_probe, v_drive)):
            columns = [frequency, first.real, first.imag, frequency, second.real, second.imag]
            np.savetxt(os.path.join(directory, f'{prefix}_{name}'), np.column_stack(columns), fmt='%.9e')


def case(name):
    return os.path.join(HERE, 'cases', name)


def run(directory):
    out = io.StringIO()
    with redirect_stdout(out):
        amp_loop.main(directory)
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(' = ')
        figures.setdefault(name, []).append(float(value))
    return figures


def names_of(kind):
    return [name for loop_kind, name in amp_loop.loop_names() if loop_kind == kind]


class KnownAnswers(unittest.TestCase):
    def test_second_pole_at_unity(self):
        loop = two_pole_loop(100e3)
        crossing, phase_margin = amp_loop.margin(FREQUENCY, amp_loop.loop_gain(*probe(FREQUENCY, **loop)))
        want_crossing, want_margin = expected(100e3)
        self.assertAlmostEqual(crossing / want_crossing, 1.0, delta=0.01)
        self.assertAlmostEqual(phase_margin, want_margin, delta=0.5)

    def test_second_pole_further_out(self):
        loop = two_pole_loop(300e3, ratio=4.0)
        crossing, phase_margin = amp_loop.margin(FREQUENCY, amp_loop.loop_gain(*probe(FREQUENCY, **loop)))
        want_crossing, want_margin = expected(300e3, ratio=4.0)
        self.assertAlmostEqual(crossing / want_crossing, 1.0, delta=0.01)
        self.assertAlmostEqual(phase_margin, want_margin, delta=0.5)

    def test_loading_is_kept(self):
        # the voltage injection alone misses the input load of 0.5 pF
        v_return, v_drive, _ = probe(FREQUENCY, **two_pole_loop(100e3))
        crossing, _ = amp_loop.margin(FREQUENCY, -v_return / v_drive)
        self.assertGreater(crossing / expected(100e3)[0], 1.1)

    def test_every_loop_printed(self):
        figures = run(case('amp_loop'))
        self.assertEqual(sorted(figures), ['loop_gain_db', 'pm_amplify_deg', 'pm_deg', 'pm_hold_deg',
                                           'pm_unity_deg', 'ugf_amplify_khz', 'ugf_hold_khz', 'ugf_unity_khz'])
        for kind in amp_loop.KINDS:
            names = names_of(kind)
            self.assertEqual(len(figures[f'pm_{kind}_deg']), len(names))
            for index, name in enumerate(names):
                want_crossing, want_margin = expected(*LOOPS[name])
                self.assertAlmostEqual(figures[f'ugf_{kind}_khz'][index] / (want_crossing / 1e3), 1.0, delta=0.01)
                self.assertAlmostEqual(figures[f'pm_{kind}_deg'][index], want_margin, delta=0.5)
        self.assertEqual(len(figures['loop_gain_db']), 6)
        for value in figures['loop_gain_db']:
            self.assertAlmostEqual(value, 60.0, delta=0.1)

    def test_worst_is_printed_once(self):
        figures = run(case('amp_loop'))
        self.assertEqual(len(figures['pm_deg']), 1)
        self.assertAlmostEqual(figures['pm_deg'][0], expected(*LOOPS['hold_1_1.2'])[1], delta=0.5)
        self.assertAlmostEqual(figures['pm_deg'][0], figures['pm_hold_deg'][3], delta=1e-9)


class WorstLoop(unittest.TestCase):
    def test_worst_loop_last(self):
        figures = run(case('amp_loop_worst_last'))
        self.assertAlmostEqual(figures['pm_deg'][0], expected(*WORST_LAST['unity'])[1], delta=0.5)
        self.assertAlmostEqual(figures['pm_deg'][0], figures['pm_unity_deg'][0], delta=1e-9)

    def test_worst_loop_first(self):
        figures = run(case('amp_loop_worst_first'))
        self.assertAlmostEqual(figures['pm_deg'][0], expected(*WORST_FIRST['amplify_0_0.4'])[1], delta=0.5)
        self.assertAlmostEqual(figures['pm_deg'][0], figures['pm_amplify_deg'][0], delta=1e-9)

    def test_worst_of_pairs_both_orders(self):
        pairs = [('amplify_0_0.4', 70.0), ('unity', 62.0)]
        self.assertEqual(amp_loop.worst(pairs), ('unity', 62.0))
        self.assertEqual(amp_loop.worst(pairs[::-1]), ('unity', 62.0))

    def test_no_loops(self):
        with self.assertRaises(amp_loop.LoopError):
            amp_loop.worst([])


class WorstCrossing(unittest.TestCase):
    def crossings(self, first_phase, second_phase):
        frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
        magnitude = 10 ** (np.array([20.0, 10.0, -10.0, 10.0, -10.0]) / 20)
        phase = np.radians([0.0, -90.0, first_phase, -100.0, second_phase])
        # both crossings lie halfway between points, so the phase there is the mean
        return amp_loop.margin(frequency, magnitude * np.exp(1j * phase))

    def test_worse_crossing_second(self):
        crossing, phase_margin = self.crossings(-90.0, -170.0)
        self.assertAlmostEqual(phase_margin, 180 - 135.0, delta=1e-6)
        self.assertAlmostEqual(crossing, math.sqrt(1e6 * 1e7), delta=1.0)

    def test_worse_crossing_first(self):
        crossing, phase_margin = self.crossings(-170.0, -90.0)
        self.assertAlmostEqual(phase_margin, 180 - 130.0, delta=1e-6)
        self.assertAlmostEqual(crossing, math.sqrt(1e4 * 1e5), delta=1.0)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(amp_loop.LoopError):
            run(case('amp_loop_missing'))

    def test_garbled_file(self):
        with self.assertRaises(amp_loop.LoopError):
            run(case('amp_loop_garbled'))

    def test_exit_status(self):
        for name in ('amp_loop_garbled', 'amp_loop_missing'):
            env = dict(os.environ, SIGNOFF_DIR=case(name))
            result = subprocess.run([sys.executable, os.path.join(BENCHES, 'amp_loop.py')],
                                    env=env, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, '')

    def test_swapped_probe_sides(self):
        v_return, v_drive, i_probe = probe(FREQUENCY, **two_pole_loop(100e3))
        with self.assertRaises(amp_loop.LoopError):
            amp_loop.margin(FREQUENCY, amp_loop.loop_gain(v_drive, v_return, i_probe))

    def test_reversed_probe_current(self):
        v_return, v_drive, i_probe = probe(FREQUENCY, **two_pole_loop(100e3))
        with self.assertRaises(amp_loop.LoopError):
            amp_loop.margin(FREQUENCY, amp_loop.loop_gain(v_return, v_drive, -i_probe))

    def test_no_crossing(self):
        gain = 1e3 / (1 + 1j * FREQUENCY / 1e15)
        with self.assertRaises(amp_loop.LoopError):
            amp_loop.margin(FREQUENCY, gain)


def write_cases():
    write_case(case('amp_loop'), LOOPS)
    write_case(case('amp_loop_worst_last'), WORST_LAST)
    write_case(case('amp_loop_worst_first'), WORST_FIRST)

    # the last file of the bench is missing
    missing = case('amp_loop_missing')
    shutil.rmtree(missing, ignore_errors=True)
    write_case(missing, LOOPS)
    os.remove(os.path.join(missing, 'loopi_unity'))

    # one value of the last loop is not a number
    garbled = case('amp_loop_garbled')
    shutil.rmtree(garbled, ignore_errors=True)
    write_case(garbled, LOOPS)
    path = os.path.join(garbled, 'loopv_unity')
    lines = open(path).read().splitlines()
    words = lines[20].split()
    words[1] = 'nan'
    lines[20] = ' '.join(words)
    open(path, 'w').write('\n'.join(lines) + '\n')


if __name__ == '__main__':
    if sys.argv[1:] == ['--write-cases']:
        write_cases()
    else:
        unittest.main()
