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
     - CI stage times of both benches against the budget, and the full table
       at each review. Not built yet, ``whittle-tree:review:R1``.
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
     - A test comparing the TG tree's tree64_energy figure with a hand count
       of C times VDD squared. Not built yet, ``whittle-tree:review:R3``.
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
     - A test in which a candidate whose routed instances differ from its plan
       stops before extraction. Not built yet, ``whittle-tree:review:R5``.
   * - R6
     - The routed block would leave row cells out, and signoff's routed check
       fails an unused cell.
     - medium
     - Each row cell joins block/mux64 in the change that adds it.
     - signoff routed on every landing. Not built yet, the block is pending as
       ``whittle:routed``.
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
     - See section 2.2.
     - See section 2.2.
   * - 2
     - Without arcs from S_N, STA cannot see a complement that arrives late or
       early, and a late S_N leaves both TGs on.
     - The characteriser writes arcs from S_N and from EN_N as well as from S
       and EN, each with its partner switching, so that STA takes the later
       pin for setup and the earlier for hold.
     - Not built yet, ``whittle-tree:case:select-arcs``.
   * - 3
     - The logic views ignore S_N, so a netlist that ties S_N to S simulates
       correctly while the silicon shorts A0 to A1.
     - Every functional model drives its output to X while a select or enable
       pair is not complementary, and the routed block's netlist is simulated
       with these models.
     - wt_tgmux2_1.v drives X for S = S_N, tested in
       ``tests/test_views.py``. The block simulation is not built yet,
       ``whittle-tree:case:block-select-pairs``.
