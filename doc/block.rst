============
eladia block
============

1. Flow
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

1.1 Steps
---------

The command runs the steps below in order and stops at the first that fails. Each run writes into build/block/NAME/ alone, where NAME is ``adder`` for the generated adder and the netlist's file name otherwise. A netlist named adder.v is refused, so no other netlist writes over the adder's results.

.. list-table::
   :header-rows: 1

   * - Step
     - Tool
     - What it does
   * - Netlist check
     - eladia.adder.check, or the stand-in eladia.block.stand_in_check until the generator lands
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

1.2 Constraints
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

1.3 PC and dual-rail nets
-------------------------

A PC net is a supply of the adiabatic gates, and a buffer in it would break charge recovery. A buffer in a dual-rail net would hold the rail at a static level through the null phase. The flow therefore keeps both as the netlist has them, by the settings below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Effect
   * - PRE_FLOORPLAN_TCL = block/floorplan.tcl
     - marks every instance of the netlist dont_touch, so no repair resizes, swaps or removes one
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

1.4 Floorplan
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

2. Results
==========

2.1 Test netlist
----------------

tests/cases/compare2.v is a two-bit equality pipeline that holds every laid-out cell. Four el_cmos2ad_1 on pc0 take a[1:0] and b[1:0], two el_ecrl_xor2_1 on pc1 form the bit differences, an el_ecrl_nand2_1 on pc2 combines them, an el_ecrl_buf_1 on pc3 balances the path, and el_ad2cmos_1 feeds a sky130_fd_sc_hd__dfxtp_1 on clk, whose Q is the output eq. make library routes it until the adder generator lands.

2.2 Summary of a run
--------------------

The figures below were printed by ``build/venv/bin/eladia block --netlist tests/cases/compare2.v`` on the branch that added the flow, on 2 threads. The flow took 1.8 min and the whole command 1.8 min of wall time.

.. list-table::
   :header-rows: 1

   * - Master
     - Count
   * - el_ad2cmos_1
     - 1
   * - el_cmos2ad_1
     - 4
   * - el_ecrl_buf_1
     - 1
   * - el_ecrl_nand2_1
     - 1
   * - el_ecrl_xor2_1
     - 2
   * - sky130_fd_sc_hd__dfxtp_1
     - 1
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 33
   * - sky130_fd_sc_hd__fill_1, fill_2, fill_4, fill_8
     - 33, 32, 29, 255

The block figures of the same run are given below. Utilisation is the area of every placed cell but the fillers over the core area.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 64.40 by 64.60 um
   * - Utilisation
     - 4.5%
   * - Violations after detailed routing
     - 0
   * - Unconstrained endpoints
     - 1, out_reg/D
   * - Wire of pc0, pc1, pc2, pc3
     - 49.8, 41.5, 34.2 and 29.3 um

The worst slacks by clock of the same run are given below, from OpenSTA on the extracted parasitics at tt_025C_1v80.

.. list-table::
   :header-rows: 1

   * - Clock
     - Worst setup slack (ns)
     - Worst hold slack (ns)
   * - pc0
     - 12.386
     - 12.500
   * - pc1
     - 24.779
     - 26.615
   * - pc2
     - 24.803
     - 27.054
   * - pc3
     - 24.845
     - 26.688
   * - clk
     - 79.731
     - 20.265

The endpoint of clk is the output eq. The input D of the flip-flop is unconstrained, because el_ad2cmos_1 is modelled as a latch set by A and cleared by A_N through preset and clear arcs, and OpenSTA propagates no path through them. signoff/pending lists it.

2.3 Sign-off
------------

signoff/eladia.toml points its routed section at 6_final.odb and 6_final.gds of build/block/compare2/. In ``signoff run signoff/eladia.toml`` on this run the routed check passed DRC in Magic and KLayout, LVS with 88 devices matching, and the use of each of the five laid-out cells as now drawn. Its five other items fail because el_ecrl_nor2_1, el_ecrl_maj3_1, el_ecrl_buf_2, el_pfal_inv_1 and el_pfal_and2_1 have no layout yet, and signoff/pending lists them.
