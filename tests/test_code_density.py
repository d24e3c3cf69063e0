import sys
from pathlib import Path

import pytest
from conftest import ROOT, figures

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import code_density as cd  # noqa: E402
import make_density_records  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"

# the sine's phases fall on 100,000 discrete points, which leaves up to about
# 0.02 LSB on an ideal code
TOLERANCE = 0.03


@pytest.fixture(scope="session")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("density")
    make_density_records.write_all(folder)
    return folder


def run(records, name, capsys, coarse=None, params=NOMINAL):
    fine = records / f"{name}_fine.txt"
    coarse = records / f"{coarse or name}_coarse.txt"
    status = cd.main(["--params", str(params), str(fine), str(coarse)])
    return status, capsys.readouterr()


def extremes(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values.setdefault(name, []).append(float(value))
    return values


def test_ideal_sines_give_zero(records, capsys, tmp_path):
    table = tmp_path / "table.csv"
    status = cd.main(["--params", str(NOMINAL), str(records / "ideal_fine.txt"),
                      str(records / "ideal_coarse.txt"), "--table", str(table)])
    out = extremes(capsys.readouterr().out)
    assert status == 0
    for name in ("dnl_lsb", "inl_lsb"):
        assert len(out[name]) == 2
        assert all(abs(value) < TOLERANCE for value in out[name])
    assert out["missing_codes"] == [0]
    lines = table.read_text().splitlines()
    assert lines[1] == "range,code,hits,dnl_lsb,inl_lsb"
    assert len(lines) == 2 + 510 + 510
    assert lines[2].startswith("fine,1,") and lines[511].startswith("fine,510,")
    assert lines[512].startswith("coarse,1,") and lines[-1].startswith("coarse,510,")


def test_full_top_bin_is_not_judged(records, capsys):
    # every input above 99.8 mV lands in fine 511, about a fifth of the sine,
    # against about 170 hits for a code near the top
    conversions = cd.load_record(records / "ideal_fine.txt")[1]
    top = sum(1 for conversion in conversions if conversion["code"] == 511)
    assert 0.19 < top / len(conversions) < 0.21
    fine_rows, _, fine_lsb, coarse_lsb = cd.density(records / "ideal_fine.txt", records / "ideal_coarse.txt")
    assert max(abs(row["dnl_lsb"]) for row in fine_rows) < TOLERANCE
    assert max(abs(row["inl_lsb"]) for row in fine_rows) < TOLERANCE
    assert fine_lsb == pytest.approx(cd.FINE_LSB_UV, rel=1e-4)
    assert coarse_lsb == pytest.approx(cd.COARSE_LSB_UV, rel=1e-4)


def test_records_of_one_range_are_read(records):
    fine_rows, coarse_rows, _, _ = cd.density(records / "ideal_fine.txt", records / "ideal_coarse.txt")
    assert [row["code"] for row in fine_rows] == list(range(1, 511))
    assert [row["code"] for row in coarse_rows] == list(range(1, 511))
    assert {row["range"] for row in fine_rows} == {"fine"}
    assert {row["range"] for row in coarse_rows} == {"coarse"}
    assert all(row["hits"] > 0 for row in fine_rows + coarse_rows)


@pytest.mark.parametrize("name, inl", [("fine_wide_first", (0.0, 0.6)),
                                       ("fine_narrow_first", (-0.4, 0.2)),
                                       ("coarse_wide_first", (0.0, 0.6)),
                                       ("coarse_narrow_first", (-0.4, 0.2))])
def test_wide_and_narrow_codes(records, capsys, name, inl):
    # wide first: +0.6, -0.2, -0.4 LSB; narrow first: -0.4, +0.6, -0.2 LSB
    fine, coarse = (name, "ideal") if name.startswith("fine") else ("ideal", name)
    status, captured = run(records, fine, capsys, coarse=coarse)
    out = extremes(captured.out)
    assert status == 0
    assert out["dnl_lsb"] == [pytest.approx(-0.4, abs=TOLERANCE), pytest.approx(0.6, abs=TOLERANCE)]
    assert out["inl_lsb"] == [pytest.approx(inl[0], abs=TOLERANCE), pytest.approx(inl[1], abs=TOLERANCE)]
    assert out["missing_codes"] == [0]


@pytest.mark.parametrize("fine, coarse, code", [("fine_missing", "ideal", 250),
                                                ("ideal", "coarse_missing", 300)])
def test_missing_code_counts_one(records, capsys, fine, coarse, code):
    status, captured = run(records, fine, capsys, coarse=coarse)
    out = extremes(captured.out)
    assert status == 0
    assert out["missing_codes"] == [1]
    assert out["dnl_lsb"] == [pytest.approx(-1.0, abs=1e-9), pytest.approx(1.0, abs=TOLERANCE)]
    rows = cd.density(records / f"{fine}_fine.txt", records / f"{coarse}_coarse.txt")
    missing = [row for row in rows[0] + rows[1] if row["hits"] == 0]
    assert [(row["range"], row["code"]) for row in missing] == [("fine" if fine != "ideal" else "coarse", code)]


@pytest.mark.parametrize("name", ["offset_high", "offset_low"])
def test_eight_millivolt_offset_keeps_every_code(records, capsys, name):
    status, captured = run(records, name, capsys)
    out = extremes(captured.out)
    assert status == 0
    assert out["missing_codes"] == [0]
    assert all(abs(value) < TOLERANCE for value in out["dnl_lsb"] + out["inl_lsb"])


@pytest.mark.parametrize("name, reason", [("cut_short", "no end line"),
                                          ("cut_mid_line", "last line is cut"),
                                          ("fewer_than_declared", "99999 conversions, 100000 declared"),
                                          ("too_few_hits", "hits expected"),
                                          ("garbled", "4x1"),
                                          ("off_sine", "off the declared sine"),
                                          ("no_such_record", "No such file")])
def test_damaged_records_fail(records, capsys, name, reason):
    status = cd.main(["--params", str(NOMINAL), str(records / f"{name}.txt"),
                      str(records / "ideal_coarse.txt")])
    assert status == 1
    assert reason in capsys.readouterr().err


@pytest.mark.parametrize("fine, coarse, reason", [
    ("automatic_fine.txt", "ideal_coarse.txt", "coarse words in the fine record"),
    ("one_coarse_word.txt", "ideal_coarse.txt", "1 coarse words in the fine record"),
    ("ideal_fine.txt", "ideal_fine.txt", "fine words in the coarse record"),
    ("ideal_coarse.txt", "ideal_fine.txt", "coarse words in the fine record")])
def test_records_of_the_wrong_range_fail(records, capsys, fine, coarse, reason):
    status = cd.main(["--params", str(NOMINAL), str(records / fine), str(records / coarse)])
    assert status == 1
    assert reason in capsys.readouterr().err


def known_params(path, drop=None):
    weights = [0.4, 0.2, 0.1, 0.05, 0.025, 0.0125, 0.00625, 0.003125, 0.0015625, 0.0015625]
    names = ["weight_bp8", "weight_bp7", "weight_bp6", "weight_bp5", "weight_bp4",
             "weight_bp3", "weight_bp2", "weight_bp1", "weight_bp0", "weight_bpd"]
    values = dict(zip(names, weights))
    values.update({"top_capacitance_p_f": 3e-12, "top_capacitance_n_f": 6e-12, "offset_v": 0,
                   "noise_v": 120e-6, "temperature_c": 85, "pedestal_v": 3e-4})
    values.pop(drop, None)
    path.write_text("# known set\n" + "".join(f"{name} {value!r}\n" for name, value in values.items()))
    return path


def test_noise_of_a_known_set(records, capsys, tmp_path):
    # attenuation 0.8; kT at 85 C is 4.9448e-21 J, and kT (1/3 pF + 1/6 pF) is
    # (49.72 uV)^2, 62.15 uV at the input; comparator 120 uV / 0.8 = 150 uV;
    # quantization 195.3125 uV / sqrt(12) = 56.38 uV; total
    # sqrt(56.38^2 + 62.15^2 + 150^2) = 171.88 uV; 20 log10(0.8 V / 171.88 uV) = 73.357 dB
    params = known_params(tmp_path / "known.txt")
    status, captured = run(records, "ideal", capsys, params=params)
    out = figures(captured.out)
    assert status == 0
    assert out["noise_uv"] == pytest.approx(171.88, abs=0.02)
    assert out["dr_db"] == pytest.approx(73.357, abs=0.002)


@pytest.mark.parametrize("drop", ["noise_v", "weight_bpd", "top_capacitance_n_f", "pedestal_v"])
def test_incomplete_params_fail(records, capsys, tmp_path, drop):
    params = known_params(tmp_path / "short.txt", drop=drop)
    status, captured = run(records, "ideal", capsys, params=params)
    assert status == 1
    assert drop in captured.err


def test_garbled_params_fail(records, capsys, tmp_path):
    params = tmp_path / "garbled.txt"
    params.write_text(known_params(tmp_path / "good.txt").read_text().replace("noise_v 0.00012", "noise_v 0.0OO12"))
    status, captured = run(records, "ideal", capsys, params=params)
    assert status == 1
    assert "unreadable" in captured.err


def test_pedestal_that_is_not_a_number_fails(records, capsys, tmp_path):
    params = tmp_path / "nan.txt"
    params.write_text(known_params(tmp_path / "good.txt").read_text().replace("pedestal_v 0.0003", "pedestal_v nan"))
    status, captured = run(records, "ideal", capsys, params=params)
    assert status == 1
    assert "not a number" in captured.err
