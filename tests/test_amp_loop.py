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

import amp_loop  # noqa: E402

FREQUENCY = np.logspace(1, 9, 161)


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


def unity_loop(ugf, cx, cin, gain_dc=1e3):
    """Second pole at the unity-gain frequency of the first: PM = 51.83 degrees."""
    omega = 2 * math.pi * ugf
    gm = omega * (cx + cin)
    return dict(gm=gm, p2=omega, gx=gm / gain_dc, cx=cx, cin=cin)


def expected(ugf, gain_dc=1e3):
    share = math.sqrt((math.sqrt(5) - 1) / 2)
    crossing = ugf * share
    phase = math.degrees(math.atan(share * gain_dc) + math.atan(share))
    return crossing, 180 - phase


def write_case(directory, loops):
    os.makedirs(directory, exist_ok=True)
    for index, loop in enumerate(loops):
        v_return, v_drive, i_probe = probe(FREQUENCY, **loop)
        for name, first, second in (('loopv', v_return, v_drive), ('loopi', i_probe, v_drive)):
            columns = [FREQUENCY, first.real, first.imag, FREQUENCY, second.real, second.imag]
            np.savetxt(os.path.join(directory, f'{name}_{index}'), np.column_stack(columns), fmt='%.10e')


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


class KnownAnswers(unittest.TestCase):
    def test_second_pole_at_unity(self):
        loop = unity_loop(100e3, cx=1e-12, cin=0.5e-12)
        crossing, phase_margin = amp_loop.margin(FREQUENCY, amp_loop.loop_gain(*probe(FREQUENCY, **loop)))
        want_crossing, want_margin = expected(100e3)
        self.assertAlmostEqual(crossing / want_crossing, 1.0, delta=0.01)
        self.assertAlmostEqual(phase_margin, want_margin, delta=0.5)

    def test_loading_is_kept(self):
        # the voltage injection alone misses the input load of 0.5 pF
        loop = unity_loop(100e3, cx=1e-12, cin=0.5e-12)
        v_return, v_drive, _ = probe(FREQUENCY, **loop)
        crossing, _ = amp_loop.margin(FREQUENCY, -v_return / v_drive)
        self.assertGreater(crossing / expected(100e3)[0], 1.1)

    def test_printed_figures_of_three_gains(self):
        figures = run(case('amp_loop'))
        self.assertEqual(sorted(figures), ['pm_deg', 'ugf_khz'])
        for index, ugf in enumerate((100e3, 200e3, 400e3)):
            want_crossing, want_margin = expected(ugf)
            self.assertAlmostEqual(figures['ugf_khz'][index] / (want_crossing / 1e3), 1.0, delta=0.01)
            self.assertAlmostEqual(figures['pm_deg'][index], want_margin, delta=0.5)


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
        env = dict(os.environ, SIGNOFF_DIR=case('amp_loop_garbled'))
        result = subprocess.run([sys.executable, os.path.join(BENCHES, 'amp_loop.py')],
                                env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, '')

    def test_swapped_probe_sides(self):
        v_return, v_drive, i_probe = probe(FREQUENCY, **unity_loop(100e3, cx=1e-12, cin=0.5e-12))
        with self.assertRaises(amp_loop.LoopError):
            amp_loop.margin(FREQUENCY, amp_loop.loop_gain(v_drive, v_return, i_probe))

    def test_reversed_probe_current(self):
        v_return, v_drive, i_probe = probe(FREQUENCY, **unity_loop(100e3, cx=1e-12, cin=0.5e-12))
        with self.assertRaises(amp_loop.LoopError):
            amp_loop.margin(FREQUENCY, amp_loop.loop_gain(v_return, v_drive, -i_probe))

    def test_no_crossing(self):
        gain = 1e3 / (1 + 1j * FREQUENCY / 1e15)
        with self.assertRaises(amp_loop.LoopError):
            amp_loop.margin(FREQUENCY, gain)


if __name__ == '__main__':
    unittest.main()
