#!/usr/bin/env python3
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import law  # noqa: E402

COUNT_NS = 31.25
FRACTIONS = {name: fraction / 1024 for name, fraction in law.FRACTIONS.items()}
FIGURE = re.compile(r'^\s*(t_[a-z0-9_]+_ns)\s*=\s*(\S+)\s*$')
NEEDED = ('t_cal5_ns', 't_cal40_ns', 't_cal5_after40_ns') + tuple('t_%s_ns' % name for name in FRACTIONS)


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


def startup_cal5(figures):
    """The start-up mean of the 5 mV time: one conversion after idle, three after a
    40 mV conversion."""
    return (figures['t_cal5_ns'] + 3 * figures['t_cal5_after40_ns']) / 4


def landings(figures):
    """Each threshold residue's time against its interpolation, in counts, with the
    thresholds of the running means (every 5 mV conversion after idle) and of the
    start-up sums."""
    cal40 = figures['t_cal40_ns']
    result = {}
    for prefix, cal5 in (('landing', figures['t_cal5_ns']), ('landing_startup', startup_cal5(figures))):
        # the larger residue resolves first
        if not cal5 > cal40:
            raise BenchError('5 mV calibration resolved no later than 40 mV calibration')
        for name, fraction in FRACTIONS.items():
            threshold = cal5 - fraction * (cal5 - cal40)
            result['%s_%s' % (prefix, name)] = (figures['t_%s_ns' % name] - threshold) / COUNT_NS
    result['counts_per_efold'] = (figures['t_cal5_ns'] - cal40) / math.log(8) / COUNT_NS
    result['landing_counts'] = worst([value for name, value in result.items() if name.startswith('landing')])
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
