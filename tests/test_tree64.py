# ---------------------------------------------------------------------------
# test_tree64.py
# The 64:1 reference bench: tree wiring, fixtures, decks, logs and the command
# ---------------------------------------------------------------------------

import math
import os
import random
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from whittle import spice, tree64
from whittle.tree64 import BenchError, Edge, TREES

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases" / "tree64"
CELLS = CASES / "cells.spice"
FAKE = CASES / "fake_ngspice.sh"
VDD = 1.2
COUNTS = {"tg": 63, "tri": 63, "mixed": 9, "kitmux2": 63, "kitmux4": 21}


def tree_ports():
    """Ports by cell, in the order of each Tree's own port tuple."""
    return {tree.cell: list(tree.ports) for tree in TREES.values()}


def wired(tree, ports=None):
    """(name, cell, pins) of each instance line, read in the port order given."""
    ports = tree_ports() if ports is None else ports
    rows = []
    for line in tree64.instances(tree, ports):
        words = line.split()
        order = ports[words[-1]]
        assert len(words) == len(order) + 2, line
        rows.append((words[0], words[-1], dict(zip(order, words[1:-1]))))
    return rows


# ---------------------------------------------------------------------------
# Tree wiring
# ---------------------------------------------------------------------------

def _index(pins, names):
    return sum(pins[name] << place for place, name in enumerate(names))


# cell: (output, logic of the input pin values)
LOGIC = {
    "wt_tgmux2_1":   ("Y", lambda p: p["A1"] if p["S"] else p["A0"]),
    "wt_tmux2i_1":   ("Y", lambda p: 1 - (p["A1"] if p["S"] else p["A0"])),
    "wt_tgseg8i_1":  ("Y", lambda p: 1 - p[f"A{_index(p, ('S0', 'S1', 'S2'))}"]),
    "sg13g2_mux2_1": ("X", lambda p: p["A1"] if p["S"] else p["A0"]),
    "sg13g2_mux4_1": ("X", lambda p: p[f"A{_index(p, ('S0', 'S1'))}"]),
}


def evaluate(rows, data, bits):
    """Value of y from the instance graph, each cell by its own logic."""
    nets = {"vdd": 1, "0": 0}
    nets |= {f"d{k}": value for k, value in enumerate(data)}
    for level, bit in enumerate(bits, 1):
        nets[f"s{level}"], nets[f"s{level}_n"] = bit, 1 - bit
    pending = list(rows)
    while pending:
        ready = [row for row in pending
                 if all(net in nets for pin, net in row[2].items() if pin != LOGIC[row[1]][0])]
        assert ready, f"the instances {[row[0] for row in pending]} wait on each other"
        for name, cell, pins in ready:
            output, logic = LOGIC[cell]
            values = {pin: nets[net] for pin, net in pins.items() if pin != output}
            for pin in values:
                if pin.endswith("_N"):
                    assert values[pin] == 1 - values[pin[:-2]], f"{name} {pin}"
            nets[pins[output]] = logic(values)
            pending.remove((name, cell, pins))
    return nets["y"]


@pytest.mark.parametrize("name", list(TREES))
def test_tree_count_and_data_inputs(name):
    rows = wired(TREES[name])
    assert len(rows) == COUNTS[name]
    assert len({row[0] for row in rows}) == len(rows)
    assert all(cell == TREES[name].cell for _, cell, _ in rows)
    used = [net for _, cell, pins in rows for pin, net in pins.items()
            if pin != LOGIC[cell][0] and re.fullmatch(r"d\d+", net)]
    assert sorted(used) == sorted(f"d{k}" for k in range(64))


@pytest.mark.parametrize("name", list(TREES))
def test_tree_nets(name):
    rows = wired(TREES[name])
    outputs = [pins[LOGIC[cell][0]] for _, cell, pins in rows]
    assert len(set(outputs)) == len(outputs) and "y" in outputs
    loads = [net for _, cell, pins in rows for pin, net in pins.items()
             if pin not in (LOGIC[cell][0], "VDD", "VSS")]
    for out in outputs:
        assert loads.count(out) == (0 if out == "y" else 1), out
    for _, cell, pins in rows:
        assert pins["VDD"] == "vdd" and pins["VSS"] == "0"
        for pin, net in pins.items():
            if pin.startswith("S") and not pin.endswith("_N"):
                assert re.fullmatch(r"s[1-6]", net), (pin, net)
                if f"{pin}_N" in pins:
                    assert pins[f"{pin}_N"] == f"{net}_n"
            if pin.endswith("_N"):
                assert pin[:-2] in pins


@pytest.mark.parametrize("name", list(TREES))
def test_tree_logic(name):
    rows = wired(TREES[name])
    draw = random.Random(6401)
    for _ in range(300):
        data = tuple(draw.randrange(2) for _ in range(64))
        bits = tuple(draw.randrange(2) for _ in range(6))
        assert evaluate(rows, data, bits) == tree64.tree_output(data, bits), (data, bits)
    # Every input once on its own, against every select vector
    for k in (0, 1, 2, 7, 8, 21, 42, 63):
        data = tuple(int(j == k) for j in range(64))
        for index in range(64):
            bits = tuple((index >> level) & 1 for level in range(6))
            assert evaluate(rows, data, bits) == int(index == k)


def test_tree_output_takes_level_one_as_the_least_bit():
    data = tuple(range(64))
    assert tree64.tree_output(data, (1, 0, 0, 0, 0, 0)) == 1
    assert tree64.tree_output(data, (0, 0, 0, 0, 0, 1)) == 32
    assert tree64.tree_output(data, (1, 1, 1, 1, 1, 1)) == 63


# ---------------------------------------------------------------------------
# Port order
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(TREES))
def test_instances_follow_netlist_port_order(name):
    tree = TREES[name]
    plain = {row[0]: row[2] for row in wired(tree)}
    turned = tree_ports() | {tree.cell: list(reversed(tree.ports))}
    lines = tree64.instances(tree, turned)
    assert lines[0].split()[1] == plain[lines[0].split()[0]][tree.ports[-1]]
    for name_, cell, pins in wired(tree, turned):
        assert pins == plain[name_]
    for line in lines:
        words = line.split()
        assert words[1:-1] == [plain[words[0]][port] for port in reversed(tree.ports)]


@pytest.mark.parametrize("name", list(TREES))
def test_instances_check_ports(name):
    tree = TREES[name]
    missing = tree_ports() | {tree.cell: list(tree.ports[:-1])}
    with pytest.raises(BenchError, match=f"{tree.cell} has ports"):
        tree64.instances(tree, missing)
    extra = tree_ports() | {tree.cell: [*tree.ports, "VNW"]}
    with pytest.raises(BenchError, match=f"{tree.cell} has ports"):
        tree64.instances(tree, extra)
    swapped = tree_ports() | {tree.cell: [p.lower() if p.startswith("A") else p for p in tree.ports]}
    with pytest.raises(BenchError, match=f"{tree.cell} has ports"):
        tree64.instances(tree, swapped)
    repeated = tree_ports() | {tree.cell: [*tree.ports[:-1], tree.ports[0]]}
    with pytest.raises(BenchError, match=f"{tree.cell} has ports"):
        tree64.instances(tree, repeated)
    lacking = {cell: order for cell, order in tree_ports().items() if cell != tree.cell}
    with pytest.raises(BenchError, match=f"no .subckt {tree.cell} for the {name} tree"):
        tree64.instances(tree, lacking)


def test_stub_netlist_has_every_cell():
    ports = tree64.subcircuit_ports(CELLS.read_text())
    assert ports == tree_ports()


def test_extracted_netlists_fit_the_trees():
    folder = ROOT / "build" / "extracted"
    for tree in TREES.values():
        path = folder / f"{tree.cell}.spice"
        assert path.is_file(), f"no {path}; make tree64-netlists writes it"
        ports = tree64.subcircuit_ports(path.read_text())
        assert len(tree64.instances(tree, ports)) == COUNTS[tree.name]


# ---------------------------------------------------------------------------
# Subcircuit ports
# ---------------------------------------------------------------------------

def test_subcircuit_ports_with_continuations():
    text = ("* header\n"
            ".SUBCKT one A B\n"
            "+ C\n"
            "* a comment inside\n"
            "+   D E\n"
            "X0 A B C D sg13_lv_nmos w=0.74u l=0.13u\n"
            ".ends one\n"
            "\n"
            ".subckt two Y\n"
            ".ends\n"
            ".subckt one Z\n"
            ".ends\n")
    assert tree64.subcircuit_ports(text) == {"one": ["A", "B", "C", "D", "E"], "two": ["Y"]}


@pytest.mark.parametrize("text", [".subckt lonely\n.ends\n", ".subckt lonely\n* only a comment\n",
                                  ".subckt\n"])
def test_subcircuit_without_ports(text):
    with pytest.raises(BenchError, match="without ports"):
        tree64.subcircuit_ports(text)


def test_continuation_of_nothing():
    with pytest.raises(spice.SpiceError, match="continues nothing"):
        tree64.subcircuit_ports("+ A B\n.subckt one A\n")


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

def fixture_inverters():
    """name: (out, gate, supply, m) of each fixture inverter, after checking both devices."""
    found = {}
    lines = [line for line in tree64.fixtures() if not line.startswith("*")]
    assert len(lines) % 2 == 0
    for n_line, p_line in zip(lines[0::2], lines[1::2]):
        n, p = n_line.split(), p_line.split()
        assert n[0].startswith("xmn_") and p[0].startswith("xmp_") and n[0][4:] == p[0][4:]
        assert n[5] == "sg13_lv_nmos" and p[5] == "sg13_lv_pmos"
        assert n[6:8] == ["w=0.74u", "l=0.13u"] and p[6:8] == ["w=1.12u", "l=0.13u"]
        assert n[1:3] == p[1:3]
        assert n[3] == n[4] == "0"
        assert p[3] == p[4]
        assert n[8] == p[8] and n[8].startswith("m=") and len(n) == len(p) == 9
        found[n[0][4:]] = (n[1], n[2], p[3], int(n[8][2:]))
    return found


def test_fixture_data_drivers():
    found = fixture_inverters()
    for k in range(64):
        assert found[f"da{k}"] == (f"d{k}_n", f"din{k}", "vdda", 1)
        assert found[f"db{k}"] == (f"d{k}", f"d{k}_n", "vdd", 1)


def test_fixture_select_drivers():
    found = fixture_inverters()
    for level in range(1, 7):
        width = max(2 ** (6 - level), 1)
        assert found[f"sa{level}"] == (f"s{level}_n", f"sin{level}", "vdd", width)
        assert found[f"sb{level}"] == (f"s{level}", f"s{level}_n", "vdd", width)
    assert found["sa1"][3] == 32 and found["sb6"][3] == 1


def test_fixture_load_and_count():
    found = fixture_inverters()
    assert found["load"] == ("y_load", "y", "vdda", 4)
    assert len(found) == 2 * 64 + 2 * 6 + 1
    assert tree64.supplies(VDD) == ["vmeas vdd 0 1.2", "vaux vdda 0 1.2"]


# ---------------------------------------------------------------------------
# Worst delay
# ---------------------------------------------------------------------------

def good_edges(delays=(4.1e-10, 3.9e-10, 4.3e-10, 3.8e-10), pins=None, drivers=None):
    """Edges in the bench's order; pin delays default to 60 ps under the delays."""
    pins = [delay - 6e-11 for delay in delays] if pins is None else pins
    drivers = [6e-11] * 4 if drivers is None else drivers
    edges = []
    for (pattern, edge), delay, pin, driver in zip([(p, e) for p in (0, 1) for e in ("rise", "fall")],
                                                   delays, pins, drivers):
        old, new = tree64.expected_levels(pattern, edge)
        edges.append(Edge(pattern, edge, delay, pin, driver, old * VDD + 0.001,
                          new * VDD - 0.001 if new else 0.001))
    return edges


def test_expected_levels():
    assert tree64.expected_levels(0, "rise") == (0, 1)
    assert tree64.expected_levels(0, "fall") == (1, 0)
    assert tree64.expected_levels(1, "rise") == (1, 0)
    assert tree64.expected_levels(1, "fall") == (0, 1)


@pytest.mark.parametrize("where", range(4))
def test_worst_delay_picks_the_greatest(where):
    delays = [3.0e-10, 3.1e-10, 2.9e-10, 3.05e-10]
    delays[where] = 5.5e-10
    assert tree64.worst_delay(good_edges(delays), VDD).delay == 5.5e-10
    assert tree64.worst_delay(list(reversed(good_edges(delays))), VDD).delay == 5.5e-10


def test_worst_delay_greatest_first_and_last():
    edges = good_edges((6e-10, 4e-10, 3e-10, 2e-10))
    assert tree64.worst_delay(edges, VDD).delay == 6e-10
    edges = good_edges((2e-10, 3e-10, 4e-10, 6e-10))
    assert tree64.worst_delay(edges, VDD).delay == 6e-10


@pytest.mark.parametrize("where", range(4))
def test_worst_pin_delay_is_picked_on_its_own(where):
    """The pin's worst edge differs from the select input's, in both orders."""
    delays = [5.0e-10, 5.2e-10, 5.1e-10, 5.3e-10]
    pins = [4.4e-10, 4.5e-10, 4.3e-10, 4.2e-10]
    delays[where], pins[(where + 1) % 4] = 6.0e-10, 5.5e-10
    drivers = [6.0e-11, 6.6e-11, 5.9e-11, 6.5e-11]
    for edges in (good_edges(delays, pins, drivers), list(reversed(good_edges(delays, pins, drivers)))):
        found = tree64.worst_delay(edges, VDD)
        assert (found.delay, found.pin, found.driver) == (6.0e-10, 5.5e-10, (5.9e-11, 6.6e-11))


@pytest.mark.parametrize("which", range(4))
@pytest.mark.parametrize("field, value", [("before", "wrong"), ("after", "wrong"),
                                          ("before", math.nan), ("after", math.nan),
                                          ("before", 0.6), ("after", 0.6)])
def test_worst_delay_needs_y_to_toggle(which, field, value):
    edges = good_edges()
    if value == "wrong":
        value = VDD - getattr(edges[which], field)
    setattr(edges[which], field, value)
    message = f"Y does not toggle on S1 {edges[which].edge}.*{field} the edge"
    with pytest.raises(BenchError, match=message):
        tree64.worst_delay(edges, VDD)


@pytest.mark.parametrize("delay", [math.nan, 0.0, -1e-12, math.inf])
def test_worst_delay_needs_a_delay(delay):
    edges = good_edges()
    edges[2].delay = delay
    with pytest.raises(BenchError, match="no delay was measured on S1 rise with d0, d1 = \\(1, 0\\)"):
        tree64.worst_delay(edges, VDD)


@pytest.mark.parametrize("field, name", [("pin", "delay from the select pin"), ("driver", "select driver time")])
@pytest.mark.parametrize("value", [math.nan, 0.0, -1e-12])
def test_worst_delay_needs_pin_and_driver(field, name, value):
    edges = good_edges()
    setattr(edges[1], field, value)
    with pytest.raises(BenchError, match=f"no {name} was measured on S1 fall with d0, d1 = \\(0, 1\\)"):
        tree64.worst_delay(edges, VDD)


def test_worst_delay_of_no_edges():
    with pytest.raises(BenchError, match="no S1 edge"):
        tree64.worst_delay([], VDD)


@pytest.mark.parametrize("field", ["before", "after"])
def test_worst_delay_settled_share(field):
    limit = tree64.SETTLED * VDD
    for which, edge in enumerate(good_edges()):
        level = tree64.expected_levels(edge.pattern, edge.edge)[field == "after"]
        toward = -1 if level else 1
        for margin, passes in ((-1e-6, True), (1e-6, False)):
            edges = good_edges()
            setattr(edges[which], field, level * VDD + toward * (limit + margin))
            if passes:
                assert tree64.worst_delay(edges, VDD).delay == 4.3e-10
            else:
                with pytest.raises(BenchError, match="does not toggle"):
                    tree64.worst_delay(edges, VDD)


# ---------------------------------------------------------------------------
# Delay logs
# ---------------------------------------------------------------------------

def test_read_measures_of_a_log():
    found = tree64.read_measures((CASES / "delay_tg.txt").read_text())
    assert found["delay_p0_rise"] == 4.1e-10
    assert found["before_p0_rise"] == 1.2e-3
    assert found["after_p1_fall"] == 1.199
    assert math.isnan(found["delay_p1_fall"])
    assert "targ" not in found and "doing" not in found


def test_delay_edges_of_a_log():
    edges = tree64.delay_edges(tree64.read_measures((CASES / "delay_tg.txt").read_text()))
    assert [(e.pattern, e.edge) for e in edges] == [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")]
    assert edges[0] == Edge(0, "rise", 4.1e-10, 3.5e-10, 6.0e-11, 1.2e-3, 1.1991)
    with pytest.raises(BenchError, match=r"no delay was measured on S1 fall with d0, d1 = \(1, 0\)"):
        tree64.worst_delay(edges, VDD)


def test_canned_log_passes():
    edges = tree64.delay_edges(tree64.read_measures((CASES / "delay_pass.txt").read_text()))
    assert tree64.worst_delay(edges, VDD) == tree64.Delay(4.3e-10, 3.7e-10, (5.8e-11, 6.6e-11))


def test_failed_measure_lines():
    text = ("Error: measure  after_p0_rise  find(AT) : out of interval\n"
            " meas tran after_p0_rise find v(y) at=1.69n failed!\n"
            ".meas tran delay_p0_fall trig v(s1) val=0.6 fall=1 targ v(y) val=0.6 failed!\n"
            "Error: measure  before_p0_fall  : failed\n")
    found = tree64.read_measures(text)
    assert set(found) == {"after_p0_rise", "delay_p0_fall", "before_p0_fall"}
    assert all(math.isnan(value) for value in found.values())


@pytest.mark.parametrize("name", [f"{kind}_p{p}_{e}" for kind in ("delay", "pin", "driver", "before", "after")
                                  for p in (0, 1) for e in ("rise", "fall")])
def test_missing_measurement(name):
    text = "\n".join(line for line in (CASES / "delay_pass.txt").read_text().splitlines()
                     if not line.startswith(name))
    with pytest.raises(BenchError, match=f"no measurement {name}"):
        tree64.delay_edges(tree64.read_measures(text))


def test_error_line_alone_leaves_the_measurement_missing():
    text = (CASES / "delay_tg.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if "failed!" not in line)
    with pytest.raises(BenchError, match="no measurement delay_p1_fall"):
        tree64.delay_edges(tree64.read_measures(text))


@pytest.mark.parametrize("old, new", [("4.300000e-10", "4.3OOOOOe-10"), ("4.300000e-10", "*****"),
                                      ("1.199200e+00", "1.1992e+0O")])
def test_garbled_value_fails(old, new):
    text = (CASES / "delay_pass.txt").read_text().replace(old, new)
    measures = tree64.read_measures(text)
    assert sum(math.isnan(value) for value in measures.values()) == 1
    with pytest.raises(BenchError):
        tree64.worst_delay(tree64.delay_edges(measures), VDD)


def test_delay_deck_measures_what_the_reader_needs():
    corner = spice.Corner("tt", "tt", VDD, 25.0)
    deck = tree64.delay_deck(TREES["tg"], tree_ports(), corner, ["* header"])
    named = re.findall(r"^meas tran (\w+) ", deck, re.M)
    needed = {f"{kind}_p{p}_{e}" for kind in ("delay", "pin", "driver", "before", "after")
              for p in (0, 1) for e in ("rise", "fall")}
    assert sorted(named) == sorted(needed)
    assert "set num_threads=1" in deck and deck.count("\ntran ") == 2
    assert deck.count(" wt_tgmux2_1\n") == 63
    tree64.check_delay_deck(deck)


# ---------------------------------------------------------------------------
# Delay reference
# ---------------------------------------------------------------------------

def tg_deck():
    return tree64.delay_deck(TREES["tg"], tree_ports(), spice.Corner("tt", "tt", VDD, 25.0), ["* header"])


def edited(deck, kind, node, count=1):
    """The deck with the start of count measures of one kind moved to node."""
    pattern = re.compile(rf"^(meas tran {kind}_\w+ trig v\()(\w+)(\))", re.M)
    return pattern.sub(lambda match: match[1] + node + match[3], deck, count=count)


def test_delay_measures_start_at_the_select_source():
    deck = tg_deck()
    for line in deck.splitlines():
        if line.startswith(("meas tran delay_", "meas tran driver_")):
            assert " trig v(sin1) " in line, line
        elif line.startswith("meas tran pin_"):
            assert " trig v(s1) " in line, line
    assert re.search(r"^vsin1 sin1 0 pwl\(", deck, re.M)


@pytest.mark.parametrize("node", ["s1", "s1_n", "sin2", "y", "d0", "SIN1x"])
@pytest.mark.parametrize("count", [1, 4])
def test_delay_measure_from_another_node_fails(node, count):
    with pytest.raises(BenchError, match=f"measure delay_p0_rise starts at {node}, not at sin1"):
        tree64.check_delay_deck(edited(tg_deck(), "delay", node, count))


@pytest.mark.parametrize("kind, node, start", [("driver", "s1_n", "sin1"), ("pin", "sin1", "s1"),
                                               ("pin", "s1_n", "s1")])
def test_pin_and_driver_measures_from_another_node_fail(kind, node, start):
    with pytest.raises(BenchError, match=f"measure {kind}_p0_rise starts at {node}, not at {start}"):
        tree64.check_delay_deck(edited(tg_deck(), kind, node))


def test_delay_measure_in_capitals_passes():
    """ngspice folds the case of node names."""
    tree64.check_delay_deck(edited(tg_deck(), "delay", "SIN1", 4))


def test_delay_measure_of_a_renamed_source_fails():
    """A source on another node than the one the measures start at."""
    deck = tg_deck().replace("\nvsin1 sin1 0 ", "\nvsin1 sin1x 0 ")
    with pytest.raises(BenchError, match="starts at sin1, not at sin1x"):
        tree64.check_delay_deck(deck)


@pytest.mark.parametrize("change", ["no source", "two sources", "floating source"])
def test_delay_deck_without_one_grounded_source_fails(change):
    deck = tg_deck()
    line = next(line for line in deck.splitlines() if line.startswith("vsin1 "))
    deck = {"no source": deck.replace(line + "\n", ""),
            "two sources": deck.replace(line, f"{line}\n{line}"),
            "floating source": deck.replace(line, line.replace(" sin1 0 ", " sin1 sin2 "))}[change]
    with pytest.raises(BenchError, match="no single select source vsin1"):
        tree64.check_delay_deck(deck)


@pytest.mark.parametrize("kind", ["delay", "pin", "driver"])
def test_delay_deck_without_a_kind_of_measure_fails(kind):
    deck = "\n".join(line for line in tg_deck().splitlines() if not line.startswith(f"meas tran {kind}_"))
    with pytest.raises(BenchError, match=f"has no {kind} measure"):
        tree64.check_delay_deck(deck)


def test_finish_checks_the_deck_that_ran():
    deck = edited(tg_deck(), "delay", "s1", 4)
    setting = tree64.Setting(spice.Corner("tt", "tt", VDD, 25.0), [], None, Path("unused"))
    one = tree64.Run("delay_tg", Path("unused"), deck, log=(CASES / "delay_pass.txt").read_text())
    plan = tree64.Plan(setting, "delay", [one], [("tg", None)])
    with pytest.raises(BenchError, match="starts at s1, not at sin1"):
        tree64.finish(plan)
    one.deck = tg_deck()
    assert tree64.finish(plan)["tg"].delay == 4.3e-10


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def energy_measures(vectors, data, charge=-3.0e-13, vdd=VDD):
    found = {"charge": charge}
    for k in range(1, len(vectors)):
        found[f"settled_{k}"] = tree64.tree_output(data, vectors[k]) * vdd + (0.02 if k % 2 else -0.0)
    return found


def test_energy_per_vector_sign():
    vectors, data = tree64.select_vectors(10), tree64.data_pattern()
    energy = tree64.energy_per_vector(energy_measures(vectors, data), vectors, data, VDD)
    assert energy > 0
    assert energy == pytest.approx(3.0e-13 * VDD / 10)
    negative = tree64.energy_per_vector(energy_measures(vectors, data, 3.0e-13), vectors, data, VDD)
    assert negative == pytest.approx(-3.0e-13 * VDD / 10)


@pytest.mark.parametrize("charge", [None, math.nan])
def test_energy_needs_the_charge(charge):
    vectors, data = tree64.select_vectors(5), tree64.data_pattern()
    measures = energy_measures(vectors, data)
    if charge is None:
        del measures["charge"]
    else:
        measures["charge"] = charge
    with pytest.raises(BenchError, match="no supply charge"):
        tree64.energy_per_vector(measures, vectors, data, VDD)


@pytest.mark.parametrize("k", [1, 3, 5])
def test_energy_needs_every_settled_level(k):
    vectors, data = tree64.select_vectors(5), tree64.data_pattern()
    measures = energy_measures(vectors, data)
    del measures[f"settled_{k}"]
    with pytest.raises(BenchError, match=f"no measurement settled_{k}"):
        tree64.energy_per_vector(measures, vectors, data, VDD)


@pytest.mark.parametrize("k", [1, 4, 6])
@pytest.mark.parametrize("level", ["other rail", "middle", math.nan])
def test_energy_needs_y_settled(k, level):
    vectors, data = tree64.select_vectors(6), tree64.data_pattern()
    measures = energy_measures(vectors, data)
    expected = tree64.tree_output(data, vectors[k])
    measures[f"settled_{k}"] = {"other rail": (1 - expected) * VDD, "middle": VDD / 2}.get(level, level)
    with pytest.raises(BenchError, match=f"Y has not settled at the end of vector {k}:"):
        tree64.energy_per_vector(measures, vectors, data, VDD)


def test_energy_settled_share():
    vectors, data = tree64.select_vectors(1), tree64.data_pattern()
    level = tree64.tree_output(data, vectors[1])
    toward = -1 if level else 1
    limit = tree64.SETTLED * VDD
    measures = {"charge": -1e-13, "settled_1": level * VDD + toward * (limit - 1e-6)}
    assert tree64.energy_per_vector(measures, vectors, data, VDD) > 0
    measures["settled_1"] = level * VDD + toward * (limit + 1e-6)
    with pytest.raises(BenchError, match="not settled"):
        tree64.energy_per_vector(measures, vectors, data, VDD)


def test_vectors_and_data_are_deterministic():
    first = tree64.select_vectors(50)
    assert first == tree64.select_vectors(50)
    assert len(first) == 51 and all(len(v) == 6 and set(v) <= {0, 1} for v in first)
    assert tree64.select_vectors(50, seed=1) != first
    assert tree64.select_vectors(60)[:51] == first
    data = tree64.data_pattern()
    assert data == tree64.data_pattern() and len(data) == 64 and set(data) == {0, 1}
    assert tree64.data_pattern(seed=1) != data


def test_stepped_times_increase():
    levels = [0, 1, 1, 0, 1, 0, 0, 0, 1]
    starts = [k * tree64.PERIOD_NS + tree64.LAUNCH_NS for k in range(len(levels) - 1)]
    points = tree64.stepped(levels, starts, VDD)
    times = [time_ for time_, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert points[:3] == [(0.0, 0.0), (tree64.LAUNCH_NS, 0.0),
                          (tree64.LAUNCH_NS + tree64.EDGE_NS, VDD)]
    # One edge for each change of level, none for a held level
    assert len(points) == 1 + 2 * 5
    assert points[-1] == (starts[7] + tree64.EDGE_NS, VDD)


def pwl_times(deck):
    times = []
    for source in re.findall(r"^vsin\d .*pwl\((.*)\)$", deck, re.M):
        words = source.split()
        column = [float(word.rstrip("n")) for word in words[0::2]]
        times.append(column)
    return times


def test_energy_deck_pwl_and_measures():
    vectors, data = tree64.select_vectors(40), tree64.data_pattern()
    corner = spice.Corner("tt", "tt", VDD, 25.0)
    deck = tree64.energy_deck(TREES["mixed"], tree_ports(), corner, ["* header"], vectors, data)
    columns = pwl_times(deck)
    assert len(columns) == 6
    for column in columns:
        assert all(b > a for a, b in zip(column, column[1:])), column
    assert sorted(re.findall(r"^meas tran (\w+) ", deck, re.M)) == sorted(
        f"settled_{k}" for k in range(1, 41))
    assert deck.count(" wt_tgseg8i_1\n") == 9

    # The meter integrates vmeas, and the charge is read after the transient
    lines = deck.splitlines()
    for line in tree64.charge_meter():
        assert line in lines[:lines.index(".control")]
    readout = tree64.charge_readout()
    tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran + 1:tran + 1 + len(readout)] == readout
    assert f" 0 {tree64.ns(tree64.ENERGY_STEP_NS)}" in lines[tran]
    assert "save v(y) v(qmeter)" in lines[:tran] and ".option trtol" not in deck


def test_energy_deck_with_a_truncation_tolerance():
    vectors, data = tree64.select_vectors(3), tree64.data_pattern()
    corner = spice.Corner("tt", "tt", VDD, 25.0)
    deck = tree64.energy_deck(TREES["mixed"], tree_ports(), corner, ["* header"], vectors, data, 0.5, 1)
    lines = deck.splitlines()
    assert lines.index(".option trtol=1") < lines.index(".control")
    assert f"tran {tree64.ns(0.05)} {tree64.ns(30)} 0 {tree64.ns(0.5)}" in lines


def test_energy_deck_pwl_of_a_long_chunk():
    # Nothing stops --vectors 2000 --chunks 1 (or 8000 vectors in the default
    # 4 chunks); each select edge must keep its own two time points in the deck
    vectors, data = tree64.select_vectors(2000), tree64.data_pattern()
    corner = spice.Corner("tt", "tt", VDD, 25.0)
    deck = tree64.energy_deck(TREES["mixed"], tree_ports(), corner, ["* header"], vectors, data)
    for level, column in enumerate(pwl_times(deck), 1):
        repeated = [a for a, b in zip(column, column[1:]) if b <= a]
        assert not repeated, f"vsin{level} repeats the PWL time points {repeated[:3]} ns"


# ---------------------------------------------------------------------------
# Plans and corners
# ---------------------------------------------------------------------------

@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* models\n.param vdd=1.2\n")
    return path


def setting_of(tmp_path, header, **more):
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "1.2"} | more
    return tree64.corner_setting("tt", CELLS, tmp_path / "runs", environ=environ)


def test_corner_setting_from_signoff(tmp_path, header):
    where = setting_of(tmp_path, header)
    assert where.corner == spice.Corner("tt", "tt", 1.2, 25.0)
    assert where.header == [f".include {header}"]
    assert where.netlist == CELLS
    assert where.folder == tmp_path / "runs" / "tree64" / "tt"
    other = setting_of(tmp_path, header, SIGNOFF_VDD="1.08", SIGNOFF_PROCESS="ss", SIGNOFF_TEMP="125")
    assert other.corner == spice.Corner("tt", "ss", 1.08, 125.0)


def test_corner_setting_of_an_unknown_corner(tmp_path, header):
    with pytest.raises(BenchError, match="no corner 'nokit'"):
        tree64.corner_setting("nokit", CELLS, tmp_path, environ={"SIGNOFF_HEADER": str(header)})


@pytest.mark.parametrize("count, chunks", [(10, 1), (10, 3), (10, 4), (7, 7), (1000, 4), (5, 2)])
def test_plan_energies_chunks(tmp_path, header, count, chunks):
    vectors, data = tree64.select_vectors(count), tree64.data_pattern()
    where = setting_of(tmp_path, header)
    plan = tree64.plan_energies(where, ["mixed", "kitmux4"], vectors, data, chunks)
    assert plan.kind == "energy" and len(plan.runs) == len(plan.parts) == 2 * chunks
    for name in ("mixed", "kitmux4"):
        pieces = [piece for tree, piece in plan.parts if tree == name]
        assert len(pieces) == chunks
        assert pieces[0][0] == vectors[0] and pieces[-1][-1] == vectors[-1]
        for before, after in zip(pieces, pieces[1:]):
            assert after[0] == before[-1]
        assert all(len(piece) >= 2 for piece in pieces)
        joined = [pieces[0][0]] + [v for piece in pieces for v in piece[1:]]
        assert joined == vectors
    names = [one.name for one in plan.runs]
    assert len(set(names)) == len(names)
    assert names[0] == f"energy_mixed_{count}v_step{tree64.ENERGY_STEP_NS:g}_0"
    assert all(one.folder == plan.setting.folder / one.name for one in plan.runs)
    assert f".include {CELLS.resolve()}" in plan.runs[0].deck


@pytest.mark.parametrize("count, chunks", [(3, 4), (1, 2), (5, 0)])
def test_plan_energies_too_many_chunks(tmp_path, header, count, chunks):
    vectors, data = tree64.select_vectors(count), tree64.data_pattern()
    with pytest.raises(BenchError, match=f"{chunks} chunks do not split {count} vectors"):
        tree64.plan_energies(setting_of(tmp_path, header), ["mixed"], vectors, data, chunks)


def test_plan_without_netlist(tmp_path, header):
    where = tree64.corner_setting("tt", tmp_path / "nosuch.spice", tmp_path,
                                  environ={"SIGNOFF_HEADER": str(header)})
    with pytest.raises(BenchError, match="no netlist"):
        tree64.plan_delays(where, ["tg"])


def test_plan_delays(tmp_path, header):
    plan = tree64.plan_delays(setting_of(tmp_path, header), list(TREES))
    assert [one.name for one in plan.runs] == [f"delay_{name}" for name in TREES]
    assert plan.parts == [(name, None) for name in TREES]
    for one, name in zip(plan.runs, TREES):
        assert one.deck.count(f" {TREES[name].cell}\n") == COUNTS[name]
        assert one.deck.splitlines()[1] == f".include {header}"


# ---------------------------------------------------------------------------
# The command
# ---------------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path, header, monkeypatch):
    """Signoff's variables, a fake ngspice on PATH, and no kit."""
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(FAKE, tools / "ngspice")
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "init").mkdir()
    for name in ("PDK_ROOT", "PDK", "SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    settings = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(CELLS), "SIGNOFF_DIR": str(tmp_path / "runs"),
                "SPICE_USERINIT_DIR": str(tmp_path / "init"),
                "PATH": f"{tools}{os.pathsep}{os.environ.get('PATH', '')}"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def run(monkeypatch, capsys, mode, *arguments, **environ):
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    for name, value in environ.items():
        monkeypatch.setenv(name, str(value))
    status = tree64.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return status, out, err


def test_ngspice_not_on_path(bench, monkeypatch, capsys):
    empty = bench / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    status, out, err = run(monkeypatch, capsys, "canned", "delay", "--trees", "tg")
    assert status == 1 and "tree64: ngspice is not on PATH" in err and not out


@pytest.mark.parametrize("mode, message", [
    ("fail", "tree64: ngspice exited 1: see the log"),
    ("error", "tree64: ngspice exited 0: Error: unknown subckt"),
    ("kill", "tree64: ngspice was killed by signal 9"),
    ("empty", "tree64: the log has no measurement delay_p0_rise"),
])
def test_ngspice_failures(bench, monkeypatch, capsys, mode, message):
    status, out, err = run(monkeypatch, capsys, mode, "delay", "--trees", "tg")
    assert status == 1 and message in err and "delay_" not in out
    assert (bench / "runs" / "tree64" / "tt" / "delay_tg" / "delay_tg.sp").is_file()


@pytest.mark.parametrize("mode", ["fail", "kill"])
def test_energy_failures(bench, monkeypatch, capsys, mode):
    status, out, err = run(monkeypatch, capsys, mode, "energy", "--vectors", 4, "--chunks", 2)
    assert status == 1 and err.startswith("tree64: ngspice") and "energy_" not in out


def test_one_failed_run_fails_the_bench(bench, monkeypatch, capsys):
    log = bench / "failed.log"
    log.write_text((CASES / "delay_tg.txt").read_text())
    status, out, err = run(monkeypatch, capsys, "canned", "delay", "--trees", "tg",
                           FAKE_NGSPICE_LOG=log)
    assert status == 1 and "Error: measure  delay_p1_fall" in err and not out


def test_unknown_tree(bench, monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, "canned", "delay", "--trees", "tg,nokit")
    assert status == 1 and "tree64: no tree nokit" in err and not out


def test_unknown_corner(bench, monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, "canned", "delay", "--trees", "tg",
                           SIGNOFF_CORNER="nokit")
    assert status == 1 and "tree64: no corner 'nokit'" in err and not out


@pytest.mark.parametrize("arguments", [("--vectors", 0), ("--jobs", 0)])
def test_vectors_and_jobs_at_least_one(bench, monkeypatch, capsys, arguments):
    status, _, err = run(monkeypatch, capsys, "canned", "energy", *arguments)
    assert status == 1 and "at least 1" in err


def test_chunks_more_than_vectors(bench, monkeypatch, capsys):
    status, _, err = run(monkeypatch, capsys, "canned", "energy", "--vectors", 2, "--chunks", 3)
    assert status == 1 and "tree64: 3 chunks do not split 2 vectors" in err


def test_delay_of_every_tree(bench, monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, "canned", "delay", "--jobs", 3,
                           FAKE_NGSPICE_LOG=CASES / "delay_pass.txt")
    assert status == 0, err
    lines = out.splitlines()
    assert [line for line in lines if line.startswith("delay_")] == [
        f"delay_{name}_ps = 430.00" for name in TREES]
    assert [line for line in lines if line.startswith("pin_delay_")] == [
        f"pin_delay_{name}_ps = 370.00" for name in TREES]
    assert [line for line in lines if line.startswith("mixed_over_")] == [
        f"mixed_over_{name}_delay = 1.0000" for name in tree64.RATIOS]
    for name in TREES:
        assert (bench / "runs" / "tree64" / "tt" / f"delay_{name}" / f"delay_{name}.log").is_file()


def energy_log(name, count, part):
    return f"energy_{name}_{count}v_step{tree64.ENERGY_STEP_NS:g}_{part}.log"


def energy_logs(folder, count, chunks, charges):
    """Logs of each energy run by name, Y settled as the tree gives it."""
    vectors, data = tree64.select_vectors(count), tree64.data_pattern()
    bounds = [round(count * part / chunks) for part in range(chunks + 1)]
    folder.mkdir()
    for name, charge in charges.items():
        for part in range(chunks):
            piece = vectors[bounds[part]:bounds[part + 1] + 1]
            lines = ["No. of Data Rows : 4000", f"charge = {charge[part]:e}"]
            for k in range(1, len(piece)):
                lines.append(f"settled_{k:<12} =  {tree64.tree_output(data, piece[k]) * VDD:e}")
            (folder / energy_log(name, count, part)).write_text("\n".join(lines) + "\n")


def test_energy_of_two_trees(bench, monkeypatch, capsys):
    # 2 vectors a chunk: mixed moves 2e-13 C then 4e-13 C, kitmux4 6e-13 C twice
    energy_logs(bench / "logs", 4, 2, {"mixed": (-2e-13, -4e-13), "kitmux4": (-6e-13, -6e-13)})
    status, out, err = run(monkeypatch, capsys, "named", "energy", "--vectors", 4, "--chunks", 2,
                           FAKE_NGSPICE_LOGS=bench / "logs")
    assert status == 0, err
    assert out.splitlines() == ["energy_mixed_fj = 180.000", "energy_kitmux4_fj = 360.000",
                                "mixed_over_kitmux4_energy = 0.5000"]


def test_energy_with_y_unsettled(bench, monkeypatch, capsys):
    energy_logs(bench / "logs", 4, 1, {"mixed": (-2e-13,)})
    log = bench / "logs" / energy_log("mixed", 4, 0)
    lines = log.read_text().splitlines()
    value = float(lines[-1].split("=")[1])
    lines[-1] = f"settled_4      =  {VDD - value:e}"
    log.write_text("\n".join(lines) + "\n")
    status, out, err = run(monkeypatch, capsys, "named", "energy", "--trees", "mixed",
                           "--vectors", 4, "--chunks", 1, FAKE_NGSPICE_LOGS=bench / "logs")
    assert status == 1 and "tree64: Y has not settled at the end of vector 4" in err and not out


# ---------------------------------------------------------------------------
# SIGTERM
# ---------------------------------------------------------------------------

def gone(pid):
    """Whether a process has ended; a zombie waiting for its reaper counts."""
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return True
    return bool(re.search(r"^State:\s+Z", status, re.M))


def test_sigterm_stops_ngspice(bench):
    marker = bench / "marker"
    environ = dict(os.environ, FAKE_NGSPICE_MODE="hang", FAKE_NGSPICE_MARKER=str(marker),
                   PYTHONPATH=str(ROOT))
    process = subprocess.Popen([sys.executable, "-m", "whittle.tree64", "delay", "--trees", "tg"],
                               cwd=ROOT, env=environ, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True)
    fake = None
    try:
        for _ in range(200):
            if marker.exists() or process.poll() is not None:
                break
            time.sleep(0.05)
        assert marker.exists(), f"the fake ngspice never started: {process.communicate()}"
        fake = int(marker.read_text())
        assert not gone(fake)
        process.send_signal(signal.SIGTERM)
        out, err = process.communicate(timeout=10)
        assert process.returncode != 0
        assert "tree64: stopped by signal 15" in err and not out
        for _ in range(100):
            if gone(fake):
                break
            time.sleep(0.05)
        assert gone(fake), f"the fake ngspice {fake} outlived the bench"
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        if fake is not None and not gone(fake):
            os.kill(fake, signal.SIGKILL)


# ---------------------------------------------------------------------------
# Full table
# ---------------------------------------------------------------------------

def full_results(coarse, fine):
    results = {}
    for corner in ("tt", "ss", "step"):
        results[corner, "delay"] = {name: tree64.Delay(1e-10 * (k + 2), 1e-10 * (k + 1.5), (5e-11, 6e-11))
                                    for k, name in enumerate(TREES)}
    for corner in ("tt", "ss"):
        results[corner, "energy"] = {name: 1e-13 * (k + 2) for k, name in enumerate(TREES)}
    results["step", "energy"] = {"mixed": coarse, "kitmux4": 5e-13}
    results["quarter", "energy"] = {"mixed": fine, "kitmux4": 5e-13}
    return results


@pytest.mark.parametrize("coarse, fine, passes", [(1.0099e-13, 1e-13, True), (1.0101e-13, 1e-13, False),
                                                  (0.9901e-13, 1e-13, True), (0.9899e-13, 1e-13, False)])
def test_step_check_limit(coarse, fine, passes):
    checks = dict(tree64.step_checks(full_results(coarse, fine)))
    assert checks[next(text for text in checks if text.startswith("mixed"))] is passes


def test_report_gives_every_tree_and_ratio():
    record = {"commit": "abc1234", "date": "2026-12-20", "jobs": 6, "minutes": 10, "chunks": 4, "vectors": 1000}
    text = tree64.report_text(full_results(1e-13, 1e-13), record)
    assert text.startswith(".. generated by python3 -m whittle.tree64 full")
    for name in TREES:
        assert f"   * - {name}\n" in text
    assert "     - 400.0\n" in text and "     - 0.800\n" in text
    assert "     - 350.0\n" in text and "     - 0.778\n" in text and "     - 50.0 to 60.0\n" in text
    assert "at commit abc1234 on 2026-12-20, which ran 6 ngspice processes at a time and took 10 minutes" in text


@pytest.mark.parametrize("text, message", [
    (None, "no record"),
    ("{", "no record"),
    ('{"commit": "abc1234", "date": "2026-12-20", "jobs": 6, "chunks": 4, "vectors": 1000}', "no record"),
    ('{"commit": "abc1234", "date": "2026-12-20", "jobs": 6, "minutes": "ten", "chunks": 4, "vectors": 1000}',
     "no record"),
    ('{"commit": "abc1234", "date": "2026-12-20", "jobs": 6, "minutes": 10, "chunks": 2, "vectors": 1000}',
     "had 1000 vectors in 2 chunks")])
def test_report_from_logs_needs_a_finished_run(tmp_path, text, message):
    path = tmp_path / "run.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        tree64.read_record(path, 4, 1000)
