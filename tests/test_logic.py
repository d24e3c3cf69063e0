import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import ROOT, figures

CASES = Path(__file__).parent / "cases"


def run_bench(tmp_path, rtl=None, params=None):
    command = [sys.executable, str(ROOT / "benches" / "logic.py"), "--out", str(tmp_path / "run")]
    if rtl:
        command += ["--rtl", str(rtl)]
    if params:
        command += ["--params", str(params)]
    return subprocess.run(command, capture_output=True, text=True)


def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "baira_sar.sv", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    return copy / "rtl" / "baira_sar.sv"


def test_clean_logic_passes(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert out["failures"] == 0
    assert out["unknown_outputs"] == 0


def test_coarse_pad_fault_fails_every_coarse_word(tmp_path):
    rtl = patched_copy(tmp_path, ROOT / "tests" / "faults" / "coarse_pad_000.patch")
    result = run_bench(tmp_path, rtl=rtl)
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert out["failures"] == 48
    assert out["unknown_outputs"] == 0
    assert "wanted 516" in result.stdout


def test_uncleared_word_is_unknown_after_release(tmp_path):
    # 12 bits at two samples a cycle for the 14 cycles up to the first word
    rtl = patched_copy(tmp_path, CASES / "sar_data_not_cleared.patch")
    result = run_bench(tmp_path, rtl=rtl)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 12 * 2 * 14


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_bad_parameter_file_fails(tmp_path, case):
    params = tmp_path / "params.txt"
    if case == "garbled":
        params.write_text("weight_bp8 abc\n")
    result = run_bench(tmp_path, params=params)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_logic_fails(tmp_path):
    result = run_bench(tmp_path, rtl=tmp_path / "nothing.sv")
    assert result.returncode != 0
    assert "missing source" in result.stderr


def test_logic_that_does_not_compile_fails(tmp_path):
    rtl = tmp_path / "baira_sar.sv"
    rtl.write_text((ROOT / "rtl" / "baira_sar.sv").read_text().replace("endmodule", ""))
    result = run_bench(tmp_path, rtl=rtl)
    assert result.returncode != 0
    assert "compile" in result.stderr
