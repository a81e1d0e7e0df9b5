import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "syn"))

import vinlog_ctrl_flow as flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ctrl_flow"


class RouteLog(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(flow.route_violations((CASES / "route_clean.log").read_text()), 0)
        self.assertEqual(flow.route_violations((CASES / "route_dirty.log").read_text()), 3)

    def test_unfinished_route_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations((CASES / "route_unfinished.log").read_text())

    def test_empty_log_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations("")


class Slack(unittest.TestCase):
    def test_known_slacks_and_sign(self):
        setup, hold = flow.worst_slacks((CASES / "sta_corner.txt").read_text())
        self.assertEqual(setup, 24.491)
        self.assertEqual(hold, -0.0312)

    def test_missing_hold_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks((CASES / "sta_missing_hold.txt").read_text())

    def test_worst_in_either_order(self):
        slow_worse = {"slow": (1.0, 0.3), "fast": (2.0, 0.1)}
        fast_worse = {"slow": (2.0, 0.1), "fast": (1.0, 0.3)}
        self.assertEqual(flow.worst_over_corners(slow_worse), (1.0, 0.1))
        self.assertEqual(flow.worst_over_corners(fast_worse), (1.0, 0.1))

    def test_worst_over_three_corners(self):
        slacks = {"slow": (1.0, 0.3), "fast_hot": (2.0, 0.2), "fast_cold": (2.1, 0.05)}
        self.assertEqual(flow.worst_over_corners(slacks), (1.0, 0.05))

    def test_no_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_over_corners({})


class Corners(unittest.TestCase):
    def test_both_fast_libraries_and_the_slow_one(self):
        self.assertEqual(sorted(flow.CORNERS.values()), [
            "sky130_fd_sc_hd__ff_100C_1v95.lib",
            "sky130_fd_sc_hd__ff_n40C_1v95.lib",
            "sky130_fd_sc_hd__ss_n40C_1v60.lib",
        ])

    def test_flow_repairs_the_corners_it_is_timed_at(self):
        config = (ROOT / "syn" / "flow" / "config.mk").read_text()
        names = re.search(r"^export CORNERS = (.+)$", config, re.M).group(1).split()
        self.assertEqual(names, list(flow.CORNERS))
        for name, liberty in flow.CORNERS.items():
            line = re.search(rf"^export {name.upper()}_LIB_FILES = (.+)$", config, re.M)
            self.assertIsNotNone(line, name)
            self.assertTrue(line.group(1).endswith("/" + liberty), name)


if __name__ == "__main__":
    unittest.main()
