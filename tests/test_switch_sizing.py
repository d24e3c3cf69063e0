import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "spice"))

import array_wiring  # noqa: E402
import bitswitch_netlist  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_generated_bitswitches_match_the_table():
    for size in bitswitch_netlist.sizes():
        path = ROOT / "spice" / f"{bitswitch_netlist.cell_name(size['units'])}.spice"
        assert path.read_text() == bitswitch_netlist.netlist(size), path.name


def test_nine_sizes_for_ten_groups():
    sizes = bitswitch_netlist.sizes()
    assert [size["units"] for size in sizes] == [256, 128, 64, 32, 16, 8, 4, 2, 1]
    assert sizes[-1]["groups"] == ["0", "D"]


@pytest.mark.parametrize("width, count, finger", [("64", 8, "8"), ("32.25", 5, "6.45"), ("8.4", 2, "4.2"),
                                                  ("7.7", 1, "7.7"), ("0.3", 1, "0.3"), ("8", 1, "8")])
def test_fingers_of_eight_um_or_less(width, count, finger):
    assert bitswitch_netlist.fingers(Decimal(width)) == (count, Decimal(finger))


def test_wiring_counts_every_capacitance_of_a_group():
    total, to_groups = array_wiring.wiring(CASES / "array_wiring_small.spice")
    assert total["BP8"] == pytest.approx(3.5e-15)
    assert to_groups["BP8"] == pytest.approx(2e-15)
    assert total["BP7"] == pytest.approx(2.5e-15)
    assert total["BP0"] == 0


def test_wiring_refuses_an_unread_value():
    with pytest.raises(ValueError):
        array_wiring.farads("lots")


def test_wiring_fails_on_an_empty_extraction(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt baira_cdac TOPP\n.ends\n")
    with pytest.raises(SystemExit):
        array_wiring.main([str(path), "--out", str(tmp_path / "out.csv")])
