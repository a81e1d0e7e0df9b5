#!/usr/bin/env python3
"""Excitation current against the sensor node voltage, from benches/compliance.sp.

Each code's figure is the signed change of largest magnitude of the current at
every meter step against the current at the first step, in percent.
"""

import math
import os
import sys

import numpy as np

import bench_files

SCHEDULE_KEYS = ("t1", "tstep", "steps", "vstart", "vstep")
CODES = (0, 1)
WINDOW = (0.2, 1.1)
LEVEL_TOLERANCE = 0.01
# a fifth of the 0.5% budget, from 60% of a step to its end
SETTLED = 1e-3


class ComplianceError(Exception):
    pass


def read_schedule(path):
    values = bench_files.read_keys(path, SCHEDULE_KEYS, ComplianceError)
    steps = values["steps"]
    if values["tstep"] <= 0 or values["vstep"] <= 0 or steps < 1 or steps != int(steps):
        raise ComplianceError(f"{path}: schedule out of order: {values}")
    values["steps"] = int(steps)
    first = values["vstart"]
    last = first + values["steps"] * values["vstep"]
    if first > WINDOW[0] + 1e-9 or last < WINDOW[1] - 1e-9:
        raise ComplianceError(f"{path}: the sweep {first:g} to {last:g} V leaves part of the window out")
    return values


def read_run(path):
    """Time, meter current and sensor node voltage from an ngspice wrdata file."""
    return bench_files.read_wrdata(path, 2, ComplianceError)


def step_levels(time, current, voltage, schedule):
    """Current and voltage at the end of every meter step.

    Step k holds from t1 + k tstep to t1 + (k + 1) tstep. Its current is the
    mean over the last fifth, short of the next edge, and must agree with the
    current at 60% of the step.
    """
    t1, tstep = schedule["t1"], schedule["tstep"]
    currents, voltages = [], []
    for step in range(schedule["steps"] + 1):
        end = t1 + (step + 1) * tstep
        if end > time[-1] or end - tstep < time[0]:
            raise ComplianceError(f"step {step} ends at {end:g} s, outside the run")
        tail = np.linspace(end - tstep / 5, end - tstep / 100, 11)
        currents.append(float(np.mean(np.interp(tail, time, current))))
        voltages.append(float(np.mean(np.interp(tail, time, voltage))))
        late = float(np.interp(end - 0.4 * tstep, time, current))
        if currents[0] <= 0:
            raise ComplianceError(f"meter current {currents[0]:g} A at the first step, where the IDAC sources current")
        if abs(late - currents[-1]) > SETTLED * currents[0]:
            raise ComplianceError(f"step {step} has not settled: {late:g} A at 60% of the step, {currents[-1]:g} A at its end")
        level = schedule["vstart"] + step * schedule["vstep"]
        if abs(voltages[-1] - level) > LEVEL_TOLERANCE:
            raise ComplianceError(f"step {step}: the sensor node is at {voltages[-1]:g} V, not {level:g} V")
    return np.array(currents), np.array(voltages)


def worst_change(currents):
    """Signed change of largest magnitude against the first current, in percent."""
    change = (currents[1:] / currents[0] - 1) * 100
    return float(change[np.argmax(np.abs(change))])


def figures(folder):
    schedule = read_schedule(os.path.join(folder, "compliance_schedule.txt"))
    values = []
    for code in CODES:
        time, current, voltage = read_run(os.path.join(folder, f"compliance_c{code}.txt"))
        currents, _ = step_levels(time, current, voltage, schedule)
        values.append(worst_change(currents))
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except ComplianceError as error:
        print(f"compliance: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in values):
        print("compliance: a figure is not finite", file=sys.stderr)
        return 1
    for value in values:
        print(f"drift_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
