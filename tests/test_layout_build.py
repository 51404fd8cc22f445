# ---------------------------------------------------------------------------
# test_layout_build.py
# Layout build on good and bad input
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from whittle import layout
from whittle.layout import LayoutError, ROOT

CASES = ROOT / "tests" / "cases" / "layout"


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    return folder


def stale(out, cell):
    path = out / f"{cell}.gds"
    path.write_text("left by an earlier build")
    return path


# ---------------------------------------------------------------------------
# Normal build
# ---------------------------------------------------------------------------

def test_builds_tgmux2(out):
    gds = layout.build_gds("wt_tgmux2_1", out)
    assert gds.stat().st_size > 1000
    assert not list(out.glob("*.partial"))


# ---------------------------------------------------------------------------
# Kit missing
# ---------------------------------------------------------------------------

def test_pdk_root_unset(out, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    gds = stale(out, "wt_tgmux2_1")
    with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
        layout.build_gds("wt_tgmux2_1", out)
    assert gds.exists()  # nothing ran, so nothing was touched


def test_unknown_kit(out):
    with pytest.raises(LayoutError, match="kit nokit is not under PDK_ROOT"):
        layout.build_gds("wt_tgmux2_1", out, kit="nokit")
    assert not (out / "wt_tgmux2_1.gds").exists()


def test_ruby_stops_without_pdk_root(out):
    gds = stale(out, "wt_tgmux2_1")
    environ = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    result = subprocess.run(
        ["klayout", "-zz", "-rd", "cell=wt_tgmux2_1", "-rd", f"out={out}",
         "-r", str(ROOT / "layout" / "build.rb")],
        env=environ, cwd=ROOT, text=True, capture_output=True)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not gds.exists()


def test_pcell_library_missing(out, tmp_path, monkeypatch):
    # a kit tree with an empty KLayout set-up loads no SG13_dev
    fake = tmp_path / "pdk"
    (fake / "ihp-sg13g2" / "libs.tech" / "klayout").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(fake))
    gds = stale(out, "wt_tgmux2_1")
    with pytest.raises(LayoutError, match="PCell library SG13_dev is not loaded"):
        layout.build_gds("wt_tgmux2_1", out)
    assert not gds.exists()


# ---------------------------------------------------------------------------
# Bad generators and requests
# ---------------------------------------------------------------------------

def test_empty_pcell(out):
    gds = stale(out, "case_zero_fingers")
    with pytest.raises(LayoutError, match="drew an empty cell"):
        layout.build_gds("case_zero_fingers", out, source=CASES)
    assert not gds.exists()
    assert not list(out.glob("*.partial"))


def test_unknown_cell(out):
    gds = stale(out, "wt_nosuch_1")
    with pytest.raises(LayoutError, match="unknown cell wt_nosuch_1"):
        layout.build_gds("wt_nosuch_1", out)
    assert not gds.exists()


def test_source_defines_other_cell(out):
    with pytest.raises(LayoutError, match="unknown cell case_misnamed"):
        layout.build_gds("case_misnamed", out, source=CASES)
    assert not (out / "case_misnamed.gds").exists()


@pytest.mark.parametrize("cell, params, message", [
    ("wt_tgmux2_1", {"tg_wn": "wide"}, "is not NAME=WIDTH_UM"),
    ("wt_tgmux2_1", {"tg_wl": "0.74"}, "unknown parameters tg_wl"),
    ("wt_tgmux2_1", {"tg_wn": "1.485"}, "needs 3 fingers of at most 740 nm"),
    ("wt_tgmux2_1", {"tg_wp": "2.245"}, "needs 3 fingers of at most 1120 nm"),
    ("wt_tgmux2_1", {"tg_wn": "0.745"}, "does not split into 2 fingers on the 5 nm grid"),
    ("wt_tgmux2_1", {"tg_wn": "0"}, "tg_wn 0 nm is no device width"),
    ("wt_tmux2i_1", {"tri_wn": "2.96"}, "need 4 fingers a device; the pair is drawn with 2"),
    ("wt_tmux2i_1", {"tri_wn": "1.475"}, "do not split into 2 fingers on the 10 nm grid"),
    ("wt_tmux2i_1", {"tri_wp": "1.6"}, "fingers under the 700 and 900 nm"),
])
def test_bad_parameters(out, cell, params, message):
    with pytest.raises(LayoutError, match=message):
        layout.build_gds(cell, out, params=params)
    assert not (out / f"{cell}.gds").exists()


# ---------------------------------------------------------------------------
# Pin access check
# ---------------------------------------------------------------------------

LANDING = "pin A has no pin box that takes a 0.29 x 0.21 um Via1 landing"


def pin_pad(out, **params):
    return layout.build_gds("case_pin_pad", out, source=CASES,
                            params={name: f"{value:.3f}" for name, value in params.items()})


@pytest.mark.parametrize("params", [
    {"pad_width": 0.29, "pad_height": 0.21},
    {"pad_width": 0.21, "pad_height": 0.29},
    {"gap": 0.18},
    {"pad_width": 1.395, "pad_height": 1.40},
])
def test_pin_pad_at_limit(out, params):
    assert pin_pad(out, **params).is_file()


@pytest.mark.parametrize("params, message", [
    ({"pad_width": 0.29, "pad_height": 0.205}, LANDING),
    ({"pad_width": 0.205, "pad_height": 0.29}, LANDING),
    ({"gap": 0.175}, "pin A has no landing pad 0.18 um clear of other Metal1"),
    ({"pad_width": 1.40, "pad_height": 1.40}, "pin A has Metal1 1.40 um wide in both directions"),
    ({"tail": 0.005}, "pin A has Metal1 outside its pin shapes"),
    ({"overlap": 0.005}, "pin A has overlapping pin shapes"),
])
def test_pin_pad_past_limit(out, params, message):
    gds = stale(out, "case_pin_pad")
    with pytest.raises(LayoutError, match=message):
        pin_pad(out, **params)
    assert not gds.exists()


def test_pin_shape_without_label(out):
    gds = stale(out, "case_pin_pad")
    with pytest.raises(LayoutError) as caught:
        pin_pad(out, stray_label=0.3)
    assert "pin shape (400,1000;900,1500) has no label" in str(caught.value)
    assert "label A at 100,1250 is on no pin shape" in str(caught.value)
    assert not gds.exists()


def test_pin_of_several_boxes_in_lef(out, tmp_path):
    gds = pin_pad(out)
    lef = layout.build_lef("case_pin_pad", gds, tmp_path / "case_pin_pad.lef",
                           CASES / "case_pin_pad" / "case_pin_pad.cdl").read_text()
    pin = re.search(r"PIN A\n(.*?)END A\n", lef, re.S).group(1)
    assert sorted(re.findall(r"RECT ([\d. ]+) ;", pin)) == [
        "0.400 0.600 0.560 1.000", "0.400 1.000 0.900 1.500"]
    obstructions = lef.partition("OBS")[2]
    assert "Metal1" not in obstructions
