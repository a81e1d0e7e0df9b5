"""Reading the small text files that the benches write beside their runs."""

import os

import numpy as np


def read_keys(path, keys, error):
    """Lines of 'name value'; every name in keys must be there."""
    if not os.path.isfile(path):
        raise error(f"missing file: {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            try:
                if len(words) != 2:
                    raise ValueError
                values[words[0]] = float(words[1])
            except ValueError as problem:
                raise error(f"{path}: cannot read line {line.strip()!r}") from problem
    missing = [key for key in keys if key not in values]
    if missing:
        raise error(f"{path}: no value for {', '.join(missing)}")
    return values


def value_at(time, signal, when, error):
    if not time[0] <= when <= time[-1]:
        raise error(f"no sample at {when:.4g} s (run covers {time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))
