=============
eladia sizing
=============

1. eladia mc
============

``eladia mc CELL --runs N --corner C [--first-seed S]`` runs the eval bench of one laid-out cell over N mismatch samples and reports how many of them evaluate correctly and how far the swing and the margin spread. eladia/mc.py holds it. The bench, its stimulus and its figures are those of the eval bench (eladia eval bench, sections 1 and 2).

1.1 Population
--------------

Each sample is drawn from the mismatch section of the corner's process in the kit's combined library, tt_mm for tt_025C_1v80 and ss_mm for ss_100C_1v60. These sections load the continuous models with MC_MM_SWITCH=1 and MC_PR_SWITCH=0, so every device gets its own mismatch on top of the corner's process, and they are the sections that signoff draws its 30 samples from. The temperature and supply are those of the corner. Global process spread is left to the corners.

``--global`` draws from the kit's mc section in place of the mismatch section. That section varies the global process parameters around tt with MC_PR_SWITCH=1 and no mismatch, so the option takes a tt corner only. Its samples are not signoff's, the deck holds the same cells, and the run writes build/mc/CELL_CORNER_mc.json.

ngspice draws the mismatch of the devices in the order in which the deck lists them. signoff's eval deck lists the laid-out cells in the order of cells.LAID_OUT, so the deck of a sample holds the benches of every cell ahead of the chosen one as well, unmeasured. The devices of the chosen cell then take the same draws for a seed as in signoff. A deck of the el_ecrl_nand2_1 bench alone gave seed 10 at ss_100C_1v60 a swing of 0.9140, where signoff reads 0.8989.

1.2 Seeds and sessions
----------------------

The samples take the seeds S to S+N-1, S being 1 unless ``--first-seed`` names another. The sample of seed K is the one that signoff runs with ``.option seed=K``. The seeds are split into runs of consecutive seeds, one for each core the process may run on, and each run is one ngspice session with one thread in a folder of its own, build/mc/CELL/CORNER/worker_K.

A session loads the models once. Its first sample is read with ``setseed`` followed by ``source``, and each later one with ``setseed`` followed by ``mc_source``, which parses the stored deck again and draws every mismatch parameter anew from the seed without reading the model files. Four samples of el_ecrl_buf_1 at tt_025C_1v80 took 166 s in a session that read the deck again with ``source`` for each, and 11 s with ``mc_source``, the model load included. Seed 3 of el_ecrl_buf_1 at tt_025C_1v80, drawn by ``mc_source`` after seeds 1 and 2, gave a swing of 0.960642 and a margin of 0.998114, the figures of seed 3 alone in a session of its own.

The checks of the population are listed below. tests/test_mc.py holds the first two.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - el_ecrl_buf_1 at tt_025C_1v80, seeds 1 and 2 in one session, against ``signoff sim signoff/eladia.toml eval --corner tt_025C_1v80 --samples 2``
     - swing and margin within 1e-4, where the two seeds differ by 0.004 in swing
   * - el_ecrl_nand2_1 at tt_025C_1v80, seed 2, against the same run
     - swing and margin within 1e-4
   * - el_ecrl_buf_1 at ss_100C_1v60, seeds 1 to 30 of the run of section 2
     - fail at seeds 7, 14, 15, 22, 24 and 28 with swings 0.8991, 0.8989, 0.8996, 0.8978, 0.8996 and 0.8995, the samples and swings that ``signoff run`` lists in eladia eval bench, section 3
   * - el_ecrl_nand2_1 at ss_100C_1v60, seed 10
     - swing 0.8989 and correct 0, as signoff lists it

1.3 Statistics
--------------

The figures of a run are listed below. el_ad2cmos_1 has a correct figure only, so it gets the rate alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - correct
     - the number of samples whose CELL_correct is 1
   * - rate
     - correct over N, met when at least 0.995
   * - mean
     - the mean of the swing, and of the margin, over the samples that printed them
   * - sigma
     - the sample standard deviation, over n - 1, of the same values
   * - mean-4sigma
     - the mean minus 4 sigma, the figure on which the cells are sized
   * - least
     - the lowest value and its seed, the lower seed on a tie

1.4 Failing samples
-------------------

A sample fails when its CELL_correct is 0, and also when its run gives no figures. A run gives none when ngspice reports an error in the sample's part of the log, when a figure is missing, printed twice or not a number, when correct is neither 0 nor 1, or when the session ends before the sample, by an exit, a crash or the time-out. Such a sample counts against the rate and is listed with its seed and the reason. It is left out of the mean and sigma, which it has no values for. No sample is dropped.

1.5 Output
----------

The command prints the rate, a table of the statistics of the swing and the margin, and a table of every failing sample with its seed, figures and reason. It writes the same into build/mc/CELL_CORNER.json, whose keys are listed below.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - cell, corner, section
     - the cell, the full corner name and the kit section drawn from
   * - seeds
     - the first and last seed
   * - samples, correct, rate, rate_limit, meets_rate
     - the count of samples, of correct ones, their share, 0.995 and whether the share meets it
   * - figures
     - for swing and margin, count, mean, sigma, floor (mean minus 4 sigma), least and least_seed
   * - failing
     - seed, figures and reason of each failing sample
   * - every
     - seed, figures and reason of every sample

Bad input stops the command with a line starting ``eladia:`` and exit 2. It is an unknown cell, a cell with no layout, an unknown corner or more than one, N below 1, a first seed below 1, or a missing extracted netlist.

2. Rates at the minimum sizes
=============================

Each laid-out cell was run at the widths of the cell table before the sizing study, every channel at 0.42 um, over 200 samples at both CI corners, seeds 1 to 200, with ``taskset -c 0-2 eladia mc CELL --runs 200 --corner C`` for C of tt and ss, on branch mc. Each run had three workers. The rates and the spread of the swing and the margin are listed below, the swing and margin as shares of vdd and the time as the wall time of the command.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Correct
     - Rate
     - Swing mean
     - Swing sigma
     - Swing mean-4sigma
     - Margin mean
     - Margin sigma
     - Margin mean-4sigma
     - Time (s)
   * - el_ecrl_buf_1
     - tt_025C_1v80
     - 199 of 200
     - 0.995
     - 0.9437
     - 0.0190
     - 0.8678
     - 0.9982
     - 0.0001
     - 0.9978
     - 24
   * - el_ecrl_buf_1
     - ss_100C_1v60
     - 139 of 200
     - 0.695
     - 0.9043
     - 0.0063
     - 0.8789
     - 0.9973
     - 0.0003
     - 0.9962
     - 22
   * - el_ecrl_nand2_1
     - tt_025C_1v80
     - 200 of 200
     - 1.000
     - 0.9359
     - 0.0135
     - 0.8820
     - 0.9980
     - 0.0001
     - 0.9975
     - 79
   * - el_ecrl_nand2_1
     - ss_100C_1v60
     - 192 of 200
     - 0.960
     - 0.9105
     - 0.0066
     - 0.8842
     - 0.9969
     - 0.0003
     - 0.9957
     - 119
   * - el_ecrl_xor2_1
     - tt_025C_1v80
     - 200 of 200
     - 1.000
     - 0.9557
     - 0.0080
     - 0.9237
     - 0.9974
     - 0.0002
     - 0.9968
     - 112
   * - el_ecrl_xor2_1
     - ss_100C_1v60
     - 200 of 200
     - 1.000
     - 0.9414
     - 0.0041
     - 0.9251
     - 0.9961
     - 0.0004
     - 0.9946
     - 98
   * - el_cmos2ad_1
     - tt_025C_1v80
     - 200 of 200
     - 1.000
     - 0.9982
     - 0.0001
     - 0.9977
     - 0.9982
     - 0.0001
     - 0.9977
     - 39
   * - el_cmos2ad_1
     - ss_100C_1v60
     - 200 of 200
     - 1.000
     - 0.9973
     - 0.0002
     - 0.9965
     - 0.9973
     - 0.0002
     - 0.9965
     - 57
   * - el_ad2cmos_1
     - tt_025C_1v80
     - 200 of 200
     - 1.000
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
     - 50
   * - el_ad2cmos_1
     - ss_100C_1v60
     - 200 of 200
     - 1.000
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
     - 49

el_ecrl_buf_1 at ss_100C_1v60 and el_ecrl_nand2_1 at ss_100C_1v60 fall below the rate of 0.995. el_ecrl_buf_1 at tt_025C_1v80 meets it with one failing sample in 200. The mean minus 4 sigma of the swing is below 0.90 for el_ecrl_buf_1 and el_ecrl_nand2_1 at both corners, so these two cells do not meet the margin spread of the specification, which is taken at ss_100C_1v60. el_ecrl_xor2_1 and el_cmos2ad_1 meet it at both corners. The least margin of any sample is 0.9954. Both rates stood in signoff/pending until the sizes of section 5 met them.

The failing samples are listed below with their swing. Every one of them swings below 0.90 with a margin above 0.996, and no sample failed to run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Seeds
     - Swing
   * - el_ecrl_buf_1
     - tt_025C_1v80
     - 122
     - 0.8949
   * - el_ecrl_buf_1
     - ss_100C_1v60
     - 7, 14, 15, 22, 24, 28, 31, 34, 40, 41, 46, 47, 51, 53, 54, 57, 62, 68, 69, 72, 73, 75, 80, 81, 88, 89, 94, 95, 97, 100, 102, 105, 106, 108, 114, 116, 118, 122, 123, 124, 125, 126, 127, 128, 131, 132, 138, 145, 153, 154, 163, 168, 172, 173, 177, 184, 189, 191, 193, 194, 200
     - 0.8957 to 0.8999
   * - el_ecrl_nand2_1
     - ss_100C_1v60
     - 10, 35, 36, 56, 126, 186, 187, 195
     - 0.8989, 0.8995, 0.8995, 0.8991, 0.8996, 0.8944, 0.8999, 0.8999


3. Sizing study
===============

3.1 Method
----------

The study sweeps two widths of each cell at ss_100C_1v60. The pull-up width is that of the pfets between PC and an output, and the evaluation width that of the nfets joined to an output through nfet channels. el_cmos2ad_1 keeps its static inverter at 0.42 um. el_ad2cmos_1 has no PC, so its two widths are those of the pfets and of the nfets whose gates are its inputs. ``python -m eladia.sizing CELL`` runs the sweep, and eladia/sizing.py holds it.

Each point is a copy of the cell's extracted netlist in which the transistors of each role take the point's width. Their diffusion areas scale with the width and their perimeters grow by twice the added width, and the extracted capacitors stay as drawn. The point is run by ``eladia mc CELL --runs 200 --corner ss`` on that copy and by the chain bench of ``eladia sim CELL --chain`` at tt_025C_1v80 and 10 MHz (eladia energy per cycle beside the kit, section 2). When the cell under test is el_ecrl_buf_1, its drivers and fan-out in both benches are the resized copy as well.

The final point is the smallest whose mean minus 4 sigma of the swing and of the margin meets the limits of the cell's rows, 0.90 and 0.80. A point is smaller than another when none of its widths is wider and one is narrower. Where two passing points are not so ordered, the one with the lower energy per cycle is chosen. el_ad2cmos_1 has a correct row alone, so its points pass on a rate of at least 0.995.

The copy stands in for a layout at each width. el_ecrl_buf_1 with pull-ups at 0.84 um and the evaluation nfets at 0.42 um was also drawn (eladia cell layout, section 6) and run by ``eladia mc el_ecrl_buf_1 --runs 200 --corner ss --build build/variants/buf_p2``. The comparison is listed below.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Rate
     - Swing mean
     - Swing sigma
     - Swing mean-4sigma
   * - resized copy of the 4-site layout
     - 1.000
     - 0.9312
     - 0.0092
     - 0.8942
   * - drawn 6-site variant with folded pull-ups
     - 1.000
     - 0.9233
     - 0.0080
     - 0.8913

The copy reads the mean 0.9% high and the floor 0.3% high, and both fail the limit. A point whose floor passes by less than about 0.01 on a copy is therefore checked on its drawn layout before it is taken.

3.2 Sweeps
----------

Every point below ran 200 samples, seeds 1 to 200, in the ss_mm section of the kit at ss_100C_1v60. The energy is the toggling figure per cycle at tt_025C_1v80 and 10 MHz. The sites are those of the layout the generator draws at the point (eladia cell layout, section 6.5), and no plan where it draws none. el_ecrl_buf_1 and el_ecrl_nand2_1 were swept over the whole grid by ``python -m eladia.sizing CELL``. el_ecrl_xor2_1 and el_cmos2ad_1 were swept over each width at the other's minimum by ``python -m eladia.sizing CELL --pullup 0.42,0.84,1.26 --evaluation 0.42`` and ``--pullup 0.42 --evaluation 0.84,1.26``, which ``--cross`` now runs as one, and el_ad2cmos_1 by ``python -m eladia.sizing el_ad2cmos_1 --cross``.

The points of el_ecrl_buf_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Pull-up (um)
     - Evaluation (um)
     - Sites
     - Rate
     - Swing mean
     - Swing sigma
     - Swing mean-4sigma
     - Margin mean
     - Margin sigma
     - Margin mean-4sigma
     - Energy (fJ)
   * - 0.42
     - 0.42
     - 4
     - 0.695
     - 0.9043
     - 0.0063
     - 0.8789
     - 0.9973
     - 0.0003
     - 0.9962
     - 17.66
   * - 0.42
     - 0.84
     - 6
     - 0.965
     - 0.9091
     - 0.0058
     - 0.8859
     - 0.9961
     - 0.0004
     - 0.9944
     - 18.82
   * - 0.42
     - 1.26
     - no plan
     - 0.885
     - 0.9059
     - 0.0050
     - 0.8860
     - 0.9949
     - 0.0003
     - 0.9937
     - 20.27
   * - 0.84
     - 0.42
     - 6
     - 1.000
     - 0.9312
     - 0.0092
     - 0.8942
     - 0.9983
     - 0.0001
     - 0.9980
     - 19.86
   * - 0.84
     - 0.84
     - no plan
     - 1.000
     - 0.9447
     - 0.0082
     - 0.9118
     - 0.9979
     - 0.0001
     - 0.9975
     - 24.73
   * - 0.84
     - 1.26
     - no plan
     - 1.000
     - 0.9470
     - 0.0067
     - 0.9201
     - 0.9974
     - 0.0001
     - 0.9971
     - 27.24
   * - 1.26
     - 0.42
     - 8
     - 1.000
     - 0.9423
     - 0.0080
     - 0.9104
     - 0.9986
     - 0.0001
     - 0.9983
     - 22.45
   * - 1.26
     - 0.84
     - no plan
     - 1.000
     - 0.9532
     - 0.0074
     - 0.9235
     - 0.9986
     - 0.0000
     - 0.9985
     - 27.86
   * - 1.26
     - 1.26
     - no plan
     - 1.000
     - 0.9547
     - 0.0062
     - 0.9300
     - 0.9983
     - 0.0001
     - 0.9977
     - 31.56

The points of el_ecrl_nand2_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Pull-up (um)
     - Evaluation (um)
     - Sites
     - Rate
     - Swing mean
     - Swing sigma
     - Swing mean-4sigma
     - Margin mean
     - Margin sigma
     - Margin mean-4sigma
     - Energy (fJ)
   * - 0.42
     - 0.42
     - 6
     - 0.960
     - 0.9105
     - 0.0066
     - 0.8842
     - 0.9969
     - 0.0003
     - 0.9957
     - 18.52
   * - 0.42
     - 0.84
     - 10
     - 1.000
     - 0.9473
     - 0.0049
     - 0.9278
     - 0.9967
     - 0.0003
     - 0.9954
     - 16.84
   * - 0.42
     - 1.26
     - no plan
     - 1.000
     - 0.9670
     - 0.0032
     - 0.9544
     - 0.9963
     - 0.0003
     - 0.9951
     - 15.56
   * - 0.84
     - 0.42
     - 6
     - 1.000
     - 0.9241
     - 0.0048
     - 0.9047
     - 0.9981
     - 0.0001
     - 0.9978
     - 21.21
   * - 0.84
     - 0.84
     - no plan
     - 1.000
     - 0.9529
     - 0.0038
     - 0.9376
     - 0.9982
     - 0.0001
     - 0.9980
     - 18.90
   * - 0.84
     - 1.26
     - no plan
     - 1.000
     - 0.9692
     - 0.0026
     - 0.9590
     - 0.9982
     - 0.0001
     - 0.9979
     - 17.21
   * - 1.26
     - 0.42
     - no plan
     - 1.000
     - 0.9356
     - 0.0036
     - 0.9210
     - 0.9983
     - 0.0001
     - 0.9981
     - 24.17
   * - 1.26
     - 0.84
     - no plan
     - 1.000
     - 0.9588
     - 0.0030
     - 0.9467
     - 0.9986
     - 0.0001
     - 0.9984
     - 21.26
   * - 1.26
     - 1.26
     - no plan
     - 1.000
     - 0.9724
     - 0.0021
     - 0.9639
     - 0.9986
     - 0.0000
     - 0.9984
     - 19.02

The points of el_ecrl_xor2_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Pull-up (um)
     - Evaluation (um)
     - Sites
     - Rate
     - Swing mean
     - Swing sigma
     - Swing mean-4sigma
     - Margin mean
     - Margin sigma
     - Margin mean-4sigma
     - Energy (fJ)
   * - 0.42
     - 0.42
     - 8
     - 1.000
     - 0.9414
     - 0.0041
     - 0.9251
     - 0.9961
     - 0.0004
     - 0.9946
     - 7.44
   * - 0.84
     - 0.42
     - no plan
     - 1.000
     - 0.9474
     - 0.0034
     - 0.9336
     - 0.9978
     - 0.0001
     - 0.9974
     - 8.26
   * - 1.26
     - 0.42
     - no plan
     - 1.000
     - 0.9538
     - 0.0029
     - 0.9420
     - 0.9981
     - 0.0000
     - 0.9980
     - 9.50
   * - 0.42
     - 0.84
     - no plan
     - 1.000
     - 0.9665
     - 0.0030
     - 0.9547
     - 0.9957
     - 0.0003
     - 0.9946
     - 7.46
   * - 0.42
     - 1.26
     - no plan
     - 1.000
     - 0.9789
     - 0.0023
     - 0.9696
     - 0.9954
     - 0.0002
     - 0.9946
     - 8.70

The points of el_cmos2ad_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Pull-up (um)
     - Evaluation (um)
     - Sites
     - Rate
     - Swing mean
     - Swing sigma
     - Swing mean-4sigma
     - Margin mean
     - Margin sigma
     - Margin mean-4sigma
     - Energy (fJ)
   * - 0.42
     - 0.42
     - 6
     - 1.000
     - 0.9973
     - 0.0002
     - 0.9965
     - 0.9973
     - 0.0002
     - 0.9965
     - 13.85
   * - 0.84
     - 0.42
     - 8
     - 1.000
     - 0.9982
     - 0.0001
     - 0.9978
     - 0.9982
     - 0.0001
     - 0.9978
     - 13.08
   * - 1.26
     - 0.42
     - no plan
     - 1.000
     - 0.9986
     - 0.0001
     - 0.9982
     - 0.9986
     - 0.0001
     - 0.9982
     - 13.06
   * - 0.42
     - 0.84
     - no plan
     - 1.000
     - 0.9972
     - 0.0002
     - 0.9964
     - 0.9972
     - 0.0002
     - 0.9964
     - 13.87
   * - 0.42
     - 1.26
     - no plan
     - 1.000
     - 0.9970
     - 0.0002
     - 0.9960
     - 0.9970
     - 0.0002
     - 0.9960
     - 15.70

The points of el_ad2cmos_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Pull-up (um)
     - Evaluation (um)
     - Sites
     - Rate
     - Swing mean
     - Swing sigma
     - Swing mean-4sigma
     - Margin mean
     - Margin sigma
     - Margin mean-4sigma
     - Energy (fJ)
   * - 0.42
     - 0.42
     - 8
     - 1.000
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
     - 22.84
   * - 0.84
     - 0.42
     - no plan
     - 1.000
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
     - 23.79
   * - 1.26
     - 0.42
     - no plan
     - 1.000
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
     - 24.42
   * - 0.42
     - 0.84
     - no plan
     - 1.000
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
     - 24.08
   * - 0.42
     - 1.26
     - no plan
     - 1.000
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
     - 25.33

The pull-up width sets the swing of el_ecrl_buf_1, and its evaluation width does little. In el_ecrl_nand2_1 the series pair of the tree is the weak side, and doubling the tree raises the floor from 0.884 to 0.928 while the energy falls by 9%. el_ecrl_xor2_1, el_cmos2ad_1 and el_ad2cmos_1 pass at the minimum, which the rule takes as the smallest point. Wider pull-ups of el_cmos2ad_1 cost about 6% less energy, which the rule does not weigh against size.

3.3 Chosen sizes
----------------

The points chosen by the rule of section 3.1 are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pull-up (um)
     - Evaluation (um)
     - Swing mean-4sigma
     - Energy (fJ)
     - Passing points not chosen that are not wider
   * - el_ecrl_buf_1
     - 1.26
     - 0.42
     - 0.9104
     - 22.45
     - pull-up 0.84 um and evaluation 0.84 um, 24.73 fJ
   * - el_ecrl_nand2_1
     - 0.42
     - 0.84
     - 0.9278
     - 16.84
     - none
   * - el_ecrl_xor2_1
     - 0.42
     - 0.42
     - 0.9251
     - 7.44
     - none
   * - el_cmos2ad_1
     - 0.42
     - 0.42
     - 0.9965
     - 13.85
     - none
   * - el_ad2cmos_1
     - 0.42
     - 0.42
     - no row
     - 22.84
     - none

4. Model bins at the least width
================================

The specification allows nfets of 0.36 um under areaid.standardc. The kit's combined library, which signoff, eladia char and eladia mc load, bins sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt at L = 0.15 um to 0.18 um from W = 0.42 um upwards, six bins each. Below 0.42 um it has no bin, and ngspice stops with "could not find a valid modelname" at W = 0.36, 0.361, 0.37 and 0.39 um. The per-corner model cards of libs.ref/sky130_fd_pr do bin 0.36 um to 0.42 um, but they hold no mismatch sections, so neither the CI corners nor the mismatch samples can run a 0.36 um device. The study therefore starts at 0.42 um, the width the generator draws.

5. Sizes in the library
=======================

The cell table carries the sizes of section 3.3. el_ecrl_buf_1 has MP1 and MP2 at 1.26 um in three fingers each on eight sites, and el_ecrl_nand2_1 has MN1 to MN4 at 0.84 um in two fingers each on ten sites (eladia cell layout, sections 5 and 6). The other cells keep 0.42 um. Every drawn and model check of signoff passes on them at both corners except the setup of A of el_ecrl_buf_1 at the 7 ns slews, which signoff/pending lists with its figures.

Each cell was run again at its size, after ``make library``, by ``eladia mc CELL --runs 200 --corner C`` for C of tt and ss. The gates of the eval bench then have the sized el_ecrl_buf_1 as their fan-out. Every run gave 200 correct samples of 200, and the spread is listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Rate
     - Swing mean
     - Swing sigma
     - Swing mean-4sigma
     - Margin mean
     - Margin sigma
     - Margin mean-4sigma
   * - el_ecrl_buf_1
     - tt_025C_1v80
     - 1.000
     - 0.9724
     - 0.0123
     - 0.9231
     - 0.9984
     - 0.0002
     - 0.9977
   * - el_ecrl_buf_1
     - ss_100C_1v60
     - 1.000
     - 0.9414
     - 0.0075
     - 0.9114
     - 0.9984
     - 0.0001
     - 0.9981
   * - el_ecrl_nand2_1
     - tt_025C_1v80
     - 1.000
     - 0.9884
     - 0.0052
     - 0.9677
     - 0.9977
     - 0.0001
     - 0.9972
   * - el_ecrl_nand2_1
     - ss_100C_1v60
     - 1.000
     - 0.9516
     - 0.0062
     - 0.9267
     - 0.9964
     - 0.0003
     - 0.9950
   * - el_ecrl_xor2_1
     - tt_025C_1v80
     - 1.000
     - 0.9665
     - 0.0116
     - 0.9201
     - 0.9976
     - 0.0001
     - 0.9970
   * - el_ecrl_xor2_1
     - ss_100C_1v60
     - 1.000
     - 0.9362
     - 0.0064
     - 0.9104
     - 0.9962
     - 0.0003
     - 0.9952
   * - el_cmos2ad_1
     - tt_025C_1v80
     - 1.000
     - 0.9982
     - 0.0001
     - 0.9977
     - 0.9982
     - 0.0001
     - 0.9977
   * - el_cmos2ad_1
     - ss_100C_1v60
     - 1.000
     - 0.9973
     - 0.0001
     - 0.9968
     - 0.9973
     - 0.0001
     - 0.9968
   * - el_ad2cmos_1
     - tt_025C_1v80
     - 1.000
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
   * - el_ad2cmos_1
     - ss_100C_1v60
     - 1.000
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row

Every swing floor meets 0.90 at both corners, the lowest being 0.9104 for el_ecrl_xor2_1 at ss_100C_1v60, whose fan-out is now the sized buffer. The drawn el_ecrl_buf_1 reads a floor of 0.9114 at ss_100C_1v60, against 0.9104 on its resized copy in section 3.2.

The sizes cost energy. In the chain bench at 10 MHz el_ecrl_buf_1 draws 25.92 fJ per cycle, up from 17.66 fJ at the least widths, and the ratio to sky130_fd_sc_hd__buf_1 grows from 1.10 to 1.61 (eladia energy per cycle beside the kit, section 3).

The resized copies of section 3.1 set every transistor of a role to the point's width. On the extraction of a fingered cell that would set each finger to the whole width, so a further sweep must start from the least-width layouts or divide the width among the fingers.

