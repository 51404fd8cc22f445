# ---------------------------------------------------------------------------
# test_characterise.py
# Characteriser arcs, picks, limits, failures and hand checks
# ---------------------------------------------------------------------------

import itertools
import re
import shutil
from pathlib import Path

import pytest

from whittle import characterise, liberty, spice
from whittle.characterise import CharacteriseError, Design, Edge, EdgeResult
from whittle.spice import ROOT

CASES = ROOT / "tests" / "cases"
INVERTER = CASES / "drive" / "case_inv_inside_high.spice"
SIZE = CASES / "characterise" / "case_size.lef"
TT = spice.corners()["tt"]

TGMUX = characterise.DESIGNS["wt_tgmux2_1"]
SEGMENT = characterise.DESIGNS["wt_tgseg8i_1"]
INVERTING = Design({"Y": "!A"}, kohm=4.0)


def library(corner):
    return liberty.read(ROOT / characterise.LIB_FILES[corner])


def table(cell, pin, related, kind, corner="tt", when=""):
    group = library(corner).one("cell", cell).one("pin", pin)
    for timing in group.find("timing"):
        if (timing.attributes["related_pin"] == related
                and timing.attributes.get("when", "") == when):
            return timing.one(kind)
    raise AssertionError(f"no {related} arc of {cell}")


# ---------------------------------------------------------------------------
# Functions and arcs
# ---------------------------------------------------------------------------

def test_segment_function_selects_by_index():
    function = characterise.expression(SEGMENT.functions["Y"])
    for select, word in itertools.product(range(8), (0x00, 0xff, 0xa5, 0x5a, 0x01, 0x80)):
        state = {f"A{k}": word >> k & 1 for k in range(8)}
        state.update({f"S{k}": select >> k & 1 for k in range(3)})
        assert function(state) == (not word >> select & 1)


@pytest.mark.parametrize("text, message", [
    ("A &",   "ends early"),
    ("(A",    "open bracket"),
    ("A B",   "left over"),
    ("A % B", "unknown sign"),
    ("& A",   "where a name belongs"),
])
def test_garbled_function(text, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.expression(text)


def test_tgmux_arcs():
    found = {(arc.pin, arc.sense): arc for arc in characterise.arcs(TGMUX, ["A0", "A1", "S"])}
    assert sorted(found) == [("A0", "positive_unate"), ("A1", "positive_unate"),
                             ("S", "negative_unate"), ("S", "positive_unate")]
    assert found[("A0", "positive_unate")].when == ""
    assert found[("S", "positive_unate")].when == "!A0&A1"
    assert found[("S", "negative_unate")].when == "A0&!A1"
    assert {tuple(sorted(s.items())) for s in found[("A0", "positive_unate")].states} == {
        (("A0", 0), ("A1", 0), ("S", 0)), (("A0", 0), ("A1", 1), ("S", 0))}


def test_segment_select_arc_names_every_routing():
    arc = next(a for a in characterise.arcs(SEGMENT, SEGMENT_INPUTS)
               if a.pin == "S1" and a.sense == "positive_unate")
    terms = arc.when.split("|")
    assert len(terms) == 4
    assert "(A0&!A2&!S0&!S2)" in terms and "(A5&!A7&S0&S2)" in terms
    assert all(state["S1"] == 0 for state in arc.states)


# ---------------------------------------------------------------------------
# Side-state classes
# ---------------------------------------------------------------------------

SEGMENT_INPUTS = [f"A{k}" for k in range(8)] + ["S0", "S1", "S2"]


def moving(states, fixed):
    """Inputs that differ between the states, and the ones that never do."""
    differ = {name for name in states[0] if len({state[name] for state in states}) > 1}
    return differ, {name: states[0][name] for name in fixed}


def test_segment_arc_class_counts():
    found = {(arc.pin, arc.sense): len(arc.states)
             for arc in characterise.arcs(SEGMENT, SEGMENT_INPUTS)}
    assert all(found[(f"A{k}", "negative_unate")] == 8 for k in range(8))
    for pin, count in (("S0", 64), ("S1", 16), ("S2", 4)):
        assert found[(pin, "positive_unate")] == found[(pin, "negative_unate")] == count


def test_segment_data_arc_classes_differ_in_the_siblings_only():
    # A5's path passes A4 at the first level, the node of A6 and A7 at the
    # second and the node of A0 to A3 at the third
    arc = next(a for a in characterise.arcs(SEGMENT, SEGMENT_INPUTS) if a.pin == "A5")
    differ, fixed = moving(arc.states, ["S0", "S1", "S2", "A5"])
    assert differ == {"A4", "A7", "A1"}
    assert fixed == {"S0": 1, "S1": 0, "S2": 1, "A5": 0}
    assert all(state[name] == 0 for state in arc.states for name in ("A0", "A2", "A3", "A6"))


def test_select_arc_siblings_before_and_after_the_edge():
    # S1 with S0 = 1 and S2 = 0 switches Y from A1 to A3, and the third level's
    # sibling moves from A5 to A7 with it
    assert characterise.near(SEGMENT, "S1", {"S0": 1, "S2": 0}) == {"A1", "A3", "A5", "A7"}
    assert characterise.near(SEGMENT, "S2", {"S0": 0, "S1": 1}) == {"A2", "A6"}
    assert characterise.near(SEGMENT, "A6", {"S0": 0, "S1": 1, "S2": 1}) == {"A7", "A4", "A2"}


def test_cell_without_a_tree_keeps_every_state():
    gate = Design({"Y": "!(A&B&C)"})
    arc = next(a for a in characterise.arcs(gate, ["A", "B", "C"]) if a.pin == "A")
    assert arc.states == [{"A": 0, "B": 1, "C": 1}]
    either = Design({"Y": "!(A&(B|C))"})
    arc = next(a for a in characterise.arcs(either, ["A", "B", "C"]) if a.pin == "A")
    assert len(arc.states) == 3


def test_kit_mux_classes():
    mux4 = characterise.KIT_DESIGNS["sg13g2_mux4_1"]
    inputs = ["A0", "A1", "A2", "A3", "S0", "S1"]
    found = {(arc.pin, arc.sense): len(arc.states) for arc in characterise.arcs(mux4, inputs)}
    assert found[("A2", "positive_unate")] == 4
    assert found[("S0", "positive_unate")] == 8 and found[("S1", "negative_unate")] == 2


def test_cover_is_exact():
    names = ["A", "B", "C", "D"]
    wanted = lambda s: s["A"] or (s["B"] and not s["C"])
    states = [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=4)]
    cubes = characterise.cover([s for s in states if wanted(s)], names)
    assert sorted(characterise.cube_text(c, names) for c in cubes) == ["A", "B&!C"]


def test_quiet_states_hold_the_output():
    states = characterise.quiet_states(TGMUX, ["A0", "A1", "S"], "S")
    assert states and all(s["A0"] == s["A1"] and s["S"] == 0 for s in states)
    assert characterise.quiet_states(INVERTING, ["A"], "A") == []


# ---------------------------------------------------------------------------
# Slowest side state
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delays, expected", [
    ([(0.10, 0.20), (0.20, 0.20)], 1),
    ([(0.20, 0.20), (0.10, 0.20)], 0),
    ([(0.30, 0.05), (0.10, 0.20)], 0),
    ([(0.10, 0.20), (0.30, 0.05)], 1),
    ([(0.10, 0.10), (0.10, 0.10)], 0),
])
def test_slowest_side_state(delays, expected):
    assert characterise.slowest(delays) == expected


def test_slowest_of_no_state_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.slowest([])


# ---------------------------------------------------------------------------
# Delay and slew cover
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("figures, chosen, expected", [
    ([(0.100, 0.100), (0.1021, 0.100)], [0], [0, 1]),
    ([(0.100, 0.100), (0.1019, 0.100)], [0], [0]),
    ([(0.100, 0.100), (0.100, 0.1021)], [0], [0, 1]),
    ([(0.1021, 0.100), (0.100, 0.100)], [1], [1, 0]),
    ([(0.100, 0.130), (0.120, 0.100), (0.110, 0.100)], [2], [2, 1, 0]),
    ([(0.120, 0.130), (0.100, 0.100)], [1], [1, 0]),
    ([(0.100, 0.100), (0.120, 0.100), (0.120, 0.100)], [0], [0, 1]),
    ([(0.100, 0.100), (0.120, 0.100), (0.100, 0.120)], [0, 1], [0, 1, 2]),
])
def test_widen(figures, chosen, expected):
    assert characterise.widen(figures, chosen) == expected


def test_widen_of_no_state_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.widen([], [0])


# The first class has the greater delay sum in every case
@pytest.mark.parametrize("delays, slews, expected", [
    ([(0.100, 0.120), (0.1021, 0.100)], [(0.05, 0.05), (0.05, 0.05)], [0, 1]),
    ([(0.100, 0.120), (0.1019, 0.100)], [(0.05, 0.05), (0.05, 0.05)], [0]),
    ([(0.120, 0.100), (0.100, 0.1021)], [(0.05, 0.05), (0.05, 0.05)], [0, 1]),
    ([(0.100, 0.120), (0.0900, 0.100)], [(0.05, 0.05), (0.06, 0.05)], [0, 1]),
    ([(0.130, 0.100), (0.100, 0.110), (0.100, 0.105)],
     [(0.05, 0.05), (0.05, 0.05), (0.06, 0.05)], [0, 1, 2]),
    ([(0.130, 0.100), (0.100, 0.110), (0.100, 0.105)],
     [(0.05, 0.05), (0.06, 0.05), (0.05, 0.05)], [0, 1]),
])
def test_cover_classes_at_one_point(delays, slews, expected):
    assert characterise.cover_classes([(delays, slews)]) == expected


# The second point adds the class whose delay or slew passes there alone
EVEN = [(0.05, 0.05)] * 3


@pytest.mark.parametrize("second, expected", [
    (([(0.020, 0.020), (0.020, 0.020), (0.0205, 0.020)], EVEN), [0, 2]),
    (([(0.020, 0.020), (0.020, 0.020), (0.0203, 0.020)], EVEN), [0]),
    (([(0.020, 0.020), (0.020, 0.0205), (0.020, 0.020)], EVEN), [0, 1]),
    (([(0.020, 0.020)] * 3, [(0.05, 0.05), (0.05, 0.06), (0.05, 0.05)]), [0, 1]),
    (([(0.030, 0.020), (0.020, 0.020), (0.020, 0.020)], EVEN), [0]),
])
def test_cover_classes_at_two_points(second, expected):
    first = ([(0.100, 0.100), (0.090, 0.100), (0.100, 0.090)], EVEN)
    assert characterise.cover_classes([first, second]) == expected


@pytest.mark.parametrize("points, message", [
    ([],                                                        "no probe point"),
    ([([(0.1, 0.1)], [(0.05, 0.05), (0.05, 0.05)])],             "different classes"),
    ([([(0.1, 0.1)], [(0.05, 0.05)]),
      ([(0.1, 0.1), (0.1, 0.1)], [(0.05, 0.05), (0.05, 0.05)])], "different classes"),
])
def test_cover_of_unmatched_probes_fails(points, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.cover_classes(points)


def grid_of(rise, fall, delay=(0.05, 0.05)):
    return [[EdgeResult(delay=list(delay), slew=[rise, fall], energy=[0.001, 0.001])
             for _ in characterise.LOADS] for _ in characterise.SLEWS]


@pytest.mark.parametrize("picked, other", [
    ((0.040, 0.030), (0.030, 0.040)),
    ((0.030, 0.040), (0.040, 0.030)),
    ((0.030, 0.030), (0.040, 0.040)),
    ((0.040, 0.040), (0.030, 0.030)),
])
def test_tables_take_the_greater_delay_and_slew_of_the_grids(picked, other):
    arc = characterise.Arc("Y", "A0", "positive_unate", "", [])
    grids = [grid_of(0.040, 0.030, delay=picked), grid_of(0.030, 0.040, delay=other)]
    tables = characterise.assemble(arc, grids)
    assert tables["timing"]["rise_transition"].values[3][3] == 0.040
    assert tables["timing"]["fall_transition"].values[0][6] == 0.040
    assert tables["timing"]["cell_rise"].values[3][3] == 0.040
    assert tables["timing"]["cell_fall"].values[6][0] == 0.040


def test_energy_comes_from_the_first_grid():
    arc = characterise.Arc("Y", "A0", "positive_unate", "", [])
    grids = [grid_of(0.04, 0.04), grid_of(0.04, 0.04)]
    for row in grids[1]:
        for point in row:
            point.energy = [0.002, 0.002]
    tables = characterise.assemble(arc, grids)
    assert tables["power"]["rise_power"].values[3][3] == 0.001


@pytest.mark.parametrize("kind, cover, grids, expected", [
    ("slew",  [(0.040, 0.030)], [(0.040, 0.030), (0.044, 0.030)], 0.1),
    ("slew",  [(0.040, 0.030)], [(0.044, 0.030), (0.040, 0.030)], 0.1),
    ("slew",  [(0.040, 0.030)], [(0.040, 0.030), (0.040, 0.033)], 0.1),
    ("slew",  [(0.040, 0.030), (0.044, 0.033)], [(0.040, 0.030), (0.044, 0.033)], 0.0),
    ("delay", [(0.040, 0.030)], [(0.040, 0.030), (0.044, 0.030)], 0.1),
    ("delay", [(0.040, 0.030)], [(0.044, 0.030), (0.040, 0.030)], 0.1),
    ("delay", [(0.040, 0.030)], [(0.040, 0.030), (0.040, 0.033)], 0.1),
    ("delay", [(0.040, 0.030), (0.044, 0.033)], [(0.040, 0.030), (0.044, 0.033)], 0.0),
])
def test_shortfall(kind, cover, grids, expected):
    # the figure that is not compared stays equal in every grid
    def grid(figures):
        return grid_of(*figures) if kind == "slew" else grid_of(0.05, 0.05, delay=figures)
    found = characterise.shortfall([grid(c) for c in cover], [grid(g) for g in grids], kind)
    assert found == pytest.approx(expected)


def test_shortfall_of_no_grid_fails():
    with pytest.raises(CharacteriseError, match="no grid"):
        characterise.shortfall([], [grid_of(0.04, 0.03)], "slew")


def test_shortfall_of_an_unknown_figure_fails():
    with pytest.raises(CharacteriseError, match="no figure 'energy'"):
        characterise.shortfall([grid_of(0.04, 0.03)], [grid_of(0.04, 0.03)], "energy")


@pytest.mark.parametrize("charges, expected", [
    ([(0.002, 0.003), (0.004, 0.001)], (0.004, 0.003, 0.0025)),
    ([(0.004, 0.001), (0.002, 0.003)], (0.004, 0.003, 0.0025)),
    ([(0.007, 0.007), (0.002, 0.002)], (0.007, 0.007, 0.007)),
])
def test_capacitance_takes_the_greatest_charge(charges, expected):
    assert characterise.capacitance(charges) == pytest.approx(expected)


def test_capacitance_of_no_run_fails():
    with pytest.raises(CharacteriseError, match="no run"):
        characterise.capacitance([])


@pytest.mark.parametrize("differences, expected", [
    ([0.010, 0.030], 0.030),
    ([0.030, 0.010], 0.030),
    ([-0.002, 0.001], 0.001),
])
def test_margin_takes_the_greatest_difference(differences, expected):
    assert characterise.margin(differences) == expected


def test_margin_of_no_arc_fails():
    with pytest.raises(CharacteriseError, match="no select arc"):
        characterise.margin([])


@pytest.mark.parametrize("text, message", [
    (None, "no extracted netlist"),
    (".subckt sg13g2_inv_1 Y A B VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=1u\n"
     ".ends sg13g2_inv_1\n", "not A Y VDD VSS"),
])
def test_margin_driver_must_be_an_inverter(tmp_path, text, message):
    driver = tmp_path / "sg13g2_inv_1.spice"
    if text is not None:
        driver.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.margin_deck("wt_tgmux2_1", INVERTER, ["Y", "A0", "A1", "S", "S_N", "VDD", "VSS"],
                                 ["A0", "A1", "S", "S_N"], ["Y"], ["A0", "A1"], TT,
                                 spice.kit()[1], driver)


# ---------------------------------------------------------------------------
# Measurements of one edge
# ---------------------------------------------------------------------------

NAMES = ["d1", "t1", "d2", "t2", "y1", "y2", "e1", "k1", "q1", "e2", "k2", "q2"]


def measured(y1=0.0, y2=1.2, delay=50e-12, energy=(-2e-15, -1e-15), leak=-1e-10):
    """Numbers of an inverter edge: input rises, Y falls and then rises again."""
    return dict(d1=delay, t1=40e-12, d2=delay, t2=45e-12, y1=y1, y2=y2,
                e1=energy[0], k1=leak, q1=-3e-15, e2=energy[1], k2=leak, q2=3e-15)


def result(numbers, passes=(), load=0.1):
    edge = Edge("A", {"A": 0}, 0.0186, {"Y": load}, "Y", "negative_unate")
    return characterise.edge_result(edge, [numbers[n] for n in NAMES], NAMES, [1e-9, 1e-9],
                                    INVERTING, TT, passes)


@pytest.mark.parametrize("y1, y2, settled", [
    (0.0239, 1.1761, True),
    (0.0241, 1.2,    False),
    (0.0,    1.1759, False),
])
def test_settling_limit(y1, y2, settled):
    if settled:
        assert isinstance(result(measured(y1, y2)), EdgeResult)
    else:
        with pytest.raises(CharacteriseError, match="not settled"):
            result(measured(y1, y2))


def test_negative_delay_fails():
    with pytest.raises(CharacteriseError, match="not positive"):
        result(measured(delay=-1e-12))


def test_energy_leaves_out_leakage_and_the_loads_charge():
    # 1 fJ of internal energy on each edge, and C VDD^2 more while Y rises
    vdd, load = TT.vdd, 0.1
    numbers = measured(energy=(-1e-15 / vdd, -(1e-15 + load * 1e-12 * vdd ** 2) / vdd), leak=0.0)
    driven = result(numbers, load=load)
    assert driven.energy == pytest.approx([1e-3, 1e-3])
    passed = result(numbers, passes=("Y",), load=load)
    assert passed.energy == pytest.approx([1e-3, 1e-3 + load * vdd ** 2])

    leaking = result(measured(energy=(-1e-15 / vdd, -1e-15 / vdd), leak=-1e-7), load=load)
    assert leaking.energy[0] == pytest.approx(1e-3 - vdd * 1e-7 * 1e-9 * 1e12)


def test_area_from_lef(tmp_path):
    assert characterise.lef_area(SIZE, "case_inv") == pytest.approx(5.4432)
    (tmp_path / "bad.lef").write_text("MACRO case_inv\n  SIZE 1.44 ;\nEND case_inv\n")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        characterise.lef_area(tmp_path / "bad.lef", "case_inv")
    with pytest.raises(CharacteriseError, match="no MACRO case_buf"):
        characterise.lef_area(SIZE, "case_buf")
    with pytest.raises(CharacteriseError, match="no LEF"):
        characterise.lef_area(tmp_path / "none.lef", "case_inv")


def test_area_of_a_kit_cell_from_the_kit_lef():
    # SIZE 4.8 BY 3.78 in the kit's LEF, the figure of README section 10.2
    lef = characterise.kit_lef(spice.KIT, ["sg13g2_mux2_1"])
    assert characterise.lef_area(lef, "sg13g2_mux2_1") == pytest.approx(18.144)
    assert characterise.lef_area(lef, "sg13g2_mux4_1") > characterise.lef_area(lef, "sg13g2_mux2_1")


def test_pin_charge_over_swing():
    edge = result(measured())
    assert edge.pin == pytest.approx([3e-15 / TT.vdd * 1e12, 3e-15 / TT.vdd * 1e12])


@pytest.mark.parametrize("lines, message", [
    (["R0 1 2"],              "no line R0 of 3 numbers"),
    (["R0 1 2 3", "R0 1 2 3"], "no line R0 of 3 numbers"),
    ([],                      "no line R0 of 3 numbers"),
    (["R0 1 2 three"],        "no number"),
])
def test_unparsed_measurement_line(lines, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.values(lines, "R0", 3)


# ---------------------------------------------------------------------------
# Failures write no Liberty
# ---------------------------------------------------------------------------

def run_case(tmp_path, extracted, cells=("case_inv",), workers=1, out="lib"):
    out = tmp_path / out
    status = characterise.main([*cells, "--corner", "tt", "--extracted", str(extracted),
                                "--out", str(out), "--work", str(tmp_path / "work"),
                                "--workers", str(workers)])
    return status, out


@pytest.fixture
def inverter_case(monkeypatch):
    monkeypatch.setitem(characterise.DESIGNS, "case_inv", INVERTING)
    monkeypatch.setattr(characterise, "lef_area", lambda path, cell: 5.4432)


def test_missing_netlist_writes_no_liberty(tmp_path, inverter_case):
    status, out = run_case(tmp_path, tmp_path)
    assert status == 2 and not out.exists()


@pytest.mark.parametrize("text", [
    ".subckt case_inv Y A VDD VSS\nX0 Y A VSS VSS nokit_nmos w=1u l=1u\n.ends case_inv\n",
    ".subckt case_inv Y A VDD VSS\n",
    "* nothing\n",
])
def test_garbled_netlist_writes_no_liberty(tmp_path, inverter_case, text):
    (tmp_path / "case_inv.spice").write_text(text)
    status, out = run_case(tmp_path, tmp_path)
    assert status == 2 and not out.exists()


def test_ports_that_do_not_fit_the_design(tmp_path, monkeypatch):
    monkeypatch.setitem(characterise.DESIGNS, "case_inv", TGMUX)
    shutil.copy(INVERTER, tmp_path / "case_inv.spice")
    text = (tmp_path / "case_inv.spice").read_text().replace("case_inv_inside_high", "case_inv")
    (tmp_path / "case_inv.spice").write_text(text)
    with pytest.raises(CharacteriseError, match="do not fit"):
        characterise.characterise("case_inv", TT, tmp_path / "case_inv.spice", SIZE, tmp_path)


def test_failed_ngspice_run_writes_no_liberty(tmp_path, inverter_case, monkeypatch):
    # A kit whose .spiceinit loads no OSDI leaves the PSP models undefined
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / "models").symlink_to(spice.kit()[1])
    (kit / ".spiceinit").write_text("* no osdi\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    text = INVERTER.read_text().replace("case_inv_inside_high", "case_inv")
    (tmp_path / "case_inv.spice").write_text(text)
    status, out = run_case(tmp_path, tmp_path)
    assert status == 2 and not out.exists()


def test_ngspice_missing(tmp_path, inverter_case, monkeypatch):
    text = INVERTER.read_text().replace("case_inv_inside_high", "case_inv")
    (tmp_path / "case_inv.spice").write_text(text)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice is not on PATH"):
        characterise.characterise("case_inv", TT, tmp_path / "case_inv.spice", SIZE, tmp_path)


def test_measurement_that_ngspice_cannot_make_fails(tmp_path, inverter_case, monkeypatch):
    # An inverter characterised as a buffer waits for a rise that never comes
    monkeypatch.setitem(characterise.DESIGNS, "case_inv", Design({"Y": "A"}))
    text = INVERTER.read_text().replace("case_inv_inside_high", "case_inv")
    (tmp_path / "case_inv.spice").write_text(text)
    status, out = run_case(tmp_path, tmp_path)
    assert status == 2 and not out.exists()


# ---------------------------------------------------------------------------
# A small grid from netlist to Liberty
# ---------------------------------------------------------------------------

def test_inverter_grid_to_liberty(tmp_path, inverter_case, monkeypatch):
    monkeypatch.setattr(characterise, "SLEWS", [0.0186, 0.3294])
    monkeypatch.setattr(characterise, "LOADS", [0.001, 0.0648])
    text = INVERTER.read_text().replace("case_inv_inside_high", "case_inv")
    (tmp_path / "case_inv.spice").write_text(text)
    status, out = run_case(tmp_path, tmp_path)
    assert status == 0

    cell = liberty.read(out / "whittle_tt_1p20V_25C.lib").one("cell", "case_inv")
    assert float(cell.attributes["area"]) == 5.4432
    assert len(cell.find("leakage_power")) == 2
    timing = cell.one("pin", "Y").one("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    rise = liberty.values(timing.one("cell_rise"))
    fall = liberty.values(timing.one("cell_fall"))
    # the PMOS is the weaker device, so a rising Y is the slower edge
    assert all(r > f > 0 for r, f in zip(rise[0], fall[0]))
    assert rise[0][1] > 2 * rise[0][0]

    # the same grid split over three processes
    status, split = run_case(tmp_path, tmp_path, workers=3, out="split")
    assert status == 0
    name = "whittle_tt_1p20V_25C.lib"
    assert (split / name).read_text() == (out / name).read_text()


# ---------------------------------------------------------------------------
# Hand calculations against the committed Liberty
# ---------------------------------------------------------------------------

# Oxide thickness of sg13_lv_nmos and sg13_lv_pmos in the kit's PSP cards
EPSILON_OX = 3.9 * 8.854e-12           # F/m
TOX_N      = 2.2404e-9                 # m
TOX_P      = 1.9704e-9                 # m


def test_selbuf_input_capacitance_against_gate_area():
    # The first inverter is four standard widths, 2.96 and 4.48 um by 0.13 um
    gate = EPSILON_OX / TOX_N * 2.96e-6 * 0.13e-6 + EPSILON_OX / TOX_P * 4.48e-6 * 0.13e-6
    pin = library("tt").one("cell", "wt_selbuf_4").one("pin", "A")
    measured_pf = float(pin.attributes["capacitance"])
    assert 0.7 < measured_pf / (gate * 1e12) < 1.4


def test_tgmux_margin_against_rc_estimate():
    # The driver's pull-up of README section 6.1 charges the largest load and
    # the output node, which the A0 capacitance takes in, through the on TG
    text = (ROOT / characterise.LIB_FILES["tt"]).read_text()
    found = re.search(r"cell \(wt_tgmux2_1\) \{\s*/\* select-arc margin [^:]*: ([\d.]+) ns", text)
    assert found, "the typical Liberty gives wt_tgmux2_1 no select-arc margin"
    pin = library("tt").one("cell", "wt_tgmux2_1").one("pin", "A0")
    load = characterise.PASS_MAX_LOAD + float(pin.attributes["capacitance"])
    estimate = 0.693 * 4084 * load * 1e-3
    assert 0.5 < float(found.group(1)) / estimate < 1.2


def test_tmux_delay_against_rc_estimate():
    # ln 2 times the switching resistance of README section 6.1 times the load
    load = 0.3e-12
    fall_ns = 0.693 * 3030 * load * 1e9
    rise_ns = 0.693 * 4270 * load * 1e9
    rise = liberty.values(table("wt_tmux2i_1", "Y", "A0", "cell_rise"))[0][-1]
    fall = liberty.values(table("wt_tmux2i_1", "Y", "A0", "cell_fall"))[0][-1]
    assert rise / rise_ns == pytest.approx(1.0, abs=0.15)
    assert fall / fall_ns == pytest.approx(1.0, abs=0.15)


# ---------------------------------------------------------------------------
# Side-state slews through the whole characteriser, with a stand-in ngspice
# ---------------------------------------------------------------------------

CASE_MUX = Design({"Y": characterise.mux(["S"], ["A0", "A1"], False)}, tree=("S",),
                  data=("A0", "A1"), kohm=4.0)
CASE_MUX_NETLIST = (".subckt case_mux Y A0 A1 S VDD VSS\n"
                    "X0 Y A0 VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                    ".ends case_mux\n")


class StandIn:
    """A session that answers each edge from the levels of A1, as a table says."""

    slews = {}                         # level of A1: (first, second) edge slew in s
    delays = {}                        # the same for delay

    def __init__(self, deck_text, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.closed = False

    def send(self, commands):
        levels, moved, names, tag = {}, None, [], None
        for command in commands:
            words = command.split()
            if command.startswith("alter @v"):
                pin = command[len("alter @v"):command.index("[")].upper()
                points = [float(w) for w in command[command.index("= [") + 3:-1].split()]
                levels[pin] = points[1] > 0
                if len(points) > 4:
                    moved = pin
            elif words[:2] == ["meas", "tran"]:
                names.append(words[2])
            elif words[:1] == ["echo"]:
                tag = words[1]
            elif words[:2] == ["dc", "vindex"]:
                count = int(words[3]) + 1
                rows = ["index leak"] + [f"{k} 1e-9" for k in range(count)]
                (self.folder / "leakage.txt").write_text("\n".join(rows) + "\n")
                return []
        function = characterise.expression(CASE_MUX.functions["Y"])
        high = function(dict(levels, **{moved: 1}))
        low = function(dict(levels, **{moved: 0}))
        slew = self.slews[levels["A1"]] if moved == "A0" else (40e-12, 40e-12)
        delay = self.delays[levels["A1"]] if moved == "A0" else (50e-12, 50e-12)
        numbers = {"d1": delay[0], "d2": delay[1],
                   "t1": slew[0], "t2": slew[1], "y1": 1.2 * high, "y2": 1.2 * low}
        return [f"{tag} " + " ".join(f"{numbers.get(name, 0.0):g}" for name in names)]

    def close(self):
        self.closed = True


def stand_in_arc(tmp_path, monkeypatch, slews, delays):
    """The A0 timing group of the stand-in mux on a two by two grid."""
    monkeypatch.setattr(characterise, "Session", StandIn)
    monkeypatch.setattr(StandIn, "slews", slews)
    monkeypatch.setattr(StandIn, "delays", delays)
    monkeypatch.setattr(characterise, "SLEWS", [0.0186, 0.3294])
    monkeypatch.setattr(characterise, "LOADS", [0.001, 0.0648])
    (tmp_path / "case_mux.spice").write_text(CASE_MUX_NETLIST)
    lef = tmp_path / "case_mux.lef"
    lef.write_text(SIZE.read_text().replace("case_inv", "case_mux"))

    cell = characterise.characterise("case_mux", TT, tmp_path / "case_mux.spice", lef,
                                     tmp_path / "work", design=CASE_MUX)
    return next(t for t in next(p for p in cell.pins if p.name == "Y").timings
                if t.related == "A0")


@pytest.mark.parametrize("slews", [
    {0: (40e-12, 30e-12), 1: (30e-12, 40e-12)},
    {0: (30e-12, 40e-12), 1: (40e-12, 30e-12)},
    {0: (30e-12, 30e-12), 1: (40e-12, 40e-12)},
    {0: (40e-12, 40e-12), 1: (30e-12, 30e-12)},
])
def test_table_covers_the_slew_of_both_side_states(tmp_path, monkeypatch, slews):
    # A1 = 0 has the greater delay in every case, so its grid gives the delays
    timing = stand_in_arc(tmp_path, monkeypatch, slews,
                          {0: (50e-12, 50e-12), 1: (45e-12, 45e-12)})
    for kind in ("rise_transition", "fall_transition"):
        assert timing.tables[kind].values == [[pytest.approx(0.040)] * 2] * 2
    assert timing.tables["cell_rise"].values == [[pytest.approx(0.050)] * 2] * 2


# A1 = 0 has the greater delay sum in the first two cases, and A1 = 1 the
# slower second edge
@pytest.mark.parametrize("delays", [
    {0: (50e-12, 40e-12), 1: (44e-12, 44e-12)},
    {0: (44e-12, 44e-12), 1: (50e-12, 40e-12)},
    {0: (50e-12, 50e-12), 1: (40e-12, 40e-12)},
    {0: (40e-12, 40e-12), 1: (50e-12, 50e-12)},
])
def test_table_covers_the_delay_of_both_side_states(tmp_path, monkeypatch, delays):
    timing = stand_in_arc(tmp_path, monkeypatch, {0: (40e-12, 40e-12), 1: (40e-12, 40e-12)},
                          delays)
    for kind, edge in (("cell_rise", 0), ("cell_fall", 1)):
        slowest = max(state[edge] for state in delays.values()) * 1e9
        assert timing.tables[kind].values == [[pytest.approx(slowest)] * 2] * 2


# ---------------------------------------------------------------------------
# Shared runs
# ---------------------------------------------------------------------------

def test_a_failed_run_stops_the_runs_after_it(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "Session", StandIn)
    runner = characterise.Runner(1)
    ran = []

    def call(number):
        def run(session):
            if number == 1:
                raise CharacteriseError("case run failed")
            ran.append(number)
        return run

    tasks = [(("case", "tt", "grid"), "", tmp_path, "case", "grid", call(k)) for k in range(4)]
    with pytest.raises(CharacteriseError, match="case run failed"):
        runner.map(tasks)
    with pytest.raises(CharacteriseError, match="another run failed"):
        runner.map(tasks[2:])
    runner.shutdown()
    assert ran == [0]


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit", "sg13g2_mux2_1"],          "kit nokit is not under PDK_ROOT"),
    (["--kit", spice.KIT, "sg13g2_mux16_1"],       f"kit {spice.KIT} has no cell sg13g2_mux16_1"),
    (["--kit", spice.KIT, "sg13g2_nand2_1"],       "no design entry for kit cell sg13g2_nand2_1"),
])
def test_kit_run_that_cannot_start(tmp_path, capsys, arguments, message):
    status = characterise.main([*arguments, "--out", str(tmp_path / "kit"),
                                "--work", str(tmp_path / "work")])
    assert status == 2 and message in capsys.readouterr().err
    assert not (tmp_path / "kit").exists()


def test_kit_whose_models_the_characteriser_does_not_run(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match=f"runs the models of {spice.KIT} only"):
        characterise.kit_lef("nokit", ["sg13g2_mux2_1"])


def test_kit_library_is_never_the_whittle_library(tmp_path):
    text = liberty.write(characterise.library(TT, [], kit=spice.KIT), characterise.GENERATOR)
    assert "library (sg13g2_tt)" in text and "never part of their library" in text


# ---------------------------------------------------------------------------
# sg13g2_mux2_1 against plain transients
# ---------------------------------------------------------------------------

KIT_NETLISTS = ROOT / "build" / "extracted"


def plain_edges(tmp_path, cell, a1, slew_ns, load_pf):
    """Slews and delays of the output at tt while A0 rises and falls with S = 0, from
    a batch deck of its own, each given for the output's rise and then its fall."""
    netlist = KIT_NETLISTS / f"{cell}.spice"
    ports = spice.read_ports(netlist, cell)
    output = "x" if "X" in ports else "y"
    design = characterise.KIT_DESIGNS.get(cell) or characterise.DESIGNS[cell]
    function = characterise.expression(design.functions[output.upper()])
    inverting = not function({"A0": 1, "A1": 0, "S": 0})
    up, down = ("fall", "rise") if inverting else ("rise", "fall")

    # each edge gets 1 ns after its ramp to settle
    ramp = slew_ns / 0.6
    second = 0.1 + ramp + 1.0
    stop = second + ramp + 1.0
    models = spice.kit()[1]
    deck = "\n".join([
        f"plain transient of {cell}, A1 = {a1}",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        ".temp 25",
        f".include {netlist}",
        f"x1 {' '.join(port.lower() for port in ports)} {cell}",
        "vvdd vdd 0 1.2",
        "vvss vss 0 0",
        "vs s 0 0",
        *(["vs_n s_n 0 1.2"] if "S_N" in ports else []),
        f"va1 a1 0 {1.2 * a1:g}",
        f"va0 a0 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6g}n 1.2 {second:.6g}n 1.2 "
        f"{second + ramp:.6g}n 0)",
        f"c{output} {output} 0 {load_pf}p",
        f".tran 0.1p {stop:.6g}n 0 1p",
        f".meas tran rise trig v({output}) val=0.24 rise=1 targ v({output}) val=0.96 rise=1",
        f".meas tran fall trig v({output}) val=0.96 fall=1 targ v({output}) val=0.24 fall=1",
        f".meas tran up trig v(a0) val=0.6 {up}=1 targ v({output}) val=0.6 rise=1",
        f".meas tran down trig v(a0) val=0.6 {down}=1 targ v({output}) val=0.6 fall=1",
        ".end", ""])
    log = spice.run(deck, tmp_path / f"plain_{cell}_{a1}", "plain")
    found = {name: float(value) * 1e9 for name, value in
             re.findall(r"^(rise|fall|up|down)\s*=\s*([-+\d.eE]+)", log, re.M)}
    assert sorted(found) == ["down", "fall", "rise", "up"], "the plain deck measured no edge"
    return (found["rise"], found["fall"]), (found["up"], found["down"])


def test_kit_mux2_data_arc_covers_both_side_states(tmp_path, monkeypatch):
    # The whole cell runs at the one grid point
    slew, load = 0.0186, 0.001
    monkeypatch.setattr(characterise, "SLEWS", [slew])
    monkeypatch.setattr(characterise, "LOADS", [load])
    netlist = KIT_NETLISTS / "sg13g2_mux2_1.spice"
    lef = characterise.kit_lef(spice.KIT, ["sg13g2_mux2_1"])
    cell = characterise.characterise("sg13g2_mux2_1", TT, netlist, lef, tmp_path / "work",
                                     design=characterise.KIT_DESIGNS["sg13g2_mux2_1"])
    timing = next(t for t in next(p for p in cell.pins if p.name == "X").timings
                  if t.related == "A0")
    table = [timing.tables[f"{edge}_transition"].values[0][0] for edge in ("rise", "fall")]
    delay = [timing.tables[f"cell_{edge}"].values[0][0] for edge in ("rise", "fall")]

    plain = [plain_edges(tmp_path, "sg13g2_mux2_1", a1, slew, load) for a1 in (0, 1)]
    slews = [edges[0] for edges in plain]
    assert abs(slews[1][0] / slews[0][0] - 1) > 0.05, "the A1 states no longer differ in slew"
    for edge in (0, 1):
        worst = max(state[edge] for state in slews)
        assert all(table[edge] >= 0.98 * state[edge] for state in slews)
        assert table[edge] <= 1.02 * worst

    # each delay is that of the slower state on its own edge
    for edge in (0, 1):
        slower = max(edges[1][edge] for edges in plain)
        assert abs(delay[edge] / slower - 1) < 0.02, \
            f"edge {edge}: the table gives {delay[edge] * 1e3:.1f} ps, the slower state {slower * 1e3:.1f} ps"


# ---------------------------------------------------------------------------
# wt_tmux2i_1 against plain transients
# ---------------------------------------------------------------------------

def test_tmux_falling_delay_is_that_of_the_slower_a1_state(tmp_path):
    # A1 high gives the greater sum of rising and falling delay, and A1 low
    # the slower fall of Y
    slew, load = 0.3294, 0.001
    point = characterise.SLEWS.index(slew), characterise.LOADS.index(load)
    listed = liberty.values(table("wt_tmux2i_1", "Y", "A0", "cell_fall"))[point[0]][point[1]]
    falls = [plain_edges(tmp_path, "wt_tmux2i_1", a1, slew, load)[1][1] for a1 in (0, 1)]
    assert abs(falls[0] / falls[1] - 1) > 0.05, "the A1 states no longer differ in delay"
    slower = max(falls)
    assert abs(listed / slower - 1) <= 0.05, \
        f"the table gives {listed * 1e3:.1f} ps, the slower A1 state {slower * 1e3:.1f} ps"


def test_tgmux_rising_delay_at_the_slowest_ramp(tmp_path):
    # The bare TG output follows a slow ramp smoothly, and the table must not
    # take the measure between coarse time points
    slew, load = 2.5074, 0.001
    point = characterise.SLEWS.index(slew), characterise.LOADS.index(load)
    listed = liberty.values(table("wt_tgmux2_1", "Y", "A0", "cell_rise"))[point[0]][point[1]]
    slower = max(plain_edges(tmp_path, "wt_tgmux2_1", a1, slew, load)[1][0] for a1 in (0, 1))
    assert abs(listed / slower - 1) <= 0.05, \
        f"the table gives {listed * 1e3:.1f} ps, plain transients {slower * 1e3:.1f} ps"


@pytest.mark.parametrize("output, slew, limit", [
    ("Y", 2.5074, characterise.PASS_STEP),
    ("Y", 0.0186, characterise.PASS_STEP),
    ("",  2.5074, None),
])
def test_time_step_limit_on_a_pass_output(output, slew, limit):
    edge = Edge("A0", {"A0": 0, "A1": 0, "S": 0}, slew, {"Y": 0.001}, output,
                "positive_unate" if output else "")
    commands, _, _ = characterise.edge_commands(edge, TGMUX, ["A0", "A1", "S", "S_N"], TT,
                                                TGMUX.kohm, "R0")
    words = next(c for c in commands if c.startswith("tran ")).split()
    stop, found = float(words[2]), float(words[4])
    assert found == pytest.approx(limit if limit else stop / 10, rel=1e-5)
