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


def read_wrdata(path, vectors, error, rows=3):
    """Time and each vector of an ngspice wrdata file of real vectors, which repeats
    the time before every vector."""
    if not os.path.isfile(path):
        raise error(f"missing file: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise error(f"unreadable file {path}: {problem}") from problem
    if data.shape[0] < rows or data.shape[1] != 2 * vectors:
        raise error(f"{path}: expected {2 * vectors} columns and {rows} or more rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: values that are not finite")
    time = data[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.array_equal(time, data[:, column]):
            raise error(f"{path}: vectors on different time points")
    if np.any(np.diff(time) <= 0):
        raise error(f"{path}: time must rise")
    return (time,) + tuple(data[:, column] for column in range(1, 2 * vectors, 2))


def value_at(time, signal, when, error):
    if not time[0] <= when <= time[-1]:
        raise error(f"no sample at {when:.4g} s (run covers {time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))
