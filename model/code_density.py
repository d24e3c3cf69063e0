#!/usr/bin/env python3
"""DNL, INL and missing codes of both ranges from two sine records, and the noise and
dynamic range from the model's parameters."""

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

FINE_CODES = range(1, 512)
COARSE_CODES = range(64, 511)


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


def levels(conversions, centre, amplitude, total):
    """Transition level below each (range, B), from the cumulative histogram.

    Words are ordered fine before coarse and then by B, which follows the input
    because the two ranges meet at FS/8. A coarse B below 64 comes from noise on
    an input at FS/8, so it is placed there and not at its 12-bit value.
    """
    counts = {}
    for conversion in conversions:
        key = (conversion["coarse"], conversion["code"] >> 3 if conversion["coarse"] else conversion["code"])
        counts[key] = counts.get(key, 0) + 1
    below = {}
    running = 0
    for coarse in (0, 1):
        for b in range(512):
            below[(coarse, b)] = running
            running += counts.get((coarse, b), 0)
    below[(2, 0)] = running

    def level(key):
        return centre - amplitude * math.cos(math.pi * below[key] / total)

    return counts, level


def judge(codes, transitions, counts, range_flag):
    """End-point DNL and INL of CODES from their lower and upper transitions."""
    first, last = transitions[0], transitions[-1]
    if last <= first:
        raise DensityError("the end transitions of a range are out of order")
    lsb = (last - first) / len(codes)
    rows = []
    for position, code in enumerate(codes):
        width = transitions[position + 1] - transitions[position]
        rows.append({"range": "coarse" if range_flag else "fine", "code": code,
                     "hits": counts.get((range_flag, code), 0),
                     "dnl_lsb": width / lsb - 1,
                     "inl_lsb": (transitions[position] - first) / lsb - position})
    return rows, lsb


def judged_range(header, conversions, path, coarse):
    """Fine codes 1 to 511 end at the range flag, coarse codes 64 to 510 at coarse 511."""
    name, lsb_uv, codes, overdrive = (("coarse", COARSE_LSB_UV, COARSE_CODES, (1, 511)) if coarse
                                      else ("fine", FINE_LSB_UV, FINE_CODES, (0, 0)))
    check_hits(header, lsb_uv, path)
    centre, amplitude, total = sine_of(header, path)
    counts, level = levels(conversions, centre, amplitude, total)
    if not counts.get(overdrive) or not any(key[0] != int(coarse) for key in counts):
        raise DensityError(f"{path}: the sine does not overdrive both ends of the {name} range")
    top = (1, 511) if coarse else (1, 0)
    transitions = [level((int(coarse), code)) for code in codes] + [level(top)]
    return judge(list(codes), transitions, counts, int(coarse))


def density(fine_path, whole_path):
    fine_rows, fine_lsb = judged_range(*load_record(fine_path), fine_path, coarse=False)
    coarse_rows, coarse_lsb = judged_range(*load_record(whole_path), whole_path, coarse=True)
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
    parser.add_argument("fine_record")
    parser.add_argument("whole_record")
    parser.add_argument("--table", help="CSV of every judged code's DNL and INL")
    args = parser.parse_args(argv)

    try:
        noise = noise_figures(read_params(args.params))
        fine_rows, coarse_rows, fine_lsb, coarse_lsb = density(args.fine_record, args.whole_record)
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
