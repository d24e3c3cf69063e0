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
    # 159 coarse words, 75 from the mode and range runs and 84 around the 48
    # power-downs, each failing its word check alone
    assert out["failures"] == 159
    assert out["unknown_outputs"] == 0
    assert "wanted 516" in result.stdout


def test_uncleared_word_is_unknown_after_release(tmp_path):
    # 12 bits at two samples a cycle for the 14 cycles up to the first word
    rtl = patched_copy(tmp_path, CASES / "sar_data_not_cleared.patch")
    result = run_bench(tmp_path, rtl=rtl)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 12 * 2 * 14


def test_mode_left_out_of_the_clear_fails_power_down_levels(tmp_path):
    # four power-down level checks at each of the 36 power-downs entered in
    # modes 01, 10 and 11, and at the first one, where the mode is still unknown
    rtl = patched_copy(tmp_path, CASES / "sar_mode_not_cleared.patch")
    result = run_bench(tmp_path, rtl=rtl)
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert out["failures"] == 4 * 36 + 4
    assert out["unknown_outputs"] == 0
    assert "held mode 10, not cleared" in result.stdout


def test_mode_read_live_fails_on_a_change_inside_a_conversion(tmp_path):
    # 20 conversions whose range decision changes with the pins set for the
    # next one, or scrambled inside them, each with a wrong word and RANGE
    rtl = patched_copy(tmp_path, CASES / "sar_mode_read_live.patch")
    result = run_bench(tmp_path, rtl=rtl)
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert out["failures"] == 2 * 20
    assert out["unknown_outputs"] == 0
    assert "wanted 486" in result.stdout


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
