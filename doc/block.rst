=====================
eladia adder block
=====================

1. Structure
============

eladia_adder4 is a four-bit dual-rail ripple-carry adder pipeline. eladia.adder describes it as a list of gates, each naming the signal it makes, its cell, the signals it takes and its stage. The generator derives the instances, nets and PC phases from that list. Stage k runs on pc(k mod 4), and every gate takes its inputs from stage k - 1. Where a signal is made earlier than it is needed, the generator places a chain of el_ecrl_buf_1, one for each stage in between, and every output is balanced in the same way to the last stage.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - a[3:0], b[3:0]
     - input
     - static addends, taken by el_cmos2ad_1 on pc0
   * - cin
     - input
     - static carry in, taken by el_cmos2ad_1 on pc0
   * - pc0, pc1, pc2, pc3
     - input
     - the four PC phases, pc(k) rising T/4 after pc(k - 1)
   * - clk
     - input
     - clock of the output flip-flops
   * - s[3:0]
     - output
     - sum, from sky130_fd_sc_hd__dfxtp_1
   * - cout
     - output
     - carry out, from sky130_fd_sc_hd__dfxtp_1

Bit i forms propagate_i = a_i ^ b_i and not_generate_i = NAND(a_i, b_i) on stage 1. With carry_0 = cin, it forms not_pass_i = NAND(propagate_i, carry_i) and sum_i = propagate_i ^ carry_i on stage 2i + 2 and carry_(i+1) = NAND(not_generate_i, not_pass_i) on stage 2i + 3. The carry thus ripples through two stages a bit, and cout = carry_4 is made on stage 9, the last dual-rail stage. The gates of each stage are given below.

.. list-table::
   :header-rows: 1

   * - Stage
     - PC
     - Gates
     - el_ecrl_buf_1
   * - 0
     - pc0
     - el_cmos2ad_1 for a_0 to a_3, b_0 to b_3 and carry_0
     - 0
   * - 1
     - pc1
     - el_ecrl_xor2_1 for propagate_0 to propagate_3, el_ecrl_nand2_1 for not_generate_0 to not_generate_3
     - 1
   * - 2
     - pc2
     - not_pass_0, sum_0
     - 7
   * - 3
     - pc3
     - carry_1
     - 7
   * - 4
     - pc0
     - not_pass_1, sum_1
     - 6
   * - 5
     - pc1
     - carry_2
     - 6
   * - 6
     - pc2
     - not_pass_2, sum_2
     - 5
   * - 7
     - pc3
     - carry_3
     - 5
   * - 8
     - pc0
     - not_pass_3, sum_3
     - 4
   * - 9
     - pc1
     - carry_4
     - 4

The stage-9 copies of sum_0 to sum_3 and carry_4 each drive one el_ad2cmos_1, and each latch output is captured by one sky130_fd_sc_hd__dfxtp_1 on clk whose Q is the port. The cell counts below are those of ``eladia.adder.cell_counts`` on the generated netlist, held by test_cell_counts_of_the_adder in tests/test_adder.py.

.. list-table::
   :header-rows: 1

   * - Master
     - Instances
   * - el_cmos2ad_1
     - 9
   * - el_ecrl_xor2_1
     - 8
   * - el_ecrl_nand2_1
     - 12
   * - el_ecrl_buf_1
     - 45
   * - el_ad2cmos_1
     - 5
   * - sky130_fd_sc_hd__dfxtp_1
     - 5
   * - Total
     - 84

Every cell of cells.LAID_OUT has at least one instance. A later cell is added to the description beside the gates there now, and the generator refuses a description that leaves a laid-out cell without an instance.

Instance names are the role of the master followed by the signal, such as xor_sum_1, nand_carry_2, input_a_0, output_sum_0 and register_carry_4. A copy of a signal on a later stage is named with that stage, such as delay_propagate_1_stage_3, and every dual-rail signal has the nets SIGNAL_true and SIGNAL_false. ``python -m eladia.adder --out FILE`` checks the netlist as in section 3 and writes it.

2. Operation
============

The PC period is T, and each phase is high for T/2. A static input may move only while pc0 is low, since el_cmos2ad_1 holds A from the rise of its PC to the end of its fall. The vector that stands at a pc0 rise reaches stage 9 at 2.25 T and is captured by the clk rise 3T/8 after that, at 2.625 T, when the stage-9 pair is held and the latch output has settled. clk therefore has period T and rises 0.625 T after each pc0 rise. The sum of that vector stands on s and cout from the third clk rise after its pc0 rise until the next one, and a new vector can enter at every pc0 rise.

3. Checks
=========

``eladia.adder.check`` reads any structural netlist of the library's cells and kit cells and raises NetlistCheckError listing every error it finds. It refuses any statement it cannot parse, a text that does not hold exactly one module, and a port without a direction. It accepts assign statements, whose two nets it treats as one, and the escaped names and attributes that OpenROAD writes. The rules are listed below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Error
   * - the module has inputs pc0 to pc3 and clk
     - the module has no input port PORT
   * - every master is a cell of the eladia cell table or a sky130_fd_sc_hd\_\_ cell
     - INSTANCE: unknown cell CELL
   * - every eladia master has a layout
     - INSTANCE: CELL has no layout
   * - every signal pin of an eladia cell is connected, and to no pin the cell lacks
     - pin PIN of CELL is not connected, CELL has no pin PIN
   * - every PC pin is on a port pc0 to pc3
     - INSTANCE: PC is tied to net NET
   * - a PC port reaches PC pins only
     - INSTANCE: port PORT reaches pin PIN of CELL
   * - a Y or Y_N net has one driver
     - net NET is driven by ...
   * - each input pair X, X_N comes from a Y or Y_N on each rail
     - INSTANCE: X_N is on net NET, which no Y or Y_N drives
   * - the two rails of a pair come from one instance
     - INSTANCE: pair X/X_N is split between ... on PC and ... on PC
   * - the two rails of a pair are its Y and its Y_N, in either order
     - INSTANCE: pair X/X_N takes Y of ... on both rails
   * - a gate on phase k takes every pair from a gate on phase k - 1 (mod 4)
     - INSTANCE on PC takes pair X/X_N from ... on PC, not from the previous phase PC
   * - a Y or Y_N net reaches dual-rail input pins only
     - INSTANCE: dual-rail net NET reaches pin PIN of CELL, which is no dual-rail input

el_ad2cmos_1 has no PC and may take its pair from a gate on any phase. A kit cell is recognised by its prefix only, so a made-up name with the kit's prefix passes the check and fails later in the flow. ``eladia.adder.phases`` returns each instance's master and the net on its PC pin, or None for a cell without one.

4. Function test
================

test_adder_matches_the_reference_after_the_pipeline_latency in tests/test_adder.py checks the netlist, then runs the bench tests/cases/adder_bench.v in Icarus Verilog with ``-g2012 -gspecify`` on the Verilog models in cells/, the kit's primitives.v and sky130_fd_sc_hd.v for sky130_fd_sc_hd__dfxtp_1, and the netlist. The bench compares cout and s with a + b + cin half a period after each capturing clk rise, and it counts every move of a, b or cin while pc0 is high. The test passes only on a DONE line with as many vectors as the list holds, no mismatch and no move. The bench's timing is given below.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - first pc0 rise
     - 50 ns
   * - pc(k) rise
     - 25 ns after the pc(k - 1) rise, T = 100 ns, high for 50 ns
   * - move of a, b and cin
     - 80 ns after a pc0 rise, for the next rise
   * - clk rise
     - 62.5 ns after each pc0 rise
   * - comparison of vector n
     - 312.5 ns after the pc0 rise that takes it

The models' PC is a 0/1 clock. An ECRL model takes a valid pair while its PC is 1 and shows 0 on both outputs while it is 0, and el_cmos2ad_1 takes A at its PC's rise with a hold of 62.5 ns, so the move at 80 ns keeps clear of both.

The vectors are tests/cases/adder_vectors.txt, 21 lines of a, b and cin, each stating its sum and its chain, the longest run of bits with a carry out. The test fails on a line whose comment disagrees with its values. The list covers every chain from 0 to 4 with cin both 0 and 1, which test_vectors_cover_every_chain_length_with_cin_in_both_states holds, and it drives every output both up and down. The vectors are given below.

.. list-table::
   :header-rows: 1

   * - Chain
     - cin = 0
     - cin = 1
   * - 0
     - 0 + 0, 5 + 10
     - 0 + 0, 2 + 4
   * - 1
     - 1 + 1, 8 + 8
     - 1 + 0
   * - 2
     - 3 + 1, 12 + 4
     - 3 + 0, 6 + 6
   * - 3
     - 7 + 1
     - 7 + 0
   * - 4
     - 15 + 1, 9 + 7, 15 + 15
     - 15 + 0, 10 + 5, 4 + 11, 15 + 15

The same test takes the routed netlist build/block/adder/final.v. While that file is missing, its case is a strict xfail listed as a miss, and it fails as soon as the file exists and differs in function.

The bench was checked against planted faults. It fails when the rails of sum_2 are swapped, when the comparison is read a period early or late, and when the vector file holds no vector. A comparison one stage off is not seen, because the latch holds each result for a whole period.

The run ``build/venv/bin/python -m pytest -q tests/test_adder.py`` on the generated netlist gave 43 passed and 1 xfailed, the xfail being the routed case.

5. Flow
=======

``eladia block`` places and routes a structural netlist of eladia and sky130_fd_sc_hd cells with OpenROAD-flow-scripts on the sky130hd platform. It routes the adder that eladia.adder writes, and ``eladia block --netlist FILE`` routes any other netlist with the same port names. The table below lists the ports that the flow treats by name.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - pc0, pc1, pc2, pc3
     - input
     - power-clock of the adiabatic gates, one phase each
   * - clk
     - input
     - static clock of the kit's flip-flops
   * - every other input
     - input
     - static input, which changes only while pc0 is low
   * - every output
     - output
     - static output of a kit flip-flop

5.1 Steps
---------

The command runs the steps below in order and stops at the first that fails. Each run writes into build/block/NAME/ alone, where NAME is ``adder`` for the generated adder and the netlist's file name otherwise. A netlist named adder.v is refused, so no other netlist writes over the adder's results.

.. list-table::
   :header-rows: 1

   * - Step
     - Tool
     - What it does
   * - Netlist check
     - eladia.adder.check
     - refuses an unknown cell, a PC pin tied to anything but a pc port, and a dual-rail pair whose rails come from two phases or from no PC gate
   * - Cell GDS
     - Magic
     - writes the GDS of each laid-out cell from its committed .mag into build/block/NAME/gds/
   * - Flow
     - OpenROAD-flow-scripts, target finish
     - floorplan, taps, power grid, placement, clock tree of clk, global and detailed routing, fill and the merged GDS
   * - Routed netlist check
     - eladia.block.routed_faults
     - compares the instances and the nets on PC, Y, Y_N, A, A_N, B and B_N pins of 6_final.v with the input netlist
   * - Timing and figures
     - OpenROAD with OpenSTA, block/report.tcl
     - reads 6_final.odb, the tt Liberty of the kit and of eladia, 6_final.sdc and 6_final.spef, and prints the figures of the summary

The flow is called as ``make -f $FLOW_HOME/Makefile finish`` with DESIGN_CONFIG set to block/config.mk and WORK_HOME set to the run folder, so nothing is written into the tree of OpenROAD-flow-scripts. The netlist goes to the floorplan through SYNTH_NETLIST_FILES, so Yosys remaps nothing. The eladia LEFs, the GDS written by Magic and lib/eladia__tt_025C_1v80.lib enter through ADDITIONAL_LEFS, ADDITIONAL_GDS and ADDITIONAL_LIBS. Every OpenROAD step runs on 2 threads (NUM_CORES).

5.2 Constraints
---------------

block/constraint.sdc defines the clocks below, all of period T = 100 ns. Each PC phase is high for half the period and rises a quarter period after the phase before it.

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Rise (ns)
     - Fall (ns)
   * - pc0
     - pc0
     - 0
     - 50
   * - pc1
     - pc1
     - 25
     - 75
   * - pc2
     - pc2
     - 50
     - 100
   * - pc3
     - pc3
     - 75
     - 125
   * - clk
     - clk
     - 0
     - 50

The static inputs are timed against the fall of pc0. Their input delay runs from T/8 to 3T/8 after that edge, which with the nominal ramp of T/4 centred on each edge is the time pc0 stands at 0 V. el_cmos2ad_1 holds A from the rise of PC to the end of its fall, so the earliest change meets that hold with T/8 to spare and hold repair has nothing to pad. The outputs carry an output delay of 0.2 T against clk.

5.3 PC and dual-rail nets
-------------------------

A PC net is a supply of the adiabatic gates, and a buffer in it would break charge recovery. A buffer in a dual-rail net would hold the rail at a static level through the null phase. The flow therefore keeps both as the netlist has them, by the settings below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Effect
   * - PRE_FLOORPLAN_TCL = block/floorplan.tcl
     - marks every eladia instance of the netlist dont_touch, so no repair resizes, swaps or removes one. The kit's cells stay free, because clock-tree synthesis reconnects the clock pins of the flip-flops to its buffers
   * - PRE_PDN_TCL and POST_PDN_TCL = block/pdn.tcl
     - lifts the instance mark for the power grid step and restores it, since global_connect skips a dont_touch instance and would leave its supply pins open
   * - PRE_GLOBAL_PLACE_TCL, PRE_RESIZE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL, PRE_DETAIL_ROUTE_TCL = block/dont_touch.tcl
     - marks pc0 to pc3 and every net on a PC, Y, Y_N, A, A_N, B or B_N pin of an eladia cell dont_touch before each step that may add a cell
   * - CTS_ARGS with -clk_nets clk
     - builds the clock tree of clk alone, so no clock buffer enters a PC net
   * - DONT_BUFFER_PORTS = 1
     - inserts no port buffer
   * - SKIP_ANTENNA_REPAIR = 1
     - inserts no antenna diode, which would hang a kit cell on a PC or dual-rail net
   * - SKIP_REPAIR_TIE_FANOUT = 1
     - leaves tie cells as the netlist has them

tests/test_block.py routes a copy of tests/cases/compare2.v once, into build/block/suite_compare2/, and fails if any instance of the input is missing or has another master, if any watched pin sits on another net, or if any added cell has a pin on a watched net.

5.4 Floorplan
-------------

The platform's power grid draws met4 straps at a pitch of 27.14 um and met5 straps at 27.2 um, and the pdn step refused a core of 28.5 um with PDN-0185. block/config.mk therefore sets the die and core areas below rather than a utilisation.

.. list-table::
   :header-rows: 1

   * - Item
     - Value (um)
   * - Die
     - 0 0 64.4 64.6
   * - Core
     - 5.06 5.44 59.34 59.84
   * - Core size
     - 54.28 by 54.4, 20 rows of 2.72 um

The core holds two met4 and two met5 straps. Placement density is 0.40.

6. Results
==========

6.1 Adder
---------

The figures below were printed by ``build/venv/bin/eladia block`` on the commit that routes the adder in make library, on 2 threads, with el_ecrl_buf_1 and el_ecrl_nand2_1 at the sizes of the sizing study. The flow took 1.8 min of wall time. The cells of the routed block are listed below by master.

.. list-table::
   :header-rows: 1

   * - Master
     - Count
   * - el_ad2cmos_1
     - 5
   * - el_cmos2ad_1
     - 9
   * - el_ecrl_buf_1
     - 45
   * - el_ecrl_nand2_1
     - 12
   * - el_ecrl_xor2_1
     - 8
   * - sky130_fd_sc_hd__dfxtp_1
     - 5
   * - sky130_fd_sc_hd__clkbuf_1, clkbuf_4
     - 1, 3
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 33
   * - sky130_fd_sc_hd__fill_1, fill_2, fill_4, fill_8
     - 60, 58, 63, 145

Clock-tree synthesis added the four clock buffers on clk alone. No cell was added on a PC or dual-rail net, which tests/test_block.py checks on the routed netlist of its own run. The block figures of the same run are given below. Utilisation is the area of every placed cell but the fillers over the core area.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 64.40 by 64.60 um
   * - Utilisation
     - 32.7%
   * - Violations after detailed routing
     - 0
   * - Unconstrained endpoints
     - 5, the D inputs of the five flip-flops
   * - Wire of pc0, pc1, pc2, pc3
     - 206.5, 200.2, 143.9 and 130.6 um

The worst slacks by clock of the same run are given below, from OpenSTA on the extracted parasitics at tt_025C_1v80.

.. list-table::
   :header-rows: 1

   * - Clock
     - Worst setup slack (ns)
     - Worst hold slack (ns)
   * - pc0
     - 12.388
     - 12.478
   * - pc1
     - 24.748
     - 25.430
   * - pc2
     - 24.711
     - 25.398
   * - pc3
     - 24.788
     - 25.380
   * - clk
     - 79.478
     - 20.507

The D input of each flip-flop is unconstrained, because el_ad2cmos_1 is modelled as a latch set by A and cleared by A_N through preset and clear arcs, and OpenSTA propagates no path through them. signoff/pending lists it as plan:block:ad2cmos_timing. The function test of section 4 passes on the routed netlist 6_final.v.

6.2 Second netlist
------------------

tests/cases/compare2.v is a two-bit equality pipeline that holds every laid-out cell. Four el_cmos2ad_1 on pc0 take a[1:0] and b[1:0], two el_ecrl_xor2_1 on pc1 form the bit differences, an el_ecrl_nand2_1 on pc2 combines them, an el_ecrl_buf_1 on pc3 balances the path, and el_ad2cmos_1 feeds a sky130_fd_sc_hd__dfxtp_1 on clk, whose Q is the output eq. tests/test_block.py routes it with ``eladia block --netlist`` into a folder of its own. On the branch that added the flow, with the cells at their least widths, it routed in 1.8 min with no violation after detailed routing and 4.5% utilisation.

6.3 Sign-off
------------

signoff/eladia.toml points its routed section at 6_final.odb and 6_final.gds of build/block/adder/. In ``signoff run signoff/eladia.toml`` on the run of section 6.1 the routed check passed DRC in Magic and KLayout, LVS with 590 devices matching, and the use of each of the five laid-out cells as now drawn. Its five other items fail because el_ecrl_nor2_1, el_ecrl_maj3_1, el_ecrl_buf_2, el_pfal_inv_1 and el_pfal_and2_1 have no layout yet, and signoff/pending lists them.
