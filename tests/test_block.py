# ---------------------------------------------------------------------------
# test_block.py
# Every row cell instantiated in block/mux64
# ---------------------------------------------------------------------------

import re

import pytest

from whittle import block
from whittle.block import BlockError, ROOT

CASES = ROOT / "tests" / "cases" / "block"


def configuration(folder, cells, entries=""):
    path = folder / "whittle.toml"
    listed = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(f"[library]\ncells = [{listed}]\n\n{entries}")
    return path


def run(*arguments):
    return block.main([str(argument) for argument in arguments])


# ---------------------------------------------------------------------------
# The block
# ---------------------------------------------------------------------------

def test_block_instantiates_every_row_cell(capsys):
    assert run() == 0
    assert "instantiates all" in capsys.readouterr().out


def test_block_counts():
    found = block.instances()
    assert found["wt_tgseg8i_1"] == 9
    assert found["wt_selbuf_4"] == 8


def test_new_row_cell_without_instance_fails(tmp_path, capsys):
    cells = block.row_cells() + ["wt_tinv_1"]
    assert run("--config", configuration(tmp_path, cells)) == 1
    assert "no instance of wt_tinv_1" in capsys.readouterr().err


def test_cell_out_of_rows_needs_no_instance(tmp_path):
    cells = block.row_cells() + ["wt_slice"]
    entries = '[[cell]]\nname = "wt_slice"\nrow = false\n'
    assert run("--config", configuration(tmp_path, cells, entries)) == 0


def test_library_default_out_of_rows(tmp_path):
    path = tmp_path / "whittle.toml"
    path.write_text('[library]\ncells = ["wt_slice"]\nrow = false\n')
    assert block.row_cells(path) == []


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def test_case_with_each_cell_once_passes():
    assert run("--verilog", CASES / "case_four.v") == 0


def test_case_without_tmux_fails(capsys):
    assert run("--verilog", CASES / "case_no_tmux.v") == 1
    assert "no instance of wt_tmux2i_1" in capsys.readouterr().err


def test_missing_names_every_absent_cell_in_order():
    cells = ["wt_tgmux2_1", "wt_tmux2i_1", "wt_tgseg8i_1"]
    assert block.missing(cells, {"wt_tgseg8i_1": 1}) == ["wt_tgmux2_1", "wt_tmux2i_1"]
    assert block.missing(list(reversed(cells)), {"wt_tgseg8i_1": 1}) == ["wt_tmux2i_1", "wt_tgmux2_1"]


@pytest.mark.parametrize("case, message", [
    ("case_unknown.v", "wt_tmux2i_9"),
    ("case_garbled.v", "syntax error"),
    ("case_absent.v",  "no file"),
])
def test_unreadable_verilog_cannot_run(case, message, capsys):
    assert run("--verilog", CASES / case) == 2
    assert message in capsys.readouterr().err


def test_wrong_top_cannot_run(capsys):
    assert run("--verilog", CASES / "case_four.v", "--top", "tree") == 2
    assert "error" in capsys.readouterr().err


def test_garbled_configuration_cannot_run(tmp_path):
    path = tmp_path / "whittle.toml"
    path.write_text("[library\ncells = [")
    with pytest.raises(BlockError):
        block.row_cells(path)
    assert run("--config", path) == 2


def test_missing_yosys_cannot_run(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert run() == 2
    assert "yosys" in capsys.readouterr().err



# ---------------------------------------------------------------------------
# Library instances after routing
# ---------------------------------------------------------------------------

ROUTED = ROOT / "build" / "block" / "mux64.v"


def routed_copy(folder, edit):
    """The routed netlist with one statement edited, in the test's folder."""
    text = ROUTED.read_text()
    edited = edit(text)
    assert edited != text, "the edit changed nothing"
    path = folder / "mux64.v"
    path.write_text(edited)
    return path


def statement(text, master, name, change):
    """Text with one instance statement passed through change."""
    match = re.search(rf"^ {master} {name} \(.*?\);\n", text, re.M | re.S)
    assert match, f"no {master} {name} in the routed netlist"
    return text[:match.start()] + change(match.group(0)) + text[match.end():]


def buffered(text):
    text = text.replace("\n wire net1;", "\n wire net1;\n wire inserted;", 1)
    return statement(text, "wt_tgseg8i_1", "segment3",
                     lambda body: " sg13g2_buf_1 inserted_buffer (.A(\\sel[1] ), .X(inserted));\n"
                     + body.replace(".S0(\\sel[1] )", ".S0(inserted)"))


def resized(text):
    return statement(text, "wt_tgmux2_1", "pass0", lambda body: body.replace("wt_tgmux2_1", "wt_tmux2i_1", 1))


def dropped(text):
    return statement(text, "wt_tmux2i_1", "close", lambda body: "")


def loaded(text):
    return statement(text, "wt_selbuf_4", "buffer_s1",
                     lambda body: body + " sg13g2_buf_1 extra_load (.A(\\sel[1] ), .X(extra_net));\n")


def test_routed_library_instances_as_in_source(capsys):
    assert run("--routed", ROUTED) == 0
    assert "are as in the source" in capsys.readouterr().out


@pytest.mark.parametrize("edit, message", [
    (buffered, "segment3 pin S0 is on inserted"),
    (resized,  "pass0 is wt_tmux2i_1, not wt_tgmux2_1"),
    (dropped,  "close is missing after routing"),
    (loaded,   "has 10 pins, not 9"),
], ids=["buffered", "resized", "dropped", "loaded"])
def test_routed_difference_fails(tmp_path, edit, message, capsys):
    assert run("--routed", routed_copy(tmp_path, edit)) == 1
    assert message in capsys.readouterr().err


def test_routed_netlist_missing_or_garbled_cannot_run(tmp_path, capsys):
    assert run("--routed", tmp_path / "absent.v") == 2
    garbled = routed_copy(tmp_path, lambda text: text.replace(");\n", ")\n", 3))
    assert run("--routed", garbled) == 2
    assert "does not read" in capsys.readouterr().err
