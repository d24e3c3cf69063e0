#!/usr/bin/env python3
"""Model bench: the parameter decks at this corner, both sines on the model, and their code density."""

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
import run_model  # noqa: E402

FINE_SINE_MV = (-12.0, 112.0)
WHOLE_SINE_MV = (-10.0, 810.0)
CONVERSIONS = 100_000
PLAIN_SEED = 0
FIGURES = ("dnl_lsb", "inl_lsb", "missing_codes", "noise_uv", "dr_db")


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def model_seeds(signoff_seed):
    """Seeds of the fine and whole sines, 1 and 2 on a plain run and two more for every sample."""
    base = int(signoff_seed) if signoff_seed else PLAIN_SEED
    if base < 0:
        raise ValueError(f"seed {base} is negative")
    return 2 * base + 1, 2 * base + 2


def code_density(params, fine, whole, table):
    command = [sys.executable, str(ROOT / "model" / "code_density.py"), "--params", str(params),
               str(fine), str(whole), "--table", str(table)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"code density failed: {result.stderr.strip()}")
    figures = [line for line in result.stdout.splitlines()
               if re.match(rf"({'|'.join(FIGURES)}) = \S+$", line)]
    found = {line.split(" = ")[0] for line in figures}
    if found != set(FIGURES):
        raise RuntimeError(f"code density printed {sorted(found)}, not {list(FIGURES)}")
    notes = [line for line in result.stdout.splitlines() if line not in figures]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    args = parser.parse_args(argv)

    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        fine_seed, whole_seed = model_seeds(os.environ.get("SIGNOFF_SEED"))

        start = cpu_seconds()
        decks = {}
        found, params = model_parameters.measure_into(directory, decks)
        model_start = cpu_seconds()

        workdir = directory / "model"
        fine = run_model.run_sine(params, *FINE_SINE_MV, args.conversions, directory / "fine_sine.txt",
                                  noise=True, seed=fine_seed, workdir=workdir)
        whole = run_model.run_sine(params, *WHOLE_SINE_MV, args.conversions, directory / "whole_sine.txt",
                                   noise=True, seed=whole_seed, workdir=workdir)
        figures, notes = code_density(params, fine, whole, directory / "code_density.csv")
        model = cpu_seconds() - model_start
        total = cpu_seconds() - start
    except (KeyError, ValueError, OSError, RuntimeError, model_parameters.ParameterError,
            run_model.ModelError, run_model.RecordError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for line in notes:
        print(line)
    print(f"comparator offset {1e3 * found['offset_v']:+.4f} mV and noise {1e6 * found['noise_v']:.2f} uV "
          f"at its input, top plates {1e12 * found['top_capacitance_p_f']:.4f} pF each")
    print(f"model seeds {fine_seed} and {whole_seed}")
    print("cpu " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in decks.items())
          + f", model and code density {model:.1f} s, {total:.1f} s in all")
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
