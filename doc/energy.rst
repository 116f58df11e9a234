======================================
eladia energy per cycle beside the kit
======================================

1. Bench
========

The energy per cycle of a cell is taken with the cell as a stage inside a chain. ``eladia sim CELL --chain --corner tt`` writes one deck for each data rate, eladia/chain.py holds the generator, and each deck holds both sides of the comparison, so that the eladia cell and its nearest hd cell see the same models, the same run and the same data. Every netlist in the deck is extracted. The eladia cells come from ``make library``, and the kit's cells from ``signoff extract``, which writes them into build/extracted/kit.

The elements of the eladia side are listed below.

.. list-table::
   :header-rows: 1

   * - Element
     - Form
   * - power-clock
     - ideal trapezoids of amplitude vdd on four phases, period T, four intervals of T/4, the ramps a full interval
   * - source
     - ideal dual-rail trapezoids shaped like the PC of phase 0
   * - drivers
     - two el_ecrl_buf_1 stages on each input pair, on phases 1 and 2
   * - cell under test
     - on phase 3, with PC, VPWR and VPB sources of its own
   * - fan-out
     - two el_ecrl_buf_1 on phase 0, each with 2 fF on each of its outputs
   * - el_cmos2ad_1
     - A is driven by two sky130_fd_sc_hd__buf_1 from an ideal source that moves T/32 into the wait interval of the cell
   * - el_ad2cmos_1
     - driven by the two el_ecrl_buf_1 stages, loaded by two sky130_fd_sc_hd__buf_1 with 2 fF each

The elements of the kit side are listed below.

.. list-table::
   :header-rows: 1

   * - Element
     - Form
   * - source
     - one ideal step of 0.1 ns at the start of each period in which the data changes, for each input
   * - drivers
     - two sky130_fd_sc_hd__buf_1 on each input
   * - cell under test
     - the nearest hd cell of the cell table, with VPWR and VPB sources of its own
   * - load
     - two sky130_fd_sc_hd__buf_1 inputs, each with 2 fF on its output

Both sides carry the same data at one operation per PC period. Toggling data alternates the first vector of the cell with the first vector that gives the other output, every period. Constant data holds the first vector. For el_ecrl_nand2_1 and el_ecrl_xor2_1 both inputs of both cells move together. Every signal pin of a cell under test passes through a 0 V source, which gives the energy that enters or leaves through the pin.

2. Figure
=========

The energy per cycle of a side is the net integral of voltage times current of its own PC, VPWR and VPB sources over two consecutive steady periods, halved. Charge returned to PC counts back. The window starts after three periods. For a gate it starts at the beginning of the wait interval of the cell under test, with PC low and the inputs null. For el_ad2cmos_1 it starts in the low interval of its drivers, and for the kit side half a period after a data edge. The transient runs with a largest step of T/500 or 0.2 ns, whichever is shorter. At 2 ns the flip of el_ad2cmos_1 at 1 MHz read 18% low.

Each toggling figure is compared in the same run with the energy over the cell's own devices. That sum is the conduction loss of every transistor, its junction currents, the energy taken by the intrinsic charges of the transistors and the change of energy in the extracted capacitors, less the net energy that enters through the signal pins. The run stops when the two differ by more than 5%. The intrinsic charges of the kit's model are not those of reciprocal capacitors. With the fast edges of the kit's cells they give back about 4% of the conduction loss over a cycle, and without that term the sum of sky130_fd_sc_hd__buf_1 read 16.76 fJ against 16.09 fJ. ngspice gives the charges of a pfet in the polarity of an nfet, which the sum turns round. Constant data draws leakage alone, which is below the resolution of the sum, so constant figures are reported without it.

3. Results at tt_025C_1v80
==========================

The figures below are in fJ per cycle, for the cells at the sizes of the sizing study (eladia sizing, section 3.3). They were made by ``eladia sim CELL --chain --corner tt`` for each cell on the extracted netlists of ``make library`` at the revision that carries those sizes. The ratio is the eladia toggling figure over the kit's. Every driver and fan-out stage is the sized el_ecrl_buf_1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nearest hd cell
     - MHz
     - eladia toggling
     - eladia constant
     - hd toggling
     - hd constant
     - Ratio
   * - el_ecrl_buf_1
     - buf_1
     - 1
     - 18.70
     - 0.38
     - 16.10
     - 0.009
     - 1.162
   * - el_ecrl_buf_1
     - buf_1
     - 10
     - 25.92
     - 0.54
     - 16.09
     - 0.001
     - 1.610
   * - el_ecrl_buf_1
     - buf_1
     - 50
     - 24.49
     - 0.73
     - 16.09
     - 0.000
     - 1.522
   * - el_ecrl_nand2_1
     - nand2_1
     - 1
     - 17.80
     - 0.19
     - 11.90
     - 0.003
     - 1.496
   * - el_ecrl_nand2_1
     - nand2_1
     - 10
     - 18.40
     - 0.34
     - 11.82
     - 0.000
     - 1.557
   * - el_ecrl_nand2_1
     - nand2_1
     - 50
     - 14.97
     - 0.55
     - 11.78
     - 0.000
     - 1.271
   * - el_ecrl_xor2_1
     - xor2_1
     - 1
     - 6.95
     - 0.96
     - 21.08
     - 0.013
     - 0.330
   * - el_ecrl_xor2_1
     - xor2_1
     - 10
     - 8.09
     - 0.93
     - 21.03
     - 0.001
     - 0.384
   * - el_ecrl_xor2_1
     - xor2_1
     - 50
     - 8.43
     - 1.06
     - 21.05
     - 0.000
     - 0.400
   * - el_cmos2ad_1
     - buf_1
     - 1
     - 13.67
     - 0.28
     - 16.10
     - 0.009
     - 0.849
   * - el_cmos2ad_1
     - buf_1
     - 10
     - 13.37
     - 0.40
     - 16.09
     - 0.001
     - 0.831
   * - el_cmos2ad_1
     - buf_1
     - 50
     - 12.16
     - 0.59
     - 16.09
     - 0.000
     - 0.755
   * - el_ad2cmos_1
     - buf_1
     - 1
     - 31.26
     - 0.021
     - 16.09
     - 0.009
     - 1.943
   * - el_ad2cmos_1
     - buf_1
     - 10
     - 22.69
     - 0.001
     - 16.08
     - 0.001
     - 1.411
   * - el_ad2cmos_1
     - buf_1
     - 50
     - 22.67
     - 0.001
     - 16.09
     - 0.000
     - 1.409

el_ecrl_xor2_1 and el_cmos2ad_1 draw less than their hd cells at every rate. The other three do not, and each of them is a miss of the library's purpose.

* el_ecrl_buf_1 draws 1.16 to 1.61 times sky130_fd_sc_hd__buf_1. At the least widths it drew 16.10 fJ, 17.66 fJ and 13.72 fJ, a ratio of 1.000 at 1 MHz and 1.097 at 10 MHz. The three-finger pull-ups that its swing spread needs add to the crowbar of section 4.
* el_ecrl_nand2_1 draws 1.27 to 1.56 times sky130_fd_sc_hd__nand2_1, for the same cause. The kit's nand2_1 costs less than its buf_1, which has two stages.
* el_ad2cmos_1 draws 1.4 to 1.9 times sky130_fd_sc_hd__buf_1 from VPWR. Its NOR latch conducts from VPWR to VGND while its inputs ramp through the middle of the supply, so the loss grows with the ramp time.

Each miss stands in signoff/pending as a row plan:energy:CELL.

4. Split of the ECRL loss at 10 MHz
===================================

The loss of each ECRL gate at its sized widths with toggling data is split below by the dissipation of each transistor in each interval of its PC, in fJ per cycle, from the chain bench at tt_025C_1v80 and 10 MHz. At the least widths el_ecrl_buf_1 split into 0.67 fJ residual, 3.08 fJ turn-on step, 13.61 fJ crowbar and 0.19 fJ recovery. The residual is all dissipation in the wait interval, when the input pair evaluates and empties the residual of the output that must fall. The turn-on step is the dissipation of the pull-up pfet of the output that ends high, through evaluate and hold. The crowbar is that of every other transistor in the same intervals, mostly the pull-up pfet of the output that ends low, which conducts from PC into the output that its nfet holds at VGND. The recovery is all dissipation in the fall.

.. list-table::
   :header-rows: 1

   * - Cell
     - Residual
     - Turn-on step
     - Crowbar
     - Recovery
   * - el_ecrl_buf_1
     - 0.70
     - 4.03
     - 20.86
     - 0.37
   * - el_ecrl_nand2_1
     - 0.86
     - 3.71
     - 13.55
     - 0.20
   * - el_ecrl_xor2_1
     - 1.15
     - 3.64
     - 2.21
     - 0.19

The crowbar comes from the output that ends high. That output was the low output of the previous cycle, and it enters evaluation below VGND, as section 5 gives. It is the gate of the other pull-up, which therefore turns on before the pull-up that should, while the nfet of the other output holds it low. The pfets' n-well is tied to VPWR, so with PC at a few hundred millivolts their sources are reverse-biased to the well and their threshold is raised. At the least widths the output that ends high left its dip only when PC reached 0.70 V to 0.84 V in el_ecrl_buf_1 and el_ecrl_nand2_1, and the crowbar flows until then. In el_ecrl_xor2_1 the output that ends high has crept back to -0.09 V to -0.17 V by the start of evaluation, through the inner nodes of its two-high stacks, and its crowbar is a sixth of that of el_ecrl_nand2_1 or less.

5. Low output below VGND
========================

The low output of an ECRL gate floats once the pair returns to null. It is pulled below VGND in two steps, measured in the chain bench at 10 MHz with every cell at its least widths and listed below in V.

.. list-table::
   :header-rows: 1

   * - Cell
     - Lowest in the PC fall
     - Lowest in wait
     - At the start of evaluate
     - PC when it lifts by 0.1 V
   * - el_ecrl_buf_1
     - -0.22 to -0.24
     - -0.43
     - -0.39
     - 0.70 to 0.80
   * - el_ecrl_nand2_1
     - -0.23 to -0.24
     - -0.39 to -0.45
     - -0.37 to -0.42
     - 0.83 to 0.84
   * - el_ecrl_xor2_1
     - -0.15 to -0.20
     - -0.21 to -0.28
     - -0.09 to -0.17
     - already rising
   * - el_cmos2ad_1
     - 0.00
     - -0.21 to -0.35
     - -0.21 to -0.35
     - 0.93

In the PC fall, the high output follows PC down through its pull-up and drags the floating low output with it through the pull-ups' gate capacitance. In wait, the input pair empties the residual of the other output, about 0.61 V to 0.79 V, which drags the floating output further down. The low output of el_cmos2ad_1 is held at VGND through the fall by its static input, so only the second step reaches it.

The eval bench takes the low output's value with its sign. Its swing and margin are the high output minus the low output, so a dip adds to both, and its correct figure bounds the low output from above only, at 0.6 vdd. The char bench of el_ecrl_buf_1 holds the dip of the PC fall to the window of eladia cell models, section 1. A dip adds to the swing that the next stage sees, but at the price of the crowbar of section 4, so the swing rows cannot stand in for the energy figure.

The circuit review also found that the latch nfets of a PFAL gate fight its tree while the old residual is on the output. el_pfal_inv_1 and el_pfal_and2_1 have no layout yet, so the fight has not been measured on an extracted cell. It stands in signoff/pending as plan:case:pfal_fight.

6. Figures of the plan review
=============================

A second simulation of the plan review gave 6.4 fJ for el_ecrl_buf_1 in a 12-stage chain at 10 MHz with no added load, 3.8 fJ of it crowbar, 1.9 fJ turn-on step and 0.4 fJ residual, 8.6 fJ at 1 MHz, and 12.3 fJ for an extracted sky130_fd_sc_hd__buf_1 chain. The bench of section 1 read 17.66 fJ, 16.10 fJ and 16.09 fJ with el_ecrl_buf_1 at its least widths, four sites with every device at 0.42 um. A separate probe ran 12-stage chains of that extracted cell at tt to find why. Its decks were written for the probe and are not part of the repository. It found the causes listed below.

.. list-table::
   :header-rows: 1

   * - Cause
     - Probe figure
   * - fan-out of two in place of one
     - the sixth stage of a settled chain reads 14.87 fJ against 8.96 fJ at 10 MHz
   * - third stage after ideal sources in place of a settled stage
     - the third stage at a fan-out of two reads 18.11 fJ, its dip -0.38 V against -0.33 V in the sixth
   * - wiring capacitance of the extraction
     - the devices without wiring read 3.15 fJ, the schematic 3.89 fJ, the full extraction 8.96 fJ

The probe's hd buf_1 chain read 12.41 fJ, within 1% of the review's 12.3 fJ. The settled stage with a fan-out of one reads 8.96 fJ, with a split of 0.59 fJ residual, 2.06 fJ turn-on step and 6.11 fJ crowbar, and 9.71 fJ at 1 MHz. Its turn-on step and residual are near the review's, and its crowbar is 1.6 times the review's. The review's setup is not known here, so this part of the difference is not explained. In the probe, both outputs reset to VGND before evaluation cut the crowbar of the settled stage to 0.06 fJ and its figure to 2.14 fJ, which is where the sizing study and the cell design must look.

The bench keeps the plan's definition, the third stage after the source. At the least widths it read 17.66 fJ where a settled chain reads about 14.9 fJ, so the figure of el_ecrl_buf_1 is about 20% above what a deep pipeline would see. The kit side has the same two drivers before its cell.

7. Tests
========

tests/test_chain.py covers the figure with the cases listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - a capacitor of 10 fF charged from a static source in one period and emptied in the next, at 1, 10 and 50 MHz
     - CV^2/2 per cycle within 1%, which a one-period window or a missing halving misses by a factor of two
   * - 10 fF charged through 10 kOhm by a 25 ns PC ramp and given back on the fall
     - 2(RC/T_r)(1 - RC/T_r)CV^2 within 3%, about 0.26 fJ, where the power drawn from PC alone is over 30 times as much
   * - el_ecrl_buf_1 beside sky130_fd_sc_hd__buf_1 at 10 MHz
     - each toggling figure within 1% of ngspice's own integral of the same sources over the window written out in the test, halved
   * - the same run
     - the sum over the cell's own devices within 5% of each toggling figure, and the split adding up to the transistors' dissipation
   * - one pull-up that conducts, with either output ending high
     - its loss counted as turn-on step in one order and as crowbar in the other
   * - a short or garbled record, a kit netlist without its cell, an unknown cell or corner, a cell without layout, a missing netlist
     - a failure with its message
