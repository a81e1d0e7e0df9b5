#!/usr/bin/env python3
"""Figures of the amplifier transient written by benches/amp.sp."""

import os
import sys

import numpy as np

import bench_files

GAIN = {0: 10 / 5, 1: 10 / 7, 2: 10 / 10}
LEVELS = (0, 1)
KICK_WAIT = 25e-6
GUARD = 2e-9
SCHEDULE_KEYS = ("tick", "t0", "a", "m")


class TransientError(Exception):
    pass


def read_schedule(path):
    values = bench_files.read_keys(path, SCHEDULE_KEYS, TransientError)
    if values["tick"] <= 0 or not values["m"] > values["a"] >= 1:
        raise TransientError(f"{path}: schedule out of order: {values}")
    return values


def read_wave(path):
    """Time and the five saved signals: out, x, sense_p, sense_n, supply current."""
    return bench_files.read_wrdata(path, 5, TransientError, rows=2)


def value_at(time, signal, when):
    return bench_files.value_at(time, signal, when, TransientError)


def mean_over(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise TransientError(f"no samples over {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    return float(np.trapezoid(values, points) / (stop - start))


def minimum_over(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise TransientError(f"no samples over {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    ends = [value_at(time, signal, start), value_at(time, signal, stop)]
    return float(min(np.min(signal[inside], initial=np.inf), *ends))


def figures(schedule, wave, gain):
    """Figures of one gain.

    The reference is the output just before the hold ends (M+8), 52 us after
    the ADC connects. The ADC's charge leaves the summing node's charge alone,
    so that is the value the amplify phase settles to as well.
    """
    tick, t0 = schedule["tick"], schedule["t0"]
    t_on = t0 + (schedule["a"] - 1) * tick
    t_sample = t0 + schedule["a"] * tick
    t_amplify = t0 + schedule["m"] * tick
    t_valid = t_amplify + 4 * tick
    t_end = t_amplify + 8 * tick
    time, out, x, sense_p, sense_n, supply = wave

    reference = value_at(time, out, t_end - GUARD)
    if abs(reference) < 1e-3:
        raise TransientError(f"output reference of {reference:.4g} V; the amplifier did not amplify")
    amplified = value_at(time, out, t_valid - GUARD)
    kicked = value_at(time, out, t_valid + KICK_WAIT)
    drop = value_at(time, sense_p, t_sample - GUARD) - value_at(time, sense_n, t_sample - GUARD)
    if drop <= 0:
        raise TransientError(f"sampled drop of {drop:.4g} V")
    return {
        "settle_pct": 100 * abs(amplified - reference) / abs(reference),
        "x_min_v": minimum_over(time, x, t_on, t_end - GUARD),
        "kick_err_pct": 100 * abs(kicked - reference) / abs(reference),
        "gain_err_pct": 100 * (reference / (gain * drop) - 1),
        "iota_ua": -1e6 * mean_over(time, supply, t_on, t_end - GUARD),
    }


def main(directory):
    schedule = read_schedule(os.path.join(directory, "amp_schedule"))
    lines = []
    for level in LEVELS:
        for gain_index, gain in GAIN.items():
            wave = read_wave(os.path.join(directory, f"amp_wave_{gain_index}{level}"))
            for name, value in figures(schedule, wave, gain).items():
                lines.append(f"{name} = {value:.6g}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
    except TransientError as error:
        print(f"amp_transient: {error}", file=sys.stderr)
        sys.exit(1)
