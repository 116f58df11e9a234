====================
eladia cell models
====================

1. Behaviour
============

Each ECRL gate is modelled as one stored bit clocked by its own PC phase, with outputs that return to zero while PC is low. The state is the gate's function of the true rails of its inputs. The rows below give the behaviour that both the Verilog model and the Liberty cell describe.

.. list-table::
   :header-rows: 1

   * - PC
     - Inputs
     - State
     - Y
     - Y_N
   * - high
     - a valid pair
     - takes the function of the true rails
     - state
     - not state
   * - high
     - null, x or z
     - holds
     - state
     - not state
   * - low
     - any
     - holds
     - 0
     - 0

As PC falls, the high output follows it down until its pull-up turns off, and it is then left undriven at the residual of the pull-up. The low output goes below VGND during the same fall. Its tree lets go of it once the inputs are null, and it drives the gate of the other output's pull-up, whose source and drain fall with PC and draw the gate down through the gate capacitance. It stays there until the next pair arrives.

The levels on the extracted cells are listed below. Each range covers every input sequence in the four-phase order at tt_025C_1v80, with the nominal 25 ns PC ramp, 2 fF on each output and ideal sources, read in the last of three periods.

.. list-table::
   :header-rows: 1

   * - Level
     - el_ecrl_buf_1
     - el_ecrl_nand2_1
   * - residual of the output that fell, as PC reaches 0 V
     - 0.400 V to 0.401 V
     - 0.562 V to 0.594 V
   * - the same output a quarter period later, where the next PC rise starts
     - 0.360 V to 0.365 V
     - 0.484 V to 0.515 V
   * - lowest level of the low output during the PC fall
     - -0.451 V to -0.447 V
     - -0.312 V to -0.274 V

test_residual_and_dip_of_the_extracted_cells in tests/test_energy.py measured these levels on the sized cells and printed them in the run ``build/venv/bin/python -m pytest -q -s tests/test_energy.py -k residual``. It holds el_ecrl_nand2_1 to the bounds it states. The three-finger pull-ups of el_ecrl_buf_1 follow PC further down and draw its low output further below VGND, so its residual and quarter-period level lie below those bounds and its dip is deeper. The test keeps that cell as an expected failure.

At tt_025C_1v80 and ss_100C_1v60 the output that fell stays below 0.6 vdd through wait, so Y and Y_N read 0 up to 0.6 vdd and 1 from 0.9 vdd, and no output is three-state. At ss_n40C_1v60 the output that fell in el_ecrl_nand2_1, el_ecrl_xor2_1 and el_cmos2ad_1 stays above 0.6 vdd through wait, and those cells fail the correct row of the eval bench there. Cold slow silicon raises the threshold of the hvt pull-ups, so the output that falls stops following PC sooner.

The rows were checked on the extracted el_ecrl_buf_1 at tt_025C_1v80 with a 1 ns PC ramp and 4 fF on each output. With A high at the rising edge, Y rose to 1.80 V and Y_N stayed at 0 V. When the pair went to null 19 ns into the high part of PC, both outputs were unchanged 20 ns later. When the pair went instead to the opposite valid pair, the outputs had swapped 20 ns later. A gate is therefore transparent to a valid pair for the whole time PC is high, and only the four-phase order, in which the driver returns to null before it gives the next pair, keeps a stored value.

el_cmos2ad_1 takes a static CMOS level on A and makes the complement A_N inside the cell with a static inverter on VPWR. A is never null, and it may go straight to the opposite level. The cell's state is A as PC rises. The rows below give its behaviour.

.. list-table::
   :header-rows: 1

   * - PC
     - A
     - State
     - Y
     - Y_N
   * - rises
     - 0 or 1
     - takes A
     - state
     - not state
   * - rises
     - x or z
     - x
     - x
     - x
   * - high
     - stands
     - holds
     - state
     - not state
   * - high
     - moves
     - x
     - x
     - x
   * - low
     - any
     - holds
     - 0
     - 0

The transistors follow A for as long as PC is high, since A_N and A drive the two trees directly. A move of A in that time flips the outputs while the next stage holds, and an ECRL gate in hold takes the opposite pair. A move during PC's fall flips what is left of the high output in the same way. The hold of A therefore lasts from PC's rise to the end of PC's fall, and A may move only while PC is low. The model marks a move while PC is high with x, and the hold of section 7 covers the fall.

The tree of the low output holds it at VGND from the move of A on, so el_cmos2ad_1 has no dip. On the extracted cell at tt_025C_1v80 with the 25 ns ramp and 2 fF, the output that fell kept 0.789 V to 0.797 V as PC reached 0 V and 0.743 V a quarter period later, and the low output stayed within 1 mV of VGND. test_residual_of_the_converter_reads_0_and_its_low_output_stays_at_vgnd in tests/test_energy.py printed these levels and holds the residual below 0.6 vdd.

VPWR and VPB must be up before any PC rises, and no PC may exceed VPB, because the p+ diffusions of the pull-ups on PC would otherwise forward-bias into their n-well on VPB and could trigger latch-up.

2. Liberty cell
===============

eladia.liberty writes one cell group for each gate at each corner from the characterised figures, and a library around them. Any table may be given for several side states, and the writer keeps the element-wise largest entry, so that a delay is that of the slowest state and a constraint that of the hardest.

The figures of one cell at one corner are a plain dict with the keys below. Times are in ns, loads and capacitances in pF, leakage in nW and energy in pJ.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - cell
     - cell name from the cell table
   * - area
     - um2
   * - corner
     - name, process, vdd and temp
   * - slews, loads
     - the PC slews from 20% to 80% and the output loads, each rising
   * - arcs
     - for each output, cell_rise, rise_transition, cell_fall and fall_transition from PC, a row for each slew and a column for each load
   * - constraints
     - for each input rail, setup_rising and hold_rising against PC, each a number, a list over the slews, or a rise and a fall entry for the two data edges
   * - capacitance
     - for each input and PC, one value
   * - leakage
     - one value for each Liberty condition
   * - energy
     - for PC, the energy of one PC cycle over the slews

The groups of each cell are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Pin
     - Contents
   * - ff IQ, IQ_N
     - cell
     - clocked_on PC, next_state the cell's function of the true rails
   * - function
     - Y, Y_N
     - IQ & PC and IQ_N & PC
   * - rising_edge
     - Y, Y_N
     - cell_rise and rise_transition from PC
   * - falling_edge
     - Y, Y_N
     - cell_fall and fall_transition from PC
   * - setup_rising, hold_rising
     - every input rail
     - rise_constraint and fall_constraint against PC, indexed by PC slew
   * - internal_power
     - PC
     - the energy of one PC cycle, half on each edge, indexed by PC slew
   * - capacitance
     - every input and PC
     - one value
   * - leakage_power
     - cell
     - one value for each state given, and their mean as cell_leakage_power

The delay and transition tables are indexed by PC slew from 0.3 ns to 15 ns and by output load. The header states slew thresholds of 20% and 80% and delay thresholds of 50%, so a full PC ramp R has a slew of 0.6 R. PC is the clock pin, and the supplies are pg_pins as in the kit's hd cells.

An output rises only as PC rises and falls only as PC falls, so the rising_edge arc holds only rise tables and the falling_edge arc only fall tables. OpenSTA then times each gate as a flip-flop. A value leaves a gate at its PC rise and meets the setup of the next gate at that gate's PC rise, a quarter period later. The return to zero at the PC fall meets the next gate's hold.

el_cmos2ad_1 has the same groups, with A as its only input and next_state A. The setup_rising of A comes from a flip of A from the opposite level, its rise_constraint from A rising and its fall_constraint from A falling. Its hold_rising is the four-phase schedule of section 7, the same for both edges of A. The capacitance of A includes the gates of the static inverter, and the internal power of PC includes what that inverter draws from VPWR.

The stored bit is written as an ff and not as the latch of the plan. The gate's transparency while PC is high is real, but the four-phase order never shows it. The latch form lost half of its simulated constraints under the chosen stimulus and failed with the cell's own vectors (section 5). The ff says nothing of an input that moves to the opposite pair late in the high part of PC, which flips the gate. The four-phase order rules that out, since a driver gives its next pair only after this gate's PC has fallen.

3. Verilog model
================

eladia.verilog writes one behavioural model for each cell of the cell table into build/views/CELL.v. A PC-clocked cell follows the rows of section 1. Its state changes only when PC is 1 and every input is a valid pair, so null, x and z never enter it. el_ad2cmos_1 has no PC, and its model takes A while the pair is valid and holds on null. Its specify block is given in section 9.

The model reads its pair test inside the block that stores the state. A version that tested the pair through a continuous assignment took null as 0 in signoff logic, because the block woke on the input edge before the assignment had moved.

The specify block comes from the Liberty file of the typical corner. Its entries are listed below.

.. list-table::
   :header-rows: 1

   * - Entry
     - Taken from
   * - (PC => Y) and (PC => Y_N) rise delay
     - cell_rise of the rising_edge arc, at the slew nearest 15 ns and the lightest load
   * - (PC => Y) and (PC => Y_N) fall delay
     - cell_fall of the falling_edge arc, at the same point
   * - $setuphold(posedge PC, rail, setup, hold)
     - the largest entry of the rail's setup_rising and hold_rising tables

The model of el_cmos2ad_1 follows the rows of section 1 for that cell. It takes A as PC rises, and it stores x when A moves while PC is high or when A is x or z at the rise. Y and Y_N show that x until PC falls. Its $setuphold carries a notifier that stores x as well, so a setup violation before the rise and a hold violation up to the end of PC's fall are marked too. The hold part after PC's digital fall shows nothing, since Y and Y_N read 0 while PC is low and the next rise takes A afresh.

``python -m eladia.verilog --lib LIB --out build/views`` writes a model for every cell of the Liberty file. tests/test_verilog.py runs four el_ecrl_buf_1 models on pc0 to pc3 in Icarus Verilog with null, x and z bubbles from the driver. Each value reaches the last stage four phases after the driver gave it, and no stage ever stores x. The same bench fails on a model that takes an invalid pair as x while PC is high, the failure of row R2 of the design review.

The same file runs el_cmos2ad_1 on pc0 ahead of three el_ecrl_buf_1 models on pc1 to pc3, with A moving 20 ns before each rise of pc0. Every stage shows each value of A in its hold, and no output is ever x. In a second run A moves again 30 ns after pc0 rises, and Y and Y_N of el_cmos2ad_1 read x 10 ns later. The buffer on pc1 took the pair as pc1 rose and holds it while the pair is x. The bench fails on a model that holds through the move, and on the transparent model of the ECRL gates written for a static input, which gives a level in place of the x. Icarus Verilog parses $setuphold and runs no timing check, so no bench of the project sees the notifier. tests/test_verilog.py keeps a setup violation 20 ps before the rise as a listed miss for that reason.

4. Sign-off stimulus
====================

signoff drives each gate with complementary pairs that move only while PC is low, and el_cmos2ad_1 with its own sequence. The keys are listed below.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - legal, el_ecrl_buf_1
     - (A ^ A_N)
   * - legal, el_ecrl_nand2_1 and el_ecrl_xor2_1
     - (A ^ A_N) & (B ^ B_N)
   * - precharge, every ECRL gate
     - !PC
   * - vectors, el_cmos2ad_1
     - the sequence below, with no legal and no precharge
   * - levels, Y and Y_N
     - 0.6 * vdd and 0.9 * vdd
   * - models.differs, hold
     - the reason of section 6

With these keys signoff walks each evaluation from each stored value, 20 steps for el_ecrl_buf_1 and 52 for el_ecrl_nand2_1, and signoff arcs simulates the setup of every rail on both data edges. The cell's own vectors were the other choice. They can put the null into the hold, which legal and precharge cannot, but with vectors signoff simulates no constraint at all. Legal and precharge were therefore kept.

The sequence of el_cmos2ad_1 starts from A at 0 and PC at 0 and moves A only while PC is low. It evaluates 0 from power-up, 1 from 0, 1 from 1, 0 from 1 and 0 from 0.

.. code-block:: text

   PC=1, PC=0, A=1, PC=1, PC=0, PC=1, PC=0, A=0, PC=1, PC=0, PC=1, PC=0

A legal expression cannot state the order of the four phases. With null allowed only while PC is high, the expression "!(A & A_N) & (A | A_N | PC)", signoff found no way back from a null pair, and logic stopped after 3 steps with "the model never gave Y two known levels". The null rows of section 1 are thus left to the Verilog chain of section 3 and to the eval bench.

5. Runs behind the choice
=========================

Each run was ``signoff run CONFIG --only logic,liberty`` on el_ecrl_buf_1 at tt_025C_1v80 and ss_100C_1v60, with first rough Liberty tables and the models of sections 2 and 3. The vectors of the second form were the four-phase order over every pair of successive values.

.. code-block:: text

   A=1 A_N=0 PC=0, PC=1, A=0, PC=0, A_N=1, PC=1, A_N=0, PC=0, A_N=1, PC=1,
   A_N=0, PC=0, A=1, PC=1, A=0, PC=0, A=1, PC=1, A=0, PC=0

The results are listed below.

.. list-table::
   :header-rows: 1

   * - Stimulus
     - Stored bit
     - logic
     - liberty
     - What signoff said
   * - legal and precharge
     - ff
     - pass, 9 of 9
     - pass, 19 of 19
     - nothing
   * - own vectors
     - ff
     - pass, 9 of 9
     - pass, 19 of 19
     - arcs then noted "constraints were not simulated, which takes a Liberty function that is read here, and no vectors"
   * - legal and precharge
     - latch, enable PC
     - pass, 9 of 9
     - pass, 19 of 19
     - arcs then noted the setup and hold of A rising and A_N falling as "not simulated, since no allowed input sequence shows them"
   * - own vectors
     - latch, enable PC
     - fail, 5 of 9
     - fail, 17 of 19
     - "4 arcs are missing: A rise to Y rise, A rise to Y_N fall, A fall to Y fall, A fall to Y_N rise", and Y at 1.800 V after A=0 A_N=0 PC=1 where the latch said 0

The chosen form also passes logic and liberty on el_ecrl_nand2_1 at both corners, 17 of 17 logic items and 30 of 30 liberty items over the two cells. OpenSTA reads the falling_edge arc of the latch form as a negative level-sensitive latch, and the ff form as a falling edge-triggered flip-flop.

A Verilog model that stores x on a null pair passed logic with legal and precharge. With the vectors it failed, "the model gives x in 5 steps where Liberty's function gives a level". signoff logic therefore does not guard row R2 under the chosen keys, and the Icarus chain of section 3 does.

The form of el_cmos2ad_1 was chosen by the runs below. Each was ``signoff run CONFIG --only logic,liberty,arcs`` on a copy of signoff/eladia.toml in which only the stimulus of el_cmos2ad_1, its stored bit in both Liberty files and its Verilog model were changed. The netlist was the one that ``signoff extract`` wrote from the first drawing of the cell, and the tables came from ``eladia char`` on it. The counts are the items of el_cmos2ad_1 at tt_025C_1v80 and ss_100C_1v60 together.

.. list-table::
   :header-rows: 1

   * - Stimulus
     - Stored bit
     - Verilog model
     - logic
     - liberty
     - arcs
     - What signoff said of el_cmos2ad_1
   * - own vectors
     - ff
     - x on a move while PC is high
     - pass, 8 of 8, 11 steps each
     - pass, 11 of 11
     - pass, 64 of 64
     - "constraints were not simulated, which takes a Liberty function that is read here, and no vectors"
   * - precharge
     - latch, enable PC
     - transparent while PC is high
     - pass, 8 of 8, 16 steps each
     - pass, 11 of 11
     - pass, 66 of 66
     - the setup of A falling at the 3 ns slew met, and the setup of A rising "not simulated, since no allowed input sequence shows them"
   * - precharge
     - latch, enable PC
     - x on a move while PC is high
     - pass, 8 of 8, 16 steps each
     - pass, 11 of 11
     - pass, 66 of 66
     - as above
   * - precharge
     - ff
     - x on a move while PC is high
     - fail, 4 of 8, 4 of 20 steps differ
     - pass, 11 of 11
     - pass, 68 of 68
     - "4 of 20 steps differ; first at step 2, after A=0 PC=0, then A=0 PC=1, then A=1 PC=1: 1.800 V after 8.71 ns, and the model says 0"

The last row is the failure that review finding T4 foresaw. Own vectors with the ff and the latch with precharge both passed at both corners, and own vectors with the ff was kept for three reasons. The latch tells a timing tool that A may arrive while PC is high and pass to Y, which is the corruption of section 1, while the ff states the window in which A must stand. The ECRL gates are written as ff too, so every stage of a chain is timed alike. In both latch rows logic judged 16 of the 20 steps of its walk, the same with either model, so the x that the second model gives on a late move was never compared with the transistors.

With precharge, signoff simulated the setup of A falling at the 3 ns slew and found the table's -389.2 ps at tt and -21.08 ps at ss between an offset that works and one that is disturbed. With the ff it simulated the setup of A rising at the 7 ns slew as well, -2398 ps at tt and -1628 ps at ss, with the same result. Under own vectors signoff simulates no constraint of el_cmos2ad_1, and tests/test_hold.py replays its setup and hold instead (section 7).

Before the layout existed, the same four forms were run on a configuration of kind models with a stand-in netlist written from the cell table. There signoff checked the hold under models.differs for being long enough, and it held PC high from its last rise to the end of the run, so every form with precharge failed the hold of A falling with "in ngspice the cell still loses its value at 5.512e+04 ps". Kind cells leaves such a hold out, as the runs above show.

6. What signoff arcs asks of the tables
=======================================

``signoff run CONFIG --only arcs`` simulates the Liberty tables again on the extracted netlist. Its demands on the characteriser are listed below.

.. list-table::
   :header-rows: 1

   * - Entry
     - How signoff checks it
   * - delay and transition
     - at one grid point and at the sharpest bend of each table, within 5% or 2 ps, by a straight PC ramp derived from the header's thresholds
   * - setup_rising
     - for each rail and both data edges, the cell must store at the table's value and be disturbed 30% short of it
   * - hold_rising
     - not simulated, by models.differs
   * - capacitance
     - charge over swing within a factor of 1.35, for PC too
   * - leakage
     - three states within a factor of 1.35, and cell_leakage_power within the same factor of the states' range
   * - internal_power of PC
     - not simulated, since every PC edge switches an output

signoff measures the hold with the opposite valid pair, which flips an ECRL gate at any time while PC is high. In ``signoff run CONFIG --only arcs`` on the rough tables of section 5, every hold failed, tried from 0.33 ns to 3.05 ns after the PC edge, with "an output that should stand moves by 133% of its swing". The project's hold is instead the time the pair must stay valid after the PC rise before it returns to null, so models.differs names hold with that reason, and the characteriser tests its hold against its own definition.

A fall delay is measured both against the rails and against the output's own swing, which ends at the residual. The table may lie anywhere between the two measurements. The fall transition has no 20% crossing against the rails and is judged against the output's swing alone.

The capacitance of PC is the charge PC delivers over its swing, and the charge of the output it pulls up is part of it. In the same run the rough value of 1.2 fF met 2.2 fF to 4.4 fF in ngspice at the lightest load, which shows the size of that share.

7. Characterisation
===================

``eladia char --corner C[,C]`` characterises every laid-out cell at each named corner from build/extracted/CELL.spice, the netlist that ``signoff extract`` writes. It loads the kit's combined models in its own header, with the corner's section, temperature and supply, and never inside a bench. Each cell and corner is one ngspice session on one thread that sweeps all its points with ``alter`` and repeated ``tran``, followed by up to three short sessions that narrow its constraints. The sessions of every cell at every named corner share one process pool of one worker per core. The figures go to build/lib/eladia__C.json and the Liberty file to build/lib/eladia__C.lib.

The index grids and definitions are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - PC slew index
     - 0.3, 1, 3, 7 and 15 ns, each run as a straight ramp of slew / 0.6 under the header's 20% and 80% thresholds
   * - load index
     - 0.5, 2, 5 and 10 fF on each output
   * - delay and transition
     - slowest of the held input states, at 50% for delay and 20% to 80% for transition, on the rails where the output crosses them and otherwise on its own swing
   * - setup
     - latest arrival of the rail before PC's 50% point, from null and from the opposite pair, at which the outputs still end split by 0.9 of PC and split no more than 5% later than with the pair in place early, found by the search below
   * - hold
     - time after PC's 50% point at which the high rail of the pair may return to null, by the same test and search
   * - setup of a static input
     - latest arrival of A before PC's 50% point, from the opposite level, on each edge of A, by the same test and search
   * - hold of a static input
     - from PC's 50% point on its rise to the end of its fall, T/2 + R/2 for a full ramp R, by the schedule and not by a search
   * - edges of a static input
     - 0.5 ns, the ramp of the lowest PC slew, at the start of wait in the delay, energy and capacitance runs, and as long as PC's ramp in the setup search
   * - capacitance
     - charge over swing at the lightest load
   * - leakage
     - DC power of every source with PC high and low in each input state
   * - energy per cycle
     - net energy from PC, VPWR and VPB over two steady periods with the data toggling, halved, at 2 fF, the largest of the toggling input sequences, with charge returned to PC counted back, from the four-phase runs, or from the held runs for a cell whose inputs are all static
   * - energy check
     - every run of the energy table, at every slew, probed again in the same session and held within 5% of the sum over the cell's own devices, which is the conduction loss of the transistors and the change of stored energy in the extracted capacitors and the loads, less the energy from the input sources

Each setup and hold is found in two steps. The main session sweeps 8 offsets of the rail's edge, each counted from the middle of PC's ramp to the middle of the rail's edge, which lasts as long as PC's ramp. The last offset that passes and the first that fails bracket the boundary. Up to three more sessions, each one batch for every constraint of the cell, cut each bracket into equal parts until it is no wider than 10 ps. The boundary is interpolated on the push-out of the split within the last bracket, or taken at its passing end where the failing run ends wrong. A bracket still wider after the third session stops the characterisation. The races run with the tolerances of the delay runs, because on the 25 ns ramp an error of 1 ps in the split moves the boundary by about 5 ps.

tests/test_hold.py replays the hold in a deck of plain sources with a 20 ps step, for el_ecrl_buf_1 at 0.3 ns and 15 ns on both rails and for A of el_ecrl_nand2_1 at 15 ns. The cell must meet the hold 2% past the figure, or 20 ps past it if that is more. It must miss the hold 10% short of the figure, or 50 ps short if that is more, and also when the hold is timed from the start of PC's ramp. On the slowest ramp the simulation is coarser than the search. On the layouts of the first landing, a separate run of the second deck at three offsets about the figure put the hold of A of el_ecrl_buf_1 at tt 17 ps later than the 2.306 ns that the search gave, an error of 0.7%.

A static input has no null. Its delay, energy and capacitance runs hold A through each period and move it at the start of wait, and every one of them runs three periods. The setup search gives A an edge as long as PC's ramp, because signoff reads a constraint table with the data at the slew of the related pin. The hold of A at the 15 ns slew is 50 ns plus 12.5 ns, 62.5 ns. It is a figure of the period, not of the cell. A static driver in a block meets it by moving A only while its PC is low.

tests/test_hold.py replays the hold of A of el_cmos2ad_1 in a deck of plain sources at 0.3 ns and 15 ns on both edges, with A's edge as long as PC's ramp. A move at the figure leaves the output set to 1 above 0.9 of vdd in hold and the output set to 0 below 0.1 of vdd until the next rise starts. A move 30% short of the figure, which lands while PC is high at 0.3 ns and while PC falls at 15 ns, flips them. The same deck moves A with a 0.5 ns edge in the middle of PC's high part and requires the outputs to cross within 0.5 ns, the time in which the circuit review saw el_cmos2ad_1 corrupted when A fell while PC was high. The file also replays the setup of A at the 15 ns slew on both edges, met 2% past the figure and missed 10% short of it, because signoff simulates no constraint of that cell. On the extracted netlist, ``build/venv/bin/python -m pytest -q -rP tests/test_hold.py -k "static or move"`` printed the outputs reading the opposite pair 281 ps after A rose and 350 ps after it fell, at both slews, and replayed setups of -5.657 ns for A rising and -4.957 ns for A falling.

The figures of one grid point, a 3 ns PC slew and 2 fF on each output, are listed below. They come from the build/lib files of the ``make library`` run on the layouts drawn for pin access.

.. list-table::
   :header-rows: 1

   * - Figure
     - el_ecrl_buf_1 tt
     - el_ecrl_nand2_1 tt
     - el_ecrl_buf_1 ss
     - el_ecrl_nand2_1 ss
   * - Y cell_rise (ns)
     - 1.043
     - 1.134
     - 1.421
     - 1.524
   * - Y rise_transition (ns)
     - 0.802
     - 0.742
     - 0.626
     - 0.604
   * - Y cell_fall (ns)
     - 1.746
     - 2.384
     - 5.307
     - 8.000
   * - Y fall_transition (ns)
     - 2.098
     - 2.154
     - 3.221
     - 3.240
   * - A capacitance (fF)
     - 0.825
     - 0.744
     - 0.801
     - 0.721
   * - PC capacitance (fF)
     - 2.040
     - 2.287
     - 2.033
     - 2.260
   * - energy per cycle, data toggling (fJ)
     - 11.42
     - 11.97
     - 8.98
     - 9.64

The same grid point of el_ecrl_xor2_1 and el_cmos2ad_1 is listed below. It comes from the build/lib files of one characterisation of the five laid-out cells at both corners, in a pool of two workers, on the netlists that ``signoff extract`` wrote from the first drawing of both cells. The figures of el_ecrl_buf_1 and el_ecrl_nand2_1 in the same files equal those of the table above.

.. list-table::
   :header-rows: 1

   * - Figure
     - el_ecrl_xor2_1 tt
     - el_cmos2ad_1 tt
     - el_ecrl_xor2_1 ss
     - el_cmos2ad_1 ss
   * - Y cell_rise (ns)
     - 1.215
     - 1.072
     - 1.622
     - 1.451
   * - Y rise_transition (ns)
     - 0.732
     - 0.749
     - 0.654
     - 0.587
   * - Y cell_fall (ns)
     - 2.642
     - 1.747
     - 9.202
     - 5.315
   * - Y fall_transition (ns)
     - 2.250
     - 2.102
     - 3.641
     - 3.241
   * - A capacitance (fF)
     - 1.899
     - 2.587
     - 1.876
     - 2.519
   * - PC capacitance (fF)
     - 3.110
     - 2.233
     - 3.032
     - 2.220
   * - energy per cycle, data toggling (fJ)
     - 8.69
     - 8.59
     - 8.45
     - 7.87
   * - A setup_rising, A rising (ns)
     - -0.469
     - -0.819
     - -0.269
     - -0.429
   * - A setup_rising, A falling (ns)
     - -0.671
     - -0.389
     - -0.361
     - -0.021
   * - A hold_rising (ns)
     - 1.022
     - 52.5
     - 1.711
     - 52.5

In the same run the energy figure and the sum over the devices differed by -0.43% to +1.53% for el_ecrl_xor2_1 and by -2.39% to -1.57% for el_cmos2ad_1, over every slew, toggling sequence and corner.

tests/test_figures.py characterises el_ecrl_buf_1 again at tt_025C_1v80 on every slew and the two lightest loads, which keeps the settling time and the charges on the same runs as the full grid. Its delay, transition, capacitance and leakage figures must meet lib/eladia__tt_025C_1v80.lib within 0.01%. The test also compares the leakage of one PC-high state, within 1%, with an operating point from a deck of its own, and the settling time with four delays and five transitions of the slowest arc at the first slew.

The delay tables take only held input states, which are what signoff drives. In the same run, with the four-phase return to null, the rise is up to 12.3% slower at tt and 17.6% slower at ss than the table at 2 fF. Those runs are kept in build/char/C/details.json and not in the Liberty file.

``eladia char`` writes no Liberty file when a slew lacks its energy check or fails it. In the ``make library`` run of the change that added the check at every slew, the figure and the device sum differed by -0.53% to +0.14% over every slew, toggling sequence, cell and corner. build/char/C/details.json keeps each check under energy_check.

The internal power of PC is the energy of the cell on its own bench, driven by ideal sources and indexed by PC slew. A gate driven by ideal full-swing sources sees its floating output pulled further below VGND than a gate inside a chain, so this figure is not the energy per cycle of a stage in a chain. That figure goes to the datasheet beside the nearest hd cell and comes from the chain bench of ``eladia sim CELL --chain`` (eladia energy per cycle beside the kit).

tests/test_energy.py compares the energy at one point with a second simulation. At el_ecrl_buf_1, tt_025C_1v80, a 15 ns PC slew and 2 fF, the Liberty file gives 14.25 fJ per cycle. A deck with ideal sources that the test writes itself, integrated by ngspice's own measure, gives 14.41 fJ, and the test holds the two within 3%. The hand figure of the residual and of the turn-on step, from the extracted capacitance of each output plus its load and from the levels of the same deck, is 2.84 fJ. These figures were printed by ``build/venv/bin/python -m pytest -q -rP tests/test_energy.py -k second_simulation`` on the layouts drawn for pin access. The rest lies outside the formula. It includes the current of the pull-up whose gate is the low output below VGND, which opens before the rising output turns on and conducts into the output that its tree holds at VGND. The hand figure is therefore held only as a lower bound.

The same file compares the energy of el_cmos2ad_1 at tt_025C_1v80, a 15 ns PC slew and 2 fF with a deck of its own in the same way, within 3%. The energy that deck draws from VPWR must exceed C vdd^2 / 2 of A_N, its extracted capacitance and the gate of MN1, which the static inverter charges once in two periods. ``build/venv/bin/python -m pytest -q -rP tests/test_energy.py -k converter`` printed 7.600 fJ from the Liberty file against 7.631 fJ from the second deck, of which VPWR gave 3.452 fJ against the bound of 2.307 fJ.

The same file runs two known capacitors on the cell's bench through the energy code. 10 fF charged from VPWR in one period and emptied in the next gives 16.02 fJ per cycle against CV^2/2 of 16.2 fJ, and the test holds it within 3%. 10 fF charged and recovered through 10 kOhm by the 25 ns PC ramps gives 0.248 fJ against 2(RC/T)CV^2 of 0.26 fJ for a ramp time T, and the test holds it within 5%. The energy drawn from PC alone would be about 16 fJ. ``build/venv/bin/python -m pytest -q -rP tests/test_energy.py`` prints the figures of this paragraph.

8. Stage time
=============

The characterisation stage of two corners is timed by .ci/run. The time below was measured by ``make library`` on the 8-core machine, on the layouts of the five release-one cells. All ten cell and corner jobs ran side by side in one pool of eight workers.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, 8 cores (min)
     - Measured, 8 cores (min)
     - Budget, 2 cores (min)
   * - Characterise two corners
     - 4
     - 5.5
     - 12

The stage runs over its 8-core budget. Its length is that of the longest job, and the jobs of the same run took the minutes below, each read from the first and last file that its sessions wrote under build/char.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80 (min)
     - ss_100C_1v60 (min)
   * - el_ecrl_buf_1
     - 0.9
     - 1.1
   * - el_ecrl_nand2_1
     - 2.4
     - 2.5
   * - el_ecrl_xor2_1
     - 5.4
     - 5.0
   * - el_cmos2ad_1
     - 1.0
     - 1.0
   * - el_ad2cmos_1
     - 0.6
     - 0.4

el_ecrl_xor2_1 sets the stage time. Every one of its four rails decides the output in every state, so it has 24 races against 12 for el_ecrl_nand2_1, each swept at every slew in its one session. The stage times of .ci/run stand in section 6 of the README.

9. Sense latch
==============

el_ad2cmos_1 returns a dual-rail pair to static CMOS. It is a NOR set-reset latch on VPWR followed by an inverter. A sets it, A_N clears it, and the null pair holds it, so it needs no PC of its own. Its behaviour is listed below.

.. list-table::
   :header-rows: 1

   * - A
     - A_N
     - Y
   * - 1
     - 0
     - 1
   * - 0
     - 1
     - 0
   * - 0
     - 0
     - holds
   * - 1
     - 1
     - 1 in the transistors, outside the legal inputs

The Liberty cell is a latch with preset and clear and no enable. Its groups are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Pin
     - Contents
   * - latch IQ, IQ_N
     - cell
     - preset A, clear A_N, clear_preset_var1 H and clear_preset_var2 L, as the transistors give with both rails high
   * - function
     - Y
     - IQ
   * - preset, positive_unate
     - Y, related to A
     - cell_rise and rise_transition, by input slew and output load
   * - clear, negative_unate
     - Y, related to A_N
     - cell_fall and fall_transition, by input slew and output load
   * - internal_power
     - Y, no related pin
     - rise_power is the energy of the period in which A sets the latch and returns to null, fall_power that of the period in which A_N clears it, by input slew and output load
   * - internal_power
     - A and A_N
     - a pulse of the rail that leaves Y where it is, half on each edge, by input slew
   * - capacitance
     - A and A_N
     - one value
   * - leakage_power
     - cell
     - the four held states, set and cleared with the pair valid and null, and their mean as cell_leakage_power

The Verilog model takes A while the pair is valid and holds on null, x and z. With both rails high it holds, where the transistors set Y. Its specify block gives (A => Y) the largest entry of the preset's cell_rise and (A_N => Y) the largest entry of the clear's cell_fall. The delays at the slow end of the index are negative, which a specify path cannot take, and the writer stops on a negative entry.

signoff drives the cell with ``legal = "!(A & A_N)"`` and no precharge. In the stand-in runs of section 10 and in the run on the extracted layout, its logic check walked A and A_N through 00, 10, 00, 10, 00, 01, 00, 10, 00, 01, 00, 01, so Y was judged after a null pair from both states. It judged 11 steps at each corner, all but the first at power-up, so the cell needed no ``start`` key.

10. Runs behind the sense latch's form
======================================

The form of the cell's Liberty groups was chosen before the layout was drawn, on a stand-in netlist. It held the schematic's devices with the source and drain areas of the extracted ECRL cells and 2.87 fF of wiring capacitance set by hand. Each form was tried with ``signoff run CONFIG --only logic,liberty,arcs`` on a configuration of kind models that named el_ad2cmos_1 alone, with ``legal = "!(A & A_N)"``, the stand-in netlist and a Liberty file of the latch alone at each corner. That configuration was written for these runs and is not kept. Kind models also checks one point between grid points, which kind cells does not.

The forms tried on the stand-in netlist and what signoff said are listed below. Every form passed liberty, 15 of 15 items. Logic does not read the internal power, and it passed 11 steps at each corner in every run that included it.

.. list-table::
   :header-rows: 1

   * - Internal power
     - Slew index (ns)
     - arcs
     - What signoff said
   * - on Y, rise_power related to A and fall_power related to A_N
     - 0.3, 1, 3, 7, 15
     - fail, 25 of 26
     - "not simulated, since no allowed input sequence shows them: el_ad2cmos_1 energy/Y", and the fall delay from A_N at 5 ns and 3.5 fF lay 7.7% from ngspice between grid points
   * - on A and A_N, the set and clear energies
     - 0.3, 1, 3, 7, 15
     - fail, 25 of 30
     - "rise_power plus fall_power from A, when 1, is 31 fJ at slew 300 ps, load 0.5 fF; in ngspice the supplies give 0.007117 fJ beyond leakage and the load's CV2", and the same for A_N
   * - on Y with no related pin, and on A and A_N a pulse that leaves Y where it is
     - 0.3, 1, 3, 7, 15
     - fail, 31 of 32
     - energy of Y 27.67 fJ against 24.64 fJ in ngspice, energy of A and A_N within the bound, and the fall delay between grid points as above
   * - the same
     - 0.3, 1, 3, 5, 7, 10, 15
     - fail, 31 of 32
     - the rise delay from A at 8.5 ns and 1.25 fF lay 5.5% from ngspice between grid points
   * - the same
     - 0.3, 1, 2, 3, 4, 5, 6, 7, 8, 10, 12.5, 15
     - pass, 32 of 32
     - nothing

signoff simulates the energy of a rail as that rail's rise and fall with Y standing, and the energy of Y as a set and a clear. The third form books each where signoff looks for it and was kept with the densest index.

The chosen form then passed logic, liberty and arcs for el_ad2cmos_1 at tt_025C_1v80 and ss_100C_1v60 in ``signoff run signoff/eladia.toml`` on main. That run extracted the layout itself and read the Liberty files of the ``make library`` run of section 11. Its configuration is of kind cells, so arcs compared grid points only. The items of el_ad2cmos_1 in its report are listed below, both corners together.

.. list-table::
   :header-rows: 1

   * - Check
     - Items passed
     - What signoff said
   * - logic
     - 4 of 4
     - the Liberty function and the Verilog model each agree with the transistors over 11 steps at each corner
   * - liberty
     - 11 of 11
     - pins, area, tables, senses and complete arcs at each corner, with 10.01 um2 in both Liberty and LEF, and the specify block
   * - arcs
     - 24 of 24
     - at each corner the leakage of two states and their mean, the capacitance of A and A_N, the energy of A, A_N and Y, and the delay and slew of both arcs

The delays and slews that arcs compared lay within 0.3 ps of ngspice, for instance 185.5 ps against 185.4 ps for the rise from A at tt, 5 ns and 2 fF. The energy of Y was 30.84 fJ against 26.71 fJ in ngspice at tt and 25.01 fJ against 21.84 fJ at ss. The only note of the three checks that names el_ad2cmos_1 lists it among the cells run with the configured legal. The checks stay open for the library on items of other cells.

In the stand-in runs and on the extracted layout alike, signoff compared energy at one grid point, a slew of 0.3 ns and 0.5 fF, so the energy at 15 ns is checked in the project (section 12).

11. Sense latch characterisation
================================

eladia.sense characterises el_ad2cmos_1, and ``eladia char`` hands it every cell without PC. Each corner is one ngspice session on one thread, like the clocked cells. The definitions are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - input slew index
     - 0.3, 1, 2, 3, 4, 5, 6, 7, 8, 10, 12.5 and 15 ns, each run as a straight ramp of slew / 0.6 under the header's thresholds
   * - load index
     - the library's, 0.5, 2, 5 and 10 fF on Y
   * - delay and transition
     - from the rail's 50% point to Y's, and Y's 20% to 80% time, both against the rails, the slowest of two set-ups of the state before the edge
   * - set-up of the state
     - a pulse of the other rail on the same ramp, as in a chain, or with 0.1 ns edges, as signoff sets it
   * - hold on null
     - Y must stand at its new rail a period after the edge, with the pair null, or the characterisation stops
   * - capacitance
     - charge over swing of each rail's rise and fall at the lightest load, the median over the slews
   * - leakage
     - mean power of every source over the last 20 ns of a 150 ns run that reaches the state from the other one
   * - internal power of Y
     - energy from VPWR and VPB over the set period and over the clear period, less the leakage of the null state and, for the set, less the load's CV^2
   * - internal power of A and A_N
     - the same over a period in which the rail pulses again and Y stays
   * - energy check
     - at every slew, the energy of a whole run at 2 fF held within 5% of the sum over the cell's own devices, less what the rails give

An ECRL gate drives the pair, and its rails ramp with its PC over up to 25 ns. Once the ramp is slow enough the latch trips before the rail reaches its middle, and the delay falls. At tt and 2 fF the delay from A peaks at 2 ns of slew and turns negative between 8 ns and 10 ns. At ss and 2 fF it peaks between 8 ns and 10 ns and stays positive. The index is therefore denser than the library's. The two set-ups of the state gave delays within 0.13 ps of each other at every point at tt and within 0.28 ps at ss, since one state leads to each arc.

The figures below come from the build/lib and build/char files of the ``make library`` run on main whose Liberty files are identical to the committed ones. It characterised el_ad2cmos_1 at tt_025C_1v80 and ss_100C_1v60 on the netlist that ``signoff extract`` wrote from the layout of eight sites, which holds 4.66 fF of wiring capacitance. The figures at 2 fF are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3 ns
     - tt, 15 ns
     - ss, 3 ns
     - ss, 15 ns
   * - Y cell_rise from A (ns)
     - 0.263
     - -0.532
     - 0.722
     - 0.924
   * - Y rise_transition (ns)
     - 0.114
     - 0.226
     - 0.156
     - 0.339
   * - Y cell_fall from A_N (ns)
     - 0.340
     - -0.532
     - 0.913
     - 0.946
   * - Y fall_transition (ns)
     - 0.058
     - 0.066
     - 0.097
     - 0.104
   * - internal power of Y, rise (fJ)
     - 16.27
     - 24.99
     - 11.99
     - 13.79
   * - internal power of Y, fall (fJ)
     - 16.80
     - 24.92
     - 12.30
     - 14.03

The capacitance and leakage of the same run are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - capacitance of A (fF)
     - 1.622
     - 1.580
   * - capacitance of A_N (fF)
     - 1.491
     - 1.448
   * - leakage, set with the pair valid (pW)
     - 4.226
     - 5.870
   * - leakage, cleared with the pair valid (pW)
     - 8.223
     - 6.917
   * - leakage, set with the pair null (pW)
     - 4.230
     - 5.963
   * - leakage, cleared with the pair null (pW)
     - 8.228
     - 7.010
   * - cell_leakage_power (pW)
     - 6.227
     - 6.440

The energy of a rail pulse that leaves Y standing lies between -0.0008 fJ and 0.0018 fJ at every slew of both corners, which is within the integration's resolution, and some entries come out slightly negative. In the same run the energy check differed by -2.20% to -0.68% at tt and -2.27% to -1.06% at ss.

tests/test_sense.py measures the cell again at tt on the first and last slew and the two lightest loads. In the run ``build/venv/bin/python -m pytest -q -rP tests/test_sense.py`` its delays at 0.3 ns and 15 ns and 2 fF, 0.192 ns and -0.532 ns from A and 0.343 ns and -0.532 ns from A_N, equal those of the Liberty files. The test compares the leakage of both null states with an operating point of a deck of its own, in which a nodeset picks the state, within 1%. The same run gave 4.2304 pW against 4.2298 pW set and 8.2275 pW against 8.2272 pW cleared. The file also drives the latch at tt and ss with the pair at the levels of a chain, the rail that was high at 0.77 V and the other at -0.43 V between valid pairs, over the values 0, 1, 1, 0, 0, 1, 0. In the same run Y read 0.000 V or 1.800 V at tt and 0.000 V or 1.600 V at ss at the end of every null interval, as the values ask.

12. Energy of the sense latch
=============================

The energy per toggling cycle is the energy from VPWR over one set and one clear, each a PC period of the driving gate in which the rail ramps up in 25 ns, holds, ramps down in 25 ns and stays null. A pair that changes value every period costs half of it in each period. The figures at 2 fF, from the ``make library`` run of section 11, are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slew (ns)
     - VPWR, set (fJ)
     - VPWR, clear (fJ)
     - VPWR per toggling cycle (fJ)
   * - tt_025C_1v80
     - 15
     - 31.68
     - 24.73
     - 56.40
   * - tt_025C_1v80
     - 0.3
     - 21.97
     - 15.52
     - 37.49
   * - ss_100C_1v60
     - 15
     - 19.10
     - 13.83
     - 32.93

VPB gives -0.2 fJ in the set period and 0.2 fJ in the clear period at every slew and load of both corners, close to nothing over the cycle. Most of the energy at 15 ns goes in the two flips. While a rail rises slowly, its nfet pulls down a node of the latch that the two series hvt pull-ups still hold up, and their current flows through both until the latch trips.

tests/test_sense.py checks the figure at tt_025C_1v80, 15 ns and 2 fF in two ways. A deck of its own drives the extracted latch through a clear, a set and a clear and lets ngspice integrate VPWR over the set and the clear. It must agree within 3%. The hand figure is

.. code-block:: text

   E_hand = VDD^2 (C_Q + C_QB + C_Y + C_L) + VDD (Q_set + Q_clear)

The capacitance of each node is its wiring in the netlist plus Cox W L for each gate on it. Q_set and Q_clear are the crowbar charges, each the peak current of the pull-up pair that is overpowered, MP4 in the set and MP2 in the clear, times its width at half the peak. The formula leaves out junction and overlap capacitance, the recharge of the nodes between the series pull-ups, the inverter's own crowbar current and the charge that the rails couple in. It is held below the figure and within 30% of it, so a figure doubled or halved, or taken over one period, fails.

The run ``build/venv/bin/python -m pytest -q -rP tests/test_sense.py`` gave the results below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - figure, VPWR per toggling cycle
     - 56.40 fJ
   * - second simulation
     - 55.89 fJ
   * - hand figure
     - 44.69 fJ
   * - switched capacitance, Q, QB, Y and the load
     - 7.85 fF
   * - crowbar charge by hand, set and clear
     - 5.49 fC and 5.20 fC
   * - crowbar charge integrated, set and clear
     - 6.08 fC and 6.07 fC
   * - delay from A at the same point, figure and second simulation
     - -531.7 ps and -535.2 ps

The circuit review of the schematic gave about 8.5 fJ of short-circuit energy per toggling cycle at tt with 25 ns ramps. The same deck drives the schematic with no load and no wiring beside the extracted latch. It draws 36.54 fJ from VPWR per toggling cycle, of which 20.62 fJ is the integrated crowbar charge of the two pull-up pairs times VDD. The review's figure is therefore less than half of the simulated short-circuit energy, and the test holds the schematic's crowbar energy above twice the review's figure.
