#!/usr/bin/env python3
"""Count error of a 14.1 mV residue against the logarithmic interpolation between
the start-up calibration counts, and background against start-up counts."""

import math
import os
import re
import sys

CONVERSION = re.compile(r'^vinlog_conversion kind=(\d+) count=(\d+) time_ns=(\d+)\s*$')
FIGURE = re.compile(r'^\s*(drop_v|vcal_v)\s*=\s*(\S+)')
SAMPLE, CAL5, CAL40 = 1, 2, 3
COUNT_FULL = 511


class LogcalError(Exception):
    pass


def read_log(text):
    conversions, figures = [], {}
    for line in text.splitlines():
        if line.startswith('vinlog_conversion'):
            match = CONVERSION.match(line.strip())
            if not match:
                raise LogcalError(f'cannot read {line.strip()!r}')
            kind, count, time = (int(group) for group in match.groups())
            if kind not in (SAMPLE, CAL5, CAL40) or count > COUNT_FULL:
                raise LogcalError(f'impossible conversion {line.strip()!r}')
            conversions.append((kind, count, time))
            continue
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise LogcalError(f'{match.group(1)} is not a number: {match.group(2)!r}') from error
            if not math.isfinite(value) or value <= 0:
                raise LogcalError(f'{match.group(1)} out of range: {value}')
            figures[match.group(1)] = value
    for name in ('drop_v', 'vcal_v'):
        if name not in figures:
            raise LogcalError(f'no {name} in the log')
    return conversions, figures


def split(conversions):
    """Start-up counts, the first sample's count, and the background counts after it."""
    kinds = [kind for kind, _, _ in conversions]
    if SAMPLE not in kinds:
        raise LogcalError('no sample conversion')
    first = kinds.index(SAMPLE)
    startup = conversions[:first]
    cal5 = [count for kind, count, _ in startup if kind == CAL5]
    cal40 = [count for kind, count, _ in startup if kind == CAL40]
    if len(cal5) != 4 or len(cal40) != 4 or len(startup) != 8:
        raise LogcalError(f'start-up calibration is not four conversions of each: {startup}')
    if COUNT_FULL in cal5 + cal40:
        raise LogcalError('a calibration count never stopped')
    background = conversions[first + 1:]
    return cal5, cal40, conversions[first][1], background


def interpolated(c5, c40, drop, vcal):
    """Count expected for a drop, on the line through the 5 and 40 mV counts in log(residue)."""
    if c5 <= c40:
        raise LogcalError(f'5 mV count {c5} not above the 40 mV count {c40}')
    return c5 - (c5 - c40) * math.log(drop / (vcal / 8)) / math.log(8)


def worst(values):
    """The value of largest magnitude, the first of equals."""
    if not values:
        raise LogcalError('nothing to compare')
    return max(values, key=abs)


def figures(text):
    conversions, values = read_log(text)
    cal5, cal40, sample, background = split(conversions)
    c5, c40 = sum(cal5) / 4, sum(cal40) / 4
    result = {
        'count_err': sample - interpolated(c5, c40, values['drop_v'], values['vcal_v']),
        'c5_count': c5,
        'c40_count': c40,
        'counts_per_efold': (c5 - c40) / math.log(8),
    }
    bg5 = [count - c5 for kind, count, _ in background if kind == CAL5]
    bg40 = [count - c40 for kind, count, _ in background if kind == CAL40]
    if bg5 and bg40:
        result['bg_count_diff'] = worst(bg5 + bg40)
    return result


def main():
    folder = os.environ.get('SIGNOFF_DIR', '.')
    path = os.path.join(folder, 'run.log')
    if not os.path.isfile(path):
        print(f'logcal: missing {path}', file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            result = figures(handle.read())
    except LogcalError as error:
        print(f'logcal: {error}', file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
