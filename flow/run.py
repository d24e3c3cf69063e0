#!/usr/bin/env python3
"""Stock OpenROAD flow on baira_sar, then slow and fast timing of the routed design."""

import argparse
import math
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


TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "derate_pct", "slew_violations",
                  "capacitance_violations", "fanout_violations", "antenna_violations")
ELECTRICAL = ("slew_violations", "capacitance_violations", "fanout_violations")


class FlowError(Exception):
    pass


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
        raise FlowError(f"the flow stopped with exit {result.returncode}, see {log}")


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
        raise FlowError(f"timing at {corner} failed, see {log}")
    return parse_timing(text, corner)


def parse_timing(text, corner):
    figures = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number) or name in figures:
            raise FlowError(f"timing at {corner} printed {name} as {value!r}")
        figures[name] = number
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"timing at {corner} printed no {', '.join(missing)}")
    return figures


def count_route_drc(report):
    if not report.exists():
        raise FlowError(f"{report} is missing")
    return len(re.findall(r"^\s*violation type", report.read_text(), re.M))


def summarize(timing, drc):
    """Worst slack and derate over the corners, and every violation summed."""
    electrical = sum(figures[name] for figures in timing.values() for name in ELECTRICAL)
    antenna = max(figures["antenna_violations"] for figures in timing.values())
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in timing.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in timing.values()),
        "violations": int(drc + antenna + electrical),
        "derate_pct": min(figures["derate_pct"] for figures in timing.values()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"),
                        help="WORK_HOME of the flow, emptied first")
    parser.add_argument("--cores", type=int, default=1, help="threads of openroad")
    args = parser.parse_args()

    try:
        flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        if not (flow_home / "Makefile").exists():
            raise FlowError(f"no flow at {flow_home}")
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
                raise FlowError(f"the flow left no {name}")

        timing = {corner: time_corner(flow_home, results, corner, work / f"timing_{corner}.log")
                  for corner in CORNERS}
        drc = count_route_drc(reports / "5_route_drc.rpt")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

    for corner, figures in timing.items():
        print(f"{corner}: setup slack {figures['setup_slack_ns']:.3f} ns, hold slack "
              f"{figures['hold_slack_ns']:.3f} ns, derate {figures['derate_pct']:.1f} %, "
              f"slew, capacitance and fanout violations "
              f"{int(sum(figures[name] for name in ELECTRICAL))}, "
              f"antenna violations {int(figures['antenna_violations'])}")
    print(f"routing DRC violations: {drc}")
    summary = summarize(timing, drc)
    print(f"setup_slack_ns = {summary['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {summary['hold_slack_ns']:.3f}")
    print(f"violations = {summary['violations']}")
    print(f"derate_pct = {summary['derate_pct']:.1f}")

if __name__ == "__main__":
    main()
