#!/usr/bin/env python3
"""The model's count law against the transistors' counter codes.

The model's latch deck runs at this corner and supply, and its law is fitted as
the model fits it. The whole circuit then calibrates through the controller, and
the law predicts the code of every conversion between 5 and 40 mV of residue,
with the counter's phase taken from the start-up 5 and 40 mV conversions.
"""

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, 'benches'))

import decision  # noqa: E402
import error_model  # noqa: E402
from logcal import CAL5, CAL40, CONVERSION, COUNT_FULL, COUNT_NS, SAMPLE, LogcalError, number  # noqa: E402
from model import law  # noqa: E402

RESOLVE = re.compile(r'^conversion (\d+) resolve_ns (\S+) vcal_v (\S+) drop_v (\S+)$')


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
            result.append((kind, code, time, vcal / law.UNITS if kind == CAL5 else vcal))
    return result


def split(conversions):
    """The phase conversions (start-up 5 mV ones and the first 40 mV one) and the
    compared ones (the other 40 mV-path conversions and the samples)."""
    cal5 = [c for c in conversions if c[0] == CAL5]
    cal40 = [c for c in conversions if c[0] == CAL40]
    samples = [c for c in conversions if c[0] == SAMPLE]
    if len(cal5) < 4 or len(cal40) < 2:
        raise LogcalError(f'{len(cal5)} 5 mV and {len(cal40)} 40 mV conversions, too few')
    return cal5[:4] + cal40[:1], cal40[1:] + samples


def phase(pairs):
    """The interval of offsets u with code = floor(count + u) for every (code, model
    count) pair, or their mean give or take nothing if no single u fits them all."""
    low = max(code - count for code, count in pairs)
    high = min(code - count + 1 for code, count in pairs)
    if low < high:
        return low, high
    middle = sum(code - count for code, count in pairs) / len(pairs) + 0.5
    return middle, middle


def codes(count, offsets):
    """The codes that a model count gives over an interval of offsets."""
    low, high = offsets
    return math.floor(count + low), max(math.floor(count + low), math.ceil(count + high) - 1)


def miss(code, predicted):
    """How far a code lies outside the predicted codes."""
    low, high = predicted
    return max(low - code, code - high, 0)


def worst(values):
    """The value of largest magnitude, the first of equals."""
    return max(values, key=abs)


def figures(latch, text):
    """The figures, or the 5 mV code alone when a start-up conversion never resolved
    in its window, so that its code means nothing and no phase can be found."""
    fitted_law, count5, count40, count5_after40, _, _ = error_model.latch_law(latch)
    anchors, compared = split(read_log(text))
    five = [c for c in anchors if c[0] == CAL5]
    if COUNT_FULL in [code for _, code, _, _ in anchors]:
        print('model_agree: a calibration count saturated, so no phase is found', file=sys.stderr)
        return {'c5_code': max(code for _, code, _, _ in five)}
    t5 = sum(t for _, _, t, _ in five) / len(five)
    t40 = anchors[-1][2]
    if not t5 > t40:
        raise LogcalError('the 5 mV conversions resolved no later than the 40 mV one')

    # the model counts the calibrations as its deck does, the first 5 mV one after
    # idle and the others after a 40 mV one, and everything else by its law
    model = [(code, count40 if kind == CAL40 else (count5 if k == 0 else count5_after40))
             for k, (kind, code, _, _) in enumerate(anchors)]
    offsets = phase(model)
    deck = ((t5 - (count5 + 3 * count5_after40) / 4) + (t40 - count40)) / 2

    result = {'counts_per_efold': (t5 - t40) / math.log(anchors[-1][3] / five[0][3]),
              'c5_code': max(code for _, code, _, _ in five), 'deck_offset_counts': deck}
    misses, errors = [], []
    for _, code, time, drop in compared:
        count = float(fitted_law.count(drop))
        residue = f'{drop / law.ATTENUATION * 1e3:.1f}'.replace('.', 'mv')
        result[f'code_{residue}'] = code
        result[f'model_{residue}'] = math.floor(count + sum(offsets) / 2)
        misses.append(miss(code, codes(count, offsets)))
        errors.append(time - deck - count)
    result['count_diff'] = max(misses)
    result['law_err_counts'] = worst(errors)
    return result


def main():
    try:
        folder = os.environ['SIGNOFF_DIR']
        header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    except KeyError as error:
        print(f'model_agree: {error.args[0]} is not set', file=sys.stderr)
        return 1
    try:
        latch_text = error_model.simulate(folder, 'decision', header, netlist)
        latch = error_model.figures(latch_text, decision.NEEDED + ('supply_v',), 'decision')
        result = figures(latch, error_model.simulate(folder, 'model_agree', header, netlist))
    except (error_model.ModelError, LogcalError, OSError) as error:
        print(f'model_agree: {error}', file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
