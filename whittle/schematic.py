# ---------------------------------------------------------------------------
# schematic.py
# CDL of stage cells at candidate widths
# ---------------------------------------------------------------------------

import argparse
import math
import re
import string
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

LENGTH = 130                           # nm
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BODY = {"nmos": "VSS", "pmos": "VDD"}

# Standard width, the devices of sg13g2_inv_1
STANDARD = {"nmos": 740, "pmos": 1120}


class SchematicError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str
    width:  float                      # nm
    length: float = LENGTH             # nm
    m:      int = 1
    ng:     int = 1

    def line(self):
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"m={self.m} w={spice_length(self.width)} l={spice_length(self.length)} ng={self.ng}")


def spice_length(nm):
    """A length in the kit's CDL form, 740.00n or 1.12u."""
    if nm >= 1000 and math.isclose(nm, round(nm, -1)):
        return f"{nm / 1000:.2f}u"
    return f"{nm:.2f}n"


SCALE = {"": 1e9, "m": 1e6, "u": 1e3, "n": 1.0, "p": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)


def nanometres(text):
    match = NUMBER.match(text)
    if match is None or match.group(2).lower() not in SCALE:
        raise SchematicError(f"{text!r} is not a length")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_devices(text):
    """MOS devices of a CDL or an extracted netlist, one per line."""
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0].upper() not in "MX":
            continue
        nodes = [word for word in words if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if len(nodes) != 6 or nodes[5] not in MODELS.values():
            raise SchematicError(f"line {number} is not a MOS device: {line.strip()!r}")
        if "w" not in values or "l" not in values:
            raise SchematicError(f"line {number} has no w or l: {line.strip()!r}")
        multiplier = values.get("m", "1")
        if not multiplier.isdigit() or int(multiplier) < 1:
            raise SchematicError(f"line {number} has m={multiplier}")
        count = values.get("ng", "1")
        if not count.isdigit() or int(count) < 1:
            raise SchematicError(f"line {number} has ng={count}")
        devices.append(Device(*nodes, width=nanometres(values["w"]),
                              length=nanometres(values["l"]), m=int(multiplier), ng=int(count)))
    return devices


def gate_widths(text):
    """Total width in nm on each gate net, by model."""
    totals = Counter()
    for device in read_devices(text):
        totals[device.model, device.gate] += device.width * device.m
    return totals


# ---------------------------------------------------------------------------
# Folding
# ---------------------------------------------------------------------------

def fingers(width, kind, even=False):
    """Equal parallel fingers of at most the standard width each."""
    count = -(-width // STANDARD[kind])
    if even:
        count += count % 2
    return [width / count] * count


# A TG device wider than the standard width is drawn as parallel fingers.
# They are written one line each, and signoff lvs merges them before it
# compares sizes.
def tg_mux(widths):
    devices = []
    for data, nmos_gate, pmos_gate in (("A0", "S_N", "S"), ("A1", "S", "S_N")):
        for kind, gate, parameter in (("nmos", nmos_gate, "tg_wn"), ("pmos", pmos_gate, "tg_wp")):
            devices += [(kind, "Y", gate, data, width, 1) for width in fingers(widths[parameter], kind)]
    return devices


# Each stacked TRI device is drawn as an even number of parallel stacks,
# whose middle nodes are not joined
def tri_mux(widths):
    devices = []
    for kind, parameter, prefix, selects in (("nmos", "tri_wn", "n", ("S_N", "S")),
                                             ("pmos", "tri_wp", "p", ("S", "S_N"))):
        stacks = fingers(widths[parameter], kind, even=True)
        if len(stacks) > len(string.ascii_lowercase):
            raise SchematicError(f"{parameter} needs {len(stacks)} stacks, more than there are names")
        for index, (data, select) in enumerate(zip(("A0", "A1"), selects)):
            for letter, width in zip(string.ascii_lowercase, stacks):
                middle = f"{prefix}{index}{letter}"
                devices += [(kind, "Y", data, middle, width, 1),
                            (kind, middle, select, BODY[kind], width, 1)]
    return devices


# Each inverter is one device line of ng fingers, as the committed CDL
# writes it, so that w is the fingers' total
def select_buffer(sizes):
    count = sizes["fingers"]
    return [(kind, output, gate, BODY[kind], sizes[parameter] * count, count)
            for output, gate in (("S_N", "A"), ("S", "S_N"))
            for kind, parameter in (("nmos", "inv_wn"), ("pmos", "inv_wp"))]


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

@dataclass
class Plan:
    title:    str
    ports:    str
    pininfo:  str
    defaults: dict                     # um
    devices:  object
    counts:   dict = field(default_factory=dict)   # default, least, most


MUX_PORTS = "Y A0 A1 S S_N VDD VSS"
MUX_PININFO = "A0:I A1:I S:I S_N:I Y:O VDD:B VSS:B"

PLANS = {
    "wt_tgmux2_1": Plan("Bare transmission-gate 2:1 mux, Y = S ? A1 : A0",
                        MUX_PORTS, MUX_PININFO, {"tg_wn": 0.74, "tg_wp": 1.12}, tg_mux),
    "wt_tmux2i_1": Plan("Tri-state-inverter 2:1 mux, Y = !(S ? A1 : A0)",
                        MUX_PORTS, MUX_PININFO, {"tri_wn": 1.48, "tri_wp": 2.24}, tri_mux),
    "wt_selbuf_4": Plan("Select buffer, S_N = !A from the first inverter, S = A from the second",
                        "S S_N A VDD VSS", "A:I S:O S_N:O VDD:B VSS:B",
                        {"inv_wn": 0.74, "inv_wp": 1.12}, select_buffer,
                        {"fingers": (4, 1, 128)}),
}

CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
WHOLE = re.compile(r"[0-9]+")


def sizes_of(cell, given):
    """The plan's widths in nm and counts, the given ones over the defaults.

    Widths are given in um, counts as whole numbers.
    """
    plan = PLANS.get(cell)
    if plan is None:
        raise SchematicError(f"no schematic plan for cell {cell}")
    unknown = sorted(set(given) - set(plan.defaults) - set(plan.counts))
    if unknown:
        kinds = "width or count" if plan.counts else "width"
        raise SchematicError(f"{cell} has no {kinds} {', '.join(unknown)}")

    sizes = {}
    for name, default in plan.defaults.items():
        value = given.get(name, default)
        try:
            um = float(value)
        except (TypeError, ValueError):
            raise SchematicError(f"{name}={value!r} is not a width in um") from None
        nm = round(um * 1000) if math.isfinite(um) else 0
        if nm <= 0:
            raise SchematicError(f"{name}={value!r} is not a positive width")
        sizes[name] = nm

    for name, (default, least, most) in plan.counts.items():
        value = given.get(name, default)
        whole = (isinstance(value, int) and not isinstance(value, bool)
                 or isinstance(value, str) and WHOLE.fullmatch(value) is not None)
        if not whole or not least <= int(value) <= most:
            raise SchematicError(f"{name}={value!r} is not a count from {least} to {most}")
        sizes[name] = int(value)
    return sizes


def cdl(cell, widths=None, name=None):
    """The cell's CDL at the given widths and counts, by parameter name.

    With a name, the subcircuit takes that name in place of the cell's.
    """
    sizes = sizes_of(cell, widths or {})
    plan = PLANS[cell]
    subckt = cell if name is None else name
    if CELL_NAME.fullmatch(subckt) is None:
        raise SchematicError(f"{subckt!r} is not a cell name")

    counts, lines = {"nmos": 0, "pmos": 0}, []
    for kind, drain, gate, source, width, ng in plan.devices(sizes):
        device = f"M{kind[0].upper()}{counts[kind]}"
        counts[kind] += 1
        lines.append(Device(device, drain, gate, source, BODY[kind], MODELS[kind], width, ng=ng).line())

    rule = "*" * 72
    stated = ", ".join(f"{key} {value}" if key in plan.counts else f"{key} {value / 1000:g} um"
                       for key, value in sizes.items())
    origin = [] if subckt == cell else [f"* Drawn from the plan of {cell}"]
    return "\n".join([
        "* Generated by whittle.schematic",
        rule, f"* {subckt}", f"* {plan.title}", *origin, f"* {stated}", rule, "",
        f".SUBCKT {subckt} {plan.ports}",
        f"*.PININFO {plan.pininfo}",
        *lines,
        ".ENDS",
    ]) + "\n"


def write(cell, path, widths=None, name=None):
    path = Path(path)
    text = cdl(cell, widths, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whittle.schematic")
    parser.add_argument("cell")
    parser.add_argument("--param", action="append", default=[],
                        help="device width as NAME=UM or count as NAME=N, repeatable")
    parser.add_argument("--name", default=None, help="subcircuit name, default the cell's")
    parser.add_argument("--out", required=True, help="folder that takes NAME/NAME.cdl")
    args = parser.parse_args(argv)

    try:
        bad = [p for p in args.param if "=" not in p]
        if bad:
            raise SchematicError(f"--param {bad[0]!r} is not NAME=UM or NAME=N")
        widths = dict(p.split("=", 1) for p in args.param)
        name = args.name or args.cell
        path = write(args.cell, Path(args.out) / name / f"{name}.cdl", widths, args.name)
    except SchematicError as error:
        print(f"schematic: error: {error}", file=sys.stderr)
        return 1
    print(f"schematic: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
