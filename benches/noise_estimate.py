#!/usr/bin/env python3
"""Input-referred noise and dynamic range from the model's parameter decks at one corner, and
the check of that dynamic range against the project's 74 dB goal through signoff sim."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model_parameters  # noqa: E402
from code_density import DensityError, noise_figures, read_params  # noqa: E402

CONFIG = "signoff/baira.toml"
BENCH = "noise_estimate"
GOAL_DB = 74.0
BELOW_GOAL = "dynamic range below the 74 dB goal"


class CheckError(RuntimeError):
    pass


def estimate(directory):
    """Run the parameter decks in DIRECTORY and return the model bench's noise figures."""
    _, params = model_parameters.measure_into(directory)
    return noise_figures(read_params(params))


def dynamic_range(text):
    """The one dr_db figure of a run's log."""
    values = re.findall(r"^dr_db = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise CheckError(f"the run printed {len(values)} dr_db figures, not one")
    return model_parameters.number(BENCH, "dr_db", values[0])


def check(corner, goal, out):
    """Simulate the estimate at CORNER through signoff sim; True when it meets GOAL."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = Path(out) / "spec" / BENCH / corner / "command.log"
    if result.returncode != 0 or not log.is_file():
        raise CheckError(f"signoff sim stopped with {result.returncode}: {result.stdout.strip()[-400:]}")
    value = dynamic_range(log.read_text())
    print(f"dr_db = {value:.3f} at {corner}, goal {goal:g} dB")
    return value >= goal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--goal", action="store_true", help="check the goal through signoff sim")
    parser.add_argument("--corner", default="fast_hot")
    parser.add_argument("--out", default="build/noise-goal")
    args = parser.parse_args(argv)

    try:
        if args.goal:
            if check(args.corner, GOAL_DB, ROOT / args.out):
                return 0
            print(BELOW_GOAL)
            return 1
        noise = estimate(Path(os.environ["SIGNOFF_DIR"]))
    except KeyError:
        print("noise_estimate: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    except (OSError, CheckError, DensityError, model_parameters.ParameterError) as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 2

    print(f"comparator {noise['comparator_uv']:.2f} uV, kT/C {noise['ktc_uv']:.2f} uV, "
          f"quantization {noise['quantization_uv']:.2f} uV at the input, attenuation {noise['attenuation']:.4f}")
    print(f"noise_uv = {noise['noise_uv']:.2f}")
    print(f"dr_db = {noise['dr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
