#!/usr/bin/env python3
import math
import os
import re
import sys

CONVERSION = re.compile(r'^vinlog_conversion kind=(\d+) count=(\d+) time_ns=(\d+)\s*$')
RESOLVE = re.compile(r'^conversion (\d+) resolve_ns (\S+)\s*$')
FIGURE = re.compile(r'^\s*(\w+)\s*=\s*(\S+)')
SAMPLE, CAL5, CAL40 = 1, 2, 3
COUNT_FULL = 511
COUNT_NS = 31.25


class LogcalError(Exception):
    pass


def number(name, text):
    try:
        value = float(text)
    except ValueError as error:
        raise LogcalError(f'{name} is not a number: {text!r}') from error
    if not math.isfinite(value) or value <= 0:
        raise LogcalError(f'{name} out of range: {value}')
    return value


def read_conversions(text):
    """Each conversion line of the controller, as (kind, count), in order."""
    # without an operating point the bias is still settling as calibration starts
    if 'Transient op started' in text:
        raise LogcalError('the run found no operating point')
    conversions = []
    for line in text.splitlines():
        if not line.startswith('vinlog_conversion'):
            continue
        match = CONVERSION.match(line.strip())
        if not match:
            raise LogcalError(f'cannot read {line.strip()!r}')
        kind, count, _ = (int(group) for group in match.groups())
        if kind not in (SAMPLE, CAL5, CAL40) or count > COUNT_FULL:
            raise LogcalError(f'impossible conversion {line.strip()!r}')
        conversions.append((kind, count))
    return conversions


def read_figures(text, names):
    """The named figures that the deck printed, each a positive number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            figures[match.group(1)] = number(match.group(1), match.group(2))
    for name in names:
        if name not in figures:
            raise LogcalError(f'no {name} in the log')
    return figures


def read_log(text):
    """Conversions as (kind, count, resolve time in ns), with the figures."""
    conversions = read_conversions(text)
    resolves = {}
    for line in text.splitlines():
        if line.startswith('conversion '):
            match = RESOLVE.match(line.strip())
            if not match:
                raise LogcalError(f'cannot read {line.strip()!r}')
            resolves[int(match.group(1))] = number('resolve_ns', match.group(2))
    figures = read_figures(text, ('drop_v', 'vcal_v'))
    if sorted(resolves) != list(range(1, len(conversions) + 1)):
        raise LogcalError(f'{len(conversions)} conversions but resolve times for {sorted(resolves)}')
    return [(kind, count, resolves[k + 1]) for k, (kind, count) in enumerate(conversions)], figures


def split(conversions):
    """Start-up conversions of each residue, then the samples and background conversions after them."""
    kinds = [kind for kind, _, _ in conversions]
    if SAMPLE not in kinds:
        raise LogcalError('no sample conversion')
    first = kinds.index(SAMPLE)
    startup = conversions[:first]
    cal5 = [conversion for conversion in startup if conversion[0] == CAL5]
    cal40 = [conversion for conversion in startup if conversion[0] == CAL40]
    if len(cal5) != 4 or len(cal40) != 4 or len(startup) != 8:
        raise LogcalError(f'start-up calibration is not four conversions of each: {startup}')
    if COUNT_FULL in [count for _, count, _ in startup]:
        raise LogcalError('a calibration count never stopped')
    later = conversions[first:]
    return cal5, cal40, [c for c in later if c[0] == SAMPLE], [c for c in later if c[0] != SAMPLE]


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


def mean(values):
    return sum(values) / len(values)


def figures(text):
    conversions, values = read_log(text)
    cal5, cal40, samples, background = split(conversions)
    drop, vcal = values['drop_v'], values['vcal_v']

    # counts as the controller sees them, and resolve times in counts unquantized
    c5, c40 = mean([count for _, count, _ in cal5]), mean([count for _, count, _ in cal40])
    t5, t40 = (mean([time for _, _, time in group]) / COUNT_NS for group in (cal5, cal40))
    result = {
        'count_err': worst([count - interpolated(c5, c40, drop, vcal) for _, count, _ in samples]),
        'count_err_fine': worst([time / COUNT_NS - interpolated(t5, t40, drop, vcal) for _, _, time in samples]),
        'samples': len(samples),
        'c5_count': c5,
        'c40_count': c40,
        'counts_per_efold': (c5 - c40) / math.log(8),
    }
    bg5 = [(count - c5, time / COUNT_NS - t5) for kind, count, time in background if kind == CAL5]
    bg40 = [(count - c40, time / COUNT_NS - t40) for kind, count, time in background if kind == CAL40]
    if bg5 and bg40:
        result['bg_count_diff'] = worst([count for count, _ in bg5 + bg40])
        result['bg_count_diff_fine'] = worst([fine for _, fine in bg5 + bg40])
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
