import sys

import pytest

import model_bench
import run_model
from conftest import ROOT

NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"


def test_seeds_of_plain_runs_and_samples():
    assert model_bench.model_seeds(None) == model_bench.model_seeds("") == (1, 2)
    assert model_bench.model_seeds("1") == (3, 4)
    assert model_bench.model_seeds("7") == (15, 16)
    assert model_bench.model_seeds("8") == (17, 18)


@pytest.mark.parametrize("seed", ["-1", "x"])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        model_bench.model_seeds(seed)


def test_density_failure_is_raised(tmp_path):
    broken = tmp_path / "fine.txt"
    broken.write_text("record sine -12000.000 112000.000 3 7\nconversion 1 0.0 0 0\n")
    with pytest.raises(RuntimeError, match="code density failed"):
        model_bench.code_density(NOMINAL, broken, broken, tmp_path / "table.csv")


def test_run_without_signoff_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "model_bench:" in capsys.readouterr().err


@pytest.fixture(scope="module")
def overlap_records(tmp_path_factory):
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import make_overlap_records

    folder = tmp_path_factory.mktemp("overlap")
    make_overlap_records.write_all(folder)
    return folder


def test_overlap_plan():
    inputs, modes = model_bench.overlap_plan()
    assert (inputs[0], modes[0]) == (50.098, "automatic")
    sweeps = {}
    for value, mode in zip(inputs[1:], modes[1:]):
        sweeps.setdefault(mode, []).append(value)
    assert list(sweeps) == ["fine", "coarse", "automatic"]
    assert sweeps["fine"] == sweeps["coarse"] == [round(75 + 0.1 * step, 1) for step in range(351)]
    assert sweeps["automatic"] == [round(75 + 0.1 * step, 1) for step in range(401)]


# fine error, missing fine words, coarse error, automatic fine and coarse errors;
# an ideal coarse word is 8B + 4 against 12-bit codes 8B to 8B + 7, so it reads -3 to +4
@pytest.mark.parametrize("name, expected", [
    ("ideal", (0, 0, 4, 0, 4)),
    ("reference_high", (2, 0, 5, 2, 5)),
    ("offset_five_codes", (0, 0, 4, 0, 4)),
    ("fine_errors_up_first", (3, 0, 4, 0, 4)),
    ("fine_errors_down_first", (3, 0, 4, 0, 4)),
    ("fine_errors_negative", (3, 0, 4, 0, 4)),
    ("fine_missing", (1, 2, 4, 0, 4)),
    # +16 on 3 and -8 on 4; -24 on 3 and +8 on 4
    ("coarse_errors_up_first", (0, 0, 19, 0, 4)),
    ("coarse_errors_down_first", (0, 0, 21, 0, 4)),
    # +6 on a fine word at 85 mV, -8 on a coarse word at 112 mV that reads -1
    ("automatic_errors", (0, 0, 4, 6, 9)),
])
def test_overlap_figures_of_known_records(overlap_records, name, expected):
    _, modes = model_bench.overlap_plan()
    found = model_bench.overlap_figures(overlap_records / f"{name}.txt", modes)
    assert (found["overlap_fine_error_lsb"], found["overlap_fine_missing"], found["overlap_coarse_error_lsb"],
            found["overlap_auto_fine_error_lsb"], found["overlap_auto_coarse_error_lsb"]) == expected


@pytest.mark.parametrize("name, error, reason", [
    ("reference_coarse", run_model.RecordError, "reference conversion chose the coarse range"),
    ("fine_word_coarse", run_model.RecordError, "fine-only conversion at 90.000 mV left its range"),
    ("coarse_word_fine", run_model.RecordError, "coarse-only conversion at 90.000 mV left its range"),
    ("short", run_model.RecordError, "1103 conversions, 1104 modes"),
    ("garbled", run_model.RecordError, "4O1"),
    ("no_such_record", OSError, "No such file"),
])
def test_overlap_records_that_fail(overlap_records, name, error, reason):
    _, modes = model_bench.overlap_plan()
    with pytest.raises(error, match=reason):
        model_bench.overlap_figures(overlap_records / f"{name}.txt", modes)


def test_overlap_on_the_model(tmp_path):
    # noise off on the ideal set; 75.0 and 87.5 mV lie exactly on fine transitions,
    # where the comparator sees zero and the word is one code low
    found = model_bench.overlap(NOMINAL, tmp_path / "overlap.txt", tmp_path / "work")
    assert found == {"overlap_fine_error_lsb": 1, "overlap_fine_missing": 0, "overlap_coarse_error_lsb": 4,
                     "overlap_auto_fine_error_lsb": 1, "overlap_auto_coarse_error_lsb": 4,
                     "reference_error_lsb": 0}
