# ---------------------------------------------------------------------------
# test_timing.py
# Static timing of the routed block with the select-arc margin
# ---------------------------------------------------------------------------

import os
import re
import shutil

import pytest

from whittle import timing
from whittle.timing import (Inputs, LibraryCell, Margin, Result, TimingError, BLOCK, ROOT,
                            TOP)

CASES = ROOT / "tests" / "cases" / "timing"
REPORT = (CASES / "report_pass.txt").read_text()
LIBERTY = {"tt": ROOT / "lib" / "whittle_tt_1p20V_25C.lib",
           "ss": ROOT / "lib" / "whittle_ss_1p08V_125C.lib"}
MARGIN_LINE = re.compile(r"    /\* select-arc margin .*? \*/\n")
TGMUX = LibraryCell("wt_tgmux2_1", ["S", "S_N"], {"Y": 0.0234}, Margin(0.058283, "sg13g2_inv_1"))


def block_inputs(**changes):
    values = dict(netlist=BLOCK / f"{TOP}.v", spef=BLOCK / f"{TOP}.spef",
                  sdc=BLOCK / f"{TOP}.sdc", lib_dir=ROOT / "lib",
                  pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"),
                  flow_home=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    values.update(changes)
    return Inputs(**values)


def library_copy(folder, edit=lambda corner, text: text):
    """Both corners' Liberty of the library, each passed through edit."""
    folder.mkdir(parents=True, exist_ok=True)
    for corner, path in LIBERTY.items():
        (folder / path.name).write_text(edit(corner, path.read_text()))
    return folder


@pytest.fixture(scope="module")
def locked():
    return timing.corners()


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def result_of(text):
    return Result("tt", timing.parse(text))


def row_line(name, required, actual, slack, status="MET"):
    return f"{name:40}{required:10.6f}  {actual:10.6f}  {slack:10.6f} ({status})"


# ---------------------------------------------------------------------------
# Margin line
# ---------------------------------------------------------------------------

CELL_HEAD = "  cell (case_pass) {\n"
MARGIN_TEXT = "    /* select-arc margin with sg13g2_inv_1 driving the data pins: 0.058283 ns */\n"


def case_cells(margin_line=MARGIN_TEXT):
    text = (CASES / "case_cells.lib").read_text()
    assert CELL_HEAD + MARGIN_TEXT in text
    return text.replace(CELL_HEAD + MARGIN_TEXT, CELL_HEAD + margin_line)


def test_margin_present_and_absent():
    found = timing.margins(case_cells())
    assert found == {"case_pass": Margin(0.058283, "sg13g2_inv_1"), "case_driven": None}


def test_margin_of_the_committed_liberty():
    # The figure is read at test time, because a new characterisation moves it
    text = LIBERTY["tt"].read_text()
    written = re.search(r"cell \(wt_tgmux2_1\) \{\s*/\* select-arc margin [^:]*: ([\d.]+) ns", text)
    assert written, "the typical Liberty gives wt_tgmux2_1 no select-arc margin"
    assert timing.margins(text)["wt_tgmux2_1"].value == float(written.group(1))
    for corner, path in LIBERTY.items():
        cells = {c.name: c for c in timing.library_cells(path)}
        assert cells["wt_tgmux2_1"].passes == {"Y": 0.0234}
        assert cells["wt_tgmux2_1"].selects == ["S", "S_N"]
        for name in ("wt_tmux2i_1", "wt_tgseg8i_1", "wt_selbuf_4"):
            assert cells[name].margin is None and not cells[name].passes


@pytest.mark.parametrize("line, message", [
    ("    /* select-arc margin with sg13g2_inv_1 driving the data pins: 0.05x283 ns */\n",
     "is no delay: '0.05x283'"),
    ("    /* select-arc margin with sg13g2_inv_1 driving the data pins: nan ns */\n",
     "is no delay: 'nan'"),
    ("    /* select-arc margin with sg13g2_inv_1 driving the data pins: -0.058283 ns */\n",
     "is no delay"),
    ("    /* select-arc margin with sg13g2_inv_1 driving the data pins: 0.058283 */\n",
     "does not read"),
    ("    /* select-arc margin: 0.058283 ns */\n", "does not read"),
    ("    area : 1.0;\n" + MARGIN_TEXT, "not at the head of the cell"),
    (MARGIN_TEXT + MARGIN_TEXT, "has 2 margin lines"),
])
def test_garbled_margin(line, message):
    with pytest.raises(TimingError, match=message):
        timing.margins(case_cells(line))


def test_pass_output_without_margin(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(case_cells(""))
    with pytest.raises(TimingError, match=r"case_pass has the pass output Y \(max_capacitance "
                                          r"0.0234 pF\) and no margin line"):
        timing.library_cells(path)


def test_driven_output_at_the_limit_needs_no_margin(tmp_path):
    # 0.3 pF is the driven outputs' limit, and just below it an output counts as a pass output
    path = tmp_path / "case.lib"
    path.write_text(case_cells("").replace("max_capacitance : 0.0234", "max_capacitance : 0.3"))
    assert timing.library_cells(path)[0].passes == {}
    path.write_text(case_cells("").replace("max_capacitance : 0.0234",
                                           "max_capacitance : 0.2999"))
    with pytest.raises(TimingError, match="no margin line"):
        timing.library_cells(path)


def test_margin_without_pass_output(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(case_cells("").replace("max_capacitance : 0.0234", "max_capacitance : 0.3"))
    path.write_text(path.read_text().replace("  cell (case_driven) {\n",
                                             "  cell (case_driven) {\n" + MARGIN_TEXT))
    with pytest.raises(TimingError, match="case_driven carries a select-arc margin without"):
        timing.library_cells(path)


def test_missing_and_garbled_liberty(tmp_path):
    with pytest.raises(TimingError, match="no Liberty"):
        timing.library_cells(tmp_path / "nosuch.lib")
    path = tmp_path / "case.lib"
    path.write_text(case_cells().replace("    pin (S) {\n", "    pin (S) \n"))
    with pytest.raises(TimingError, match="expected"):
        timing.library_cells(path)


# ---------------------------------------------------------------------------
# Corners and files
# ---------------------------------------------------------------------------

def test_kit_liberty_names(locked):
    assert timing.stdcell_liberty(locked["tt"], "/opt/pdk").name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert timing.stdcell_liberty(locked["ss"], "/opt/pdk").name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert locked["tt"].rc == "typical" and locked["ss"].rc == "wcs"


def test_rc_note(locked, tmp_path):
    platform = tmp_path / "platforms" / timing.KIT
    platform.mkdir(parents=True)
    (platform / "IHP_rcx_patterns.rules").write_text("rules\n")
    (platform / "rcx_patterns.rules").symlink_to("IHP_rcx_patterns.rules")
    assert timing.rc_note(locked["tt"], tmp_path) == ""
    assert "one set of rules (IHP_rcx_patterns.rules), not the wcs RC" in \
        timing.rc_note(locked["ss"], tmp_path)
    (platform / "worst.rules").write_text("rules\n")
    assert "holds the rule files IHP_rcx_patterns.rules worst.rules" in \
        timing.rc_note(locked["ss"], tmp_path)


def test_tcl_words_refuse_spaces_and_braces():
    assert timing.tcl_word("/a/b.lib") == "{/a/b.lib}"
    for bad in ("/a b/c.lib", "/a{b", "a\\b", ""):
        with pytest.raises(TimingError, match="cannot be handed to OpenSTA"):
            timing.tcl_word(bad)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_report_reads():
    result = result_of(REPORT)
    assert [result.worst(n).slack for n in timing.SLACKS] == [1.428411, 0.238632, 1.292998, 0.466632]
    assert result.worst("setup").name == "y" and result.worst("hold").group == "clk"
    assert result.passed and not result.violations
    assert [(pin, row.value, row.limit) for pin, _, row in result.pass_rows()] == \
        [("pass0/Y", 0.009076, 0.0234)]
    timing.check(result.report, {"wt_tgmux2_1": TGMUX})


def two_groups(first, second):
    head = "max_delay/setup group clk\n"
    lines = REPORT.splitlines(keepends=True)
    at = lines.index("timing: section setup\n")
    rows = [f"{head}\n                                        Required      Actual\n"
            "Endpoint                                   Delay       Delay       Slack\n"
            "------------------------------------------------------------------------\n"
            + row_line(f"r{k}/D (sg13g2_dfrbpq_1)", 2.0, 2.0 - slack, slack) + "\n\n"
            for k, slack in enumerate((first, second))]
    end = lines.index("timing: section hold\n")
    return "".join(lines[:at + 1] + rows + lines[end:])


@pytest.mark.parametrize("first, second, name", [
    (0.300000, 0.100000, "r1/D"),
    (0.100000, 0.300000, "r0/D"),
])
def test_worst_slack_in_either_order(first, second, name):
    row = result_of(two_groups(first, second)).worst("setup")
    assert (row.slack, row.name) == (0.1, name)


@pytest.mark.parametrize("arrival, slack, status, passed", [
    ("2.000000", "0.000000", "MET", True),
    ("2.000001", "-0.000001", "VIOLATED", False),
])
def test_slack_at_zero_and_just_below(arrival, slack, status, passed):
    old = "y (output)                              2.000000    0.571589    1.428411 (MET)"
    new = f"y (output)                              2.000000    {arrival}    {slack} ({status})"
    result = result_of(REPORT.replace(old, new))
    assert result.worst("setup").slack == float(slack)
    assert result.passed == passed


def test_hold_slack_just_below_zero_fails():
    old = "d_q[33]$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.308392    0.547024    0.238632 (MET)"
    new = "d_q[33]$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.308392    0.308391   -0.000001 (VIOLATED)"
    result = result_of(REPORT.replace(old, new))
    assert not result.passed and result.slack_failures[0][0] == "hold"


@pytest.mark.parametrize("value, slack, status, passed", [
    ("0.023400", "0.000000", "MET", True),
    ("0.023401", "-0.000001", "VIOLATED", False),
])
def test_max_capacitance_at_and_past_the_limit(value, slack, status, passed):
    old = "pass0/Y                                 0.023400    0.009076    0.014324 (MET)"
    new = f"pass0/Y                                 0.023400    {value}    {slack} ({status})"
    result = result_of(REPORT.replace(old, new))
    assert result.passed == passed
    assert [(name, row.name) for name, row in result.violations] == \
        ([] if passed else [("max_capacitance", "pass0/Y")])


def test_fanout_past_the_limit_fails():
    old = "place106/X                                8      7      1 (MET)"
    new = "place106/X                                8      9     -1 (VIOLATED)"
    result = result_of(REPORT.replace(old, new))
    assert [(name, row.value) for name, row in result.violations] == [("max_fanout", 9.0)]


@pytest.mark.parametrize("old, new, message", [
    ("y (output)                              2.000000    0.571589    1.428411 (MET)",
     "y (output)                              2.000000    0.57l589    1.428411 (MET)",
     "setup: unparsed line"),
    ("y (output)                              2.000000    0.571589    1.428411 (MET)",
     "y (output)                              2.000000    0.571589    1.528411 (MET)",
     "is not the difference"),
    ("d_q[14]$_DFF_PN0_/RESET_B               2.507400    0.236041    2.271359 (MET)",
     "d_q[14]$_DFF_PN0_/RESET_B               2.507400    0.236041    2.271359 (ok)",
     "max_slew: unparsed line"),
    ("Pin                                   Limit Fanout  Slack",
     "Pin                                   Limit Load  Slack", "not the column heads"),
    ("max_delay/setup group asynchronous", "min_delay/hold group asynchronous",
     "recovery holds a min_delay/hold report"),
    ("timing: section max_fanout\n", "timing: section max_fanout\nWarning 1: odd\n",
     "OpenSTA: Warning 1: odd"),
    ("timing: margin wt_tgmux2_1 0.058283 1 4", "timing: margin wt_tgmux2_1 0.058283 1",
     "unparsed line 'timing: margin"),
    ("timing: section setup\n", "Startpoint: y\ntiming: section setup\n",
     "unparsed line 'Startpoint: y'"),
    ("timing: end\n", "", "stops before its end"),
    ("timing: annotation Found 0 partially unannotated drivers.\n", "",
     "does not count the drivers without parasitics"),
    ("timing: annotation  clkload0/Y", "timing: annotation Found no drivers",
     "unparsed line 'timing: annotation Found no drivers'"),
    ("timing: end\n", "timing: end\ntiming: end\n", "after the end"),
    ("timing: section removal\n", "timing: section hold\n", "section hold is reported twice"),
])
def test_garbled_report(old, new, message):
    assert old in REPORT
    with pytest.raises(TimingError, match=message):
        timing.parse(REPORT.replace(old, new))


def test_missing_and_empty_sections():
    with pytest.raises(TimingError, match="no section max_fanout"):
        timing.parse(REPORT[:REPORT.index("timing: section max_fanout")] + "timing: end\n")
    empty = re.sub(r"(timing: section setup\n).*?(timing: section hold)", r"\1\2", REPORT,
                   flags=re.S)
    with pytest.raises(TimingError, match="section setup reports nothing"):
        timing.parse(empty)


def test_recovery_may_be_absent():
    text = re.sub(r"(timing: section recovery\n).*?(timing: section removal\n).*?"
                  r"(timing: section max_slew)", r"\1\2\3", REPORT, flags=re.S)
    result = result_of(text)
    assert result.worst("recovery") is None and result.worst("removal") is None
    assert result.passed


@pytest.mark.parametrize("old, new, message", [
    ("0.031109 0.089392", "0.031109 0.147675", "went from 0.031109 to 0.147675"),
    ("timing: margin wt_tgmux2_1 0.058283 1 4", "timing: margin wt_tgmux2_1 0.058284 1 4",
     "took 0.058284 ns as the margin"),
    ("timing: margin wt_tgmux2_1 0.058283 1 4", "timing: margin wt_tgmux2_1 0.058283 1 0",
     "0 arcs counted and 4 listed"),
    ("timing: margin wt_tgmux2_1 0.058283 1 4", "timing: margin wt_tgmux2_1 0.058283 2 4",
     "reached 1 of the 2 instances"),
    ("timing: unannotated clkload0/Y open", "timing: unannotated clkload0/Y connected",
     "no parasitics for the net of clkload0/Y"),
    ("Found 0 partially", "Found 1 partially", "leaves out part of the nets of 1 drivers"),
    ("Found 1 unannotated", "Found 2 unannotated", "2 drivers without parasitics and 1 listed"),
    ("pass0/Y                                 0.023400",
     "pass2/Y                                 0.023400", "no max_capacitance check of the pass output"),
    ("pass0/Y                                 0.023400    0.009076    0.014324",
     "pass0/Y                                 0.300000    0.009076    0.290924",
     "holds pass0/Y to 0.3 pF"),
])
def test_report_that_does_not_time_the_block_as_meant(old, new, message):
    assert old in REPORT
    with pytest.raises(TimingError, match=message):
        timing.check(timing.parse(REPORT.replace(old, new)), {"wt_tgmux2_1": TGMUX})


def test_margin_missing_from_the_complement_pin():
    text = "".join(line for line in REPORT.splitlines(keepends=True)
                   if " pass0 S_N Y " not in line).replace("0.058283 1 4", "0.058283 1 2")
    with pytest.raises(TimingError, match="reached the arcs from S, not from every select pin"):
        timing.check(timing.parse(text), {"wt_tgmux2_1": TGMUX})


def test_margin_without_any_arc():
    text = "".join(line for line in REPORT.splitlines(keepends=True)
                   if not line.startswith("timing: arc")).replace("0.058283 1 4", "0.058283 1 0")
    with pytest.raises(TimingError, match="no select arc|reached 0 of the 1"):
        timing.check(timing.parse(text), {"wt_tgmux2_1": TGMUX})


# ---------------------------------------------------------------------------
# OpenSTA on the routed block
# ---------------------------------------------------------------------------

def test_margin_lands_on_the_select_arcs(locked, tmp_path):
    # The arrival at the end of the worst path through pass0's select pin and
    # its Y edge moves by the margin on max paths and not at all on min paths.
    probes = [("pass0/S", "pass0/Y"), ("pass0/S_N", "pass0/Y")]
    margin = timing.margins(LIBERTY["tt"].read_text())["wt_tgmux2_1"].value
    runs = {apply: timing.run_corner(locked["tt"], block_inputs(), tmp_path / str(apply),
                                     apply_margin=apply, probes=probes)
            for apply in (True, False)}
    assert runs[True].report.margins["wt_tgmux2_1"][2] == 16
    assert runs[False].report.margins["wt_tgmux2_1"][2] == 0

    for start, end in probes:
        for edge in ("rise", "fall"):
            for path, added in (("max", margin), ("min", 0.0)):
                key = (start, end, edge, path)
                moved = (runs[True].report.probes[key].rows[0].value
                         - runs[False].report.probes[key].rows[0].value)
                assert abs(moved - added) <= 0.0005, f"{key}: moved {moved * 1e3:.3f} ps"


def test_block_at_both_corners(tmp_path, capsys):
    status = timing.main(["--out", str(tmp_path)])
    output = capsys.readouterr()
    assert status in (0, 1), output.err
    lines = output.out.splitlines()
    table = [line.split() for line in lines if re.match(r"(tt|ss)\s+-?\d", line)]
    assert [row[0] for row in table] == ["tt", "ss"]
    assert all(row[7:] == ["ns", "on", "16", "arcs", "of", "2", "wt_tgmux2_1"] for row in table)
    assert sum(" max_capacitance " in line and "(wt_tgmux2_1), limit 0.0234 pF" in line
               for line in lines) == 4
    assert any(line.startswith("ss   note: the ss run uses the flow's SPEF") for line in lines)
    assert lines[-1].startswith("timing: pass" if status == 0 else "timing: FAIL")


def test_pass_output_load_just_past_its_limit(locked, tmp_path):
    load = {pin: row.value for pin, _, row in
            timing.run_corner(locked["tt"], block_inputs(), tmp_path / "load").pass_rows()}

    def limit(value):
        def edit(corner, text):
            assert text.count("max_capacitance : 0.0234;") == 1
            return text.replace("max_capacitance : 0.0234;", f"max_capacitance : {value:.6f};")
        return edit

    for value, failing in ((load["pass0/Y"] - 0.000002, {"pass0/Y"}),
                           (load["pass0/Y"] + 0.000002, set())):
        lib_dir = library_copy(tmp_path / f"lib{value}", limit(value))
        result = timing.run_corner(locked["tt"], block_inputs(lib_dir=lib_dir),
                                   tmp_path / f"run{value}")
        failed = {row.name for name, row in result.violations if name == "max_capacitance"}
        assert failed == failing | ({"pass1/Y"} if load["pass1/Y"] > value else set())


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("option, name", [
    ("--netlist", "nosuch.v"),
    ("--spef", "nosuch.spef"),
    ("--sdc", "nosuch.sdc"),
])
def test_missing_block_file(option, name, tmp_path, capsys):
    assert timing.main([option, str(tmp_path / name), "--out", str(tmp_path / "out")]) == 2
    assert f"/{name}" in capsys.readouterr().err


def test_missing_library_liberty(tmp_path, capsys):
    assert timing.main(["--lib", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err
    assert "tt: no Liberty" in err and "ss: no Liberty" in err


def test_missing_kit_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert timing.main(["--corner", "ss", "--out", str(tmp_path / "out")]) == 2
    assert "no kit Liberty" in capsys.readouterr().err


def test_liberty_without_margin_line(tmp_path, capsys):
    lib_dir = library_copy(tmp_path / "lib", lambda corner, text: MARGIN_LINE.sub("", text, 1))
    assert timing.main(["--lib", str(lib_dir), "--out", str(tmp_path / "out")]) == 2
    assert "wt_tgmux2_1 has the pass output Y" in capsys.readouterr().err


def test_garbled_netlist(tmp_path, capsys):
    netlist = tmp_path / "mux64.v"
    netlist.write_text((BLOCK / f"{TOP}.v").read_text().replace("wt_tgmux2_1 pass0", "wt_nosuch pass0"))
    assert timing.main(["--netlist", str(netlist), "--corner", "tt",
                        "--out", str(tmp_path / "out")]) == 2
    assert "sta exited 1: Error" in capsys.readouterr().err


def test_sta_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("sta") is None
    assert timing.main(["--out", str(tmp_path / "out")]) == 2
    assert "sta (OpenSTA) is not on PATH" in capsys.readouterr().err


def test_unknown_corner(tmp_path, capsys):
    assert timing.main(["--corner", "ff", "--out", str(tmp_path)]) == 2
    assert "no locked corner ff" in capsys.readouterr().err
