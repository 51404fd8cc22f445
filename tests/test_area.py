# ---------------------------------------------------------------------------
# test_area.py
# Boundary area check on drawn cases and library cells
# ---------------------------------------------------------------------------

import tomllib

import klayout.db as db
import pytest

from whittle import area
from whittle.area import AreaError, ROOT

HEIGHT = 3780                          # nm, one row
LIMIT = 18.144                         # um2, sg13g2_mux2_1


def draw(folder, cell, boxes, layer=area.BOUNDARY):
    """A GDS whose top cell holds the given boxes, in nm, on one layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    shapes = top.shapes(layout.layer(*layer))
    for box in boxes:
        shapes.insert(db.Box(*box))
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def limits(folder, *rows):
    text = "".join(f'[[spec]]\nname = "{name}"\nfigure = "{cell}.area_um2"\nmax = {limit}\n\n'
                   for name, cell, limit in rows)
    path = folder / "limits.toml"
    path.write_text(text)
    return path


def run(tmp_path, *rows):
    return area.main(["--limits", str(limits(tmp_path, *rows)),
                      "--layout", str(tmp_path / "{cell}.gds")])


# ---------------------------------------------------------------------------
# Library cells
# ---------------------------------------------------------------------------

CONFIG = tomllib.loads((ROOT / "signoff" / "whittle.toml").read_text())
ROWS = area.area_rows()
LISTED = [cell for cell in CONFIG["library"]["cells"] if cell in {row.cell for row in ROWS}]


def test_library_has_cells_with_area_rows():
    assert LISTED


@pytest.mark.parametrize("cell", LISTED)
def test_library_cell_within_its_row(cell):
    results = area.judge(ROWS, cells=[cell])
    assert results and all(result.error is None for result in results), results
    assert all(result.passed for result in results), "\n".join(map(str, results))


# ---------------------------------------------------------------------------
# Limit
# ---------------------------------------------------------------------------

def test_boundary_at_limit_passes(tmp_path, capsys):
    draw(tmp_path, "case_cell", [(0, 0, 4800, HEIGHT)])
    assert run(tmp_path, ("case_area", "case_cell", LIMIT)) == 0
    assert "18.1440    18.1440 um2  pass" in capsys.readouterr().out


def test_boundary_just_past_limit_fails(tmp_path, capsys):
    draw(tmp_path, "case_cell", [(0, 0, 4805, HEIGHT)])
    assert run(tmp_path, ("case_area", "case_cell", LIMIT)) == 1
    assert "18.1629    18.1440 um2  FAIL" in capsys.readouterr().out


def test_boundary_below_the_top_cell_is_not_counted(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, body = layout.create_cell("case_cell"), layout.create_cell("case_body")
    body.shapes(layout.layer(*area.BOUNDARY)).insert(db.Box(0, 0, 4800, HEIGHT))
    top.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "case_cell.gds"))
    with pytest.raises(AreaError, match="0 prBoundary shapes"):
        area.boundary_area(tmp_path / "case_cell.gds", "case_cell")


# ---------------------------------------------------------------------------
# Worst of two
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("large_limit, expected", [
    (LIMIT,  "case_large_area"),       # 90% against 50%
    (94.349, "case_small_area"),       # 17% against 50%
])
@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_worst_of_two_in_either_order(tmp_path, large_limit, expected, reverse):
    draw(tmp_path, "case_small", [(0, 0, 2400, HEIGHT)])
    draw(tmp_path, "case_large", [(0, 0, 4320, HEIGHT)])
    rows = [("case_small_area", "case_small", LIMIT), ("case_large_area", "case_large", large_limit)]
    if reverse:
        rows.reverse()
    results = area.judge(area.area_rows(limits(tmp_path, *rows)), str(tmp_path / "{cell}.gds"))
    assert all(result.passed for result in results)
    assert area.worst(results).row.name == expected


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_one_failing_row_fails_in_either_order(tmp_path, reverse, capsys):
    draw(tmp_path, "case_fits", [(0, 0, 4800, HEIGHT)])
    draw(tmp_path, "case_wide", [(0, 0, 4805, HEIGHT)])
    rows = [("case_fits_area", "case_fits", LIMIT), ("case_wide_area", "case_wide", LIMIT)]
    if reverse:
        rows.reverse()
    assert run(tmp_path, *rows) == 1
    assert "worst case_wide_area, 100.1% of its limit" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("boxes, message", [
    ([],                                               "0 prBoundary shapes"),
    ([(0, 0, 2400, HEIGHT), (2400, 0, 4800, HEIGHT)], "2 prBoundary shapes"),
])
def test_boundary_not_one_box(tmp_path, boxes, message):
    draw(tmp_path, "case_cell", boxes)
    with pytest.raises(AreaError, match=message):
        area.boundary_area(tmp_path / "case_cell.gds", "case_cell")


def test_boundary_not_a_rectangle(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case_cell")
    outline = [db.Point(0, 0), db.Point(4800, 0), db.Point(4800, HEIGHT),
               db.Point(2400, HEIGHT), db.Point(2400, 1890), db.Point(0, 1890)]
    top.shapes(layout.layer(*area.BOUNDARY)).insert(db.Polygon(outline))
    layout.write(str(tmp_path / "case_cell.gds"))
    with pytest.raises(AreaError, match="not a rectangle"):
        area.boundary_area(tmp_path / "case_cell.gds", "case_cell")


@pytest.mark.parametrize("content, message", [
    (None,                   "no layout"),
    (b"not a stream file\n", "does not read"),
])
def test_layout_missing_or_garbled(tmp_path, content, message):
    if content is not None:
        (tmp_path / "case_cell.gds").write_bytes(content)
    with pytest.raises(AreaError, match=message):
        area.boundary_area(tmp_path / "case_cell.gds", "case_cell")


def test_row_without_layout_cannot_run(tmp_path, capsys):
    draw(tmp_path, "case_cell", [(0, 0, 4800, HEIGHT)])
    rows = [("case_area", "case_cell", LIMIT), ("case_other_area", "case_other", LIMIT)]
    assert run(tmp_path, *rows) == 2
    assert "error: no layout" in capsys.readouterr().out


def test_layout_of_another_cell(tmp_path):
    draw(tmp_path, "case_cell", [(0, 0, 4800, HEIGHT)])
    with pytest.raises(AreaError, match="has no cell case_other"):
        area.boundary_area(tmp_path / "case_cell.gds", "case_other")


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "case_area"\nfigure = "case_cell.area_um2"\nmax = \n', "does not read"),
    ('[[spec]]\nname = "case_area"\nfigure = "case_cell.area_um2"\nmax = "big"\n',
     "has no positive max"),
    ('[[spec]]\nname = "case_area"\nfigure = "case_cell.area_um2"\n', "has no positive max"),
    ('[[spec]]\nname = "case_area"\nfigure = "case_cell.area_um2"\nmax = 18.144\nmin = 1.0\n',
     "has a min"),
    ('[[spec]]\nfigure = "case_cell.area_um2"\nmax = 18.144\n', "lacks a name or a figure"),
    ('spec = "case_area"\n', "not a list"),
    ('[[spec]]\nname = "delay"\nfigure = "tree64.delay_ps"\nmax = 1.0\n', "no \\[\\[spec\\]\\] row on an area"),
])
def test_garbled_limits(tmp_path, text, message):
    draw(tmp_path, "case_cell", [(0, 0, 4800, HEIGHT)])
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(AreaError, match=message):
        area.area_rows(path)
    assert area.main(["--limits", str(path), "--layout", str(tmp_path / "{cell}.gds")]) == 2


def test_limits_missing(tmp_path):
    assert area.main(["--limits", str(tmp_path / "nosuch.toml")]) == 2


def test_cell_without_row(tmp_path):
    path = limits(tmp_path, ("case_area", "case_cell", LIMIT))
    with pytest.raises(AreaError, match="no area row for case_other"):
        area.judge(area.area_rows(path), str(tmp_path / "{cell}.gds"), cells=["case_other"])
