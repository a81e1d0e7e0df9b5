#!/usr/bin/env python3
import math
import os
import re
import sys

LIMIT_MV = 137.5
SPLITS_MV = (25.0, 50.0)
TAU_RANGE_NS = (100.0, 10000.0)
ATTENUATION_RANGE = (10.0, 100.0)
RESOLVE = re.compile(r'^\s*resolve\s+attempt\s+(\S+)\s+drop_mv\s+(\S+)\s+'
                     r'(?:split_mv\s+(\S+)\s+resolve_ns\s+(\S+)|(undecided))\s*$')
STEP = re.compile(r'^\s*attenuation\s+drop_mv\s+(\S+)\s+step_uv\s+(\S+)\s*$')


class BenchError(Exception):
    pass


def finite(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError('unreadable line: %r' % line)
    if not math.isfinite(value):
        raise BenchError('not finite: %r' % line)
    return value


def read_log(text):
    """Resolve times by attempt, drop and signed split, and OUTL's steps by drop; mV and ns."""
    attempts, steps = {}, {}
    for line in text.splitlines():
        word = line.split()[0] if line.split() else ''
        if word == 'resolve':
            match = RESOLVE.match(line)
            if not match:
                raise BenchError('unreadable line: %r' % line)
            try:
                attempt = int(match.group(1))
            except ValueError:
                raise BenchError('unreadable line: %r' % line)
            times = attempts.setdefault(attempt, {}).setdefault(finite(match.group(2), line), {})
            split = 'undecided' if match.group(5) else finite(match.group(3), line)
            if split in times:
                raise BenchError('repeated line: %r' % line)
            times[split] = True if match.group(5) else finite(match.group(4), line)
        elif word == 'attenuation':
            match = STEP.match(line)
            if not match:
                raise BenchError('unreadable line: %r' % line)
            steps[finite(match.group(1), line)] = finite(match.group(2), line) / 1000
    if not attempts or sorted(attempts) != list(range(1, len(attempts) + 1)):
        raise BenchError('expected attempts from 1 on, found %s' % sorted(attempts))
    if len(steps) != 2 or 0.0 not in steps:
        raise BenchError('expected OUTL steps for no drop and one drop, found %s' % sorted(steps))
    return attempts, steps


def attenuation(steps):
    """Drop over residue, from OUTL's steps with and without the drop."""
    drop = max(steps, key=abs)
    change = steps[drop] - steps[0.0]

    # the residue pulls OUTL down
    if drop * change >= 0:
        raise BenchError('OUTL did not fall with the drop (%g mV for %g mV)' % (change, drop))
    value = -drop / change
    if not ATTENUATION_RANGE[0] <= value <= ATTENUATION_RANGE[1]:
        raise BenchError('attenuation %g outside %g to %g' % ((value,) + ATTENUATION_RANGE))
    return value


def resolved(drop, times):
    """Direction of a conversion and its times at the two splits."""
    if 'undecided' in times:
        raise BenchError('the latch was undecided at %g mV' % drop)
    for direction in (1, -1):
        if sorted(times) == sorted(direction * split for split in SPLITS_MV):
            early, late = (times[direction * split] for split in SPLITS_MV)
            if not 0 < early < late:
                raise BenchError('times at %g mV out of order: %g and %g ns' % (drop, early, late))
            return direction, early, late
    raise BenchError('expected splits of %s mV one way at %g mV, found %s' % (SPLITS_MV, drop, sorted(times)))


def offset_drop_mv(attempts):
    """Drop that balances the latch, and tau, from the last attempt's pair.

    Each conversion follows t = a + tau ln(split / |drop - offset|). Tau is the
    slope between the two splits; the pair's times at the later split then give
    the ratio of the pair's distances from the offset.
    """
    pair = attempts[max(attempts)]
    if len(pair) != 2:
        raise BenchError('expected two drops in the last attempt, found %s' % sorted(pair))
    conversions = {drop: resolved(drop, times) for drop, times in pair.items()}
    up = [drop for drop, conversion in conversions.items() if conversion[0] > 0]
    down = [drop for drop, conversion in conversions.items() if conversion[0] < 0]
    if len(up) != 1 or len(down) != 1 or up[0] <= down[0]:
        raise BenchError('the last pair does not lie either side of the offset: %s'
                         % {drop: conversion[0] for drop, conversion in conversions.items()})

    slopes = [(late - early) / math.log(SPLITS_MV[1] / SPLITS_MV[0]) for _, early, late in conversions.values()]
    tau = sum(slopes) / len(slopes)
    if not TAU_RANGE_NS[0] <= tau <= TAU_RANGE_NS[1]:
        raise BenchError('tau %g ns outside %g to %g' % ((tau,) + TAU_RANGE_NS))
    ratio = math.exp((conversions[down[0]][2] - conversions[up[0]][2]) / tau)
    offset = (up[0] + ratio * down[0]) / (1 + ratio)
    if abs(offset) >= LIMIT_MV:
        raise BenchError('offset %g mV outside +-%g mV of drop' % (offset, LIMIT_MV))
    return offset, tau


def figures(attempts, steps):
    gain = attenuation(steps)
    offset, tau = offset_drop_mv(attempts)
    return {'offset_mv': offset / gain, 'attenuation': gain, 'tau_us': tau / 1000}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'run.log')
    try:
        with open(path) as log:
            result = figures(*read_log(log.read()))
    except (OSError, BenchError) as error:
        print('latch_offset: %s' % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print('%s = %.6g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
