# eladia

eladia is a library of dual-rail adiabatic (charge-recovery) standard cells for SkyWater SKY130. Its ECRL and PFAL gates run from a four-phase trapezoidal power-clock (PC), sit on 2.72 um unithd rows and abut the cells of sky130_fd_sc_hd. The Python package `eladia` builds the cells from their schematics and checks them against the specification.

## 1. Set-up

The machine needs the sky130A kit under `PDK_ROOT`, Magic, Netgen, KLayout, ngspice, OpenROAD, Icarus Verilog and `signoff` on the PATH, the sky130hd platform of OpenROAD-flow-scripts under `FLOW_HOME`, and Python 3.11 or newer. Two commands then build and test the library.

| Command | What it does |
|---|---|
| `make library` | installs the package and its pinned dependencies into build/venv, builds every laid-out cell, characterises it at tt_025C_1v80 and ss_100C_1v60, writes its Verilog model and routes the adder block with `eladia block`, all into build/ |
| `make test` | runs the project's pytest suite, then `signoff run signoff/eladia.toml` |

`make views` copies the built views into cells/ and the Liberty files into lib/ for a commit. CI never runs it, so signoff compares the committed views with the ones CI has just built.

## 2. Sign-off

`signoff` is a tool the project needs. It is installed on the machine, configured in signoff/eladia.toml and run whole by `make test`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures, every one of them listed in signoff/pending with its reason. The specification's limits are in signoff/eladia.limits.toml, a copy of the locked file that is never edited here.

## 3. Commands

The package installs one command, `eladia`.

| Command | State |
|---|---|
| `eladia build [CELL ...]` | writes the CDL of every cell and lays out the named cells, or every laid-out cell, into build/ |
| `eladia build CELL --schematic FILE --build DIR` | lays out one cell at the widths of FILE into DIR and extracts it there, drawing a wide device as fingers (doc/layout.rst, section 6) |
| `eladia char --corner C[,C]` | characterises the laid-out cells into build/lib/eladia__C.lib, the PC-clocked cells by eladia.char and el_ad2cmos_1 by eladia.sense |
| `eladia sim CELL --corner C[,C]` | runs the eval bench of one laid-out cell at each named corner in one ngspice session and prints its swing, margin, correct and energy per PC cycle with toggling and constant data (eladia eval bench, section 5) |
| `eladia sim CELL --chain --corner C` | measures the energy per cycle of the cell as a stage in a chain beside its nearest hd cell in the same ngspice run, at 1, 10 and 50 MHz (eladia energy per cycle beside the kit) |
| `eladia mc CELL --runs N --corner C [--first-seed S] [--global]` | runs the eval bench of one laid-out cell over N mismatch samples, seeds S to S+N-1 in the corner's tt_mm or ss_mm section as signoff draws them, prints the correct-evaluation rate, the mean, sigma and mean minus 4 sigma of the swing and the margin and every failing sample, and writes them to build/mc/CELL_CORNER.json. `--global` draws the kit's global process spread around tt instead (eladia sizing, section 1) |
| `eladia block [--netlist FILE]` | checks the netlist, places and routes it with OpenROAD-flow-scripts into build/block/NAME/, checks that no PC or dual-rail net passes through an added cell, and prints the cells by master, die, utilisation, wire of each PC net, worst setup and hold slack of each clock and the router's DRC count (doc/block.rst). Without `--netlist` it routes the adder of eladia.adder, which has not landed yet. The test netlist took 1.8 min on 2 threads |

## 4. Packages

The plan's layout generator is LibreCell's lclayout, pinned to 0.0.18, the newest version PyPI serves. It routed none of the five release-one cells, which the project's own generator draws instead (doc/layout.rst, section 4). KLayout's Python module is pinned to 0.30.12, the version lclayout installs with it.

## 5. Documents

| Document | Contents |
|---|---|
| doc/layout.rst | template, technology file, layout flow, cell widths, fingers |
| doc/models.rst | behaviour, Liberty and Verilog models, characterisation |
| doc/eval.rst | eval bench, swing, margin and correct figures of the specification |
| doc/energy.rst | energy per cycle in a chain beside the nearest hd cells, and the split of the ECRL loss |
| doc/sizing.rst | eladia mc, its population and statistics, and the correct-evaluation rates over 200 samples |
| doc/block.rst | the adder block's structure, the netlist checks, its function test, the block flow, its constraints, its handling of PC and dual-rail nets and the results of a run |
| doc/design_review.rst | the project's design review table |

## 6. CI time

.ci/run prints the minutes of each stage. The 8-core column is .ci/run on a fresh clone of the commit that carries the sized cells and routes the adder, with an empty HOME, on all 8 cores of the machine. The 2-core column is older, a fresh clone of the commit that added eladia block pinned by taskset to two cores, when every cell had its least widths and make library routed tests/cases/compare2.v. The budgets are those of the plan, section 11.

| Stage | Budget, 8 cores (min) | Measured, 8 cores (min) | Budget, 2 cores (min) | Measured, 2 cores (min) |
|---|---|---|---|---|
| Install | 3 | 1.2 | 3 | 1.1 |
| Build five cells | 6 | 0.2 | 15 | 0.2 |
| Characterise two corners | 4 | 4.7 | 12 | 11.3 |
| Block | 5 | 1.7 | 10 | 1.8 |
| Own tests | 2 | 11.3 | 4 | 15.3 |
| signoff run | 20 | 1.1 | 45 | 3.3 |
| Total | 40 | 20.1 | 89 | 33.1 |

Characterisation and the own tests run over their budgets, and signoff/pending lists both. In the 8-core run pytest gave 749 passed and 15 expected failures, and signoff ended SIGNOFF OPEN with both planted faults caught. The sized cells and the adder were not timed on two cores.
