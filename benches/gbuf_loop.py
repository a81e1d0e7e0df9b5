#!/usr/bin/env python3
"""Loop gain of the gate-line buffer of vinlog_bias while it drives the IDAC's unit gate line.

The loop closes inside vinlog_bias, from the buffer output through the drive
switch onto VB and back through CAZ to the input pair, so no port of the cell
lies on it. The deck therefore takes vinlog_bias from the netlist under test,
breaks it between the buffer output and the drive switch, and brings both sides
and the input node out as ports. The probe runs are read and combined by the
code of benches/amp_loop.py.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

import amp_loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "vinlog_bias"
PROBED = "vinlog_bias_probe"
OUTPUT = "bout"
SWITCH_SIDE = "bout_sw"
INPUT = "azn"
LINE = "vb"
CODES = (0, 4)


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probed_cell(text):
    """vinlog_bias as PROBED, with the buffer output cut from the drive switch.

    Every transistor that joins the buffer output to the gate line gets SWITCH_SIDE
    in place of OUTPUT, and OUTPUT, SWITCH_SIDE and INPUT become ports.
    """
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}\s", line, re.I)]
    if len(starts) != 1:
        raise NetlistError(f"expected one .subckt {CELL}, found {len(starts)}")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise NetlistError(f"{CELL} has no .ends")

    header = lines[start].split()
    body = []
    cut = 0
    seen = set()
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        if words[0][0].lower() == "x" and len(words) > 5 and "fet" in words[5].lower():
            nodes = [word.lower() for word in words[1:5]]
            seen.update(nodes)
            if OUTPUT in nodes and LINE in nodes:
                words[1:5] = [SWITCH_SIDE if word.lower() == OUTPUT else word for word in words[1:5]]
                cut += 1
                line = " ".join(words)
        else:
            seen.update(word.lower() for word in words[1:3])
        body.append(line)
    if cut == 0:
        raise NetlistError(f"no transistor of {CELL} joins {OUTPUT} to {LINE.upper()}")
    for node in (OUTPUT, INPUT):
        if node not in seen:
            raise NetlistError(f"{CELL} has no node {node}")
    ports = header[2:] + [OUTPUT, SWITCH_SIDE, INPUT]
    return "\n".join([f".subckt {PROBED} {' '.join(ports)}"] + body + [f".ends {PROBED}"]), cut


def deck(cell, header, netlist, vdd):
    groups = "\n".join(
        f"ve{k} e{k} 0 {{code <= {4 - k} ? {vdd} : 0}}\nxl{k} e{k} en{k} en{k}_n vdd 0 bench_line" for k in range(5))
    runs = " ".join(str(code) for code in CODES)
    return f"""vinlog gate-line buffer loop gain, IDAC on at c = 0 and c = 4
.include {header}
.include {netlist}
.include {ROOT}/benches/bench_lines.spice
{cell}

.param code=0

vdd vdd 0 {vdd}
ibias ibp 0 100n
ribias ibp 0 10g
cpin ibp 0 2p
rpin ibp ib 100

xbias vdd 0 ib vb vcm pre gbuf gbuf_n lat lat_n det det_n ota ota_n ilat idet iota
+ bout bout_sw azn {PROBED}
xidac vdd 0 vb en0 en1 en2 en3 en4 en0_n en1_n en2_n en3_n en4_n sp vinlog_idac

* sensor node held at 0.6 V by the bench meter
vmeter meter 0 0.6
rmeter meter sp 100
csense sp 0 2p

* buffer at full current and on the line, group k on while c <= 4 - k
vhigh high 0 {vdd}
xlg high gbuf gbuf_n vdd 0 bench_line
xlp high pre pre_n vdd 0 bench_line
{groups}
xll lat lat_n vdd 0 bench_low
xld det det_n vdd 0 bench_low
xlo ota ota_n vdd 0 bench_low

* probe, between the buffer output and its drive switch
vprobe bout_sw bout dc 0 ac 0
iprobe 0 bout_sw dc 0 ac 0

* CAZ is open at DC, so this path stands for its stored charge with no offset.
* It is open above a few hertz.
lhold azn vb 1e12

.control
set num_threads=1
foreach c {runs}
  alterparam code=$c
  reset
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 10 1g
  wrdata loopv_$c v(bout) v(bout_sw)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 10 1g
  wrdata loopi_$c i(vprobe) v(bout_sw)
  destroy all
end
rusage
.endc
.end
"""


def figures(directory):
    lines = []
    for code in CODES:
        f_v, v_return, v_drive = amp_loop.read_pair(os.path.join(directory, f"loopv_{code}"))
        f_i, i_probe, _ = amp_loop.read_pair(os.path.join(directory, f"loopi_{code}"))
        if not np.array_equal(f_v, f_i):
            raise amp_loop.LoopError(f"c = {code}: the two runs have different frequencies")
        ugf, phase_margin = amp_loop.margin(f_v, amp_loop.loop_gain(v_return, v_drive, i_probe))
        if not (math.isfinite(ugf) and math.isfinite(phase_margin)):
            raise amp_loop.LoopError(f"c = {code}: no finite margin")
        lines.append(f"pm_deg = {phase_margin:.3f}")
        lines.append(f"ugf_khz = {ugf / 1e3:.3f}")
    return lines


def simulate(folder):
    for code in CODES:
        for name in (f"loopv_{code}", f"loopi_{code}"):
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cell, _ = probed_cell(handle.read())
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(folder, "gbuf_loop.sp")
    with open(path, "w") as handle:
        handle.write(deck(cell, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    log = os.path.join(folder, "gbuf_loop.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise amp_loop.LoopError(f"ngspice failed; see {log}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("gbuf_loop: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        simulate(folder)
        lines = figures(folder)
    except (NetlistError, amp_loop.LoopError, KeyError, OSError) as error:
        print(f"gbuf_loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
