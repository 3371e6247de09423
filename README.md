# Geknee

Geknee characterises sky130_fd_sc_hd cells in ngspice and writes NLDM Liberty in which every timing arc has its own index grid. Each arc is sampled on a dense candidate grid, a greedy optimiser picks the breakpoints of index_1 (input_net_transition) and index_2 (total_output_net_capacitance), and the written table is then checked on an overlaid matrix of SPICE points that no breakpoint used. The method follows the study *Non-Linear Delay Table Optimization* (Ehrler, SNUG 1996). A written arc must lie within 5.0% of SPICE or 2 ps, whichever is larger, at every overlay point. An arc that misses is left out of the library and stands on `signoff/pending` by name with its measured error.

## Setting up

You need the tools below on your PATH and `PDK_ROOT` pointing at a folder that holds `sky130A`. Then two commands do everything:

```
make          # characterise the ci cells at tt_025C_1v80 and write the merged library
make test     # test suites, the main job, the own checks, sign-off, then the pending list
```

`make` writes `build/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib`. Use `JOBS=N` to run N ngspice decks at once (the default is 2).

## Running

With two workers on two cores `make` takes about 25 minutes with an empty cache (its characterisation took 1,404 s in the CI run of commit 2172af0, see Run time). With a full cache it takes under 2 minutes (98 s for `taskset -c 0,1 bin/geknee characterise` on commit ae5eebe on 2026-12-21, with all 345 decks of that CI run in the cache, while other runs used the other six cores), most of it the index searches in the parent process (61 s). Geknee characterises the combinational cells of sky130_fd_sc_hd that have one or more inputs and one or more outputs, and `make` runs the list in `config/cells/ci.txt`. A sequential cell (dfxtp_1), a three-state cell (ebufn_1), a tie cell with no input (conb_1) and a cell with no output (a filler or decap such as decap_3) are refused in one line before anything runs. The kind is read from the kit's netlist and the cell's groups in the shipped Liberty, not from its name.

`make` passes five variables to `bin/geknee`, which you set on its command line (for example `make CELLS=sky130_fd_sc_hd__inv_1 JOBS=4`).

| Variable | Default | Meaning | Allowed values |
|---|---|---|---|
| `CELLS` | `ci` | The cells to characterise. The merge replaces the library with the run's own cells, so `make CELLS=sky130_fd_sc_hd__inv_1` after a full run leaves a library of one cell. On such a library the timed-path check fails, because its paths need cells that the library lacks, and the mapping check cannot run, because ABC needs a buffer and a two-input gate. The other own checks judge the run's own cells and pass. | A cell list of `config/cells/` (`basic`, `ci`, `first`), a full cell name such as `sky130_fd_sc_hd__inv_1`, or several of these in quotes |
| `ARCS` | empty, every arc of the cells | Only these arcs of the cells, when you mend or rerun one arc and need not wait for its cell. A cell of which no arc is named is refused, so name its arcs or leave it out of `CELLS`. The merge then writes a library of the named arcs alone. | Arc keys as `arcs.txt` gives them, separated by commas, such as `sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN` |
| `CORNER` | `tt_025C_1v80` | The corner of the decks and of the library | A corner of `config/corners.tcl` (`tt_025C_1v80`, `tt_100C_1v80`) |
| `PROFILE` | `ci` | The candidate and overlay density | `ci`. The `study` profile of `config/profiles.tcl` is not built yet, so `bin/geknee characterise` and `bin/geknee merge` refuse it. |
| `JOBS` | `2` | The number of ngspice decks run at once | A whole number from 1 to the cores that the process may use |

A cell that `CELLS` names twice, directly or through a list, is refused. Every cell is looked up in the kit before any deck runs. The same settings are the options `-cells`, `-arcs`, `-corner`, `-profile` and `-j` of `bin/geknee characterise`, and `bin/geknee help` prints the usage. The option `-build DIR` places the results, the cache and the run folders under DIR instead of `build/`. The command-line tests use it to keep out of your build. A DIR inside the checkout is left out of the tree state below, unless git tracks a file in it.

When a run starts, it prints the commit and whether the tree holds changes, and it records both in `run.tsv` next to the library, together with the cores that the process may use (from `nproc`, so a run under `taskset -c 0,1` records 2). Git ignores `build/`, so the outputs of a run never count as changes. The run then names its steps in order: truth tables, first decks, band decks, index search, follow-up decks, centre decks (up to three rounds, each with the promoted rows and columns and a new search), validation on the overlay and pin capacitance. The cache hits of each batch of decks are counted in one line when the batch starts, and each deck that ends gives one line with the decks done against the batch's total, the wall time of its deck and, for arc decks, the points done and the arc. Nothing is printed while the first deck of a batch runs, and a first deck of the `ci` cells takes about 30 s (a median of 28.7 s in `make merge` on commit b696c21 with four workers).

```
geknee: commit 53fa011da9d1640e89701137921a274a6e9194c4, tree clean
geknee: first decks: 71 deck(s), 14768 point(s)
geknee: first decks: 2/71 decks, 416/14768 points (sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN, 41.9 s)
```

When every deck has run, the index search of each arc prints a line with its index and the time it took:

```
geknee: index search: 21/71 arcs (sky130_fd_sc_hd__a2111oi_1/A2-Y/A1&!B1&!C1&!D1, 8x5, 0.9 s)
```

Each round of centre decks ends with a line that counts the arcs judged, those with a centre that missed the aim and the centres moved off the overlay. The arcs that missed are searched again, each with an index search line, before the next round:

```
geknee: centre decks, round 1: 71 arc(s) judged, 18 with a centre that missed the aim; 0 centre(s) of these arcs moved off the overlay so far
```

Before its last line a run prints the cost of each phase (`geknee: cost:` lines) and records the same table in `run.tsv`, one `phase` line a phase: the decks, the decks taken from the cache, the points, the worker-seconds (the user and system time of the ngspice runs) and the wall time. The candidates and the overlay share the first decks, so their worker-seconds and wall time are split by their points. The index search, the validation and the writing run in the parent alone, and `other` is the wall time that no phase took. The total gives the pool's own count of decks, since a first deck counts under both the candidates and the overlay. Run time gives the table of the CI run.

A run ends with one line that counts the arcs written, missed and failed. `make` ends with `bin/geknee merge`, which says how many cells the library held before and holds now, and whose last line also names the library:

```
geknee: 71 arc(s) written, 0 missed, 0 failed; library build/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib
```

The sample lines above come from the CI run of commit 53fa011.

When an arc fails to simulate or parse, `bin/geknee characterise` ends instead with the number of failed arcs and a note that no library can be merged. Each deck that fails prints once where its log is kept (`build/run/failed/KEY.log`, KEY being the deck's SHA-256) and the first error that ngspice wrote to stderr. The log holds that stderr text followed by the deck's output.

A run never removes the library. `bin/geknee merge` writes the new library under a temporary name and gives it the library's name only once it holds every written arc of `arcs.txt`, so a run or a merge that fails, or that you stop, leaves the earlier library in place. The merge fails in one line when a per-cell library of a cell with a written arc is missing, when `cells.txt` and `arcs.txt` name different cells, or when the merged library lacks a written arc or holds one that the run did not write. `run.tsv` records whether the run is going, completed or failed, and the merge writes the SHA-256 of the library into it. The own checks refuse, as unable to run, the results of a run that did not complete and a library that the record does not name, so the earlier library is never judged against a later run's results.

A run takes the lock `build/lock` (or `DIR/lock` with `-build DIR`), and so does a merge. A second run or merge in the same build folder is refused in one line that names the process, the start time and the command of the first. You stop a run with Ctrl-C. Every deck that ended and parsed stays in the cache, so the next run takes it from there. The lock and the run folders of a stopped run stay until the next run starts, which takes over a lock whose process no longer runs and removes every such run folder, naming each. The merge and the own checks then say that the last run stopped before it ended.

`make test` prints its verdict as the last line of its signoff stage, where SIGNOFF PASS is the only pass (see Sign-off).

Every error of `bin/geknee` is one line on stderr that begins with `geknee: `, and the exit status is 1 (`make` then adds a line of its own and exits with 2). An error about a setting names the make variable and the option, for example `geknee: JOBS (option -j) must be a whole number of 1 or more, not 'x'`. `JOBS` may not exceed the cores that the process may use, because each worker runs one ngspice on one thread. When an error raised inside Geknee holds more than one line, or comes from Tcl itself, its line gives the first line of the message and names `build/error.txt`, which holds the whole text and the Tcl stack. A check that runs and fails gives a verdict, not an error. It prints `geknee check NAME: FAIL:` and then one line for each failure it found. A check whose inputs or tools are missing, or whose inputs belong to a run that did not complete, prints `geknee: check NAME cannot run:` with the reason. `sta/dcalc_check.tcl` does the same on a wrong command line, a missing library, an `sta` that exits with an error or is killed, and output that it cannot parse.

## Cells

The `ci` cell list holds the first set and the basic set, 71 arcs at tt_025C_1v80. The basic set is there because Yosys's ABC cannot map with the first set alone (see Mapping). An arc is single-stage when every transistor that its pin gates lies in the channel-connected component of its output, and multi-stage otherwise. The cell suite checks the class of each kind against the kit's transistor list, written into the test.

| Cell | Set | Arcs | Stage class |
|---|---|---|---|
| clkinv_8 | first | 1 | single |
| fa_1 | first | 18 | multi |
| a2111oi_1 | first | 11 | single |
| o311ai_2 | first | 17 | single |
| mux2i_4 | first | 6 | A0 and A1 single, S multi |
| xor3_1 | first | 12 | multi |
| inv_1 | basic | 1 | single |
| buf_1 | basic | 1 | multi (two inverters) |
| nand2_1 | basic | 2 | single |
| nor2_1 | basic | 2 | single |

All 71 arcs are written. Before the centre check, two a2111oi_1 D1 to Y arcs missed the bound between the last two candidate slews, where the search saw no point, and were left out; the centre check now writes both (see Centre check). The figures come from the CI run named under Run time, and the first-set report gives every arc.

## Tools

| Tool | Version used | Used for |
|---|---|---|
| Tcl, tcltest | 8.6.16, tcltest 2.5.9 | Geknee itself and its test suites |
| ngspice | 45 | Every delay, transition, truth table, pin capacitance and timed path |
| OpenSTA (`sta`) | 3.1.0 | The off-grid interpolation check, the timed paths and reading the written Liberty |
| Yosys | 0.69 | The mapping check, and reading Liberty during sign-off |
| `signoff` | 1.6c | Sign-off of the merged library |
| GNU make, patch, sha256sum | as installed | Job steps, planted faults, cache keys and the hashes of model files and cache entries |

Every package that the specification names (Tcl 8.6, tcltest, ngspice 45, OpenSTA and Yosys) is served on this machine, so no substitute is used. `.ci/run` installs Tcl, make and patch from Debian where they are missing. It stops with a clear message when ngspice 45, `sta`, `yosys`, `signoff` or `$PDK_ROOT` is missing.

## Sign-off

The project needs the `signoff` command, which is installed on the machine. `make test` runs `signoff run signoff/hd_tt_025C.toml` whole on the library it has just built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, which CI prints at the end of every run. Each planted fault of `signoff/hd_tt_025C.toml` runs only the tests that catch it (`tclsh tests/all.tcl -file FILE -match TESTS`), and the `uniform_index` fault builds only the fa_1 arc that it names, which took the seven faults from 390 s in the CI run of commit 22ebd4b to 50 s in that of commit 2172af0, both pinned to two cores (see Run time).

Right after sign-off, `make test` prints `kit_median_error_tt_plain_pct` from sign-off's report in a stage of its own (`bin/geknee kit-median`), together with the bound of 25% for plain netlists and the report's path. The stage only prints the figure, because sign-off judges it. It fails in one line when the report is missing, judged another library, or lacks the figure.

## Own checks

`make test` also runs the project's own checks on the merged library (`make checks`). Each is a stage of its own in CI's log.

| Check | Command | Fails when |
|---|---|---|
| Arcs | `bin/geknee check arcs` | An arc failed to simulate or parse, or the library and the arc list differ |
| Unseen points | `bin/geknee check unseen` | A written arc is more than 5.0% or 2 ps from SPICE at an overlay point, or the overlay points of a written arc are not the profile's full grid (8 x 8 in `ci`) |
| Misses | `bin/geknee check misses` | A missed arc is not on `signoff/pending` with its error, or a miss row stands without a miss |
| Bands | `bin/geknee check bands` | An arc whose critical bands stay short after two band decks is not on `signoff/pending` as `bands:PROFILE:CORNER:ARC` with its count of loads, such a row stands for an arc without a short band, or `results.tsv` lacks a row of a written or missed arc of the arc list or holds another |
| Centres | `bin/geknee check centres` | A written arc's last centre round missed the aim (4.0% or 1.6 ps) at a centre, or the arc was never judged at its centres, a missed arc's row gives figures that would have written it, or `results.tsv` and the arc list differ |
| Gates | `bin/geknee check gates` | `signoff/pending` holds a row for the unseen points, the timed paths or the kit median, which are accuracy gates and never pending |
| Timed paths | `bin/geknee check paths` | OpenSTA's arrival over a path of `config/paths.tcl` is more than 10% from ngspice's, at any listed slew and input edge |
| Mapping | `bin/geknee check mapping` | Yosys leaves a cell of a design unmapped or maps it to a cell that the library lacks, Yosys or OpenSTA prints a warning or an error, or a section of either's output is missing. A library without a buffer, an inverter or a two-input AND, NAND, OR or NOR gate cannot be mapped by ABC, so the check cannot run on it. |
| Off-grid interpolation | `tclsh sta/dcalc_check.tcl LIBRARY` | OpenSTA's `report_dcalc` and Geknee's interpolation differ by more than 1e-6 ns |

The overlay points are unseen by the run that judges them: no breakpoint, candidate, band midpoint, centre or aim of the index search uses them, and a centre that falls within the clash guard of an overlay coordinate is moved off it. They are not unseen by the method, because three of its choices were made after overlay results had been read. The `ci` profile takes 12 candidates a axis because 10 left clkinv_8 at 5.05% on the overlay, and the knee rule of the critical band was settled after a build that lacked one band slew missed at 5.41% (design review, row 54). The centre check (see Centre check) was added after two a2111oi_1 D1 to Y arcs missed the bound at one overlay point each (design review, row 56). The checks whose points steered no choice of the method are sign-off's direct runs of delay and slew on and off the grid, at points that sign-off picks, and the timed paths, which led to one change only, the disabling of constant-disabled arcs in OpenSTA (see Timed paths), which corrects OpenSTA's slews and leaves the tables alone.

The reports and `bin/geknee kit-median` read `kit_median_error_tt_plain_pct` from sign-off's `report.json` only when the report's inputs hold the merged library with the SHA-256 that the library has now, so a report of an earlier library is refused.

### Timed paths

The first timed path (`carry4`) is clkinv_8 driving four fa_1 carry stages (CIN to COUT, with A and B held unequal in alternating states) into 0.01 pF. The second (`gates8`) runs through one stage of every other cell kind in turn: inv_1, nand2_1, nor2_1, buf_1, a2111oi_1 (A1), o311ai_2 (A1), mux2i_4 (A0) and xor3_1 (A), into 0.01 pF. Both run at input slews of 0.05 and 0.5 ns and both input edges. ngspice simulates it at transistor level from `decks/path.sp`, and OpenSTA times it with the side inputs held by `set_case_analysis` and no wire load (`sta/paths.tcl`). Each stage lists versions in order of preference. When an arc of a stage stands on the pending list as a miss (or its cell as absent from the library), the check times the next version (the other side state, or the input ramp driving the next stage directly) and names the arc it went around and the row that left it out. An arc that the library lacks with no such row fails the check, and so does a path with no complete version.

OpenSTA 3.1.0, as installed, merges into an output's slew the slews of arcs that constants disable: the arcs from a tied side input, and the arcs from the path's own pin whose `when` is false under the tied levels. A stage whose disabled arc is slower would hand the next stage a slew that no waveform has. OpenSTA's change "dcalc: no slew merge for constant disabled arcs" fixes this, but the installed build predates it. `sta/paths.tcl` therefore keeps the case analysis, which selects the `when` arc of the path's pin, and disables with `set_disable_timing` every arc from a tied input to the cell's outputs and every other arc that the constants hold off, so each stage passes on the slew of the path's own arc. The check prints how many arcs it disabled on each path (64 on carry4 and 42 on gates8 in the CI run of commit d11f8c8).

The table gives the arrivals of OpenSTA before and after the disabling, on one library: the `ci` library of commit b696c21, built by `make merge JOBS=4` on 2026-12-20, timed with `bin/geknee check paths -build` on a copy of that build from commits 0f2e1ff (before, whose path code is that of b696c21) and 475acd3 (after). ngspice's delays are the same decks in both.

| Path | Slew | Input edge | ngspice | OpenSTA before | Error before | OpenSTA after | Error after |
|---|---|---|---|---|---|---|---|
| carry4 | 0.05 ns | rise | 0.9854 ns | 1.0030 ns | 1.79% | 1.0027 ns | 1.75% |
| carry4 | 0.05 ns | fall | 0.5108 ns | 0.5048 ns | 1.17% | 0.5035 ns | 1.41% |
| carry4 | 0.5 ns | rise | 1.0028 ns | 1.0273 ns | 2.44% | 1.0269 ns | 2.40% |
| carry4 | 0.5 ns | fall | 0.5869 ns | 0.5831 ns | 0.66% | 0.5818 ns | 0.88% |
| gates8 | 0.05 ns | rise | 0.8230 ns | 0.8215 ns | 0.18% | 0.8127 ns | 1.24% |
| gates8 | 0.05 ns | fall | 0.8291 ns | 0.8390 ns | 1.18% | 0.8322 ns | 0.37% |
| gates8 | 0.5 ns | rise | 0.8590 ns | 0.8644 ns | 0.63% | 0.8582 ns | 0.09% |
| gates8 | 0.5 ns | fall | 0.9626 ns | 0.9799 ns | 1.80% | 0.9732 ns | 1.10% |

Before the arcs with a false `when` were disabled too (commit 6ea375a, on the same library), the mux2i_4 stage of gates8 handed xor3_1 a fall slew of 0.05784 ns instead of the 0.04355 ns of its own arc. The mapping check times netlists with no tied inputs, and the dcalc check reports single arcs at a set input slew, so neither needs the disabling.

### Centre check

The optimiser's aim (4.0% or 1.6 ps) is checked only at the candidates, and interpolation error peaks near the middle of a table cell. After the index search, each arc's chosen table is therefore judged with the aim at the centres of its index's cells (the geometric midpoints of neighbouring breakpoints, crossed over both axes), and a centre deck simulates the centres that no deck has simulated yet. A centre that misses adds its slew and load to the candidate axes, the new rows and columns are simulated, and the search runs again on the larger grid, in at most three centre rounds an arc. A round whose centres were all simulated before runs no deck, so `results.tsv` and the first-set report count the rounds and the decks apart (`centre_rounds`, `centre_decks`). The method guide's section Centre check gives the rules, including the move of a centre off the overlay. `bin/geknee check centres` fails when a written arc's last centre round missed the aim, and the planted fault `centre_skipped`, which holds no centre to the aim, fails the optimiser suite in sign-off.

The two a2111oi_1 D1 arcs that missed before, in the CI runs of commits e14bd10 (before) and 53fa011 (after). The centre error before is that of the first centre deck of the run after, which judges the index that the first search chose in both runs.

| Arc | Index before | Overlay before | Centre before | Index after | Overlay after | Last centre deck | Verdict after |
|---|---|---|---|---|---|---|---|
| a2111oi_1 D1-Y `!A1&!A2&!B1&!C1` | 10 x 8 | 5.01%, missed | 5.74% | 11 x 9 | 3.33% | 3.81% (deck 2) | written |
| a2111oi_1 D1-Y `!A1&A2&!B1&!C1` | 10 x 8 | 5.10%, missed | 5.86% | 11 x 9 | 3.32% | 3.76% (deck 2) | written |

Over all 71 arcs of the same two runs:

| Figure | Before (e14bd10) | After (53fa011) |
|---|---|---|
| Arcs written | 69 of 71 | 71 of 71 |
| Centres simulated | none | 2,959 |
| Centre decks | none | 90: 71 first, 18 second, 1 third (inv_1) |
| Centres moved off the overlay | none | 0 |
| Arcs searched again | none | 18: 15 grew, nor2_1 B-Y shrank from 9 x 12 to 10 x 10, and o311ai_2 A1-Y (8 x 5) and C1-Y (10 x 7) kept their entry counts |
| Entries of the written arcs | 3,409 on 69 arcs (as in commit 63ff225) | 3,706 on 71 arcs; 3,508 on the same 69 |
| Shipped grid, same arcs | 3,381 | 3,479; 3,381 on the same 69 |
| Worst overlay error | 5.10% (missed); 4.97% written | 3.92% (xor3_1 A-X `!B&C`) |
| Median of the arcs' worst overlay errors | 3.49% | 3.34% |
| Median of the arcs' median overlay errors | 1.24% | 1.16% |
| Points simulated | 17,024 | 20,552 |
| ngspice CPU, s a point | 2,686 s, 0.158 | 2,874 s, 0.140 |
| Characterisation stage | 1,523 s | 1,673 s |
| Whole CI run | 1,775 s | 2,299 s |

The plan expected the first centre round to add about 2,700 points, about 2.5 minutes on two workers. It added 2,391 points and 340 s of ngspice CPU, about 2.8 minutes on two workers: fewer points than planned, because most chosen indices are smaller than the plan's 9 x 8, at a cost a point a little above the plan's (0.142 s against about 0.12 s). The promoted rows and columns and the second and third centre decks added 1,137 points and 111 s of CPU. The CPU a point of the same decks differs between runs on the shared machine (the 17,024 points of the first and band decks took 0.158 s a point before and 0.142 after), so the characterisation grew by 150 s against 188 s more CPU. Most of the whole run's growth is sign-off's: its seven planted faults took 483 s against 105 s for six before, because the `uniform_index` fault's build of fa_1 now runs the centre decks too, and with an evenly spaced index every centre of its 18 arcs misses the aim, which promotes 1,224 points in the first round alone (a build of that fault on a copy took 7.5 minutes on two workers with the other decks in the cache). With N = 12 and M = 8 no centre of these runs fell within the clash guard. The deck suite shows that the guard does move centres from the second round on in `ci` and from the first in `study`.

The short bands are now counted on the grid of the last search, so inv_1, whose centre decks promoted four loads, counts 8 of 16 loads where it counted 7 of 12.

### Critical band

The index search covers each arc's critical input ramp, the region where the slope of delay against input slew changes most. The bend is measured on a fixed lattice of 12 geometric slews across the arc's slew range, which in the `ci` profile are the candidates, with the delay at each lattice slew read from the simulated slews as a table lookup does. At each inner lattice slew the bend is the change of slope across it, less the turn that an error within the numerics rule (0.5% or 0.2 ps) could make there. A load's critical band is the shortest stretch of ln s holding half of its total bend, or the whole stretch of one lattice slew when that alone holds half, with its edges rounded outward to simulated slews. Band decks add midpoints to a band that holds fewer than three slews, in at most two decks an arc. The critical input ramp guide gives the rules, the tests that accepted them and the earlier definitions. `bin/geknee check bands` holds the arcs whose bands stay short to `signoff/pending`.

The total bend of every simulated slew against the lattice, in the CI runs of commits 88f9075 (before) and 834c9c8 (after):

| Figure | Before (88f9075) | After (834c9c8) |
|---|---|---|
| Arcs with a short band | 2 (nand2_1 A-Y and B-Y) | 0 |
| Loads with a short band | 2, each 0.342 e-fold wide | 0 |
| Band decks and their points | 50 decks, 2,508 points | 132 decks, 7,332 points |
| Band-deck points of clkinv_8 and fa_1 | 96 | 1,728 |
| Arcs written | 71 of 71 | 71 of 71 |
| Entries of the written arcs | 3,558 | 3,544 |
| Worst overlay error | 3.95% (mux2i_4 A0-Y `A1&!S`) | 3.85% (fa_1 CIN-SUM `A&B`) |
| Centres simulated, centre decks | 2,619, 88 | 2,646, 87 (71 first, 11 second, 5 third) |
| Worst centre error of a last centre deck | 3.98% (nand2_1 B-Y `A`) | 3.98% (a2111oi_1 B1-Y `A1&!A2&!C1&!D1`) |

The band decks now cost almost three times the points, about 4,800 more or 24% of all the points of the run, because most bands span two or three lattice steps once rounded, with one or two slews inside, and need both band decks or one. The critical input ramp guide gives the counts.

With 8 candidate loads the band decks of the CI run of commit ae5eebe added 4,608 points in 127 decks, and clkinv_8 keeps one short band, which `signoff/pending` lists. It lies at 0.252885 pF, a load that the centre check promoted after the band decks had run (0.480314 to 0.848806 ns, 0.569 e-fold wide, two slews inside where three are asked). Band decks run only before the centre rounds, so no band deck covers a promoted load. With 12 candidate loads the CI run of commit 22ebd4b had no short band.

The report *Band convergence* tests whether the band stays in place as slews are added and as the deck's settings tighten. For every candidate load of the clkinv_8 and fa_1 arcs it finds the half-bend point on 64 dense slews with the lattice shifted by a quarter, a half and three quarters of a step, and requires each to lie within half a lattice step of the band on the `ci` slews. At the three heaviest loads of each arc it simulates the lattice with the numerics study's reference settings and requires the band found there to overlap. In its run at commit ae5eebe, with 8 candidate loads and trtol=0.05, all 138 loads with a ramp on both grids pass the first test and all 50 pass the second. Seven loads near the floor of 0.02 have a ramp on one grid only, and the report lists them. You regenerate the report with this command, which takes the decks from the cache when they are there. That run took 56 minutes on 3 workers beside other runs, with 36 of its 57 reference decks of 12 points already in the cache; a reference deck took 2 to 4 minutes.

```
tclsh reports/band_convergence.tcl -j 4
```

## Mapping

The mapping check maps small combinational designs onto the merged library with Yosys and times each mapped netlist with OpenSTA, as a synthesis flow would use the library. The designs are in `tests/cases/mapping/`, one top module a file.

| Design | Function | Inputs | Outputs |
|---|---|---|---|
| `adder4` | Four-bit adder with carry | `a[3:0]`, `b[3:0]`, `cin` | `sum[3:0]`, `cout` |
| `mux2` | Four-bit two-to-one multiplexer | `a[3:0]`, `b[3:0]`, `select` | `y[3:0]` |
| `parity8` | Even parity of eight bits | `data[7:0]` | `parity` |

For each design the check copies the design and the library into `build/<profile>/mapping/<corner>/<design>/` as `design.v` and `library.lib` and runs `yosys -s yosys/map.ys` there. The script synthesises the flattened design to generic gates, maps them with `abc -liberty` and writes `mapped.v` and `mapped.json`. Its ABC script is ABC's default for `-liberty` without `scorr` and `dretime`, because both work on registers only and `scorr` warns on every combinational network. fa_1 is kept out with `-dont_use`, because ABC warns about its two outputs when it reads the library. On the library below, every design mapped to the same cells with fa_1 left in. The designs have no flops, so the script has no `dfflibmap`. Every cell of `mapped.json` must be a cell of the library, and a Yosys internal cell such as `$_AND_`, `$lut` or `$_DFF_P_` fails the check.

OpenSTA then reads the library and `mapped.v` through `sta/mapping.tcl`. Every port is constrained to a virtual clock of 10 ns with an input and output delay of 0, an input transition of 0.05 ns and an output load of 0.005 pF. The check fails on any line that `check_setup -verbose` prints, on any line with a warning or an error, on an unparsed line, and when `report_checks` gives no startpoint, endpoint, data arrival time or slack, or an arrival of 0. It prints a line for each design with its cell counts and the arrival of its worst path, for example:

```
geknee: mapping mux2: 8 cell(s) (inv_1 4, mux2i_4 4), arrival 0.1999 ns
```

In the CI run of commit 53fa011 that the run-time table names (all 71 arcs written), the check mapped the designs as follows, with the same cells and arrivals as in the CI run of commit 63ff225, which had 69 arcs written. The arrivals are OpenSTA's on Geknee's tables, and the suite compares one of them with a hand interpolation (`mapping-1.2`).

| Design | Cells | Cells by type | Arrival (ns) |
|---|---|---|---|
| `adder4` | 28 | inv_1 4, nand2_1 12, nor2_1 8, xor3_1 4 | 0.6824 |
| `mux2` | 8 | inv_1 4, mux2i_4 4 | 0.1999 |
| `parity8` | 14 | inv_1 3, nand2_1 5, nor2_1 4, xor3_1 2 | 0.5197 |

Each Yosys run gets a short folder of its own in `/tmp` as `TMPDIR`. ABC hangs on this machine when `TMPDIR` is long. Yosys 0.69 also keeps a Liberty-to-SCL cache under `TMPDIR`, keyed by the library's path and reused while the cache file is no older than the library in whole seconds, so a shared `/tmp` can hand ABC the cells of an earlier library that stood at the same path (`mapping-1.4`). To repeat a mapping by hand, give Yosys the same kind of folder:

```
cd build/ci/mapping/tt_025C_1v80/adder4
TMPDIR=$(mktemp -d /tmp/yosys.XXXXXX) yosys -s ../../../../../yosys/map.ys
```

### Cells that ABC needs

ABC's mapper (`&nf`) needs a buffer, an inverter and a two-input AND, NAND, OR or NOR gate in the library. When ABC reads a library it looks for these gates and warns about each that it cannot find. The first set holds an inverter (clkinv_8) but no buffer, and every other cell of it has three inputs or more. Without a buffer, `&nf` prints `Error: Cannot find buffer gate in the library.` and ABC then dies on a segmentation fault. With buf_1 added, `&nf` runs but stops on the assertion `pDp->D < SCL_INFINITY || pDn->D < SCL_INFINITY` in `Nf_ManCutMatch` (`giaNf.c`), which means that a cut of the design matched no cell in either polarity. ABC does not tie a spare input of a larger cell to a constant, so the two-input nodes of its AND-inverter graph need a two-input cell. Yosys shows the assertion line but none of ABC's other messages, because the output of the crashed ABC is lost. The status that Yosys prints matches the signal number in hexadecimal (`B` is 11, SIGSEGV, and `6` is SIGABRT), as the exit codes 139 and 134 of the direct runs show.

This was reproduced on scratch libraries that `geknee::liberty::merge` built from the per-cell files of a characterisation run of 2026-12-20 07:36 UTC (`bin/geknee characterise -cells ci -j 6` on commit 0b04091 with the tree modified, the same 69 arcs written), by mapping `adder4` with Yosys's default `abc -liberty` and with `map.ys`. For the first three libraries of the table, `abc -showtmp` kept ABC's script, which `yosys-abc -f` then ran directly with `&nf -v`.

| Scratch library | Yosys (both scripts) | `yosys-abc` exit | ABC's own messages |
|---|---|---|---|
| First set | `ABC failed with status B` | 139 | No buffer, no AND2, NAND2, OR2 or NOR2, then `Cannot find buffer gate` |
| First set and buf_1 | `ABC failed with status 6` | 134 | No AND2, NAND2, OR2 or NOR2, then the assertion in `Nf_ManCutMatch` |
| First set and nand2_1 | `ABC failed with status B` | 139 | No buffer, then `Cannot find buffer gate` |
| First set and inv_1, or nor2_1 | `ABC failed with status B` | not run | |
| First set, nand2_1 and buf_1 | Maps `adder4` to 36 cells | not run | |
| First set, nor2_1 and buf_1 | Maps `adder4` to 39 cells | not run | |

## Profiles

| Profile | Candidate slews | Candidate loads | Overlay | Shipped audit | Used by |
|---|---|---|---|---|---|
| `ci` | 12 | 8 | 8 x 8 | no | `make`, `make test` and CI |
| `study` | 17 | 17 | 64 x 64 | yes | `make study`, not built yet |

The candidates and the overlay are placed geometrically across each arc's range, which is the shipped tt_025C_1v80 range of that cell and pin. The deck suite checks, on the ranges of the clkinv_8 and fa_1 arcs in both profiles, that no candidate, band midpoint, quarter point or shipped breakpoint lands on an overlay coordinate. It also takes any two coordinates of an axis as neighbours in some index and adds every centre to the coordinates, as a promoted row or column would, and no centre that the first three centre rounds could judge lands on the overlay. The load ranges of other cells are not checked. The same closure finds pairs of promoted coordinates one unit of the sixth digit apart, whose centre is one of their ends (`deck-3.11`, a listed miss). With 10 candidates a axis, clkinv_8 missed the bound at one overlay point (5.05%, 2.28 ps) in a run of 2026-12-19 that still used the earlier deck settings (trtol=0.15), so the `ci` profile keeps 12 slews, which are also the lattice of the critical band.

The `ci` profile takes 8 candidate loads, because most indices use 5 to 8 loads and the centre check promotes a load where one is missing. Two runs of the `ci` list on 2026-12-21, both with the trapezoidal method (a setting that was then rejected, see Deck settings) and the code of commit 22ebd4b with the candidate count of each axis apart, compared 8 loads with 12. With 8 loads every arc was written and met the aim at its centres within three centre decks (the last round judged one arc), the index entries summed to 3,511 against 3,529, and the points fell from 25,249 to 19,799. The centre decks rose from 87 to 92 and the promoted points from 527 to 901. The overlay's worst error was 3.99% against 3.85%, within the bound, and the overlay chose nothing.

## Deck settings

The arc deck uses `.option method=gear reltol=1e-3 trtol=0.05 chgtol=1e-16` with a maximum step of 100 ps. A setting is kept only where the numerics study (`reports/numerics.md`) shows every value within 0.5% or 0.2 ps of the reference, every critical band of the `ci` list overlaps its band under the settings before (`reports/settings_bands.md`), and every band of the band convergence report's heaviest loads overlaps its band under the reference settings (`reports/band_convergence.md`). The overlay never decides a setting. The iterations and steps below are those of the numerics study's cost deck (fa_1 A to SUM at 6 points, both edges), which do not depend on the load of the machine.

| Setting | Numerics rule, worst share of the allowance | Critical bands of the `ci` list | Newton iterations a point | Time steps a point | Kept |
|---|---|---|---|---|---|
| gear, trtol=0.03 (before) | 0.66 | | 2,579 | 691 | replaced |
| gear, trtol=0.05 | 0.94 (buf_1) | no band moved | 2,218 | 590 | yes |
| gear, trtol=0.04 | 0.95 (fa_1) | not compared | 2,373 | 630 | no, it costs more than 0.05 |
| gear, trtol=0.05, 300 ps maximum step | 1.14 (fa_1), fails | not compared | 2,201 | 580 | no |
| trapezoidal, trtol=0.03 | 0.72 (clkinv_8) | two loads moved | 1,953 | 520 | no |
| trapezoidal, trtol=0.05 | 1.13 (clkinv_8), fails | not compared | 1,709 | 450 | no |

The band comparisons of the table ran `reports/settings_bands.tcl` on 2026-12-21 with 12 candidate loads, against the decks of the CI run of commit 22ebd4b, in a tree of that commit that held the candidate counts of the two axes apart and left every deck the same. The trapezoidal method moved clkinv_8 at 0.327081 pF from a band of 0.4803 to 0.7574 ns to one of 0.7574 to 1.5 ns, which only touch, and gave xor3_1 B to X (!A&C) at 0.151072 pF a ramp (total bend 0.022 against 0.015). With trtol=0.05 all 852 loads kept an overlapping band or had no ramp under either setting. The committed report compares trtol=0.05 with trtol=0.03 again with the 8 candidate loads of the `ci` profile, on commit ae5eebe: all 568 loads keep an overlapping band or have no ramp under either setting, and the decks that ran took 151 ms of CPU a point with trtol=0.05 against 166 ms with trtol=0.03, one after the other in the same run on a machine that other runs shared. A trapezoidal trtol of 0.07 failed the rule at 1.33 in a study on the same tree. You compare the present settings with others, an option line and a maximum step, with this command:

```
tclsh reports/settings_bands.tcl -try '{method=gear reltol=1e-3 trtol=0.03 chgtol=1e-16} 100e-12' -j 4
```

A settling window of half the length (a base of 0.25 ns and 2.5 ns at the arc's largest load) was measured with the settings before on two decks of 144 points, each run once beside other work: it took 6% less CPU on clkinv_8 and 28% more on fa_1 A to SUM (!B&CIN), whose points then ran out of window and ran again with a doubled one, so the window stays. With the present window no point of either deck ran twice. A window scaled to each point's own slew as well was not run, since the window starts after the ramp ends.

## Run time

The specification's limit for CI is 60 minutes. The project holds `.ci/run` to 45 minutes on two cores, and the plan's Budgets section to a serial sum of 50 minutes pinned to two cores, which leaves room for the corners and the flip-flop still to come. `.ci/run` prints each stage's time at every run.

The table gives two runs of `.ci/run` on fresh clones with an empty cache and an empty HOME, on 2026-12-21, each pinned to two cores by `taskset -c`, so the parent's Tcl shared both cores with the two workers. They ran at the same time, the run of commit 2172af0 on cores 0 and 1 and the run of commit 22ebd4b, the last before halving the cost of an arc, on cores 4 and 5, and nothing else ran on the machine.

| Stage | Commit 22ebd4b (before) | Commit 2172af0 (after) |
|---|---|---|
| Install check | 1 s | 0 s |
| Test suites | 154 s (709 tests) | 120 s (734 tests) |
| Characterise the ten cells (71 arcs) | 2,184 s | 1,404 s |
| Points, ngspice runs | 25,300 in 342 | 19,598 in 345 |
| ngspice CPU of the arc decks, a point | 3,584 s, 0.142 s | 2,565 s, 0.131 s |
| Merge and the own checks | 14 s | 17 s |
| Sign-off (its seven planted faults) | 408 s (390 s) | 73 s (50 s) |
| Whole run | 2,761 s (46.0 minutes) | 1,614 s (26.9 minutes) |

Both runs wrote all 71 arcs and ended in SIGNOFF PASS. The run of commit 2172af0 wrote the same library as the CI run of commit ae5eebe (its SHA-256 starts bd516d0fdf1e), whose decks it shares. Its characterisation ended with this account of its phases (from `run.tsv`). Worker-seconds are the user and system time of the ngspice runs, and the candidates and the overlay split their first decks by points:

| Phase | Decks | Points | Worker-seconds | Wall time (s) |
|---|---|---|---|---|
| Truth tables | 10 | | 5.2 | 5.8 |
| Candidates (12 slews by 8 loads) | 71 | 6,816 | 892.1 | 453.6 |
| Overlay (8 x 8) | 71 | 4,544 | 594.7 | 302.4 |
| Band decks (two rounds) | 127 | 4,608 | 679.9 | 348.5 |
| Index search | | | | 52.5 |
| Follow-up decks | 0 | 0 | 0 | 0.0 |
| Centre decks (three rounds) | 91 | 2,840 | 337.8 | 175.6 |
| Promoted rows and columns | 20 | 790 | 60.6 | 32.3 |
| Validation | | | | 0.4 |
| Pin capacitance | 26 | | 52.8 | 32.5 |
| Writing and the rest | | | | 0.3 |
| Total | 345 | 19,598 | 2,623.0 | 1,403.8 |

The decks of the run of commit 22ebd4b held 10,224 candidate points, 4,544 overlay points, 7,332 band points, 2,646 centre points and 554 promoted points, whose first decks took 0.150 s of CPU a point against 0.131 s after. A full-cache run of its decks on commit d63c2a6 took 411 s in the parent (`taskset -c 0,1 make`), of which the 88 index searches took 255 s. The 8 candidate loads cut the candidates by a third and the band points by 37%, the deck's trtol of 0.05 cut the Newton iterations a point by 14% (see Deck settings), the cache keys from `sha256sum` and the search's rescoring of only the rows or columns next to a trial cut the parent's time, and the `uniform_index` fault builds only its arc.

The stage of the `ci` list is 404 s over the 1,000 s on two pinned cores that halving the cost of an arc aimed at, and the budget row of `signoff/pending` gives the figures and what is left. The planted faults took 50 s against their aim of 120 s.

The CI run of commit ae5eebe, pinned to cores 0 and 1 with other runs on the other six cores for its first 15 minutes, characterised in 1,370 s (2,582 s of ngspice CPU). It stopped at the bands check, because the pending list did not yet hold the short band of clkinv_8 that the 8 candidate loads gave (see Critical band), and its own checks and sign-off then passed on the same build (faults 38 s).

Earlier runs, each on a fresh clone with an empty cache and an empty HOME and 2 workers:

| Commit | Whole run | Suites | Characterisation | Own checks | Sign-off (faults) | Machine |
|---|---|---|---|---|---|---|
| 22ebd4b | 2,788 s | 180 s | 2,143 s (25,300 points, 3,413 s of CPU) | 13 s | 452 s (443 s) | 8 cores, not pinned |
| 635ce9f | 3,013 s | | | | | 8 cores |
| d63c2a6 | 3,084 s | 155 s (709 tests) | 2,422 s (25,300 points, 3,902 s of CPU) | 23 s | 483 s (470 s) | 8 cores |
| 834c9c8 | 3,215 s | 181 s (670 tests) | 2,556 s (4,148 s of CPU) | 18 s | 459 s (448 s) | 8 cores, scratch runs of 4 and 3 ngspice jobs for its first 15 minutes |
| d612725 | 2,721 s | 161 s (648 tests) | 2,031 s (20,419 points, 3,420 s of CPU) | 20 s | 509 s (496 s) | 8 cores |
| 88f9075 | 2,589 s | 168 s | 1,926 s (3,265 s of CPU) | 16 s | 477 s (465 s) | 8 cores |
| d38a5aa | 2,558 s | 136 s | 1,918 s | 19 s | 484 s (472 s) | 8 cores |
| 05b50c5 | 2,589 s | 148 s | 1,966 s | 21 s | 453 s (441 s) | 8 cores |
| 668c542 | 2,692 s | | | | (555 s) | 8 cores |
| 204e8f1 | 2,716 s | 156 s | 2,005 s (3,349 s of CPU) | 17 s | 534 s (521 s) | 8 cores |
| 031b04f | 2,566 s | 149 s | 1,901 s (20,552 points, 3,270 s of CPU) | 17 s | 498 s (488 s) | 8 cores |
| 53fa011 | 2,299 s | 111 s (635 tests) | 1,673 s (20,552 points) | 18 s | 495 s (483 s) | 8 cores, an earlier build's checks for its first 11 minutes |
| e14bd10 | 1,775 s | 114 s (594 tests) | 1,523 s (17,024 points, 2,686 s of CPU) | 20 s | 116 s (six faults, 105 s) | 8 cores, the last run before the centre check |
| 17148ab | 1,569 s | 105 s (592 tests) | 1,340 s | 19 s | 105 s (six faults, 94 s) | 8 cores |
| 08b0c0a | 1,451 s | 115 s (558 tests) | 1,184 s (2,007 s of CPU) | 19 s | 132 s (113 s) | pinned to two cores by `taskset -c 0,1` |
| 63ff225 | 1,908 s | 157 s (552 tests) | 1,628 s (17,024 points) | 16 s | 107 s (five faults, 96 s) | 8 cores, a numerics study of 3 ngspice jobs beside it |

The same decks cost 0.140 to 0.170 s of CPU a point from run to run on the shared machine, so compare runs by their points and their ngspice CPU as well as their wall time.

## First-set report

The first-set report (`reports/first_set_tt_025C.md`) describes the last `ci` run at tt_025C_1v80. For each arc it gives the entries of the index (n1 x n2), the worst and median error on the overlay, the short bands, and the centres simulated, the centre rounds with the centre decks that they ran, the centres moved off the overlay and the worst error at the centres of its last centre round, with the single-stage and multi-stage arcs in separate tables. A missed arc keeps its row and is marked as left out of the library. The totals give the arcs written and missed (each miss by name with its error), the entries summed over the written arcs against the shipped grid's 49 a table, the centre rounds, decks and centres over all arcs, and the kit median from sign-off's report. The committed report comes from the CI run of commit 2172af0 named under Run time, which ended in SIGNOFF PASS with a kit median of 19.66%. The report also names its run and gives the points per CPU-second of the decks that ran ngspice.

The report is generated by `reports/first_set.tcl`. After `make test` has characterised the cells and run sign-off, you regenerate it with this command:

```
tclsh reports/first_set.tcl
```

The generator reads `results.tsv`, `decks.tsv`, `run.tsv` and `misses.txt` of the run and `build/signoff/hd_tt_025C/report.json`. It stops with one line and exit 1 when a file is missing or garbled, when sign-off's report judged another library, or when every deck came from the cache, since such a run measured no CPU time.

The options `-build DIR`, `-signoff FILE` and `-output FILE` read another build folder and sign-off report and write the report elsewhere. The test suite uses them on a made-up run.

## Where things are

| Path | Contents |
|---|---|
| `bin/geknee` | The command line: `characterise`, `merge`, `check`, `kit-median` |
| `lib/geknee/` | The Tcl package, one file per part. `cli.tcl` holds the command line and `flow.tcl` the phases of a run |
| `decks/` | SPICE deck templates for arcs, truth tables, pin capacitance and timed paths |
| `config/` | Corners, profiles, cell lists and timed paths |
| `sta/` | Tcl for OpenSTA: the off-grid interpolation check, the timed paths and the timing of mapped netlists |
| `yosys/` | `map.ys`, the Yosys script of the mapping check |
| `signoff/` | The sign-off configuration and the pending list |
| `tests/` | Suites (`tclsh tests/all.tcl`), inputs in `cases/` (the designs of the mapping check in `cases/mapping/`), planted faults in `faults/` |
| `doc/` | Method, the critical input ramp and the design review |
| `reports/` | Short committed reports, each with its generator and naming the run that made it: the first set, the numerics study, the critical bands under two deck settings, the band convergence and the start state |
| `samples/` | A small committed Liberty sample, the clkinv_8 cell that `bin/geknee characterise -cells sky130_fd_sc_hd__clkinv_8` wrote on commit ae5eebe (trtol=0.05 and 8 candidate loads), copied as it was written. Sign-off's `rebuilt` check compares it with the cell that each run writes, so a change that moves clkinv_8's index or values must replace it |

Everything built goes under `build/`. The cache (`build/cache`) is shared by all profiles, and each profile's results lie under `build/<profile>/`. Each worker of a run has a folder of its own under `build/run`, removed when the run ends, and a run removes the folders that a stopped run left. A cache entry is stored only after its output has parsed completely, under a first line that holds the SHA-256 of the rest. An entry that fails its hash or its parse is named on the terminal, moved to `build/cache/bad/` and simulated again. `make clean-cache` empties the cache.

`make` merges only the cells of the run that has just ended. A characterisation that fails or is stopped leaves the earlier library in place, and the own checks refuse it until a run completes and is merged (see Running).
