import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settle  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def exponential(tau, final, start=40e-6, stop=700e-6, step=0.5e-6, initial=0.0):
    time = np.arange(0, stop + step / 2, step)
    wave = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, wave


class SettleTime(unittest.TestCase):
    def test_known_rc(self):
        time, wave = exponential(30e-6, 1.0)
        expected = 30e-6 * np.log(1 / settle.BAND)
        self.assertAlmostEqual(settle.settle_time(time, wave, 40e-6, 650e-6, 1.0), expected, delta=1e-6)

    def test_double_tau_doubles(self):
        time, wave = exponential(60e-6, 1.0)
        value = settle.settle_time(time, wave, 40e-6, 650e-6, 1.0)
        self.assertAlmostEqual(value, 2 * 30e-6 * np.log(1 / settle.BAND), delta=1e-6)

    def test_falling_wave(self):
        time, wave = exponential(30e-6, 0.2, initial=1.0)
        expected = 30e-6 * np.log(0.8 / (settle.BAND * 0.2))
        self.assertAlmostEqual(settle.settle_time(time, wave, 40e-6, 650e-6, 0.2), expected, delta=1e-6)

    def test_late_disturbance_counts(self):
        time, wave = exponential(10e-6, 1.0)
        wave = wave.copy()
        wave[(time > 500e-6) & (time < 510e-6)] += 0.01
        self.assertAlmostEqual(settle.settle_time(time, wave, 40e-6, 650e-6, 1.0), 470e-6, delta=1e-6)

    def test_window_end_respected(self):
        time, wave = exponential(10e-6, 1.0)
        wave = wave.copy()
        wave[time > 600e-6] = 0.3
        self.assertAlmostEqual(settle.settle_time(time, wave, 40e-6, 500e-6, 1.0), 10e-6 * np.log(1 / settle.BAND), delta=1e-6)

    def test_window_outside_run(self):
        time, wave = exponential(10e-6, 1.0)
        with self.assertRaises(settle.SettleError):
            settle.settle_time(time, wave, 40e-6, 2e-3, 1.0)

    def test_never_settles(self):
        time, wave = exponential(1e-3, 1.0)
        with self.assertRaises(settle.SettleError):
            settle.settle_time(time, wave, 40e-6, 650e-6, 1.0)


class Figures(unittest.TestCase):
    def write_case(self, folder, tau4, tau0):
        with open(os.path.join(folder, "settle_schedule.txt"), "w") as handle:
            handle.write("tick 1.30208e-05\nt0 4e-05\nsample 23\nlatch 14\n")
        for name, tau, final, stop in (("settle_c4.txt", tau4, 1.0, 700e-6), ("settle_c0.txt", tau0, 0.256, 400e-6)):
            time, wave = exponential(tau, final, stop=stop, step=0.2e-6)
            np.savetxt(os.path.join(folder, name), np.column_stack([time, wave]))

    def test_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_case(folder, 30e-6, 2e-6)
            values = settle.figures(folder)
        self.assertAlmostEqual(values["settle_us"], 30 * np.log(2000), delta=0.5)
        self.assertAlmostEqual(values["sample_err_pct"], -100 * np.exp(-23 * 13.0208 / 30), delta=1e-3)
        self.assertAlmostEqual(values["turnon_err_pct"], -100 * np.exp(-13.0208 / 2), delta=1e-3)
        self.assertAlmostEqual(values["drop_10k_v"], 0.256, places=6)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(settle.SettleError):
                settle.figures(folder)

    def test_garbled_file(self):
        with self.assertRaises(settle.SettleError):
            settle.figures(os.path.join(CASES, "settle_garbled"))


if __name__ == "__main__":
    unittest.main()
