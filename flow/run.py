#!/usr/bin/env python3
"""Stock OpenROAD flow on baira_sar, then slow and fast timing of the routed design."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DERATE_PCT = 5
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow(flow_home, work, cores, log):
    command = [
        "make", "-C", str(flow_home),
        f"NUM_CORES={cores}",
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"BAIRA_ROOT={ROOT}",
        "finish",
    ]
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"the flow stopped with exit {result.returncode}, see {log}")


def time_corner(flow_home, results, corner, log):
    env = dict(os.environ)
    env["TIMING_LIB"] = str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / CORNERS[corner])
    env["TIMING_RESULTS"] = str(results)
    env["TIMING_SDC"] = str(ROOT / "flow" / "constraint.sdc")
    env["TIMING_DERATE_PCT"] = str(DERATE_PCT)
    with open(log, "w") as out:
        result = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
            stdout=out, stderr=subprocess.STDOUT, env=env)
    text = Path(log).read_text()
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        fail(f"timing at {corner} failed, see {log}")
    figures = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            fail(f"timing at {corner} printed {name} as {value!r}")
    return figures


def route_drc_count(reports):
    report = reports / "5_route_drc.rpt"
    if not report.exists():
        fail(f"{report} is missing")
    return len(re.findall(r"^\s*violation type", report.read_text(), re.M))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"),
                        help="WORK_HOME of the flow, emptied first")
    parser.add_argument("--cores", type=int, default=1, help="threads of openroad")
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").exists():
        fail(f"no flow at {flow_home}")
    work = Path(args.work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # a fresh run every time, so make never reuses an old stage
    run_flow(flow_home, work, args.cores, work / "flow.log")
    results = work / "results" / "ihp-sg13g2" / "baira_sar" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "baira_sar" / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).exists():
            fail(f"the flow left no {name}")

    timing = {corner: time_corner(flow_home, results, corner, work / f"timing_{corner}.log")
              for corner in CORNERS}
    wanted = ("setup_slack_ns", "hold_slack_ns", "derate_pct", "slew_violations",
              "capacitance_violations", "fanout_violations", "antenna_violations")
    for corner, figures in timing.items():
        missing = [name for name in wanted if name not in figures]
        if missing:
            fail(f"timing at {corner} printed no {', '.join(missing)}")

    for corner, figures in timing.items():
        print(f"{corner}_setup_slack_ns = {figures['setup_slack_ns']:.3f}")
        print(f"{corner}_hold_slack_ns = {figures['hold_slack_ns']:.3f}")
        print(f"{corner}_derate_pct = {figures['derate_pct']:.1f}")
    electrical = sum(figures[name] for figures in timing.values()
                     for name in ("slew_violations", "capacitance_violations", "fanout_violations"))
    antenna = timing["slow"]["antenna_violations"]
    drc = route_drc_count(reports)
    print(f"route_drc = {drc}")
    print(f"antenna = {int(antenna)}")
    print(f"electrical = {int(electrical)}")
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in timing.values()):.3f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in timing.values()):.3f}")
    print(f"violations = {int(drc + antenna + electrical)}")
    print(f"derate_pct = {min(f['derate_pct'] for f in timing.values()):.1f}")


if __name__ == "__main__":
    main()
