import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
sys.path.insert(0, HERE)
import amp_loop  # noqa: E402
import gbuf_loop  # noqa: E402
from test_amp_loop import expected, probe  # noqa: E402

CASES = os.path.join(HERE, "cases")
FREQUENCY = np.logspace(1, 9, 161)


def line_loop(ugf, cx=45e-12, cin=0.1e-12, gain_dc=1e3):
    """Second pole at the unity-gain frequency of the first: PM = 51.83 degrees."""
    omega = 2 * np.pi * ugf
    gm = omega * (cx + cin)
    return dict(gm=gm, p2=omega, gx=gm / gain_dc, cx=cx, cin=cin)


def netlist():
    with open(os.path.join(CASES, "gbuf_loop_netlist.spice")) as handle:
        return handle.read()


def write_loops(folder, ugfs):
    for code, ugf in zip(gbuf_loop.CODES, ugfs):
        v_return, v_drive, i_probe = probe(FREQUENCY, **line_loop(ugf))
        for name, first in (("loopv", v_return), ("loopi", i_probe)):
            columns = [FREQUENCY, first.real, first.imag, FREQUENCY, v_drive.real, v_drive.imag]
            np.savetxt(os.path.join(folder, f"{name}_{code}"), np.column_stack(columns), fmt="%.10e")


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("X")}


class ProbedCell(unittest.TestCase):
    def test_break_at_the_drive_switch(self):
        cell, cut = gbuf_loop.probed_cell(netlist())
        self.assertEqual(cut, 2)
        nodes = devices(cell)
        self.assertEqual(nodes["XMS3N"], ["bout_sw", "GBUF_EN", "VB", "VSS"])
        self.assertEqual(nodes["XMS3P"], ["VB", "GBUF_EN_N", "bout_sw", "VDD"])

    def test_other_devices_keep_the_output(self):
        cell, _ = gbuf_loop.probed_cell(netlist())
        nodes = devices(cell)
        self.assertEqual(nodes["XMS2N"], ["bout", "GBUF_EN_N", "azn", "VSS"])
        self.assertEqual(nodes["XMBI2"], ["bout", "azn", "bt", "VSS"])
        self.assertEqual(nodes["XMBL2"], ["bout", "bn", "VDD", "VDD"])

    def test_ports_and_name(self):
        cell, _ = gbuf_loop.probed_cell(netlist())
        header = cell.splitlines()[0].split()
        self.assertEqual(header[:3], [".subckt", "vinlog_bias_probe", "VDD"])
        self.assertEqual(header[-3:], ["bout", "bout_sw", "azn"])
        self.assertEqual(len(header), 2 + 17 + 3)
        self.assertEqual(cell.splitlines()[-1], ".ends vinlog_bias_probe")
        self.assertNotIn("\n+", cell)

    def test_no_drive_switch(self):
        text = "\n".join(line for line in gbuf_loop.logical_lines(netlist()) if not line.startswith("XMS3"))
        with self.assertRaises(gbuf_loop.NetlistError):
            gbuf_loop.probed_cell(text)

    def test_missing_cell(self):
        with self.assertRaises(gbuf_loop.NetlistError):
            gbuf_loop.probed_cell(netlist().replace(".subckt vinlog_bias ", ".subckt vinlog_other "))

    def test_missing_ends(self):
        with self.assertRaises(gbuf_loop.NetlistError):
            gbuf_loop.probed_cell(netlist().replace(".ends", "*"))


class Deck(unittest.TestCase):
    def test_groups_follow_the_code(self):
        text = gbuf_loop.deck("* cell", "header.spice", "cells.spice", 1.8)
        for k in range(5):
            self.assertIn(f"ve{k} e{k} 0 {{code <= {4 - k} ? 1.8 : 0}}", text)
        self.assertIn("vprobe bout_sw bout dc 0 ac 0", text)
        self.assertIn("iprobe 0 bout_sw dc 0 ac 0", text)
        self.assertIn("foreach c 0 4", text)
        self.assertIn("set num_threads=1", text)


class Figures(unittest.TestCase):
    def test_known_loops(self):
        with tempfile.TemporaryDirectory() as folder:
            write_loops(folder, (150e3, 100e3))
            lines = gbuf_loop.figures(folder)
        values = [float(line.split(" = ")[1]) for line in lines]
        self.assertEqual([line.split(" = ")[0] for line in lines], ["pm_deg", "ugf_khz"] * 2)
        for index, ugf in enumerate((150e3, 100e3)):
            crossing, margin = expected(ugf)
            self.assertAlmostEqual(values[2 * index], margin, delta=0.5)
            self.assertAlmostEqual(values[2 * index + 1] / (crossing / 1e3), 1.0, delta=0.01)

    def test_missing_code(self):
        with tempfile.TemporaryDirectory() as folder:
            write_loops(folder, (150e3, 100e3))
            os.remove(os.path.join(folder, "loopi_4"))
            with self.assertRaises(amp_loop.LoopError):
                gbuf_loop.figures(folder)

    def test_garbled(self):
        with self.assertRaises(amp_loop.LoopError):
            gbuf_loop.figures(os.path.join(CASES, "gbuf_loop_garbled"))

    def test_exit_without_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            write_loops(folder, (150e3, 100e3))
            env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
            env["SIGNOFF_DIR"] = folder
            result = subprocess.run([sys.executable, os.path.join(BENCHES, "gbuf_loop.py")],
                                    env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
