# ---------------------------------------------------------------------------
# test_tree64_select.py
# tree64's select drivers against a hand estimate
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from whittle import liberty, spice, tree64, verilog

ROOT    = spice.ROOT
LIBERTY = ROOT / "lib" / "whittle_tt_1p20V_25C.lib"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TREE    = "tg"
SLEW    = 0.6                          # the kit's 20 to 80% share of a linear ramp

# Measured over estimated. An estimate one driver short or taken from S1_N
# lies near half the measure, and a driver counted twice near twice it
BOUNDS = (1 / 1.5, 1.5)


# ---------------------------------------------------------------------------
# Hand estimate
# ---------------------------------------------------------------------------

def cell_of(library, name):
    for cell in library.find("cell"):
        if cell.args[0] == name:
            return cell
    pytest.fail(f"the Liberty has no cell {name}")


def pin_of(cell, name):
    for pin in cell.find("pin"):
        if pin.args[0] == name:
            return pin
    pytest.fail(f"cell {cell.args[0]} has no pin {name}")


def capacitance(library, cell, pin):
    """A pin's capacitance in pF."""
    return float(pin_of(cell_of(library, cell), pin).attributes["capacitance"])


def inverter_tables(library):
    """Delay and transition tables of sg13g2_inv_1, by kind."""
    timing = pin_of(cell_of(library, "sg13g2_inv_1"), "Y").find("timing")[0]
    return {table.kind: table for table in timing.groups}


def deck_loads(deck, cell):
    """Widths of the two S1 drivers and the tree pins on S1_N and S1, from the deck."""
    widths = {}
    for name in ("sa1", "sb1"):
        line = next(line for line in deck.splitlines() if line.startswith(f"xmn_{name} "))
        widths[name] = int(re.search(r"\bm=(\d+)", line)[1])
    rows = [line.split()[1:-1] for line in deck.splitlines() if line.endswith(f" {cell}")]
    pins = {net: sum(row.count(net) for row in rows) for net in ("s1", "s1_n")}
    return widths, pins


def estimate(deck, cell, kit, library, edge_ns):
    """Time of each S1 driver by edge of sin1, in s.

    An inverter of m standard widths drives its net as sg13g2_inv_1 drives a
    load m times smaller, from the kit's tables. The first drives the tree's
    S_N pins and the second inverter's gates, the second the tree's S pins."""
    widths, pins = deck_loads(deck, cell)
    tables = inverter_tables(kit)
    gate = capacitance(kit, "sg13g2_inv_1", "A")
    first = (pins["s1_n"] * capacitance(library, cell, "S_N") + widths["sb1"] * gate) / widths["sa1"]
    second = pins["s1"] * capacitance(library, cell, "S") / widths["sb1"]
    found = {}
    for edge, (inner, outer) in (("rise", ("fall", "rise")), ("fall", ("rise", "fall"))):
        slew = SLEW * edge_ns
        stages = [verilog.lookup(tables[f"cell_{inner}"], slew, first)]
        slew = verilog.lookup(tables[f"{inner}_transition"], slew, first)
        stages.append(verilog.lookup(tables[f"cell_{outer}"], slew, second))
        found[edge] = [stage * 1e-9 for stage in stages]
    return found


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The bench's delay run of one tree at tt, and its edges."""
    folder = tmp_path_factory.mktemp("tree64_select")
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    where = tree64.corner_setting("tt", None, folder, environ=environ)
    plan = tree64.plan_delays(where, [TREE])
    tree64.execute([plan], 1)
    tree64.finish(plan)
    one = plan.runs[0]
    return one.deck, tree64.delay_edges(tree64.read_measures(one.log))


@pytest.fixture(scope="module")
def libraries():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIB
    for path in (kit, LIBERTY):
        if not path.is_file():
            pytest.fail(f"the estimate needs {path}")
    return liberty.read(kit), liberty.read(LIBERTY)


def test_deck_loads_of_the_tree():
    deck = tree64.delay_deck(tree64.TREES[TREE], {"wt_tgmux2_1": ["Y", "A0", "A1", "S", "S_N", "VDD", "VSS"]},
                             spice.Corner("tt", "tt", 1.2, 25.0), ["* header"])
    widths, pins = deck_loads(deck, "wt_tgmux2_1")
    assert widths == {"sa1": 32, "sb1": 32} and pins == {"s1": 32, "s1_n": 32}


def test_select_drivers_against_hand_estimate(measured, libraries):
    deck, edges = measured
    found = estimate(deck, tree64.TREES[TREE].cell, *libraries, tree64.EDGE_NS)
    for edge in edges:
        first, second = found[edge.edge]
        ratio = edge.driver / (first + second)
        print(f"{TREE} p{edge.pattern} {edge.edge}: sin1 to s1 {edge.driver * 1e12:.1f} ps, estimate "
              f"{first * 1e12:.1f} + {second * 1e12:.1f} ps, ratio {ratio:.3f}")
        assert BOUNDS[0] <= ratio <= BOUNDS[1]


def test_either_driver_alone_lies_outside_the_bounds(measured, libraries):
    """The bounds tell both drivers from one, so a reference one inverter off fails."""
    deck, edges = measured
    found = estimate(deck, tree64.TREES[TREE].cell, *libraries, tree64.EDGE_NS)
    for edge in edges:
        for stage in found[edge.edge]:
            assert edge.driver / stage > BOUNDS[1]


def test_delay_is_driver_and_pin_delay(measured):
    """The three measures of an edge share their crossings."""
    _, edges = measured
    for edge in edges:
        assert edge.delay == pytest.approx(edge.driver + edge.pin, abs=1e-14)
