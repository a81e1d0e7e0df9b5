import os
import sys
import unittest
from unittest import mock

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


class Window(unittest.TestCase):
    """The controller's record of one period at 10 kOhm from index 0: the last latch
    conversion (the 40 mV calibration) ends at tick 23, so the window is 25 ticks."""

    def test_known_window(self):
        rows = power.read_record(case("power_record.txt"))
        self.assertEqual(power.active_ticks(rows), 25)

    def test_deck_integrates_the_window(self):
        rows = power.read_record(case("power_record.txt"))
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}):
            text = power.deck(rows, 1.8, 25, 10e3)
        end = power.T0 + 25 * power.TICK
        self.assertIn(f"to={end:.9g}", text)
        self.assertIn(f"from={end + 2 * power.TICK:.9g} to={end + 4 * power.TICK:.9g}", text)

    def test_line_moving_in_the_idle_window_fails(self):
        rows = power.read_record(case("power_record_idle_move.txt"))
        with self.assertRaisesRegex(power.PowerError, r"VALID moves at tick 40\.000, inside the idle window"):
            power.active_ticks(rows)

    def test_line_left_changed_at_the_period_end_fails(self):
        rows = power.read_record(case("power_record.txt"))
        bit = power.NAMES.index("STEP")
        rows[5:] = [(t, b[:bit] + "1" + b[bit + 1:]) for t, b in rows[5:]]
        with self.assertRaisesRegex(power.PowerError, r"STEP ends the period other than it started"):
            power.active_ticks(rows)

    def test_no_conversion_fails(self):
        rows = [(0.0, "0" * 31), (1e-6, "1" + "0" * 30), (2e-6, "0" * 31)]
        with self.assertRaisesRegex(power.PowerError, "no latch conversion"):
            power.active_ticks(rows)

    def test_conversion_too_late_to_measure_idle_fails(self):
        lat_en = power.NAMES.index("LAT_EN")
        on = "0" * lat_en + "1" + "0" * (30 - lat_en)
        rows = [(0.0, "0" * 31), (1e-6, on), (61 * power.TICK, "0" * 31)]
        with self.assertRaisesRegex(power.PowerError, "no idle window"):
            power.active_ticks(rows)

    def test_missing_record_fails(self):
        for text in ("", "model_errors = 0\n"):
            with self.assertRaises(power.PowerError):
                power.read_record(text)

    def test_truncated_record_fails(self):
        with self.assertRaisesRegex(power.PowerError, "states no tick_ns"):
            power.read_record(case("power_record_truncated.txt"))

    def test_garbled_record_fails(self):
        with self.assertRaises(power.PowerError):
            power.read_record(case("power_lines_garbled.txt"))
        text = case("power_record.txt").replace("period_ns = 833333.333", "period_ns = 820312.5")
        with self.assertRaisesRegex(power.PowerError, "not one sample period"):
            power.read_record(text)


class Sum(unittest.TestCase):
    def test_known_total(self):
        period = power.TICKS * power.TICK
        idle_time = (power.TICKS - 25) * power.TICK
        # 1 uA idle and 10 pC of active charge at 1.8 V
        analog, whole = power.total(-10e-12, -1e-6, 2.0, 1.8, 25)
        expected = 1.8 * (10e-12 + 1e-6 * idle_time) / period * 1e6
        self.assertAlmostEqual(analog, expected)
        self.assertAlmostEqual(whole, expected + 2.0)

    def test_longer_window_leaves_less_idle(self):
        short = power.total(-10e-12, -1e-6, 0.0, 1.8, 25)[0]
        long = power.total(-10e-12, -1e-6, 0.0, 1.8, 35)[0]
        self.assertAlmostEqual(short - long, 1.8 * 1e-6 * 10 / power.TICKS * 1e6)

    def test_doubling_idle_raises(self):
        low = power.total(-10e-12, -1e-6, 0.0, 1.8, 25)[0]
        high = power.total(-10e-12, -2e-6, 0.0, 1.8, 25)[0]
        self.assertGreater(high, 1.5 * low)

    def test_wrong_sign_fails(self):
        with self.assertRaises(power.PowerError):
            power.total(10e-12, 1e-6, 0.0, 1.8, 25)

    def test_window_outside_the_period_fails(self):
        for active in (0, power.TICKS):
            with self.assertRaises(power.PowerError):
                power.total(-10e-12, -1e-6, 0.0, 1.8, active)

    def test_logic_report(self):
        self.assertAlmostEqual(power.logic_power("x\nlogic_power_uw = 1.992\n"), 1.992)
        with self.assertRaises(power.PowerError):
            power.logic_power("logic_power_uw = nan\n")
        with self.assertRaises(power.PowerError):
            power.logic_power("")


class Sensor(unittest.TestCase):
    def test_default_is_10_kohm(self):
        self.assertEqual(power.sensor_ohm({}), 10e3)
        self.assertEqual(power.sensor_ohm({"POWER_SENSOR_OHM": ""}), 10e3)

    def test_variable(self):
        self.assertEqual(power.sensor_ohm({"POWER_SENSOR_OHM": "5.12e6"}), 5.12e6)
        self.assertEqual(power.sensor_ohm({"POWER_SENSOR_OHM": "80000"}), 80e3)

    def test_garbled_variable_fails(self):
        for text in ("80k", "nan", "0", "-20000", "inf"):
            with self.assertRaises(power.PowerError):
                power.sensor_ohm({"POWER_SENSOR_OHM": text})

    def test_index_of_each_window(self):
        for index, ohm in enumerate((20e3, 80e3, 320e3, 1.28e6, 5.12e6)):
            self.assertEqual(power.range_index(ohm), index)
        self.assertEqual(power.range_index(10e3), 0)
        self.assertEqual(power.range_index(40e3), 1)
        self.assertEqual(power.range_index(9.7e6), 4)

    def test_sensor_outside_every_window_fails(self):
        for ohm in (8e3, 10e6):
            with self.assertRaisesRegex(power.PowerError, "no current"):
                power.range_index(ohm)

    def test_run_states_its_sensor(self):
        text = "sensor_ohm = 5120000.000\nrange_init = 4\n"
        power.check_sensor(text, 5.12e6, 4)
        with self.assertRaisesRegex(power.PowerError, "not 2.56e\\+06"):
            power.check_sensor(text, 2.56e6, 4)
        with self.assertRaisesRegex(power.PowerError, "not 3"):
            power.check_sensor(text, 5.12e6, 3)
        for broken in ("range_init = 4\n", "sensor_ohm = 5.12M\nrange_init = 4\n"):
            with self.assertRaisesRegex(power.PowerError, "states no sensor_ohm"):
                power.check_sensor(broken, 5.12e6, 4)

    def test_deck_takes_the_sensor(self):
        rows = power.read_record(case("power_record.txt"))
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}):
            self.assertIn("\nrsens sp sbot 10000\n", power.deck(rows, 1.8, 25, 10e3))
            self.assertIn("\nrsens sp sbot 5120000\n", power.deck(rows, 1.8, 25, 5.12e6))


class Settled(unittest.TestCase):
    """The controller's record at 5.12 MOhm from index 4: its calibration conversions
    follow the main tick at 24, so the last one ends at tick 42 and the window is 44
    ticks, where index 0 gives 25."""

    def test_known_window_at_index_4(self):
        rows = power.read_record(case("power_record_c4.txt"))
        power.check_settled(rows, 4)
        self.assertEqual(power.active_ticks(rows), 44)

    def test_index_0_record(self):
        rows = power.read_record(case("power_record.txt"))
        power.check_settled(rows, 0)
        with self.assertRaisesRegex(power.PowerError, "not 01111 for index 1"):
            power.check_settled(rows, 1)

    def test_index_4_record_is_not_index_3(self):
        rows = power.read_record(case("power_record_c4.txt"))
        with self.assertRaisesRegex(power.PowerError, "IDAC_EN 00001, not 00011"):
            power.check_settled(rows, 3)

    def test_stepping_period_fails(self):
        rows = power.read_record(case("power_record.txt"))
        bit = power.NAMES.index("STEP")
        rows[10:12] = [(t, b[:bit] + "1" + b[bit + 1:]) for t, b in rows[10:12]]
        with self.assertRaisesRegex(power.PowerError, "STEP is asserted"):
            power.check_settled(rows, 0)

    def test_record_that_never_drives_the_sensor_fails(self):
        rows = [(0.0, "0" * 31), (1e-6, "0" * 31)]
        with self.assertRaisesRegex(power.PowerError, "never"):
            power.check_settled(rows, 0)


if __name__ == "__main__":
    unittest.main()
