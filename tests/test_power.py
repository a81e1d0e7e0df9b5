import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import power  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Lines(unittest.TestCase):
    def test_last_value_of_a_time_wins(self):
        rows = power.read_lines(case("power_lines.txt"))
        times = [time for time, _ in rows]
        self.assertEqual(times, sorted(set(times)))
        self.assertEqual(rows[0][0], 0.0)
        self.assertAlmostEqual(rows[1][0], 13020.918e-9)
        self.assertEqual(rows[2][1][:5], "11111")

    def test_garbled(self):
        with self.assertRaises(power.PowerError):
            power.read_lines(case("power_lines_garbled.txt"))

    def test_no_start(self):
        with self.assertRaises(power.PowerError):
            power.read_lines(case("power_lines_late.txt"))

    def test_pwl_edges(self):
        rows = [(0.0, "0" * 31), (1e-6, "1" + "0" * 30), (3e-6, "0" * 31)]
        text = power.pwl(rows, 0, 1.8)
        values = [float(v) for v in text[4:-1].split()]
        pairs = list(zip(values[0::2], values[1::2]))
        self.assertEqual(pairs[0], (0.0, 0.0))
        self.assertAlmostEqual(pairs[1][0], power.T0 + 1e-6)
        self.assertEqual(pairs[2][1], 1.8)
        self.assertAlmostEqual(pairs[3][0], power.T0 + 3e-6)
        self.assertEqual(pairs[4][1], 0.0)
        self.assertEqual(len(pairs), 5)


class Sum(unittest.TestCase):
    def test_known_total(self):
        period = power.TICKS * power.TICK
        idle_time = (power.TICKS - power.ACTIVE_TICKS) * power.TICK
        # 1 uA idle and 10 pC of active charge at 1.8 V
        analog, whole = power.total(-10e-12, -1e-6, 2.0, 1.8)
        expected = 1.8 * (10e-12 + 1e-6 * idle_time) / period * 1e6
        self.assertAlmostEqual(analog, expected)
        self.assertAlmostEqual(whole, expected + 2.0)

    def test_doubling_idle_raises(self):
        low = power.total(-10e-12, -1e-6, 0.0, 1.8)[0]
        high = power.total(-10e-12, -2e-6, 0.0, 1.8)[0]
        self.assertGreater(high, 1.5 * low)

    def test_wrong_sign_fails(self):
        with self.assertRaises(power.PowerError):
            power.total(10e-12, 1e-6, 0.0, 1.8)

    def test_logic_report(self):
        self.assertAlmostEqual(power.logic_power("x\nlogic_power_uw = 1.992\n"), 1.992)
        with self.assertRaises(power.PowerError):
            power.logic_power("logic_power_uw = nan\n")
        with self.assertRaises(power.PowerError):
            power.logic_power("")


if __name__ == "__main__":
    unittest.main()
