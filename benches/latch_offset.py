#!/usr/bin/env python3
import math
import os
import re
import sys

LIMIT_MV = 137.5
STEPS = 10
SPLIT_FLOOR_MV = 0.1
TOLERANCE_MV = 1e-4
ATTENUATION_RANGE = (10.0, 100.0)
TRIAL = re.compile(r'^\s*bisection\s+(\S+)\s+drop_mv\s+(\S+)\s+split_mv\s+(\S+)\s*$')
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
    """Bisection trials as (step, drop, split), and OUTL's steps by drop, all in mV."""
    trials, steps = [], {}
    for line in text.splitlines():
        word = line.split()[0] if line.split() else ''
        if word == 'bisection':
            match = TRIAL.match(line)
            if not match:
                raise BenchError('unreadable line: %r' % line)
            try:
                step = int(match.group(1))
            except ValueError:
                raise BenchError('unreadable line: %r' % line)
            trials.append((step, finite(match.group(2), line), finite(match.group(3), line)))
        elif word == 'attenuation':
            match = STEP.match(line)
            if not match:
                raise BenchError('unreadable line: %r' % line)
            steps[finite(match.group(1), line)] = finite(match.group(2), line) / 1000
    if [trial[0] for trial in trials] != list(range(1, STEPS + 1)):
        raise BenchError('expected steps 1 to %d, found %s' % (STEPS, [trial[0] for trial in trials]))
    if len(steps) != 2 or 0.0 not in steps:
        raise BenchError('expected OUTL steps for no drop and one drop, found %s' % sorted(steps))
    return trials, steps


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


def offset_drop_mv(trials):
    low, high = -LIMIT_MV, LIMIT_MV
    for step, drop, split in trials:
        if abs(drop - (low + high) / 2) > TOLERANCE_MV:
            raise BenchError('step %d tried %g mV, not the middle of %g to %g' % (step, drop, low, high))
        if abs(split) < SPLIT_FLOOR_MV:
            raise BenchError('step %d left the latch undecided (%g mV)' % (step, split))

        # OUTR above OUTL: resolved the way the residue drives
        if split > 0:
            high = drop
        else:
            low = drop
    if low <= -LIMIT_MV + TOLERANCE_MV or high >= LIMIT_MV - TOLERANCE_MV:
        raise BenchError('offset outside +-%g mV of drop' % LIMIT_MV)
    return (low + high) / 2


def figures(trials, steps):
    gain = attenuation(steps)
    return {'offset_mv': offset_drop_mv(trials) / gain, 'attenuation': gain,
            'last_step_uv': 1000 * 2 * LIMIT_MV / 2 ** STEPS / gain}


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
