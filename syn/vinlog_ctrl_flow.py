#!/usr/bin/env python3
"""Place and route vinlog_ctrl with the stock OpenROAD flow (sky130hd), then time
the routed design at the slow corner and at both fast ones, one corner per session.

The specified range is -40 to 85 C and 1.62 to 1.98 V: setup is worst at the slow
library, and hold at whichever fast library is faster for a path, so both the hot
and the cold 1.95 V libraries are timed. The SDC's 5% derate applies at each."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"-?[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?"
# corner names follow CORNERS in syn/flow/config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
    "fast_cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def route_violations(log_text):
    if "Complete detail routing" not in log_text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("no violation count in the route log")
    return int(counts[-1])


def worst_slacks(report_text):
    found = {}
    for kind in ("max", "min"):
        match = re.search(rf"^worst slack {kind} ({NUMBER})\s*$", report_text, re.M)
        if not match:
            raise FlowError(f"no worst {kind} slack in the timing report")
        found[kind] = float(match.group(1))
    return found["max"], found["min"]


def worst_over_corners(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min(value[0] for value in slacks.values())
    hold = min(value[1] for value in slacks.values())
    return setup, hold


def time_corner(openroad, liberty, results, work):
    script = work / f"sta_{liberty.stem}.tcl"
    script.write_text(
        "if {[catch {\n"
        f"read_liberty {{{liberty}}}\n"
        f"read_db {{{results / '6_final.odb'}}}\n"
        f"read_sdc {{{results / '6_final.sdc'}}}\n"
        f"read_spef {{{results / '6_final.spef'}}}\n"
        "report_worst_slack -max -digits 4\n"
        "report_worst_slack -min -digits 4\n"
        "} message]} {\n  puts \"@error $message\"\n  exit 1\n}\n"
    )
    run = subprocess.run([openroad, "-no_init", "-exit", "-threads", "1", str(script)],
                         capture_output=True, text=True, timeout=1800)
    if run.returncode != 0 or "@error" in run.stdout:
        raise FlowError(f"timing at {liberty.stem} failed: {run.stdout[-400:]}{run.stderr[-400:]}")
    return worst_slacks(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "ctrl" / "flow"))
    parser.add_argument("--skip-flow", action="store_true", help="time an existing run")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    work = Path(args.work).resolve()
    results = work / "results" / "sky130hd" / "vinlog_ctrl" / "base"
    route_log = work / "logs" / "sky130hd" / "vinlog_ctrl" / "base" / "5_2_route.log"

    try:
        if not args.skip_flow:
            work.mkdir(parents=True, exist_ok=True)
            env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "4"))
            with open(work / "flow.log", "w") as log:
                run = subprocess.run(
                    ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'syn' / 'flow' / 'config.mk'}",
                     f"WORK_HOME={work}", f"CTRL_ROOT={ROOT}", f"PDK_ROOT={pdk_root}", "finish"],
                    stdout=log, stderr=subprocess.STDOUT, env=env, timeout=7200)
            if run.returncode != 0:
                raise FlowError(f"flow failed with {run.returncode}, see {work / 'flow.log'}")
        violations = route_violations(route_log.read_text())
        slacks = {}
        for corner, name in CORNERS.items():
            liberty = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / name
            slacks[corner] = time_corner(args.openroad, liberty, results, work)
        setup, hold = worst_over_corners(slacks)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
