import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import core_wiring  # noqa: E402

CASES = Path(__file__).parent / "cases" / "core_wiring"
SCHEMATIC = [CASES / "schematic.spice"]


def measure(core=CASES / "baira_analog.spice"):
    return core_wiring.wiring(core, CASES, SCHEMATIC)


def test_wires_are_the_core_less_its_leaves():
    core, leaves, _ = measure()
    assert core_wiring.between(core, "TOPP", "SMP") == pytest.approx(0.12e-15)
    assert core_wiring.between(leaves, "TOPP", "SMP") == pytest.approx(0.05e-15)
    assert core_wiring.between(leaves, "SMP", "TOPN") == pytest.approx(0.04e-15)
    assert core_wiring.between(leaves, "TOPP", "VSS") == pytest.approx(22e-15)
    assert core_wiring.between(leaves, "TOPN", "xcomp_outp") == pytest.approx(0.05e-15)


def test_top_plate_totals_count_every_capacitor_on_the_net():
    core, leaves, _ = measure()
    assert core_wiring.on_net(core, "TOPP") == pytest.approx(33.42e-15)
    assert core_wiring.on_net(leaves, "TOPP") == pytest.approx(23.09e-15)
    assert core_wiring.on_net(core, "TOPN") == pytest.approx(28.09e-15)
    assert core_wiring.on_net(leaves, "TOPN") == pytest.approx(23.09e-15)


def test_budget_rows_judge_the_wires(monkeypatch):
    monkeypatch.setattr(core_wiring, "DIGITAL", ["SMP"])
    monkeypatch.setattr(core_wiring, "BOTTOM_PLATES", [])
    rows = {(row[0], row[1], row[2]): row for row in core_wiring.budget_rows(*measure())}
    smp = rows["digital to top plate", "SMP", "TOPP"]
    assert smp[5] == pytest.approx(0.07) and smp[-1]
    assert rows["digital to top plate", "SMP", "TOPN"][5] == pytest.approx(0)
    difference = rows["TOPP minus TOPN", "TOPP", "TOPN"]
    assert difference[5] == pytest.approx(5.33) and not difference[-1]
    assert rows["top plate total", "TOPP", "any"][3] == pytest.approx(33.42)


def test_inner_nets_are_named_by_their_instance():
    _, leaves, nets = measure()
    assert core_wiring.between(leaves, "xsampler_inner", "TOPP") == pytest.approx(1e-15)
    assert core_wiring.between(leaves, "xcomp_xpre_inner", "TOPN") == pytest.approx(1e-15)
    assert "xcomp_outp" in nets


def test_a_budget_net_missing_from_the_core_fails():
    core, leaves, nets = measure()
    with pytest.raises(core_wiring.WiringError, match="unknown"):
        core_wiring.budget_rows(core, leaves, nets)


def edited_core(folder, old, new):
    core = folder / "baira_analog.spice"
    core.write_text((CASES / "baira_analog.spice").read_text().replace(old, new))
    return core


def test_a_leaf_joined_to_a_net_the_core_lacks_fails(tmp_path):
    with pytest.raises(core_wiring.WiringError, match="xcomp_outp"):
        measure(edited_core(tmp_path, "xcomp_outp", "xcomp_out"))


def test_an_unread_capacitor_fails(tmp_path):
    with pytest.raises(core_wiring.WiringError, match="lots"):
        measure(edited_core(tmp_path, "0.12f", "lots"))


def test_a_missing_leaf_extraction_fails(tmp_path):
    with pytest.raises(core_wiring.WiringError, match="missing"):
        core_wiring.wiring(CASES / "baira_analog.spice", tmp_path, SCHEMATIC)


def test_a_missing_core_extraction_exits_non_zero(tmp_path):
    code = core_wiring.main([str(tmp_path / "baira_analog.spice"), "--out", str(tmp_path / "out.csv")])
    assert code == 1
    assert not (tmp_path / "out.csv").exists()
