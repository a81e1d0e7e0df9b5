#!/usr/bin/env python3
import math
import os
import re
import sys

COUNT_NS = 31.25
RESIDUE_MV = 14.1
FIGURE = re.compile(r'^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$')
NEEDED = ('t_cal5_ns', 't_cal40_ns', 't_5mv_ns', 't_14mv_ns', 't_40mv_ns')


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
        if not math.isfinite(number):
            raise BenchError('%s is not finite: %r' % (name, value))
        if name in figures:
            raise BenchError('%s printed twice' % name)
        figures[name] = number
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise BenchError('missing: ' + ', '.join(missing))
    return figures


def derive(figures):
    t5, t40 = figures['t_5mv_ns'], figures['t_40mv_ns']
    cal5, cal40 = figures['t_cal5_ns'], figures['t_cal40_ns']
    if min(t5, t40, cal5, cal40, figures['t_14mv_ns']) <= 0:
        raise BenchError('a conversion time is not positive')

    # the larger residue must resolve first
    if not t5 > t40:
        raise BenchError('5 mV resolved no later than 40 mV')
    if not cal5 > cal40:
        raise BenchError('5 mV calibration resolved no later than 40 mV calibration')

    tau_ns = (t5 - t40) / math.log(8)
    fraction = math.log(RESIDUE_MV / 5) / math.log(8)
    interpolated = cal5 + (cal40 - cal5) * fraction
    return {
        'tau_us': tau_ns / 1000,
        'counts_per_efold': tau_ns / COUNT_NS,
        'count_err': (figures['t_14mv_ns'] - interpolated) / COUNT_NS,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'run.log')
    try:
        with open(path) as log:
            derived = derive(read_figures(log.read()))
    except (OSError, BenchError) as error:
        print('latch_char: %s' % error, file=sys.stderr)
        return 1
    for name, value in derived.items():
        print('%s = %.6g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
