import io
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import compliance  # noqa: E402

CASES = os.path.join(HERE, "cases")
T1, TSTEP, STEPS, VSTART, VSTEP = 24e-6, 2.5e-6, 18, 0.2, 0.05
CURRENT = 25.6e-6
METER = 100.0


def staircase(relative, tau=0.1e-6, current=CURRENT, start=VSTART, step=VSTEP, dt=0.05e-6):
    """Meter current and sensor node voltage of a stepped sweep.

    relative(v) is the current at node voltage v against the current at VSTART;
    each step settles with the time constant tau.
    """
    time = np.arange(0, T1 + (STEPS + 1) * TSTEP + dt / 2, dt)
    # a step takes effect just after its edge time, as the meter's ramp does
    level = np.clip(np.floor((time - T1) / TSTEP - 1e-6), 0, STEPS)
    since = np.where(time >= T1 + TSTEP, (time - T1) - level * TSTEP, 10 * TSTEP)
    target = np.array([current * relative(start + k * step) for k in level.astype(int)])
    before = np.array([current * relative(start + max(k - 1, 0) * step) for k in level.astype(int)])
    wave = target + (before - target) * np.exp(-since / tau)
    voltage = start + level * step + wave * METER
    return time, wave, voltage


def write_case(folder, relatives, steps=STEPS, **options):
    with open(os.path.join(folder, "compliance_schedule.txt"), "w") as handle:
        handle.write(f"t1 {T1}\ntstep {TSTEP}\nsteps {steps}\nvstart {VSTART}\nvstep {VSTEP}\n")
    for code, relative in enumerate(relatives):
        time, current, voltage = staircase(relative, **options)
        np.savetxt(os.path.join(folder, f"compliance_c{code}.txt"), np.column_stack([time, current, time, voltage]))


def linear(slope_per_volt):
    return lambda v: 1 + slope_per_volt * (v - VSTART)


def knee(at, drop):
    return lambda v: 1 - (drop if v > at + 1e-9 else 0.0)


def levels(relative, **options):
    time, current, voltage = staircase(relative, **options)
    schedule = dict(t1=T1, tstep=TSTEP, steps=STEPS, vstart=VSTART, vstep=VSTEP)
    return compliance.step_levels(time, current, voltage, schedule)


class KnownAnswers(unittest.TestCase):
    def test_linear_droop(self):
        currents, voltages = levels(linear(-0.002))
        self.assertAlmostEqual(compliance.worst_change(currents), -0.18, delta=0.002)
        self.assertAlmostEqual(voltages[-1], 1.1 + CURRENT * 0.9982 * METER, delta=1e-4)

    def test_knee(self):
        currents, _ = levels(knee(0.62, 0.01))
        self.assertAlmostEqual(compliance.worst_change(currents), -1.0, delta=0.002)

    def test_rising_current(self):
        currents, _ = levels(linear(0.004))
        self.assertAlmostEqual(compliance.worst_change(currents), 0.36, delta=0.002)

    def test_figures_of_both_codes(self):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, (linear(-0.002), knee(0.62, 0.01)))
            values = compliance.figures(folder)
        self.assertEqual(len(values), 2)
        self.assertAlmostEqual(values[0], -0.18, delta=0.002)
        self.assertAlmostEqual(values[1], -1.0, delta=0.002)


class WorstChange(unittest.TestCase):
    def test_larger_drop_after_smaller_rise(self):
        currents = np.array([1.0, 1.003, 1.0, 0.994, 1.0])
        self.assertAlmostEqual(compliance.worst_change(currents), -0.6, places=9)

    def test_larger_rise_after_smaller_drop(self):
        currents = np.array([1.0, 0.997, 1.0, 1.006, 1.0])
        self.assertAlmostEqual(compliance.worst_change(currents), 0.6, places=9)

    def test_larger_drop_before_smaller_rise(self):
        currents = np.array([1.0, 0.994, 1.0, 1.003, 1.0])
        self.assertAlmostEqual(compliance.worst_change(currents), -0.6, places=9)

    def test_larger_rise_before_smaller_drop(self):
        currents = np.array([1.0, 1.006, 1.0, 0.997, 1.0])
        self.assertAlmostEqual(compliance.worst_change(currents), 0.6, places=9)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, (linear(-0.002),))
            with self.assertRaises(compliance.ComplianceError):
                compliance.figures(folder)

    def test_garbled_file(self):
        with self.assertRaises(compliance.ComplianceError):
            compliance.figures(os.path.join(CASES, "compliance_garbled"))

    def test_exit_status(self):
        env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "compliance_garbled"))
        result = subprocess.run([sys.executable, os.path.join(BENCHES, "compliance.py")],
                                env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_printed_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, (linear(-0.002), knee(0.62, 0.01)))
            env = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, os.path.join(BENCHES, "compliance.py")],
                                    env=env, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        values = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
        self.assertEqual([line.split(" = ")[0] for line in result.stdout.splitlines()], ["drift_pct"] * 2)
        self.assertAlmostEqual(values[1], -1.0, delta=0.002)

    def test_unsettled_steps(self):
        with self.assertRaises(compliance.ComplianceError):
            levels(knee(0.62, 0.05), tau=1.5e-6)

    def test_reversed_meter_current(self):
        with self.assertRaises(compliance.ComplianceError):
            levels(linear(-0.002), current=-CURRENT)

    def test_node_off_the_meter_level(self):
        with self.assertRaises(compliance.ComplianceError):
            levels(linear(-0.002), start=0.25)

    def test_sweep_short_of_the_window(self):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, (linear(-0.002), linear(-0.002)), steps=16)
            with self.assertRaises(compliance.ComplianceError):
                compliance.figures(folder)

    def test_run_shorter_than_the_sweep(self):
        time, current, voltage = staircase(linear(-0.002))
        keep = time < T1 + STEPS * TSTEP
        schedule = dict(t1=T1, tstep=TSTEP, steps=STEPS, vstart=VSTART, vstep=VSTEP)
        with self.assertRaises(compliance.ComplianceError):
            compliance.step_levels(time[keep], current[keep], voltage[keep], schedule)


if __name__ == "__main__":
    unittest.main()
