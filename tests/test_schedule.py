import os
import re
import sys
import unittest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import power  # noqa: E402

PARAM = re.compile(r"^\.param\s+tick\s*=\s*([0-9.]+)u\s*$", re.IGNORECASE)


def shared_tick():
    with open(os.path.join(BENCHES, "schedule.spice")) as handle:
        ticks = [float(match.group(1)) * 1e-6
                 for match in (PARAM.match(line.strip()) for line in handle) if match]
    if len(ticks) != 1:
        raise AssertionError(f"schedule.spice holds {len(ticks)} tick lines, expected one")
    return ticks[0]


class SharedTick(unittest.TestCase):
    # power.py keeps its own constant; it must be the tick that the decks include
    def test_power_matches_the_decks(self):
        self.assertAlmostEqual(power.TICK / shared_tick(), 1.0, delta=1e-7)

    def test_sample_rate(self):
        self.assertAlmostEqual(1.0 / (64 * shared_tick()), 1200.0, delta=1e-3)


if __name__ == "__main__":
    unittest.main()
