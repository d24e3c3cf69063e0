import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

TEMPLATE = ROOT / "tests" / "cases" / "overlap_edges.sp"


def measure(tmp_path, b_on_ns, c_on_ns, probe="c"):
    """Overlap figures of the deck with b turning on b_on_ns after a turns off."""
    deck = TEMPLATE.read_text()
    for key, value in {
        "{include}": str(ROOT / "benches" / "overlap.inc"),
        "{b_on}": f"{b_on_ns} ns", "{c_on}": f"{c_on_ns} ns",
        "{b_on_time}": f"{10 + b_on_ns}n", "{b_on_end}": f"{11 + b_on_ns}n",
        "{c_on_time}": f"{20 + c_on_ns}n", "{c_on_end}": f"{21 + c_on_ns}n",
        "{probe}": probe,
    }.items():
        deck = deck.replace(key, value)
    path = tmp_path / "overlap.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0] in ("overlap_v", "tg_overlap_v"):
            found[fields[0]] = float(fields[2])
    return found


# two 1 ns edges of 1.2 V, the second starting d after the first, cross at 0.6 (1 - d) V
def crossing(delay_ns):
    return max(0.0, 0.6 * (1 - delay_ns))


@pytest.mark.parametrize("b_on_ns", [0.5, 0.0, -0.5])
def test_tg_pair_overlap(tmp_path, b_on_ns):
    found = measure(tmp_path, b_on_ns, 5)
    assert found["tg_overlap_v"] == pytest.approx(crossing(b_on_ns), abs=0.02)
    assert found["overlap_v"] == pytest.approx(crossing(b_on_ns), abs=0.02)


def test_break_before_make_reads_zero(tmp_path):
    found = measure(tmp_path, 1.5, 1.5)
    assert found["overlap_v"] < 0.01


@pytest.mark.parametrize("b_on_ns, c_on_ns", [(0.5, 0.0), (0.0, 0.5)])
def test_worst_pair_in_both_orders(tmp_path, b_on_ns, c_on_ns):
    found = measure(tmp_path, b_on_ns, c_on_ns)
    assert found["overlap_v"] == pytest.approx(0.6, abs=0.02)
    assert found["tg_overlap_v"] == pytest.approx(crossing(b_on_ns), abs=0.02)


def test_missing_node_gives_no_figure(tmp_path):
    found = measure(tmp_path, 0.5, 5, probe="c_missing")
    assert "overlap_v" not in found
