# whittle-tree

whittle-tree is a standard-cell library for IHP SG13G2 built for wide multiplexer trees, together with the Python package `whittle` that draws, extracts, simulates and sizes those trees. Its cells place transmission-gate (TG) levels between tri-state levels, so a tree pays for a restoring stage only every k levels instead of at every 2:1 level as a tree of sg13g2_mux2_1 does.

## 1. Cells

The first release holds the cells below. The four central cells come first. They are signed off and routed in block/mux64 (section 7.2), so the others may now start, and each joins the block in the change that adds it. Characterised cells have Liberty at the tt and ss corners and Verilog with specify delays (section 5). The status column says what is built in this tree, and signoff/pending lists everything that is not.

| cell | function | select pins | output | status |
|---|---|---|---|---|
| wt_tgmux2_1 | Y = S ? A1 : A0, bare TG pair | S, S_N | pass | drawn, signed off for layout, pin access tested, characterised, routed in block/mux64 |
| wt_tmux2i_1 | Y = !(S ? A1 : A0), two tri-state inverters | S, S_N | driven | drawn, signed off for layout, pin access tested, drive checked, characterised, routed in block/mux64 |
| wt_tgseg8i_1 | Y = !A[{S2,S1,S0}], 8:1 segment, two TG levels closed by a tri-state level | S0..S2 and _N | driven | drawn, signed off for layout, pin access tested, characterised, routed in block/mux64 |
| wt_selbuf_4 | S_N = !A from the first inverter, S = A from the second | | driven | drawn, signed off for layout, pin access tested, characterised, routed in block/mux64 |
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

### 1.2 wt_tmux2i_1 pins

The tri-state-inverter mux has the pins below, all on Metal1. Each tri-state inverter stacks a data device and a select device, each twice the standard width, so that the pull-up and pull-down match sg13g2_inv_1 (section 6.1).

| pin | direction | function |
|---|---|---|
| A0 | input | inverted to Y while S = 0, S_N = 1 |
| A1 | input | inverted to Y while S = 1, S_N = 0 |
| S | input | select, true |
| S_N | input | select, complement |
| Y | output | driven |
| VDD, VSS | supply | rails |

### 1.3 wt_tgseg8i_1 pins

The 8:1 segment has the pins below, all on Metal1. S0 selects at the first TG level, S1 at the second and S2 at the tri-state level, so A[i] reaches Y inverted when {S2, S1, S0} = i.

| pin | direction | function |
|---|---|---|
| A0 to A7 | input | data |
| S0, S0_N | input | first TG level select pair |
| S1, S1_N | input | second TG level select pair |
| S2, S2_N | input | tri-state level select pair |
| Y | output | driven |
| VDD, VSS | supply | rails |

### 1.4 wt_selbuf_4 pins

The select buffer's pins are listed below. Each stage is four times the width of sg13g2_inv_1.

| pin | direction | function |
|---|---|---|
| A | input | select from the control logic |
| S_N | output | !A, from the first inverter |
| S | output | A, from the second inverter |
| VDD, VSS | supply | rails |

## 2. Getting started

Two commands do all set-up on a fresh machine of this project's kind. `make` builds the library, its GDS, LEF, extracted netlists, Liberty and Verilog, and routes the test block of section 7.2. `make check` builds the same, installs the test packages into build/venv, runs the tests and runs the sign-off.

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
| Icarus Verilog | tests of the functional models and the simulation of the routed block's netlist |
| ngspice 45 | the characteriser, the drive check and the 64:1 reference bench |
| Python 3.11 with venv and pip | the whittle package and pytest |
| OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow) | the pin access test and the routed block, on the platform ihp-sg13g2 |
| Yosys | the flow's synthesis, and reading the block's netlists in the instance check |
| OpenSTA (sta) | the block's timing at each corner and the timing cross-check |
| GNU make, patch | the build and signoff's faults |
| jemalloc (Debian libjemalloc2) | preloaded into OpenROAD by the pin access test, where installed, for speed alone |
| signoff | the project's sign-off and the extracted netlists, see section 3 |

## 3. Sign-off

The project needs the `signoff` command, which judges the library against the locked specification signoff/whittle.limits.toml. `signoff run signoff/whittle.toml` is the sign-off, and only a last line of SIGNOFF PASS signs the library off. Every item that is not met yet, and every cell, bench, study step and fault of the first release that is not built yet, stands in signoff/pending with its reason, and CI prints that list on every run. While it holds a row the run ends SIGNOFF OPEN and no release is cut.

signoff/whittle.limits.toml is a locked copy and is never edited here. It is refreshed from the project's shared lock folder with `rsync -rl --exclude pending`, and `signoff run` compares the two itself.

## 4. Layout

Each cell is drawn by a KLayout Ruby source, cells/CELL/CELL.rb, which places the kit's sg13_lv_nmos and sg13_lv_pmos PCells and draws the wiring. The shared Ruby in layout/ holds the row template (row.rb), device placement (devices.rb), wiring helpers (wiring.rb), pins and their check (pins.rb), the tri-state pair that wt_tmux2i_1 and wt_tgseg8i_1 share (stages.rb), the generator registry (cell.rb) and the build entry (build.rb). The row template follows sg13g2_stdcell, so the cells abut kit cells in any order and flip.

The generators take device widths with the library's values as defaults, because the study draws its candidate stage cells from the same code. A generator may also take a count, which it declares as such in cells/CELL/CELL.rb, and the build then reads that parameter as a whole number rather than a width in um. The command below draws wt_tgmux2_1 at twice the standard width into a folder of its own, and `python3 -m whittle.schematic` writes the matching schematic.

```
python3 -m whittle.layout gds wt_tgmux2_1 --param tg_wn=1.48 --param tg_wp=2.24 --out build/study/gds
```

The study names its candidate cells itself and never uses a library cell's name. `--name` draws a generator's cell under such a name, so that the GDS cell and its file take the new name while the generator stays cells/CELL/CELL.rb. The schematic writer takes the same option. The commands below draw and describe the select buffer at 32 fingers as wts_selbuf_f32.

```
python3 -m whittle.layout gds wt_selbuf_4 --param fingers=32 --name wts_selbuf_f32 --out build/study/gds
python3 -m whittle.schematic wt_selbuf_4 --param fingers=32 --name wts_selbuf_f32 --out build/study/cells
```

From Python the same is `layout.build_gds(cell, out, source, params, kit, name=NAME)` and `schematic.write(cell, path, widths, name=NAME)`. The parameters and the widths each generator draws are listed below.

| cell | parameter | default | drawn |
|---|---|---|---|
| wt_tgmux2_1 | tg_wn, tg_wp | 0.74, 1.12 um | one finger up to the standard width, two parallel fingers up to twice it |
| wt_tmux2i_1 | tri_wn, tri_wp | 1.48, 2.24 um | each stacked device as two parallel stacks, fingers of 0.70 to 0.74 um NMOS and 0.90 to 1.12 um PMOS |
| wt_tgseg8i_1 | tg_wn, tg_wp | 0.74, 1.12 um | one finger, 0.30 um up to the standard width |
| wt_tgseg8i_1 | tri_wn, tri_wp | 1.48, 2.24 um | as wt_tmux2i_1 |
| wt_selbuf_4 | inv_wn, inv_wp | 0.74, 1.12 um | width of each finger |
| wt_selbuf_4 | fingers | 4 | fingers of each inverter, a count from 1 to 128 |

The standard width is that of sg13g2_inv_1, 0.74 um NMOS and 1.12 um PMOS. tests/test_twice_width.py draws wt_tgmux2_1 and wt_tmux2i_1 at twice it. wt_tmux2i_1 draws its stacked devices at twice the standard width by default, so a third case draws it at four times. That case needs four stacks a device, which the tri-state pair does not draw yet, and it is a listed miss (signoff/pending, whittle-tree:layout:folded-tri).

The build stops with an error and leaves no GDS when PDK_ROOT or the kit is missing, when the SG13_dev PCell library is not loaded, when a PCell draws an empty cell, when a generator is asked for a cell or a parameter it does not know, when a width is not a number in um or a count not a whole number in its range, when the name asked for is no GDS cell name or is that of another library cell, or when a pin breaks a rule of section 4.1. An error on a parameter names it.

LEF abstracts are written by Magic from the GDS through layout/lef.tcl, with the pin directions taken from the schematic's `*.PININFO` line, and committed in cells/CELL/. Magic writes each labelled box as a PORT of its own, and lef.tcl joins the boxes of a pin into one PORT, as the kit's LEF has them. After a layout change `make views` copies the rebuilt LEF over the committed one, and signoff's rebuilt check holds the two equal.

### 4.1 Pins

A router reaches a Metal1 pin only through a Via1, so every signal pin is drawn by layout/pins.rb as one or more labelled Metal1 boxes, of which at least one is a pad. The layout build checks the rules below on every cell before it writes the GDS, and stops with an error naming the pin when one fails.

| rule | value | source |
|---|---|---|
| one pin box takes a Via1 landing, either way round | 0.29 by 0.21 um | Via1 definitions of the tech LEF |
| that box is clear of the Metal1 of every other net | 0.18 um | rule M1.b |
| no Metal1 of the net is this wide in both directions | 1.4 um | MINIMUMCUT 2 WIDTH 1.4 on Metal1 in the tech LEF |
| the pin boxes cover all Metal1 of their net | | |
| the pin boxes of a pin do not overlap, and each carries one label | | |

The last two rules come from Magic. It writes Metal1 outside the pin boxes as OBS, which the router treats as a blockage of another net, and it drops a label whose box overlaps a box already written for the pin. pins.rb therefore cuts each box clear of the ones drawn before it.

The pads of the cells are drawn as below, in um. Each pad is at least 0.18 um from the Metal1 of every other net. The straps of wt_tgmux2_1 and wt_selbuf_4 run from y 0.50 to 3.28 over both devices. wt_tmux2i_1 carries its data nets on Metal1 bands over the rows and on two tracks between them, because the rows leave only 0.96 um between the NMOS and PMOS.

| cell | pin | pad | straps |
|---|---|---|---|
| wt_tgmux2_1 | A0 | 0.23 to 0.73 by 1.45 to 1.95 | x 0.23 to 0.39 |
| wt_tgmux2_1 | Y | 0.91 to 1.41 by 2.43 to 2.93 | x 0.91 to 1.07 |
| wt_tgmux2_1 | A1 | 2.04 to 2.54 by 0.63 to 1.13 | x 2.38 to 2.54 |
| wt_tgmux2_1 | S | 1.25 to 1.75 by 1.75 to 2.25 | |
| wt_tgmux2_1 | S_N | 1.25 to 2.20 by 1.31 to 1.57 | |
| wt_tmux2i_1 | A0 | 0.72 to 1.99 by 0.97 to 1.18 | band over the NMOS, band over the PMOS from x 2.72 to 4.18 |
| wt_tmux2i_1 | A1 | 0.58 to 0.92 by 1.83 to 2.04 | high track to x 2.48, low track from x 2.32 |
| wt_tmux2i_1 | S_N | 1.14 to 1.57 by 1.36 to 1.57 | |
| wt_tmux2i_1 | S | 3.23 to 3.66 by 1.83 to 2.04 | |
| wt_tmux2i_1 | Y | 0.24 to 4.57 by 2.61 to 2.82 | band over the NMOS from x 2.32, links at x 0.24 and 4.41 |
| wt_tgseg8i_1 | A0, A2, A3, A7 | 0.50 by 0.50 at x 0.14, 1.16, 3.65, 6.20, y 1.45 to 1.95 | |
| wt_tgseg8i_1 | A1, A6 | 0.50 by 0.42 at x 4.67, 8.93, y 1.00 to 1.42 | |
| wt_tgseg8i_1 | A4, A5 | 0.50 by 0.42 at x 9.44, 5.18, y 1.60 to 2.02 | |
| wt_tgseg8i_1 | S0_N, S0, S1 | 0.95 by 0.26 at x 2.18, 7.22, 12.50, y 1.31 to 1.57 | |
| wt_tgseg8i_1 | S1_N | 12.68 to 13.28 by 0.83 to 1.05 | |
| wt_tgseg8i_1 | S2_N | 17.10 to 17.53 by 1.36 to 1.57 | |
| wt_tgseg8i_1 | S2 | 19.19 to 19.62 by 1.83 to 2.04 | |
| wt_tgseg8i_1 | Y | 16.19 to 20.52 by 2.61 to 2.82 | band over the NMOS from x 18.28, links at x 16.19 and 20.36 |
| wt_selbuf_4 | A | 0.16 to 0.60 by 1.38 to 2.02 | |
| wt_selbuf_4 | S_N | 0.78 to 2.61 by 1.38 to 2.02 | x 0.78 to 0.94 and 1.80 to 1.96 |
| wt_selbuf_4 | S | 2.82 to 4.00 by 1.38 to 2.02 | x 2.82 to 2.98 and 3.84 to 4.00 |

### 4.2 Select buffer at other finger counts

wt_selbuf_4 draws both inverters on one diffusion, and the second inverter shares the first one's last source column. Each finger is drawn at inv_wn and inv_wp, so the standard width gives a stage of `fingers` times sg13g2_inv_1. At an even count each inverter starts and ends on a source column. At an odd count an inverter starts on a source and ends on a drain, so the first inverter is drawn drain first, one 0.51 um gate pitch further right, and ends on the shared source column as before. A keeps its contact and pad left of the first drain column in both plans. The S bar is drawn at least 0.44 um wide, as wide as the A pad, because at one and two fingers S has a single drain column. The cell takes the fewest sites that keep its last Activ 0.15 um from the cell's side. The widths at the counts the study uses are listed below.

| fingers | width (um) | sites |
|---|---|---|
| 1 | 2.40 | 5 |
| 2 | 2.88 | 6 |
| 3 | 4.32 | 9 |
| 4 | 4.80 | 10 |
| 8 | 9.12 | 19 |
| 16 | 17.28 | 36 |
| 32 | 33.60 | 70 |
| 64 | 66.24 | 138 |
| 128 | 131.52 | 274 |

At the default of 4 fingers the generator draws the library cell, whose pads section 4.1 gives. Every count from 1 to 32 passes the build's pin check. The count reaches 128, because a 256:1 study tree drives its level 1 through a 128-finger buffer. Counts 1 to 8, 12, 16, 24, 31, 32, 64 and 128 passed signoff's drc and lvs and `signoff extract` with the gate widths of their schematics, each drawn as wts_selbuf_fF in a configuration of its own, once, outside CI, on 2026-12-21. The output bars are 0.64 um tall at every count, so no Metal1 of S or S_N reaches the 1.4 um of section 4.1 in both directions.

## 5. Liberty and Verilog

### 5.1 Characterisation

`python3 -m whittle.characterise` writes the Liberty of the four central cells at both locked corners, lib/whittle_tt_1p20V_25C.lib and lib/whittle_ss_1p08V_125C.lib, from build/extracted/CELL.spice, the netlists that `signoff extract` writes. Its transients are shared out over as many workers as the cores it may use. Each worker keeps one single-thread ngspice session for each cell and corner it has served, with the kit's cornerMOSlv.lib and .spiceinit loaded once, and drives it through a pipe. A cell's grid is thus split over several processes. Corners, supplies and temperatures are read from the locked signoff/whittle.limits.toml. The tables follow the kit's Liberty, as listed below.

| item | value |
|---|---|
| units | ns, pF, pW, and pJ for internal energy |
| delay | 50% of the input to 50% of the output |
| slew | 20% to 80%, for the table index and for the output |
| input slews | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns |
| loads | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF |
| input | a straight ramp from an ideal source, rising and then falling in one transient |
| ngspice options | method=gear, trap for wt_tgseg8i_1, reltol=2e-3, trtol=0.5, chgtol=1e-16 |
| time step | at most a tenth of the transient, and 20 ps on the edges of a pass output |

Each cell's Boolean function gives its arcs. A data pin has one sense and a timing group without a when. A select pin of a mux has two senses, and each gets a group whose when lists the routings of that sense, for example `!A0&A1` for S of wt_tgmux2_1. The complement pin of a pair switches against its partner at the same instant, so its arcs reuse the partner's transients with the sense reversed, as the review case on select arcs requires (doc/design_review.rst, section 2).

The side states of a group fall into classes. In a mux cell, two states are of one class when they differ only in inputs whose nodes are neither on the arc's path through the tree nor next to it. A data arc has one sibling input or node at each level it passes. A select arc passes the levels from its own to the output, and each sibling above its own level is taken before and after the edge, because the select moves it too. A cell without a tree has one class for each side state. The classes of each group are listed below.

| cell | group | classes | inputs that set the class |
|---|---|---|---|
| wt_tgmux2_1, wt_tmux2i_1 | A0, A1 | 2 | the other data pin |
| wt_tgmux2_1, wt_tmux2i_1 | S, each sense | 1 | |
| wt_tgseg8i_1 | A0 to A7 | 8 | the sibling at each of the three levels |
| wt_tgseg8i_1 | S0, each sense | 64 | four routings, and two data pins for each of the two levels above |
| wt_tgseg8i_1 | S1, each sense | 16 | four routings, and two data pins for the level above |
| wt_tgseg8i_1 | S2, each sense | 4 | four routings |
| wt_selbuf_4 | A to S, A to S_N | 1 | |

Each class is simulated at 1 fF in one state, with the inputs away from the path low, once at 0.3294 ns and once at 0.0186 ns. The first grid runs in the class of the greatest sum of rising and falling delay at 0.3294 ns, and gives the energy tables. Then, at each of the two slews and on each edge, the class of the greatest delay gets a grid of its own where its delay passes that of the grids already chosen by more than 2%, and so does the class of the greatest slew. A group of the library's cells runs one to four grids. Each delay and transition table takes the greatest of its group's grids at every point, so that a timing group without a when gives the delay of the slowest class of each edge, and a select group that of the slowest routing its when allows. `make classes` runs the grid of every class instead, and reports for each group the greatest share by which a class's delay and a class's slew pass the cover's at any point (section 10.6).

The options are looser than signoff's own, and wt_tgseg8i_1 integrates by the trapezoidal rule, which needed fewer Newton iterations than gear integration for the same error on a sample grid of that cell. That sample run was not kept. The bare TG output of wt_tgmux2_1 rings under the trapezoidal rule, so the other cells keep gear integration. That output also follows a slow ramp so smoothly that ngspice's truncation control takes steps of a tenth of the transient, and a delay measured between such steps comes out short, so the edges of a pass output step at most 20 ps (section 10.6).

Every transient sets all its sources and loads, so that its result should not depend on the session it runs in. In tests/test_characterise.py an inverter's grid split over three processes must give the same Liberty to the last digit as one process. The leakage sweep and the select-arc margin run in sessions of their own decks.

The tables keep the kit's seven slews and seven loads. No point is added, because signoff's arcs check compares the tables at their sharpest bends as well as at a grid point and finds every one within its tolerance (section 10.6).

The other figures come from the same runs.

| figure | how it is measured |
|---|---|
| pin capacitance | the greatest charge over swing of the pin's source over the probes of every class, rising, falling and their mean |
| internal energy of an arc | supply energy over each edge's window, less leakage and less C VDD^2 where the supply charges the load |
| internal energy of an input | the same, at 0.0186 and 2.5074 ns, in one state where no output moves |
| leakage | power from every source in every legal input state, in one DC sweep whose inputs follow a Gray code |
| max_capacitance | 0.3 pF on driven outputs, 0.0234 pF on the pass output of wt_tgmux2_1 |
| select-arc margin | the greatest increase of a select arc's delay with sg13g2_inv_1 driving the data pins, cells with a pass output only |

A TG data pin's capacitance is therefore taken with its gate on, and takes in the cell's output node and the other gate's diffusion. It does not take in the load beyond the output, because signoff holds every input capacitance within a factor of 1.35 of its own charge over swing with 1 fF on the output. The output of wt_tgmux2_1 carries a max_capacitance of 0.0234 pF, because the tables assume an ideal source behind the TG and the delay that a real driver adds grows with the load (doc/design_review.rst, case 1). The tables hold for that ideal source, the one that signoff's arcs check drives, and are optimistic in a path behind a real gate. With sg13g2_inv_1 driving the data pins and 0.0234 pF on Y, OpenSTA on them lies up to 31% below ngspice (section 10.6), a listed miss in signoff/pending (whittle-tree:case:tgmux-driven-path). For the same reason the characteriser measures a select-arc margin for each cell with a pass output. It runs each select arc again at 0.3294 ns and 0.0234 pF with an extracted sg13g2_inv_1 driving each data pin, and writes the greatest difference from the table as a comment at the head of the cell in the Liberty. The block's timing adds it to the select arcs of those cells (section 7.3).

The command exits 2 and writes no Liberty when a netlist is missing or does not read, when its ports do not fit the cell's entry, when ngspice is missing, reports an error or fails a measurement, when an output line does not parse, or when an output is more than 2% of VDD from its rail at the end of an edge's window. A failed run stops the runs of every other cell.

### 5.2 Kit cells

`make kit-lib` runs the same characteriser on sg13g2_inv_1, sg13g2_mux2_1 and sg13g2_mux4_1 at tt and ss, from their netlists of `signoff extract`, with areas from the kit's LEF, and writes build/kit/sg13g2_tt.lib and build/kit/sg13g2_ss.lib. Every comparison with the kit cells in the datasheets uses these figures (architecture section 5). The files are never part of the library's Liberty, are not committed and are built outside CI. The kit muxes get the classes of the logical trees of their functions, whatever their circuits, as listed below.

| cell | group | classes |
|---|---|---|
| sg13g2_inv_1 | A | 1 |
| sg13g2_mux2_1 | A0, A1 | 2 |
| sg13g2_mux2_1 | S, each sense | 1 |
| sg13g2_mux4_1 | A0 to A3 | 4 |
| sg13g2_mux4_1 | S0, each sense | 8 |
| sg13g2_mux4_1 | S1, each sense | 2 |

The command exits 2 and writes nothing when its kit is not under PDK_ROOT or is another kit than ihp-sg13g2, whose models it runs, or when the kit's LEF has no such cell or the characteriser has no entry for it.

### 5.3 Verilog

`python3 -m whittle.verilog` writes cells/CELL/CELL.v from the typical Liberty. The model assigns each output from its Liberty function, and drives it to X while a select pair, a pin PIN with a pin PIN_N, is not complementary. Its specify block holds one path for each timing group, conditioned on the group's when, with the cell_rise and cell_fall values at 0.0966 ns and 0.0234 pF.

### 5.4 Build

`make` extracts the four cells, sg13g2_inv_1 and sg13g2_buf_1 with `signoff extract` (`make extract`), characterises them (`make lib`) and writes the Verilog (`make verilog`) into build/. `make views` copies the rebuilt LEF, Liberty and Verilog over the committed ones, and signoff's rebuilt check holds each pair equal. CI runs the whole build from source on every run. For use in a flow, the Liberty files are the ones section 7 names. `make kit-lib` (section 5.2) and `make classes` (section 5.1) run outside CI.

## 6. Checks of the project's own

### 6.1 Drive

A cell of drive d has pull-up and pull-down resistance within 20% of sg13g2_inv_1 divided by d, at the typical corner (tt, 1.20 V, 25 C), as the architecture defines drive. whittle/drive.py measures both networks of a cell and of sg13g2_inv_1 on the netlists that `signoff extract` writes. The resistance of a network is the mean of V/I over the first half of the output swing, R = 1/(VDD/2) times the integral of V/I(V) dV from VDD/2 to VDD, where V is the voltage across the network. ngspice sweeps a source on the output in 61 points, from VDD down for the pull-down and from 0 up for the pull-up, with the inputs of each path held as the module's table gives them. Each network takes its worst path, and the cell's figure is the greater of its pull-up and pull-down.

`make drive` extracts sg13g2_inv_1 and wt_tmux2i_1 and runs `python3 -m whittle.drive wt_tmux2i_1`. The command exits 0 when every network is within the limit, 1 when one is outside, and 2 when the check cannot run, for a missing or garbled netlist, a missing ngspice, an ngspice error or an unread sweep.

The check is tested in tests/test_drive.py on inverters drawn just inside and just past 20% on each side, on cells whose pull-up or pull-down is the weaker and whose A0 or A1 path is the weaker, and on missing and garbled input. One figure is held to a hand calculation from the device sizes. Two NMOS in series, each twice the width of one NMOS, have about the resistance of that one device, so the hand calculation puts the pull-down of the wt_tmux2i_1 schematic at 1.0 times that of sg13g2_inv_1. The test allows 0.7 to 1.3, which a stack at the standard width, about 2.0, would fail.

### 6.2 Cell area

The specification bounds the area of the central cells by the boundary area of the kit cells they replace, 18.144 um2 for sg13g2_mux2_1 and 94.349 um2 for two sg13g2_mux4_1 and one sg13g2_mux2_1. signoff reports CELL.area_um2 as the boundary area but judges the area rows on the cell's bounding box. That box takes in the NWell 0.24 um past each side and 0.39 um above the row, and the VSS rail 0.22 um below it, so it is 4.39 um tall and 0.48 um wider than the cell, and a cell exactly as large as sg13g2_mux2_1 fails its row. wt_tmux2i_1, as wide as sg13g2_mux2_1, fails there, and signoff/pending keeps the row open with a reason starting with tool:.

`python3 -m whittle.area` stands in for that row. It reads the prBoundary of each cell that has an area row from build/gds/CELL.gds, judges it against the row's limit in the locked signoff/whittle.limits.toml, and exits 0, 1 or 2 as the drive check does. tests/test_area.py runs it on a boundary at the limit and one 5 nm wider, on two rows in both orders, on missing, garbled and doubled boundaries and garbled limits, and on the library's built cells.

### 6.3 64:1 reference bench

The specification compares the mixed tree with trees of the kit's mux cells on the reference paper's 64:1 bench, repeated on SG13G2 as architecture section 7 sets it out. whittle/tree64.py builds the five trees below from the extracted netlists of their cells, drives them from the same fixtures, and runs one single-thread ngspice process per tree and run, as many at a time as the cores it may use.

| tree | cells | select levels per cell |
|---|---|---|
| tg | 63 wt_tgmux2_1 | 1 |
| tri | 63 wt_tmux2i_1 | 1 |
| mixed | 9 wt_tgseg8i_1 | 3, two TG levels and a tri-state level (k = 3) |
| kitmux2 | 63 sg13g2_mux2_1 | 1 |
| kitmux4 | 21 sg13g2_mux4_1 | 2 |

The fixtures are drawn in each deck from sg13_lv_nmos and sg13_lv_pmos at the width of sg13g2_inv_1 (0.74 um and 1.12 um by 0.13 um), with `m` for wider inverters. They are listed below. Level 1 is the select level next to the data, and a select source drives the input of its first inverter with a 50 ps ramp.

| fixture | inverters | width | supply |
|---|---|---|---|
| data input d0 to d63 | two in series from an ideal source | 1 | first vdda, second vdd |
| select level i | two in series, S_N from the first and S from the second | max{2^(6-i), 1} | vdd |
| load on Y | one, its gate on Y | 4 | vdda |

The source vmeas feeds vdd, the supply the energy bench measures. It feeds the tree cells, the select drivers and the second inverter of every data driver, so the charge that TG levels draw through their data pins is counted (design review finding R3). vaux feeds vdda.

The two signoff benches of signoff/whittle.toml call the module as commands. Each reads the corner, the model header and the netlist of the cells that signoff gives it, and prints its figures as `name = value` lines.

| bench | command | corners | prints |
|---|---|---|---|
| tree64 | `python3 -m whittle.tree64 delay` | tt, ss | delay_ARCH_ps and pin_delay_ARCH_ps for the five trees, mixed_over_kitmux2_delay, mixed_over_kitmux4_delay, mixed_over_tg_delay, mixed_over_tri_delay |
| tree64_energy | `python3 -m whittle.tree64 energy` | tt | energy_mixed_fj, energy_kitmux4_fj, mixed_over_kitmux4_energy |

tree64 holds S2 to S6 low and runs two transients per tree, one for each data pattern that makes Y follow S1 (d0, d1 = 0, 1 and 1, 0). In each, the select input sin1 rises and then falls. The delay, delay_ARCH_ps, is taken from the 50% crossing of sin1, the ideal source ahead of the two S1 driver inverters, to the first 50% crossing of Y. A tree that loads its select lines more slows its own drivers and pays for it, and the TG and tri-state trees also pay for the lead of S1_N over S1. The ratios that the specification bounds are taken from this delay. Beside it, pin_delay_ARCH_ps is taken from the 50% crossing of s1, the output of the second driver inverter and the trees' select pin S1, as the bench did before commit 8c5d701. The difference of the two, the drivers' time from sin1 to s1, is measured too.

Y is read before each edge and at the end of its window, and both levels must lie within 10% of VDD of the rails that the tree's function gives. Each figure is the worst of the four edges, picked on its own. An edge where Y does not toggle, a failed measurement, an ngspice error and a run that ngspice did not finish all make the command exit 1 and print no delay. So does a deck whose delay or driver measures start at any node but that of the select source vsin1, or whose pin measures start anywhere but s1. Each window is 1.5 ns at tt and 2.5 ns at ss, at a maximum step of 10 ps.

`make tree64-full` on commit 8c5d701 on 2026-12-20 gave the delays below, in ps, from both references. It was started under `taskset -c 1-7` and moved to cores 2 to 7 after five minutes, so its seven ngspice processes shared six cores for most of its 44 minutes. doc/tree64.rst holds the delays with the drivers' times, the energies and the step checks of that run.

| tree | tt, from sin1 | tt, from s1 | ss, from sin1 | ss, from s1 | mixed over tree, tt, from sin1 | mixed over tree, tt, from s1 |
|---|---|---|---|---|---|---|
| tg | 669.8 | 604.0 | 1094.0 | 996.8 | 0.820 | 0.802 |
| tri | 518.5 | 445.3 | 824.3 | 715.7 | 1.060 | 1.087 |
| mixed | 549.4 | 484.2 | 886.5 | 790.4 | | |
| kitmux2 | 781.0 | 726.7 | 1244.5 | 1165.6 | 0.703 | 0.666 |
| kitmux4 | 671.9 | 619.7 | 1074.4 | 998.6 | 0.818 | 0.781 |

At tt the S1 drivers took 73 to 81 ps on the tri tree, 59 to 66 ps on the TG and mixed trees and 52 to 55 ps on the kitmux4 tree. Timed from sin1, the mixed tree's lead over the kit trees shrinks, from 0.781 to 0.818 of the kitmux4 tree at tt, and the tri tree, whose select lines carry the most gate capacitance, comes closer to the mixed tree, which it leads by 6.0% in place of 8.7%.

tree64_energy drives 1000 select vectors at 100 MHz, drawn with seed 64, while the data inputs hold the pattern drawn with seed 65. Each select level moves 0.1 ns into its period. The energy per vector is the charge that vmeas delivers over the run, times VDD, over the number of vectors. Y must lie within 10% of VDD of its expected level 50 ps before the end of every period, or the command fails. The sequence is run in four chunks per tree, each starting from the operating point of the vector before it, which the settling check allows.

A charge meter reads the charge. A current-controlled source copies the current of vmeas into a 1 pF capacitor, and ngspice integrates that capacitor by the same rule as every other charge of the deck, trapezoidal or backward Euler, at every step. The meter therefore adds up the supply's share of those charges exactly at any step size. The trapezoid over the current samples that the bench used before does not, wherever a breakpoint drops ngspice to backward Euler after a step in which the currents rang, and on a 25-vector trial its figure moved by 0.72% between maximum steps of 62.5 ps and 1 ns, where the meter's moved by 0.04% between 0.25 ns and 10 ns (section 10.9). The deck saves only Y and the meter. With the meter the maximum time step is 2 ns, and the time points follow ngspice's truncation error control at its default trtol of 7. Section 10.9 gives the trials that chose these settings and the check of the step.

`make tree64` runs both benches outside signoff on the netlists in build/extracted, at CORNER (default tt). `make tree64-full` runs the full table of architecture section 7, all five trees at both corners with 1000 vectors, with the step checks, and writes doc/tree64.rst. Its energy step check runs the first 100 vectors of the mixed and kitmux4 trees again at a quarter of the maximum step and at trtol 1, and each energy must agree within 1%. It takes about four CPU-hours and is run at each review and before a release, never in CI. It keeps the commit, date, process count and wall time of the run in build/tree64/tree64/run.json, and `python3 -m whittle.tree64 full --from-logs` writes the report again from that run's logs without simulating.

tests/test_tree64.py tests the wiring of every tree against its function, the fixtures, the decks, the start node of every delay measure, the worst-edge pick with unequal delays in every order and with the select input's and the pin's worst on different edges, the settling limit just inside and just past 10%, the measurement reader on failed, missing and garbled measurements, the energy arithmetic and its sign, the chunks, and the command's exit status with a stand-in ngspice that fails, reports an error, is killed or prints no measurement, and when the bench itself is stopped. tests/test_tree64_energy.py holds the TG tree's energy to a hand count (section 10.10), and the charge meter to a hand count on a deck in which the measured supply ramps up at 1 ns into a 100 fF capacitor behind 1 kohm and a 1 Mohm leak. At the bench's maximum step the meter must read within 0.1% of 142.77 fC, the sum of 120 fC for the capacitor and 22.77 fC for the leak over 20 ns. It read 142.770 fC, where the trapezoid over the samples read 142.52 fC. A deck whose readout lacks its meter must fail.

tests/test_tree64_select.py runs the TG tree's delay deck at tt and holds the drivers' time from sin1 to s1 on each edge to a hand estimate within a factor of 1.5. An inverter of m standard widths is taken to drive its net as sg13g2_inv_1 drives a load m times smaller, by the delay and transition tables of the kit's Liberty. The first inverter drives the S_N pins of the tree cells and the gates of the second inverter, the second drives the S pins, with the pin capacitances of the library's Liberty and the counts and widths read from the deck. Either inverter's share alone lies more than 1.5 times below the measured time, so a reference one inverter off or a driver left out fails. The test also holds each edge's delay to the sum of its pin delay and driver time.

## 7. Use in OpenROAD-flow-scripts

The ihp-sg13g2 platform of OpenROAD-flow-scripts takes extra cells through the variables below. It reads Liberty only through the three corner variables and does not read ADDITIONAL_LIBS.

A design timed from the shipped Liberty alone gets the tables of section 5.1 and nothing more. Those of wt_tgmux2_1 hold for an ideal source behind its data pins, so OpenSTA puts a path through the cell below its delay in silicon wherever a real gate drives the data pins, by the shares that section 10.6 gives behind sg13g2_inv_1. The select-arc margin of section 5.1 is a comment in the Liberty, which only the block timing of section 7.3 applies.

| variable | holds |
|---|---|
| ADDITIONAL_LEFS | cells/CELL/CELL.lef of every cell used |
| ADDITIONAL_GDS | build/gds/CELL.gds of every cell used |
| ADDITIONAL_TYP_LIBS | lib/whittle_tt_1p20V_25C.lib |
| ADDITIONAL_SLOW_LIBS | lib/whittle_ss_1p08V_125C.lib |
| ADDITIONAL_FAST_LIBS | none yet, the fast corner comes after the first release |

### 7.1 Pin access test

`make pinaccess` runs the pin access test on the committed LEF of every cell, and pytest runs it too. It reads the platform's tech LEF, the kit's cell LEF and the cell's LEF in OpenROAD, draws rows on the CoreSite and the tracks of the platform's make_tracks.tcl, and places the cell between two sg13g2_and2_1 at each of the 7 site offsets of the 3.36 um period of the 0.48 um site against the 0.42 um Metal2 tracks. It does so in every orientation that the rows and the cell's SYMMETRY allow, N and FN on R0 rows and FS and S on MX rows, which gives 28 placements for a cell with SYMMETRY X Y. sg13g2_and2_1 has signal Metal1 closer to both of its sides than any other kit cell. OpenROAD's `pin_access` then runs with the platform's routing layers, Metal2 to Metal5.

`pin_access` names every pin without an access point and stops. The test records those pins, takes them off their nets and runs it again, so it names every failing pin in one OpenROAD run, with at most one `pin_access` run more than the placed signal pins. All the cells under test share that run. Each orientation has one row, on which the cells follow one another, so that each cell meets the same rows, tracks and neighbours as in a run of its own, and the run starts once. OpenROAD runs with as many threads as the process may use, because `pin_access` works through the unique placements in parallel. It runs with jemalloc preloaded where the library is installed, and .ci/run installs it. `pin_access` spends about half its time in glibc's malloc and free, and with jemalloc the test took about a third less time and found the same access points on every pin (section 10.3). A pin without a preferred access point after the last run fails as well. A failure names the cell, pin, site offset, orientation and row. A missing tool, LEF or platform file, a LEF that does not read, and an OpenROAD run that ends without its result all fail the test.

### 7.2 Routed block mux64

block/mux64 is an OpenROAD-flow-scripts design on the ihp-sg13g2 platform that places and routes every row cell of the library beside kit cells in the same rows. `make block` builds it from source into build/block/mux64/ and copies the routed database, GDS, netlist, SPEF and SDC to build/block/mux64.odb, .gds, .v, .spef and .sdc. `make` builds it after the library, and CI builds it on every run.

The block holds a 64:1 mixed tree and a 4:1 tree, with registers on every input and output. Its ports are listed below.

| port | direction | function |
|---|---|---|
| clk | input | clock of all registers |
| rst_n | input | asynchronous reset, active low |
| d[63:0] | input | data of the 64:1 tree |
| s1 to s6 | input | selects of the 64:1 tree, s1 at the data side |
| e[3:0] | input | data of the 4:1 tree |
| t1, t2 | input | selects of the 4:1 tree, t1 at the data side |
| y | output | d[{s6,s5,s4,s3,s2,s1}], one clock after the inputs are registered |
| z | output | !e[{t2,t1}], one clock after the inputs are registered |

The library instances are listed below. Each select net of the 64:1 tree is driven by its own wt_selbuf_4, and s1 fans out to the first select pair of all eight first-group segments.

| instances | cell | role |
|---|---|---|
| segment0 to segment7 | wt_tgseg8i_1 | first group of k = 3, two TG levels and a tri-state level each, selects s1 to s3 |
| segment8 | wt_tgseg8i_1 | second group, selects s4 to s6 |
| buffer_s1 to buffer_s6 | wt_selbuf_4 | select pairs sel[i], sel_n[i] of the 64:1 tree |
| pass0, pass1 | wt_tgmux2_1 | TG level of the 4:1, select t1 |
| close | wt_tmux2i_1 | tri-state level of the 4:1, select t2 |
| buffer_t1, buffer_t2 | wt_selbuf_4 | select pairs of the 4:1 |

Synthesis maps the registers to sg13g2_dfrbpq_1, and the flow adds its port buffers and clock tree. The settings of block/mux64/config.mk that differ from the platform's defaults are given below.

| setting | value | reason |
|---|---|---|
| DIE_AREA, CORE_AREA | 160 um square, core 120 um square | the platform's power grid needs a core of 100 um or more |
| DONT_USE_CELLS | the four library cells, added to the platform's list | synthesis and repair never pick a library cell |
| PLACE_DENSITY | 0.40 | pin access takes less time than at the platform's 0.65 (section 10.7) |
| CTS_BUF_DISTANCE | 20 um | keeps the clock root within the kit's default_max_fanout of 8 |
| WHITTLE_HELD_CELLS | the four library cells | the masters that the hooks below hold |
| PRE_FLOORPLAN_TCL | whittle/hold.tcl | library instances and their signal nets do-not-touch |
| PRE_PDN_TCL | whittle/release.tcl | lifts the hold on the instances while the power grid connects them |
| POST_PDN_TCL | whittle/hold.tcl | sets the hold again |
| FILL_CELLS | sg13g2_fill_1, _2, _4 and _8 | the kit's decap cells break rule M1.b |
| OR_SEED | 1 | the flow's one seed, fixed |
| DETAILED_ROUTE_ARGS | the flow's own arguments and -no_pin_access | detailed routing takes the access points that global routing wrote to the database, since no cell moves between the two steps |

The hold is set before floorplan, because floorplan already repairs timing. The flow's global_connect skips do-not-touch instances and would leave their VDD and VSS open, so the hold is lifted for the power grid step alone.

signoff/whittle.toml's [routed] entry names build/block/mux64.odb and build/block/mux64.gds, and signoff's routed check runs the kit's DRC and LVS on the block and checks that it uses every row cell as now drawn. The flow's own `make lvs` is not used.

`python3 -m whittle.block --routed build/block/mux64.v` makes two checks of the project's own, and pytest runs both in tests/test_block.py. The first reads block/mux64/mux64.v in Yosys, with the library's Liberty as black boxes, and fails when a row cell of signoff/whittle.toml has no instance, so a cell cannot join the library without joining the block. The second reads the source and the routed netlist and fails when a library instance is missing, added or of another master, or when one of its pins sits on another net or on a net with another number of pins. It is tested on copies of the routed netlist with a buffer inserted on one segment's select, a library cell swapped, an instance removed and a load added to a select net, and on a missing and a garbled netlist.

### 7.3 Block timing

The flow times the block at the typical corner only, so `make timing` times it at every locked corner with OpenSTA. `python3 -m whittle.timing` runs `sta` once for each corner on build/block/mux64.v, mux64.spef and mux64.sdc with propagated clocks. It reads the kit's stdcell Liberty of the corner under PDK_ROOT, sg13g2_stdcell_typ_1p20V_25C.lib at tt and sg13g2_stdcell_slow_1p08V_125C.lib at ss, and the library's Liberty of the same corner.

The command reads the select-arc margin of section 5.1 from that corner's Liberty and adds it to the max delay of every arc from a select pin to the pass output, on both edges, in every instance of the cell. A select pin is any input PIN whose complement PIN_N is also an input, so in wt_tgmux2_1 these are the arcs from S and S_N to Y. The min delay keeps the table value, because the margin is the greatest delay that a real driver adds and the hold check needs the least. OpenSTA's set_assigned_delay gives one value to all arcs between two pins and has no incremental form, so whittle/timing.tcl reads the computed delay of each arc and writes it back with the margin added. It does so through sta::set_arc_delay, the procedure that set_assigned_delay itself calls, which the OpenSTA manual does not list, and a release without it stops the run. A library cell with an output limited below 0.3 pF and no margin line also stops the run. The margin covers the select arcs alone, and the data arcs of wt_tgmux2_1 keep their table values.

The command prints the figures below for each corner.

| figure | taken from |
|---|---|
| setup and hold slack | the worst endpoint over all path groups |
| recovery and removal slack | the same, at the reset pins of the registers |
| limit violations | every pin over the max_capacitance, max_slew or max_fanout of its Liberty |
| pass output load | the load of each wt_tgmux2_1 Y against its 0.0234 pF |
| margin | its value and the number of arcs it went on |

It exits 0 when every slack is zero or more and no limit is broken, and 1 otherwise. It exits 2 when the run cannot be made. That covers a missing sta, netlist, SPEF, SDC or Liberty, a margin line that does not read, an OpenSTA error or warning, a report line that does not parse and a missing report section. It also exits 2 when a driver with a connected pin has no parasitics in the SPEF, or when the margin does not reach every select pin of every instance.

The SPEF is the one that the flow extracts with OpenRCX, and the platform holds a single rule file for it, IHP_rcx_patterns.rules. The ss run therefore times typical wiring, while the specification gives worst-case resistance and capacitance at ss. The command's output says so, and signoff/pending lists it.

tests/test_timing.py tests the margin reader on a present, an absent and a garbled line, and the pass-output rule at 0.3 pF and just below it. It tests the report reader on garbled lines and missing sections, and the worst-slack pick with unequal slacks in both orders. It also tests a slack of zero and one 1 fs below it, a max_capacitance and a max_fanout just past their limits, and a missing netlist, SPEF, SDC, Liberty and sta. It runs OpenSTA on the routed block with the limit of wt_tgmux2_1's Y set 2 aF below and above pass0's load, and only the first fails. One figure is held to a second run. OpenSTA times the worst paths through pass0's S and S_N with Y rising and with Y falling, with the margin and without it. The max arrival must move by the Liberty's margin within 0.5 ps and the min arrival must not move, so a margin applied twice, to the min delay or to other arcs fails.

### 7.4 Timing cross-check

`make crosscheck` runs `python3 -m whittle.crosscheck`, which compares OpenSTA's delay through the mixed tree of block/mux64 with an ngspice run of the same path at the typical corner. The path starts at A of buffer_s1 and runs through sel[1] or sel_n[1], one of segment0 to segment7 and segment8 to the D pin of the y register. The comparison is a report and not a gate, and section 10.8 gives its figures.

OpenSTA reads the kit's typical Liberty, sg13g2_stdcell_typ_1p20V_25C.lib under PDK_ROOT, and lib/whittle_tt_1p20V_25C.lib, with build/block/mux64.v, mux64.spef and mux64.sdc. For each edge at D it takes the worst path through A, and its delay is the arrival at D less the arrival at A. A is found as the input of the driver of sel[1] and D as the one load of tree_y, because synthesis names the registers.

The ngspice deck holds the netlists of build/extracted/, connected as in the routed netlist. Its parts are listed below.

| part | in the deck |
|---|---|
| buffer_s1 | wt_selbuf_4, A driven by an ideal ramp |
| segment0 to segment7 | wt_tgseg8i_1, all on sel[1] and sel_n[1] |
| segment8 | wt_tgseg8i_1 |
| y register | sg13g2_dfrbpq_1, clock held low and reset high, so that D carries the load of its open master latch |
| sel[1], sel_n[1], tree_y and the mid_n net of each path | the SPEF's RC network, each coupling capacitor to ground as OpenSTA takes it |
| data and held selects | ideal sources |

The ramp on A lasts STA's slew at A for that edge divided by 0.6, because the Liberty gives slew from 20% to 80% (section 5.1). s2 and s3 are held low, so S0 of the routed segment chooses between its A0 and A1, and s4 to s6 route that segment to segment8. Both edges of A run with both data patterns that make Y toggle, one change every 2.5 ns in a single transient with steps of at most 5 ps, in one ngspice process with one thread. The ngspice delay of an edge at D is the worst 50% delay from A to D through the segment of STA's path.

The command prints one table and exits 0. It exits 2 when it cannot run, for a missing file or tool, any message from OpenSTA, an ngspice error, a missing 50% crossing, a D that does not move from one rail to the other within 2% of VDD, a line of the SPEF, of OpenSTA's records or of the waveforms that it does not read, or a path net whose wire capacitance in OpenSTA is more than 0.5% from the SPEF's total. `make crosscheck` also extracts sg13g2_dfrbpq_1 with `signoff extract`, and `make check` runs it after the block timing.

tests/test_crosscheck.py runs the command on a case in tests/cases/crosscheck/ with one segment on the select pair, and on the same case with a segment whose output is held high, which must fail without a table. It tests the pick of the worst delay over select edges and patterns with unequal delays in both orders, the edge at D of each select edge and pattern, a D that does not toggle, missing and early crossings, missing and garbled SPEF, records, waveforms and Liberty thresholds, missing netlists and tools, and an ngspice error. One figure is held to a hand sum. sel[1] of the case carries 20 fF in its SPEF and S0 of one wt_tgseg8i_1 the capacitance of the committed typical Liberty, 13.60 fF at commit 4814a5c (section 10.6). OpenSTA must give the sum within 1%, and ngspice's charge over swing on sel[1] must lie between 0.75 and 1.25 times it, which a lost pin or a SPEF read in the wrong unit falls outside.

### 7.5 Simulation of the routed netlist

`make netsim` runs `python3 -m whittle.netsim`, which simulates the routed netlist build/block/mux64.v in Icarus Verilog with the library's models cells/CELL/CELL.v and the kit's Verilog models, and pytest runs it too. It writes its testbench to build/netsim/. The library's models drive Y to X while a select pair is not complementary (section 5.3), so a netlist that ties S_N to S, swaps two select nets or exchanges the nets of one pair cannot pass, as case 3 of the second review requires (doc/design_review.rst, section 2).

The testbench holds the block in reset for two cycles, then drives 512 vectors in a fixed order from a fixed seed, one a cycle, changing the inputs at the falling edge of clk. For every value of {s6..s1} and {t2,t1} the vectors hold a one-hot and a one-cold word of d and e, so that no other index can give the expected output, and 384 further vectors are random. At each falling edge, before the inputs change, it checks the items below.

| item | holds when |
|---|---|
| y | it equals d[{s6..s1}] of the vector driven two cycles earlier, or 0 under reset |
| z | it equals !e[{t2,t1}] of the vector driven two cycles earlier, or 0 under reset |
| sel[i] and sel_n[i], tsel[i] and tsel_n[i] | the two are complementary |
| each select pin pair of each library instance | the two are complementary |
| library outputs | their last change after the rising edge comes before the falling edge |

A result appears two cycles after its vector, one for the input register and one for the output register. An X or Z fails as a wrong level does. The simulation runs with specify paths and typical delays (`iverilog -gspecify -Ttyp`), because the library's models carry their delays only in their specify blocks, and it takes the clock period from build/block/mux64.sdc. The kit's models carry zero delays, so every path from register to register takes its time from the library cells it crosses. Icarus ignores the kit's timing checks and refuses its ifnone paths on edges. Those two messages from the kit's files are the only ones the compile may print.

The command exits 0 when every check holds and 1 when one fails, naming the first failing cycle and the first failure of each output and pair. It exits 2 when it cannot run, for a missing netlist, SDC, model, iverilog or vvp, a compile error, or a simulation that ends without its summary line or prints a line it does not read. tests/test_netsim.py runs it on the routed netlist and on copies edited at test time, which give the results below.

| copy of the routed netlist | result |
|---|---|
| unchanged | pass |
| S0_N of segment3 on its S0 net | fails at every check on that pin pair, and y goes to X |
| S0 and S1 nets of segment5 swapped | fails on two pin pairs, and y goes to X |
| S and S_N of pass1, or S2 and S2_N of segment8, exchanged | fails on z or y, with every pair complementary |
| both TG select pairs of segment6 exchanged | fails on y |
| result expected one cycle early or late | fails on y and z |
| missing, truncated or garbled netlist, missing model, kit, SDC, iverilog or vvp, early end, stray output line | cannot run |

The settle time is held to a hand calculation. The longest library path after a clock edge runs from wt_selbuf_4 A to S through wt_tgseg8i_1 S0 to Y and segment8 A0 to Y. Its specify delays sum to at most 566 ps, and the test allows 450 to 567 ps. The block's source block/mux64/mux64.v passes through the same testbench with the same settle time. The simulation holds no kit cell delay, so it is no timing check, and the glitches of a few picoseconds while S and S_N switch are not looked at.

### 7.6 Study trees, plan and route

Study steps 1 and 2 of the architecture (section 8) draw a candidate tree from the library's own generators and route it through OpenROAD-flow-scripts. A candidate is the tree size n, the group length k or the pure TG tree, the TG width as a multiple of the standard width, and the select-driver factor. The command below plans, draws and routes the candidates it is given, each in its own folder under build/study/.

```
python3 -m whittle.study route --n 6 --k 1 3 6 --pure-tg --workers 4
```

Each option may take several values, and every combination is a candidate. The options are listed below.

| option | default | values |
|---|---|---|
| --n | | 1 to 8 |
| --k | | 1 to n, and --pure-tg adds the tree of TG levels only |
| --tg-width | 1 | 0.5 to 2 times the standard width |
| --driver | 1 | a whole factor, with at most 128 fingers on the level-1 buffer |
| --workers | 1 | candidates routed at once, one flow each |
| --cores | all the process may use | shared evenly among the workers, each worker's NUM_CORES and pin access threads |
| --study | build/study | folder of the candidate folders |

`python3 -m whittle.plan` prints the plan of one candidate without drawing it. A bad candidate stops the command before anything is written, with an error that names the field (n, k, tg_width or driver), and the command exits 2.

#### Plan

whittle/plan.py turns a candidate into a plan. Level i is counted from the data side and holds 2^(n-i) stage instances. The levels fall into groups of k, counted from the output, each k-1 TG levels closed by one TRI level, and where k does not divide n the short group is the one at the data side. The pure TG tree has TG levels only. Select level i is driven by one select buffer of max{2^(n-i),1} times the driver factor fingers, each finger of the standard width.

The plan names the stage cells by their widths, and never by a library cell's name, which it checks against signoff/whittle.toml. The instance names, nets and ports are those below.

| item | name |
|---|---|
| TG 2:1 cell | wts_tgmux2_nWN_pWP, widths in nm, from the generator of wt_tgmux2_1 |
| TRI 2:1 cell | wts_tmux2i_n1480_p2240, from the generator of wt_tmux2i_1 at the library's widths |
| select buffer cell | wts_selbuf_fF, F fingers a stage, from the generator of wt_selbuf_4 |
| stage instance | muxI_J, mux J of level I |
| select buffer instance | selbufI, driving level I |
| data input ports | d0 to d(2^n - 1) |
| select input ports | sin1 to sinN, the inputs of the select buffers |
| select nets | sI and sI_n |
| output port | y |
| stage output nets | nI_J |

The TRI stage stays at the library's widths, because the tri-state pair generator draws two fingers a device only (signoff/pending, whittle-tree:layout:folded-tri). A TG width is rounded to the 10 nm grid so that it splits into equal fingers, and the cell name gives the drawn widths.

#### Candidate cells

For each candidate cell the study draws the GDS with the library generator under the candidate's name, writes its schematic with whittle/schematic.py and its LEF with layout/lef.tcl, and writes a sign-off configuration under the candidate's folder. `signoff run` with `--only drc,lvs` must pass every item of every cell, and `signoff extract` must write each netlist with the gate widths of its schematic.

The candidate LEF leaves out the GatPoly obstructions that Magic writes, as the kit's LEF does. The router does not use GatPoly, and with them OpenROAD's pin access took 345 s on a 16-finger select buffer on four cores, against 42 s without. The library's own LEF still carries them (signoff/pending, whittle-tree:lef:poly-obstructions).

Each cell then passes the pin access test of section 7.1 on that LEF. A cell whose LEF equals a library cell's, written the same way, apart from its name takes that cell's result, which pytest gives on every CI run. At library widths these are the TG and TRI cells and the 4-finger select buffer.

Each candidate cell also gets a Liberty for placement, folder/stage.lib, written from the plan. It holds each cell's function, pin directions, boundary area and input pin capacitance and no timing, and its first line says so. The capacitance of an input is its gate area times 11.86 fF/um2, the capacitance of the A pin of the kit's sg13g2_inv_1 in its typical Liberty over that cell's gate area. A pin that reaches no gate, such as a TG data pin, carries none. For the 4-finger select buffer this gives 11.5 fF on A, against the 12.1 fF that the characteriser measured on the extracted wt_selbuf_4, and tests/test_route.py holds the two within 15%.

#### Route

The study writes a structural Verilog netlist of the plan, an SDC with no clock and a config.mk into folder/route/, which is the flow's WORK_HOME. The config sets the items below.

| variable | value |
|---|---|
| PLATFORM | ihp-sg13g2 |
| ADDITIONAL_LEFS, ADDITIONAL_GDS | the candidate cells' LEF and GDS |
| ADDITIONAL_TYP_LIBS, _SLOW_LIBS, _FAST_LIBS | folder/stage.lib |
| DONT_USE_CELLS | the candidate cells, added to the platform's list |
| DONT_BUFFER_PORTS | 1 |
| SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR, SKIP_REPAIR_TIE_FANOUT | 1 |
| PRE_FLOORPLAN_TCL, POST_PDN_TCL | whittle/hold.tcl, do-not-touch on the stage instances and their nets, as block/mux64 holds its library cells |
| PRE_PDN_TCL | whittle/release.tcl, which lifts it while the power grid connects them |
| POST_FLOORPLAN_TCL | whittle/route_region.tcl, which keeps the rows of the placement region only |
| IO_CONSTRAINTS | every port on one stretch of the left die edge beside the region |
| FILL_CELLS | sg13g2_fill_1, _2, _4 and _8, which hold no devices |
| DIE_AREA, CORE_AREA | a square die of at least 160 um, with a 20 um margin |
| NUM_CORES | the worker's share of the cores |
| OR_SEED | 1 |

The placement region starts at the core's lower left corner. Its area is twice the cells' area, it is at least 20 um and 1.25 times the widest cell wide, and its height is at least one um a port. The die grows past 160 um only when the region needs it. The platform's power grid needs a core of about 100 um, so the rows outside the region are removed after the floor plan, and the placer, which uses rows only, keeps the tree together. The ports lie on the die edge, 20 um left of the region, and the wire to y adds to the Y net what section 10.11 gives for each route.

After the flow, the routed netlist 6_final.v is compared with the plan's netlist before anything else reads it (review finding R5). Every planned instance must be there with its master, every pin on its planned net with the same pin count, and no other instance may be in the netlist. The flow leaves out fill cells only. Any difference stops the candidate with an error that names the instance or net.

#### Folders, reuse and failures

A candidate's folder is named by its layout alone, for example n6_k3_tg1_d1 or n6_puretg_tg1_d1, never by a corner. It holds the cells' GDS, schematics, LEF and Liberty, the sign-off configuration and its reports, the pin access run, the flow's folder and candidate.json, which records the plan, the commit, a digest of the generator sources, a digest of the kit's versions.txt, each cell's checks and the route's figures. A worker locks the folder while it works on it, so a second request for the same candidate waits, and then reuses the routed result when the digests are the same. A folder drawn by other generators or another kit is drawn and routed again.

Workers are processes of a pool on the one machine. The architecture's Dask cluster, which would spread the workers over machines, is not built (signoff/pending, whittle-tree:study:cluster). A failed candidate keeps its logs and its record, with the error, in its folder, and the others go on. The command prints one line for each candidate and exits 1 when any failed, naming them.

## 8. Repository

The folders are laid out as below.

| folder | contents |
|---|---|
| cells/CELL/ | CELL.cdl, CELL.rb, CELL.lef, CELL.v |
| lib/ | Liberty, one file per corner |
| layout/ | Ruby row template and helpers, Magic Tcl for LEF |
| whittle/ | Python package, now the layout and LEF build, the schematic writer, the ngspice session helpers, the characteriser, the Liberty and Verilog writers, the pin access test, the drive and area checks, the routed block's instance check, timing, timing cross-check and netlist simulation, the 64:1 reference bench, study steps 1 and 2 (plan, route, study), and the flow hooks hold.tcl, release.tcl and route_region.tcl |
| block/mux64/ | OpenROAD-flow-scripts config.mk, Verilog and SDC of the routed block, whose do-not-touch hooks whittle/hold.tcl and release.tcl the study uses too |
| signoff/ | whittle.toml, whittle.limits.toml (locked), pending |
| tests/ | pytest, tests/cases/ for own inputs, tests/faults/ for planted bugs |
| doc/ | design_review.rst, and tree64.rst, the full table of the 64:1 reference bench that `make tree64-full` writes |

## 9. Tests and faults

`make check` runs pytest on tests/, then the block timing of section 7.3, the timing cross-check of section 7.4 and `signoff run signoff/whittle.toml`. Every stage runs, and any failing fails the check. pytest covers the layout build on good and bad input with the pin rules of section 4.1, the pin directions read from the schematics, the schematic writer against the committed schematics, the views of each cell, the select-pair behaviour of the functional models of wt_tgmux2_1, wt_tmux2i_1 and wt_tgseg8i_1, the drive and area checks of section 6, wt_tgmux2_1 and wt_tmux2i_1 drawn at twice the standard width and passing signoff's drc and lvs and `signoff extract` from a configuration under build/twice/, with wt_tmux2i_1 at four times as a listed miss, wt_selbuf_4 at 32 and 3 fingers drawn as wts_selbuf_f32 and wts_selbuf_f3 and passing the same checks from a configuration under build/fingers/ with the gate widths of their schematics, the 3-finger cell also the pin access test of section 7.1, the default LEF of wt_selbuf_4 rebuilt against the committed one, finger counts of 0, 33, 2.5 and a word refused by the layout build and the schematic writer, the schematic's gate widths at 1, 3 and 32 fingers, and the subcircuit and GDS cell renamed by `name`, the pin access test of section 7.1 on every library cell and on the cases in tests/cases/pinaccess/, and study steps 1 and 2 of section 7.6. There, case_strap has a pin hemmed in by two straps at minimum spacing and must fail in all 28 placements, and case_pad, the same cell with that pin widened to a pad, must pass. tests/test_plan.py holds the plan's groups, select buffer fingers, nets and names, and refuses a candidate just past each limit of n, k, TG width and driver factor, naming the field and writing nothing. tests/test_route.py holds the floor plan, the flow configuration, the fill cells, the placement Liberty with a hand check of one pin capacitance, the reading of violations and of the Y net's capacitance, and the instance check of review finding R5 on the cases in tests/cases/route/. tests/test_study.py reuses a routed record, routes again after a generator change, keeps going past a failed candidate, and routes the 8:1 candidate n3_k2_tg1_d1 from plan to instance check, which must pass with no detailed-route violation and must stop a copy of the routed netlist with a buffer inserted. tests/test_block.py, tests/test_timing.py, tests/test_crosscheck.py and tests/test_netsim.py test the checks of the routed block in sections 7.2 to 7.5. tests/test_driven_path.py times wt_tgmux2_1 behind kit gates in OpenSTA, on the committed Liberty, and in ngspice, on the extracted netlists, at tt and ss. sg13g2_inv_1 drives A0 while a second one holds A1 low, and sg13g2_buf_1 drives a wt_selbuf_4 whose pair switches the cell while two sg13g2_inv_1 hold its data pins, with each data pin high in turn. The inputs take a 50 ps ramp. At the max_capacitance of Y, OpenSTA must not lie more than 5% and 2 ps below ngspice on any edge, which fails today and is a listed miss (section 10.6). At 1 fF the two must agree within 0.75 to 1.3 times, which a factor of 2 in either falls outside, and each tool must see Y move with the sense that the case gives. The limit is tested just inside and past 5% and 2 ps, and the reader on missing, doubled and garbled lines. tests/test_tree64.py and tests/test_tree64_energy.py test the 64:1 reference bench of section 6.3. tests/test_characterise.py tests the characteriser's functions, arcs, when terms and side-state classes, its pick of the slowest side state with unequal delays in both orders, its cover of delays and slews at one and at two probe points just inside and just past 2% with unequal figures in both orders, its shortfall report in delay and in slew, the time step limit on the edges of a pass output, its settling limit just inside and just past 2%, its energy and charge arithmetic, its picks of pin capacitance and select-arc margin with unequal values in both orders, and its failures on missing and garbled netlists, a missing ngspice, an ngspice error, a failed measurement and unparsed output lines, none of which writes a Liberty. A failed run must stop the runs queued after it. A stand-in ngspice gives a two-state mux whose state of greater delay has the greater slew, the smaller slew, or the greater slew on one edge only, and the tables must take the greater slew of each edge in all of them. It also gives a mux whose state of the greater delay sum has the faster second edge, and each delay table must take the slower state of its edge. Kit runs with the kit nokit, a cell the kit lacks and a kit cell without an entry must fail. The tests run a two by two grid on an inverter from netlist to Liberty, in one process and split over three, which must give the same Liberty. They run sg13g2_mux2_1 at the one grid point 0.0186 ns and 1 fF, and its A0 to X transition table must lie within 2% of the greater slew of two plain transients, one for each level of A1, written apart from the characteriser, and each of its delays within 2% of the slower of the two on its edge. Two cells are held the same way on the committed Liberty. The falling delay of A0 to Y of wt_tmux2i_1 at 0.3294 ns and 1 fF at tt must lie within 5% of the slower of its two A1 states, and the rising delay of A0 to Y of wt_tgmux2_1 at 2.5074 ns and 1 fF within 5% of the slower of its two. They also hold three figures of the committed Liberty to hand calculations, as the table below gives. tests/test_verilog.py tests the Liberty writer and reader, the table lookup at and between grid points and just outside them, and the models.

| figure | hand calculation | allowed |
|---|---|---|
| capacitance of wt_selbuf_4 A at tt | oxide capacitance of the first inverter's gates, 2.96 and 4.48 um by 0.13 um, about 16.1 fF | 0.7 to 1.4 times |
| cell_rise and cell_fall of wt_tmux2i_1 A0 to Y at tt, 0.0186 ns, 0.3 pF | 0.693 times the pull-up or pull-down resistance of section 6.1 times 0.3 pF | 0.85 to 1.15 times |
| select-arc margin of wt_tgmux2_1 at tt | 0.693 times the pull-up of sg13g2_inv_1 in section 10.4, 4084 ohm, times 0.0234 pF and the A0 capacitance | 0.5 to 1.2 times |

A swapped edge moves each delay of wt_tmux2i_1 by about 40%, and a factor of 2 in any of the three figures falls outside its range. The margin comes out at 0.67 times its estimate, because the driver sits near its rail, where its resistance is below the switching resistance.

signoff plants three faults in a copy of the project. tests/faults/tg_drop_pmos.patch removes one PMOS of a TG from wt_tgmux2_1's layout source, and its LVS must fail. tests/faults/mux2_swap_inputs.patch swaps A0 and A1 of wt_tgmux2_1 in both its schematic and its layout source, so LVS still passes while the transistors disagree with the Verilog, and its logic check must fail. tests/faults/cover_delay_class_only.patch makes the characteriser's cover keep the class of the greatest delay sum alone, so each delay and transition table comes from that class, and the side-state tests of tests/test_characterise.py must fail, among them the test of sg13g2_mux2_1 against plain transients.

## 10. Measured figures

### 10.1 CI stage times

The time of each CI stage is printed in the CI log as `stage NAME: N s`. The figures below come from `CI=true HOME=$(mktemp -d) bash .ci/run` on clean clones. Commit adada7b was run with all eight cores of the machine on 2026-12-20. Commit e0d220a, which adds study steps 1 and 2 with the 8:1 route in pytest and wt_selbuf_4 at 32 and 3 fingers, was run held to two cores by `taskset -c 0,1` on 2026-12-21. The study routes of section 10.11 ran beside it on cores 2 to 7 for its first 36 minutes, and a build of block/mux64 and a pytest run of another clone for 8 minutes after that. Commit 52ad02e, which adds tests/test_driven_path.py and the characteriser's delay cover, was run held to two cores by `taskset -c 0,1` on 2026-12-21, and a second clone of it ran `.ci/run` on cores 2 to 7 beside it for its first 27 minutes. The library stage extracts and characterises the cells, the block stage routes block/mux64, and the check stage holds pytest, the block timing, the timing cross-check and signoff, whose spec check runs tree64 and tree64_energy. pytest passed 786 tests on e0d220a with one expected failure, the listed miss of section 4, and 836 on 52ad02e with five, that miss and the four driven paths of section 10.6. Every run ended SIGNOFF OPEN with exit 0.

| stage | two cores, e0d220a (s) | two cores, 52ad02e (s) | eight cores, adada7b (s) | architecture's budget, two cores (s) |
|---|---|---|---|---|
| install (apt, venv, pip) | 19 | 20 | 17 | 240 |
| library (GDS, LEF, extraction, Liberty and Verilog of four cells) | 562 | 547 | 154 | 840 for 12 cells |
| block (block/mux64 through OpenROAD-flow-scripts) | 212 | 197 | 124 | 360 |
| pytest | 661 | 740 | 252 | 360 |
| block timing | 2 | 1 | 2 | |
| timing cross-check | 37 | 27 | 39 | |
| signoff run | 1701 | 1480 | 520 | 1260 |
| of which the spec check, with tree64 and tree64_energy | 1636 | 1402 | 479 | 780 |
| check (pytest, timing, cross-check and signoff run) | 2406 | 2252 | 815 | |
| whole run | 3199 | 3016 | 1110 | 3060 |

On two cores the run of 52ad02e takes 50.3 minutes, within the 60 that CI allows and the 51 of the architecture's budget. The run of e0d220a took 53.3 minutes with the study routes beside it. Every later change that adds CI time brings the two-core column up to date with its run, and a run past 60 minutes puts whittle-tree:ci:two-cores back in signoff/pending. pytest took 79 s more than on e0d220a, of which tests/test_driven_path.py took 30 s when run alone. On e0d220a, the 8:1 study route took 133 s of pytest (section 10.11), and tests/test_selbuf_fingers.py took 95 s on four cores when run alone. tests/test_tree64_select.py took 15.2 s when run alone on one core. In the two-core run of commit 8c5d701 on 2026-12-20 signoff ran tree64 at both corners in 3.7 minutes and tree64_energy in 21.5 minutes, beside its other checks, among them the arcs check at 862 s. The arcs check took 963 s in the run of e0d220a and 970 s in that of 52ad02e. On eight cores, in the run of adada7b, the two benches took 2.2 and 7.9 minutes. The architecture's budget gives them 3 and 10 minutes, and signoff/pending keeps that miss (whittle-tree:review:R1). pytest lies above its line, and the signoff run too.

### 10.2 Cell areas and wiring

The table below gives signoff's boundary areas and wiring capacitance from the CI run of commit 4d5dc0d on 2026-12-19, which had the same layouts, beside the kit cells that each cell replaces. The bounding box is the figure on which signoff judges the area rows (section 6.2).

| cell | area (um2) | bounding box (um2) | wiring (fF) | kit cells replaced | kit area (um2) |
|---|---|---|---|---|---|
| wt_tgmux2_1 | 10.886 | 14.750 | 2.23 | sg13g2_mux2_1 | 18.144 |
| wt_tmux2i_1 | 18.144 | 23.179 | 4.86 | sg13g2_mux2_1 | 18.144 |
| wt_tgseg8i_1 | 78.019 | 92.717 | 26.90 | two sg13g2_mux4_1 and one sg13g2_mux2_1 | 94.349 |
| wt_selbuf_4 | 18.144 | | 4.41 | two sg13g2_inv_4 | 21.773 |

wt_tmux2i_1 is as large as sg13g2_mux2_1. Its rows leave 0.96 um between the NMOS and the PMOS, room for two Metal1 tracks, so the select pads take one track in each half and the data nets run on bands over the rows. That plan needs 4.51 um, 0.19 um more than nine sites.

### 10.3 Pin access run times

The times below are those of `python3 -m whittle.pinaccess CELL` for each cell over 28 placements, in the clean clone of commit 4d5dc0d on 2026-12-19, with all eight cores and with the process held to two by `taskset -c 0,1`. wt_tgseg8i_1 has the most pins, and pin access on the four cells took about 6.5 minutes on two cores, more than the 6 minutes the architecture's budget gives the whole pytest stage there.

| cell | eight cores (s) | two cores (s) |
|---|---|---|
| wt_tgmux2_1 | 4 | 19 |
| wt_tmux2i_1 | 28 | 97 |
| wt_tgseg8i_1 | 59 | 237 |
| wt_selbuf_4 | 10 | 34 |

The test now runs all four cells in one OpenROAD run with jemalloc preloaded (section 7.1). The table below gives the time of the four library tests of tests/test_pin_access.py under `taskset -c 0,1` in one clone on 2026-12-20, in each of the four arrangements. The first row comes from a run of the whole of tests/, the others from runs of that file alone. All four wrote the same access point count for every pin.

| OpenROAD runs | allocator | two cores (s) |
|---|---|---|
| one for each cell | glibc malloc | 327 |
| one for each cell | jemalloc | 211 |
| one for all cells | glibc malloc | 344 |
| one for all cells | jemalloc | 189 |

In three pairs of runs with jemalloc, one run for all cells took 7 to 14% less time than a run for each cell, and with glibc's malloc it saved nothing.

### 10.4 Drive

`make drive` in the clean clone of commit 4d5dc0d on 2026-12-19 gave the figures below at tt. Both lie within 20% of sg13g2_inv_1, so wt_tmux2i_1 is drive 1.

| network | wt_tmux2i_1 (ohm) | sg13g2_inv_1 (ohm) | ratio |
|---|---|---|---|
| pull-down | 3030 | 3262 | 0.929 |
| pull-up | 4270 | 4084 | 1.046 |

### 10.5 Review cases

The decks in tests/cases/review/ simulate two cases of the second plan review on the extracted wt_tgmux2_1 and sg13g2_inv_1 at tt. `bash tests/cases/review/run.sh` runs them after `signoff extract signoff/whittle.toml wt_tgmux2_1 sg13g2_inv_1`, and doc/design_review.rst gives their figures and the rules they set for the characteriser.

### 10.6 Characterisation

The times below come from the characteriser of commit 56cc1f4 on 2026-12-21, on this eight-core machine. The eight-worker run is `python3 -m whittle.characterise`, the command of `make lib`, with nothing else running. The two-worker run is the same command with `--workers 2` under `taskset -c 0,1`, and the one-worker run with `--workers 1` under `taskset -c 2`, both started together. All three wrote the same Liberty to the last digit. The ngspice CPU time is the user and system time of the characteriser's child processes, and the ngspice time by kind is the sum of the runs' own times in the characteriser's log. The first grids are those of the class of the greatest delay sum, and the cover grids those that the delays and slews add.

| run | wall time (s) | ngspice CPU (s) | probes (s) | first grids (s) | cover grids (s) | leakage, quiet edges and margin (s) |
|---|---|---|---|---|---|---|
| eight workers | 120 | 929 | 229 | 353 | 331 | 44 |
| two workers on two cores | 440 | 867 | 163 | 343 | 345 | 30 |
| one worker on one core | 1011 | 997 | 160 | 399 | 419 | 30 |

The one-worker run took more ngspice CPU than the two split runs, and why was not looked into. The four cells take 7.3 minutes on two cores, within the 10 minutes of the architecture's budget for 12 cells, and 2.0 minutes on eight, within its 3 minutes. wt_tgseg8i_1 needs about 85% of the ngspice time. The cover's grids take about 40% of the ngspice time, and the probes, now at two slews, about 20%.

`python3 -m whittle.characterise --every-class`, the command of `make classes`, runs the grid of every class. With the characteriser of commit 56cc1f4 and eight workers it took 12.2 minutes and 5715 s of ngspice CPU on 2026-12-21. The cover fell short of every class by at most 1.73% in delay, at S0 to Y of wt_tgseg8i_1 in the positive sense at tt, and by at most 2.11% in slew, at S0 to Y of wt_tgseg8i_1 in the negative sense at ss, against the 5% tolerance of signoff's arcs check. The cover's grids of wt_tmux2i_1 and wt_selbuf_4 fell short by nothing. Those of wt_tgmux2_1 fell short by at most 0.47% in delay and 0.07% in slew, and those of the data arcs of wt_tgseg8i_1 by at most 0.18% and 1.59%.

Against the Liberty committed at f288210, where each delay table came from the class of the greatest delay sum alone, the delay tables of wt_tmux2i_1 rose by up to 14.2% at tt and 15.0% at ss, at 0.0186 ns and 1 fF, and those of wt_tgseg8i_1 by up to 6.6%. The delay tables of wt_tgmux2_1 rose by up to 7.3% at tt and 9.3% at ss, at 2.5074 ns and 1 fF, where the step limit of its pass output took effect. There the rising delay of A0 to Y at tt went from 38.6 ps to 41.4 ps. No transition table moved by more than 2.3%.

`signoff run signoff/whittle.toml --only models,rebuilt` on the Liberty of commit 56cc1f4 on 2026-12-21 passed all 425 items of the arcs check, among them 24 at the sharpest bends of the tables, and the liberty, logic and rebuilt checks.

The select-arc margin of wt_tgmux2_1, written in the Liberty, is 57.8 ps at tt and 79.3 ps at ss.

The driven paths of section 9 gave the delays below at the 0.0234 pF max_capacitance of Y, from `build/venv/bin/python -m pytest -s tests/test_driven_path.py` on commit 56cc1f4 on 2026-12-21. Each delay runs from the 50% point of the first gate's input to that of Y, and the ratio is OpenSTA over ngspice.

| path | input edge | Y | tt OpenSTA (ps) | tt ngspice (ps) | tt ratio | ss OpenSTA (ps) | ss ngspice (ps) | ss ratio |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 into A0, A1 low | rise | fall | 99.1 | 129.6 | 0.765 | 155.1 | 204.5 | 0.759 |
| sg13g2_inv_1 into A0, A1 low | fall | rise | 108.9 | 156.7 | 0.695 | 166.3 | 242.0 | 0.687 |
| sg13g2_buf_1 into wt_selbuf_4, A1 high | rise | rise | 207.1 | 259.2 | 0.799 | 321.2 | 404.4 | 0.794 |
| sg13g2_buf_1 into wt_selbuf_4, A1 high | fall | fall | 195.5 | 229.2 | 0.853 | 306.8 | 362.2 | 0.847 |
| sg13g2_buf_1 into wt_selbuf_4, A0 high | rise | fall | 200.5 | 234.8 | 0.854 | 313.5 | 370.4 | 0.846 |
| sg13g2_buf_1 into wt_selbuf_4, A0 high | fall | rise | 202.9 | 258.1 | 0.786 | 315.8 | 403.6 | 0.782 |

OpenSTA lies 24 to 31% below ngspice on the data paths and 15 to 22% below on the select paths, against the 5% of signoff's arcs tolerance. The TG takes the difference from the driver's resistance times the load beyond it, which lies in neither the driver's arc nor the TG's. signoff's arcs check holds the tables to ideal sources at every load up to the max_capacitance, so a table that took in a driver's time would miss its tolerance wherever the path misses 5%. In the same run at 1 fF, OpenSTA lay 7 to 17% above ngspice on the data paths, and 3.0% (tt) and 3.6% (ss) below it on the select path with A0 high and Y rising. Taken as linear in the load between the two runs, that path reaches 5% short at about 3 fF, below the 6.9 to 7.8 fF of one data pin of the library's cells, so a load limit cannot bring every path within 5% and leave the cell a load to drive.

The input capacitances of the Liberty are listed below, in fF.

| cell | pins | tt | ss |
|---|---|---|---|
| wt_tgmux2_1 | A0, A1 | 6.93, 7.50 | 7.20, 7.82 |
| wt_tgmux2_1 | S, S_N | 3.78, 3.72 | 3.67, 3.60 |
| wt_tmux2i_1 | A0, A1 | 7.82, 7.64 | 7.59, 7.41 |
| wt_tmux2i_1 | S, S_N | 5.63, 5.62 | 5.38, 5.37 |
| wt_tgseg8i_1 | A0 to A7 | 19.92 to 24.86 | 19.99 to 24.92 |
| wt_tgseg8i_1 | S0, S0_N | 13.60, 13.55 | 13.18, 13.13 |
| wt_tgseg8i_1 | S1, S1_N | 7.67, 7.41 | 7.43, 7.18 |
| wt_tgseg8i_1 | S2, S2_N | 5.64, 5.63 | 5.40, 5.39 |
| wt_selbuf_4 | A | 12.14 | 11.66 |

The data pins of wt_tgseg8i_1 charge their first-level node, the second-level node and the tri-state gates through two TGs, and A0 to A7 fall from 24.9 to 19.9 fF along the cell.

The delays of the main arcs at 0.0966 ns and 0.0234 pF, the point of the Verilog specify delays, are listed below in ps, with those of the kit cells beside them. The kit cells' rows come from `make kit-lib` on commit 7cdc088 on 2026-12-20, which took 29 s on eight cores and 225 s of ngspice CPU.

| cell | arc | tt rise, fall | ss rise, fall |
|---|---|---|---|
| wt_tgmux2_1 | A0 to Y | 77, 76 | 106, 103 |
| wt_tgmux2_1 | S to Y, when !A0&A1 | 101, 93 | 135, 126 |
| wt_tmux2i_1 | A0 to Y | 141, 115 | 205, 166 |
| wt_tmux2i_1 | S to Y, when A0&!A1 | 140, 113 | 206, 167 |
| wt_tgseg8i_1 | A0 to Y | 232, 231 | 356, 358 |
| wt_tgseg8i_1 | S0 to Y, positive sense | 247, 255 | 378, 388 |
| wt_tgseg8i_1 | S2 to Y, positive sense | 144, 119 | 214, 177 |
| wt_selbuf_4 | A to S_N | 70, 66 | 90, 84 |
| wt_selbuf_4 | A to S | 81, 82 | 112, 114 |
| sg13g2_inv_1 | A to Y | 116, 102 | 160, 144 |
| sg13g2_mux2_1 | A0 to X | 172, 191 | 256, 287 |
| sg13g2_mux2_1 | S to X, when !A0&A1 | 171, 188 | 256, 287 |
| sg13g2_mux4_1 | A0 to X | 249, 274 | 390, 426 |
| sg13g2_mux4_1 | S0 to X, positive sense | 245, 278 | 383, 431 |
| sg13g2_mux4_1 | S1 to X, positive sense | 176, 188 | 263, 285 |

### 10.7 Routed block

The figures below come from the CI run of section 10.1 on commit a9c1a1e, except the two-core times. Those come from `taskset -c 0,1 make block CORES=2` in the same clone after `rm -rf build/block`, which routed the same database, and from one earlier run of the flow with the same settings under `taskset -c 0,1` on the same day. The flow's OR_SEED is fixed, and the two-core run gave the CI run's database to the last digit of the flow's checksums.

| figure | value |
|---|---|
| die, core | 160 by 160 um, 120 by 120 um |
| instances before fill | 20 library cells, 78 sg13g2_dfrbpq_1, 91 port and repair buffers, 31 clock buffers, 2 clock load inverters |
| utilisation of the core | 44%, 6104 um2 |
| wire, vias | 8439 um, 1300 vias |
| detailed-route violations at the end | 0 |
| signoff routed | DRC without violation, LVS 3404 devices matched, all four row cells used as now drawn |
| flow time, eight cores | 177 s |
| flow time, two cores | 349 s and 362 s |
| flow time, two cores, pin access once | 197 s and 245 s |
| block stage, pin access once, commit adada7b | 196 s on two cores, 124 s on eight |

On two cores pin access took most of the flow's time. Global routing runs it before it routes, 126 s, and detailed routing ran it again, about 140 s, and the flow's recursive make takes about 58 s between the steps. Detailed routing now takes the access points that global routing wrote to the database, through DETAILED_ROUTE_ARGS, and its step fell from 140 s to 13 s. `taskset -c 0,1 make block` took 346 s before that setting and 197 s and 245 s with it, on 2026-12-20 in one clone, with pin access in global routing between 109 s and 142 s. A trial that ran the flow's OpenROAD through a wrapper with jemalloc preloaded took 172 s, with pin access in global routing at 81 s and 84 s, and was not taken, because every user's flow would need the same wrapper. All these runs gave the same routed DEF, netlist and SPEF, and the same GDS by KLayout's comparison. In the CI runs of commit adada7b on 2026-12-20 the block stage took 196 s on two cores and 124 s on eight. The architecture's budget gives the routed block 6 minutes on two cores and 3 on eight. Spreading the cells at PLACE_DENSITY 0.40 took pin access in global routing from 157 s to 126 s on two cores against the platform's 0.65, in single runs under `taskset -c 0,1` on the same day.

The block timing of section 7.3 gave the slacks below in ns. No limit was broken at either corner, and the pass outputs of pass0 and pass1 loaded 9.08 and 8.71 fF at tt against 23.4 fF.

| corner | setup | hold | recovery | removal | margin added |
|---|---|---|---|---|---|
| tt | 1.415 | 0.220 | 1.322 | 0.449 | 58.3 ps on 16 arcs |
| ss | 0.991 | 0.052 | 0.973 | 0.439 | 79.9 ps on 16 arcs |

The worst setup endpoint at tt is the output port y, and at ss the y register, at the end of the path from s_q[1] through buffer_s1, a first-group segment and segment8. Before CTS_BUF_DISTANCE was set, the clock root buffer drove 16 branches and the command failed on the kit's max_fanout of 8 at both corners.

`python3 -m whittle.netsim` on the same database made 20,600 comparisons at 515 checks without a failure. The library outputs settled 0.550 ns after the rising edge at most, and the command took 0.6 s. `python3 -m whittle.block --routed build/block/mux64.v` found the 20 library instances and their 174 pins as in the source.

### 10.8 Timing cross-check

The cross-check of section 7.4 gave the figures below in the CI run of section 10.1 on commit a9c1a1e. Both worst paths run through segment4, and STA's slew at A of buffer_s1 was 69.4 ps rising and 54.3 ps falling. Delays are in ps, and the difference is STA less ngspice.

| Y edge | STA | ngspice | difference | difference (%) |
|---|---|---|---|---|
| rise | 582.2 | 658.7 | -76.5 | -11.6 |
| fall | 605.5 | 667.9 | -62.3 | -9.3 |

STA lies below ngspice on both edges. A probe deck, run once on 2026-12-20 on an earlier routing of the same source without CTS_BUF_DISTANCE and not kept, wrote every node of the path. For the fall at D, where STA's path and ngspice's worst run both start with A rising, it split the delay as below, in ps.

| stage | STA | ngspice |
|---|---|---|
| A to S of buffer_s1 | 129.6 | 221.9 |
| S0 to Y of the first-group segment | 266.1 | 213.9 |
| A0 to Y of segment8 | 198.5 | 218.6 |
| wiring | 10.6 | 8.3 |

The Liberty of wt_selbuf_4 takes A to S with 1 fF on S_N, while sel_n[1] carries about 120 fF in the block, so the second inverter sees a slow input and S arrives about 90 ps after STA's figure. S_N arrived at 94.6 ps against STA's 102.1 ps. sel_n[1] thus leads sel[1] at the segments, and the segment's S0 arc, taken with S0_N switching at the same instant, overstates the segment's delay by about 50 ps. On the rise at D ngspice's worst run starts with A falling, where S trailed S_N by 138 ps in the probe. signoff/pending lists the finding as whittle-tree:characterise:selbuf-pair-load. In the same probe, steps of at most 1 ps moved the ngspice delays by 0.1 ps or less, and with s2 and s3 high they were 24 and 20 ps shorter. The other two settings of s2 and s3 were not run, so the held routing is not a searched worst.

### 10.9 64:1 reference bench

The spec check of signoff, in the two-core CI run of commit 8c5d701 of section 10.1, gave the ratios below from the delays that tree64 takes from the select input sin1. Its delays equal those of section 6.3 to the last printed digit, since both runs simulate the same decks.

| row | tt | ss | limit | result |
|---|---|---|---|---|
| mixed over kitmux2, delay | 0.7034 | 0.7124 | at most 1 | met |
| mixed over kitmux4, delay | 0.8176 | 0.8251 | at most 1 | met |
| mixed over tg, delay (stretch) | 0.8202 | 0.8103 | at most 1 | met |
| mixed over tri, delay (stretch) | 1.0595 | 1.0755 | at most 1 | missed |
| mixed over kitmux4, energy (stretch) | 0.9044 | | at most 1 | met |

Both locked delay rows pass at both corners. The stretch rows gate nothing. Mixed over tri is missed by 6.0% at tt and 7.5% at ss, where the delays from the select pin missed it by 8.7% and 10.4%. tree64_energy gave 493.711 fJ per vector for the mixed tree and 545.927 fJ for the kitmux4 tree at tt. doc/tree64.rst holds the energy of all five trees at both corners from `make tree64-full` on the same commit.

Section 10.1 gives the times of both benches in that run. The architecture's budget gives them 3 and 10 minutes on two cores, and signoff/pending lists the miss (whittle-tree:review:R1). Each bench's `minutes` in signoff/whittle.toml, 10 and 50, is about twice the longest two-core time measured with the charge meter, 5.4 and 25.5 minutes in the CI run of adada7b.

#### Select drivers against a hand estimate

`build/venv/bin/python -m pytest -s tests/test_tree64_select.py` on commit 8c5d701 on 2026-12-20 gave the times below for the S1 drivers of the TG tree at tt, in ps. The estimate is that of section 6.3, from the kit's tables of sg13g2_inv_1 with the load of each inverter scaled by its width.

| edge of sin1 | measured, sin1 to s1 | first inverter, estimate | second inverter, estimate | measured over estimate |
|---|---|---|---|---|
| rise, d0 = 0 | 59.9 | 36.8 | 31.4 | 0.878 |
| fall, d0 = 0 | 65.8 | 40.3 | 31.8 | 0.914 |
| rise, d0 = 1 | 59.9 | 36.8 | 31.4 | 0.879 |
| fall, d0 = 1 | 65.9 | 40.3 | 31.8 | 0.914 |

The estimate lies 9% to 14% above the measure. Where the difference comes from was not looked into.

The delays use a maximum step of 10 ps. In a trial on commit b785c5d a 1 ps step moved the tri tree's delay by 0.43 ps and the kitmux2 tree's by 1.56 ps. The architecture's first probe used 5 ps.

#### Energy with the charge meter

The full energy bench was run three times on 2026-12-20 by `python3 -m whittle.tree64 energy --jobs 3`, each under `taskset` on three cores of its own. The first ran the bench of commit 2ae66c6, the second the same bench with its maximum step set to a quarter, 62.5 ps, as the reference, and the third the charge meter of commit f657f8d. The table below gives their energy per vector and the ngspice time of their eight runs, each run's time taken from its deck and log files. The first and third rows' times come from a second pair of the same runs, started together on cores 2 to 4 and 5 to 7, which gave the same energies to the last digit.

| run | meter | maximum step | mixed (fJ) | kitmux4 (fJ) | mixed over kitmux4 | ngspice time, mixed (s) | ngspice time, kitmux4 (s) |
|---|---|---|---|---|---|---|---|
| 2ae66c6 | trapezoid over samples | 0.25 ns | 494.598 | 546.343 | 0.9053 | 1673 | 2415 |
| 2ae66c6 at a quarter step, the reference | trapezoid over samples | 62.5 ps | 492.656 | 543.568 | 0.9063 | 3606 | 4273 |
| f657f8d | charge meter | 2 ns | 493.711 | 545.928 | 0.9044 | 955 | 1481 |

Against the reference the meter's figures lie 0.21% (mixed) and 0.43% (kitmux4) high, where the bench of 2ae66c6 lay 0.39% and 0.51% high. The meter cut the ngspice time of the mixed tree to 57% and of the kitmux4 tree to 61%, 60% over both, and the wall time of the pair from 1612 s to 958 s. That falls short of the half that was sought, and signoff/pending keeps the miss under whittle-tree:review:R1.

The settings came from the trials below. Each ran the first 25 vectors of the bench at tt as one chunk, the deck that `python3 -m whittle.tree64 energy --trees kitmux4 --vectors 25 --chunks 1` writes, edited as its row says, with `rusage all` for the counts, one single-thread ngspice process each, on 2026-12-20. The rows read by samples use the deck of commit 2ae66c6, and the meter rows add the meter as commit f657f8d draws it. Charges are over the 25 vectors in pC, and the iterations and time points are ngspice's transient counts. The runs were made up to six at a time on a loaded machine, so their times are not given, except that on cores of their own the bench of 2ae66c6 and the meter at 2 ns took 55.7 s and 35.3 s (kitmux4) and 40.5 s and 25.1 s (mixed).

| maximum step | other options | charge read by | kitmux4 iterations | kitmux4 time points | kitmux4 charge | mixed iterations | mixed charge |
|---|---|---|---|---|---|---|---|
| 0.25 ns | | samples | 5885 | 1565 | -12.3140 | 5262 | -11.3659 |
| 62.5 ps | | samples | 11900 | 4416 | -12.2842 | 10821 | -11.3342 |
| 1 ns | | samples | 3958 | 927 | -12.3726 | | |
| 2 ns | trtol 2 | samples | 5221 | 1314 | -12.0007 | | |
| 10 ns | trtol 1 | samples | 6217 | 1615 | -12.2740 | | |
| 15.625 ps | | meter | 34657 | 16233 | -12.2609 | | |
| 62.5 ps | | meter | 11908 | 4410 | -12.2986 | | |
| 0.25 ns | | meter | 5894 | 1567 | -12.3298 | | |
| 1 ns | | meter | 3966 | 928 | -12.3350 | | |
| 2 ns, the bench | | meter | 3698 | 831 | -12.3343 | 2996 | -11.3436 |
| 10 ns | | meter | 3598 | 798 | -12.3345 | | |
| 2 ns | trtol 5 | meter | 4212 | 980 | -12.2944 | 3355 | -11.3417 |
| 2 ns | trtol 4 | meter | 4446 | 1054 | -12.2871 | 3596 | -11.3496 |
| 10 ns | trtol 3 | meter | 4602 | 1112 | -12.2798 | | |
| 2 ns | trtol 3 | meter | | | | 3879 | -11.3487 |
| 2 ns | trtol 2 | meter | 5235 | 1319 | -12.2665 | | |
| 2 ns | trtol 1 | meter | 6317 | 1656 | -12.2569 | 5201 | -11.3458 |
| 62.5 ps | trtol 1 | meter | 13800 | 5224 | -12.2553 | 12490 | -11.3452 |
| 10 ns | trtol 0.5 | meter | 7602 | 2058 | -12.2521 | 6201 | -11.3452 |
| 10 ns | trtol 1, reltol 1e-4 | meter | 13373 | 3763 | -12.2466 | | |

Read by samples, the figure moved by 0.72% between maximum steps of 62.5 ps and 1 ns, and by 2.3% at 2 ns with trtol 2. Read by the meter it moved by 0.04% between 0.25 ns and 10 ns, so the maximum step is no longer what sets the accuracy. The truncation tolerance does. The tightest runs agree within 0.12% for kitmux4 and 0.01% for mixed, and against the one at 62.5 ps and trtol 1 the meter at ngspice's default trtol of 7 reads kitmux4 0.65% high and mixed 0.01% low. trtol 5 would bring kitmux4 to 0.32% at 14% more iterations, and trtol 1 to 0.01% at 71% more. The bench keeps the default, which lies within 0.5% of the reference above, and the full run's step check compares it with trtol 1.

The options below were tried on the same kitmux4 chunk at a 2 ns step with the meter and did not help. The charge is in pC.

| option | iterations | time points | charge | result |
|---|---|---|---|---|
| chgtol 1e-13 | 3132 | 551 | -12.3338 | fewer points, but the mixed tree rose to -11.4079, 0.55% off |
| trtol 1, chgtol 1e-12 | 3013 | 539 | -12.3058 | the mixed tree rose to -11.4087 |
| trtol 1, chgtol 1e-13 | 3859 | 848 | -12.3260 | |
| method gear | 4809 | 1129 | -12.2915 | more points |
| reltol 2e-3 | 3326 | 714 | -12.3397 | 10% fewer iterations, looser truncation control |
| reltol 2e-3, 5e-3 or 1e-2 with trtol scaled to keep their product | 3502 to 3640 | 831 | -12.3341 to -12.3343 | the Newton tolerance hardly moves the iterations |
| abstol 1e-9, vntol 1e-4 | 3549 | 831 | -12.3345 | |
| itl4 5, 20 or 40 | 3698 | 831 | -12.3343 | no change |
| xmu 0.4 or 0.3 | 3769, 3811 | 812 | -12.3336, -12.3479 | |
| newtrunc, with or without ltereltol 1e-2 and lteabstol 1e-4 | 3698 | 831 | -12.3343 | no change |
| bypass 0 or 1 (10 vectors) | 1464 | 326 | | no change |
| only Y and the meter saved | 3698 | 831 | -12.3343 | about 3% less time, taken |

Newton iterations averaged about 4.5 a time point in the tree decks, against 2.8 in a deck of two inverters. One trial drove the selects from behavioural sources to drop the PWL breakpoints, and gave a wrong charge from a fault in its deck. It was not repeated. Another replaced the first inverter of every data driver, which is static, with a source at its output level. It moved the energies by less than 0.005% and cut the ngspice time by a further 13% to 22%, but the architecture's data fixture is two inverters, so it was not taken.

### 10.10 Energy hand count

`build/venv/bin/python -m pytest -s tests/test_tree64_energy.py` on commit 0c4d81b on 2026-12-20 gave the figures below for the TG tree over its six vectors at tt, in fJ. The hand count takes the select pins of wt_tgmux2_1 from the library's Liberty, the gates of the fixture inverters from the kit's Liberty of sg13g2_inv_1, drain and source junctions from the extracted areas and perimeters with the kit's junction parameters averaged over the swing, wiring from the extracted netlist, and half the oxide capacitance of the conducting TG.

| part | bench | hand count | ratio | allowed |
|---|---|---|---|---|
| select drivers, data held | 778.3 | 684.1 | 1.138 | 0.85 to 1.4 |
| data drivers, toggling run less held run | 642.1 | 577.3 | 1.112 | 0.8 to 1.25 |

The count leaves out the select drivers' short-circuit and Miller charge. A factor of 2 moves either ratio outside its range, and a supply left out of the measured one brings its part near zero.


### 10.11 Study routes

pytest routes the 8:1 candidate n3_k2_tg1_d1 on every CI run (section 7.6). In the two-core CI run of commit e0d220a on 2026-12-21 (section 10.1) the candidate took 133 s from its first GDS to its record, 57 s to draw and check its cells, of which 5 s was the pin access of the 1- and 2-finger select buffers, and 76 s in the flow. Its 150.6 um2 of cells routed on the 160 um die with no detailed-route violation and no pin access error, and its Y net carried 5.03 fF of wiring.

The four 64:1 candidates at library widths were routed once, outside CI, by the command below on commit e0d220a on 2026-12-21, under `taskset -c 2-7` while the two-core CI run of the same commit held cores 0 and 1. Three workers of two cores each took the first three candidates, and the pure TG tree started when they were done.

```
python3 -m whittle.study route --n 6 --k 1 3 6 --pure-tg --workers 3 --cores 6
```

All four routed and passed the instance check with their 69 instances. The figures of their records are given below. The region is 42.24 by 71.82 um for all four, because 71 ports at 1 um each set its height and the 32-finger select buffer, 33.60 um wide, its width. Each die stayed at 160 um. The draw time runs from the first GDS to the flow's start, and the flow time is the flow alone.

| candidate | cells (um2) | violations at the end | pin access errors | Y net wiring (fF) | draw (s) | flow (s) | whole (s) |
|---|---|---|---|---|---|---|---|
| n6_k1_tg1_d1 | 1408.0 | 0 | 0 | 6.58 | 1030 | 345 | 1375 |
| n6_k3_tg1_d1 | 1016.1 | 0 | 0 | 5.84 | 1043 | 415 | 1459 |
| n6_k6_tg1_d1 | 958.0 | 0 | 0 | 5.35 | 1038 | 326 | 1364 |
| n6_puretg_tg1_d1 | 950.7 | 0 | 0 | 8.56 | 371 | 412 | 783 |

The command took 2154 s. The pin access test of the 1-, 2-, 8-, 16- and 32-finger select buffers took 974 to 977 s in each of the first three folders, which ran it at the same time with six OpenROAD threads each, and 321 s for the pure TG tree alone. It is therefore most of the draw time, and it is run again in every folder, because only the LEF of a library cell lets a candidate cell reuse a result. The flows took 5.4 to 6.9 minutes each on two cores. These are the figures from which the study's routing budget in architecture section 12 is to be set.

The Y net's wiring, 5.35 to 8.56 fF, includes the wire from the tree to the port on the die edge, about 20 um or more, and it adds 47 to 75% to the bench's load of four standard-width inverters, about 11.5 fF at the kit inverter's input capacitance.
