# ---------------------------------------------------------------------------
# plan.py
# Stage instances, nets and cells of a candidate tree
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "whittle.toml"

# Standard width, the devices of sg13g2_inv_1, nm
STANDARD = {"nmos": 740, "pmos": 1120}

# Library widths of the stage cells, nm
TG_WIDTHS  = {"tg_wn": 740, "tg_wp": 1120}
TRI_WIDTHS = {"tri_wn": 1480, "tri_wp": 2240}

# ---------------------------------------------------------------------------
# Ranges
# ---------------------------------------------------------------------------

# The TG generator folds a device into two fingers at most, and the
# tri-state pair generator draws two fingers of at least 700 and 900 nm, so
# the TRI stage stays at the library's widths (whittle-tree:layout:folded-tri).
# The TG range stops at half the standard width below, the narrowest the
# study plans, and signoff's drc judges every cell that it draws.
N_RANGE         = (1, 8)
TG_WIDTH_RANGE  = (0.5, 2.0)
FINGER_RANGE    = (1, 128)
PREFIX          = "wts_"


class PlanError(ValueError):
    """A candidate that cannot be built, naming the field at fault."""

    def __init__(self, field_name, message):
        super().__init__(f"{field_name}: {message}")
        self.field = field_name


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class StageCell:
    name:      str                     # candidate cell, says its widths
    generator: str                     # library cell whose generator draws it
    params:    dict                    # generator parameters, nm or count
    kind:      str                     # tg, tri or selbuf


@dataclass(frozen=True)
class Instance:
    name:  str
    cell:  str                         # candidate cell name
    pins:  dict                        # pin to net
    level: int


@dataclass
class Plan:
    n:         int
    k:         int                     # None for the pure TG tree
    tg_width:  float                   # times the standard width
    driver:    int
    levels:    list                    # "tg" or "tri", level 1 at the data side
    groups:    list                    # level numbers of each group, data side first
    fingers:   list                    # select buffer fingers by level
    cells:     dict = field(default_factory=dict)
    instances: list = field(default_factory=list)

    @property
    def name(self):
        shape = "puretg" if self.k is None else f"k{self.k}"
        return f"n{self.n}_{shape}_tg{number_word(self.tg_width)}_d{self.driver}"

    @property
    def inputs(self):
        return [f"d{index}" for index in range(2 ** self.n)] + \
               [f"sin{level}" for level in range(1, self.n + 1)]

    @property
    def outputs(self):
        return ["y"]

    @property
    def inverting(self):
        return self.levels.count("tri") % 2 == 1

    def nets(self):
        """Every signal net of the tree, ports included."""
        found = set()
        for instance in self.instances:
            found.update(instance.pins.values())
        return sorted(found)

    def stage_instances(self):
        return [i for i in self.instances if self.cells[i.cell].kind != "selbuf"]


def number_word(value):
    """A factor in a name, 1 or 1p5."""
    text = f"{value:g}"
    return text.replace(".", "p")


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def library_cells(config=CONFIG):
    try:
        return set(tomllib.loads(Path(config).read_text())["library"]["cells"])
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlanError("library", f"no cell list in {config}: {error}") from None


def integer(field_name, value):
    if isinstance(value, bool):
        raise PlanError(field_name, f"{value!r} is not a whole number")
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, str) and value.strip().lstrip("+-").isdigit():
        value = int(value)
    if not isinstance(value, int):
        raise PlanError(field_name, f"{value!r} is not a whole number")
    return value


def factor(field_name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise PlanError(field_name, f"{value!r} is not a number") from None
    if not math.isfinite(value):
        raise PlanError(field_name, f"{value!r} is not a number")
    return value


def drawn_width(width, standard):
    """A width in nm that splits into equal fingers on the 10 nm grid."""
    snapped = round(width / 10) * 10
    folds = -(-snapped // standard)
    return snapped + (snapped % (10 * folds) and 10 * folds - snapped % (10 * folds))


# ---------------------------------------------------------------------------
# Levels and groups
# ---------------------------------------------------------------------------

def group_levels(n, k):
    """Groups of k levels from the output, the short one at the data side."""
    groups, top = [], n
    while top > 0:
        bottom = max(top - k + 1, 1)
        groups.append(list(range(bottom, top + 1)))
        top = bottom - 1
    return groups[::-1]


def stage_kinds(n, k):
    if k is None:
        return ["tg"] * n
    kinds = []
    for group in group_levels(n, k):
        kinds += ["tg"] * (len(group) - 1) + ["tri"]
    return kinds


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

def make(n, k=None, tg_width=1.0, driver=1, pure_tg=False, config=CONFIG):
    """The plan of one candidate, or a PlanError naming the bad field."""
    n = integer("n", n)
    if not N_RANGE[0] <= n <= N_RANGE[1]:
        raise PlanError("n", f"{n} is outside {N_RANGE[0]}..{N_RANGE[1]}")
    if pure_tg:
        if k is not None:
            raise PlanError("k", "the pure TG tree takes no k")
    else:
        if k is None:
            raise PlanError("k", "give k, or ask for the pure TG tree")
        k = integer("k", k)
        if not 1 <= k <= n:
            raise PlanError("k", f"{k} is outside 1..n = 1..{n}")

    tg_width = factor("tg_width", tg_width)
    if not TG_WIDTH_RANGE[0] <= tg_width <= TG_WIDTH_RANGE[1]:
        raise PlanError("tg_width", f"{tg_width:g} is outside the generator's "
                                    f"{TG_WIDTH_RANGE[0]:g}..{TG_WIDTH_RANGE[1]:g} times standard")
    tg_wn = drawn_width(STANDARD["nmos"] * tg_width, STANDARD["nmos"])
    tg_wp = drawn_width(STANDARD["pmos"] * tg_width, STANDARD["pmos"])

    driver = integer("driver", driver)
    if driver < 1:
        raise PlanError("driver", f"{driver} is not a positive factor")
    fingers = [max(2 ** (n - level), 1) * driver for level in range(1, n + 1)]
    if max(fingers) > FINGER_RANGE[1]:
        raise PlanError("driver", f"level 1 needs {max(fingers)} fingers, more than the "
                                  f"select buffer generator's {FINGER_RANGE[1]}")

    levels = stage_kinds(n, k)
    groups = [list(range(1, n + 1))] if k is None else group_levels(n, k)
    plan = Plan(n=n, k=k, tg_width=tg_width, driver=driver,
                levels=levels, groups=groups, fingers=fingers)

    # stage cells
    tg = StageCell(f"{PREFIX}tgmux2_n{tg_wn}_p{tg_wp}", "wt_tgmux2_1",
                   {"tg_wn": tg_wn, "tg_wp": tg_wp}, "tg")
    tri = StageCell(f"{PREFIX}tmux2i_n{TRI_WIDTHS['tri_wn']}_p{TRI_WIDTHS['tri_wp']}",
                    "wt_tmux2i_1", dict(TRI_WIDTHS), "tri")
    for kind, cell in (("tg", tg), ("tri", tri)):
        if kind in levels:
            plan.cells[cell.name] = cell
    buffers = {}
    for count in sorted(set(fingers)):
        cell = StageCell(f"{PREFIX}selbuf_f{count}", "wt_selbuf_4", {"fingers": count}, "selbuf")
        plan.cells[cell.name] = cell
        buffers[count] = cell.name

    clash = sorted(set(plan.cells) & library_cells(config))
    if clash:
        raise PlanError("cells", f"candidate cell {clash[0]} has a library cell's name")

    # select buffers
    for level in range(1, n + 1):
        plan.instances.append(Instance(
            f"selbuf{level}", buffers[fingers[level - 1]],
            {"A": f"sin{level}", "S": f"s{level}", "S_N": f"s{level}_n"}, level))

    # stages, level 1 at the data side
    previous = [f"d{index}" for index in range(2 ** n)]
    for level in range(1, n + 1):
        cell = tg if levels[level - 1] == "tg" else tri
        outputs = []
        for index in range(2 ** (n - level)):
            output = "y" if level == n else f"n{level}_{index}"
            plan.instances.append(Instance(
                f"mux{level}_{index}", cell.name,
                {"A0": previous[2 * index], "A1": previous[2 * index + 1],
                 "S": f"s{level}", "S_N": f"s{level}_n", "Y": output}, level))
            outputs.append(output)
        previous = outputs
    return plan


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def summary(plan):
    return {
        "name":     plan.name,
        "n":        plan.n,
        "k":        plan.k,
        "tg_width": plan.tg_width,
        "driver":   plan.driver,
        "levels":   plan.levels,
        "groups":   plan.groups,
        "fingers":  plan.fingers,
        "cells":    {name: {"generator": c.generator, "params": c.params}
                     for name, c in plan.cells.items()},
        "instances": len(plan.instances),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whittle.plan")
    parser.add_argument("--n", required=True)
    shape = parser.add_mutually_exclusive_group(required=True)
    shape.add_argument("--k")
    shape.add_argument("--pure-tg", action="store_true")
    parser.add_argument("--tg-width", default="1")
    parser.add_argument("--driver", default="1")
    args = parser.parse_args(argv)
    try:
        plan = make(args.n, args.k, args.tg_width, args.driver, args.pure_tg)
    except PlanError as error:
        print(f"plan: error: {error}", file=sys.stderr)
        return 2
    print(json.dumps(summary(plan), indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
