#!/usr/bin/env python3
"""Average power at one sensor: supply charge of the active ticks of one sample period,
from a transistor run of vinlog_analog driven by the controller's own lines, plus
the settled idle current over the other ticks, plus the controller's power from its
synthesised netlist with simulated activity. The sensor is 10 kOhm unless
POWER_SENSOR_OHM names another, and the record, the deck and the logic's activity
run all take it, starting from the index whose current puts its drop inside 0.225
to 0.975 V.

The active window comes from the controller's line record: it runs from the
record's start to the end of the period's last latch conversion (LAT_EN's last
fall), rounded up to a whole tick, and the supply charge is integrated over it
and SETTLE_TICKS more. The rest of the period is the idle window, whose charge is
the idle current times its length, so the bench fails if any line moves in it:
after the last conversion, or across the period's end (the record must end in
the state it started in)."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A', 'libs.ref', 'sky130_fd_sc_hd')
NAMES = ['IDAC_EN4', 'IDAC_EN3', 'IDAC_EN2', 'IDAC_EN1', 'IDAC_EN0', 'GBUF_PRE', 'GBUF_EN',
         'LAT_EN', 'LAT_AZ', 'LAT_ST', 'LAT_SP', 'LAT_SC0', 'LAT_SC7', 'LAT_SN0', 'LAT_SN7',
         'DET_EN', 'OTA_EN', 'AMP_XV', 'AMP_XO', 'AMP_SP', 'AMP_SN', 'AMP_CF2', 'AMP_CF1',
         'AMP_CF0', 'RANGE3', 'RANGE2', 'RANGE1', 'RANGE0', 'VALID', 'STEP', 'CAL_DONE']
ROW = re.compile(r'^lines (\d+(?:\.\d+)?) ([01]{31})$')
TICK = 1.0 / 76800
TICKS = 64
# the charge is integrated until SETTLE_TICKS after the last conversion; the idle
# current is averaged over IDLE_AVERAGE_TICKS after IDLE_WAIT_TICKS more
SETTLE_TICKS = 2
IDLE_WAIT_TICKS = 2
IDLE_AVERAGE_TICKS = 2
# changes this close after a tick edge (gate delays, a transfer after DONE)
# belong to that edge
SLACK_TICKS = 0.01
EDGE = 1e-9
T0 = 20e-6
SENSOR_VARIABLE = 'POWER_SENSOR_OHM'
SENSOR_OHM = 10e3
FULL_SCALE_A = 25.6e-6
CURRENT_RATIO = 4
INDICES = 5
DROP_LOW = 0.225
DROP_HIGH = 0.975


class PowerError(Exception):
    pass


def sensor_ohm(environ):
    text = environ.get(SENSOR_VARIABLE, '').strip()
    if not text:
        return SENSOR_OHM
    try:
        value = float(text)
    except ValueError:
        raise PowerError(f'{SENSOR_VARIABLE} is not a number: {text!r}') from None
    if not math.isfinite(value) or value <= 0:
        raise PowerError(f'{SENSOR_VARIABLE} is not a positive resistance: {text!r}')
    return value


def range_index(ohm):
    """Index of the largest current whose drop across the sensor is inside the window."""
    for index in range(INDICES):
        drop = FULL_SCALE_A / CURRENT_RATIO ** index * ohm
        if DROP_LOW <= drop <= DROP_HIGH:
            return index
    raise PowerError(f'no current puts the drop of {ohm:.6g} ohm inside {DROP_LOW} to {DROP_HIGH} V')


def stated(text, name):
    match = re.search(rf'^{name} = ([0-9]+(?:\.[0-9]+)?)$', text, re.M)
    if not match:
        raise PowerError(f'the run states no {name}')
    return float(match.group(1))


def check_sensor(text, ohm, index):
    """The run must state the sensor and starting index that it was given."""
    if not math.isclose(stated(text, 'sensor_ohm'), ohm, rel_tol=1e-6):
        raise PowerError(f'the run simulated {stated(text, "sensor_ohm"):.6g} ohm, not {ohm:.6g}')
    if stated(text, 'range_init') != index:
        raise PowerError(f'the run started from index {stated(text, "range_init"):.0f}, not {index}')


def read_lines(text):
    """Last value of each time, as (seconds, bits) with bit 0 the first name."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith('lines '):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise PowerError(f'cannot read {line.strip()!r}')
        rows[float(match.group(1)) * 1e-9] = match.group(2)
    if not rows or 0.0 not in rows:
        raise PowerError('no line record from time 0')
    times = sorted(rows)
    if times[-1] >= TICKS * TICK:
        raise PowerError('line record longer than a sample period')
    return [(time, rows[time]) for time in times]


def read_record(text):
    """Rows of a whole record: its lines, and the period and tick that it states."""
    rows = read_lines(text)
    tick = stated(text, 'tick_ns') * 1e-9
    period = stated(text, 'period_ns') * 1e-9
    if not math.isclose(tick, TICK, rel_tol=1e-6):
        raise PowerError(f'the record\'s tick is {tick * 1e9:.4f} ns, not {TICK * 1e9:.4f} ns')
    if not math.isclose(period, TICKS * TICK, rel_tol=1e-6):
        raise PowerError(f'the record spans {period / TICK:.3f} ticks, not one sample period of {TICKS}')
    return rows


def check_settled(rows, index):
    """The recorded period must drive the sensor from its own index and not step."""
    groups = '0' * index + '1' * (INDICES - index)
    step = NAMES.index('STEP')
    driven = {bits[:INDICES] for _, bits in rows} - {'0' * INDICES}
    if driven != {groups}:
        raise PowerError(f'the record drives IDAC_EN {", ".join(sorted(driven)) or "never"}, '
                         f'not {groups} for index {index}')
    if any(bits[step] == '1' for _, bits in rows):
        raise PowerError('STEP is asserted in the recorded period, so it is not a settled one')


def active_ticks(rows):
    """Ticks from the record's start to the end of its last latch conversion; fails
    if any line moves after that, or ends the record other than it started."""
    lat_en = NAMES.index('LAT_EN')
    falls = [time for (time, bits), (_, before) in zip(rows[1:], rows)
             if before[lat_en] == '1' and bits[lat_en] == '0']
    if not falls:
        raise PowerError('the line record holds no latch conversion (LAT_EN never falls)')
    end = math.ceil(falls[-1] / TICK - SLACK_TICKS)
    for (time, bits), (_, before) in zip(rows[1:], rows):
        if time > (end + SLACK_TICKS) * TICK:
            moved = ', '.join(NAMES[bit] for bit in range(len(NAMES)) if bits[bit] != before[bit])
            raise PowerError(f'{moved} moves at tick {time / TICK:.3f}, inside the idle window '
                             f'that starts at tick {end} when the last latch conversion ends')
    first, last = rows[0][1], rows[-1][1]
    if first != last:
        moved = ', '.join(NAMES[bit] for bit in range(len(NAMES)) if first[bit] != last[bit])
        raise PowerError(f'{moved} ends the period other than it started it, so it moves in '
                         'the idle window between periods')
    if end + SETTLE_TICKS + IDLE_WAIT_TICKS + IDLE_AVERAGE_TICKS > TICKS:
        raise PowerError(f'the last latch conversion ends at tick {end}, which leaves no idle '
                         'window to measure')
    return end + SETTLE_TICKS


def pwl(rows, bit, vdd):
    """Points of one line, each change ramped over EDGE."""
    level = rows[0][1][bit] == '1'
    points = [(0.0, level)]
    for time, bits in rows[1:]:
        new = bits[bit] == '1'
        if new != level:
            points.append((T0 + time, level))
            points.append((T0 + time + EDGE, new))
            level = new
    text = ' '.join(f'{time:.10g} {vdd if on else 0}' for time, on in points)
    return f'pwl({text})'


def deck(rows, vdd, active, ohm):
    lines = [f'vinlog power: one sample period at {ohm:.6g} ohm from the controller\'s lines',
             f'.include {os.environ["SIGNOFF_HEADER"]}',
             f'.include {os.environ["SIGNOFF_NETLIST"]}',
             f'.include {ROOT}/spice/vinlog_scamp.spice',
             f'.include {ROOT}/spice/vinlog_analog.spice',
             'vdd vdd 0 {vdd}',
             'ibias ibp 0 100n', 'ribias ibp 0 10g', 'rib ibp ib 100', 'cib ib 0 2p',
             'vcal vcalp 0 1.1', 'rcal vcalp vcal 50',
             f'rsens sp sbot {ohm:.12g}', 'csens sp sbot 2p', 'rret sbot 0 1', 'rkel sbot sn 10',
             'cload vout 0 5p', 'sadc vout adc valid_c 0 adcsw', 'sdis adc 0 0 valid_c dissw', 'cadc adc 0 10p',
             '.model adcsw sw vt={vdd/2} vh=0 ron=2k roff=1e15',
             '.model dissw sw vt={-vdd/2} vh=0 ron=1k roff=1e15',
             'vclk clk 0 0', 'vrst rst 0 0', 'vri2 ri2 0 0', 'vri1 ri1 0 0', 'vri0 ri0 0 0',
             'cdone done_c 0 5f']
    for bit, name in enumerate(NAMES):
        lines.append(f'v{name.lower()} {name.lower()}_c 0 {pwl(rows, bit, vdd)}')
    ports = ('vdd 0 ib vcal sp sn vout clk rst ri2 ri1 ri0 range3 range2 range1 range0 valid step '
             'cal_done clk_c rst_c ri2_c ri1_c ri0_c done_c ' + ' '.join(f'{n.lower()}_c' for n in NAMES))
    lines.append(f'xa {ports} vinlog_analog')
    for pin in ('range3', 'range2', 'range1', 'range0', 'valid', 'step', 'cal_done'):
        lines.append(f'c{pin} {pin} 0 5p')
    active_end = T0 + active * TICK
    idle_from = active_end + IDLE_WAIT_TICKS * TICK
    idle_to = idle_from + IDLE_AVERAGE_TICKS * TICK
    lines += ['.option klu reltol=1e-4 gmin=1e-15', '.control', 'set num_threads=1', 'save i(vdd)',
              f'tran 0.5u {idle_to:.9g}',
              f'meas tran q_active integ i(vdd) from={T0:.9g} to={active_end:.9g}',
              f'meas tran i_idle avg i(vdd) from={idle_from:.9g} to={idle_to:.9g}',
              '.endc', '.end']
    return '\n'.join(lines) + '\n'


def measure(log):
    values = {}
    for name in ('q_active', 'i_idle'):
        match = re.search(rf'^{name}\s*=\s*(\S+)', log, re.M)
        if not match:
            raise PowerError(f'ngspice printed no {name}')
        values[name] = float(match.group(1))
    return values


def logic_power(text):
    match = re.search(r'^logic_power_uw = (\S+)$', text, re.M)
    if not match:
        raise PowerError('the logic power report gave no logic_power_uw')
    value = float(match.group(1))
    if not math.isfinite(value) or value <= 0:
        raise PowerError(f'logic power out of range: {value}')
    return value


def total(q_active, i_idle, logic_uw, vdd, active):
    """Supply currents are negative into the chip's VDD source, so they are negated;
    active is the number of ticks that q_active covers."""
    if not 0 < active < TICKS:
        raise PowerError(f'an active window of {active} ticks does not fit a period of {TICKS}')
    charge = -q_active + -i_idle * (TICKS - active) * TICK
    if charge <= 0:
        raise PowerError(f'supply charge of a period is not positive: {charge}')
    analog_uw = vdd * charge / (TICKS * TICK) * 1e6
    return analog_uw, analog_uw + logic_uw


def run(command, cwd, log):
    with open(log, 'w') as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise PowerError(f'{" ".join(command)} exited with {result.returncode}; see {log}')
    return text


def main():
    folder = os.environ.get('SIGNOFF_DIR')
    if not folder:
        print('power: SIGNOFF_DIR is not set', file=sys.stderr)
        return 1
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    try:
        ohm = sensor_ohm(os.environ)
        index = range_index(ohm)
        run(['iverilog', '-g2012', '-Itb', '-DFUNCTIONAL', '-DUNIT_DELAY=#1', '-s', 'vinlog_ctrl_lines_tb',
             '-o', os.path.join(folder, 'lines.vvp'),
             os.path.join(KIT, 'verilog', 'primitives.v'), os.path.join(KIT, 'verilog', 'sky130_fd_sc_hd.v'),
             'rtl/vinlog_ctrl.sv', 'tb/vinlog_sensor_model.sv', 'tb/vinlog_ctrl_lines_tb.sv'],
            ROOT, os.path.join(folder, 'lines_build.log'))
        record = run(['vvp', '-n', os.path.join(folder, 'lines.vvp'), f'+sensor_ohm={ohm:.12g}',
                      f'+range_init={index}'], ROOT, os.path.join(folder, 'lines.log'))
        if not re.search(r'^model_errors = 0$', record, re.M):
            raise PowerError('the controller run reported model errors')
        check_sensor(record, ohm, index)
        rows = read_record(record)
        check_settled(rows, index)
        active = active_ticks(rows)
        with open(os.path.join(folder, 'power.sp'), 'w') as handle:
            handle.write(deck(rows, vdd, active, ohm).replace('{vdd}', f'{vdd}').replace('{vdd/2}', f'{vdd / 2}')
                         .replace('{-vdd/2}', f'{-vdd / 2}'))
        log = run(['ngspice', '-b', 'power.sp'], folder, os.path.join(folder, 'power.log'))
        if re.search(r'^Error', log, re.M):
            raise PowerError('ngspice reported an error; see power.log')
        values = measure(log)
        logic_log = run(['make', '-s', 'logic-power', f'LOGIC_SENSOR_OHM={ohm:.12g}', f'LOGIC_RANGE_INIT={index}'],
                        ROOT, os.path.join(folder, 'logic.log'))
        check_sensor(logic_log, ohm, index)
        logic = logic_power(logic_log)
        analog_uw, power_uw = total(values['q_active'], values['i_idle'], logic, vdd, active)
    except PowerError as error:
        print(f'power: {error}', file=sys.stderr)
        return 1
    print(f'sensor_ohm = {ohm:.6g}')
    print(f'active_ticks = {active}')
    print(f'idle_ua = {-values["i_idle"] * 1e6:.6g}')
    print(f'active_pc = {-values["q_active"] * 1e12:.6g}')
    print(f'analog_uw = {analog_uw:.6g}')
    print(f'logic_uw = {logic:.6g}')
    print(f'power_uw = {power_uw:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
