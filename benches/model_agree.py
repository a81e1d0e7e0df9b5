#!/usr/bin/env python3
"""The model's count law against the transistors' counter codes.

The law is fitted on the 5 and 40 mV start-up conversions alone and predicts the
codes of the other 40 mV-path conversions, whose VCAL gives residues between the
two, and of the first sample.
The counter's phase is known only as far as the fitted conversions bound it, so
a prediction is the codes that the law's time gives over that interval.
"""

import math
import os
import re
import sys

from logcal import CAL5, CAL40, CONVERSION, COUNT_FULL, COUNT_NS, SAMPLE, LogcalError
from logcal import number

RESOLVE = re.compile(r'^conversion (\d+) resolve_ns (\S+) vcal_v (\S+) drop_v (\S+)$')
UNITS = 8



def read_log(text):
    """Conversions in order, as (kind, code, resolve time in counts, drop or drop equivalent).
    A calibration's drop equivalent is VCAL on one unit or on all eight; a sample's is its drop."""
    codes, resolves = [], {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith('vinlog_conversion'):
            match = CONVERSION.match(line)
            if not match:
                raise LogcalError(f'cannot read {line!r}')
            kind, code = int(match.group(1)), int(match.group(2))
            if kind not in (SAMPLE, CAL5, CAL40) or code > COUNT_FULL:
                raise LogcalError(f'impossible conversion {line!r}')
            codes.append((kind, code))
        elif line.startswith('conversion '):
            match = RESOLVE.match(line)
            if not match:
                raise LogcalError(f'cannot read {line!r}')
            resolves[int(match.group(1))] = match.group(2, 3, 4)
    if not codes:
        raise LogcalError('no conversion in the log')
    if sorted(resolves) != list(range(1, len(codes) + 1)):
        raise LogcalError(f'{len(codes)} conversions but resolve times for {sorted(resolves)}')
    result = []
    for k, (kind, code) in enumerate(codes):
        resolve_ns, vcal, drop = resolves[k + 1]
        time = number('resolve_ns', resolve_ns) / COUNT_NS
        if kind == SAMPLE:
            result.append((kind, code, time, number('drop_v', drop)))
        else:
            vcal = number('vcal_v', vcal)
            result.append((kind, code, time, vcal / UNITS if kind == CAL5 else vcal))
    return result


def split(conversions):
    """The fit conversions (start-up 5 mV ones and the first 40 mV one) and the compared
    ones (the other 40 mV-path conversions and the samples)."""
    cal5 = [c for c in conversions if c[0] == CAL5]
    cal40 = [c for c in conversions if c[0] == CAL40]
    samples = [c for c in conversions if c[0] == SAMPLE]
    if len(cal5) < 4 or len(cal40) < 2:
        raise LogcalError(f'{len(cal5)} 5 mV and {len(cal40)} 40 mV conversions, too few')
    return cal5[:4] + cal40[:1], cal40[1:] + samples


def phase(fitted):
    """The interval of offsets u with code = floor(time + u) on every fitted conversion,
    or their mean give or take nothing if no single u fits them all."""
    low = max(code - time for _, code, time, _ in fitted)
    high = min(code - time + 1 for _, code, time, _ in fitted)
    if low < high:
        return low, high
    middle = sum(code - time for _, code, time, _ in fitted) / len(fitted) + 0.5
    return middle, middle


def codes(time, offsets):
    """The codes that a time gives over an interval of offsets."""
    low, high = offsets
    return math.floor(time + low), max(math.floor(time + low), math.ceil(time + high) - 1)


def miss(code, predicted):
    """How far a code lies outside the predicted codes, signed as prediction minus code."""
    low, high = predicted
    if code < low:
        return low - code
    if code > high:
        return high - code
    return 0


def worst(values):
    """The value of largest magnitude, the first of equals."""
    return max(values, key=abs)


def figures(text):
    """The figures, or the 5 mV code alone when a fitted conversion never resolved
    in its window, so that its resolve time means nothing and no law can be fitted."""
    fitted, compared = split(read_log(text))
    five = [c for c in fitted if c[0] == CAL5]
    forty = [c for c in fitted if c[0] == CAL40]
    if COUNT_FULL in [code for _, code, _, _ in fitted]:
        print('model_agree: a calibration count saturated, so no law is fitted', file=sys.stderr)
        return {'c5_code': max(code for _, code, _, _ in five)}
    v5 = sum(v for *_, v in five) / len(five)
    v40 = forty[0][3]
    t5 = sum(t for _, _, t, _ in five) / len(five)
    t40 = forty[0][2]
    if not t5 > t40:
        raise LogcalError('the 5 mV conversions resolved no later than the 40 mV one')
    slope = (t5 - t40) / math.log(v40 / v5)
    offsets = phase(fitted)

    result = {'counts_per_efold': slope, 'c5_code': max(code for _, code, _, _ in five)}
    diffs, errors = [], []
    for _, code, time, drop in compared:
        model_time = t5 - slope * math.log(drop / v5)
        predicted = codes(model_time, offsets)
        residue = f'{drop / 27.5 * 1e3:.1f}'.replace('.', 'mv')
        result[f'code_{residue}'] = code
        result[f'model_{residue}'] = math.floor(model_time + sum(offsets) / 2)
        diffs.append(miss(code, predicted))
        errors.append(model_time - time)
    result['count_diff'] = worst(diffs)
    result['law_err_counts'] = worst(errors)
    return result


def main():
    path = os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'run.log')
    if not os.path.isfile(path):
        print(f'model_agree: missing {path}', file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            result = figures(handle.read())
    except LogcalError as error:
        print(f'model_agree: {error}', file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
