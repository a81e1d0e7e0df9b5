#!/usr/bin/env python3
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import law  # noqa: E402

COUNT_NS = 31.25
FRACTIONS = {name: fraction / 1024 for name, fraction in law.FRACTIONS.items()}
FIGURE = re.compile(r'^\s*(t_[a-z0-9]+_ns)\s*=\s*(\S+)\s*$')
NEEDED = ('t_cal5_ns', 't_cal40_ns') + tuple('t_%s_ns' % name for name in FRACTIONS)


class BenchError(Exception):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in NEEDED:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError('%s is not a number: %r' % (name, value))
        if not math.isfinite(number) or number <= 0:
            raise BenchError('%s is not a positive time: %r' % (name, value))
        if name in figures:
            raise BenchError('%s printed twice' % name)
        figures[name] = number
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise BenchError('missing: ' + ', '.join(missing))
    return figures


def worst(values):
    """The value of largest magnitude, the first of equals."""
    return max(values, key=abs)


def landings(figures):
    cal5, cal40 = figures['t_cal5_ns'], figures['t_cal40_ns']

    # the larger residue resolves first
    if not cal5 > cal40:
        raise BenchError('5 mV calibration resolved no later than 40 mV calibration')
    result = {'counts_per_efold': (cal5 - cal40) / math.log(8) / COUNT_NS}
    for name, fraction in FRACTIONS.items():
        threshold = cal5 - fraction * (cal5 - cal40)
        result['landing_%s' % name] = (figures['t_%s_ns' % name] - threshold) / COUNT_NS
    result['landing_counts'] = worst([result['landing_%s' % name] for name in FRACTIONS])
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'run.log')
    try:
        with open(path) as log:
            result = landings(read_figures(log.read()))
    except (OSError, BenchError) as error:
        print('decision: %s' % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print('%s = %.6g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
