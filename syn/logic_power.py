#!/usr/bin/env python3
"""Logic power of a gate-level netlist from simulated activity, with OpenSTA.

A pin left at default activity fails the run. Input ports have no driving cell
in the netlist, so OpenSTA leaves out the charge of the pins on each input net;
it is added here as C V^2 times the net's rising edges per second.
"""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path


NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?"


class PowerError(Exception):
    pass


def liberty_voltage(liberty):
    text = Path(liberty).read_text(errors="replace")[:200000]
    match = re.search(r"nom_voltage\s*:\s*([0-9.eE+-]+)", text)
    if not match:
        raise PowerError(f"no nom_voltage in {liberty}")
    return float(match.group(1))


def sta_script(args, inputs):
    lines = [
        f"read_liberty {{{args.liberty}}}",
        f"read_verilog {{{args.netlist}}}",
        f"link_design {args.top}",
    ]
    for clock in args.clock:
        name, port, period = clock.split(":")
        lines.append(f"create_clock -name {name} -period {period} [get_ports {{{port}}}]")
    lines += [
        f"read_vcd -scope {{{args.scope}}} {{{args.vcd}}}",
        'puts "@annotation"',
        "report_activity_annotation",
        'puts "@groups"',
        "report_power -digits 6 -format json",
    ]
    parts = " ".join(part.split("=", 1)[1] for part in args.part)
    if parts:
        lines += ['puts "@parts"', f"report_power -digits 6 -format json -instances [get_cells {{{parts}}}]"]
    for port in inputs:
        lines += [
            f'puts "@net {port}"',
            f"report_net -digits 6 {{{port}}}",
            f'puts "@activity {port} [get_property [get_ports {{{port}}}] activity]"',
        ]
    lines.append('puts "@end"')
    body = "\n".join(lines)
    return f"if {{[catch {{\n{body}\n}} message]}} {{\n  puts \"@error $message\"\n  exit 1\n}}\nexit 0\n"


def json_after(text, marker):
    start = text.find(marker)
    if start < 0:
        raise PowerError(f"report has no {marker.strip()} section")
    brace = min(i for i in (text.find("{", start), text.find("[", start)) if i >= 0)
    value, _ = json.JSONDecoder().raw_decode(text, brace)
    return value


def parse_report(text, ports, part_names):
    if "@error" in text or "@end" not in text:
        message = re.search(r"@error (.*)", text)
        raise PowerError("OpenSTA failed: " + (message.group(1) if message else "report incomplete"))

    section = text[text.index("@annotation"):text.index("@groups")]
    counts = {key: int(value) for key, value in re.findall(r"^(\w+)\s+(\d+)\s*$", section, re.M)}
    if "unannotated" not in counts or len(counts) < 2:
        raise PowerError("activity annotation report not understood")
    unannotated = counts.pop("unannotated")
    annotated = sum(counts.values())
    if annotated == 0:
        raise PowerError("no pin took its activity from the VCD")

    groups = json_after(text, "@groups")
    total = groups["Total"]
    result = {
        "cells": float(total["total"]),
        "leakage": float(total["leakage"]),
        "annotated": annotated,
        "unannotated": unannotated,
        "parts": {},
        "pins": {},
    }

    if part_names:
        reported = {entry["name"]: float(entry["total"]) for entry in json_after(text, "@parts")}
        for label, instance in part_names:
            if instance not in reported:
                raise PowerError(f"no power reported for instance {instance}")
            result["parts"][label] = reported[instance]

    for port in ports:
        block = re.search(rf"@net {re.escape(port)}\n(.*?)@activity {re.escape(port)} (\S+)", text, re.S)
        if not block:
            raise PowerError(f"no net report for input {port}")
        cap = re.search(rf"Pin capacitance:\s*({NUMBER})(?:-({NUMBER}))?\s*$", block.group(1), re.M)
        if not cap:
            raise PowerError(f"no pin capacitance for input {port}")
        low = float(cap.group(1))
        high = float(cap.group(2)) if cap.group(2) else low
        result["pins"][port] = ((low + high) / 2.0 * 1e-12, float(block.group(2)))
    return result


def summarise(result, vdd, rest):
    pins = sum(cap * vdd * vdd * transitions / 2.0 for cap, transitions in result["pins"].values())
    figures = {"logic_power_uw": (result["cells"] + pins) * 1e6}
    for label, power in result["parts"].items():
        figures[f"{label}_uw"] = power * 1e6
    if rest:
        figures[f"{rest}_uw"] = (result["cells"] - sum(result["parts"].values())) * 1e6
    figures["input_pins_uw"] = pins * 1e6
    figures["leakage_nw"] = result["leakage"] * 1e9
    figures["annotated_pct"] = 100.0 * result["annotated"] / (result["annotated"] + result["unannotated"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--vcd", required=True)
    parser.add_argument("--scope", required=True)
    parser.add_argument("--clock", action="append", default=[], help="NAME:PORT:PERIOD_NS")
    parser.add_argument("--input", action="append", default=[], help="input port whose pin charge is added")
    parser.add_argument("--part", action="append", default=[],
                        help="LABEL=INSTANCE, reported alone; parts must not overlap")
    parser.add_argument("--rest", default="", help="label for the cells outside every part")
    parser.add_argument("--sta", default="sta")
    args = parser.parse_args(argv)

    try:
        for path in (args.netlist, args.liberty, args.vcd):
            if not Path(path).is_file():
                raise PowerError(f"missing file {path}")
        part_names = [tuple(part.split("=", 1)) for part in args.part]
        vdd = liberty_voltage(args.liberty)
        with tempfile.TemporaryDirectory() as work:
            script = Path(work) / "power.tcl"
            script.write_text(sta_script(args, args.input))
            run = subprocess.run([args.sta, "-no_init", "-exit", str(script)], capture_output=True,
                                 text=True, timeout=600)
        if run.returncode != 0:
            raise PowerError(f"OpenSTA exited with {run.returncode}: {run.stdout[-400:]}{run.stderr[-400:]}")
        result = parse_report(run.stdout, args.input, part_names)
        if result["unannotated"]:
            raise PowerError(f"{result['unannotated']} pins have no activity from the VCD")
        figures = summarise(result, vdd, args.rest)
    except (PowerError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
