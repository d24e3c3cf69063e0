from pathlib import Path

import pytest
from conftest import figures

import conversion_error as ce

CASES = Path(__file__).parent / "cases"



def test_known_answer(capsys):
    assert ce.main(["--record", str(CASES / "codes_known.txt"), "--conversions", "8"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["reference_error_lsb"] == 2
    assert out["fine_error_lsb"] == 1
    assert out["coarse_error_lsb"] == 6


def test_worst_does_not_depend_on_order(capsys):
    assert ce.main(["--record", str(CASES / "codes_reversed.txt"), "--conversions", "8"]) == 0
    out = figures(capsys.readouterr().out)
    assert (out["fine_error_lsb"], out["coarse_error_lsb"]) == (1, 6)


def test_ideal_code_at_lsb_scale():
    assert ce.ideal_code(50098) == 256
    assert ce.ideal_code(104000) == 532
    assert ce.ideal_code(761700) == 3899
    assert ce.ideal_code(-5000) == 0


def test_worst_picks_largest_either_way():
    low = {"index": 1, "input_uv": 50098, "code": 256, "coarse": 0}
    small = {"index": 2, "input_uv": 104000, "code": 533, "coarse": 1}
    large = {"index": 3, "input_uv": 200800, "code": 1020, "coarse": 1}
    assert ce.worst_errors([low, small, large], 50098, 3)[1] == 8
    assert ce.worst_errors([low, large, small], 50098, 3)[1] == 8


@pytest.mark.parametrize("name", ["codes_short.txt", "codes_undefined_level.txt",
                                  "codes_garbled.txt", "no_such_record.txt"])
def test_bad_records_fail(name, capsys):
    assert ce.main(["--record", str(CASES / name), "--conversions", "8"]) == 1
    assert "conversion_error:" in capsys.readouterr().err


def test_one_range_only_fails():
    fine = [{"index": 1, "input_uv": 50098, "code": 256, "coarse": 0},
            {"index": 2, "input_uv": 19629, "code": 100, "coarse": 0}]
    with pytest.raises(ce.RecordError):
        ce.worst_errors(fine, 50098, 2)


@pytest.mark.parametrize("name, expected", [("codes_offset_high.txt", 1.1715),
                                            ("codes_offset_low.txt", -0.9769)])
def test_offset_known_answer(name, expected, capsys):
    assert ce.main(["--record", str(CASES / name), "--offset"]) == 0
    assert figures(capsys.readouterr().out)["offset_mv"] == pytest.approx(expected, abs=1e-3)


def test_offset_needs_one_fine_conversion(capsys):
    assert ce.main(["--record", str(CASES / "codes_known.txt"), "--offset"]) == 1
