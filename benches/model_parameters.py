#!/usr/bin/env python3
"""Run the model's parameter decks at one corner and write the model's parameter file."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "baira.toml"
KIT = "ihp-sg13g2"

DECKS = {
    "weights": ROOT / "benches" / "model_weights.sp",
    "offset": ROOT / "benches" / "comparator.sp",
    "noise": ROOT / "benches" / "preamp_noise.sp",
}

GROUPS = ["bp8", "bp7", "bp6", "bp5", "bp4", "bp3", "bp2", "bp1", "bp0", "bpd"]
UNITS = {"bp8": 256, "bp7": 128, "bp6": 64, "bp5": 32, "bp4": 16, "bp3": 8, "bp2": 4, "bp1": 2,
         "bp0": 1, "bpd": 1}

# group that rises at each edge of the weights deck
EDGE_PLATES = ["bpd", "bp0", "bpd", "bp1", "bp0", "bp2", "bp0", "bp3", "bp0", "bp4", "bp0", "bp5",
               "bp0", "bp6", "bp0", "bp7", "bp0", "bp8"]
DUMMY_EDGES = (0, 2)
SWAP_EDGES = {"bp0": 1, "bp1": 3, "bp2": 5, "bp3": 7, "bp4": 9, "bp5": 11, "bp6": 13, "bp7": 15, "bp8": 17}

REFERENCES = {"vrh_v": 1.0, "vrf_v": 0.3, "vrl_v": 0.2, "vinn_v": 0.2, "vcm_v": 0.7}

# physical ranges
UNIT_WEIGHT = (0.5 / 512, 1.0 / 512)
RANGES = {
    "top_capacitance_p_f": (3e-12, 10e-12),
    "top_capacitance_n_f": (3e-12, 10e-12),
    "offset_v": (-20e-3, 20e-3),
    "pedestal_v": (-5e-3, 5e-3),
    "noise_v": (1e-6, 1e-3),
    "temperature_c": (-55.0, 150.0),
}

LOG_FAULTS = re.compile(r"^\s*error|failed|not available or has zero length|no such vector"
                        r"|timestep too small|transient op started", re.IGNORECASE | re.MULTILINE)
# the output latch holds either state at dc, and gmin stepping can stall between them; an
# operating point that source stepping then completes has converged
STEPPING_RECOVERED = re.compile(r"^Warning: Dynamic gmin stepping failed\n"
                                r"(?:Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n)?"
                                r"Note: Starting source stepping\nNote: Source stepping completed$", re.MULTILINE)


class ParameterError(RuntimeError):
    pass


# decks

def spice_options():
    return tomllib.loads(CONFIG.read_text())["spice"]["options"]


def expand(path, root=ROOT, seen=None):
    """Lines of a deck with $ROOT replaced and the project's own includes inlined once."""
    seen = set() if seen is None else seen
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        # a relative include is read from the including file's folder, as ngspice does
        target = (Path(path).parent / match.group(1)).resolve() if match else None
        if target is not None and target.is_relative_to(Path(root).resolve()):
            if target not in seen:
                seen.add(target)
                lines += expand(target, root, seen)
            continue
        lines.append(line)
    return lines


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParameterError("PDK_ROOT is not set")
    return Path(root, KIT, *parts)


def defined_cells(netlist):
    """Names of the subcircuits that the corner's netlist defines, lower case."""
    path = Path(netlist)
    if not path.is_file():
        raise ParameterError(f"no netlist {netlist}")
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", path.read_text(),
                                                             re.IGNORECASE | re.MULTILINE)}


def drop_cells(lines, names):
    """Lines without the deck's own copies of cells that the netlist defines, as the sign-off drops them."""
    kept, dropping = [], False
    for line in lines:
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).lower() in names:
            dropping = True
        if not dropping:
            kept.append(line)
        elif re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            dropping = False
    return kept


def write_deck(body, header, netlist, out, root=ROOT):
    title, *rest = expand(body, root)
    # a listed parent (the core) comes flat from the netlist, so its schematic must not shadow it
    rest = drop_cells(rest, defined_cells(netlist))
    lines = [title, f".include {header}", f".option {spice_options()}", f".include {netlist}"]
    if any("sg13g2_" in line.lower() for line in rest if not line.lstrip().startswith("*")):
        lines.append(f".include {kit_path('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}")
    Path(out).write_text("\n".join(lines + rest) + "\n")


def write_spiceinit(directory):
    kit = kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
    (Path(directory) / ".spiceinit").write_text(kit + "\nset num_threads=1\nset norefvalue\n")


def run_deck(body, name, directory):
    """Run one deck in DIRECTORY through the corner's header and cells; the log's text."""
    directory = Path(directory)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ParameterError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    deck = directory / f"{name}.sp"
    write_deck(body, header, netlist, deck)
    write_spiceinit(directory)
    log_path = directory / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK=KIT))
    text = log_path.read_text()
    if result.returncode != 0:
        raise ParameterError(f"ngspice stopped with {result.returncode} on {name}.sp, see {log_path}")
    check_log(name, text)
    return text


# logs and records

def check_log(name, text):
    text = STEPPING_RECOVERED.sub("", text)
    fault = LOG_FAULTS.search(text)
    if fault:
        start = text.rfind("\n", 0, fault.start()) + 1
        end = text.find("\n", fault.end())
        raise ParameterError(f"{name} run failed: {text[start:end if end >= 0 else None].strip()}")


def number(where, key, text):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{where}: {key} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {key} is {value}")
    return value


def figure(name, text, key):
    """The value printed last as 'key = number' in a log."""
    values = re.findall(rf"^\s*{re.escape(key)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise ParameterError(f"{name} log has no {key}")
    return number(name, key, values[-1])


def read_weight_record(path):
    """Steps of each edge, (top-plate difference, rising plate), the sampled capacitance and the pedestal."""
    edges = {}
    single = {"top_capacitance_f": None, "pedestal_v": None}
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "edge" and len(fields) == 5:
            index = int(fields[1]) if fields[1].isdigit() else -1
            if not 0 <= index < len(EDGE_PLATES) or index in edges or fields[2] != EDGE_PLATES[index]:
                raise ParameterError(f"{where}: unexpected edge {line!r}")
            edges[index] = (number(where, "top step", fields[3]), number(where, "plate step", fields[4]))
        elif fields[0] in single and len(fields) == 2 and single[fields[0]] is None:
            single[fields[0]] = number(where, fields[0], fields[1])
        else:
            raise ParameterError(f"{where}: unreadable line {line!r}")
    if len(edges) != len(EDGE_PLATES):
        raise ParameterError(f"{path}: {len(edges)} edges recorded, {len(EDGE_PLATES)} expected")
    for name, value in single.items():
        if value is None:
            raise ParameterError(f"{path}: no {name}")
    return edges, single["top_capacitance_f"], single["pedestal_v"]


def weights(edges):
    """w_k from the dummy's two lone steps and each group's swap against all smaller groups."""
    ratios = {}
    for index, (top, plate) in edges.items():
        if not 0.7 < plate < 0.9:
            raise ParameterError(f"edge {index}: the plate stepped by {plate} V, not by about 0.8 V")
        ratios[index] = top / plate
    found = {"bpd": sum(ratios[index] for index in DUMMY_EDGES) / len(DUMMY_EDGES)}
    smaller = found["bpd"]
    for group in GROUPS[-2::-1]:
        found[group] = smaller + ratios[SWAP_EDGES[group]]
        smaller += found[group]
    return {group: found[group] for group in GROUPS}


# parameter file

def parameters(weight_record, logs, temperature_c):
    """The parameter file's entries from the weight record and the three decks' logs."""
    for name in DECKS:
        check_log(name, logs[name])
    offset_log, noise_log = logs["offset"], logs["noise"]
    edges, capacitance, pedestal = read_weight_record(weight_record)
    found = {f"weight_{group}": value for group, value in weights(edges).items()}
    # vcm moves both top plates together, so the coupling between them holds no
    # charge, and the sides are matched, so each takes half
    found["top_capacitance_p_f"] = capacitance / 2
    found["top_capacitance_n_f"] = capacitance / 2
    # the comparator's inp is topn, so its trip in inp - inn is -v_os
    found["offset_v"] = -figure("offset", offset_log, "offset_mv") / 1000
    found["pedestal_v"] = pedestal
    found["noise_v"] = figure("noise", noise_log, "noise_uv") * 1e-6
    found["temperature_c"] = temperature_c
    found.update(REFERENCES)
    check_ranges(found)
    return found


def check_ranges(found):
    low, high = UNIT_WEIGHT
    for group in GROUPS:
        per_unit = found[f"weight_{group}"] / UNITS[group]
        if not low < per_unit < high:
            raise ParameterError(f"weight_{group} is {per_unit * 512:.4f}/512 a unit, outside 0.5 to 1")
    for name, (low, high) in RANGES.items():
        if not low <= found[name] <= high:
            raise ParameterError(f"{name} = {found[name]:g} is outside {low:g} to {high:g}")


def write_parameters(found, path, source):
    lines = [f"# generated by benches/model_parameters.py, {source}"]
    lines += [f"{name} {value:.9g}" for name, value in found.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def child_seconds():
    times = os.times()
    return times.children_user + times.children_system


def measure(directory, temperature_c, cpu=None):
    """Run the three decks in DIRECTORY, one at a time, and return the parameters.

    CPU, a dict, takes each deck's CPU seconds.
    """
    logs = {}
    for name, body in DECKS.items():
        start = child_seconds()
        logs[name] = run_deck(body, name, directory)
        if cpu is not None:
            cpu[name] = child_seconds() - start
    return parameters(Path(directory) / "weights.txt", logs, temperature_c)


def corner_temperature():
    return number("environment", "SIGNOFF_TEMP", os.environ.get("SIGNOFF_TEMP", ""))


def run_source():
    return f"corner {os.environ.get('SIGNOFF_CORNER', 'none')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}"


def measure_into(directory, cpu=None):
    """Run the decks at this run's corner and write model_params.txt in DIRECTORY."""
    found = measure(directory, corner_temperature(), cpu)
    params = Path(directory) / "model_params.txt"
    write_parameters(found, params, run_source())
    return found, params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="parameter file (default: model_params.txt in $SIGNOFF_DIR)")
    parser.add_argument("--logs", help="read weights.txt and the decks' logs here, and run nothing")
    parser.add_argument("--temperature", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)

    try:
        temperature = corner_temperature() if args.temperature is None else args.temperature
        if args.logs:
            directory = Path(args.logs)
            logs = {name: (directory / f"{name}.log").read_text() for name in DECKS}
            found = parameters(directory / "weights.txt", logs, temperature)
        else:
            if not os.environ.get("SIGNOFF_DIR"):
                raise ParameterError("SIGNOFF_DIR is not set")
            directory = Path(os.environ["SIGNOFF_DIR"])
            found = measure(directory, temperature)
        out = Path(args.out) if args.out else directory / "model_params.txt"
        write_parameters(found, out, run_source())
    except (OSError, ParameterError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
