#!/usr/bin/env python3
import math
import os
import re
import sys

ATTENUATION = 27.5
LIMIT_MV = 137.5
STEPS = 10
SPLIT_FLOOR_MV = 1.0
TOLERANCE_MV = 1e-3
TRIAL = re.compile(r'^\s*bisection\s+(\S+)\s+drop_mv\s+(\S+)\s+split_mv\s+(\S+)\s*$')


class BenchError(Exception):
    pass


def read_trials(text):
    trials = []
    for line in text.splitlines():
        if not line.lstrip().startswith('bisection'):
            continue
        match = TRIAL.match(line)
        if not match:
            raise BenchError('unreadable line: %r' % line)
        try:
            step, drop, split = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError:
            raise BenchError('unreadable line: %r' % line)
        if not (math.isfinite(drop) and math.isfinite(split)):
            raise BenchError('not finite: %r' % line)
        trials.append((step, drop, split))
    if [trial[0] for trial in trials] != list(range(1, STEPS + 1)):
        raise BenchError('expected steps 1 to %d, found %s' % (STEPS, [trial[0] for trial in trials]))
    return trials


def offset_mv(trials):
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
        raise BenchError('offset outside +-%g mV of residue' % (LIMIT_MV / ATTENUATION))
    return (low + high) / 2 / ATTENUATION


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'run.log')
    try:
        with open(path) as log:
            offset = offset_mv(read_trials(log.read()))
    except (OSError, BenchError) as error:
        print('latch_offset: %s' % error, file=sys.stderr)
        return 1
    print('offset_mv = %.6g' % offset)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
