===================
eladia cell layout
===================

1. Template
===========

Every eladia cell sits on the unithd site of sky130_fd_sc_hd and abuts the kit's cells and tap cells in either row orientation. ``python3 -m eladia.template`` measures the template from the kit's installed GDS and writes eladia/tech/template.json, so no edge is typed in. It reads nineteen logic cells from inv_1 to dfxtp_1. tests/test_template.py compares the template with each cell it was read from.

The template holds the figures below, in um, with the VGND rail centred on y = 0.

.. list-table::
   :header-rows: 1

   * - Item
     - Layer
     - Bottom
     - Top
     - Past each side
   * - Cell
     - boundary 236/0 in the kit, prBoundary 235/4 in eladia
     - 0
     - 2.72
     - 0
   * - Rails
     - met1 68/20, 0.48 wide
     - -0.24 and 2.48
     - 0.24 and 2.96
     - 0
   * - Rail strips
     - li1 67/20, 0.17 wide
     - -0.085 and 2.635
     - 0.085 and 2.805
     - 0
   * - Rail contacts
     - mcon 67/44, 0.17 square
     - centred on 0
     - centred on 2.72
     - first at 0.145, pitch 0.46
   * - N-well
     - nwell 64/20
     - 1.305
     - 2.91
     - 0.19
   * - High-Vt implant
     - hvtp 78/44
     - 1.25
     - 2.72
     - 0
   * - N implant
     - nsdm 93/44
     - -0.19
     - 1.015
     - 0
   * - P implant
     - psdm 94/20
     - 1.355 to 1.685 at the sides
     - 2.91
     - 0
   * - Nitride cut
     - npc 95/20
     - 0.975 at the sides
     - 1.345 to 1.645 at the sides
     - 0
   * - Cell marker
     - areaid.standardc 81/4
     - 0
     - 2.72
     - 0

The psdm bottom and the npc band differ between kit cells, so the template keeps the least and greatest value with the cell that gave each.

2. Technology file
==================

eladia/tech/sky130_lclayout.py is the lclayout technology file. It maps lclayout's layers onto the kit's (diff, poly, licon1, li1, mcon, met1, nsdm, psdm, nwell, prBoundary) and takes every rule from sky130A.tech. Where lclayout draws a square landing pad and the kit asks for a wider overlap on one side only (licon.8a, li.5, met1.5), the square takes the wider value on every side. lclayout's p-well goes to the unused layer 255/0, which the finishing step deletes.

eladia.rules reads the rules from the installed sky130A.tech. tests/test_rules.py recomputes the rail figures from them and tests/test_tech.py compares the technology file with them. The recomputed figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worked from
     - um
   * - mcon width and spacing
     - mcon.1, mcon.2
     - 0.17, 0.19
   * - met1 enclosure of mcon
     - met1.4, met1.5 on one side
     - 0.03, 0.06
   * - met1 pitch with mcons on adjacent tracks
     - mcon width, twice the enclosure, met1 spacing
     - 0.37
   * - met1 pitch with no mcons on adjacent tracks
     - half the mcon pad, met1 spacing, half the met1 width, on the 5 nm grid
     - 0.33
   * - gap between rail mcons on the 0.46 um site
     - site width less mcon width, at least the mcon spacing
     - 0.29

3. Flow
=======

``eladia build CELL`` runs the steps below and writes only into build/. Each step writes into a scratch folder that is moved into place when the whole flow has passed.

.. list-table::
   :header-rows: 1

   * - Step
     - Tool
     - Output
   * - Schematic
     - eladia.netlist from the cell table
     - build/views/CELL.cdl
   * - Raw layout
     - eladia.layout.ecrl, or lclayout for a cell it can lay out
     - build/lclayout/CELL.gds
   * - Finish
     - eladia.layout.finish in klayout.db
     - build/gds/CELL.gds
   * - Layout source
     - Magic with ``gds maskhints yes``
     - build/views/CELL.mag
   * - Abstract
     - Magic ``lef write``
     - build/views/CELL.lef
   * - Match and extract
     - ``signoff extract`` on the committed .mag
     - build/extracted/CELL.spice

The finishing step draws the rails and rail contacts, nwell, hvtp, nsdm, psdm, npc, areaid.standardc and prBoundary from the template. It turns the li1 under each signal label into a pin, and puts PC on the met1 track at y = 2.21 um with one mcon down to PC's li1. The PC wire is 0.14 um wide and only the mcon's landing pad is 0.23 um tall, so that a via on the 1.87 um track can stand beside it. The wire stops 0.17 um short of each side, because a neighbour may run on another phase, and it stops short of any other met1 of the cell by the met1 spacing. A raw layout whose PC li1 already meets a met1 bus through an mcon keeps that bus as the PC pin, and the finishing step adds no wire of its own (section 6). It stops the build when the bus comes nearer than 0.17 um to a side, runs along no met1 track, is one of two met1 pieces on PC's li1, or misses the PC label. el_ad2cmos_1 has no PC and gets no met1 besides its rails. VPB is labelled on the n-well and VNB on the p-well pin layer.

Magic writes the LEF with every piece of li1 and met1 of a net in that net's pin, so a met1 wire of a signal net is part of its pin. Magic writes no cut layer, so the build adds every mcon of the cell to the LEF as an obstruction, as the kit's LEFs list theirs.

The build fixes PYTHONHASHSEED to 0, and the timestamp line of each .mag is written as 0. Two builds give byte-identical .mag and LEF files.

4. Drawn cells
==============

lclayout 0.0.18 found no layout for el_ecrl_buf_1, el_ecrl_nand2_1 or el_ecrl_xor2_1, so all three are drawn by eladia/layout/ecrl.py. The reasons were found on runs of the committed technology file.

* Routing did not converge. With the flat placer and the dijkstra router both cells stopped with "Failed to create layout" after 1000 routing iterations, and the meta, smt and hierarchical placers and the steiner router fared no better. lclayout puts gates on a fixed pitch, two poly pads need 0.48 um to 0.54 um between centres, and it has no way to plan the crossing of the cross-coupled pair.
* Its diffusion lies 0.105 um from the cell side, so two abutted copies break diff/tap.3 (0.21 um against 0.27 um), and its n-well boxes stand 0.075 um past the side.
* It may put a poly contact on any grid row, so it cannot keep them in the band that npc and psdm allow.
* Two runs of the meta placer on el_ecrl_buf_1 chose mirrored placements.

On el_ecrl_xor2_1 lclayout ran with the options of the build, the flat placer, the dijkstra router and a 50-iteration limit, and stopped with "Failed to create layout" after about one minute. A second run with the same options but without ``-q`` logged the one placement it tried. The two pfets stood in the first two columns and the eight nfets on one diffusion in eight columns, ordered Y, A_N, n2, B_N, VGND, B_N, n3, A, Y_N, A_N, n4, B, VGND, B, n1, A, Y. Global routing of that placement reached the iteration limit, and the placer offered no second placement, so no layout was written for the finishing step to judge.

lclayout was tried first on el_cmos2ad_1 and el_ad2cmos_1, since a static inverter and a NOR latch are the kind of cell it was made for. Each run used the committed technology file with the flat placer, the dijkstra router and 50 routing iterations, as the build calls it. The flat placer offered one placement for each cell, and for each the router stopped with "Failed to route: reached maximum iterations (50)" and lclayout with "Failed to create layout". A further run of each cell with 1000 iterations ended in the same way. Neither cell got a GDS, so the finishing step, Magic and the drawn checks never saw an lclayout layout of them, and the faults listed above could not show. Both cells are therefore drawn by eladia/layout/ecrl.py. tests/test_lclayout.py keeps both runs as expected failures on the same terms as the buffer's. In the 1000-iteration run the placer put MNI of el_cmos2ad_1 the other way round from the four other runs of the flat placer on that cell, so its placement is not repeatable either.

tests/test_lclayout.py keeps the runs of el_ecrl_buf_1, el_ecrl_xor2_1, el_cmos2ad_1 and el_ad2cmos_1 as expected failures with a 50-iteration limit, and signoff/pending lists them. The failure counts as expected only when lclayout's log ends with "Failed to create layout", so any other error of the run fails the test.

eladia/layout/ecrl.py draws each cell from a plan checked against the cell table. The n row lies at y = 0.235 um to 0.655 um and the p row at y = 2.065 um to 2.485 um. The band between them holds a row of n gate contacts at y = 0.845 um, a row of p gate contacts at y = 1.345 um and one li1 track. The p row runs Y_N, MP2, PC, MP1, Y from left to right, opposite to the outputs of the n row, so that each pull-up's gate contact lies beside the output column that drives it. Y climbs the left edge to the MP2 contact and crosses to its p contact over the li1 track. Y_N climbs a column at the right to the MP1 contact and crosses back to its p contact at the left on one met1 wire along the 1.87 um track. Before it writes a layout the generator checks its nets for shorts and opens, its diffusion, poly, li1 and met1 for their distance from the cell sides, and that each piece of poly carries one gate net and reaches a gate contact.

A row of a plan may hold several diffusion islands. Two contacts side by side part one island from the next, and the plan check holds them the diffusion spacing of difftap.3 (0.27 um) apart. A VGND contact of the n row and a VPWR contact of the p row each run straight onto their rail. A gate contact may serve several gates of one net, which the plan joins with poly of its own. The plan check asks for exactly one gate contact for each gate, shared or not, and after drawing the generator checks that each piece of poly carries one gate net to a contact on that net.

el_ecrl_xor2_1 has two two-high stacks in each output tree. The four stacks share one diffusion, ordered Y, A, B, VGND, B, A_N, Y_N, A, B_N, VGND, B_N, A_N, Y, at the least pitch the rules allow. The plan differs from the first two cells in the ways listed below.

* The B gates on either side of the first VGND contact share one gate contact over it, and the B_N gates share one over the second.
* The two A_N gates are joined by a poly strap at y = 1.775 um to 1.925 um that rises over the second A gate contact. The A_N contact sits on the last gate.
* The first A contact sits in the bottom-left corner over the Y contact, and the two A contacts are joined by a met1 wire along the 1.53 um track.
* The left Y contact leaves along its diffusion row to a climb of its own, which carries the MP2 contact. The two Y contacts are joined by a met1 wire along the 0.51 um track, and the right one climbs the right edge and crosses over the top of the cell to the Y p contact on a li1 track at y = 2.125 um to 2.295 um.
* Y_N climbs the middle column and runs left along a li1 track at y = 1.445 um to 1.615 um to the MP1 contact. It crosses back to its p contact on met1 along the 1.87 um track.
* The pair stands 0.16 um further right than in the first two cells, so that the MP1 gate drops straight onto its contact between the B column and the rising A_N gate.

el_cmos2ad_1 is el_ecrl_buf_1 with a static inverter on islands of its own to the right. MNI and MPI share one gate column, which holds A's only gate contact. MN2's gate runs under Y_N on poly at the height of the n gate contacts to that column. A_N is shut in by Y and Y_N as in the buffer, so it reaches the inverter's A_N column on a met1 wire along the 1.19 um track, which the LEF lists as an obstruction. The inverter stands 0.27 um clear of Y_N's column and A's li1 reaches to the right, so that the mcons of Y_N and A land clear of that wire's landing pad.

el_ad2cmos_1 puts the two NOR gates on gate columns A_N, QB, Q and A, each column one run of poly from an n gate to the p gate above it, and the output inverter on a fifth column. The n row is one island. The p row parts between the NOR gates, where Q and QB have their p contacts. Q runs out at the height of the n gate contacts to the Q gate and over the band track to its p contact. QB enters between those two runs to the QB gate of the first NOR, so the latch closes on li1 alone. QB then runs along the band track over the A column to the inverter's gate. The cell has no met1 but its rails.

The plans are drawn for pin access. The sky130hd platform routes met1 on a 0.34 um grid, and two mcon landing pads side by side need 0.37 um between centres, so pins on neighbouring tracks block each other at one height. Every input and output column therefore reaches both the 0.85 um and the 1.19 um track. In el_ecrl_xor2_1 the mcons and landing pads of the cell's own met1 wires take one of those heights from A, A_N and Y, and the 1.53 um track gives each of them a second. The tracks each pin reaches with an mcon whose landing pad clears the cell's other met1 are listed below, read from the committed LEFs by tests/test_route.py.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - li1 tracks (um)
     - met1
   * - el_ecrl_buf_1
     - A, A_N
     - 0.85, 1.19
     - none
   * - el_ecrl_buf_1
     - Y
     - 0.51, 0.85, 1.19, 1.53
     - none
   * - el_ecrl_buf_1
     - Y_N
     - 0.51, 0.85, 1.19
     - wire on the 1.87 um track
   * - el_ecrl_nand2_1
     - A, A_N, B, B_N
     - 0.85, 1.19
     - none
   * - el_ecrl_nand2_1
     - Y
     - 0.51, 0.85, 1.19, 1.53
     - none
   * - el_ecrl_nand2_1
     - Y_N
     - 0.51, 0.85, 1.19
     - wire on the 1.87 um track
   * - el_cmos2ad_1
     - A
     - 0.85, 1.19
     - none
   * - el_cmos2ad_1
     - Y
     - 0.51, 0.85, 1.19, 1.53
     - none
   * - el_cmos2ad_1
     - Y_N
     - 0.51, 0.85
     - wire on the 1.87 um track
   * - el_ad2cmos_1
     - A, A_N
     - 0.85, 1.19
     - none
   * - el_ad2cmos_1
     - Y
     - 0.51, 0.85, 1.19, 1.53, 1.87, 2.21
     - none
   * - el_ecrl_xor2_1
     - A
     - 0.85, 1.53
     - wire on the 1.53 um track
   * - el_ecrl_xor2_1
     - A_N
     - 1.19, 1.53
     - none
   * - el_ecrl_xor2_1
     - B, B_N
     - 0.85, 1.19
     - none
   * - el_ecrl_xor2_1
     - Y
     - 1.19, 1.53, 1.87
     - wire on the 0.51 um track
   * - el_ecrl_xor2_1
     - Y_N
     - 0.85, 1.19
     - wire on the 1.87 um track
   * - all but el_ad2cmos_1
     - PC
     - none
     - wire on the 2.21 um track

Y_N of el_cmos2ad_1 loses the 1.19 um track to the A_N wire, which crosses its column there.

tests/test_route.py also places each laid-out cell in two rows with sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1 and sky130_fd_sc_hd__tapvpwrvgnd_1 on both sides. Each row holds the cell as drawn and mirrored, and the second row is flipped, so all four orientations meet hd neighbours. Each copy takes each input from the copy before it where that copy has the matching output, and from an hd cell otherwise. Outputs that no copy takes drive hd inputs, so every pin of every copy carries a net to another copy or to an hd cell. OpenROAD then runs global and detailed routing on met1 to met4 with one thread and seed 1, and the test fails on any DRT-0085 or DRT-0087, on any violation left after detailed routing and on any net left without a wire. The same test on the LEFs of the first landing stopped with DRT-0087 for every copy and DRT-0085. On the LEFs committed with the three cells of this landing the test passes for all five laid-out cells, with no violation left after detailed routing and every net wired.

5. Cell widths
==============

The widths below are those of the cells at the sizes of the sizing study (eladia sizing, section 3.3), from the lef size items of ``signoff run signoff/eladia.toml`` on the commit that builds them, and the areas from its lvs figures. el_ecrl_buf_1 carries three-finger pull-ups and el_ecrl_nand2_1 a two-finger tree (section 6). The kit's widths are those of its installed LEF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
     - Kit cell
     - Kit sites
   * - el_ecrl_buf_1
     - 8
     - 3.68
     - 10.0096
     - sky130_fd_sc_hd__buf_1
     - 3
   * - el_ecrl_nand2_1
     - 10
     - 4.60
     - 12.512
     - sky130_fd_sc_hd__nand2_1
     - 3
   * - el_ecrl_xor2_1
     - 8
     - 3.68
     - 10.0096
     - sky130_fd_sc_hd__xor2_1
     - 7
   * - el_cmos2ad_1
     - 6
     - 2.76
     - 7.5072
     - sky130_fd_sc_hd__buf_1
     - 3
   * - el_ad2cmos_1
     - 8
     - 3.68
     - 10.0096
     - sky130_fd_sc_hd__buf_1
     - 3

Every cell is wider than the kit cell it is compared with. A dual-rail ECRL gate has twice the gate inputs of its static counterpart. At the least widths each gate net of el_ecrl_buf_1 and el_ecrl_nand2_1 needs its own poly pad at a 0.48 um pitch, and the pads set the width at four and six sites. At their sized widths the fingers set it, the three-finger pull-ups of el_ecrl_buf_1 at eight sites and the two-finger tree of el_ecrl_nand2_1 at ten (sections 6.2 and 6.3).

The n row sets the width of el_ecrl_xor2_1. Its four two-high stacks at the least pitch of the rules put 3.16 um between the end contacts, with 0.215 um from each contact to its gate and 0.36 um between the two gates of a stack. Each end contact stands 0.26 um from the cell side, which keeps the diffusion 0.135 um from it. The row is therefore 3.68 um, exactly eight sites, with no spare width. The gate contacts, the pair and the three met1 wires are fitted over it. Shared gate contacts and the A_N strap take the place of the space that one contact for each gate would need.

The widths of the interface cells are set as follows.

* el_cmos2ad_1 takes the four sites of el_ecrl_buf_1 for its pair. The inverter's islands stand at least 0.27 um from the pair's, and its A_N column stands 0.27 um clear of Y_N's column so that Y_N keeps a second track beside the landing pad of the A_N wire. The inverter's diffusion then ends 2.545 um from the left side, and with the kit's 0.135 um clearance the cell needs 2.68 um, or six sites.
* el_ad2cmos_1 has five gate columns and six contact columns in its n row, which at the 0.215 um from a contact to a gate would end its diffusion 2.57 um from the left side. Parting the p row between the NOR gates holds the QB and Q columns 0.95 um apart instead of 0.43 um. The A pin column and QB's run down to the inverter's gate contact stand between the A column and the inverter's column, which holds those two columns 0.575 um apart instead of 0.43 um. Y's column stands 0.17 um clear of that run, which puts Y's contacts 0.23 um from the inverter's gate. The diffusion then ends 3.25 um from the left side, the cell needs 3.385 um with the kit's clearance, and eight sites leave 0.295 um spare at the right.

6. Fingers
==========

A device of the cell table whose width is k times 0.42 um, for k of 1 to 3, is drawn as k fingers of 0.42 um in its row. The fingers stand side by side and share the diffusion contacts between them, and each finger's poly reaches a gate contact of the device's gate net. eladia/layout/ecrl.py takes k from each device's width and picks the plan by the cell's name and the finger count of every device. A cell whose devices are all one finger wide gets the plans of section 4. The sized el_ecrl_buf_1 and el_ecrl_nand2_1 of the cell table take the plans of sections 6.3 and 6.2. Any other width, and any set of counts with no plan, stops the build with the devices and counts it could not draw.

The plan of el_ecrl_buf_1 with MN1 and MN2 of two fingers each folds each evaluation device round its output. The n row runs VGND, MN1, Y, MN1, VGND, MN2, Y_N, MN2, VGND, one diffusion with the contacts at the least pitch inside each device. Y and Y_N climb straight up from their contacts between the fingers, and each climb carries the pull-up contact of its gate net. The two MN1 fingers join on poly at the height of the n gate contacts under the Y climb, with the A_N contact at the left of the row. The MN2 fingers join in the same way under Y_N, with the A contact at the right. The pair stands 0.215 um further right than in el_ecrl_buf_1, so that MP2 drops straight onto the Y climb, and Y_N crosses back to its p contact on met1 along the 1.87 um track as before.

6.1 Folded pull-ups
-------------------

Pull-ups MP1 and MP2 of two fingers each fold round the outputs in one p diffusion, ordered PC, MP2, Y_N, MP2, PC, MP1, Y, MP1, PC at the least pitch of 0.43 um between contacts. PC lands on three contacts and each output on one. The three plans that draw them share this p row and the wiring of the pair, listed below.

* li1 cannot join the PC contacts, since the VPWR strip leaves no room above them. A met1 bus along the 2.21 um track joins them instead, with one mcon on each contact, and becomes the PC pin. The bus starts 0.17 um from the left side, the margin the finishing step keeps for PC.
* The second finger of each pull-up is carried down and across on poly to the gate contact of the first, at the height of the p gate contacts. The MP2 contact stays at 0.51 um, clear of the A_N or A column, and the MP1 contact sits on the Y_N climb.
* Y climbs the left edge and runs along a li1 lane at y = 1.445 um to 1.615 um, under the Y_N contact, to a column that rises to its own p contact. The lane carries the MP2 contact.
* Y_N leaves its p contact downward to an mcon on the 1.87 um track and reaches its climb on met1 along that track. The landing pads of the PC bus stand only 0.11 um above those of a crossing on that track, so each landing pad of the crossing stands at least the met1 spacing to the side of them.

The plans differ where the crossing meets the Y_N climb, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Y_N climb
     - Crossing lands
     - Other change
   * - el_ecrl_buf_1
     - x = 2.465 um, one pitch past the last PC contact
     - on the 1.87 um track
     - Y_N runs along the n contact row to its climb
   * - el_ecrl_nand2_1
     - x = 2.07 um, under the last PC contact, as in section 4
     - at y = 1.56 um, 0.14 um over a landing pad on the 1.19 um track, and rises to the track flush with the left edge of its landing pad
     - none
   * - el_cmos2ad_1
     - x = 2.07 um, as in el_ecrl_nand2_1
     - as in el_ecrl_nand2_1
     - the inverter stands at 2.555 um, the diffusion spacing past the pair, and A_N's wire along the 1.19 um track passes under the landing pad

A rise from the centre of the lowered landing pad would leave a notch of met1 0.125 um wide under the crossing. The signoff run on the first el_ecrl_nand2_1 drawn that way failed met1.2 there, in Magic and in KLayout.

6.2 Folded NAND tree
--------------------

The plan of el_ecrl_nand2_1 with MN1 to MN4 of two fingers each and pull-ups of one finger draws the tree on two n islands. The series pair runs n1, MN1, Y, MN1, n1, MN2, VGND, MN2, n1 at the least pitch, so MN1 folds round Y and MN2 round the VGND contact. Their fingers meet n1 on three contacts. The parallel pair stands the diffusion spacing to the right, ordered VGND, MN3, Y_N, MN3, VGND, MN4, Y_N, MN4, VGND. The joins are listed below.

* n1 is joined on met1 with an mcon at y = 0.50 um on each of its contacts. The mcon sits at the top of the contact's li1, 0.01 um under the 0.51 um track, so that the A contact can stand over the first n1 contact at the li1 spacing. The landing pads stand 0.145 um above the VGND rail.
* One finger of each device is carried across on poly to the contact of the other at the height of the n gate contacts. The A contact stands over the first n1 contact, B over the VGND contact of the series pair, A_N over the first VGND contact of the parallel pair and B_N over the last.
* Y climbs from its contact between the MN1 fingers and carries the MP2 contact. The pair stands as in the wide buffer tree of section 6, so that MP2 drops straight onto the climb.
* The two Y_N contacts are joined by li1 over the VGND contact between them, at the height of the n gate contacts. Y_N climbs from the first, carries the MP1 contact and crosses back to its p contact on met1 along the 1.87 um track.

An mcon on the 0.51 um track would reach 0.01 um above the contact's li1. A drc run of signoff on the tree drawn that way failed li.3 between that li1 and the A contact, in Magic and in KLayout.

The ten contacts at their least pitch and the diffusion spacing between the islands end the tree 4.38 um from the left side, so the cell takes ten sites. A nine-site plan that shares a VGND contact between the two pairs was considered and not drawn. Its series pair must run VGND, MN2, n1, MN1, Y, MN1, n1, MN2, VGND, where the MN2 fingers need a poly strap over the band and the only room left for the A contact is over Y.

6.3 Three-finger pull-ups
-------------------------

The plan of el_ecrl_buf_1 with MP1 and MP2 of three fingers each keeps the n row of section 4. Both pull-ups share one p diffusion, ordered Y_N, MP2, PC, MP2, Y_N, MP2, PC, MP1, Y, MP1, PC, MP1, Y at the least pitch, so each output lands on two contacts and PC on three. The wiring is listed below.

* The PC bus of section 6.1 joins the three PC contacts.
* Two fingers of each pull-up are carried down and across on poly to the contact of the third at the height of the p gate contacts. The MP2 contact stays at 0.51 um and the MP1 contact sits on the Y_N climb.
* Y climbs the left edge and runs along the li1 lane at y = 1.445 um to 1.615 um to a column that rises to its first p contact. The lane carries the MP2 contact. The column joins the second Y contact on the band track at y = 1.765 um to 1.935 um, under the PC contact between them.
* Y_N runs along the n contact row to its climb at x = 3.305 um, one pitch past the last Y contact. Its crossing along the 1.87 um track lands on both Y_N contacts, each of which reaches down to the track. Each landing pad of the crossing stands the met1 spacing to the side of the PC landing pads, as in section 6.1.

The p row ends 3.00 um from the left side and the Y_N climb stands one pitch past it, so the cell takes eight sites. A seven-site row would put the Y_N climb under the Y join on the band track, and was not drawn.

6.4 Building a variant
----------------------

A sizing study builds a variant from a CDL of its own, in a build folder of its own, without a change to the cell table. The command below builds el_ecrl_buf_1 with MP1 and MP2 at W_p and MN1 and MN2 at W_n, given in FILE. Any other laid-out cell is built the same way.

.. code-block:: sh

   build/venv/bin/eladia build el_ecrl_buf_1 --schematic FILE --build DIR

FILE is a copy of build/views/el_ecrl_buf_1.cdl with the w= values changed. It must list the table's devices by name, with the table's terminals, bulk, model and length, and the build stops on any other difference. The layout follows the widths of FILE. The steps of section 3 then write into DIR, and DIR/views holds the CDL, .mag and LEF of the variant.

signoff extract reads the views that its configuration names and writes into build/ of the folder it runs in. For a build folder other than build/ of the repository, the build therefore writes DIR/signoff/variant.toml, which names the views in DIR/views and includes signoff/eladia.limits.toml, and runs signoff extract in DIR. The extracted netlist is moved to DIR/extracted/CELL.spice, where ``eladia sim --build DIR`` looks for it. signoff extract stops on any mismatch with FILE, and so does the build.

The schematic lists each device once at its whole width. signoff's lvs merges parallel devices before it compares sizes, so the fingers of one device match it as one device of the summed width. The extracted netlist lists every finger as a device of 0.42 um.

6.5 Drawn variants
------------------

The table below lists the widths that the generator draws and those it does not. Sites and area of each drawn variant come from the lef and lvs items of ``signoff run signoff/eladia.toml --only drc,lvs,abutment,lef,pex,original``, run on a scratch copy of the repository in which the cell's entry of the configuration named the variant's .mag, CDL and LEF.

.. list-table::
   :header-rows: 1

   * - Cell
     - MP1, MP2 (um)
     - Evaluation devices (um)
     - Fingers
     - Sites
     - Area (um2)
     - State
   * - el_ecrl_buf_1
     - 0.42
     - 0.42
     - 1, 1
     - 4
     - 5.0048
     - drawn, the least widths
   * - el_ecrl_buf_1
     - 0.42
     - 0.84
     - 1, 2
     - 6
     - 7.5072
     - drawn
   * - el_ecrl_buf_1
     - 0.84
     - 0.42
     - 2, 1
     - 6
     - 7.5072
     - drawn
   * - el_ecrl_buf_1
     - 0.84
     - 0.84
     - 2, 2
     - none
     - none
     - no plan
   * - el_ecrl_buf_1
     - any
     - 1.26
     - any, 3
     - none
     - none
     - no plan
   * - el_ecrl_buf_1
     - 1.26
     - 0.42
     - 3, 1
     - 8
     - 10.0096
     - committed, section 5
   * - el_ecrl_buf_1
     - 1.26
     - 0.84
     - 3, 2
     - none
     - none
     - no plan
   * - el_ecrl_nand2_1
     - 0.42
     - 0.42
     - 1, 1
     - 6
     - 7.5072
     - drawn, the least widths
   * - el_ecrl_nand2_1
     - 0.84
     - 0.42
     - 2, 1
     - 6
     - 7.5072
     - drawn
   * - el_ecrl_nand2_1
     - 0.42
     - 0.84
     - 1, 2
     - 10
     - 12.512
     - committed, section 5
   * - el_ecrl_nand2_1
     - 0.84 or more
     - 0.84
     - 2 or 3, 2
     - none
     - none
     - no plan
   * - el_ecrl_nand2_1
     - any
     - 1.26
     - any, 3
     - none
     - none
     - no plan
   * - el_cmos2ad_1
     - 0.42
     - 0.42
     - 1, 1
     - 6
     - 7.5072
     - committed, section 5
   * - el_cmos2ad_1
     - 0.84
     - 0.42
     - 2, 1
     - 8
     - 10.0096
     - drawn

On each drawn variant that run found no DRC violation and no abutment violation, matched every device and port, and passed the LEF and original checks. It matched four devices and nine ports on el_ecrl_buf_1, six devices and eleven ports on el_ecrl_nand2_1, and six devices and eight ports on el_cmos2ad_1. tests/test_fingers.py builds each drawn variant, compares the widths of its extracted fingers, its LEF width and the tracks each pin reaches, and routes its LEF beside hd cells in all four orientations as tests/test_route.py routes the committed cells.

The folded pull-ups leave el_ecrl_nand2_1 at the six sites of its committed layout. el_ecrl_buf_1 grows from four sites to six, because the folded p row ends at 2.16 um and its Y_N climb stands one pitch past the last PC contact. el_cmos2ad_1 grows from six sites to eight, because its inverter needs a p island of its own the diffusion spacing past the pair. The folded NAND tree takes el_ecrl_nand2_1 from six sites to ten, and the three-finger pull-ups take el_ecrl_buf_1 from four to eight (sections 6.2 and 6.3). Any set of widths of the three cells that the table does not list has no plan.

An evaluation device of three fingers puts its output on two contacts of the n row, and no plan was drawn that joins them beside the gate contacts of the band. No plan combines wide pull-ups with a folded evaluation tree. Pull-ups of three fingers have a plan in el_ecrl_buf_1 alone.

The tracks that each signal pin of the two newest variants reaches are listed below. They were read from the LEFs of the builds in build/variants/nand2_tree and build/variants/buf_pull3 with the pin_tracks helper of tests/test_route.py.

.. list-table::
   :header-rows: 1

   * - Variant
     - Pin
     - li1 tracks (um)
     - met1
   * - el_ecrl_nand2_1, tree of two fingers
     - A
     - 1.19, 1.53
     - none
   * - el_ecrl_nand2_1, tree of two fingers
     - A_N, B, B_N
     - 0.85, 1.19
     - none
   * - el_ecrl_nand2_1, tree of two fingers
     - Y
     - 0.85, 1.19, 1.53
     - none
   * - el_ecrl_nand2_1, tree of two fingers
     - Y_N
     - 0.51, 0.85, 1.19
     - wire on the 1.87 um track
   * - el_ecrl_buf_1, pull-ups of three fingers
     - A, A_N
     - 0.85, 1.19
     - none
   * - el_ecrl_buf_1, pull-ups of three fingers
     - Y
     - 0.51, 0.85, 1.19, 1.53, 2.21
     - none
   * - el_ecrl_buf_1, pull-ups of three fingers
     - Y_N
     - 0.51, 0.85, 1.19
     - wire on the 1.87 um track

A loses the 0.85 um track to the landing pad of the n1 wire under its contact, and Y loses the 0.51 um track to that wire, which crosses its column.
