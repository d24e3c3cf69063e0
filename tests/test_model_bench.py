import pytest

import model_bench
from conftest import ROOT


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
        model_bench.code_density(ROOT / "tests" / "cases" / "model_params_nominal.txt", broken, broken,
                                 tmp_path / "table.csv")


def test_run_without_signoff_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "model_bench:" in capsys.readouterr().err
