import contextlib
import io
import os
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "syn"))

import logic_power  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ctrl_power"
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
           / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")

# pin capacitance (mean of rise and fall, pF) from the typical Liberty
CLK_PIN = (0.004002 + 0.004301) / 2
GATE_PIN = (0.001725 + 0.001830) / 2
D_PIN = (0.001674 + 0.001681) / 2


def run(vcd="gate_pair.dump", parts=("clock_gate=u_gate",), rest="flop", period="100"):
    argv = ["--netlist", str(CASES / "gate_pair.v"), "--liberty", str(LIBERTY), "--top", "gate_pair",
            "--vcd", str(CASES / vcd), "--scope", "tb/dut", "--clock", f"clk:CLK:{period}",
            "--input", "CLK", "--input", "EN", "--input", "D", "--rest", rest]
    for part in parts:
        argv += ["--part", part]
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = logic_power.main(argv)
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


class InputPins(unittest.TestCase):
    def test_known_pin_charge(self):
        # 10 MHz clock, EN falls once, D toggles five times, all in 1 us at 1.8 V
        code, figures = run()
        self.assertEqual(code, 0)
        expected = 1.8 ** 2 * (CLK_PIN * 1e7 + GATE_PIN * 0.5e6 + D_PIN * 2.5e6) * 1e-12 * 1e6
        self.assertAlmostEqual(figures["input_pins_uw"], expected, delta=0.01 * expected)
        self.assertEqual(figures["annotated_pct"], 100.0)

    def test_clock_rate_scales_pin_charge(self):
        _, slow = run()
        _, fast = run(period="50")
        clock_term = 1.8 ** 2 * CLK_PIN * 1e7 * 1e-6
        self.assertAlmostEqual(fast["input_pins_uw"] - slow["input_pins_uw"], clock_term,
                               delta=0.01 * clock_term)


class Split(unittest.TestCase):
    def test_parts_add_up(self):
        _, figures = run()
        cells = figures["logic_power_uw"] - figures["input_pins_uw"]
        self.assertAlmostEqual(figures["clock_gate_uw"] + figures["flop_uw"], cells, delta=1e-3)
        self.assertGreater(figures["clock_gate_uw"], 0.0)
        self.assertGreater(figures["flop_uw"], 0.0)

    def test_either_order(self):
        _, gate_named = run(parts=("clock_gate=u_gate",), rest="flop")
        _, flop_named = run(parts=("flop=u_flop",), rest="clock_gate")
        self.assertNotAlmostEqual(gate_named["clock_gate_uw"], gate_named["flop_uw"], delta=1e-3)
        for name in ("clock_gate_uw", "flop_uw"):
            self.assertAlmostEqual(gate_named[name], flop_named[name], delta=2e-3)


class BadInput(unittest.TestCase):
    def test_missing_vcd(self):
        self.assertEqual(run(vcd="absent.dump")[0], 1)

    def test_unannotated_pins(self):
        self.assertEqual(run(vcd="gate_pair_no_q.dump")[0], 1)

    def test_truncated_vcd(self):
        self.assertEqual(run(vcd="gate_pair_truncated.dump")[0], 1)

    def test_unknown_instance(self):
        self.assertEqual(run(parts=("clock_gate=u_missing",))[0], 1)

    def test_report_without_annotation(self):
        with self.assertRaises(logic_power.PowerError):
            logic_power.parse_report("@annotation\n@groups\n{}\n@end\n", [], [])

    def test_report_with_error(self):
        with self.assertRaises(logic_power.PowerError):
            logic_power.parse_report("@error Error: 804 bad\n", [], [])


if __name__ == "__main__":
    unittest.main()
