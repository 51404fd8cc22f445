# ---------------------------------------------------------------------------
# block.py
# Row cells of the library instantiated in block/mux64
# ---------------------------------------------------------------------------

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "whittle.toml"
VERILOG = ROOT / "block" / "mux64" / "mux64.v"
ROUTED = ROOT / "build" / "block" / "mux64.v"
LIBERTY = ROOT / "lib" / "whittle_tt_1p20V_25C.lib"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TOP = "mux64"
PREFIX = "wt_"


class BlockError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Row cells
# ---------------------------------------------------------------------------

def row_cells(config=CONFIG):
    """Cells of the sign-off configuration that sit in rows."""
    path = Path(config)
    if not path.is_file():
        raise BlockError(f"no configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
        library = data["library"]
        cells = list(library["cells"])
        default = library.get("row", True)
        entries = {entry["name"]: entry for entry in data.get("cell", [])}
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BlockError(f"{path} has no readable library: {error}") from None
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise BlockError(f"{path} lists no cells")
    return [cell for cell in cells if entries.get(cell, {}).get("row", default)]


# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

def yosys_json(verilog, liberties, top, command):
    """Modules of a Yosys JSON report on the Verilog, masters from Liberty."""
    verilog = Path(verilog)
    for path in (verilog, *map(Path, liberties)):
        if not path.is_file():
            raise BlockError(f"no file {path}")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise BlockError("yosys is not on PATH")

    # Liberty cells are black boxes, so an unknown master stops hierarchy -check
    with tempfile.TemporaryDirectory() as folder:
        report = Path(folder) / "report.json"
        reads = "".join(f"read_liberty -lib {path}; " for path in liberties)
        script = (f"{reads}read_verilog {verilog}; hierarchy -check -top {top}; "
                  + command.format(report=report))
        run = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True)
        if run.returncode != 0:
            message = (run.stderr or run.stdout).strip().splitlines()
            raise BlockError(f"yosys does not read {verilog}: {message[-1] if message else 'no message'}")
        try:
            modules = json.loads(report.read_text())["modules"]
        except (OSError, ValueError, KeyError) as error:
            raise BlockError(f"yosys wrote no readable report on {verilog}: {error}") from None

    for name in (top, f"\\{top}"):
        if name in modules:
            return modules[name]
    raise BlockError(f"yosys found no module {top} in {verilog}")


def instances(verilog=VERILOG, liberty=LIBERTY, top=TOP):
    """Instance count of each master in the top module."""
    module = yosys_json(verilog, [liberty], top, "tee -q -o {report} stat -json")
    if "num_cells_by_type" not in module:
        raise BlockError(f"yosys statistics of {verilog} hold no cell count")
    return {master: int(count) for master, count in module["num_cells_by_type"].items()}


# ---------------------------------------------------------------------------
# Library instances after routing
# ---------------------------------------------------------------------------

def netlist(verilog, liberties, top=TOP, every=False):
    """Library instances with the net names on each pin, and each net's pin count.

    With every, instances of all masters are kept, not only the library's."""
    module = yosys_json(verilog, liberties, top, "proc; write_json {report}")
    try:
        names = {}
        for name, entry in module["netnames"].items():
            bits, offset, upto = entry["bits"], entry.get("offset", 0), entry.get("upto", 0)
            scalar = len(bits) == 1 and "offset" not in entry and not upto
            for index, bit in enumerate(bits):
                place = offset + (len(bits) - 1 - index if upto else index)
                label = name if scalar else f"{name}[{place}]"
                names.setdefault(bit, set()).add(label.lstrip("\\"))

        pins = {}
        held = {}
        for name, cell in module["cells"].items():
            for bits in cell["connections"].values():
                for bit in bits:
                    pins[bit] = pins.get(bit, 0) + 1
            if every or cell["type"].startswith(PREFIX):
                held[name.lstrip("\\")] = (cell["type"], {
                    pin: bits for pin, bits in cell["connections"].items()})
    except (KeyError, TypeError, AttributeError) as error:
        raise BlockError(f"yosys netlist of {verilog} does not read: {error}") from None

    library = {}
    for name, (master, connections) in held.items():
        wired = {}
        for pin, bits in connections.items():
            if len(bits) != 1 or bits[0] not in names:
                raise BlockError(f"{verilog}: {name} pin {pin} is on no named net")
            wired[pin] = (frozenset(names[bits[0]]), pins[bits[0]])
        library[name] = (master, wired)
    return library


def compare(planned, routed):
    """Differences of the routed library instances from the source."""
    differences = []
    for name in sorted(set(planned) | set(routed)):
        if name not in routed:
            differences.append(f"{name} is missing after routing")
            continue
        if name not in planned:
            differences.append(f"{name} ({routed[name][0]}) is not in the source")
            continue
        (master, wired), (routed_master, routed_wired) = planned[name], routed[name]
        if master != routed_master:
            differences.append(f"{name} is {routed_master}, not {master}")
            continue
        for pin in sorted(set(wired) | set(routed_wired)):
            if pin not in wired or pin not in routed_wired:
                differences.append(f"{name} pin {pin} is connected on one side only")
                continue
            (nets, count), (routed_nets, routed_count) = wired[pin], routed_wired[pin]
            if not nets & routed_nets:
                differences.append(f"{name} pin {pin} is on {'/'.join(sorted(routed_nets))}, "
                                   f"not {'/'.join(sorted(nets))}")
            elif count != routed_count:
                differences.append(f"{name} pin {pin}: net {'/'.join(sorted(nets & routed_nets))} "
                                   f"has {routed_count} pins, not {count}")
    return differences


def missing(cells, found):
    """Row cells without an instance, in the configuration's order."""
    return [cell for cell in cells if found.get(cell, 0) < 1]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whittle.block",
                                     description="Check that block/mux64 instantiates every row cell.")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--verilog", default=str(VERILOG))
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--routed", help="routed netlist whose library instances must equal the source's")
    args = parser.parse_args(argv)

    try:
        cells = row_cells(args.config)
        found = instances(args.verilog, args.liberty, args.top)
        if args.routed:
            pdk_root = os.environ.get("PDK_ROOT", "")
            if not pdk_root:
                raise BlockError("PDK_ROOT is not set")
            liberties = [args.liberty, Path(pdk_root) / KIT_LIBERTY]
            planned = netlist(args.verilog, liberties, args.top)
            routed = netlist(args.routed, liberties, args.top)
    except BlockError as error:
        print(f"block: error: {error}", file=sys.stderr)
        return 2

    for cell in cells:
        print(f"{cell:<16} {found.get(cell, 0):>4} instances")
    absent = missing(cells, found)
    if absent:
        print(f"block: {args.top} has no instance of {', '.join(absent)}", file=sys.stderr)
        return 1
    print(f"block: {args.top} instantiates all {len(cells)} row cells")

    if args.routed:
        differences = compare(planned, routed)
        for difference in differences:
            print(f"block: {difference}", file=sys.stderr)
        if differences:
            return 1
        pins = sum(len(wired) for _, wired in planned.values())
        print(f"block: {len(planned)} library instances and their {pins} pins are as in the source")
    return 0


if __name__ == "__main__":
    sys.exit(main())
