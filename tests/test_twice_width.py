# ---------------------------------------------------------------------------
# test_twice_width.py
# Stage cells at twice the standard width pass sign-off
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys

import pytest

from whittle import layout, schematic, study
from whittle.layout import ROOT

# The standard width is sg13g2_inv_1's, 0.74 um NMOS and 1.12 um PMOS.
# wt_tmux2i_1 draws its stacked devices at twice that by default, so its
# case gives the widths explicitly, and a case at four times stands beside
# it. The tri-state pair draws two fingers a device only.
MISS = "listed miss whittle-tree:layout:folded-tri in signoff/pending"

CASES = [
    # cell          name      widths (um)                           miss
    ("wt_tgmux2_1", "twice",  {"tg_wn": "1.48", "tg_wp": "2.24"},   None),
    ("wt_tmux2i_1", "twice",  {"tri_wn": "1.48", "tri_wp": "2.24"}, None),
    ("wt_tmux2i_1", "four",   {"tri_wn": "2.96", "tri_wp": "4.48"}, MISS),
]


def run(command):
    return subprocess.run(command, cwd=ROOT, text=True, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


# ---------------------------------------------------------------------------
# Build and sign off
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, name, widths", [
    pytest.param(cell, name, widths, id=f"{cell}-{name}",
                 marks=[pytest.mark.xfail(strict=True, reason=miss)] if miss else [])
    for cell, name, widths, miss in CASES
])
def test_wide_cell_passes_drc_lvs_and_extract(cell, name, widths):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    relative = f"build/twice/{cell}-{name}"
    folder = ROOT / relative
    shutil.rmtree(folder, ignore_errors=True)

    # layout, schematic and LEF
    params = [word for name, um in widths.items() for word in ("--param", f"{name}={um}")]
    drawn = run([sys.executable, "-m", "whittle.layout", "gds", cell, *params,
                 "--out", f"{relative}/gds"])
    assert drawn.returncode == 0, drawn.stdout
    cdl = schematic.write(cell, folder / "cells" / cell / f"{cell}.cdl", widths)
    layout.build_lef(cell, folder / "gds" / f"{cell}.gds", folder / "lef" / f"{cell}.lef", cdl)
    entries = [(cell, schematic.PLANS[cell].ports, "S ^ S_N")]
    (folder / "whittle.toml").write_text(study.signoff_config(f"whittle-twice-{cell}", entries, relative))

    # drc, lvs and extraction, with the widths that were asked for
    study.drawn_checks([cell], folder, relative)
