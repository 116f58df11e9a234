==================
eladia eval bench
==================

1. Bench
========

The eval bench is the deck benches/eval.sp, named eval in signoff/eladia.toml. It holds every laid-out cell of the cell table side by side, so that each run of signoff, one corner or one mismatch sample, loads the kit's models once. signoff supplies the models, temperature, seed, the extracted netlists of the cells and the parameter vdd. ``python -m eladia.bench`` writes the deck from the cell table and cells.LAID_OUT, and tests/test_eval.py fails when the committed deck differs from the one it writes.

Each cell runs on its own copy of the stimulus, with the elements listed below.

.. list-table::
   :header-rows: 1

   * - Element
     - Form
   * - power-clock
     - ideal trapezoids of amplitude vdd on two phases, T = 100 ns, four intervals of 25 ns, full 25 ns ramps
   * - cell under test
     - on phase 1, wait from 0 ns, evaluate from 25 ns, hold from 50 ns and recover from 75 ns of each period
   * - dual-rail inputs
     - ideal sources shaped like the PC of phase 0, rising through wait, valid through evaluate, falling through hold and null through recover
   * - static input of el_cmos2ad_1
     - an ideal source that moves with a 0.5 ns edge 6.25 ns into wait, while PC is low
   * - load of each gate
     - two el_ecrl_buf_1 on phase 2, whose inputs are the cell's Y and Y_N, each with 2 fF on each of its own outputs
   * - input rails of el_ad2cmos_1
     - a pulse of the rail being set on the same timing, after which that rail rests at 0.77 V and the other at -0.43 V until the next valid pair
   * - load of el_ad2cmos_1
     - 4.2 fF on Y, two inputs of sky130_fd_sc_hd__buf_1 by the kit's typical Liberty

The two el_ecrl_buf_1 loads are the fan-out of two of the ECRL family. They evaluate on the next phase during the hold of the cell under test, as in a chain. The 2 fF on each of their outputs is the nominal load of the characterisation and keeps their outputs from being left bare. The null levels of el_ad2cmos_1 are those of an ECRL output in a chain at tt_025C_1v80, the residual on the rail that set the latch and the dip on the other, and they are used unchanged at ss_100C_1v60.

Each cell walks a de Bruijn sequence of its input vectors, in which every vector follows every vector once. el_ecrl_buf_1, el_cmos2ad_1 and el_ad2cmos_1 take 5 periods and el_ecrl_nand2_1 and el_ecrl_xor2_1 take 17. Every vector is thus evaluated from both previous states of the output. The run lasts 1.7 us, the longest sequence.

2. Figures
==========

The figures of a gate are read in each period after the first, in which the previous state is that of power-up. el_ad2cmos_1 is read from the first period on, since its first pair sets it. The output that the Verilog model sets to 1 is the high output and the other is the low output. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - CELL_swing
     - the lowest, over the hold interval and over all periods, of the high output minus the low output, as a share of vdd
   * - CELL_margin
     - the lowest, over all periods, of the high output minus the low output at the end of evaluate, as a share of vdd
   * - CELL_correct of a gate
     - 1 when in every period the swing is at least the limit of the cell's swing row, the high output stays at or above 0.9 vdd and the low output at or below 0.6 vdd through hold, and both outputs stay at or below 0.6 vdd through wait, and 0 otherwise
   * - CELL_correct of el_ad2cmos_1
     - 1 when Y is at or above 0.9 vdd for a set latch and at or below 0.1 vdd for a cleared one at the end of every null interval, 1 ns before the next pair, and 0 otherwise

The levels 0.6 vdd and 0.9 vdd are the cell's signoff levels, and the swing threshold is the row's limit, both read from the configuration when the deck is written. A swapped pair or a stuck pair therefore reads negative, since the figure is signed by the model's output. Each period's entry starts at a failing value and is replaced only by a measure that succeeds. A min or max over a window past the end of a run reads 0 in ngspice with no error, so every swing entry also needs a find at its window's end, which fails on a short run.

The tests of the measurements run the deck on behavioural stand-ins in ngspice, without the kit's models. Their cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - working gate
     - swing and margin 1.0, correct 1
   * - Y and Y_N swapped
     - swing and margin -1.0, correct 0
   * - constant valid pair, Y at PC and Y_N at 0
     - swing -1.0, correct 0
   * - outputs at 0.899 and 0.901 of PC
     - swing read within 2e-4, correct 0 and 1
   * - outputs at 0.799 and 0.801 of PC
     - margin read within 2e-4
   * - residual at 0.61 and 0.59 vdd while PC is low
     - correct 0 and 1
   * - Y at 0.85 of PC with Y_N full, and the reverse
     - swing and margin 0.85 in both orders
   * - sense latch that holds, and one whose Y follows A
     - correct 1 and 0
   * - run cut short at two periods
     - ngspice error, and swing -1, margin -1 and correct 0 in the log
   * - a figure missing, repeated, empty, nan or not a number in the log
     - eladia.bench.read_figures raises

3. Results
==========

The figures below come from ``signoff run signoff/eladia.toml --only spec`` on branch eval, run pinned to three cores with ``taskset -c 0-2``. The nominal values are those of the run at each corner without mismatch. The correct rows hold over 30 mismatch samples at each corner, seeds 1 to 30 in tt_mm and ss_mm.

.. list-table::
   :header-rows: 1

   * - Cell
     - Swing, tt
     - Swing, ss
     - Margin, tt
     - Margin, ss
     - Correct, tt
     - Correct, ss
   * - el_ecrl_buf_1
     - 0.9493
     - 0.9016
     - 0.9981
     - 0.9974
     - 30 of 30
     - 24 of 30
   * - el_ecrl_nand2_1
     - 0.9423
     - 0.9085
     - 0.9980
     - 0.9971
     - 30 of 30
     - 29 of 30
   * - el_ecrl_xor2_1
     - 0.9645
     - 0.9415
     - 0.9974
     - 0.9960
     - 30 of 30
     - 30 of 30
   * - el_cmos2ad_1
     - 0.9982
     - 0.9974
     - 0.9982
     - 0.9974
     - 30 of 30
     - 30 of 30
   * - el_ad2cmos_1
     - no row
     - no row
     - no row
     - no row
     - 30 of 30
     - 30 of 30

Every swing and margin row of the five cells is met at both corners. The correct rows of el_ecrl_buf_1 and el_ecrl_nand2_1 are not, since every sample must give 1. The samples that failed are listed below with their swing. No sample failed on a level alone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Seed
     - Swing
   * - el_ecrl_buf_1
     - ss_100C_1v60
     - 7, 14, 15, 22, 24, 28
     - 0.8991, 0.8989, 0.8996, 0.8978, 0.8996, 0.8995
   * - el_ecrl_nand2_1
     - ss_100C_1v60
     - 10
     - 0.8989

Over the samples at ss_100C_1v60 the swing of el_ecrl_buf_1 ran from 0.8978 to 0.9172 with a mean of 0.9057, and that of el_ecrl_nand2_1 from 0.8989 to 0.9266 with a mean of 0.9107. At tt_025C_1v80 the lowest sample swings were 0.9016 and 0.9021.

The swing is set by the low output in hold after a change of state. Once the input pair has returned to null, the tree of the low output lets go of it, and the two load buffers, which evaluate on the next phase at the same time, pull it up through the gate capacitance of their evaluation transistors. In the nominal run at ss_100C_1v60 the low output of el_ecrl_buf_1 reached 0.133 V and 0.157 V at the end of hold after a change of state and 0.042 V and 0.048 V after none. In a copy of the same deck, run once in ngspice and not kept, the PC of the two loads was held at 0 V. The low output then stayed within 0.4 mV of VGND and the swing was 0.9972. No size was changed for these figures. The margin is not affected, because the inputs are still valid at the end of evaluate.

The figures above are those of the least widths. After the sizing study el_ecrl_buf_1 carries pull-ups of 1.26 um and el_ecrl_nand2_1 a tree of 0.84 um (eladia sizing, section 3.3), and every gate's fan-out is the sized el_ecrl_buf_1. The nominal figures of ``signoff run signoff/eladia.toml`` on the commit that builds them are listed below. Every correct row then holds over the 30 samples at both corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Swing, tt
     - Swing, ss
     - Margin, tt
     - Margin, ss
     - Correct, tt and ss
   * - el_ecrl_buf_1
     - 0.9757
     - 0.9388
     - 0.9984
     - 0.9984
     - 30 of 30
   * - el_ecrl_nand2_1
     - 0.9920
     - 0.9485
     - 0.9977
     - 0.9962
     - 30 of 30
   * - el_ecrl_xor2_1
     - 0.9777
     - 0.9355
     - 0.9976
     - 0.9962
     - 30 of 30
   * - el_cmos2ad_1
     - 0.9982
     - 0.9974
     - 0.9982
     - 0.9974
     - 30 of 30
   * - el_ad2cmos_1
     - no row
     - no row
     - no row
     - no row
     - 30 of 30

Every swing row is met at the conditions of this bench, T = 100 ns with full 25 ns ramps and a fan-out of two el_ecrl_buf_1 with 2 fF on each of their outputs. The project's benches measure the swing at T = 100 ns only. At 50 MHz with 10 fF on each output, el_ecrl_nand2_1, el_ecrl_xor2_1 and el_cmos2ad_1 fail the row at ss_100C_1v60 and ss_n40C_1v60. The output that flips starts to follow PC only once PC is the pull-up's threshold above it, and a 0.42 um pull-up cannot charge 10 fF within a 5 ns ramp, so that output reaches its level only after hold has begun.

4. Stage time
=============

The spec stage of that run, with 62 runs of the deck over the two corners and their 30 samples each, took 89 s, 1.5 min, by signoff's own count, pinned to three cores of a machine shared with other jobs. In .ci/run on a fresh clone of the commit that added the bench, on all 8 cores, the spec stage took 47 s and the whole signoff run 1.1 min. One run of the deck alone, ``signoff sim signoff/eladia.toml eval --corner C --samples 0``, took 14 s of wall time, most of it the model load.

5. Command
==========

``eladia sim CELL --corner C[,C]`` runs the eval bench of one laid-out cell at each named corner. It writes one deck per corner from the generator of benches/eval.sp, with eladia's own model header in place of signoff's, and runs the decks in turn in one ngspice session on one thread. Each corner therefore loads the kit's models once. A corner is named in full, or as tt or ss, the process of exactly one corner of the limits. The extracted netlists come from build/extracted, and the decks, the log and the source records go to build/sim/CELL.

Each deck adds two copies of the cell under test to the bench, each with the same fan-out of two and with PC, VPWR and VPB sources of its own. One copy gets data that changes its output in every period, the first input vector of the cell and the first vector of the other output in turn. The other copy keeps the first input vector. The energy per cycle of a copy is the energy from its PC, VPWR and VPB over the third and fourth periods, halved. Charge that returns to a source counts back. el_ad2cmos_1 has no PC, so its energy is that of VPWR and VPB alone. The copies take their inputs from ideal sources, so this energy is not the figure of a stage inside a chain. That figure is compared with the hd cells by ``eladia sim CELL --chain`` (eladia energy per cycle beside the kit).

The run takes a largest time step of 0.2 ns, where the eval bench takes 1 ns. With 1 ns the toggling energy of el_ecrl_buf_1 at tt_025C_1v80 read 15.34 fJ, 12% below the 17.36 fJ of the finer run. The swing and margin of the finer run are compared with signoff's eval bench in the tests below.

The printed columns are listed below.

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - corner
     - full name of the corner
   * - swing, margin, correct
     - the figures of section 2, of which el_ad2cmos_1 has correct alone
   * - energy toggle (fJ)
     - energy per PC cycle of the copy with toggling data
   * - energy constant (fJ)
     - energy per PC cycle of the copy with constant data

The command stops with exit status 2 and a message that starts with ``eladia:`` in the cases listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Message
   * - unknown cell
     - unknown cell 'CELL'
   * - unknown corner, or a short name that is not the process of one corner
     - unknown corner 'C'
   * - a corner named twice
     - corner C is named twice
   * - a cell that is not in cells.LAID_OUT
     - CELL has no layout
   * - no extracted netlist
     - no extracted netlist PATH
   * - an ngspice error or a failed exit
     - ngspice reported the first error line, or ngspice failed with its exit status
   * - a figure missing, repeated or not a number in the log
     - the figure and its fault
   * - a source record that is missing, short or garbled
     - the record and its fault

The cases of tests/test_sim.py are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - every bad input above, the ngspice failure from a garbled extracted netlist
     - exit status 2 with its message
   * - a log without a corner's mark, with a mark twice, without a figure or with a figure that reads failed
     - error
   * - 1 uA from PC at 1 V and from VPWR and VPB at 2 V
     - 5 uW for 100 ns, 0.5 pJ per cycle
   * - 2 uW given by PC for half of each period and taken back for the other half
     - no energy
   * - el_ad2cmos_1 records, which have no PC
     - VPWR and VPB alone
   * - a record without a source current, or shorter than the window
     - error
   * - el_ecrl_buf_1 at tt_025C_1v80, swing and margin
     - within 1% of 0.9493 and 0.9981, the figures of ``signoff sim signoff/eladia.toml eval --corner tt_025C_1v80``
   * - el_ecrl_buf_1 at tt_025C_1v80, both energies
     - within 5% of a second deck written by hand, in which ngspice integrates the power with method trap and reltol 1e-4

In the run of tests/test_sim.py on branch sim the second deck gave 17.52 fJ and 0.639 fJ against 17.36 fJ and 0.626 fJ. The energy of the other cells has no second deck.

The output of ``eladia sim el_ecrl_buf_1 --corner tt,ss`` on branch sim, with the extracted netlists of the main build, is shown below.

.. code-block:: text

   corner        swing   margin  correct  energy toggle (fJ)  energy constant (fJ)
   tt_025C_1v80  0.9480  0.9983  1        17.358              0.626
   ss_100C_1v60  0.9012  0.9974  1        9.794               0.530
