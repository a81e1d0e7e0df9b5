#!/usr/bin/env python3
import os
import sys

from logcal import LogcalError, interpolated, mean, read_conversions, read_figures, split


def figures(text):
    """The first sample's count against the line through the run's own start-up counts,
    at the drop that the latch sampled."""
    conversions = [(kind, count, None) for kind, count in read_conversions(text)]
    cal5, cal40, samples, _ = split(conversions)
    values = read_figures(text, ('drop_latch_v', 'vcal_v'))
    c5 = mean([count for _, count, _ in cal5])
    c40 = mean([count for _, count, _ in cal40])
    count = samples[0][1]
    expected = interpolated(c5, c40, values['drop_latch_v'], values['vcal_v'])
    return {
        'sample_count': count,
        'interp_count': expected,
        'count_err': count - expected,
    }


def main():
    folder = os.environ.get('SIGNOFF_DIR', '.')
    path = os.path.join(folder, 'run.log')
    if not os.path.isfile(path):
        print(f'ranging: missing {path}', file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            result = figures(handle.read())
    except LogcalError as error:
        print(f'ranging: {error}', file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
