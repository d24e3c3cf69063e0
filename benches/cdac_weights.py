#!/usr/bin/env python3
"""Turn the steps and charges that cdac_weights.sp wrote into weight and capacitance figures."""

import argparse
import math
import os
import sys
from pathlib import Path

GROUPS = ["8", "7", "6", "5", "4", "3", "2", "1", "0", "D"]
UNITS = {"8": 256, "7": 128, "6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "D": 1}
PORTS = ["topp", "topn", "8", "7", "6", "5", "4", "3", "2", "1", "0", "d", "bn", "vss"]
TOTAL_UNITS = sum(UNITS.values())


class RecordError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not finite")
    return value


def read_record(path):
    """Lines 'weight BPk STEP' and 'capacitance SIDE PORT FARAD', SIDE the ramped top plate.

    ngspice writes names in lower case, so names are read in either case.
    """
    weights, charges = {}, {}
    for count, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        where = f"{path}:{count}"
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "weight" and len(fields) == 3 and fields[1].upper().startswith("BP"):
            group = fields[1][2:].upper()
            if group not in UNITS or group in weights:
                raise RecordError(f"{where}: unknown or repeated group {fields[1]}")
            weights[group] = number(fields[2], where)
        elif fields[0] == "capacitance" and len(fields) == 4 and fields[1].upper() in ("TOPP", "TOPN") \
                and fields[2].lower() in PORTS:
            key = (fields[1].upper(), fields[2].lower())
            if key in charges:
                raise RecordError(f"{where}: repeated {fields[1]} {fields[2]}")
            charges[key] = number(fields[3], where)
        else:
            raise RecordError(f"{where}: unreadable line {line!r}")

    missing = [f"BP{g}" for g in GROUPS if g not in weights]
    missing += [f"{side} {port}" for side in ("TOPP", "TOPN") for port in PORTS if (side, port) not in charges]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return weights, charges


def weight_errors(weights):
    """Each group's 512 w_k / sum of w against its unit count, in units."""
    if any(weights[g] <= 0 for g in GROUPS):
        raise RecordError("a group step of V(TOPP) - V(TOPN) is not positive")
    total = sum(weights[g] for g in GROUPS)
    return {g: TOTAL_UNITS * weights[g] / total - UNITS[g] for g in GROUPS}


def capacitances(charges):
    """Capacitances in fF from the charge that each source passed per volt of a top-plate ramp.

    The ramped plate's own source delivers the whole charge (a negative figure),
    and every held port returns its share of it.
    """
    def coupling(side, port):
        value = charges[side, port]
        if value < 0:
            raise RecordError(f"negative coupling {value:g} F from {side} to {port}")
        return value * 1e15

    figures = {}
    for side, own_port, other_port, bottoms in (("TOPP", "topp", "topn", GROUPS), ("TOPN", "topn", "topp", ["bn"])):
        total = -charges[side, own_port] * 1e15
        held = sum(coupling(side, port) for port in PORTS if port != own_port)
        # the rest of the charge returns through the substrate, which no port holds
        if total <= 0 or held > total * 1.001:
            raise RecordError(f"{side}: the held ports return {held:g} fF of a {total:g} fF ramp")
        own = sum(coupling(side, g.lower()) for g in bottoms)
        between = coupling(side, other_port)
        figures[side] = {"total": total, "own": own, "coupling": between, "ground": total - own - between}

    # a unit's own share is the least capacitance a unit of any group holds, so the rest is bus
    share = min(coupling("TOPP", g.lower()) / UNITS[g] for g in GROUPS)
    outside = {g: coupling("TOPP", g.lower()) - UNITS[g] * share for g in GROUPS}
    return figures, outside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=None, help="record file (default: $SIGNOFF_DIR/array.txt)")
    args = parser.parse_args(argv)

    record = args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "array.txt"
    try:
        weights, charges = read_record(record)
        errors = weight_errors(weights)
        figures, outside = capacitances(charges)
    except (OSError, RecordError) as error:
        print(f"cdac_weights: {error}", file=sys.stderr)
        return 1

    for g in GROUPS:
        print(f"BP{g}: step {weights[g] * 1e3:.4f} mV/V, weight {UNITS[g] + errors[g]:.4f} units, "
              f"outside coupling to TOPP {outside[g]:+.3f} fF")
    coupling = (figures["TOPP"]["coupling"] + figures["TOPN"]["coupling"]) / 2
    worst = max(errors, key=lambda g: abs(errors[g]))
    worst_outside = max(outside, key=lambda g: outside[g])
    print(f"worst weight BP{worst}, worst outside coupling BP{worst_outside}")
    print(f"weight_error_units = {abs(errors[worst]):.4f}")
    print(f"top_coupling_ff = {coupling:.2f}")
    for side in ("TOPP", "TOPN"):
        name = side.lower()
        print(f"{name}_array_ff = {figures[side]['own']:.1f}")
        print(f"{name}_ground_ff = {figures[side]['ground']:.2f}")
        print(f"{name}_budget_ff = {figures[side]['ground'] + 2 * coupling:.2f}")
    print(f"bottom_coupling_ff = {outside[worst_outside]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
