#!/usr/bin/env python3
"""Datasheet curves, each drawn from the files of one named run."""

import argparse
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PERIOD_US = 1 / 12
FIGURE = {"figsize": (6.4, 4.8), "dpi": 100}


def read_columns(path, names):
    rows = Path(path).read_text().split("\n")
    header = rows[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        sys.exit(f"plot_curves: {path} has no column {', '.join(missing)}")
    table = np.loadtxt(rows[1:], ndmin=2)
    return {name: table[:, header.index(name)] for name in names}


def cycle_means(time_us, values):
    edges = np.arange(0, time_us[-1], PERIOD_US)
    index = np.digitize(time_us, edges)
    means = np.array([values[index == k].mean() for k in range(1, len(edges))])
    return edges[:-1] + PERIOD_US / 2, means


def wake(args):
    data = read_columns(args.wave, ["time_us", "vdda_ua", "pd", "valid", "nbias", "topp", "topn"])
    time_us = data["time_us"]
    figure, axes = plt.subplots(3, 1, sharex=True, **FIGURE)

    axes[0].plot(time_us, data["pd"], label="PD")
    axes[0].plot(time_us, data["valid"], label="VALID")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")

    centres, means = cycle_means(time_us, data["vdda_ua"])
    axes[1].step(centres, np.maximum(means, 1e-3), where="mid")
    axes[1].set_yscale("log")
    axes[1].set_ylabel("VDDA, uA\n(cycle mean)")

    axes[2].plot(time_us, data["nbias"], label="NBIAS")
    axes[2].plot(time_us, data["topp"], label="TOPP")
    axes[2].plot(time_us, data["topn"], label="TOPN")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time, us")
    axes[2].legend(loc="lower right")

    figure.suptitle(args.title)
    figure.tight_layout()
    figure.savefig(args.png)


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        sys.exit(f"plot_curves: {path} is empty")
    return rows


def linearity(args):
    rows = read_table(args.table)
    figure, axes = plt.subplots(2, 2, sharex="col", **FIGURE)
    for column, name in enumerate(["fine", "coarse"]):
        picked = [row for row in rows if row["range"] == name]
        if not picked:
            sys.exit(f"plot_curves: {args.table} has no {name} codes")
        codes = np.array([int(row["code"]) for row in picked])
        for line, figure_name in enumerate(["dnl", "inl"]):
            values = np.array([float(row[f"{figure_name}_lsb"]) for row in picked])
            axes[line][column].step(codes, values, where="mid", linewidth=0.7)
            axes[line][column].set_ylabel(f"{figure_name.upper()}, LSB")
            axes[line][column].grid(alpha=0.3)
        axes[0][column].set_title(f"{name} range")
        axes[1][column].set_xlabel("9-bit code")
    figure.suptitle(args.title)
    figure.tight_layout()
    figure.savefig(args.png)


TRANSFER_MODES = [("automatic", "automatic", "black"), ("fine", "fine only", "tab:blue"),
                  ("coarse", "coarse only", "tab:orange")]


def transfer(args):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import run_model

    sweep_mv = list(np.round(np.arange(args.low_mv, args.high_mv + 1e-9, args.step_mv), 4))
    inputs_mv = sweep_mv * len(TRANSFER_MODES)
    modes = [mode for mode, _, _ in TRANSFER_MODES for _ in sweep_mv]
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        record = run_model.run_inputs(args.params, inputs_mv, workdir / "transfer.txt",
                                      noise=False, workdir=workdir, modes=modes)
        rows = run_model.read_record(record)
    except (run_model.RecordError, run_model.ModelError) as error:
        sys.exit(f"plot_curves: {error}")
    signal_mv = np.array([row["input_uv"] / 1000 for row in rows])
    word = np.array([row["code"] for row in rows])
    ideal = np.floor(signal_mv / 0.1953125)
    mode_of = np.array(modes)

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6), dpi=100,
                                gridspec_kw={"height_ratios": [3, 2]})
    axes[0].plot(signal_mv[mode_of == "fine"], ideal[mode_of == "fine"], color="grey", linestyle=":",
                 label="ideal 12-bit")
    for mode, label, color in TRANSFER_MODES:
        picked = mode_of == mode
        width = 1.6 if mode == "automatic" else 0.9
        axes[0].step(signal_mv[picked], word[picked], where="post", color=color, linewidth=width, label=label)
        axes[1].step(signal_mv[picked], word[picked] - ideal[picked], where="post", color=color,
                     linewidth=width, label=label)
    for axis in axes:
        axis.axvline(87.5, color="grey", linewidth=0.6)
        axis.axvline(100, color="grey", linewidth=0.6, linestyle="--")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("DATA")
    axes[0].legend(loc="upper left", fontsize="small")
    axes[1].set_ylabel("DATA - ideal, 12-bit LSB")
    axes[1].set_ylim(-12, 12)
    axes[1].set_xlabel("signal above VINN, mV (range decision 87.5 mV, fine range end 100 mV)")
    figure.suptitle(textwrap.fill(args.title, 80), fontsize="medium")
    figure.tight_layout()
    figure.savefig(args.png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("wake", help="power-down and wake-up waveform")
    command.add_argument("wave")
    command.set_defaults(run=wake)

    command = commands.add_parser("linearity", help="dnl and inl of both ranges")
    command.add_argument("table")
    command.set_defaults(run=linearity)

    command = commands.add_parser("transfer", help="transfer across the range overlap in each mode")
    command.add_argument("params")
    command.add_argument("--low-mv", type=float, default=75.0)
    command.add_argument("--high-mv", type=float, default=115.0)
    command.add_argument("--step-mv", type=float, default=0.1)
    command.add_argument("--workdir", default="build/plots")
    command.set_defaults(run=transfer)

    for command in commands.choices.values():
        command.add_argument("png")
        command.add_argument("--title", default="")
    args = parser.parse_args(argv)
    for name in ("wave", "table", "params"):
        path = getattr(args, name, None)
        if path is not None and not Path(path).is_file():
            sys.exit(f"plot_curves: no file {path}")
    args.run(args)


if __name__ == "__main__":
    main()
