#!/usr/bin/env python3
"""Turn the codes a conversion deck wrote into the worst fine and coarse errors."""

import argparse
import math
import os
import sys
from pathlib import Path

LSB_UV = 800e3 / 4096
MID_FINE_UV = 50098.0
WORD_BITS = 12
UNDEFINED = (0.3, 0.7)


class RecordError(ValueError):
    pass


def decode_level(volts, supply):
    share = volts / supply
    if UNDEFINED[0] < share < UNDEFINED[1]:
        raise RecordError(f"logic level {volts:.3f} V is neither 0 nor 1 at {supply:.3f} V")
    return int(share >= 0.5)


def read_record(path):
    """Each line: conversion INDEX INPUT_UV SUPPLY RANGE DATA11 ... DATA0 (volts)."""
    conversions = []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] != "conversion" or len(fields) != 5 + WORD_BITS:
            raise RecordError(f"{path}:{number}: unreadable line {line!r}")
        try:
            index = int(fields[1])
            input_uv, supply, range_volts = (float(f) for f in fields[2:5])
            bits = [float(f) for f in fields[5:]]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(v) for v in [input_uv, supply, range_volts, *bits]) or supply <= 0:
            raise RecordError(f"{path}:{number}: value out of range in {line!r}")
        code = 0
        for volts in bits:
            code = 2 * code + decode_level(volts, supply)
        conversions.append({"index": index, "input_uv": input_uv, "code": code,
                            "coarse": decode_level(range_volts, supply)})
    return conversions


def ideal_code(input_uv):
    return min(max(math.floor(input_uv / LSB_UV), 0), 4095)


def worst_errors(conversions, reference_uv, expected):
    if len(conversions) != expected:
        raise RecordError(f"{len(conversions)} conversions recorded, {expected} expected")
    references = [c for c in conversions if abs(c["input_uv"] - reference_uv) < 0.5]
    if len(references) != 1:
        raise RecordError(f"{len(references)} conversions at the reference input {reference_uv} uV")
    reference = references[0]
    if reference["coarse"]:
        raise RecordError("the reference conversion chose the coarse range")
    offset = reference["code"] - ideal_code(reference["input_uv"])

    worst = {0: None, 1: None}
    for conversion in conversions:
        error = abs(conversion["code"] - ideal_code(conversion["input_uv"]) - offset)
        previous = worst[conversion["coarse"]]
        worst[conversion["coarse"]] = error if previous is None else max(previous, error)
    if worst[0] is None or worst[1] is None:
        raise RecordError("the record holds conversions of one range only")
    return worst[0], worst[1], offset


def offset_mv(conversions):
    """Input-referred offset from one fine conversion of a code-centre input."""
    if len(conversions) != 1:
        raise RecordError(f"{len(conversions)} conversions recorded, 1 expected")
    conversion = conversions[0]
    if conversion["coarse"]:
        raise RecordError("the offset conversion chose the coarse range")
    return ((conversion["code"] + 0.5) * LSB_UV - conversion["input_uv"]) / 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=None, help="codes file (default: $SIGNOFF_DIR/codes.txt)")
    parser.add_argument("--reference-uv", type=float, default=MID_FINE_UV)
    parser.add_argument("--conversions", type=int)
    parser.add_argument("--offset", action="store_true", help="print offset_mv of a single conversion")
    args = parser.parse_args(argv)
    if not args.offset and args.conversions is None:
        parser.error("--conversions is needed unless --offset is given")

    record = args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "codes.txt"
    try:
        conversions = read_record(record)
        if args.offset:
            print(f"offset_mv = {offset_mv(conversions):.4f}")
            return 0
        fine, coarse, offset = worst_errors(conversions, args.reference_uv, args.conversions)
    except (OSError, RecordError) as error:
        print(f"conversion_error: {error}", file=sys.stderr)
        return 1

    for c in conversions:
        print(f"conversion {c['index']}: input {c['input_uv'] / 1e3:.3f} mV, code {c['code']}, "
              f"ideal {ideal_code(c['input_uv'])}, {'coarse' if c['coarse'] else 'fine'}")
    print(f"reference_error_lsb = {offset}")
    print(f"fine_error_lsb = {fine}")
    print(f"coarse_error_lsb = {coarse}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
