#!/usr/bin/env python3
"""Reset test of baira_sar and the self-checking bench around the model, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params_nominal.txt"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)


class BenchError(Exception):
    pass


def compile_bench(sources, target):
    missing = [str(source) for source in sources if not Path(source).exists()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"compile of {target.name} failed:\n{result.stdout}{result.stderr}")


def simulate(target, arguments, log):
    result = subprocess.run(["vvp", "-n", str(target)] + arguments, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"simulation of {target.name} failed, see {log}")
    return result.stdout


def figure(text, name, source):
    values = [int(value) for found, value in FIGURE.findall(text) if found == name]
    if len(values) != 1:
        raise BenchError(f"{source} printed {name} {len(values)} times")
    return values[0]


def reset_test(rtl, out):
    target = out / "logic_reset.vvp"
    compile_bench([rtl, ROOT / "benches" / "logic_reset_tb.sv"], target)
    text = simulate(target, [], out / "logic_reset.log")
    for line in text.splitlines():
        if line.startswith("unknown:"):
            print(line)
    return figure(text, "unknown_outputs", "the reset test")


def logic_bench(rtl, params, out):
    target = out / "logic_bench.vvp"
    sources = [rtl, ROOT / "model" / "baira_analog_model.sv", ROOT / "model" / "baira_model.sv",
               ROOT / "benches" / "logic_tb.sv"]
    compile_bench(sources, target)
    if not params.exists():
        raise BenchError(f"missing parameter file {params}")
    text = simulate(target, [f"+params={params}", "+noise=0"], out / "logic_bench.log")
    for line in text.splitlines():
        if line.startswith("fail:"):
            print(line)
    checks = figure(text, "checks", "the logic bench")
    if checks == 0:
        raise BenchError("the logic bench made no check")
    print(f"checks made: {checks}")
    return figure(text, "failures", "the logic bench")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "baira_sar.sv"))
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        unknown = reset_test(Path(args.rtl), out)
        failures = logic_bench(Path(args.rtl), Path(args.params), out)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
