#!/usr/bin/env python3
"""The converter's offset at one corner with and without the switches' mismatch, on the same
comparator mismatch: two copies of the committed tree, the switches simulated from their
schematics, one with the kit's mismatch turned off in every switch device."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWITCHES = ["baira_sampler", "baira_refsel", "baira_nonoverlap"] + [
    f"baira_bitswitch_u{units}" for units in (256, 128, 64, 32, 16, 8, 4, 2, 1)]
DRAWN = ["baira_cdac", "baira_preamp", "baira_latch", "baira_bias"]


def copy_tree(folder):
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "HEAD"], cwd=ROOT, check=True, capture_output=True).stdout
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive, check=True)
    (folder / "build").mkdir()
    for part in ("gds", "rtl"):
        subprocess.run(["cp", "-r", str(ROOT / "build" / part), str(folder / "build")], check=True)
    (folder / "build" / "venv").symlink_to((ROOT / "build" / "venv").resolve())


def comparator_first(folder):
    """The kit's agauss draws no number for a device whose mismatch is off, so the comparator
    goes ahead of the switches in the netlist, where both copies give it the same draws."""
    path = folder / "spice" / "baira_analog.spice"
    text = path.read_text()
    start, end = text.index("* comparator and bias"), text.index(".ends baira_analog")
    block, text = text[start:end], text[:start] + text[end:]
    at = text.index("* arrays")
    path.write_text(text[:at] + block + "\n" + text[at:])


def switches_from_schematics(folder):
    path = folder / "signoff" / "baira.toml"
    text = path.read_text().replace('layout = "build/gds/{cell}.gds"\n', "", 1)
    cells = "".join(f'[[cell]]\nname = "{cell}"\nlayout = "build/gds/{cell}.gds"\n\n' for cell in DRAWN)
    path.write_text(text.replace("[spice]", cells + "[spice]", 1))


def mismatch_off(folder):
    for cell in SWITCHES:
        path = folder / "spice" / f"{cell}.spice"
        lines = [line + " mm_ok=0" if re.search(r"\bsg13_lv_[np]mos\b", line) else line
                 for line in path.read_text().splitlines()]
        path.write_text("\n".join(lines) + "\n")


def offsets(folder, corner, samples, jobs):
    subprocess.run(["signoff", "sim", "signoff/baira.toml", "offset", "--corner", corner,
                    "--samples", str(samples), "-j", str(jobs), "--out", "split"],
                   cwd=folder, check=True, capture_output=True)
    values = []
    for sample in range(1, samples + 1):
        log = folder / "split" / "spec" / "offset" / f"{corner}_sample_{sample}" / "post.log"
        found = re.findall(r"^offset_mv = (\S+)$", log.read_text(), re.MULTILINE)
        if not found:
            sys.exit(f"{log} prints no offset_mv")
        values.append(float(found[-1]))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "offset-split"))
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    work = Path(args.work)
    subprocess.run(["rm", "-rf", str(work)], check=True)
    results = {}
    for name in ("on", "off"):
        folder = work / name
        copy_tree(folder)
        comparator_first(folder)
        switches_from_schematics(folder)
        if name == "off":
            mismatch_off(folder)
        results[name] = offsets(folder, args.corner, args.samples, args.jobs)

    print(f"offset at {args.corner}, mV, the switches' mismatch on and off")
    for sample, (on, off) in enumerate(zip(results["on"], results["off"]), start=1):
        print(f"sample {sample}: {on:.2f} {off:.2f}")


if __name__ == "__main__":
    main()
