# whittle-tree

whittle-tree is a standard-cell library for IHP SG13G2 built for wide multiplexer trees, together with the Python package `whittle` that draws, extracts, simulates and sizes those trees. Its cells place transmission-gate (TG) levels between tri-state levels, so a tree pays for a restoring stage only every k levels instead of at every 2:1 level as a tree of sg13g2_mux2_1 does.

## 1. Cells

The first release holds the cells below. The four central cells come first, and the others start once those are signed off and routed in a block. The status column says what is built in this tree, and signoff/pending lists everything that is not.

| cell | function | select pins | output | status |
|---|---|---|---|---|
| wt_tgmux2_1 | Y = S ? A1 : A0, bare TG pair | S, S_N | pass | drawn, signed off for layout |
| wt_selbuf_4 | S_N = !A from the first inverter, S = A from the second | | driven | drawn, signed off for layout |
| wt_tmux2i_1 | Y = !(S ? A1 : A0), two tri-state inverters | S, S_N | driven | not drawn |
| wt_tgseg8i_1 | 8:1 segment, two TG levels closed by a tri-state level | S0..S2 and _N | driven | not drawn |
| wt_tgmux2i_1, wt_tmux2i_2, wt_tmux2i_4, wt_tgseg4i_1, wt_tinv_1 | see the architecture | | | not drawn |

Selects arrive as complementary pairs from a shared wt_selbuf_4. Every pair is legal only as exact complements, and the functional models drive Y to X when a pair is not complementary, because both TGs of a pair then conduct and short A0 to A1.

### 1.1 wt_tgmux2_1 pins

The pins of the bare TG mux are listed below. All are on Metal1.

| pin | direction | function |
|---|---|---|
| A0 | input | selected while S = 0, S_N = 1 |
| A1 | input | selected while S = 1, S_N = 0 |
| S | input | select, true |
| S_N | input | select, complement |
| Y | output | passes the selected input through one TG |
| VDD, VSS | supply | rails |

### 1.2 wt_selbuf_4 pins

The select buffer's pins are listed below. Each stage is four times the width of sg13g2_inv_1.

| pin | direction | function |
|---|---|---|
| A | input | select from the control logic |
| S_N | output | !A, from the first inverter |
| S | output | A, from the second inverter |
| VDD, VSS | supply | rails |

## 2. Getting started

Two commands do all set-up on a fresh machine of this project's kind. `make` builds the library, and `make check` builds it, installs the test packages into build/venv, runs the tests and runs the sign-off.

```
make
make check
```

The tools below must be on the machine. They are not installed by the project, except the Python test packages.

| tool | used for |
|---|---|
| KLayout 0.30 with Ruby and Python | drawing the cells from the kit's SG13_dev PCells |
| Magic 8.3 | LEF abstracts |
| ihp-sg13g2 under PDK_ROOT (default /opt/pdk) | PCells, models, rule decks |
| Icarus Verilog | tests of the functional models |
| Python 3.11 with venv and pip | the whittle package and pytest |
| GNU make, patch | the build and signoff's faults |
| signoff | the project's sign-off, see section 3 |

## 3. Sign-off

The project needs the `signoff` command, which judges the library against the locked specification signoff/whittle.limits.toml. `signoff run signoff/whittle.toml` is the sign-off, and only a last line of SIGNOFF PASS signs the library off. Every item that is not met yet, and every cell, bench, study step and fault of the first release that is not built yet, stands in signoff/pending with its reason, and CI prints that list on every run. While it holds a row the run ends SIGNOFF OPEN and no release is cut.

signoff/whittle.limits.toml is a locked copy and is never edited here. It is refreshed from the project's shared lock folder with `rsync -rl --exclude pending`, and `signoff run` compares the two itself.

## 4. Layout

Each cell is drawn by a KLayout Ruby source, cells/CELL/CELL.rb, which places the kit's sg13_lv_nmos and sg13_lv_pmos PCells and draws the wiring. The shared Ruby in layout/ holds the row template (row.rb), device placement (devices.rb), wiring helpers (wiring.rb), the generator registry (cell.rb) and the build entry (build.rb). The row template follows sg13g2_stdcell, so the cells abut kit cells in any order and flip.

The generators take device widths in nm with the library's values as defaults. The command below draws wt_tgmux2_1 with other TG widths into a folder of its own.

```
python3 -m whittle.layout gds wt_tgmux2_1 --param tg_wn=0.74 --param tg_wp=1.12 --out build/study/gds
```

The build stops with an error and leaves no GDS when PDK_ROOT or the kit is missing, when the SG13_dev PCell library is not loaded, when a PCell draws an empty cell, or when a generator is asked for a cell or a parameter it does not know. LEF abstracts are written by Magic from the GDS through layout/lef.tcl, with the pin directions taken from the schematic's `*.PININFO` line, and committed in cells/CELL/. After a layout change `make views` copies the rebuilt LEF over the committed one, and signoff's rebuilt check holds the two equal.

## 5. Repository

The folders are laid out as below.

| folder | contents |
|---|---|
| cells/CELL/ | CELL.cdl, CELL.rb, CELL.lef, CELL.v |
| layout/ | Ruby row template and helpers, Magic Tcl for LEF |
| whittle/ | Python package, now the layout and LEF build |
| signoff/ | whittle.toml, whittle.limits.toml (locked), pending |
| tests/ | pytest, tests/cases/ for own inputs, tests/faults/ for planted bugs |
| doc/ | design_review.rst |

## 6. Tests and faults

`make check` runs pytest on tests/ and then `signoff run signoff/whittle.toml`. pytest covers the layout build on good and bad input, the pin directions read from the schematics, the views of each cell and the select-pair behaviour of the functional models. signoff plants tests/faults/tg_drop_pmos.patch, which removes one PMOS of a TG from wt_tgmux2_1's layout source, in a copy of the project and requires its LVS to fail.

## 7. Measured figures

### 7.1 CI stage times

The time of each CI stage is printed in the CI log as `stage NAME: N s`. The figures below come from `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 5f3fd68 on 2026-12-19, on an eight-core machine. The check stage holds pytest and signoff.

| stage | time |
|---|---|
| install (apt, venv, pip) | 18 s |
| library (GDS and LEF of two cells) | 13 s |
| pytest | 34 s |
| signoff run | 28 s |
| check (pytest and signoff run) | 62 s |

### 7.2 Cell areas

The areas below are signoff's boundary areas from the same run, beside the kit cells that each one replaces.

| cell | area (um2) | kit cell replaced | kit area (um2) |
|---|---|---|---|
| wt_tgmux2_1 | 10.886 | sg13g2_mux2_1 | 18.144 |
| wt_selbuf_4 | 18.144 | two sg13g2_inv_4 | 21.773 |

### 7.3 Review cases

The decks in tests/cases/review/ simulate two cases of the second plan review on the extracted wt_tgmux2_1 and sg13g2_inv_1 at tt. `bash tests/cases/review/run.sh` runs them after `signoff extract signoff/whittle.toml wt_tgmux2_1 sg13g2_inv_1`, and doc/design_review.rst gives their figures and the rules they set for the characteriser.
