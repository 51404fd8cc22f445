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
from dataclasses import dataclass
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

    def line(self):
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"m={self.m} w={spice_length(self.width)} l={spice_length(self.length)} ng=1")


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
        devices.append(Device(*nodes, width=nanometres(values["w"]),
                              length=nanometres(values["l"]), m=int(multiplier)))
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
            devices += [(kind, "Y", gate, data, width) for width in fingers(widths[parameter], kind)]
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
                devices += [(kind, "Y", data, middle, width),
                            (kind, middle, select, BODY[kind], width)]
    return devices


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


MUX_PORTS = "Y A0 A1 S S_N VDD VSS"
MUX_PININFO = "A0:I A1:I S:I S_N:I Y:O VDD:B VSS:B"

PLANS = {
    "wt_tgmux2_1": Plan("Bare transmission-gate 2:1 mux, Y = S ? A1 : A0",
                        MUX_PORTS, MUX_PININFO, {"tg_wn": 0.74, "tg_wp": 1.12}, tg_mux),
    "wt_tmux2i_1": Plan("Tri-state-inverter 2:1 mux, Y = !(S ? A1 : A0)",
                        MUX_PORTS, MUX_PININFO, {"tri_wn": 1.48, "tri_wp": 2.24}, tri_mux),
}


def widths_nm(cell, given):
    """The plan's widths in nm, the given ones in um over the defaults."""
    plan = PLANS.get(cell)
    if plan is None:
        raise SchematicError(f"no schematic plan for cell {cell}")
    unknown = sorted(set(given) - set(plan.defaults))
    if unknown:
        raise SchematicError(f"{cell} has no width {', '.join(unknown)}")

    sizes = {}
    for name, value in {**plan.defaults, **given}.items():
        try:
            um = float(value)
        except (TypeError, ValueError):
            raise SchematicError(f"{name}={value!r} is not a width in um") from None
        nm = round(um * 1000) if math.isfinite(um) else 0
        if nm <= 0:
            raise SchematicError(f"{name}={value!r} is not a positive width")
        sizes[name] = nm
    return sizes


def cdl(cell, widths=None):
    """The cell's CDL at the given widths, in um by parameter name."""
    sizes = widths_nm(cell, widths or {})
    plan = PLANS[cell]

    counts, lines = {"nmos": 0, "pmos": 0}, []
    for kind, drain, gate, source, width in plan.devices(sizes):
        name = f"M{kind[0].upper()}{counts[kind]}"
        counts[kind] += 1
        lines.append(Device(name, drain, gate, source, BODY[kind], MODELS[kind], width).line())

    rule = "*" * 72
    stated = ", ".join(f"{name} {nm / 1000:g} um" for name, nm in sizes.items())
    return "\n".join([
        "* Generated by whittle.schematic",
        rule, f"* {cell}", f"* {plan.title}", f"* {stated}", rule, "",
        f".SUBCKT {cell} {plan.ports}",
        f"*.PININFO {plan.pininfo}",
        *lines,
        ".ENDS",
    ]) + "\n"


def write(cell, path, widths=None):
    path = Path(path)
    text = cdl(cell, widths)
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
                        help="device width as NAME=UM, repeatable")
    parser.add_argument("--out", required=True, help="folder that takes CELL/CELL.cdl")
    args = parser.parse_args(argv)

    try:
        bad = [p for p in args.param if "=" not in p]
        if bad:
            raise SchematicError(f"--param {bad[0]!r} is not NAME=UM")
        widths = dict(p.split("=", 1) for p in args.param)
        path = write(args.cell, Path(args.out) / args.cell / f"{args.cell}.cdl", widths)
    except SchematicError as error:
        print(f"schematic: error: {error}", file=sys.stderr)
        return 1
    print(f"schematic: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
