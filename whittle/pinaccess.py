# ---------------------------------------------------------------------------
# pinaccess.py
# OpenROAD pin-access test of library cells
# ---------------------------------------------------------------------------

import argparse
import ctypes.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
SCRIPT = Path(__file__).resolve().parent / "pin_access.tcl"

# Signal Metal1 of sg13g2_and2_1 lies 0.105 um from its left side and
# 0.125 um from its right, the closest of any kit cell on both sides.
NEIGHBOUR = "sg13g2_and2_1"

# pin_access spends about half its time in glibc's malloc and free. OpenROAD
# gets jemalloc preloaded where it is installed, which took a third off the
# test's time and gave the same access points.
ALLOCATOR = ctypes.util.find_library("jemalloc")

# Rows alternate R0 and MX from the bottom, as initialize_floorplan draws them
ORIENTATIONS = [
    ("N",  "R0",   0, ""),
    ("FS", "MX",   1, "X"),
    ("FN", "MY",   0, "Y"),
    ("S",  "R180", 1, "XY"),
]


class PinAccessError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@dataclass
class Macro:
    name:     str
    width:    int                      # nm
    height:   int                      # nm
    symmetry: str
    pins:     list = field(default_factory=list)


def nm(text):
    return round(float(text) * 1000)


def read_macros(path):
    """Macros of a LEF file with their size, symmetry and signal pins."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"no LEF {path}")
    text = path.read_text(errors="replace")

    macros = {}
    for match in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        if size is None:
            raise PinAccessError(f"{path}: MACRO {name} has no SIZE")
        symmetry = re.search(r"^\s*SYMMETRY\s+([^;]*);", body, re.M)
        pins = []
        for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
            use = re.search(r"^\s*USE\s+(\S+)\s*;", pin.group(2), re.M)
            if use is None or use.group(1) not in ("POWER", "GROUND"):
                pins.append(pin.group(1))
        macros[name] = Macro(name, nm(size.group(1)), nm(size.group(2)),
                             "".join(symmetry.group(1).split()) if symmetry else "", pins)

    opened = len(re.findall(r"^\s*MACRO\s+\S+\s*$", text, re.M))
    if opened != len(macros):
        raise PinAccessError(f"{path}: {opened} MACRO statements but {len(macros)} complete macros")
    return macros


def read_site(path, name="CoreSite"):
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"no LEF {path}")
    match = re.search(rf"^\s*SITE\s+{name}\s*$.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;",
                      path.read_text(), re.M | re.S)
    if match is None:
        raise PinAccessError(f"{path} defines no SITE {name}")
    return nm(match.group(1)), nm(match.group(2))


def read_track_pitch(path, layer="Metal2"):
    """The x pitch of a layer's tracks in the platform's make_tracks.tcl."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"no track file {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["make_tracks", layer] and "-x_pitch" in words:
            return nm(words[words.index("-x_pitch") + 1])
    raise PinAccessError(f"{path} makes no {layer} tracks with -x_pitch")


def read_routing_layers(path):
    """MIN_ROUTING_LAYER and MAX_ROUTING_LAYER of the platform's config.mk."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"no platform configuration {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*export\s+(MIN|MAX)_ROUTING_LAYER\s*\??=\s*(\S+)", line)
        if match:
            found[match.group(1)] = match.group(2)
    if set(found) != {"MIN", "MAX"}:
        raise PinAccessError(f"{path} does not set MIN_ROUTING_LAYER and MAX_ROUTING_LAYER")
    return found["MIN"], found["MAX"]


@dataclass
class Setup:
    tech_lef:  Path
    kit_lef:   Path
    tracks:    Path
    config:    Path


def platform_setup(environ=None):
    environ = os.environ if environ is None else environ
    flow_home = environ.get("FLOW_HOME", "")
    pdk_root = environ.get("PDK_ROOT", "")
    if not flow_home:
        raise PinAccessError("FLOW_HOME is not set")
    if not pdk_root:
        raise PinAccessError("PDK_ROOT is not set")
    platform = Path(flow_home) / "platforms" / KIT
    if not platform.is_dir():
        raise PinAccessError(f"no platform {KIT} under FLOW_HOME {flow_home}")
    return Setup(tech_lef=platform / "lef" / "sg13g2_tech.lef",
                 kit_lef=Path(pdk_root) / KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef",
                 tracks=platform / "make_tracks.tcl",
                 config=platform / "config.mk")


# ---------------------------------------------------------------------------
# Placement plan
# ---------------------------------------------------------------------------

@dataclass
class Placement:
    instance:    str
    master:      str
    orientation: str                   # LEF name, N FS FN S
    odb:         str                   # R0 MX MY R180
    offset:      int                   # site index modulo the track period
    row:         int
    x:           int                   # nm, lower left of the placed box
    y:           int
    neighbour:   bool = False


def orientations(macro):
    """Orientations that the rows and the macro's SYMMETRY allow."""
    return [(lef, odb, parity) for lef, odb, parity, needs in ORIENTATIONS
            if all(axis in macro.symmetry for axis in needs)]


def plan(cells, macros, site, pitch, row_start=0):
    """Each cell at every site offset and orientation between two neighbours.

    The cells share one row for each orientation, so that a cell meets the
    same rows and tracks whichever cells are tested beside it."""
    site_width, row_height = site
    period = math.lcm(site_width, pitch) // site_width
    for name in (*cells, NEIGHBOUR):
        macro = macros[name]
        if macro.width % site_width or macro.height != row_height:
            raise PinAccessError(f"{name} is {macro.width / 1000} by {macro.height / 1000} um, "
                                 f"not whole {site_width / 1000} by {row_height / 1000} um sites")
    side = macros[NEIGHBOUR].width // site_width

    placements, row = [], row_start
    for lef, odb, parity, _ in ORIENTATIONS:
        members = [cell for cell in cells if (lef, odb, parity) in orientations(macros[cell])]
        if not members:
            continue
        while row % 2 != parity:
            row += 1
        beside = ("N", "R0") if parity == 0 else ("FS", "MX")
        y = row * row_height
        cursor = 0
        for cell in members:
            span = macros[cell].width // site_width
            for offset in range(period):
                index = cursor + side
                index += (offset - index) % period
                tag = f"{cell}_{lef}_{offset}"
                placements += [
                    Placement(f"{tag}_left", NEIGHBOUR, *beside, offset, row,
                              (index - side) * site_width, y, neighbour=True),
                    Placement(tag, cell, lef, odb, offset, row, index * site_width, y),
                    Placement(f"{tag}_right", NEIGHBOUR, *beside, offset, row,
                              (index + span) * site_width, y, neighbour=True),
                ]
                cursor = index + span + side + 1
        row += 1
    return placements, period


def netlist(placements, macros, top="pin_access_top"):
    """Verilog with every signal pin on a net of its own."""
    lines = [f"module {top} ();"]
    for place in placements:
        ports = ", ".join(f".{pin}(n_{place.instance}_{pin})" for pin in macros[place.master].pins)
        lines.append(f"  {place.master} {place.instance} ({ports});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Result
# ---------------------------------------------------------------------------

@dataclass
class Miss:
    cell:        str
    pin:         str
    offset:      int
    orientation: str
    row:         int
    instance:    str
    reason:      str

    def __str__(self):
        return (f"{self.cell} {self.pin}: {self.reason} at site offset {self.offset}, "
                f"orientation {self.orientation}, row {self.row} ({self.instance})")


@dataclass
class Report:
    cells:      list
    placed:     dict                   # placements of each cell under test
    instances:  int                    # with their neighbours
    pins:       int
    rounds:     int
    misses:     list

    @property
    def passed(self):
        return not self.misses

    def misses_of(self, cell):
        return [miss for miss in self.misses if miss.cell == cell]


RESULT = re.compile(r"^(access|missing|nopattern)\s+(\S+)\s+(\S+)(?:\s+(\d+))?$")
DONE = re.compile(r"^done\s+(\d+)$")


def parse_result(text, placements, macros):
    """Judge the lines that pin_access.tcl wrote; anything unread fails."""
    by_name = {p.instance: p for p in placements}
    judged, misses, rounds = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if rounds is not None:
            raise PinAccessError(f"result line {number} follows 'done': {line!r}")
        done = DONE.match(line)
        if done:
            rounds = int(done.group(1))
            continue
        match = RESULT.match(line)
        if match is None:
            raise PinAccessError(f"result line {number} is not understood: {line!r}")
        kind, instance, pin, count = match.groups()
        place = by_name.get(instance)
        if place is None or pin not in macros[place.master].pins:
            raise PinAccessError(f"result line {number} names no planned pin: {line!r}")
        if (instance, pin) in judged:
            raise PinAccessError(f"result line {number} judges {instance}/{pin} twice")
        if kind == "access" and (count is None or int(count) < 1):
            kind = "nopattern"
        judged[(instance, pin)] = kind
        if kind != "access":
            reason = {"missing": "no access point",
                      "nopattern": "no access point in the chosen pattern"}[kind]
            misses.append(Miss(place.master, pin, place.offset, place.orientation,
                               place.row, instance, reason))

    if rounds is None:
        raise PinAccessError("the result has no 'done' line; the OpenROAD run did not finish")
    unjudged = [f"{p.instance}/{pin}" for p in placements for pin in macros[p.master].pins
                if (p.instance, pin) not in judged]
    if unjudged:
        raise PinAccessError(f"{len(unjudged)} pins were not judged, first {unjudged[0]}")
    return misses, rounds


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def check(cells, lefs, folder, setup=None, threads=None):
    """Run OpenROAD's pin_access on every placement of the cells, in one process.

    threads defaults to every core that this process may use."""
    setup = setup or platform_setup()
    if shutil.which("openroad") is None:
        raise PinAccessError("openroad is not on PATH")
    if not cells:
        raise PinAccessError("no cells to test")

    macros = read_macros(setup.kit_lef)
    if NEIGHBOUR not in macros:
        raise PinAccessError(f"{setup.kit_lef} has no {NEIGHBOUR}")
    for lef in lefs:
        macros.update(read_macros(lef))
    for cell in cells:
        if cell not in macros:
            raise PinAccessError(f"no LEF given defines MACRO {cell}")
        if not macros[cell].pins:
            raise PinAccessError(f"MACRO {cell} has no signal pins")

    site = read_site(setup.kit_lef)
    pitch = read_track_pitch(setup.tracks)
    bottom, top = read_routing_layers(setup.config)
    placements, period = plan(cells, macros, site, pitch)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "pin_access.v"
    verilog.write_text(netlist(placements, macros))
    places = folder / "placements.txt"
    places.write_text("".join(f"{p.instance} {p.x} {p.y} {p.odb}\n" for p in placements))
    result = folder / "result.txt"
    if result.exists():
        result.unlink()

    rows = max(p.row for p in placements) + 1
    width = max(p.x + macros[p.master].width for p in placements) + site[0]
    environ = dict(os.environ,
                   WHITTLE_TECH_LEF=str(setup.tech_lef),
                   WHITTLE_LEFS=" ".join(str(Path(p).resolve()) for p in [setup.kit_lef, *lefs]),
                   WHITTLE_MASTERS=" ".join(sorted({p.master for p in placements})),
                   WHITTLE_VERILOG=str(verilog.resolve()),
                   WHITTLE_PLACEMENTS=str(places.resolve()),
                   WHITTLE_TRACKS=str(setup.tracks),
                   WHITTLE_DIE=f"{width / 1000:.3f} {rows * site[1] / 1000:.3f}",
                   WHITTLE_LAYERS=f"{bottom}-{top}",
                   WHITTLE_THREADS=str(threads or len(os.sched_getaffinity(0))),
                   WHITTLE_RESULT=str(result.resolve()))
    if ALLOCATOR:
        environ["LD_PRELOAD"] = " ".join(filter(None, [ALLOCATOR, environ.get("LD_PRELOAD")]))
    log = folder / "openroad.log"
    with log.open("w") as stream:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                                env=environ, cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        errors = [line for line in log.read_text(errors="replace").splitlines()
                  if "error" in line.lower()] or ["no error line, see the log"]
        raise PinAccessError(f"openroad exited {status}: {errors[-1]} ({log})")
    if not result.is_file():
        raise PinAccessError(f"openroad wrote no result ({log})")

    misses, rounds = parse_result(result.read_text(), placements, macros)
    placed = {cell: sum(1 for p in placements if p.master == cell and not p.neighbour)
              for cell in cells}
    pins = sum(len(macros[p.master].pins) for p in placements)
    return Report(cells=list(cells), placed=placed, instances=len(placements),
                  pins=pins, rounds=rounds, misses=misses)


def library(config=ROOT / "signoff" / "whittle.toml"):
    """Library cells and their committed LEF, from the sign-off configuration."""
    cells = tomllib.loads(Path(config).read_text())["library"]["cells"]
    return [(cell, ROOT / "cells" / cell / f"{cell}.lef") for cell in cells]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whittle.pinaccess")
    parser.add_argument("cells", nargs="*", help="default: every library cell")
    parser.add_argument("--lef", action="append", default=[],
                        help="LEF of the cells, repeatable; default: each cell's committed LEF")
    parser.add_argument("--out", default="build/pinaccess")
    args = parser.parse_args(argv)

    entries = library()
    if args.cells:
        known = dict(entries)
        entries = [(cell, known.get(cell)) for cell in args.cells]
    cells = [cell for cell, _ in entries]
    lefs = [Path(p) for p in args.lef] or [lef for _, lef in entries if lef]

    try:
        report = check(cells, lefs, Path(args.out))
    except PinAccessError as error:
        print(f"pinaccess: error: {error}", file=sys.stderr)
        return 1

    for cell in cells:
        misses = report.misses_of(cell)
        print(f"{cell:16} {'FAIL' if misses else 'pass':4}  {report.placed[cell]} placements")
        for miss in misses:
            print(f"  {miss}")
    print(f"{report.instances} instances with neighbours, {report.pins} pins, "
          f"{report.rounds} pin_access runs")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
