=====================
eladia design review
=====================

1. Scope
========

This table carries each finding of the design review of the plan into the project. A row names the failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. A row whose part is not built yet names the step of the order of work that will cover it, and that part stands in signoff/pending until then.

2. Findings of the first review
===============================

The twelve findings of the plan's review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An output modelled as three-state while PC is low reads "not z" in ngspice, because the tree holds one output at VGND and the pull-up clamps the other into PC.
     - high
     - Outputs return to zero while PC is low, with levels of 0.6 vdd and 0.9 vdd. No pin is three-state.
     - signoff logic on el_ecrl_buf_1 and el_ecrl_nand2_1 at tt_025C_1v80 and ss_100C_1v60, with the levels configured in signoff/eladia.toml, on every landing.
   * - R2
     - A latch that is transparent while PC is high stores x in a four-phase chain.
     - high
     - The model's state changes only from a valid pair while PC is high and holds on null, x or z.
     - tests/test_verilog.py runs four el_ecrl_buf_1 models on pc0 to pc3 with null, x and z from the driver and fails on a planted model that stores x. signoff logic does not see this failure under the chosen stimulus (doc/models.rst, section 5). The block's function test is step 5 and not built yet.
   * - R3
     - Magic's GDS read without mask hints pulls hvtp, nsdm, psdm and npc back from the cell edge and breaks abutment.
     - high
     - The build reads GDS into Magic with ``gds maskhints yes``.
     - tests/test_maskhints.py writes GDS from each committed .mag and compares the four layers with the template. signoff abutment runs on every landing.
   * - R4
     - A build that overwrote the committed views left the rebuilt check nothing to catch.
     - high
     - The build writes only into build/. ``make views`` copies views for a commit and CI never runs it.
     - signoff rebuilt pairs every committed view with its build/ copy. tests/test_rebuilt.py checks that each committed view has a pair. .ci/run fails when the build changes a tracked file.
   * - R5
     - A slew index read as a ramp made signoff simulate a 41.7 ns ramp for a 25 ns index point.
     - high
     - The index is slew from 0.3 ns to 15 ns and each ramp is derived from the header's thresholds.
     - tests/test_char.py converts a slew to a ramp by the header's thresholds and fails just past the 15 ns index end. signoff arcs simulates the tables again, up to the 15 ns point, on every landing.
   * - R6
     - One ngspice process per characterisation point overran the budget.
     - high
     - One ngspice session per cell and corner sweeps all points.
     - eladia char runs one session per cell and corner. .ci/run prints the stage's minutes, recorded in doc/models.rst, section 8.
   * - R7
     - The sign-off stage did not fit 60 minutes on two cores.
     - high
     - One bench deck holds every built cell, and the two-core time is measured when all five release-one cells exist.
     - Not built yet. .ci/run prints each stage's minutes now. The two-core measurement stands in signoff/pending.
   * - R8
     - An energy hand check wide enough for the formula also passed an integral over two periods.
     - high
     - The energy is checked in the same run against the sum over every device and source within 5%.
     - eladia char checks every run of the energy table, at every slew, in the same session against the sum over the cell's own devices within 5%. tests/test_energy.py fails for a one-period window, a missing halving or an integrator that keeps only the power drawn from PC, on a capacitor charged in one period and emptied in the next and on one charged and recovered through 10 kOhm, and it compares the Liberty energy of el_ecrl_buf_1 at one point with a second simulation. The comparison with the hd cell is step 4 and not built yet.
   * - R9
     - Sizing at the edge of the pass count made signoff's 30 fixed samples fail often.
     - medium
     - Sizes are set on the mean minus 4 sigma of swing and margin over 200 samples at ss.
     - Not built yet. The sizing rule test is step 4.
   * - R10
     - eladia mc drew another mismatch population than signoff.
     - medium
     - eladia mc uses tt_mm and ss_mm with the seed set in eladia's header.
     - Not built yet. The per-seed comparison with signoff is step 4.
   * - R11
     - The PC-open fault could pass the swing row when the driver was built from the faulty cell.
     - medium
     - The bench drives the cell from ideal sources and the swing is signed by the model's output.
     - Not built yet. The fault entry and the constant-pair swing test are step 4.
   * - R12
     - Replacing a cell in the block dropped it from the routed check.
     - medium
     - The block generator places every cell in signoff's list that has a layout.
     - Not built yet. The generator test is step 5.

3. Cases of the second review
=============================

The second review of the plan raised the cases below. Each stands in signoff/pending until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Failing case
     - Rule carried forward
   * - S1
     - el_cmos2ad_1 takes a static input that may go straight to the opposite level. A change after the outputs split but while PC is still high flips the pair under the next stage.
     - Hold of el_cmos2ad_1's input lasts to the end of PC's falling ramp. The block's static inputs are constrained to match, and the Verilog model gives x on a violation. Step 3 builds the cell with this rule.
   * - S2
     - An energy window of one PC period holds only one edge of the hd cell, so the comparison is off by up to a factor of two.
     - Both cells are integrated over two consecutive PC periods, one rise and one fall, and the sum is halved. eladia char does this for the eladia cells, and tests/test_energy.py fails for a single-period window or a missing halving. The hd cell's side of the comparison is step 4 and stands in signoff/pending.
