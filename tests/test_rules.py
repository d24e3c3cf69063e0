import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import layouts
import rules


def counts(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" ")
        if value.isdigit():
            found[name] = int(value)
    return found


@pytest.mark.parametrize("case", sorted(layouts.CASES))
def test_case(case, tmp_path, capsys):
    draw, broken = layouts.CASES[case]
    path = layouts.write(tmp_path / f"{case}.gds", draw)
    code = rules.main([str(path)])
    found = counts(capsys)
    assert set(found) == {"LU.b"} | {rule[0] for rule in rules.WIDE_SPACE}
    if broken:
        assert code == 1
        assert found[broken] >= 1
        assert sum(found.values()) == found[broken]
    else:
        assert code == 0
        assert sum(found.values()) == 0


def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "no_such.gds")]) == 2
    assert "no layout" in capsys.readouterr().err


def test_text_file(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("this is not a layout\n" * 20)
    assert rules.main([str(path)]) == 2


def test_truncated_file(tmp_path):
    whole = layouts.write(tmp_path / "whole.gds", layouts.CASES["m1_wide_close"][0])
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:150])
    assert rules.main([str(path)]) == 2


def test_missing_layer_map(tmp_path):
    path = layouts.write(tmp_path / "case.gds", layouts.CASES["lu_near"][0])
    assert rules.main([str(path), "--layers", str(tmp_path / "nokit.lyp")]) == 2
