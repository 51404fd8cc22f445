# ---------------------------------------------------------------------------
# test_netsim.py
# Routed block netlist against the X-driving models
# ---------------------------------------------------------------------------

import re
import shutil

import pytest

from whittle import netsim
from whittle.netsim import Failure, NetsimError, Result, ROOT, Vector

CASES   = ROOT / "tests" / "cases" / "netsim"
ROUTED  = ROOT / "build" / "block" / "mux64.v"
SDC     = ROOT / "build" / "block" / "mux64.sdc"
SOURCE  = ROOT / "block" / "mux64" / "mux64.v"
CELLS   = ROOT / "cells"


@pytest.fixture(scope="module")
def routed_text():
    assert ROUTED.is_file(), f"no routed netlist {ROUTED}, make block writes it"
    return ROUTED.read_text()


@pytest.fixture(scope="module")
def routed_run(tmp_path_factory):
    assert ROUTED.is_file(), f"no routed netlist {ROUTED}, make block writes it"
    return netsim.simulate(ROUTED, SDC, CELLS, tmp_path_factory.mktemp("routed"))


def command(tmp_path, text=None, netlist=None, sdc=SDC, cells=CELLS):
    """Exit status of the command, on a copy of text where one is given."""
    if text is not None:
        netlist = tmp_path / "mux64.v"
        netlist.write_text(text)
    return netsim.main(["--netlist", str(netlist), "--sdc", str(sdc), "--cells", str(cells),
                        "--out", str(tmp_path / "out")])


# ---------------------------------------------------------------------------
# Netlist edits
# ---------------------------------------------------------------------------

def instance_span(text, instance):
    match = re.search(rf"^ \w+ {re.escape(instance)} \(.*?\);", text, re.M | re.S)
    assert match, f"no instance {instance} in the routed netlist"
    return match


def net_of(text, instance, pin):
    found = re.findall(rf"\.{pin}\(([^()]*)\)", instance_span(text, instance).group(0))
    assert len(found) == 1, f"{instance} connects {pin} {len(found)} times"
    return found[0]


def connect(text, instance, moves):
    """The text with pins of one instance moved to other nets."""
    span = instance_span(text, instance)
    block = span.group(0)
    for pin, net in moves.items():
        block, count = re.subn(rf"\.{pin}\([^()]*\)", lambda _: f".{pin}({net})", block)
        assert count == 1
    assert block != span.group(0)
    return text[:span.start()] + block + text[span.end():]


def swap(text, instance, *pins):
    """Nets of pins exchanged in pairs, first with second, third with fourth."""
    nets = {pin: net_of(text, instance, pin) for pin in pins}
    moves = {}
    for a, b in zip(pins[::2], pins[1::2]):
        moves[a], moves[b] = nets[b], nets[a]
    return connect(text, instance, moves)


def before_endmodule(text, statement):
    return text.replace("endmodule", f"{statement}\nendmodule", 1)


# ---------------------------------------------------------------------------
# Routed netlist
# ---------------------------------------------------------------------------

def test_routed_netlist_passes(routed_run):
    result = routed_run.result
    assert routed_run.passed and result.failures == []
    assert routed_run.vectors == netsim.VECTORS == 512
    # reset, the first vector's edge, the vectors and the two-cycle drain
    assert result.checks == netsim.RESET + netsim.VECTORS + netsim.LATENCY - 1 == 515
    assert (routed_run.library, len(routed_run.probes.nets), len(routed_run.probes.pins)) == (20, 8, 30)
    assert routed_run.comparisons == 515 * 40


def test_routed_netlist_command(tmp_path, capsys):
    assert command(tmp_path, netlist=ROUTED) == 0
    out = capsys.readouterr().out
    assert "netsim: pass, 0 failures in 20600 comparisons" in out
    assert "iverilog -gspecify -Ttyp, clock 2.5 ns" in out


def test_pairs_probed_by_name(routed_run):
    assert [(net, net_n) for net, net_n, _, _ in routed_run.probes.nets] == netsim.PAIRS
    assert routed_run.probes.nets[0][2:] == ("dut.\\sel[1] ", "dut.\\sel_n[1] ")
    probed = {(instance.name, pin) for instance, pin, _ in routed_run.probes.pins}
    assert {("segment3", "S0"), ("segment8", "S2"), ("pass1", "S"), ("close", "S")} <= probed


def test_settle_against_specify_sum(routed_run):
    # Longest library path after a clock edge: wt_selbuf_4 A to S, 82 ps,
    # wt_tgseg8i_1 S0 to Y, 254 ps, and segment8 A0 to Y, 231 ps, at most
    # 566 ps with the greater of rise and fall at each stage. Without specify
    # delays it would be 0, and half or twice the delays fall outside.
    assert 0.45 < routed_run.result.settle <= 0.567
    assert routed_run.settled


def test_block_source_agrees(routed_run, tmp_path):
    source = netsim.simulate(SOURCE, SDC, CELLS, tmp_path)
    assert source.passed and source.kit == 0
    assert source.result.settle == routed_run.result.settle
    assert source.probes.nets[0][2:] == ("dut.sel[1]", "dut.sel_n[1]")


@pytest.mark.parametrize("latency", [1, 3])
def test_latency_is_exact(latency, tmp_path):
    run = netsim.simulate(ROUTED, SDC, CELLS, tmp_path, latency=latency)
    assert not run.passed
    assert {failure.signal for failure in run.result.failures} == {"y", "z"}


# ---------------------------------------------------------------------------
# Netlists that must fail
# ---------------------------------------------------------------------------

def test_tied_complement_drives_x(routed_text, tmp_path, capsys):
    text = connect(routed_text, "segment3", {"S0_N": net_of(routed_text, "segment3", "S0")})
    assert command(tmp_path, text) == 1
    out = capsys.readouterr().out
    assert "netsim: FAIL at cycle 0: pins segment3 S0 S0_N on sel[1] sel[1] are 0 0" in out
    assert "on sel[1] sel[1] are 0 0, not complementary, 515 of 515 checks" in out
    assert re.search(r"y is x, expected [01] \(vector \d+\)", out)
    assert "pair sel" not in out and "z is" not in out


def test_swapped_select_nets(routed_text, tmp_path, capsys):
    text = swap(routed_text, "segment5", "S0", "S1")
    assert command(tmp_path, text) == 1
    out = capsys.readouterr().out
    assert re.search(r"pins segment5 S0 S0_N on sel\[2\] sel_n\[1\] are (0 0|1 1)", out)
    assert re.search(r"pins segment5 S1 S1_N on sel\[1\] sel_n\[2\] are (0 0|1 1)", out)
    assert re.search(r"y is x, expected", out)


@pytest.mark.parametrize("instance, pin, output", [
    ("pass1",    "S",  "z"),
    ("segment8", "S2", "y"),
])
def test_exchanged_pair(instance, pin, output, routed_text, tmp_path, capsys):
    # S on the complement net and S_N on the true net stay complementary, so
    # only the data checks can see the inverted select
    text = swap(routed_text, instance, pin, f"{pin}_N")
    assert command(tmp_path, text) == 1
    out = capsys.readouterr().out
    assert re.search(rf"FAIL at cycle \d+: {output} is [01], expected [01] \(vector \d+\)", out)
    assert "not complementary" not in out and " is x" not in out


def test_exchanged_select_levels(routed_text, tmp_path, capsys):
    # Both pairs of one segment moved together keep every pin pair legal
    text = swap(routed_text, "segment6", "S0", "S1", "S0_N", "S1_N")
    assert command(tmp_path, text) == 1
    out = capsys.readouterr().out
    assert re.search(r"FAIL at cycle \d+: y is [01], expected [01]", out)
    assert "not complementary" not in out and "z is" not in out


def test_missing_netlist(tmp_path, capsys):
    assert command(tmp_path, netlist=tmp_path / "mux64.v") == 2
    assert "netsim: error: no routed netlist" in capsys.readouterr().err


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:len(text) // 2],                       "has no module mux64 closed by endmodule"),
    (lambda text: text.replace("module mux64", "module other"), "has no module mux64"),
    (lambda text: text.replace(" wt_tgseg8i_1 ", " "),          "iverilog exited"),
    (lambda text: text.replace(".S2_N(", ".S3_N(", 1),          "iverilog exited"),
    (lambda text: text.replace(" wire \\tsel_n[2] ;", ""),      "declares no net tsel_n[2]"),
    (lambda text: text.replace(" wt_tgmux2_1 ", " wt_nosuch_1 "), "no model for wt_nosuch_1"),
], ids=["truncated", "renamed", "no_cell", "bad_pin", "no_net", "unknown_cell"])
def test_garbled_netlist(edit, message, routed_text, tmp_path, capsys):
    text = edit(routed_text)
    assert text != routed_text
    assert command(tmp_path, text) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("statement, message", [
    ("initial #10 $finish(0);",          "ended without its summary line"),
    ('initial $display("stray");',       "output line 1 is not understood"),
    ("initial $stop;",                   "$stop called at 0"),
    ('initial $fatal(1, "planted");',    "vvp exited 1"),
], ids=["no_summary", "stray_line", "stopped", "fatal"])
def test_testbench_output_not_read(statement, message, routed_text, tmp_path, capsys):
    assert command(tmp_path, before_endmodule(routed_text, statement)) == 2
    assert message in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Tools and models
# ---------------------------------------------------------------------------

def test_without_iverilog(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert command(tmp_path, netlist=ROUTED) == 2
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_without_vvp(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tools))
    assert command(tmp_path, netlist=ROUTED) == 2
    assert "vvp is not on PATH" in capsys.readouterr().err


def test_missing_library_model(tmp_path, capsys):
    cells = tmp_path / "cells"
    for folder in CELLS.iterdir():
        if folder.name != "wt_selbuf_4":
            shutil.copytree(folder, cells / folder.name)
    assert command(tmp_path, netlist=ROUTED, cells=cells) == 2
    assert "no model for wt_selbuf_4, instance buffer_s1" in capsys.readouterr().err


def test_missing_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert command(tmp_path, netlist=ROUTED) == 2
    assert "has no sg13g2_stdcell.v" in capsys.readouterr().err


@pytest.mark.parametrize("sdc, message", [
    (CASES / "case_nosuch.sdc",          "no constraints"),
    (CASES / "case_no_clock.sdc",        "has no create_clock on port clk"),
    (CASES / "case_odd_period.sdc",      "is not an even number of ps"),
    (CASES / "case_symbolic_period.sdc", "$clock_period is not an even number of ps"),
])
def test_unread_clock(sdc, message, tmp_path, capsys):
    assert command(tmp_path, netlist=ROUTED, sdc=sdc) == 2
    assert message in capsys.readouterr().err


def test_clock_of_the_block():
    assert netsim.clock_period(SDC) == 2.5


def test_kit_messages_only_from_the_kit():
    kit = ["/pdk/sg13g2_stdcell.v"]
    text = ("/pdk/sg13g2_stdcell.v:42: sorry: ifnone with an edge-sensitive path is not supported.\n"
            "/pdk/sg13g2_stdcell.v:852: warning: Timing checks are not supported. Delayed "
            "reference and data signals become copies of the original reference and data signals.\n"
            "/other.v:42: sorry: ifnone with an edge-sensitive path is not supported.\n"
            "/pdk/sg13g2_stdcell.v:7: warning: implicit definition of wire 'x'.\n")
    assert netsim.compile_messages(text, kit) == [
        "/other.v:42: sorry: ifnone with an edge-sensitive path is not supported.",
        "/pdk/sg13g2_stdcell.v:7: warning: implicit definition of wire 'x'."]


# ---------------------------------------------------------------------------
# Vectors and schedule
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vector, expected", [
    (Vector(d=1 << 37, s=37, e=0b0100, t=2), (1, 0)),
    (Vector(d=~(1 << 37) & netsim.WORD, s=37, e=0b1011, t=2), (0, 1)),
    (Vector(d=1 << 37, s=36, e=0b0100, t=1), (0, 1)),
    (Vector(d=1 << 63, s=63, e=0b1000, t=3), (1, 0)),
    (Vector(d=1, s=0, e=0b0001, t=0), (1, 0)),
])
def test_function_by_hand(vector, expected):
    assert netsim.function(vector) == expected


def test_sequence_covers_every_select():
    vectors = netsim.sequence()
    assert len(vectors) == 512 and vectors == netsim.sequence()
    assert vectors != netsim.sequence(seed=netsim.SEED + 1)
    for select in range(64):
        words = {v.d for v in vectors if v.s == select}
        assert 1 << select in words and ~(1 << select) & netsim.WORD in words
    for quad in range(4):
        words = {v.e for v in vectors if v.t == quad}
        assert 1 << quad in words and ~(1 << quad) & 0xF in words
    assert len({v.s for v in vectors[:64]}) > 32


def test_sequence_too_short():
    with pytest.raises(NetsimError, match="127 vectors do not hold the 128"):
        netsim.sequence(127)


def test_schedule_alignment():
    vectors = [Vector(1 << k, k, 1 << (k % 4), k % 4) for k in range(3)]
    rows = netsim.schedule(vectors)
    assert len(rows) == 2 + 3 + 2 - 1
    assert [(r.release, r.vector) for r in rows[:3]] == [(0, netsim.ZERO), (1, vectors[0]),
                                                        (1, vectors[1])]
    # reset values, then the zero state of the registers, then each vector two edges later
    assert [(r.y, r.z, r.source) for r in rows] == [(0, 0, None), (0, 0, None), (0, 1, None),
                                                    (1, 0, 0), (1, 0, 1), (1, 0, 2)]
    assert rows[3].vector == vectors[2]
    assert rows[3].word() == (1 << 78) | (0b100 << 14) | (2 << 8) | (0b100 << 4) | (2 << 2) | 0b10


# ---------------------------------------------------------------------------
# Testbench output
# ---------------------------------------------------------------------------

def output(lines, windows=None, failures=None, checks=515):
    """Lines of a finished testbench around the given failure lines."""
    windows = [400] * (checks + 1) if windows is None else windows
    count = len(lines) if failures is None else failures
    return (lines + [f"settle {ps}" for ps in windows]
            + [f"summary checks {checks} failures {count}"])


@pytest.mark.parametrize("lines", [
    ["fail 7 y x 1", "fail 9 pair sel[1] sel_n[1] 0 0", "fail 3 z 0 1"],
    ["fail 3 z 0 1", "fail 9 pair sel[1] sel_n[1] 0 0", "fail 7 y x 1"],
])
def test_first_failure_in_either_order(lines):
    result = netsim.read_output(output(lines), 515)
    assert result.first == Failure(3, "z", "0", "1")
    assert [failure.cycle for failure, _ in result.signals()] == [3, 7, 9]


def test_first_of_each_signal():
    lines = ["fail 5 pins segment3 S0 S0_N 0 0", "fail 2 pins segment3 S0 S0_N 0 0",
             "fail 4 y x 0"]
    signals = netsim.read_output(output(lines), 515).signals()
    assert [(f.cycle, f.signal, count) for f, count in signals] == [
        (2, "pins segment3 S0 S0_N", 2), (4, "y", 1)]


@pytest.mark.parametrize("windows, slowest", [
    ([300, 0, 550, 549, 420], 2),
    ([300, 0, 549, 550, 420], 3),
    ([300, 550, 0, 420, 550], 1),
])
def test_slowest_window_in_either_order(windows, slowest):
    result = netsim.read_output(output([], windows, checks=4), 4)
    assert result.slowest == slowest and result.settle == 0.550


@pytest.mark.parametrize("lines, message", [
    ([],                                          "ended without its summary line"),
    (["fail 3 y x 1"] + ["settle 400"] * 516,     "ended without its summary line"),
    (output(["fail 3 y q 1"]),                    "line 1 is not understood"),
    (output(["WARNING: bench.v:1: $readmemh: Not enough words"], failures=0),
     "line 1 is not understood"),
    (output([]) + ["fail 3 y x 1"],               "follows the summary"),
    (output(["fail 3 y x 1"], failures=0),        "counts 0 failures against 1"),
    (output([], checks=514),                      "made 514 checks, not 515"),
    (output([], windows=[400] * 515),             "timed 515 clock windows, not 516"),
    (output(["settle 0.4"], failures=0),          "line 1 is not understood"),
])
def test_garbled_output(lines, message):
    with pytest.raises(NetsimError, match=re.escape(message)):
        netsim.read_output(lines, 515)


@pytest.mark.parametrize("settle, settled", [(1249, True), (1250, False)])
def test_settle_limit(settle, settled, routed_run):
    run = netsim.Run(routed_run.netlist, routed_run.probes, 2.5, 512, routed_run.rows,
                     Result(515, [400, settle, 0], []), 20, 188)
    assert run.settled == settled and run.passed == settled
