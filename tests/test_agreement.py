from pathlib import Path

import pytest
from conftest import figures

import agreement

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
    assert len(table.read_text().splitlines()) == 1 + 1 + 8


def test_table_rows(tmp_path, capsys):
    _, _, _, table = run("agreement_model_coarse_off.txt", tmp_path, capsys)
    rows = table.read_text().splitlines()
    assert rows[1] == "input_mv,transistor_code,transistor_range,model_code,model_range,difference_lsb"
    assert rows[7] == f"400.800,{256 << 3 | 4},1,{257 << 3 | 4},1,1.0"


def test_range_disagreement_fails(tmp_path, capsys):
    code, found, error, table = run("agreement_model_range_flip.txt", tmp_path, capsys)
    assert code == 1
    assert "code_difference_lsb" not in found
    assert "range flag differs at 104.000 mV" in error
    assert table.exists()


@pytest.mark.parametrize("model, message", [
    ("agreement_model_short.txt", "7 model conversions"),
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
