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
     - eladia char runs one session per cell and corner for the grid and the constraint sweeps, and at most three more for the refinement of the constraint boundaries. All cells of all corners share one process pool. .ci/run prints the stage's minutes, recorded in doc/models.rst, section 8.
   * - R7
     - The sign-off stage did not fit 60 minutes on two cores.
     - high
     - One bench deck holds every built cell, and the two-core time is measured when all five release-one cells exist.
     - .ci/run prints each stage's minutes. Pinned to two cores it took 24.6 min with all five release-one cells, of which the sign-off stage took 1.0 min (README, section 6). That run came before the eval bench. benches/eval.sp now holds every laid-out cell in one deck, and on 8 cores its spec stage of 30 samples at two corners took 47 s (eladia eval bench, section 4). The two-core time with the bench is not measured.
   * - R8
     - An energy hand check wide enough for the formula also passed an integral over two periods.
     - high
     - The energy is checked in the same run against the sum over every device and source within 5%.
     - eladia char checks every run of the energy table, at every slew, in the same session against the sum over the cell's own devices within 5%. tests/test_energy.py fails for a one-period window, a missing halving or an integrator that keeps only the power drawn from PC, on a capacitor charged in one period and emptied in the next and on one charged and recovered through 10 kOhm, and it compares the Liberty energy of el_ecrl_buf_1 at one point with a second simulation. The comparison with the hd cell is step 4 and not built yet.
   * - R9
     - Sizing at the edge of the pass count made signoff's 30 fixed samples fail often.
     - medium
     - Sizes are set on the mean minus 4 sigma of swing and margin over 200 samples at ss.
     - eladia/sizing.py chooses the smallest point whose floors meet the rows, and tests/test_sizing.py holds the rule to a floor just below each limit, a cheaper wider point, and two unordered points in both orders. The sweeps of eladia sizing, section 3, set el_ecrl_buf_1 and el_ecrl_nand2_1 wider, and every correct row of signoff's 30 samples then holds at both corners.
   * - R10
     - eladia mc drew another mismatch population than signoff.
     - medium
     - eladia mc draws from tt_mm and ss_mm, sets each sample's seed with setseed in its own control lines and never in a bench deck, and keeps the cells ahead of the chosen one in the deck, since ngspice draws in the order of the deck (eladia sizing, section 1).
     - tests/test_mc.py compares the swing and margin of el_ecrl_buf_1 at seeds 1 and 2, run in one session, and of el_ecrl_nand2_1 at seed 2 with ``signoff sim`` at tt_025C_1v80 and 2 samples, within 1e-4. It fails with the plain tt section, without setseed, and with the nand2 bench alone in the deck. The 200-sample runs at ss_100C_1v60 fail at every seed that signoff's 30 samples list for both cells. The comparison over 30 samples that the review names is not run in the tests.
   * - R11
     - The PC-open fault could pass the swing row when the driver was built from the faulty cell.
     - medium
     - The bench drives the cell from ideal sources and the swing is signed by the model's output.
     - tests/faults/pc_open.patch cuts the pull-up of Y in el_ecrl_buf_1, and signoff reports it caught by the swing row of that cell. At the least widths it read -0.964 of PC, and the patch now cuts the lane from Y to the three fingers of MP1 of the sized cell. The eval bench drives the cell under test from ideal sources. tests/test_eval.py fails the swing of a constant valid pair. The fan-out of the eval bench is two el_ecrl_buf_1, so the fault lands in the loads too, though they drive nothing of the cell under test.
   * - R12
     - Replacing a cell in the block dropped it from the routed check.
     - medium
     - The block generator places every cell in signoff's list that has a layout.
     - eladia/adder.py refuses to write a netlist in which a laid-out cell has no instance, and tests/test_adder.py fails when a listed cell is missing. signoff's routed check passes the use of each of the five laid-out cells in the routed adder (eladia adder block, section 6.3).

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
     - Hold of el_cmos2ad_1's input lasts to the end of PC's falling ramp, 2 T/4 plus half the ramp after PC's 50% rise, and the Verilog model gives x on a violation. tests/test_hold.py replays the hold on the extracted cell at the 0.3 ns and 15 ns slews, and tests/test_verilog.py shows x from a move of A while PC is high. The notifier of the $setuphold is not exercised, because Icarus Verilog runs no timing check, and signoff/pending lists it as plan:case:cmos2ad_notifier. The block's SDC times the static inputs from the fall of pc0, so that they change only while pc0 is low (eladia adder block, section 5.2).
   * - S2
     - An energy window of one PC period holds only one edge of the hd cell, so the comparison is off by up to a factor of two.
     - Both cells are integrated over two consecutive PC periods, one rise and one fall, and the sum is halved. eladia char does this for the eladia cells, and tests/test_energy.py fails for a single-period window or a missing halving. The chain bench takes the eladia cell and the hd cell over the same two periods of one run, halved, and tests/test_chain.py holds it to CV^2/2 for a capacitor charged in one of them (eladia energy per cycle beside the kit, section 2).

4. Findings of the review of the first landing
==============================================

A review of the first landing, run as a new user would run it, found the seven faults below. Each row names the fix taken and the test that now fails on the fault.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Eleven el_ecrl_buf_1 and thirteen el_ecrl_nand2_1 among hd cells stopped in detailed routing with DRT-0087 for every copy and DRT-0085. Neighbouring li1 pins stood 0.34 um apart with one usable met1 height each, the Y_N wire was an obstruction, and some li1 was in neither a PIN nor an OBS.
     - high
     - The p row runs opposite to the n row, every input and output column reaches the 0.85 um and 1.19 um tracks, Y_N crosses on the 1.87 um track, and PC is a thin wire with one landing pad. The LEF puts every piece of a net's li1 and met1 in its pin and lists every mcon as an obstruction.
     - tests/test_route.py checks the tracks each pin reaches in the committed LEF and routes both cells in all four orientations beside hd cells and a tap cell with OpenROAD. It fails on the LEFs of the first landing with DRT-0087 and DRT-0085.
   * - L2
     - Energies were compared with pytest.approx and its absolute tolerance of 1 pJ, so 14.9 fJ equalled 29.8 fJ and 0.
     - medium
     - Every energy comparison takes a relative tolerance only.
     - tests/test_energy.py.
   * - L3
     - With the cycle energy taken over one period every test passed, because the device sum of the same window agreed with it.
     - high
     - Known circuits in the product's own bench and integrator. A capacitor charged from a static source in one period and emptied in the next must give CV^2/2 per cycle, and 10 fF charged and recovered through 10 kOhm by the PC ramps must give 2(RC/T_r)CV^2.
     - tests/test_energy.py fails for a one-period window, an unhalved two-period integral and an integrator that keeps only the power drawn from PC.
   * - L4
     - With liberty_figures, measure, leakage and settle_steps made to raise on entry the whole suite passed. The energy balance ran at one slew of one scenario.
     - high
     - The energy balance runs on every toggling run of the energy table at every slew, and liberty_figures fails on a missing or unbalanced check. The Liberty figures of el_ecrl_buf_1 at tt_025C_1v80 are measured again and compared with the committed file.
     - tests/test_figures.py compares delay, transition, capacitance and leakage with lib/eladia__tt_025C_1v80.lib, leakage with an operating point of its own and settle_steps with its definition. tests/test_energy.py compares the Liberty energy at 15 ns and 2 fF with a second simulation and holds a hand figure of the non-adiabatic loss below it.
   * - L5
     - Timing the hold from the start of the PC ramp instead of its 50% point moved the el_ecrl_buf_1 hold at 0.3 ns from 0.319 ns to 0.580 ns with every hold test passing. At the slower slews the hold was the last passing point of the sweep grid, up to 45% pessimistic.
     - high
     - Each setup and hold boundary is refined by a second batched sweep between the bracketing offsets to a stated resolution, at every slew, both rails and both cells.
     - tests/test_hold.py checks the refinement against known boundaries, times the rail edges from the middle of the PC ramp, and simulates the characterised hold again in a deck it writes itself at 0.3 ns and 15 ns, just past and well short of the figure.
   * - L6
     - The 5% balance limit passed at 45%. The side-edge error of the template reader, the differing-values error of the rule reader and the strict expected failure of lclayout could each be switched off or met by any error.
     - medium
     - Cases just inside and just past each limit. The lclayout expected failure counts only when lclayout's log ends with "Failed to create layout".
     - tests/test_energy.py for the balance, tests/test_template.py, tests/test_rules.py and tests/test_lclayout.py for the readers.
   * - L7
     - doc/models.rst gave a residual near 0.75 V, measured with a 1 ns ramp.
     - low
     - The residual and the dip of the low output below VGND are measured with the nominal 25 ns ramp on the extracted cells.
     - tests/test_energy.py holds both figures to the bounds stated in doc/models.rst, section 1.

5. Second round of the plan review
==================================

The second round of the plan review raised the five rows below. A row whose part is not built yet names the step of the order of work that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Liberty internal power and the datasheet energy had one definition for two benches.
     - high
     - Internal power is the cell on its own bench with ideal sources, indexed by PC slew. The chain figure goes to the datasheet only.
     - doc/models.rst, section 7. tests/test_energy.py compares the Liberty energy at one point with a second simulation of the cell on its own bench. The chain figure is eladia/chain.py, and tests/test_chain.py holds it to ngspice's own integral and to the sum over the cell's own devices in the same run.
   * - T2
     - No check saw whether charge returned to PC counts back.
     - medium
     - A recovery case of 10 fF through 10 kOhm ramped up and down in 25 ns. The cell under test has its own PC, VPWR and VPB sources, and the balance is over its own devices.
     - tests/test_energy.py for the recovery case and the balance at every slew. In the chain bench the cell under test and the hd cell each have sources of their own, and tests/test_chain.py runs the recovery case through the chain's integrator and holds each toggling figure to the sum over the cell's own devices, intrinsic charges included.
   * - T3
     - The plan asked for a test that fails on the correct two-period window.
     - medium
     - A one-period window, an unhalved two-period integral and a positive-only integrator must each fail.
     - tests/test_energy.py for the char bench, and tests/test_chain.py for the chain bench at 1, 10 and 50 MHz, where a one-period window reads CV^2 or nothing and the power drawn from PC alone over 30 times the recovery figure.
   * - T4
     - el_cmos2ad_1 written as an ff can fail signoff logic and mislead the block, because a static input may rise while PC is high.
     - high
     - The cell is modelled as a latch enabled while PC is high, or driven by vectors in which A moves only while PC is low. The block's static inputs change only while pc0 is low.
     - signoff logic, liberty and arcs pass on el_cmos2ad_1 at tt_025C_1v80 and ss_100C_1v60 with its own vectors, in which A moves only while PC is low, and an ff model. The latch form passed too, and an ff under precharge failed logic in 4 of 8 items, as the case says (eladia cell models, section 5). tests/test_adder.py moves the adder's static inputs only while pc0 is low and fails when they move while it is high.
   * - T5
     - el_ad2cmos_1 was never driven through a null pair at transistor level.
     - medium
     - legal = "!(A & A_N)" with no precharge, and a correct row that reads Y at the end of each null interval with the input rails at the levels seen in a chain.
     - signoff/eladia.toml drives el_ad2cmos_1 with that legal and no precharge, and signoff logic then judges Y after a null pair from both states (eladia cell models, section 9). It passes on the extracted layout at both corners. tests/test_sense.py holds Y at its rail at the end of every null interval at tt and ss with the rail that was high at 0.77 V and the other at -0.43 V, and eladia char stops when Y leaves its rail a period after an edge. The correct row of the eval bench is step 4 and stands in signoff/pending as eladia:spec:*.

6. Circuit review
=================

A circuit review of the schematics reported the findings below. Rows C1 to C4 concern el_ecrl_xor2_1, el_cmos2ad_1 and el_ad2cmos_1, and rows C5 and C6 the ECRL and PFAL families. Each was to be seen again on the extracted netlists, and each row names the test or run that did so.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Row
     - Finding
     - Severity
     - Seen again on the extracted cells
     - Covered by
   * - C1
     - Every tree of the three cells evaluates correctly at tt and ss, with a swing of 0.99 or more.
     - high
     - Every vector of the three cells settles as the model says at both corners, with outputs read against 0.6 vdd and 0.9 vdd.
     - signoff logic on every landing, 47 steps a corner for el_ecrl_xor2_1 and 11 for each interface cell. On the extracted cells in the eval bench, with a fan-out of two, the swing of el_ecrl_xor2_1 is 0.965 at tt and 0.942 at ss and that of el_cmos2ad_1 0.998 and 0.997, lower than the schematic's figure but above the 0.90 limit (eladia eval bench, section 3).
   * - C2
     - el_ecrl_xor2_1 is balanced on both rails.
     - medium
     - Not met by the layout. Y carries 1.71 fF of wiring against 1.13 fF on Y_N, and its residual and dip leave the windows of the first two cells on one rail each.
     - tests/test_energy.py keeps the residual case of el_ecrl_xor2_1 as an expected failure, and signoff/pending lists it as plan:case:xor2_residual.
   * - C3
     - el_cmos2ad_1 is corrupted within 0.5 ns when A falls while PC is high.
     - high
     - A move of A while PC is high turns the outputs into the opposite pair 281 ps after A rises and 350 ps after it falls.
     - test_a_move_while_pc_is_high_corrupts_the_outputs_at_once in tests/test_hold.py, and the hold of case S1.
   * - C4
     - The short-circuit energy of el_ad2cmos_1 is about 8.5 fJ per toggling cycle at tt with 25 ns ramps.
     - medium
     - Not confirmed. The schematic in the project's own deck draws 20.6 fJ of crowbar energy per toggling cycle, and the extracted cell 53 fJ from VPWR in all (eladia cell models, section 12).
     - tests/test_sense.py, which holds the schematic's crowbar energy above twice the review's figure and compares the extracted figure with a second simulation and a hand figure.
   * - C5
     - The low output of an ECRL gate is pulled below VGND during the PC fall, and the swing and margin must take its value with its sign.
     - medium
     - In the chain bench at 10 MHz the low output reaches -0.22 V to -0.24 V in the fall and -0.39 V to -0.45 V in the following wait, in el_ecrl_buf_1 and el_ecrl_nand2_1. The dip turns on the wrong pull-up at the next evaluation, a crowbar of 13.6 fJ of the 17.66 fJ of el_ecrl_buf_1 (eladia energy per cycle beside the kit, sections 4 and 5).
     - The eval bench signs the difference of the outputs, so the dip adds to swing and margin (eladia eval bench, section 2). tests/test_energy.py holds the dip of the PC fall on the char bench, and signoff/pending lists the energy misses as plan:energy rows.
   * - C6
     - The latch nfets of a PFAL gate fight its tree while the old residual is on the output.
     - medium
     - Not seen. The PFAL cells have no layout yet.
     - signoff/pending lists it as plan:case:pfal_fight.

7. Planted faults
=================

The faults of the plan that this project has built are listed below, with what signoff reported on the landing that added each.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Reported
   * - Y and Y_N swapped in el_ecrl_xor2_1
     - tests/faults/swap_y_yn.patch
     - logic
     - caught by logic of el_ecrl_xor2_1 at tt_025C_1v80, 11 of 47 steps differing
   * - PC cut from the pull-up of Y in el_ecrl_buf_1
     - tests/faults/pc_open.patch
     - spec:swing_el_ecrl_buf_1
     - caught by the swing row of el_ecrl_buf_1, -0.964 of PC at ss_100C_1v60 at the least widths, and -0.877 of PC on the sized cell, whose patch cuts the lane from Y to the fingers of MP1

Neither fault has a build step. signoff extracts the patched layout itself in the copy it runs. ``signoff extract`` as a build step stops on the patched cell, because the layout no longer matches the schematic, and signoff counts a failed build as no catch.

8. Block findings of the second round
=====================================

A routing probe of the second round placed eladia cells among kit cells and routed them. Its findings are listed below with what the block flow does about each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Row
     - Finding
     - Taken
     - Covered by
   * - B1
     - The platform's pdn.tcl refused a 28.5 um core with PDN-0185, too narrow for its met4 straps.
     - block/config.mk sets a die of 64.4 by 64.6 um and a core 54.28 um wide, which holds two met4 and two met5 straps.
     - make library routes the adder on every CI run, and signoff's routed check passes DRC and LVS on its merged GDS (eladia adder block, section 6.3).
   * - B2
     - The router used the PC pins of abutted cells of one phase as wire.
     - Allowed. The PC pin is met1 of the PC net, and no cell is added on it.
     - tests/test_block.py fails when a PC or dual-rail net of the routed netlist passes through a cell the netlist did not place.

9. Review of the documents
==========================

A review of the documents against the built cells found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - Row
     - Finding
     - Taken
   * - D1
     - Least-width levels given for the sized el_ecrl_buf_1 and el_ecrl_nand2_1, and no stated corner for the residual bound, conditions for the swing row or power-up order.
     - Stated in eladia cell models, section 1, and eladia eval bench, section 3.
