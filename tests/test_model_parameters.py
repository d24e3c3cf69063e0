from pathlib import Path

import pytest

import model_parameters as mp

CASES = Path(__file__).parent / "cases"


def read(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            found[name] = float(value)
    return found


def run(case, tmp_path, capsys):
    out = tmp_path / "params.txt"
    code = mp.main(["--logs", str(CASES / case), "--out", str(out), "--temperature", "85"])
    return code, out, capsys.readouterr().err


@pytest.mark.parametrize("case", ["parameters_known", "parameters_reversed", "parameters_positive_trip"])
def test_known_logs_give_the_known_file(case, tmp_path, capsys):
    code, out, _ = run(case, tmp_path, capsys)
    assert code == 0
    found, expected = read(out), read(CASES / case / "expected.txt")
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-15), name


def test_weights_by_hand(tmp_path, capsys):
    code, out, _ = run("parameters_known", tmp_path, capsys)
    found = read(out)
    unit = 1.72e-3
    # residuals +0.01, -0.02, 0, +0.03, -0.014 and -0.1 unit from bp0 up give
    # 1.01, 1.99, 4, 8.03, 16.016 and 31.946 units
    assert found["weight_bpd"] == pytest.approx(unit)
    assert found["weight_bp0"] / unit == pytest.approx(1.01)
    assert found["weight_bp1"] / unit == pytest.approx(1.99)
    assert found["weight_bp5"] / unit == pytest.approx(31.946)
    assert found["weight_bp8"] / unit == pytest.approx(255.738)
    assert found["top_capacitance_p_f"] == pytest.approx(5.6e-12)
    assert found["noise_v"] == pytest.approx(95.9e-6)
    assert found["pedestal_v"] == pytest.approx(287e-6)


def test_positive_trip_gives_negative_offset(tmp_path, capsys):
    code, out, _ = run("parameters_positive_trip", tmp_path, capsys)
    assert code == 0
    assert read(out)["offset_v"] == pytest.approx(-1.5e-3)
    code, out, _ = run("parameters_known", tmp_path, capsys)
    assert read(out)["offset_v"] == pytest.approx(0.5e-3)


@pytest.mark.parametrize("case, message", [
    ("parameters_failed_measure", "failed"),
    ("parameters_missing_figure", "no noise_uv"),
    ("parameters_nan_figure", "nan"),
    ("parameters_missing_edge", "17 edges"),
    ("parameters_garbled_edge", "not a number"),
    ("parameters_wrong_plate_step", "about 0.8 V"),
    ("parameters_stalled_run", "Timestep too small"),
    ("parameters_offset_out_of_range", "offset_v"),
    ("parameters_missing_pedestal", "no pedestal_v"),
    ("parameters_repeated_pedestal", "unreadable line 'pedestal_v -1e-4'"),
    ("parameters_pedestal_out_of_range", "pedestal_v = 0.0072"),
    ("no_such_case", "No such file"),
])
def test_bad_logs_fail(case, message, tmp_path, capsys):
    code, out, error = run(case, tmp_path, capsys)
    assert code == 1
    assert message in error and error.startswith("model_parameters:")
    assert not out.exists()


def test_missing_temperature_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert mp.main(["--logs", str(CASES / "parameters_known"), "--out", str(tmp_path / "p.txt")]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_run_without_signoff_fails(tmp_path, capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert mp.main(["--temperature", "27", "--out", str(tmp_path / "p.txt")]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mp.main(["--temperature", "27"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_deck_is_wrapped(tmp_path, monkeypatch):
    kit = tmp_path / "pdk"
    (kit / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "part.spice").write_text(".include $ROOT/spice/leaf.spice\n.subckt part a b\nX1 a b leaf\n.ends part\n")
    (root / "spice" / "leaf.spice").write_text(".subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    body = tmp_path / "body.sp"
    body.write_text("test title\n.include $ROOT/spice/part.spice\n"
                    ".include $ROOT/spice/part.spice\nX1 a 0 part\nX2 y a vdd 0 sg13g2_buf_1\n"
                    ".control\nsource $ROOT/benches/read_codes.ctl\n.endc\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    mp.write_deck(body, "/h/header.spice", cells, tmp_path / "deck.sp", root=root)
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    assert lines[:4] == ["test title", ".include /h/header.spice", ".option method=gear reltol=1e-4",
                         f".include {cells}"]
    assert lines[4].endswith("sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    assert lines.count(".subckt part a b") == 1 and lines.count(".subckt leaf a b") == 1
    assert lines.index(".subckt leaf a b") < lines.index(".subckt part a b")
    assert f"source {root}/benches/read_codes.ctl" in lines
    assert not any("$ROOT" in line for line in lines)


def test_relative_include_is_read_beside_its_file(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "part.spice").write_text(".include leaf.spice\n.subckt part a b\nX1 a b leaf\n.ends part\n")
    (root / "spice" / "leaf.spice").write_text(".subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    monkeypatch.chdir(tmp_path)
    lines = mp.expand(root / "spice" / "part.spice", root)
    assert lines[0] == ".subckt leaf a b"
    assert not any(line.startswith(".include") for line in lines)


def test_listed_parent_is_not_shadowed_by_its_schematic(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "core.spice").write_text(".subckt core a b\n+ c\nX1 a b leaf\n.ends core\n"
                                               ".subckt parent a b\nX1 a b leaf\n.ends parent\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".SUBCKT core a b c\nR1 a b 1k\n.ends\n.subckt leaf a b\nR1 a b 1k\n.ends\n")
    body = tmp_path / "body.sp"
    body.write_text("title\n.include $ROOT/spice/core.spice\nX1 a 0 1 core\n.end\n")
    mp.write_deck(body, "h", cells, tmp_path / "deck.sp", root=root)
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    assert ".subckt core a b" not in lines and "+ c" not in lines
    assert lines.count(".subckt parent a b") == 1 and "X1 a 0 1 core" in lines


def test_missing_netlist_stops_the_deck(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(mp.ParameterError):
        mp.write_deck(body, "h", tmp_path / "none.spice", tmp_path / "deck.sp")


def test_deck_without_kit_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    body = tmp_path / "body.sp"
    body.write_text("title\n* a sg13g2_buf_1 named only in a comment\nR1 a 0 1k\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    mp.write_deck(body, "h", cells, tmp_path / "deck.sp")
    assert "sg13g2_stdcell" not in (tmp_path / "deck.sp").read_text()


def test_spiceinit_is_kit_plus_one_thread(tmp_path, monkeypatch):
    init = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init.mkdir(parents=True)
    (init / ".spiceinit").write_text("osdi 'psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    mp.write_spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert text.startswith("osdi 'psp103.osdi'\n") and "set num_threads=1" in text


RECOVERED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
             "Note: Starting source stepping\nNote: Source stepping completed\n"
             "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_operating_point_completed_by_source_stepping_passes():
    mp.check_log("weights", RECOVERED + "No. of Data Rows : 1\n")


def test_operating_point_without_any_stepping_completed_fails():
    text = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
            "Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(mp.ParameterError, match="failed"):
        mp.check_log("weights", text)


def test_other_faults_after_a_recovered_operating_point_still_fail():
    with pytest.raises(mp.ParameterError, match="(?i)timestep too small"):
        mp.check_log("weights", RECOVERED + "doAnalyses: TRAN:  Timestep too small\n")
