# ---------------------------------------------------------------------------
# test_crosscheck.py
# OpenSTA against ngspice on the S1 path, parts and failures
# ---------------------------------------------------------------------------

import contextlib
import io
import re
import shutil
import subprocess

import pytest

from whittle import crosscheck, liberty, spice
from whittle.crosscheck import CrosscheckError, Delay, Event, Route
from whittle.spice import ROOT

CASES = ROOT / "tests" / "cases" / "crosscheck"
# The case parasitics are written into build/, because SPEF is never committed
SPEF = ROOT / "build" / "cases" / "crosscheck" / "mux64.spef"
CELLS = ("wt_selbuf_4", "wt_tgseg8i_1", "sg13g2_dfrbpq_1")
VDD = 1.2

# Parasitics of the case netlist, in the routed block's names
PARASITICS = """\
*SPEF "ieee 1481-1999"
*DESIGN "mux64"
*DATE ""
*VENDOR "whittle-tree"
*PROGRAM "tests/test_crosscheck.py"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 sel\\[1\\]
*2 sel_n\\[1\\]
*3 mid_n\\[0\\]
*4 tree_y
*5 buffer_s1
*6 segment0
*7 segment8
*8 y\\$_DFF_PN0_

*PORTS
clk I
y O

*D_NET *1 0.020
*CONN
*I *5:S O *D wt_selbuf_4
*I *6:S0 I *D wt_tgseg8i_1
*CAP
1 *5:S 0.002
2 *1:1 0.008
3 *1:2 0.006
4 *6:S0 0.002
5 *1:1 *2:1 0.002
*RES
1 *5:S *1:1 40
2 *1:1 *1:2 60
3 *1:2 *6:S0 30
*END

*D_NET *2 0.020
*CONN
*I *5:S_N O *D wt_selbuf_4
*I *6:S0_N I *D wt_tgseg8i_1
*CAP
1 *5:S_N 0.002
2 *2:1 0.008
3 *2:2 0.006
4 *6:S0_N 0.002
5 *1:1 *2:1 0.002
*RES
1 *5:S_N *2:1 40
2 *2:1 *2:2 60
3 *2:2 *6:S0_N 30
*END

*D_NET *3 0.0046
*CONN
*I *6:Y O *D wt_tgseg8i_1
*I *7:A0 I *D wt_tgseg8i_1
*I *7:A1 I *D wt_tgseg8i_1
*I *7:A2 I *D wt_tgseg8i_1
*I *7:A3 I *D wt_tgseg8i_1
*I *7:A4 I *D wt_tgseg8i_1
*I *7:A5 I *D wt_tgseg8i_1
*I *7:A6 I *D wt_tgseg8i_1
*I *7:A7 I *D wt_tgseg8i_1
*CAP
1 *6:Y 0.001
2 *3:1 0.002
3 *7:A0 0.0002
4 *7:A1 0.0002
5 *7:A2 0.0002
6 *7:A3 0.0002
7 *7:A4 0.0002
8 *7:A5 0.0002
9 *7:A6 0.0002
10 *7:A7 0.0002
*RES
1 *6:Y *3:1 40
2 *3:1 *7:A0 20
3 *3:1 *7:A1 20
4 *3:1 *7:A2 20
5 *3:1 *7:A3 20
6 *3:1 *7:A4 20
7 *3:1 *7:A5 20
8 *3:1 *7:A6 20
9 *3:1 *7:A7 20
*END

*D_NET *4 0.001
*CONN
*I *7:Y O *D wt_tgseg8i_1
*I *8:D I *D sg13g2_dfrbpq_1
*CAP
1 *7:Y 0.0004
2 *4:1 0.0004
3 *8:D 0.0002
*RES
1 *7:Y *4:1 40
2 *4:1 *8:D 40
*END
"""


@pytest.fixture(scope="session", autouse=True)
def case_parasitics():
    SPEF.parent.mkdir(parents=True, exist_ok=True)
    SPEF.write_text(PARASITICS)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    run = subprocess.run(["signoff", "extract", "signoff/whittle.toml", *CELLS, "--to", str(folder)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"signoff extract failed: {run.stdout}{run.stderr}"
    return folder


def run(tmp_path, cells, **change):
    """main on the two-segment case, with its exit status, output and error."""
    files = {"netlist": CASES / "mux64.v", "spef": SPEF,
             "sdc": CASES / "mux64.sdc", "extracted": cells, "out": tmp_path / "out"}
    files.update(change)
    argv = [word for key, value in files.items()
            for word in (f"--{key}", *str(value).split(" "))]
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = crosscheck.main(argv)
    return status, out.getvalue(), err.getvalue()


@pytest.fixture(scope="module")
def case(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("case")
    status, out, err = run(folder, extracted)
    return status, out, err, folder / "out"


# ---------------------------------------------------------------------------
# Two-segment case
# ---------------------------------------------------------------------------

ROW = re.compile(r"^(rise|fall)\s+(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)$", re.M)


def test_case_prints_one_row_per_edge(case):
    status, out, err, _ = case
    assert status == 0, err
    rows = ROW.findall(out)
    assert [row[0] for row in rows] == ["rise", "fall"]
    for edge, segment, sta, simulated, ps, percent in rows:
        assert segment == "segment0"
        assert float(sta) > 0 and float(simulated) > 0
        assert float(ps) == pytest.approx(float(sta) - float(simulated), abs=0.11)
        assert float(percent) == pytest.approx(float(ps) / float(simulated) * 100, abs=0.2)
    assert "SPEF RC networks of sel[1], sel_n[1], mid_n[0], tree_y" in out


def test_select_load_against_hand_sum(case):
    # sel[1] of the case SPEF holds 2 + 8 + 6 + 2 fF to ground and 2 fF coupled
    # to sel_n[1], and drives S0 of one wt_tgseg8i_1, whose capacitance the hand
    # sum takes from the committed typical Liberty. STA adds the same figures.
    # ngspice's charge over swing sees the pin's own charge, which the Liberty
    # takes with S0_N switching at the same instant, so it is held to 0.75 to
    # 1.25 of it. A lost pin or a SPEF read in fF instead of pF falls outside.
    status, out, err, _ = case
    assert status == 0, err
    pin = liberty.read(crosscheck.LIBRARY_LIBERTY).one("cell", "wt_tgseg8i_1").one("pin", "S0")
    hand = 20.0 + float(pin.attributes["capacitance"]) * 1e3
    line = re.search(r"^  sel\[1\]: STA pins ([\d.]+) fF and wire ([\d.]+) fF, ngspice charge "
                     r"over swing ([\d.]+) fF with A rising, ([\d.]+) fF with A falling$", out, re.M)
    assert line, out
    pins, wire, rising, falling = (float(value) for value in line.groups())
    assert pins + wire == pytest.approx(hand, rel=0.01)
    for charge in (rising, falling):
        assert 0.75 < charge / hand < 1.25, f"{charge} fF against {hand} fF"


def test_stuck_output_fails_without_a_table(tmp_path, extracted):
    folder = tmp_path / "stuck"
    folder.mkdir()
    for cell in ("wt_selbuf_4", "sg13g2_dfrbpq_1"):
        shutil.copy(extracted / f"{cell}.spice", folder)
    shutil.copy(CASES / "stuck" / "wt_tgseg8i_1.spice", folder)
    status, out, err = run(tmp_path, folder, extracted=folder)
    assert status == 2
    assert "D does not toggle on the select rise" in err
    assert not ROW.search(out)


# ---------------------------------------------------------------------------
# Events, picks and waveforms
# ---------------------------------------------------------------------------

def test_edges_at_d_of_each_select_edge_and_pattern():
    events = [e for e in crosscheck.schedule([3]) if e.select]
    found = [(e.pattern, e.select, e.output) for e in events]
    assert found == [((0, 1), "rise", "rise"), ((0, 1), "fall", "fall"),
                     ((1, 0), "rise", "fall"), ((1, 0), "fall", "rise")]
    assert all(e.index == 3 for e in events)


def test_schedule_settles_each_change_for_one_window():
    events = crosscheck.schedule([0, 5])
    starts = [e.start for e in events]
    assert starts == pytest.approx([k * crosscheck.WINDOW for k in range(12)])
    assert [e.index for e in events] == [0] * 6 + [5] * 6


def routes(rise_index=1, fall_index=1):
    return {"rise": Route("rise", 0.0, "rise", "segment1", rise_index, []),
            "fall": Route("fall", 0.0, "rise", "segment1", fall_index, [])}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_select_edges_and_patterns(order):
    found = [Delay("rise", "rise", (0, 1), 1, 540e-12),
             Delay("rise", "fall", (1, 0), 1, 654e-12),
             Delay("fall", "fall", (0, 1), 1, 579e-12),
             Delay("fall", "rise", (1, 0), 1, 663e-12),
             Delay("rise", "fall", (1, 0), 0, 700e-12)]
    worst = crosscheck.worst(found[::order], routes())
    assert (worst["rise"].select, worst["rise"].delay) == ("fall", 654e-12)
    assert (worst["fall"].select, worst["fall"].delay) == ("rise", 663e-12)


def test_worst_takes_the_input_of_each_edge():
    found = [Delay("rise", "rise", (0, 1), 0, 600e-12), Delay("rise", "rise", (0, 1), 1, 500e-12),
             Delay("fall", "rise", (1, 0), 0, 500e-12), Delay("fall", "rise", (1, 0), 1, 600e-12)]
    worst = crosscheck.worst(found, routes(rise_index=1, fall_index=0))
    assert worst["rise"].delay == 500e-12 and worst["fall"].delay == 500e-12
    with pytest.raises(CrosscheckError, match="no ngspice delay to a rise at D through input A2"):
        crosscheck.worst(found, routes(rise_index=2))


def waves(d_levels, a_moves=True):
    """A ramp on A at 0.1 ns and D moving between levels at 0.5 ns, 1 ns window."""
    times = [0.0, 0.1e-9, 0.2e-9, 0.5e-9, 0.7e-9, 1.0e-9]
    a = [0.0, 0.0, VDD, VDD, VDD, VDD] if a_moves else [0.0] * 6
    start, end = d_levels
    d = [start, start, start, start, end, end]
    return times, {"a": a, "d": d}


@pytest.fixture
def one_window(monkeypatch):
    monkeypatch.setattr(crosscheck, "WINDOW", 1.0e-9)
    return [Event(0.0, 0, (0, 1), "rise")]


def test_delay_from_synthetic_waves(one_window):
    times, vectors = waves((0.0, VDD))
    found = crosscheck.delays(times, vectors, one_window, ["a", "d"], VDD)
    assert len(found) == 1 and found[0].edge == "rise"
    assert found[0].delay == pytest.approx(0.6e-9 - 0.15e-9)


@pytest.mark.parametrize("levels", [(0.0, 0.0), (VDD, VDD), (0.0, 0.9 * VDD), (VDD, 0.0)])
def test_output_that_does_not_toggle_fails(levels, one_window):
    times, vectors = waves(levels)
    with pytest.raises(CrosscheckError, match="D does not toggle"):
        crosscheck.delays(times, vectors, one_window, ["a", "d"], VDD)


def test_missing_crossing_fails(one_window):
    times, vectors = waves((0.0, VDD), a_moves=False)
    with pytest.raises(CrosscheckError, match="no 50% crossing of A"):
        crosscheck.delays(times, vectors, one_window, ["a", "d"], VDD)


def test_output_before_its_select_fails(one_window):
    times, vectors = waves((0.0, VDD))
    times = times[:-1] + [0.8e-9, 0.9e-9, 1.0e-9]
    vectors = {"a": [0.0] * 6 + [VDD, VDD], "d": vectors["d"][:-1] + [VDD] * 3}
    with pytest.raises(CrosscheckError, match="D crosses 50% before A"):
        crosscheck.delays(times, vectors, one_window, ["a", "d"], VDD)


def test_charge_over_swing_of_a_square_current():
    # 1 mA for 10 ps into a net swung by 1.2 V is 10 fC, 8.33 fF
    times = [0.0, 0.2e-9, 0.2e-9 + 1e-15, 0.21e-9, 0.21e-9 + 1e-15, 1.0e-9]
    current = [0.0, 0.0, 1e-3, 1e-3, 0.0, 0.0]
    events = [Event(0.0, 0, (0, 1), "rise")]
    found = crosscheck.charge(times, {"i": current}, events, "i", VDD)
    assert found["rise"] == pytest.approx(10e-15 / VDD, rel=1e-3)


@pytest.mark.parametrize("text, message", [
    (None, "ngspice wrote no crosscheck.txt"),
    (" time v(a)\n 0 0\n", "does not head its columns"),
    (" time v(a) v(d)\n 0 0 0\n 1e-9 0\n", "line 3 has 2 values"),
    (" time v(a) v(d)\n 0 0 0\n 1e-9 0 nan?\n", "is no number"),
    (" time v(a) v(d)\n 1e-9 0 0\n 0 0 0\n", "no rising time axis"),
])
def test_garbled_waves(text, message, tmp_path):
    data = tmp_path / "crosscheck.txt"
    if text is not None:
        data.write_text(text)
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_waves(data, ["v(a)", "v(d)"])


# ---------------------------------------------------------------------------
# Liberty thresholds
# ---------------------------------------------------------------------------

def test_ramp_from_library_thresholds():
    found = crosscheck.thresholds(crosscheck.LIBRARY_LIBERTY)
    assert found == {"rise": (0.2, 0.8), "fall": (0.2, 0.8)}
    assert crosscheck.ramp(60e-12, found["rise"]) == pytest.approx(100e-12)


@pytest.mark.parametrize("old, new, message", [
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;",
     "slew_derate_from_library 0.5, the ramp assumes 1"),
    ("slew_lower_threshold_pct_rise : 20;", "", "gives no slew_lower_threshold_pct_rise"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 10;",
     "fall slew thresholds 0.2 and 0.1"),
])
def test_garbled_thresholds(old, new, message, tmp_path):
    text = crosscheck.LIBRARY_LIBERTY.read_text()[:2000]
    assert old in text
    liberty = tmp_path / "case.lib"
    liberty.write_text(text.replace(old, new))
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.thresholds(liberty)
    with pytest.raises(CrosscheckError, match="no Liberty"):
        crosscheck.thresholds(tmp_path / "nosuch.lib")


# ---------------------------------------------------------------------------
# SPEF
# ---------------------------------------------------------------------------

NETS = ["sel[1]", "sel_n[1]", "mid_n[0]", "tree_y"]


def test_case_spef_with_coupling_grounded():
    found = crosscheck.read_spef(SPEF, NETS)
    select = found["sel[1]"]
    assert select.total == pytest.approx(20e-15)
    assert select.capacitance == pytest.approx(20e-15)
    assert select.ground["*1:1"] == pytest.approx(10e-15)
    assert len(select.resistors) == 3
    assert select.pins == {"*5:S": ("buffer_s1", "S"), "*6:S0": ("segment0", "S0")}
    assert found["tree_y"].pins["*8:D"] == ("y$_DFF_PN0_", "D")


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *1 0.020", "*D_NET *1 0.040", "add up to 20.0000 fF, its total is 40.0000 fF"),
    ("3 *1:2 0.006\n", "3 *1:2\n", "is not understood"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF", "no C unit that is understood"),
    ("3 *1:2 *6:S0 30", "3 *1:2 *9:1 30", "joins \\*1:2 and \\*9:1"),
    ("2 *1:1 *1:2 60\n", "", "leaves \\*1:2 \\*6:S0 without a resistor path"),
    ("*END\n\n*D_NET *4", "\n*D_NET *4", "opens a net that is not closed"),
    ("*4 tree_y", "*4 tree_z", "has no \\*D_NET of tree_y"),
    ("*PORTS\n", "*PORTS\nstray\n", "line \\d+ is not understood"),
    ("*DIVIDER /", "*DIVIDER .", "no \\*DIVIDER / and \\*DELIMITER :"),
])
def test_garbled_spef(old, new, message, tmp_path):
    text = (SPEF).read_text()
    assert old in text
    spef = tmp_path / "case.spef"
    spef.write_text(text.replace(old, new, 1))
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_spef(spef, NETS)


def test_missing_spef_fails(tmp_path, extracted):
    status, out, err = run(tmp_path, extracted, spef=tmp_path / "nosuch.spef")
    assert status == 2 and "no nosuch.spef" in err and not ROW.search(out)
    with pytest.raises(CrosscheckError, match="no SPEF"):
        crosscheck.read_spef(tmp_path / "nosuch.spef", NETS)


def test_spef_that_sta_cannot_annotate_fails(tmp_path, extracted):
    spef = tmp_path / "case.spef"
    spef.write_text((SPEF).read_text().replace("*6 segment0", "*6 segment9"))
    status, out, err = run(tmp_path, extracted, spef=spef)
    assert status == 2 and "sta exited" in err and not ROW.search(out)


# ---------------------------------------------------------------------------
# STA records
# ---------------------------------------------------------------------------

@pytest.fixture
def records(case):
    return (case[3] / "sta.txt").read_text()


@pytest.mark.parametrize("old, new, message", [
    ("\nend", "\nstray line\nend", "record \\d+ is not understood: 'stray line'"),
    ("\nend", "", "stop before their end"),
    ("slew rise ", "slew rise x", "is no number"),
    ("\nslew fall", "\nslope fall", "is not understood"),
])
def test_garbled_records(records, old, new, message):
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_records(records.replace(old, new, 1))


def test_path_without_a_point_fails(records):
    timing = crosscheck.read_records("\n".join(line for line in records.splitlines()
                                               if not line.startswith("point fall")
                                               or "segment0/Y" not in line))
    assert crosscheck.route(timing, "rise").segment == "segment0"
    with pytest.raises(CrosscheckError, match="is not A, select net, first segment"):
        crosscheck.route(timing, "fall")


def test_sta_and_spef_wire_must_agree(records, tmp_path):
    timing = crosscheck.read_records(records)
    pins, wire = timing.loads["sel[1]"]
    timing.loads["sel[1]"] = (pins, 2 * wire)
    paths = {edge: crosscheck.route(timing, edge) for edge in crosscheck.EDGES}
    with pytest.raises(CrosscheckError, match="STA has 40.0000 fF of wire on sel\\[1\\]"):
        crosscheck.simulate(timing, paths, SPEF, tmp_path, {}, tmp_path)


# ---------------------------------------------------------------------------
# Missing inputs and tools
# ---------------------------------------------------------------------------

def test_missing_netlists_fail(tmp_path, extracted):
    status, _, err = run(tmp_path, extracted, netlist=tmp_path / "nosuch.v")
    assert status == 2 and "no nosuch.v" in err

    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in ("wt_selbuf_4", "sg13g2_dfrbpq_1"):
        shutil.copy(extracted / f"{cell}.spice", folder)
    status, out, err = run(tmp_path, extracted, extracted=folder)
    assert status == 2 and not ROW.search(out)
    assert "no extracted netlist" in err and "signoff extract signoff/whittle.toml wt_tgseg8i_1" in err


def test_liberty_files_with_other_thresholds_fail(tmp_path, extracted):
    liberty = tmp_path / "case.lib"
    liberty.write_text(crosscheck.LIBRARY_LIBERTY.read_text().replace(
        "slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;"))
    status, out, err = run(tmp_path, extracted, liberty=f"{crosscheck.KIT_LIBERTY} {liberty}")
    assert status == 2 and "differ in their slew thresholds" in err and not ROW.search(out)


def test_sta_missing(tmp_path, extracted, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, err = run(tmp_path, extracted)
    assert status == 2 and "sta (OpenSTA) is not on PATH" in err


def test_ngspice_missing(tmp_path, extracted, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "sta").symlink_to(shutil.which("sta"))
    monkeypatch.setenv("PATH", str(tools))
    status, out, err = run(tmp_path, extracted)
    assert status == 2 and "ngspice is not on PATH" in err and not ROW.search(out)


def test_ngspice_error_fails(tmp_path, extracted, monkeypatch):
    # A kit whose .spiceinit loads no OSDI leaves the PSP models undefined
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / "models").symlink_to(spice.kit()[1])
    (kit / ".spiceinit").write_text("* no osdi\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    status, out, err = run(tmp_path, extracted)
    assert status == 2 and "ngspice exited 1: Error" in err and not ROW.search(out)
