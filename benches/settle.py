#!/usr/bin/env python3
"""Figures of the sensor-node transients written by benches/settle.sp."""

import math
import os
import sys

import numpy as np

import bench_files

BAND = 5e-4
SCHEDULE_KEYS = ("tick", "t0", "sample", "latch")


class SettleError(Exception):
    pass


def read_schedule(path):
    values = bench_files.read_keys(path, SCHEDULE_KEYS, SettleError)
    if values["tick"] <= 0 or values["sample"] <= values["latch"]:
        raise SettleError(f"{path}: schedule out of order: {values}")
    return values


def read_wave(path):
    return bench_files.read_wrdata(path, 1, SettleError)


def value_at(time, wave, when):
    return bench_files.value_at(time, wave, when, SettleError)


def settle_time(time, wave, start, end, final):
    """Time from start until the wave last leaves the band around final before end."""
    if final == 0:
        raise SettleError("a settled value of zero has no relative band")
    if not start < end <= time[-1]:
        raise SettleError(f"window {start:g} to {end:g} outside the run")
    inside = (time >= start) & (time <= end)
    error = np.abs(wave[inside] - final) > BAND * abs(final)
    if not error.any():
        return 0.0
    times = time[inside]
    last = int(np.nonzero(error)[0][-1])
    if last == len(times) - 1:
        raise SettleError(f"the wave is outside the band at {end:g}")
    return float(times[last + 1] - start)


def figures(folder):
    schedule = read_schedule(os.path.join(folder, "settle_schedule.txt"))
    tick, t0 = schedule["tick"], schedule["t0"]

    time, wave = read_wave(os.path.join(folder, "settle_c4.txt"))
    final = value_at(time, wave, time[-1] - 70e-6)
    sample_time = t0 + schedule["sample"] * tick
    settle = settle_time(time, wave, t0, sample_time, final)
    sample = value_at(time, wave, sample_time)

    time0, wave0 = read_wave(os.path.join(folder, "settle_c0.txt"))
    final0 = value_at(time0, wave0, time0[-1] - 70e-6)
    turn_on = value_at(time0, wave0, t0 + tick)
    return {
        "settle_us": settle * 1e6,
        "sample_err_pct": (sample / final - 1) * 100,
        "turnon_err_pct": (turn_on / final0 - 1) * 100,
        "drop_10k_v": final0,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"settle: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
