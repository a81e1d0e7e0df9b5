#!/usr/bin/env python3
"""The datasheet's curves from the run folders of a signoff run.

    python3 doc/plots.py BUILD LABEL

BUILD is a run's output folder (build/signoff/vinlog), whose spec/BENCH/RUN
folders hold each run's log; LABEL names the run in every caption.
"""

import glob
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))

import model_agree  # noqa: E402

CORNERS = ('tt', 'slow', 'fast')
COLOURS = {'tt': 'tab:blue', 'slow': 'tab:green', 'fast': 'tab:red'}
FIGURE = re.compile(r'^\s*([a-z0-9_]+)\s*=\s*(-?[0-9.eE+-]+)\s*$')


class PlotError(Exception):
    pass


def printed(path):
    """The 'name = number' lines of a log."""
    if not os.path.isfile(path):
        raise PlotError(f'missing {path}')
    values = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def corner_of(folder):
    return os.path.basename(folder).split('_')[0]


def agreement(build):
    """Per corner: (residues, codes) of the transistors and the fitted law's (slope, t5, v5)."""
    found = {}
    for folder in sorted(glob.glob(os.path.join(build, 'spec', 'model_agree', '*'))):
        path = os.path.join(folder, 'run.log')
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            conversions = model_agree.read_log(handle.read())
        fitted, _ = model_agree.split(conversions)
        five = [c for c in fitted if c[0] == model_agree.CAL5]
        t5 = sum(c[2] for c in five) / len(five)
        v5 = sum(c[3] for c in five) / len(five)
        forty = [c for c in fitted if c[0] == model_agree.CAL40][0]
        slope = (t5 - forty[2]) / math.log(forty[3] / v5)
        found[corner_of(folder)] = ([c[3] / 27.5 * 1e3 for c in conversions], [c[1] for c in conversions],
                                   (slope, t5, v5))
    if not found:
        raise PlotError('no model_agree run')
    return found


def model_runs(build):
    """Per model run folder: its corner and the figures it printed."""
    runs = []
    for folder in sorted(glob.glob(os.path.join(build, 'spec', 'model', '*vdd_1.62*'))):
        values = printed(os.path.join(folder, 'command.log'))
        if 'sensor_00_ohm' in values:
            runs.append((corner_of(folder), values))
    if not runs:
        raise PlotError('no model run with its sensor readings')
    return runs


def readings(values):
    rows = []
    k = 0
    while f'sensor_{k:02d}_ohm' in values:
        rows.append((values[f'sensor_{k:02d}_ohm'], values[f'code_{k:02d}'], values[f'vout_{k:02d}_v'],
                     values[f'r_err_{k:02d}_pct']))
        k += 1
    return rows


def ranging_runs(build):
    """Transistor ranging runs: (corner, sensor, vout, error)."""
    runs = []
    for folder in sorted(glob.glob(os.path.join(build, 'spec', 'ranging', '*'))):
        values = printed(os.path.join(folder, 'run.log'))
        if {'r_ohm', 'vout_v', 'r_err_pct'} <= set(values):
            sensor = values['r_ohm'] / (1 + values['r_err_pct'] / 100)
            runs.append((corner_of(folder), sensor, values['vout_v'], values['r_err_pct']))
    return runs


def plot_all(build, label, out):
    import matplotlib
    matplotlib.use('Agg')
    from matplotlib import pyplot

    def finish(figure, axes, name, caption):
        axes.grid(True, which='both', alpha=0.3)
        figure.text(0.01, 0.01, caption, fontsize=6, color='0.3')
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        figure.savefig(os.path.join(out, name), dpi=100)
        pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(5.5, 3.4))
    for corner, (residues, codes, (slope, t5, v5)) in sorted(agreement(build).items()):
        axes.plot(residues, codes, 'o', color=COLOURS.get(corner), label=f'{corner}, transistors')
        grid = [5 * 8 ** (k / 40) for k in range(41)]
        axes.plot(grid, [t5 - slope * math.log(r / (v5 / 27.5 * 1e3)) for r in grid], '-',
                  color=COLOURS.get(corner), alpha=0.6, label=f'{corner}, model fitted at 5 and 40 mV')
    axes.set_xscale('log')
    axes.set_xlabel('residue (mV)')
    axes.set_ylabel('counter code')
    axes.legend(fontsize=6)
    finish(figure, axes, 'count_residue.png', f'extracted latch core with the controller, and model; {label}')

    runs = model_runs(build)
    transistors = ranging_runs(build)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.4))
    right = axes.twinx()
    shown = set()
    for corner, values in runs:
        rows = readings(values)
        first = corner not in shown
        axes.plot([r for r, *_ in rows], [v for _, _, v, _ in rows], '.', color=COLOURS.get(corner), alpha=0.5,
                  label=f'{corner}, model' if first else None)
        if first:
            right.step([r for r, *_ in rows], [c for _, c, _, _ in rows], where='mid', color='0.5', alpha=0.6)
        shown.add(corner)
    for corner, sensor, vout, _ in transistors:
        axes.plot(sensor, vout, 'x', color=COLOURS.get(corner), markersize=8)
    axes.axhspan(0.4, 1.2, color='0.9', zorder=0)
    axes.set_xscale('log')
    axes.set_xlabel('sensor (ohm)')
    axes.set_ylabel('VOUT (V); x: transistors')
    right.set_ylabel('sub-range code (grey)')
    axes.legend(fontsize=6, loc='lower right')
    finish(figure, axes, 'vout_range.png', f'model at 1.62 V, every die; crosses: whole-circuit ranging runs; {label}')

    figure, axes = pyplot.subplots(figsize=(5.5, 3.4))
    shown = set()
    for corner, values in runs:
        rows = readings(values)
        axes.plot([r for r, *_ in rows], [e for *_, e in rows], '.', color=COLOURS.get(corner), alpha=0.5,
                  label=f'{corner}, model' if corner not in shown else None)
        shown.add(corner)
    for corner, sensor, _, error in transistors:
        axes.plot(sensor, error, 'x', color=COLOURS.get(corner), markersize=8)
    axes.set_xscale('log')
    axes.set_xlabel('sensor (ohm)')
    axes.set_ylabel('recovered resistance error (%)')
    axes.legend(fontsize=6)
    finish(figure, axes, 'resistance_error.png',
           f'model with each die\'s untrimmed currents and an ideal 10-bit ADC; crosses: ranging runs; {label}')


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        plot_all(argv[1], argv[2], os.path.join(ROOT, 'doc'))
    except (PlotError, model_agree.AgreeError, OSError) as error:
        print(f'plots: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
