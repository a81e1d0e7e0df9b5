#!/usr/bin/env python3
"""The error and noise model of one die at one corner, from its own block runs at SIGNOFF_VDD."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, 'benches'))

import decision  # noqa: E402
from model import law, sweep  # noqa: E402

DECKS = ('decision', 'idac', 'latch_noise')
CURRENT_NAMES = ('25u6', '6u4', '1u6', '0u4', '0u1')

NOISE_NAMES = ('gate_noise_uv', 'node_noise_uv')

FIGURE = re.compile(r'^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$')


class ModelError(Exception):
    pass


def block_deck(name, header, netlist):
    with open(os.path.join(ROOT, 'benches', name + '.sp')) as handle:
        title, body = handle.read().split('\n', 1)
    body = body.replace('$ROOT', ROOT)
    return f'{title}\n.include {header}\n.include {netlist}\n{body}'


def simulate(folder, name, header, netlist):
    path = os.path.join(folder, f'{name}.sp')
    with open(path, 'w') as handle:
        handle.write(block_deck(name, header, netlist))
    log = os.path.join(folder, f'{name}.log')
    with open(log, 'w') as handle:
        result = subprocess.run(['ngspice', '-b', path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    check_run(name, result.returncode, text, log)
    return text


def check_run(name, status, text, log):
    if status != 0 or re.search(r'^\s*Error', text, re.M):
        raise ModelError(f'ngspice failed on {name}; see {log}')
    # without an operating point the bias is still settling when the deck begins
    if 'Transient op started' in text:
        raise ModelError(f'{name} found no operating point; see {log}')


def figures(text, names, source):
    """Printed 'name = number' values, each needed name once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ModelError(f'{source}: {match.group(1)} is not a number: {match.group(2)!r}') from error
        if not math.isfinite(value):
            raise ModelError(f'{source}: {match.group(1)} is not finite')
        if match.group(1) in found:
            raise ModelError(f'{source}: {match.group(1)} printed twice')
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f'{source}: missing {", ".join(missing)}')
    return found


def decided_noise_uv(noise):
    """Residue-referred noise of the decision: the gates' difference frozen as auto-zero
    opens, and the latch nodes' noise for what regeneration adds, in quadrature.
    ngspice has no periodic noise analysis, so both come from .noise."""
    for name in NOISE_NAMES:
        if noise[name] <= 0:
            raise ModelError(f'latch noise {name} is not positive')
    return math.hypot(noise['gate_noise_uv'], noise['node_noise_uv'])


def latch_law(latch):
    """The sample-path law fitted on the four threshold drops, and the calibration
    counts (5 mV after idle, 40 mV, 5 mV after 40 mV), from the decision deck's
    resolve times."""
    drops = [law.threshold_drop(name) for name in law.FRACTIONS]
    counts = [latch[f't_{name}_ns'] / decision.COUNT_NS for name in law.FRACTIONS]
    try:
        fitted = law.fit_law(drops, counts)
    except ValueError as error:
        raise ModelError(f'count law: {error}') from error
    return (fitted, latch['t_cal5_ns'] / decision.COUNT_NS, latch['t_cal40_ns'] / decision.COUNT_NS,
            latch['t_cal5_after40_ns'] / decision.COUNT_NS, drops, counts)


def die_from(latch, idac, noise):
    """The die's law, calibration counts, drop-referred noise and currents."""
    fitted, count5, count40, count5_after40, drops, counts = latch_law(latch)
    currents = tuple(current * (1 + idac[f'err_{name}_pct'] / 100)
                     for current, name in zip(law.CURRENTS, CURRENT_NAMES))
    return law.Die(law=fitted, count5=count5, count40=count40, count5_after40=count5_after40,
                   noise=decided_noise_uv(noise) * 1e-6 * law.ATTENUATION,
                   currents=currents), drops, counts


def report(latch, idac, noise):
    die, drops, counts = die_from(latch, idac, noise)
    residual = max(abs(float(die.law.count(drop)) - count) for drop, count in zip(drops, counts))
    p_wrong, worst_sensor, worst_index = sweep.p_wrong(die)
    p_edges, edge_drop, edge_index = sweep.p_wrong_edges(die)
    lines = [f'p_wrong = {p_wrong:.4g}']
    if worst_sensor is not None:
        lines += [f'p_wrong_sensor_ohm = {worst_sensor:.6g}', f'p_wrong_current_index = {worst_index}']
    lines.append(f'p_wrong_edges = {p_edges:.4g}')
    if edge_drop is not None:
        lines += [f'p_wrong_edges_drop_v = {edge_drop:.5g}', f'p_wrong_edges_current_index = {edge_index}']
    lines += [
        f'noise_margin = {sweep.noise_margin(die):.4g}',
        f'supply_v = {latch["supply_v"]:.4f}',
        f'tau_ns = {die.law.slope * decision.COUNT_NS:.5g}',
        f'counts_per_efold = {die.law.slope:.5g}',
        f'law_offset_mv = {die.law.offset * 1e3:.5g}',
        f'law_residual_counts = {residual:.4g}',
        f'gate_noise_uv = {noise["gate_noise_uv"]:.4g}',
        f'node_noise_uv = {noise["node_noise_uv"]:.4g}',
        f'noise_uv = {decided_noise_uv(noise):.4g}',
        f'c5_count = {die.count5:.5g}',
        f'c5_after40_count = {die.count5_after40:.5g}',
        f'c40_count = {die.count40:.5g}',
    ]
    landing = decision.landings(latch)
    lines += [f'{name} = {value:.6g}' for name, value in landing.items() if name.startswith('landing')]
    lines += [f'idac_err_{name}_pct = {idac[f"err_{name}_pct"]:.5g}' for name in CURRENT_NAMES]
    lines.append(f'r_err_pct = {sweep.resistance_error(die):.5g}')
    for k, (resistance, index, gain, vout, reading) in enumerate(sweep.readings(die)):
        lines += [f'sensor_{k:02d}_ohm = {resistance:.6g}', f'code_{k:02d} = {3 * index + gain}',
                  f'vout_{k:02d}_v = {vout:.5f}', f'r_err_{k:02d}_pct = {(reading / resistance - 1) * 100:.4f}']
    return lines


def main():
    try:
        folder = os.environ['SIGNOFF_DIR']
        header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    except KeyError as error:
        print(f'model: {error.args[0]} is not set', file=sys.stderr)
        return 1
    try:
        texts = {name: simulate(folder, name, header, netlist) for name in DECKS}
        latch = figures(texts['decision'], decision.NEEDED + ('supply_v',), 'decision')
        idac = figures(texts['idac'], tuple(f'err_{name}_pct' for name in CURRENT_NAMES), 'idac')
        noise = figures(texts['latch_noise'], NOISE_NAMES, 'latch_noise')
        lines = report(latch, idac, noise)
    except (ModelError, decision.BenchError, OSError) as error:
        print(f'model: {error}', file=sys.stderr)
        return 1
    print('\n'.join(lines))
    return 0


if __name__ == '__main__':
    sys.exit(main())
