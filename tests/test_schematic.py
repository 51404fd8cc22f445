# ---------------------------------------------------------------------------
# test_schematic.py
# Stage cell CDL written from the plan
# ---------------------------------------------------------------------------

import pytest

from whittle import schematic
from whittle.layout import ROOT, pininfo
from whittle.schematic import SchematicError

CELLS = sorted(schematic.PLANS)


def devices(text):
    return sorted(schematic.read_devices(text), key=lambda device: device.name)


# ---------------------------------------------------------------------------
# Standard widths
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_default_widths_give_the_committed_cell(cell, tmp_path):
    committed = ROOT / "cells" / cell / f"{cell}.cdl"
    written = schematic.write(cell, tmp_path / f"{cell}.cdl")
    assert devices(written.read_text()) == devices(committed.read_text())
    assert pininfo(written, cell) == pininfo(committed, cell)


# ---------------------------------------------------------------------------
# Folding
# ---------------------------------------------------------------------------

def test_tg_at_twice_width_has_two_fingers_a_device():
    text = schematic.cdl("wt_tgmux2_1", {"tg_wn": "1.48", "tg_wp": "2.24"})
    found = devices(text)
    assert len(found) == 8
    assert {device.width for device in found if device.model == "sg13_lv_nmos"} == {740}
    assert {device.width for device in found if device.model == "sg13_lv_pmos"} == {1120}
    assert schematic.gate_widths(text) == {("sg13_lv_nmos", "S"): 1480, ("sg13_lv_nmos", "S_N"): 1480,
                                 ("sg13_lv_pmos", "S"): 2240, ("sg13_lv_pmos", "S_N"): 2240}


def test_tri_at_twice_width_has_four_stacks_a_device():
    found = devices(schematic.cdl("wt_tmux2i_1", {"tri_wn": 2.96, "tri_wp": 4.48}))
    assert len(found) == 32
    middles = {device.source for device in found if device.drain == "Y"}
    assert len(middles) == 16
    for middle in middles:
        assert sum(device.drain == middle for device in found) == 1


@pytest.mark.parametrize("width, stacks", [(1.48, 2), (1.49, 4), (2.22, 4), (2.96, 4), (2.97, 6)])
def test_tri_stacks_round_up_to_even(width, stacks):
    found = devices(schematic.cdl("wt_tmux2i_1", {"tri_wn": width}))
    pulls = [device for device in found if device.model == "sg13_lv_nmos" and device.gate == "A0"]
    assert len(pulls) == stacks
    assert sum(device.width for device in pulls) == pytest.approx(width * 1000, abs=0.01)


@pytest.mark.parametrize("width, count", [(0.74, 1), (0.745, 2), (1.48, 2), (1.485, 3)])
def test_tg_fingers_at_the_standard_width(width, count):
    found = devices(schematic.cdl("wt_tgmux2_1", {"tg_wn": width}))
    assert sum(device.gate == "S_N" and device.model == "sg13_lv_nmos" for device in found) == count


# ---------------------------------------------------------------------------
# Reading netlists
# ---------------------------------------------------------------------------

# Two devices on one gate net in the form that signoff extract writes
EXTRACTED = """\
X0 Y S A0 VDD sg13_lv_pmos ad=0.7504p pd=2.46u as=0.476p ps=3.09u w=1.12u l=0.13u pre_layout=0
X1 A1 S Y VDD sg13_lv_pmos ad=0.476p pd=3.09u as=0.7504p ps=2.46u w=0.56u l=0.13u m=2 pre_layout=0
Cw0 A0 S 1.885e-17
"""


def test_extracted_devices_sum_on_their_gate():
    found = schematic.read_devices(EXTRACTED)
    assert [(device.name, device.width, device.length, device.m) for device in found] == [
        ("X0", pytest.approx(1120), pytest.approx(130), 1),
        ("X1", pytest.approx(560), pytest.approx(130), 2)]
    assert schematic.gate_widths(EXTRACTED) == {("sg13_lv_pmos", "S"): pytest.approx(2240)}


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("widths, message", [
    ({"tg_wn": 0},        "not a positive width"),
    ({"tg_wn": "0.0004"}, "not a positive width"),
    ({"tg_wp": -1.12},    "not a positive width"),
    ({"tg_wn": "wide"},   "not a width in um"),
    ({"tg_wn": "nan"},    "not a positive width"),
    ({"tg_wn": None},     "not a width in um"),
    ({"tri_wn": 1.48},    "has no width tri_wn"),
])
def test_garbled_width(widths, message):
    with pytest.raises(SchematicError, match=message):
        schematic.cdl("wt_tgmux2_1", widths)


def test_too_many_stacks_to_name():
    with pytest.raises(SchematicError, match="tri_wn needs 28 stacks"):
        schematic.cdl("wt_tmux2i_1", {"tri_wn": 20})


def test_unknown_cell():
    with pytest.raises(SchematicError, match="no schematic plan for cell wt_nosuch_1"):
        schematic.cdl("wt_nosuch_1")


@pytest.mark.parametrize("line, message", [
    ("MN0 Y S_N A0 VSS sg13_lv_nmos m=1 w=740.00q l=130.00n", "is not a length"),
    ("MN0 Y S_N A0 VSS sg13_lv_nmos m=1 l=130.00n", "has no w or l"),
    ("MN0 Y S_N A0 VSS sg13_lv_nmos m=0 w=740.00n l=130.00n", "has m=0"),
    ("MN0 Y S_N A0 sg13_lv_nmos m=1 w=740.00n l=130.00n", "is not a MOS device"),
    ("X1 Y A VDD VSS sg13g2_inv_1", "is not a MOS device"),
])
def test_garbled_device_line(line, message):
    with pytest.raises(SchematicError, match=message):
        schematic.read_devices(line)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_writes_the_cell_folder(tmp_path):
    assert schematic.main(["wt_tgmux2_1", "--param", "tg_wn=1.48", "--out", str(tmp_path)]) == 0
    text = (tmp_path / "wt_tgmux2_1" / "wt_tgmux2_1.cdl").read_text()
    assert text.startswith("* Generated by whittle.schematic\n")
    assert schematic.gate_widths(text)["sg13_lv_nmos", "S"] == 1480


@pytest.mark.parametrize("param", ["tg_wn", "tg_wn=-1", "tg_wl=0.74"])
def test_command_refuses_a_bad_param(param, tmp_path):
    assert schematic.main(["wt_tgmux2_1", "--param", param, "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "wt_tgmux2_1").exists()
