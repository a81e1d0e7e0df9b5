#!/usr/bin/env python3
"""Checks the sensor value of `make demo` and reports the conversion it ran."""

import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import law  # noqa: E402

LOW, HIGH = 10e3, 10e6
CURRENTS = law.CURRENTS
STEP_UP_V, STEP_DOWN_V = law.threshold_drop('up'), law.threshold_drop('down')
SUFFIX = {'': 1.0, 'k': 1e3, 'K': 1e3, 'M': 1e6, 'meg': 1e6}
VALUE = re.compile(r'^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(k|K|M|meg)?\s*(?:ohm|Ohm)?\s*$')
FIGURE = re.compile(r'^\s*(drop_v|vout_v|code|g|r_ohm)\s*=\s*(\S+)')


class DemoError(Exception):
    pass


def parse(text):
    match = VALUE.match(text)
    if not match:
        raise DemoError(f'R={text!r} is not a resistance (examples: 320k, 1.8M, 56000)')
    value = float(match.group(1)) * SUFFIX[match.group(2) or '']
    if not LOW <= value <= HIGH:
        raise DemoError(f'R={text} is outside 10 kOhm to 10 MOhm')
    return value


def start_current(value):
    """The current index whose decision window holds the drop; where two windows
    overlap, the one whose edges lie farther away in log(R)."""
    for index in range(len(CURRENTS) - 1):
        upper = STEP_DOWN_V / CURRENTS[index]
        lower_next = STEP_UP_V / CURRENTS[index + 1]
        if value < math.sqrt(upper * lower_next):
            return index
    return len(CURRENTS) - 1


def report(value, build):
    pattern = os.path.join(build, '*.sim.ranging', 'spec', 'ranging', f'tt_*rsensor_{value}*', 'run.log')
    logs = glob.glob(pattern)
    if len(logs) != 1:
        raise DemoError(f'expected one run log matching {pattern}, found {len(logs)}')
    figures = {}
    with open(logs[0]) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    missing = [name for name in ('drop_v', 'vout_v', 'code', 'r_ohm') if name not in figures]
    if missing:
        raise DemoError(f'the run printed no {", ".join(missing)}; see {logs[0]}')
    return (f'sensor {value:.6g} Ohm: RANGE {int(figures["code"])}, drop {figures["drop_v"]:.4f} V, '
            f'VOUT {figures["vout_v"]:.4f} V, recovered {figures["r_ohm"]:.6g} Ohm '
            f'({(figures["r_ohm"] / value - 1) * 100:+.2f}%)')


def main(argv):
    try:
        if len(argv) == 2 and argv[0] == '--check':
            value = parse(argv[1])
            print(f'{value:.6g} {start_current(value)}')
        elif len(argv) == 3 and argv[0] == '--report':
            print(report(float(argv[1]), argv[2]))
        else:
            raise DemoError('usage: demo.py --check R | --report VALUE BUILD')
    except (DemoError, ValueError) as error:
        print(f'demo: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
