# ---------------------------------------------------------------------------
# test_characterise.py
# Characteriser arcs, picks, limits, failures and hand checks
# ---------------------------------------------------------------------------

import itertools
import re
import shutil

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
    inputs = [f"A{k}" for k in range(8)] + ["S0", "S1", "S2"]
    arc = next(a for a in characterise.arcs(SEGMENT, inputs)
               if a.pin == "S1" and a.sense == "positive_unate")
    terms = arc.when.split("|")
    assert len(terms) == 4
    assert "(A0&!A2&!S0&!S2)" in terms and "(A5&!A7&S0&S2)" in terms
    assert len(arc.states) == 4 and all(state["S1"] == 0 for state in arc.states)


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
    assert characterise.lef_area(SIZE) == pytest.approx(5.4432)
    (tmp_path / "bad.lef").write_text("MACRO case_inv\n  SIZE 1.44 ;\nEND case_inv\n")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        characterise.lef_area(tmp_path / "bad.lef")
    with pytest.raises(CharacteriseError, match="no LEF"):
        characterise.lef_area(tmp_path / "none.lef")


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

def run_case(tmp_path, extracted, cells=("case_inv",)):
    out = tmp_path / "lib"
    status = characterise.main([*cells, "--corner", "tt", "--extracted", str(extracted),
                                "--out", str(out), "--work", str(tmp_path / "work"),
                                "--workers", "1"])
    return status, out


@pytest.fixture
def inverter_case(monkeypatch):
    monkeypatch.setitem(characterise.DESIGNS, "case_inv", INVERTING)
    monkeypatch.setattr(characterise, "lef_area", lambda path: 5.4432)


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
