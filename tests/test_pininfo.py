# ---------------------------------------------------------------------------
# test_pininfo.py
# Pin directions read from CDL
# ---------------------------------------------------------------------------

import pytest

from whittle.layout import LayoutError, ROOT, pininfo

CDL = ROOT / "tests" / "cases" / "cdl" / "pins.cdl"


def test_subckt_order_and_directions():
    assert pininfo(CDL, "good_mux") == [
        ("Y", "output"), ("A0", "input"), ("A1", "input"), ("S", "input"),
        ("S_N", "input"), ("VDD", "inout"), ("VSS", "inout")]


@pytest.mark.parametrize("cell, message", [
    ("short_info", "PININFO names"),
    ("bad_code", "no I, O or B direction"),
    ("no_info", "PININFO names"),
    ("absent", "has no .SUBCKT absent"),
])
def test_bad_schematics_fail(cell, message):
    with pytest.raises(LayoutError, match=message):
        pininfo(CDL, cell)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError, match="no schematic"):
        pininfo(tmp_path / "none.cdl", "good_mux")


def test_bad_param_fails_on_the_command_line(capsys):
    from whittle.layout import main
    assert main(["gds", "wt_tgmux2_1", "--param", "tg_wn"]) == 1
    assert "is not NAME=UM" in capsys.readouterr().err
