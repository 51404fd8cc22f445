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

BENCH = """
`timescale 1ns/10ps
module bench;
  reg a0, a1, s, s_n;
  wire y;
  wt_tgmux2_1 dut (.Y(y), .A0(a0), .A1(a1), .S(s), .S_N(s_n));
  integer v;
  initial begin
    for (v = 0; v < 16; v = v + 1) begin
      {a0, a1, s, s_n} = v[3:0];
      #1 $display("%b%b%b%b %b", a0, a1, s, s_n, y);
    end
    $finish;
  end
endmodule
"""


def test_tgmux2_model_flags_illegal_select_pairs(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(binary), str(bench),
                    str(ROOT / "cells" / "wt_tgmux2_1" / "wt_tgmux2_1.v")], check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], check=True, text=True,
                           capture_output=True).stdout.split("\n")

    seen = 0
    for line in lines:
        if not re.fullmatch(r"[01]{4} [01xz]", line.strip()):
            continue
        seen += 1
        inputs, y = line.split()
        a0, a1, s, s_n = (int(c) for c in inputs)
        if s != s_n:
            assert y == str(a1 if s else a0), line
        else:
            assert y == "x", line
    assert seen == 16
