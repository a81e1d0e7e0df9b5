#!/usr/bin/env python3
"""Phase margin and crossover of every loop probed by benches/amp_loop.sp.

The voltage and current loop gains of the two runs combine into the loop gain
as in Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2),
so the loading on both sides of the break stays in the result.
"""

import math
import os
import sys

import numpy as np

GAINS = (0, 1, 2)
LEVELS = ("0.4", "1.2")
KINDS = ("amplify", "hold", "unity")


class LoopError(Exception):
    pass


def read_pair(path):
    """Return frequency and two complex columns from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise LoopError(f"missing file: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"unreadable file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 6:
        raise LoopError(f"{path}: expected 6 columns and 2 or more rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: values that are not finite")
    frequency = data[:, 0]
    if not np.array_equal(frequency, data[:, 3]):
        raise LoopError(f"{path}: the two vectors have different frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def loop_gain(v_return, v_drive, i_probe):
    """Loop gain from the probe quantities.

    v_return and v_drive are the voltages on the two sides of the series probe
    with the voltage injection on (the OTA input is v_drive). i_probe is the
    current through the series probe, from the OTA input side to the network
    side, with the unit current injected into the OTA input.
    """
    t_voltage = -v_return / v_drive
    t_current = i_probe / (1.0 - i_probe)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin, the worst over every crossing."""
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0.0:
        raise LoopError("loop gain is below unity at the lowest frequency")
    if abs(phase[0]) > 45.0:
        raise LoopError(f"loop gain starts at {phase[0]:.1f} degrees, not near 0 (sign of the probe?)")
    crossings = np.nonzero((magnitude_db[:-1] > 0.0) & (magnitude_db[1:] <= 0.0))[0]
    if crossings.size == 0:
        raise LoopError("loop gain never falls to unity")
    worst = None
    log_frequency = np.log10(frequency)
    for index in crossings:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        crossing = 10.0 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
        phase_at = phase[index] + share * (phase[index + 1] - phase[index])
        phase_margin = 180.0 + phase_at
        if worst is None or phase_margin < worst[1]:
            worst = (crossing, phase_margin)
    return worst


def loop_names():
    """Every loop of the bench, by kind, in the order of its printed figures."""
    names = []
    for kind in ("amplify", "hold"):
        for gain_index in GAINS:
            for level in LEVELS:
                names.append((kind, f"{kind}_{gain_index}_{level}"))
    names.append(("unity", "unity"))
    return names


def measure(directory, name):
    """Crossover, phase margin and low-frequency loop gain of one loop."""
    f_v, v_return, v_drive = read_pair(os.path.join(directory, f"loopv_{name}"))
    f_i, i_probe, _ = read_pair(os.path.join(directory, f"loopi_{name}"))
    if not np.array_equal(f_v, f_i):
        raise LoopError(f"{name}: the two runs have different frequencies")
    gain = loop_gain(v_return, v_drive, i_probe)
    try:
        ugf, phase_margin = margin(f_v, gain)
    except LoopError as error:
        raise LoopError(f"{name}: {error}") from error
    if not (math.isfinite(ugf) and math.isfinite(phase_margin)):
        raise LoopError(f"{name}: no finite margin")
    return ugf, phase_margin, float(np.abs(gain[0]))


def worst(margins):
    """The lowest phase margin of (name, margin) pairs."""
    if not margins:
        raise LoopError("no loops")
    return min(margins, key=lambda pair: pair[1])


def main(directory):
    results = {kind: [] for kind in KINDS}
    margins = []
    low_gain = []
    for kind, name in loop_names():
        ugf, phase_margin, gain_low = measure(directory, name)
        results[kind].append((ugf, phase_margin))
        margins.append((name, phase_margin))
        if kind == "amplify":
            low_gain.append(gain_low)
    lines = []
    for kind in KINDS:
        lines += [f"pm_{kind}_deg = {phase_margin:.3f}" for _, phase_margin in results[kind]]
        lines += [f"ugf_{kind}_khz = {ugf / 1e3:.3f}" for ugf, _ in results[kind]]
    lines += [f"loop_gain_db = {20 * math.log10(gain):.2f}" for gain in low_gain]
    lines.append(f"pm_deg = {worst(margins)[1]:.3f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
    except LoopError as error:
        print(f"amp_loop: {error}", file=sys.stderr)
        sys.exit(1)
