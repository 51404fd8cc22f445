# ---------------------------------------------------------------------------
# test_views.py
# Every library cell has its views, and they agree on pins
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib

import pytest

from whittle.layout import ROOT, pininfo

CONFIG = tomllib.loads((ROOT / "signoff" / "whittle.toml").read_text())
CELLS = CONFIG["library"]["cells"]


def test_configuration_lists_every_cell_folder():
    folders = sorted(p.name for p in (ROOT / "cells").iterdir() if p.is_dir())
    assert sorted(CELLS) == folders


@pytest.mark.parametrize("cell", CELLS)
def test_views_present_and_pins_agree(cell):
    folder = ROOT / "cells" / cell
    for suffix in ("cdl", "rb", "lef", "v"):
        assert (folder / f"{cell}.{suffix}").is_file(), f"{cell}.{suffix} missing"

    pins = [name for name, _ in pininfo(folder / f"{cell}.cdl", cell)]
    lef = (folder / f"{cell}.lef").read_text()
    assert sorted(re.findall(r"^\s*PIN (\S+)", lef, re.M)) == sorted(pins)

    verilog = (folder / f"{cell}.v").read_text()
    header = re.search(rf"module {cell} \(([^)]*)\)", verilog)
    assert header, f"{cell}.v has no module {cell}"
    ports = [p.strip() for p in header.group(1).split(",")]
    assert sorted(ports) == sorted(p for p in pins if p not in ("VDD", "VSS"))


# ---------------------------------------------------------------------------
# Select pairs in the functional models
# ---------------------------------------------------------------------------

# One-hot words and two checkerboards catch a wrong or inverted index
WORDS = [0x00, 0xff, 0xa5, 0x5a, *(1 << bit for bit in range(8))]

SELECTING = [
    # cell           inverts  data words
    ("wt_tgmux2_1",  False,   range(4)),
    ("wt_tmux2i_1",  True,    range(4)),
    ("wt_tgseg8i_1", True,    WORDS),
]


def bench(cell, inputs, vectors):
    """Testbench that applies each vector and prints it with Y."""
    width = len(inputs)
    ports = ", ".join(f".{name}(drive[{width - 1 - bit}])" for bit, name in enumerate(inputs))
    steps = "\n".join(f"    drive = {width}'b{vector}; #1 $display(\"%b %b\", drive, y);"
                      for vector in vectors)
    return (f"`timescale 1ns/10ps\nmodule bench;\n  reg [{width - 1}:0] drive;\n  wire y;\n"
            f"  {cell} dut (.Y(y), {ports});\n  initial begin\n{steps}\n    $finish;\n"
            f"  end\nendmodule\n")


@pytest.mark.parametrize("cell, inverts, words", SELECTING, ids=[row[0] for row in SELECTING])
def test_model_flags_illegal_select_pairs(cell, inverts, words, tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    inputs = [name for name, direction in pininfo(ROOT / "cells" / cell / f"{cell}.cdl", cell)
              if direction == "input"]
    selects = [name for name in inputs if f"{name}_N" in inputs]
    data = [name for name in inputs if name.startswith("A")]
    assert len(data) == 2 ** len(selects) and len(data) + 2 * len(selects) == len(inputs)

    # every state of every pair, for each data word
    vectors = []
    for word in words:
        for state in range(4 ** len(selects)):
            levels = {name: (word >> int(name[1:])) & 1 for name in data}
            for pair, name in enumerate(selects):
                levels[name] = (state >> 2 * pair) & 1
                levels[f"{name}_N"] = (state >> 2 * pair + 1) & 1
            vectors.append("".join(str(levels[name]) for name in inputs))

    source = tmp_path / "bench.v"
    source.write_text(bench(cell, inputs, vectors))
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(binary), str(source),
                    str(ROOT / "cells" / cell / f"{cell}.v")], check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], check=True, text=True,
                           capture_output=True).stdout.splitlines()

    seen = []
    for line in lines:
        if not re.fullmatch(rf"[01]{{{len(inputs)}}} [01xz]", line.strip()):
            continue
        vector, y = line.split()
        seen.append(vector)
        levels = dict(zip(inputs, (int(bit) for bit in vector)))
        if any(levels[name] == levels[f"{name}_N"] for name in selects):
            assert y == "x", line
            continue
        index = sum(levels[name] << bit for bit, name in enumerate(selects))
        assert y == str(levels[f"A{index}"] ^ inverts), line
    assert seen == vectors
