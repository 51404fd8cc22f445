# ---------------------------------------------------------------------------
# test_pin_access.py
# OpenROAD pin access of every library cell
# ---------------------------------------------------------------------------

import pytest

from whittle import pinaccess
from whittle.pinaccess import Macro, PinAccessError, Placement, ROOT

CASES = ROOT / "tests" / "cases" / "pinaccess"
SITE = (480, 3780)
PITCH = 420


def run(cell, lef, tmp_path):
    return pinaccess.check([cell], [lef], tmp_path / cell)


# ---------------------------------------------------------------------------
# Library cells
# ---------------------------------------------------------------------------

LIBRARY = pinaccess.library()


@pytest.fixture(scope="module")
def library_report(tmp_path_factory):
    return pinaccess.check([cell for cell, _ in LIBRARY], [lef for _, lef in LIBRARY],
                           tmp_path_factory.mktemp("library"))


@pytest.mark.parametrize("cell, lef", LIBRARY, ids=[cell for cell, _ in LIBRARY])
def test_library_cell_pins_have_access(cell, lef, library_report):
    macro = pinaccess.read_macros(lef)[cell]
    assert library_report.placed[cell] == 7 * len(pinaccess.orientations(macro))
    misses = library_report.misses_of(cell)
    assert not misses, "\n".join(str(miss) for miss in misses)


# ---------------------------------------------------------------------------
# Cases with a known answer
# ---------------------------------------------------------------------------

def test_hemmed_strap_fails_everywhere(tmp_path):
    report = run("case_strap", CASES / "case_strap.lef", tmp_path)
    assert not report.passed
    assert {(m.cell, m.pin) for m in report.misses} == {("case_strap", "P")}
    placed = {(m.offset, m.orientation) for m in report.misses}
    assert placed == {(o, r) for o in range(7) for r in ("N", "FS", "FN", "S")}
    assert "site offset" in str(report.misses[0]) and "orientation" in str(report.misses[0])


def test_strap_widened_to_pad_passes(tmp_path):
    report = run("case_pad", CASES / "case_pad.lef", tmp_path)
    assert report.passed, "\n".join(str(miss) for miss in report.misses)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, lef, message", [
    ("case_pad",       "case_nosuch.lef",    "no LEF"),
    ("case_truncated", "case_truncated.lef", "1 MACRO statements but 0 complete macros"),
    ("case_badrect",   "case_badrect.lef",   "read_lef .*case_badrect.lef"),
    ("case_strap",     "case_pad.lef",       "no LEF given defines MACRO case_strap"),
])
def test_bad_lef(cell, lef, message, tmp_path):
    with pytest.raises(PinAccessError, match=message):
        run(cell, CASES / lef, tmp_path)


def test_openroad_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinAccessError, match="openroad is not on PATH"):
        run("case_pad", CASES / "case_pad.lef", tmp_path)


def test_platform_missing(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(PinAccessError, match="FLOW_HOME is not set"):
        pinaccess.platform_setup()


def test_track_file_without_metal2(tmp_path):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n")
    with pytest.raises(PinAccessError, match="makes no Metal2 tracks"):
        pinaccess.read_track_pitch(tracks)


# ---------------------------------------------------------------------------
# Placement plan
# ---------------------------------------------------------------------------

MACROS = {
    "sg13g2_and2_1": Macro("sg13g2_and2_1", 2400, 3780, "XY", ["A", "B", "X"]),
    "case_both":     Macro("case_both", 2880, 3780, "XY", ["A", "Y"]),
    "case_mirror":   Macro("case_mirror", 1440, 3780, "Y", ["A"]),
}


def test_orientations_follow_symmetry():
    assert [o[0] for o in pinaccess.orientations(MACROS["case_both"])] == ["N", "FS", "FN", "S"]
    assert [o[0] for o in pinaccess.orientations(MACROS["case_mirror"])] == ["N", "FN"]


def test_plan_covers_every_offset_between_neighbours():
    placements, period = pinaccess.plan(["case_both", "case_mirror"], MACROS, SITE, PITCH)
    assert period == 7
    subjects = [p for p in placements if not p.neighbour]
    assert len(subjects) == 7 * 4 + 7 * 2
    for place in subjects:
        assert (place.x // SITE[0]) % period == place.offset
        assert place.row % 2 == (1 if place.orientation in ("FS", "S") else 0)

    by_name = {p.instance: p for p in placements}
    for place in subjects:
        left, right = by_name[place.instance + "_left"], by_name[place.instance + "_right"]
        assert left.x + MACROS[left.master].width == place.x
        assert right.x == place.x + MACROS[place.master].width
        assert left.row == right.row == place.row

    boxes = sorted((p.row, p.x, p.x + MACROS[p.master].width) for p in placements)
    for (row_a, _, end), (row_b, start, _) in zip(boxes, boxes[1:]):
        assert row_a != row_b or end <= start


def surroundings(placements, cell, period):
    """Row, track phase and neighbours of each placement of a cell."""
    by_name = {p.instance: p for p in placements}
    found = {}
    for place in placements:
        if place.master == cell and not place.neighbour:
            left, right = by_name[place.instance + "_left"], by_name[place.instance + "_right"]
            found[place.instance] = (place.row, place.x % (period * SITE[0]), place.odb,
                                     place.x - left.x, right.x - place.x, left.odb, right.odb)
    return found


def test_plan_places_each_cell_as_in_a_plan_of_its_own():
    cells = ["case_both", "case_mirror", "sg13g2_and2_1"]
    together, period = pinaccess.plan(cells, MACROS, SITE, PITCH)
    for cell in cells:
        alone, _ = pinaccess.plan([cell], MACROS, SITE, PITCH)
        assert surroundings(together, cell, period) == surroundings(alone, cell, period) != {}


def test_plan_refuses_a_cell_off_the_site():
    macros = dict(MACROS, case_odd=Macro("case_odd", 1000, 3780, "XY", ["A"]))
    with pytest.raises(PinAccessError, match="not whole"):
        pinaccess.plan(["case_odd"], macros, SITE, PITCH)


# ---------------------------------------------------------------------------
# Result lines
# ---------------------------------------------------------------------------

def one_cell():
    macros = {"case_both": MACROS["case_both"]}
    placements = [Placement("u0", "case_both", "N", "R0", 3, 0, 1440, 0)]
    return placements, macros


def test_result_at_the_access_point_limit():
    placements, macros = one_cell()
    misses, rounds = pinaccess.parse_result("access u0 A 1\naccess u0 Y 1\ndone 1\n",
                                            placements, macros)
    assert misses == [] and rounds == 1

    misses, _ = pinaccess.parse_result("access u0 A 1\naccess u0 Y 0\ndone 1\n",
                                       placements, macros)
    assert [(m.pin, m.offset, m.orientation) for m in misses] == [("Y", 3, "N")]


@pytest.mark.parametrize("first, second", [("missing", "access"), ("access", "missing")])
def test_result_miss_in_either_place(first, second):
    placements, macros = one_cell()
    text = f"{first} u0 A{' 1' if first == 'access' else ''}\n" \
           f"{second} u0 Y{' 1' if second == 'access' else ''}\ndone 2\n"
    misses, _ = pinaccess.parse_result(text, placements, macros)
    assert [m.pin for m in misses] == ["A" if first == "missing" else "Y"]


@pytest.mark.parametrize("text, message", [
    ("access u0 A 1\naccess u0 Y 1\n", "no 'done' line"),
    ("access u0 A 1\ndone 1\n", "were not judged"),
    ("access u0 A 1\naccess u0 Y 1\nreached u0\ndone 1\n", "not understood"),
    ("access u0 A 1\naccess u0 Y 1\ndone 1\naccess u0 A 1\n", "follows 'done'"),
    ("access u0 A 1\naccess u0 A 1\naccess u0 Y 1\ndone 1\n", "twice"),
    ("access u9 A 1\ndone 1\n", "no planned pin"),
])
def test_result_garbled(text, message):
    placements, macros = one_cell()
    with pytest.raises(PinAccessError, match=message):
        pinaccess.parse_result(text, placements, macros)
