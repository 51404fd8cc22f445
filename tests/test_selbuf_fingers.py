# ---------------------------------------------------------------------------
# test_selbuf_fingers.py
# Select buffer at other finger counts and names
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from whittle import layout, pinaccess, schematic, study
from whittle.layout import LayoutError, ROOT, pininfo
from whittle.schematic import SchematicError

CELL = "wt_selbuf_4"
STANDARD = {"sg13_lv_nmos": 740, "sg13_lv_pmos": 1120}

CASES = [
    # fingers  name
    (32,       "wts_selbuf_f32"),
    (3,        "wts_selbuf_f3"),
]


def run(command):
    return subprocess.run(command, cwd=ROOT, text=True, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def top_cells(gds):
    drawn = db.Layout()
    drawn.read(str(gds))
    return [cell.name for cell in drawn.top_cells()]


# ---------------------------------------------------------------------------
# Candidate cells
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module", params=CASES, ids=[name for _, name in CASES])
def candidate(request):
    fingers, name = request.param
    relative = f"build/fingers/{name}"
    folder = ROOT / relative
    shutil.rmtree(folder, ignore_errors=True)

    params = {"fingers": str(fingers)}
    gds = layout.build_gds(CELL, folder / "gds", params=params, name=name)
    cdl = schematic.write(CELL, folder / "cells" / name / f"{name}.cdl", params, name=name)
    lef = layout.build_lef(name, gds, folder / "lef" / f"{name}.lef", cdl)
    entries = [(name, schematic.PLANS[CELL].ports, None)]
    (folder / "whittle.toml").write_text(study.signoff_config(f"whittle-fingers-{name}", entries, relative))
    return {"fingers": fingers, "name": name, "relative": relative, "folder": folder,
            "gds": gds, "cdl": cdl, "lef": lef}


def test_candidate_is_drawn_under_its_own_name(candidate):
    name = candidate["name"]
    assert top_cells(candidate["gds"]) == [name]
    assert not (candidate["folder"] / "gds" / f"{CELL}.gds").exists()
    assert f"MACRO {name}\n" in candidate["lef"].read_text()
    assert pininfo(candidate["cdl"], name) == pininfo(ROOT / "cells" / CELL / f"{CELL}.cdl", CELL)


def test_candidate_passes_drc_lvs_and_extract(candidate):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    study.drawn_checks([candidate["name"]], candidate["folder"], candidate["relative"])


# Pin access at 32 fingers took over half an hour on two cores with the
# GatPoly obstructions of the library's LEF, so pytest runs it at 3 fingers
# and the study's 64:1 routes run it at 8, 16 and 32 (README 7.6)
@pytest.mark.parametrize("candidate", [case for case in CASES if case[0] <= 8], indirect=True,
                         ids=[name for fingers, name in CASES if fingers <= 8])
def test_candidate_pins_have_access(candidate):
    name = candidate["name"]
    report = pinaccess.check([name], [candidate["lef"]], candidate["folder"] / "pinaccess")
    macro = pinaccess.read_macros(candidate["lef"])[name]
    assert report.placed[name] == 7 * len(pinaccess.orientations(macro))
    misses = report.misses_of(name)
    assert not misses, "\n".join(str(miss) for miss in misses)


# ---------------------------------------------------------------------------
# Default
# ---------------------------------------------------------------------------

def test_default_lef_equals_the_committed_lef():
    folder = ROOT / "build" / "fingers" / "default"
    shutil.rmtree(folder, ignore_errors=True)
    gds = layout.build_gds(CELL, folder / "gds")
    lef = layout.build_lef(CELL, gds, folder / "lef" / f"{CELL}.lef",
                           ROOT / "cells" / CELL / f"{CELL}.cdl")
    assert lef.read_text() == (ROOT / "cells" / CELL / f"{CELL}.lef").read_text()


# ---------------------------------------------------------------------------
# Counts that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("count", ["0", "129", "2.5", "many"])
def test_bad_count_stops_the_build(count, tmp_path):
    with pytest.raises(LayoutError, match=f"fingers={count}' is not a count from 1 to 128"):
        layout.build_gds(CELL, tmp_path, params={"fingers": count}, name="wts_selbuf_bad")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("count", [0, 129, 2.5, "2.5", "many", None, True])
def test_bad_count_stops_the_schematic(count):
    with pytest.raises(SchematicError, match="fingers=.* is not a count from 1 to 128"):
        schematic.cdl(CELL, {"fingers": count})


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [1, 3, 32])
def test_schematic_gate_widths(fingers):
    text = schematic.cdl(CELL, {"fingers": fingers})
    assert schematic.gate_widths(text) == {
        (model, gate): width * fingers
        for model, width in STANDARD.items() for gate in ("A", "S_N")}
    assert {device.ng for device in schematic.read_devices(text)} == {fingers}


def test_schematic_widths_and_count_together():
    text = schematic.cdl(CELL, {"inv_wn": "0.5", "fingers": "6"})
    assert schematic.gate_widths(text)["sg13_lv_nmos", "A"] == 3000
    assert schematic.gate_widths(text)["sg13_lv_pmos", "A"] == 6720


def test_name_renames_the_subcircuit(tmp_path):
    path = schematic.write(CELL, tmp_path / "wts_selbuf_f8.cdl", {"fingers": 8}, name="wts_selbuf_f8")
    text = path.read_text()
    assert ".SUBCKT wts_selbuf_f8 S S_N A VDD VSS\n" in text
    assert f".SUBCKT {CELL}" not in text
    assert [name for name, _ in pininfo(path, "wts_selbuf_f8")] == ["S", "S_N", "A", "VDD", "VSS"]


def test_schematic_refuses_a_bad_name():
    with pytest.raises(SchematicError, match="is not a cell name"):
        schematic.cdl(CELL, name="wts selbuf")


# ---------------------------------------------------------------------------
# Layout names
# ---------------------------------------------------------------------------

def test_command_draws_under_another_name(tmp_path):
    drawn = run([sys.executable, "-m", "whittle.layout", "gds", CELL, "--param", "fingers=2",
                 "--name", "wts_selbuf_f2", "--out", str(tmp_path)])
    assert drawn.returncode == 0, drawn.stdout
    assert sorted(p.name for p in tmp_path.iterdir()) == ["wts_selbuf_f2.gds"]
    assert top_cells(tmp_path / "wts_selbuf_f2.gds") == ["wts_selbuf_f2"]


@pytest.mark.parametrize("name, message", [
    ("wt_tgmux2_1", "cell name wt_tgmux2_1 is a library cell of its own"),
    ("wts selbuf",  "cell name 'wts selbuf' is not a GDS cell name"),
])
def test_build_refuses_a_bad_name(name, message, tmp_path):
    library = tmp_path / "wt_tgmux2_1.gds"
    library.write_text("drawn by the library build")
    with pytest.raises(LayoutError, match=message):
        layout.build_gds(CELL, tmp_path, name=name)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["wt_tgmux2_1.gds"]
    assert library.read_text() == "drawn by the library build"
