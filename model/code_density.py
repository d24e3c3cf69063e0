#!/usr/bin/env python3
"""DNL, INL and missing codes of both ranges from a forced-fine and a forced-coarse sine
record, and the noise and dynamic range from the model's parameters."""

import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_model import ModelError, RecordError, load_record  # noqa: E402
from run_model import read_params as read_param_file  # noqa: E402

FINE_LSB_UV = 800e3 / 4096
COARSE_LSB_UV = 800e3 / 512
FULL_SCALE_V = 0.8
BOLTZMANN = 1.380649e-23
WEIGHTS = ["weight_bp8", "weight_bp7", "weight_bp6", "weight_bp5", "weight_bp4",
           "weight_bp3", "weight_bp2", "weight_bp1", "weight_bp0", "weight_bpd"]
# the pedestal does not enter the density, but a file without it is not one that the
# model ran on
REQUIRED_PARAMS = WEIGHTS + ["top_capacitance_p_f", "top_capacitance_n_f", "noise_v", "temperature_c",
                             "pedestal_v"]

# a code at the sine's centre, where the density is lowest, must expect this many
# hits, so that counting alone leaves about 1/sqrt(100) = 0.1 LSB on its DNL
MIN_HITS = 100

# codes 0 and 511 of either range collect the overdrive
JUDGED_CODES = range(1, 511)
OVERDRIVE = (0, 511)


class DensityError(ValueError):
    pass


def read_params(path):
    try:
        params = read_param_file(path)
    except ModelError as error:
        raise DensityError(str(error)) from None
    missing = [name for name in REQUIRED_PARAMS if name not in params]
    if missing:
        raise DensityError(f"{path} lacks {', '.join(missing)}")
    if not all(math.isfinite(params[name]) for name in REQUIRED_PARAMS):
        raise DensityError(f"{path} holds a value that is not a number")
    return params


def noise_figures(params):
    """Input-referred rms noise in uV and the dynamic range in dB."""
    attenuation = sum(params[name] for name in WEIGHTS)
    capacitance_p, capacitance_n = params["top_capacitance_p_f"], params["top_capacitance_n_f"]
    if attenuation <= 0 or capacitance_p <= 0 or capacitance_n <= 0 or params["noise_v"] < 0:
        raise DensityError("attenuation, top-plate capacitance or comparator noise out of range")
    kelvin = params["temperature_c"] + 273.15
    quantization = FINE_LSB_UV / math.sqrt(12)
    sampled = 1e6 * math.sqrt(BOLTZMANN * kelvin * (1 / capacitance_p + 1 / capacitance_n)) / attenuation
    comparator = 1e6 * params["noise_v"] / attenuation
    total = math.sqrt(quantization ** 2 + sampled ** 2 + comparator ** 2)
    return {"quantization_uv": quantization, "ktc_uv": sampled, "comparator_uv": comparator,
            "attenuation": attenuation, "noise_uv": total,
            "dr_db": 20 * math.log10(FULL_SCALE_V / (1e-6 * total))}


def sine_of(header, path):
    if header["kind"] != "sine":
        raise DensityError(f"{path} is not a sine record")
    centre = 0.5 * (header["low_uv"] + header["high_uv"])
    amplitude = 0.5 * (header["high_uv"] - header["low_uv"])
    return centre, amplitude, header["conversions"]


def check_hits(header, lsb_uv, path):
    centre, amplitude, conversions = sine_of(header, path)
    expected = conversions * lsb_uv / (math.pi * amplitude)
    if expected < MIN_HITS:
        raise DensityError(f"{path}: {expected:.1f} hits expected at the sine's centre, "
                           f"{MIN_HITS} needed")


def nine_bit_counts(conversions, coarse, path):
    """Hits of each 9-bit code B of a record that holds words of one range only."""
    name, other = ("coarse", "fine") if coarse else ("fine", "coarse")
    strays = sum(1 for conversion in conversions if conversion["coarse"] != coarse)
    if strays:
        raise DensityError(f"{path}: {strays} {other} words in the {name} record")
    counts = [0] * 512
    for conversion in conversions:
        counts[conversion["code"] >> 3 if coarse else conversion["code"]] += 1
    return counts


def judge(counts, centre, amplitude, total, range_name):
    """End-point DNL and INL of the judged codes from the sine's cumulative histogram.

    The level below code B is c - A cos(pi C / N), with C the conversions below B.
    """
    below = [0]
    for count in counts:
        below.append(below[-1] + count)
    transitions = [centre - amplitude * math.cos(math.pi * below[code] / total)
                   for code in [*JUDGED_CODES, JUDGED_CODES[-1] + 1]]
    first, last = transitions[0], transitions[-1]
    if last <= first:
        raise DensityError("the end transitions of a range are out of order")
    lsb = (last - first) / len(JUDGED_CODES)
    rows = []
    for position, code in enumerate(JUDGED_CODES):
        width = transitions[position + 1] - transitions[position]
        rows.append({"range": range_name, "code": code, "hits": counts[code],
                     "dnl_lsb": width / lsb - 1,
                     "inl_lsb": (transitions[position] - first) / lsb - position})
    return rows, lsb


def judged_range(header, conversions, path, coarse):
    """Codes 1 to 510 of one range, from a record forced into that range."""
    name, lsb_uv = ("coarse", COARSE_LSB_UV) if coarse else ("fine", FINE_LSB_UV)
    counts = nine_bit_counts(conversions, int(coarse), path)
    check_hits(header, lsb_uv, path)
    centre, amplitude, total = sine_of(header, path)
    if not all(counts[code] for code in OVERDRIVE):
        raise DensityError(f"{path}: the sine does not overdrive both ends of the {name} range")
    return judge(counts, centre, amplitude, total, name)


def density(fine_path, coarse_path):
    fine_rows, fine_lsb = judged_range(*load_record(fine_path), fine_path, coarse=False)
    coarse_rows, coarse_lsb = judged_range(*load_record(coarse_path), coarse_path, coarse=True)
    return fine_rows, coarse_rows, fine_lsb, coarse_lsb


def summary(rows):
    return {"dnl_min": min(r["dnl_lsb"] for r in rows), "dnl_max": max(r["dnl_lsb"] for r in rows),
            "inl_min": min(r["inl_lsb"] for r in rows), "inl_max": max(r["inl_lsb"] for r in rows),
            "missing": sum(1 for r in rows if r["hits"] == 0)}


def write_table(path, rows):
    with open(path, "w", newline="") as table:
        table.write("# generated by model/code_density.py\n")
        writer = csv.DictWriter(table, fieldnames=["range", "code", "hits", "dnl_lsb", "inl_lsb"])
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "dnl_lsb": f"{row['dnl_lsb']:.4f}", "inl_lsb": f"{row['inl_lsb']:.4f}"})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True)
    parser.add_argument("fine_record", help="sine record in the fine-only mode")
    parser.add_argument("coarse_record", help="sine record in the coarse-only mode")
    parser.add_argument("--table", help="CSV of every judged code's DNL and INL")
    args = parser.parse_args(argv)

    try:
        noise = noise_figures(read_params(args.params))
        fine_rows, coarse_rows, fine_lsb, coarse_lsb = density(args.fine_record, args.coarse_record)
        if args.table:
            write_table(args.table, fine_rows + coarse_rows)
    except (OSError, RecordError, DensityError) as error:
        print(f"code_density: {error}", file=sys.stderr)
        return 1

    fine, coarse, both = summary(fine_rows), summary(coarse_rows), summary(fine_rows + coarse_rows)
    for name, part, lsb in (("fine", fine, fine_lsb), ("coarse", coarse, coarse_lsb)):
        print(f"{name} range: LSB {lsb:.2f} uV, DNL {part['dnl_min']:+.3f} to {part['dnl_max']:+.3f}, "
              f"INL {part['inl_min']:+.3f} to {part['inl_max']:+.3f}, {part['missing']} missing")
    print(f"noise at the input: quantization {noise['quantization_uv']:.1f} uV, "
          f"kT/C {noise['ktc_uv']:.1f} uV, comparator {noise['comparator_uv']:.1f} uV, "
          f"attenuation {noise['attenuation']:.4f}")
    print(f"dnl_lsb = {both['dnl_min']:.4f}")
    print(f"dnl_lsb = {both['dnl_max']:.4f}")
    print(f"inl_lsb = {both['inl_min']:.4f}")
    print(f"inl_lsb = {both['inl_max']:.4f}")
    print(f"missing_codes = {both['missing']}")
    print(f"noise_uv = {noise['noise_uv']:.2f}")
    print(f"dr_db = {noise['dr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
