from pathlib import Path

import pytest
from conftest import figures

import cdac_weights as cw

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["array_known.txt", "array_reversed.txt"])
def test_known_answer(name, capsys):
    assert cw.main(["--record", str(CASES / name)]) == 0
    out = figures(capsys.readouterr().out)
    assert out["weight_error_units"] == pytest.approx(0.3, abs=1e-4)
    assert out["top_coupling_ff"] == pytest.approx(100.0)
    assert out["topp_ground_ff"] == pytest.approx(50.0)
    assert out["topn_ground_ff"] == pytest.approx(60.0)
    assert out["topp_budget_ff"] == pytest.approx(250.0)
    assert out["topn_budget_ff"] == pytest.approx(260.0)
    assert out["topp_array_ff"] == pytest.approx(4864.8)
    assert out["bottom_coupling_ff"] == pytest.approx(0.8, abs=1e-3)


def test_worst_weight_either_way():
    low = dict(cw.UNITS, **{"8": 255.6, "7": 128.4})
    high = dict(cw.UNITS, **{"8": 256.4, "7": 127.6})
    for weights in (low, high):
        errors = cw.weight_errors(weights)
        assert max(abs(e) for e in errors.values()) == pytest.approx(0.4)
    assert cw.weight_errors(low)["8"] == pytest.approx(-0.4)
    assert cw.weight_errors(high)["8"] == pytest.approx(0.4)


def test_scale_does_not_matter():
    weights = {g: 2e-3 * n for g, n in cw.UNITS.items()}
    assert max(abs(e) for e in cw.weight_errors(weights).values()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("name", ["array_missing_group.txt", "array_garbled.txt", "array_negative_step.txt",
                                  "array_negative_coupling.txt", "array_repeated.txt", "no_such_record.txt"])
def test_bad_records_fail(name, capsys):
    assert cw.main(["--record", str(CASES / name)]) == 1
    assert "cdac_weights:" in capsys.readouterr().err


def charges(extra):
    held = {"topn": 100.0, "bn": 20.0, "vss": 30.0, **{g.lower(): 9.5 * n + extra.get(g, 0.0)
                                                      for g, n in cw.UNITS.items()}}
    found = {("TOPP", port): value * 1e-15 for port, value in held.items()}
    found["TOPP", "topp"] = -sum(held.values()) * 1e-15
    found.update({("TOPN", port): 0.0 for port in cw.PORTS})
    found["TOPN", "topp"], found["TOPN", "bn"], found["TOPN", "topn"] = 100e-15, 5000e-15, -5200e-15
    return found


def test_worst_bus_coupling_either_way():
    for extra in ({"8": 0.3, "0": 0.9}, {"8": 0.9, "0": 0.3}):
        _, outside = cw.capacitances(charges(extra))
        assert max(outside.values()) == pytest.approx(0.9)
