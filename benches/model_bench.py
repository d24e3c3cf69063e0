#!/usr/bin/env python3
"""Model bench: the parameter decks at this corner, the forced-fine and forced-coarse sines on the
model with their code density, and the words of the range overlap with the model's noise off."""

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
from conversion_error import MID_FINE_UV, ideal_code  # noqa: E402

FINE_SINE_MV = (-12.0, 112.0)
COARSE_SINE_MV = (-10.0, 810.0)
CONVERSIONS = 100_000
PLAIN_SEED = 0
FIGURES = ("dnl_lsb", "inl_lsb", "missing_codes", "noise_uv", "dr_db")

# overlap sweeps in 0.1 mV steps; the automatic one holds the range decision at
# any offset up to 8 mV, and fine 511 is the clip, so its words are not judged
REFERENCE_MV = MID_FINE_UV / 1e3
FORCED_SWEEP = (750, 1100)
AUTOMATIC_SWEEP = (750, 1150)
OVERLAP_WORDS = range(448, 511)
FINE_TOP = 511


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def model_seeds(signoff_seed):
    """Seeds of the fine and coarse sines, 1 and 2 on a plain run and two more for every sample."""
    base = int(signoff_seed) if signoff_seed else PLAIN_SEED
    if base < 0:
        raise ValueError(f"seed {base} is negative")
    return 2 * base + 1, 2 * base + 2


def code_density(params, fine, coarse, table):
    command = [sys.executable, str(ROOT / "model" / "code_density.py"), "--params", str(params),
               str(fine), str(coarse), "--table", str(table)]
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


def overlap_plan():
    """Inputs in mV and their modes: the mid-fine reference, then the three sweeps."""
    forced = [step / 10 for step in range(FORCED_SWEEP[0], FORCED_SWEEP[1] + 1)]
    automatic = [step / 10 for step in range(AUTOMATIC_SWEEP[0], AUTOMATIC_SWEEP[1] + 1)]
    inputs = [REFERENCE_MV] + forced + forced + automatic
    modes = ["automatic"] + ["fine"] * len(forced) + ["coarse"] * len(forced) + ["automatic"] * len(automatic)
    return inputs, modes


def overlap_figures(record, modes):
    """Worst errors in 12-bit LSB of each mode's words and the fine words of the overlap never seen.

    The first conversion is the mid-fine reference, whose error is taken off every word.
    """
    conversions = run_model.read_record(record)
    if len(conversions) != len(modes):
        raise run_model.RecordError(f"{record}: {len(conversions)} conversions, {len(modes)} modes")
    reference = conversions[0]
    if modes[0] != "automatic" or abs(reference["input_uv"] - 1e3 * REFERENCE_MV) > 0.5:
        raise run_model.RecordError(f"{record}: the first conversion is not the reference at {REFERENCE_MV} mV")
    if reference["coarse"]:
        raise run_model.RecordError(f"{record}: the reference conversion chose the coarse range")
    offset = reference["code"] - ideal_code(reference["input_uv"])

    errors = {"fine": [], "coarse": [], "automatic fine": [], "automatic coarse": []}
    fine_words = set()
    for conversion, mode in zip(conversions[1:], modes[1:]):
        if mode != "automatic" and conversion["coarse"] != (mode == "coarse"):
            raise run_model.RecordError(f"{record}: a {mode}-only conversion at "
                                        f"{conversion['input_uv'] / 1e3:.3f} mV left its range")
        error = abs(conversion["code"] - ideal_code(conversion["input_uv"]) - offset)
        if mode == "fine":
            fine_words.add(conversion["code"])
            if conversion["code"] == FINE_TOP:
                continue
        if mode == "automatic":
            mode = "automatic coarse" if conversion["coarse"] else "automatic fine"
        errors[mode].append(error)
    empty = [mode for mode, values in errors.items() if not values]
    if empty:
        raise run_model.RecordError(f"{record}: no {' or '.join(empty)} words to judge")
    return {"overlap_fine_error_lsb": max(errors["fine"]),
            "overlap_fine_missing": sum(1 for word in OVERLAP_WORDS if word not in fine_words),
            "overlap_coarse_error_lsb": max(errors["coarse"]),
            "overlap_auto_fine_error_lsb": max(errors["automatic fine"]),
            "overlap_auto_coarse_error_lsb": max(errors["automatic coarse"]),
            "reference_error_lsb": offset}


def overlap(params, record, workdir):
    inputs, modes = overlap_plan()
    run_model.run_inputs(params, inputs, record, noise=False, workdir=workdir, modes=modes)
    return overlap_figures(record, modes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    parser.add_argument("--params", help="run the model alone on this parameter file, without the decks")
    parser.add_argument("--out", help="folder of a run with --params (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        directory = Path(args.out or os.environ["SIGNOFF_DIR"])
        directory.mkdir(parents=True, exist_ok=True)
        fine_seed, coarse_seed = model_seeds(os.environ.get("SIGNOFF_SEED"))

        start = cpu_seconds()
        decks = {}
        if args.params:
            found, params = None, Path(args.params)
        else:
            found, params = model_parameters.measure_into(directory, decks)
        model_start = cpu_seconds()

        workdir = directory / "model"
        fine = run_model.run_sine(params, *FINE_SINE_MV, args.conversions, directory / "fine_sine.txt",
                                  mode="fine", noise=True, seed=fine_seed, workdir=workdir)
        coarse = run_model.run_sine(params, *COARSE_SINE_MV, args.conversions, directory / "coarse_sine.txt",
                                    mode="coarse", noise=True, seed=coarse_seed, workdir=workdir)
        figures, notes = code_density(params, fine, coarse, directory / "code_density.csv")
        overlap_found = overlap(params, directory / "overlap.txt", workdir)
        model = cpu_seconds() - model_start
        total = cpu_seconds() - start
    except (KeyError, ValueError, OSError, RuntimeError, model_parameters.ParameterError,
            run_model.ModelError, run_model.RecordError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for line in notes:
        print(line)
    if found:
        print(f"comparator offset {1e3 * found['offset_v']:+.4f} mV and noise {1e6 * found['noise_v']:.2f} uV "
              f"at its input, top plates {1e12 * found['top_capacitance_p_f']:.4f} pF each")
    print(f"model seeds {fine_seed} and {coarse_seed}")
    print(f"overlap, noise off: reference error {overlap_found.pop('reference_error_lsb'):+d} LSB "
          f"at {REFERENCE_MV} mV, taken off every word")
    print("cpu " + "".join(f"{name} {seconds:.1f} s, " for name, seconds in decks.items())
          + f"model and code density {model:.1f} s, {total:.1f} s in all")
    for line in figures:
        print(line)
    for name, value in overlap_found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
