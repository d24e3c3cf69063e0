from pathlib import Path

import pytest
from conftest import figures

import agreement
import conversion_error

CASES = Path(__file__).parent / "cases"
TRANSISTOR = CASES / "agreement_transistor.txt"


def run(model, tmp_path, capsys):
    table = tmp_path / "agreement.csv"
    code = agreement.main(["--transistor-record", str(TRANSISTOR), "--model-record", str(CASES / model),
                           "--table", str(table)])
    out = capsys.readouterr()
    return code, figures(out.out), out.err, table


@pytest.mark.parametrize("model, worst", [
    ("agreement_model_equal.txt", 0),
    ("agreement_model_fine_off.txt", 2),
    ("agreement_model_coarse_off.txt", 1),
    ("agreement_model_worst_coarse.txt", 3),
    ("agreement_model_worst_fine.txt", 3),
])
def test_known_differences(model, worst, tmp_path, capsys):
    code, found, _, table = run(model, tmp_path, capsys)
    assert code == 0
    assert found["code_difference_lsb"] == worst
    assert len(table.read_text().splitlines()) == 1 + 1 + 13


def test_table_rows(tmp_path, capsys):
    _, _, _, table = run("agreement_model_coarse_off.txt", tmp_path, capsys)
    rows = table.read_text().splitlines()
    assert rows[1] == "input_mv,transistor_code,transistor_range,model_code,model_range,difference_lsb"
    assert rows[7] == f"400.800,{256 << 3 | 4},1,{257 << 3 | 4},1,1.0"


@pytest.mark.parametrize("model, where", [("agreement_model_range_flip.txt", "104.000"),
                                          ("agreement_model_mode_late.txt", "89.940")])
def test_range_disagreement_fails(model, where, tmp_path, capsys):
    code, found, error, table = run(model, tmp_path, capsys)
    assert code == 1
    assert "code_difference_lsb" not in found
    assert f"range flag differs at {where} mV" in error
    assert table.exists()


def test_forced_errors_of_the_case_record(tmp_path, capsys):
    # the coarse-only 700.78 mV is word 3588 against the ideal 3587
    code, found, _, _ = run("agreement_model_equal.txt", tmp_path, capsys)
    assert code == 0
    assert (found["forced_fine_error_lsb"], found["forced_coarse_error_lsb"]) == (0, 1)


def conversions(changes):
    rows = conversion_error.read_record(TRANSISTOR)
    for index, (code, coarse) in changes.items():
        rows[index] = {**rows[index], "code": code, "coarse": coarse}
    return rows


@pytest.mark.parametrize("changes, fine, coarse", [
    # a reference two high takes two off every forced error
    ({8: (258, 0)}, 2, 2),
    # unequal fine errors in both orders
    ({9: (463, 0), 10: (505, 0)}, 3, 1),
    ({9: (459, 0), 10: (509, 0)}, 3, 1),
    # unequal coarse errors in both orders, below and above the ideal
    ({11: (4 << 3 | 4, 1), 12: (449 << 3 | 4, 1)}, 0, 16),
    ({11: (8 << 3 | 4, 1), 12: (447 << 3 | 4, 1)}, 0, 16),
])
def test_forced_errors_known(changes, fine, coarse):
    assert agreement.forced_errors(conversions(changes)) == (fine, coarse)


@pytest.mark.parametrize("changes, message", [
    ({9: (57 << 3 | 4, 1)}, "fine-only conversion of 89.940 mV reported the coarse range"),
    ({12: (500, 0)}, "coarse-only conversion of 700.780 mV reported the fine range"),
    ({8: (64 << 3 | 4, 1)}, "reference of the forced conversions chose the coarse range"),
])
def test_forced_conversion_in_the_wrong_range_fails(changes, message):
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.forced_errors(conversions(changes))


def test_forced_errors_need_every_conversion():
    with pytest.raises(agreement.AgreementError, match="12 transistor conversions"):
        agreement.forced_errors(conversion_error.read_record(TRANSISTOR)[:12])


@pytest.mark.parametrize("model, message", [
    ("agreement_model_short.txt", "12 model conversions"),
    ("agreement_model_other_inputs.txt", "where the transistors converted"),
    ("no_such_record.txt", "No such file"),
])
def test_bad_records_fail(model, message, tmp_path, capsys):
    code, found, error, _ = run(model, tmp_path, capsys)
    assert code == 1
    assert message in error and not found


def test_truncated_transistor_record_fails(tmp_path, capsys):
    cut = tmp_path / "codes.txt"
    cut.write_text(TRANSISTOR.read_text()[:-40])
    code = agreement.main(["--transistor-record", str(cut), "--model-record",
                           str(CASES / "agreement_model_equal.txt"), "--table", str(tmp_path / "t.csv")])
    assert code == 1
    assert "agreement:" in capsys.readouterr().err


def test_run_without_signoff_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agreement.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
