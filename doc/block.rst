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
