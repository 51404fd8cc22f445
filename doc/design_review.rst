.. ---------------------------------------------------------------------------
.. design_review.rst
.. Review findings and the tests that cover them
.. ---------------------------------------------------------------------------

Design review results
=====================

1. Findings of the design review
--------------------------------

The whittle-tree design review (section 1, findings R1 to R8) tested the plan
before any cell was drawn. The table below keeps each failing case, its
severity, the fix taken into the plan and the test or run that covers it. A
test that is not built yet is marked so, and signoff/pending holds a row for it
under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1000-vector energy run of five trees takes about 45 minutes a corner
       and would exceed the bench time-out and the CI budget.
     - high
     - tree64 measures delays only. tree64_energy runs the mixed and kitmux4
       trees at tt, one ngspice process each. The full table runs in
       ``make tree64-full`` outside CI.
     - The CI log times both benches against the budget, and
       ``make tree64-full`` writes the full table to doc/tree64.rst at each
       review (README sections 6.3 and 10.9). tree64_energy reads the supply
       charge with a meter that ngspice integrates by its own rule, which let
       its maximum step rise from 0.25 ns to 2 ns and cut its ngspice time to
       60%. On two cores both benches still miss their lines, a listed miss
       under ``whittle-tree:review:R1``.
   * - R2
     - The full study sweep takes 20 to 30 CPU-hours, far past its budget.
     - high
     - 100 vectors per candidate and 1000 for Pareto points, one screening run
       at 100 fC per node, a bracketed search to 0.5 fC, ss only in the sweep,
       and a 20-minute reduced sweep for reviews.
     - A timed reduced sweep recorded in the study report. Not built yet,
       ``whittle-tree:review:R2``.
   * - R3
     - Energy leaves out the charge that TG levels draw through their data
       pins, 29% of the switching charge of a TG tree.
     - medium
     - The measured supply also feeds the second inverter of every data
       driver.
     - tests/test_tree64_energy.py runs the TG tree over six vectors with
       the bench's own decks, once with data that makes every tree node
       follow S1 and S6 and once with data that holds every node. The first
       run less the second is the charge drawn through the data pins, and
       it lies within 0.8 to 1.25 times a hand count of C times VDD squared
       over the tree nodes that rise. The second run lies within 0.85 to 1.4
       times the count over the select nets. A factor of 2, or either supply
       left out, falls outside (README section 10.10).
   * - R4
     - The library's group sum is not Eq. (1) of the reference, and the pure
       TG tree has no k.
     - high
     - The model's k minimises Eq. (1) as printed, the group sum is a
       diagnostic, and the pure TG tree stands outside the comparison.
     - A test of the Eq. (1) code against a hand evaluation, and the report's
       two k columns. Not built yet, ``whittle-tree:review:R4``.
   * - R5
     - The flow buffers the candidate tree's ports, so extraction never
       matches the plan.
     - high
     - DONT_BUFFER_PORTS = 1, repair and resizing off, and the routed instance
       list compared with the plan before extraction.
     - tests/test_route.py holds the instance check to a routed 8:1
       netlist, which passes, and to copies with a buffer on an internal net,
       a resized select buffer and a missing stage, which fail, and to a
       missing and a garbled netlist, which fail.
       tests/test_study.py routes the 8:1 candidate in CI and stops it on a
       copy of its routed netlist with a buffer inserted (README 7.6).
   * - R6
     - The routed block would leave row cells out, and signoff's routed check
       fails an unused cell.
     - medium
     - Each row cell joins block/mux64 in the change that adds it.
     - signoff routed in every CI run, on block/mux64 built from source, and
       ``tests/test_block.py``, which fails when a row cell of the sign-off
       configuration has no instance in the block's Verilog.
   * - R7
     - A swapped pulse sign makes a node look immune to upset.
     - medium
     - The stated charge carries its sign, and the signed integral is
       compared.
     - A test in which a reversed pulse sign fails, and a hand estimate of one
       node per tree shape. Not built yet, ``whittle-tree:review:R7``.
   * - R8
     - The integrated-pulse check depends on the time step.
     - medium
     - At most 5 ps steps from the pulse start to ten times tf, with a
       breakpoint at the start.
     - A test of a 20 fC pulse within 2% at that step, and a test just past the
       limit. Not built yet, ``whittle-tree:review:R8``.

2. Cases from the second review of the plan
-------------------------------------------

A second reading of the plan raised three cases about the timing and logic
views. Each was checked with the shortest run that shows it. Section 2.1 gives
the cases, and section 2.2 the runs.

2.1 Cases
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule taken into the design
     - Status
   * - 1
     - A bare TG mux driven by a real gate charges its output load through
       that gate. Liberty tables measured from an ideal source, added to the
       gate's delay into a fixed pin capacitance, leave that time out.
     - Pass outputs carry a max_capacitance in Liberty, and each data pin's
       capacitance includes that load seen through the on TG. Select arcs
       carry a margin measured with sg13g2_inv_1 driving the data pins, and
       the block's STA applies it.
     - Open. The Liberty gives the pass output of wt_tgmux2_1 a
       max_capacitance of 0.0234 pF, each data pin the capacitance it shows
       with its gate on, and the cell the select-arc margin with
       sg13g2_inv_1 driving its data pins. ``python3 -m whittle.timing`` adds
       the margin to the max delay of S to Y and S_N to Y of each wt_tgmux2_1
       in block/mux64 at tt and ss, and ``tests/test_timing.py`` holds the
       added delay to the Liberty's margin. The load bound leaves OpenSTA on
       the Liberty well below ngspice on paths behind sg13g2_inv_1, and a
       design other than block/mux64 gets no margin
       (``tests/test_driven_path.py``, README section 10.6,
       ``whittle-tree:case:tgmux-driven-path``).
       The select arcs of wt_tgseg8i_1 are slower than their tables behind
       sg13g2_inv_1 and carry no margin, see
       ``whittle-tree:case:seg8-driver-load``.
   * - 2
     - Without arcs from S_N, STA cannot see a complement that arrives late or
       early, and a late S_N leaves both TGs on.
     - The characteriser writes arcs from S_N and from EN_N as well as from S
       and EN, each with its partner switching, so that STA takes the later
       pin for setup and the earlier for hold.
     - Holds, see section 2.2. The Liberty of the central cells carries arcs
       from S_N, S0_N, S1_N and S2_N, each from the transients of its partner
       with the pair switching together. EN_N comes with wt_tinv_1.
   * - 3
     - The logic views ignore S_N, so a netlist that ties S_N to S simulates
       correctly while the silicon shorts A0 to A1.
     - Every functional model drives its output to X while a select or enable
       pair is not complementary, and the routed block's netlist is simulated
       with these models.
     - The models of wt_tgmux2_1, wt_tmux2i_1 and wt_tgseg8i_1 drive X
       while any pair is not complementary, tested in
       ``tests/test_views.py``. ``python3 -m whittle.netsim`` simulates the
       routed netlist of block/mux64 with these models and the kit's, and
       probes every select pair at every check. ``tests/test_netsim.py``
       holds that a tied, swapped or exchanged pair fails.

2.2 Runs
~~~~~~~~

Cases 1 and 2 were simulated with ``bash tests/cases/review/run.sh`` on commit
5f3fd68 on 2026-12-19, after ``signoff extract signoff/whittle.toml
wt_tgmux2_1 sg13g2_inv_1``. Both decks use the extracted netlists, the kit's
typical models at 1.20 V and 25 C, and ideal inputs with a 50 ps slew from 20%
to 80%. Delays are between 50% points.

For case 1, S selects A0 and A1 is held low. The table below compares the sum
that STA would form, the ideal-ramp delay from A0 to Y plus the delay of
sg13g2_inv_1 into A0 with the TG off, with the delay through sg13g2_inv_1 and
the on TG together.

.. list-table::
   :header-rows: 1

   * - Y edge
     - Load on Y
     - Ramp to Y (ps)
     - inv_1 to A0 (ps)
     - STA sum (ps)
     - inv_1 to Y (ps)
     - Missing (ps)
   * - rise
     - 0.1 pF
     - 207.1
     - 33.8
     - 240.9
     - 485.1
     - 244.1
   * - fall
     - 0.1 pF
     - 185.3
     - 32.1
     - 217.5
     - 385.1
     - 167.6
   * - rise
     - 10 fF
     - 39.7
     - 33.8
     - 73.5
     - 99.8
     - 26.3
   * - fall
     - 10 fF
     - 39.1
     - 32.1
     - 71.3
     - 85.3
     - 14.0

The case holds. The review's hand estimate of 0.69 times 3 kohm times
0.1 pF, 207 ps, lies between the rising and the falling figure, which differ
because the inverter's PMOS is weaker than its NMOS. The missing time scales
with the load. A bound on the pass output's load bounds it, and at 0.0234 pF
it still leaves OpenSTA well below ngspice (README section 10.6).

For case 2, A0 is held low and A1 high with 10 fF on Y while S rises. The
table below gives the time at which Y crosses 50%, counted from S's 50% point.

.. list-table::
   :header-rows: 1

   * - S_N edge
     - Y crossing (ps)
     - Change (ps)
   * - 150 ps after S
     - 186.7
     - +134.8
   * - with S
     - 51.9
     - 0
   * - 150 ps before S
     - -85.8
     - -137.7

The case holds. While S_N is late both NMOS conduct and A0's NMOS holds Y at
0.31 V, and while it is early both PMOS conduct and A1's PMOS pulls Y to
1.11 V. Almost the whole skew reaches Y in both directions. Only a rising Y
was run, and the contention current during the overlap was not measured.

3. Cases found on the landed cells
----------------------------------

The landed cells passed every drawn check of the sign-off and still did not
route. The table below keeps the case, its severity, the fix and the tests
that now cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - In an OpenROAD-flow-scripts run on ihp-sg13g2, global routing stopped
       with DRT-0073 (no access point) on S of wt_tgmux2_1, a 0.16 um Metal1
       strap 0.18 um from the A0 and Y straps, and on S_N of wt_selbuf_4, a
       Metal1 slab 1.83 um wide that the tech LEF's MINIMUMCUT 2 WIDTH 1.4
       refuses a single Via1. The pin access test on the LEF of commit
       4638feb found no access point on S of wt_tgmux2_1 and on S_N of
       wt_selbuf_4 in all 28 placements of each, and took 11 minutes on
       wt_selbuf_4 against 28 seconds on wt_tgmux2_1.
     - high
     - Every signal pin carries a Metal1 pad that takes a Via1 landing clear
       of all other Metal1, no pin metal is 1.4 um wide in both directions,
       and the pin boxes cover all of their net's Metal1. The layout build
       refuses a cell that breaks any of the three, and both cells were
       redrawn to them.
     - The pin access test of every library cell in
       ``tests/test_pin_access.py``, with its unreachable and pad cases, and
       the pin rule cases in ``tests/test_layout_build.py``.

4. Findings of the review of the repairs
----------------------------------------

A reading of the drafted repairs raised the finding below about the CI
budget. The table keeps the failing case, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - T1
     - A CI repair that closed once the two-core run fell under 60 minutes
       would leave no room, and the study's 8:1 route, the delay cover and
       the second extraction would then spend the margin with no row
       reopened.
     - The CI repair aims at the 51 minutes of the architecture's budget.
       Every change that adds CI time brings the two-core column of README
       section 10.1 up to date with its run, and a run past 60 minutes puts
       ``whittle-tree:ci:two-cores`` back in signoff/pending.
     - The two-core column of README section 10.1. ``.ci/run`` on a clean
       clone of commit adada7b held to two cores took 2858 s on 2026-12-20,
       within the 51 minutes, so ``whittle-tree:ci:two-cores`` was dropped.
