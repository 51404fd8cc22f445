# ---------------------------------------------------------------------------
# area.py
# Cell boundary areas against the locked specification
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "whittle.limits.toml"
LAYOUT = "build/gds/{cell}.gds"
BOUNDARY = (189, 4)                    # prBoundary
FIGURE = ".area_um2"


class AreaError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Boundary
# ---------------------------------------------------------------------------

def boundary_area(gds, cell):
    """Area in um2 of the one prBoundary rectangle drawn in the cell itself."""
    path = Path(gds)
    if not path.is_file():
        raise AreaError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path} does not read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise AreaError(f"{path} has no cell {cell}")

    index = layout.find_layer(*BOUNDARY)
    shapes = [] if index is None else list(top.shapes(index).each())
    if len(shapes) != 1:
        raise AreaError(f"{cell} has {len(shapes)} prBoundary shapes, not one")
    polygon = shapes[0].polygon
    if polygon is None or not polygon.is_box():
        raise AreaError(f"{cell} has a prBoundary that is not a rectangle")

    box = polygon.bbox()
    return round(box.width() * box.height() * layout.dbu ** 2, 6)


# ---------------------------------------------------------------------------
# Specification rows
# ---------------------------------------------------------------------------

@dataclass
class Row:
    name:  str
    cell:  str
    limit: float                       # um2


def area_rows(limits=LIMITS):
    """The [[spec]] rows whose figure is a cell's area."""
    path = Path(limits)
    if not path.is_file():
        raise AreaError(f"no limits file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise AreaError(f"{path} does not read: {error}") from None

    spec = table.get("spec", [])
    if not isinstance(spec, list) or not all(isinstance(entry, dict) for entry in spec):
        raise AreaError(f"{path}: spec is not a list of [[spec]] rows")

    rows = []
    for entry in spec:
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str):
            raise AreaError(f"{path}: a [[spec]] row lacks a name or a figure")
        if not figure.endswith(FIGURE):
            continue
        limit = entry.get("max")
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or limit <= 0:
            raise AreaError(f"{path}: row {name} has no positive max")
        if "min" in entry:
            raise AreaError(f"{path}: row {name} has a min, which this check does not judge")
        rows.append(Row(name, figure[:-len(FIGURE)], float(limit)))

    if not rows:
        raise AreaError(f"{path} has no [[spec]] row on an area figure")
    return rows


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

@dataclass
class Result:
    row:   Row
    area:  float = None                # um2
    error: str = None

    @property
    def passed(self):
        return self.error is None and self.area <= self.row.limit

    @property
    def share(self):
        return self.area / self.row.limit

    def __str__(self):
        name, cell, limit = self.row.name, self.row.cell, self.row.limit
        if self.error:
            return f"{name:16} {cell:14} {'':>10} {limit:10.4f} um2  error: {self.error}"
        verdict = "pass" if self.passed else "FAIL"
        return f"{name:16} {cell:14} {self.area:10.4f} {limit:10.4f} um2  {verdict}"


def judge(rows, layout=LAYOUT, cells=None):
    """Each row's cell boundary against its max, for the cells named or all."""
    if cells:
        unknown = sorted(set(cells) - {row.cell for row in rows})
        if unknown:
            raise AreaError(f"no area row for {', '.join(unknown)}")
        rows = [row for row in rows if row.cell in cells]

    results = []
    for row in rows:
        try:
            area = boundary_area(ROOT / layout.format(cell=row.cell), row.cell)
            results.append(Result(row, area))
        except AreaError as error:
            results.append(Result(row, error=str(error)))
    return results


def worst(results):
    """The judged row nearest its limit, or furthest past it."""
    judged = [result for result in results if result.error is None]
    return max(judged, key=lambda result: result.share) if judged else None


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whittle.area")
    parser.add_argument("cells", nargs="*", help="default: the cell of every area row")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--layout", default=LAYOUT, help="GDS path with {cell}")
    args = parser.parse_args(argv)

    try:
        results = judge(area_rows(args.limits), args.layout, args.cells)
    except AreaError as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 2

    print(f"{'row':16} {'cell':14} {'area':>10} {'max':>10}")
    for result in results:
        print(result)
    nearest = worst(results)
    if nearest:
        print(f"worst {nearest.row.name}, {100 * nearest.share:.1f}% of its limit")

    if any(result.error for result in results):
        return 2
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
