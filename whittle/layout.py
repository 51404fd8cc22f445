# ---------------------------------------------------------------------------
# layout.py
# Cell GDS from the Ruby generators, LEF from Magic
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


class LayoutError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

def kit_paths(kit=KIT, environ=None):
    environ = os.environ if environ is None else environ
    pdk_root = environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    tech = Path(pdk_root) / kit / "libs.tech"
    if not tech.is_dir():
        raise LayoutError(f"kit {kit} is not under PDK_ROOT {pdk_root}")
    return {
        "pdk_root": pdk_root,
        "klayout":  tech / "klayout",
        "magicrc":  tech / "magic" / f"{kit}.magicrc",
    }


# ---------------------------------------------------------------------------
# Schematic pins
# ---------------------------------------------------------------------------

PININFO = re.compile(r"^\*\.PININFO\s+(.*)$")
SUBCKT = re.compile(r"^\.SUBCKT\s+(\S+)\s+(.*)$", re.IGNORECASE)
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


def pininfo(cdl_path, cell):
    """Pin directions of a cell from its CDL, in .SUBCKT order."""
    path = Path(cdl_path)
    if not path.is_file():
        raise LayoutError(f"no schematic {path}")

    ports, directions, inside = None, {}, False
    for line in path.read_text().splitlines():
        line = line.strip()
        match = SUBCKT.match(line)
        if match:
            inside = match.group(1) == cell
            if inside:
                ports = match.group(2).split()
            continue
        if line.upper().startswith(".ENDS"):
            inside = False
            continue
        match = PININFO.match(line)
        if match and inside and not directions:
            for entry in match.group(1).split():
                name, _, code = entry.partition(":")
                if code not in DIRECTIONS:
                    raise LayoutError(f"{path}: pin {entry!r} has no I, O or B direction")
                directions[name] = DIRECTIONS[code]

    if ports is None:
        raise LayoutError(f"{path} has no .SUBCKT {cell}")
    if set(directions) != set(ports):
        raise LayoutError(
            f"{path}: *.PININFO names {sorted(directions)} but .SUBCKT {cell} has {sorted(ports)}")
    return [(name, directions[name]) for name in ports]


# ---------------------------------------------------------------------------
# Build steps
# ---------------------------------------------------------------------------

def _run(command, environ, what):
    result = subprocess.run(command, env=environ, cwd=ROOT, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = [line for line in result.stdout.splitlines()
                 if "error" in line.lower()] or result.stdout.splitlines()[-5:]
        raise LayoutError(f"{what} failed: " + " / ".join(lines))
    return result.stdout


def build_gds(cell, out="build/gds", source="cells", params=None, kit=KIT, name=None):
    """Draw the cell's generator into out/NAME.gds, NAME being the cell's by default."""
    paths = kit_paths(kit)
    out, source = Path(out).resolve(), Path(source).resolve()
    target = name or cell
    environ = dict(os.environ, KLAYOUT_PATH=str(paths["klayout"]))
    command = ["klayout", "-zz", "-rd", f"cell={cell}", "-rd", f"out={out}",
               "-rd", f"source={source}", "-rd", f"kit={kit}"]
    if name:
        command += ["-rd", f"name={name}"]
    if params:
        command += ["-rd", "params=" + ",".join(f"{k}={v}" for k, v in params.items())]
    command += ["-r", str(ROOT / "layout" / "build.rb")]
    _run(command, environ, f"layout of {target}")

    gds = out / f"{target}.gds"
    if not gds.is_file():
        raise LayoutError(f"layout of {target} wrote no {gds}")
    return gds


def build_lef(cell, gds, lef, cdl, kit=KIT):
    paths = kit_paths(kit)
    pins = pininfo(cdl, cell)
    gds, lef = Path(gds).resolve(), Path(lef).resolve()
    if not gds.is_file():
        raise LayoutError(f"no layout {gds}")
    lef.parent.mkdir(parents=True, exist_ok=True)
    if lef.exists():
        lef.unlink()

    environ = dict(os.environ,
                   WHITTLE_CELL=cell,
                   WHITTLE_GDS=str(gds),
                   WHITTLE_LEF=str(lef),
                   WHITTLE_INPUTS=" ".join(n for n, d in pins if d == "input"),
                   WHITTLE_OUTPUTS=" ".join(n for n, d in pins if d == "output"))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(paths["magicrc"]),
               str(ROOT / "layout" / "lef.tcl")]
    _run(command, environ, f"LEF of {cell}")

    if not lef.is_file() or f"MACRO {cell}" not in lef.read_text():
        raise LayoutError(f"LEF of {cell} was not written to {lef}")
    return lef


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whittle.layout")
    parser.add_argument("view", choices=["gds", "lef"])
    parser.add_argument("cell")
    parser.add_argument("--out", default=None)
    parser.add_argument("--source", default="cells")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--param", action="append", default=[],
                        help="generator width as NAME=UM or count as NAME=N, repeatable")
    parser.add_argument("--name", default=None,
                        help="GDS cell and file name, default the cell's; gds only")
    args = parser.parse_args(argv)

    try:
        if args.view == "gds":
            bad = [p for p in args.param if "=" not in p]
            if bad:
                raise LayoutError(f"--param {bad[0]!r} is not NAME=UM or NAME=N")
            params = dict(p.split("=", 1) for p in args.param)
            path = build_gds(args.cell, args.out or "build/gds", args.source, params, args.kit,
                             args.name)
        elif args.name:
            raise LayoutError("--name is for the gds view; the LEF of a study cell comes from build_lef")
        else:
            out = args.out or "build/lef"
            path = build_lef(args.cell, Path("build/gds") / f"{args.cell}.gds",
                             Path(out) / f"{args.cell}.lef",
                             Path(args.source) / args.cell / f"{args.cell}.cdl", args.kit)
    except LayoutError as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    print(f"layout: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
