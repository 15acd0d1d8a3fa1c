# tide-mark

tide-mark characterises the IHP SG13G2 standard cells from their transistor netlists. It reads the kit's CDL and SPICE views, finds each cell's function and timing arcs, and writes NLDM Liberty whose every number comes from our own ngspice 45 runs. The kit's shipped Liberty is read for its header and for comparison only. The method and its limits are in `doc/method.rst`, and the design review in `doc/design_review.rst`.

## Commands

On a fresh machine with the tools below, from the repository's root:

| Command | What it does |
|---|---|
| `make` | The main job on the default corner (typ_1p20V_25C): netlists, DC function, arcs with the kit agreement check, and the delay and slew tables of all eight cells, written to `build/lib/typ_1p20V_25C.lib`, then steps 4 to 6 there: the stress map, aged netlists at 1 and 10 years with their Vth check, one alpha-power fit, and the aged libraries `build/lib/typ_1p20V_25C_1y.lib` and `_10y.lib` with their held-out check (`reports/heldout_LIBRARY.txt`) and derate report (`reports/derate_LIBRARY.txt`), and the whole path on all three libraries (`reports/paths_LIBRARY.txt`) |
| `make test` | Every test, starting from an empty `build/`: the tcltest suite, a fresh build of the CI sample (each corner of `ci_sample` in `config/corners.tcl` with its cells), steps 4 and 5 at both typical corners, the step 6 fit and the aged libraries of each aged entry of `ci_sample` (typ_1p20V_125C at 1 and 10 years), step 6 at typ_1p20V_25C for `sg13g2_ebufn_2`, which goes to that corner's left-out aged libraries, with the other cells of `designs/chain_ebufn.v` and those that abc needs, the tests under `tests/built`, which read those fits and libraries, the mapping of `designs/small.v` onto the typ_1p20V_25C library, `signoff run` on each CI configuration in full, the whole paths on each of those fresh and aged libraries, the error histograms against the kit and their plots, and the pending list |
| `make -j N all` | Every corner of `config/corners.tcl` and every cell, as one target per corner and cell (`cell/CORNER/CELL`: netlist, function, arcs with the kit check, tables) and one per corner's library (`lib/CORNER`), steps 4 to 6 at every corner after its library (`aged/CORNER`: stress, ages 1 and 10 years, Vth check, fit and both aged libraries), then `signoff run` on `signoff/tide-mark-full.toml` and `signoff/tide-mark-full-aged.toml` and `reports/corners.md` (`make signoff-all`; `make signoff-full` judges the fresh libraries alone). Each cell target runs `JOBS` ngspice processes at once (default 1), so make's `-j` sets the load. `JOBS` applies to `make all` only. Plain `make`, `make test` and the other targets run as many ngspice processes at once as the machine has cores (`nproc`), unless `TIDEMARK_JOBS` gives another count |
| `make ageing` | Steps 4 and 5 on the default corner: the stress map of every device (`bin/tidemark stress`, `reports/stress_CORNER.txt`), aged netlists at 1 and 10 years (`bin/tidemark age --years 1 --years 10`) and the constant-current Vth check of every applied shift (`bin/tidemark vth --years Y`, `reports/vth_CORNER_AGE.txt`). CI runs them at typ_1p20V_25C and typ_1p20V_125C. The BTI parameters in `config/bti.tcl` are assumed values |
| `make bench` | The tables step of `sg13g2_buf_8` and `sg13g2_xor2_1` at typ_1p20V_25C on 1, 2, 4 and all workers, and on all workers in three rounds beside the earlier session orders, with transients, CPU per transient, wall speed-up, busy workers and the share of CPU outside the transients (each session's own CPU clock read around every transient), written to `reports/bench.txt`. A benchmark, not a test |
| `bin/tidemark library --corner NAME ?CELL ...?` | Writes `build/lib/NAME.lib` from the listed cells' tables. A cell without tables is left out and named, and the step exits 1. With no cell's tables it writes no library |
| `bin/tidemark fit --corner NAME --years Y ... ?CELL ...?` | Step 6: one alpha-power fit per cell and corner for the ages given, whose shift records `bin/tidemark age` wrote, on a sub-grid of each arc state's grid (`doc/method.rst`, aged delay) |
| `bin/tidemark library --corner NAME --years Y ?CELL ...?` | Writes the aged library `build/lib/NAME_Yy.lib` from the fit, after the held-out check of every cell against direct runs on its aged netlist (with the points that `config/heldout.tcl` lists for that library), with aged leakage and pin capacitance, `reports/heldout_NAME_Yy.txt` and `reports/derate_NAME_Yy.txt`. Any age whose shift records `bin/tidemark age --years Y` wrote is written from the fit alone, and one past 2.5 times the largest fitted age's shift fails naming the fitted range. A cell that misses is left out and named. A cell without a fit fails the step, naming the corner, and no library is written |

`make histograms` writes the error against the kit's tables per arc class to `reports/reference_CORNER.txt`, with the worst grid and between item of signoff's arcs check in each class, and `make plots` draws each class's histogram to `build/plots/`. Both read the outputs of the last `make test`.

`make paths` times `designs/chain.v`, one path through the six brief cells and an inverter, and `designs/chain_ebufn.v`, a short path through `sg13g2_ebufn_2` between two inverters, on every library under `build/lib/`, with OpenSTA against ngspice on the library's own netlists, and writes `reports/paths_LIBRARY.txt`. A cell that the corner table leaves out is timed from the corner's left-out library under `build/lib/left_out/`. A path more than 10% off ngspice fails. It also links each chain with Yosys, maps `designs/small.v` onto each library and writes and reads back each chain's SDF. `make test` runs it on every library of the CI sample and on the aged libraries of typ_1p20V_25C that it writes.

`make map` synthesises `designs/small.v`, a 4-bit comparator, onto the library of the last library step with Yosys and abc, and writes the mapped netlist to `build/map/small.v`. The step fails on any Yosys error or warning, on a cell in the netlist that the library lacks or a generic Yosys cell left in it, and on any output that Yosys cannot prove equal to the RTL, with each library cell read as its Liberty function. It prints one line per check and the count of each cell. `bin/tidemark map --corner NAME ?--top MODULE? DESIGN.v` maps another design, whose top module is named after its file unless `--top` is given. The library must hold a buffer, an inverter and a 2-input NAND, because abc aborts without them, and its three-state cells are kept out of abc.

`make grids` refines the index grids of the cells at typ_1p20V_25C, with a last pass over the first slew and load intervals, and rewrites `config/grids/`. `make grids CORNER=NAME` checks those grids at another corner and refines only the cells that miss 5% or 2 ps there, into `config/grids/NAME/`. Both run outside CI, and every other build simulates the committed grids. The tables step prints a line to stderr as each arc state ends, with the transients done and left. `make reports` rewrites the step 1 and step 2 reports. The short reports under `reports/` each name the command and commit that made them.

A step that fails exits non-zero and leaves none of its own output behind for that cell. The tables step writes the tables of each cell that passed, and the library step deletes the corner's library before it writes a new one, so signoff never judges a library of an earlier run. Every file under `build/` is keyed by cell, corner and variant, as `doc/method.rst` describes.

## Pending list

`signoff/pending` holds one row a line: a key, at least two spaces, and the reason. Keys that begin with a signoff configuration's name are signoff's own, and keys that begin with `todo:` are ours. A failing test named by a `todo:test:NAME` row is a listed miss. It is still run and printed, and does not fail the suite, while a listed test that passes or is missing fails it until its row is removed.

## Tools

| Tool | Use |
|---|---|
| Tcl 8.6 with tcltest | the characteriser and its tests |
| tcllib (Debian `tcllib`) | the `json` package, which reads signoff's `report.json` |
| ngspice 45 | every simulation, with `PDK=ihp-sg13g2` and the kit's `.spiceinit` beside each deck |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | CDL, SPICE view, LEF, Liberty header and `cornerMOSlv.lib` |
| OpenSTA (`sta`) and Yosys | read the written libraries (through signoff), and Yosys maps `designs/small.v` onto them |
| `signoff` | the project's sign-off, which the project needs and does not contain |
| gnuplot (Debian `gnuplot-nox`) | the histogram plots |
| GNU make, GNU time and stdbuf (GNU coreutils) | the build, the CPU time of each ngspice run, and line-buffered ngspice output so that a warning is placed at its grid point |

`.ci/run` installs the Debian packages it needs, checks that the rest is present and names anything missing, and calls `make test`.

## Sign-off

`signoff run` judges the libraries that were just built, and only a run whose last line is `SIGNOFF PASS` is signed off. A run whose every failure stands in `signoff/pending` ends `SIGNOFF OPEN`.

| Build | Corners and cells | Configuration |
|---|---|---|
| CI, every landing (`make test`) | all eight cells at typ_1p20V_25C and typ_1p20V_125C | `signoff/tide-mark.toml` |
| CI, every landing (`make test`) | `sg13g2_xor2_1`, `sg13g2_nand3b_1`, `sg13g2_buf_8`, `sg13g2_inv_1` and `sg13g2_nand2_1` at slow_1p08V_125C and fast_1p65V_m40C | `signoff/tide-mark-extremes.toml` |
| CI, every landing (`make test`) | all eight cells at typ_1p20V_125C aged 1 and 10 years, re-simulated on our aged netlists | `signoff/tide-mark-aged.toml` |
| `make -j N all` | all eight cells at all seven corners | `signoff/tide-mark-full.toml` |
| `make -j N all` | all eight cells at all seven corners aged 1 and 10 years | `signoff/tide-mark-full-aged.toml` |
| `make` | all eight cells at typ_1p20V_25C aged 1 and 10 years, held-out check and derate report only | none |

`sg13g2_ebufn_2` is left out of every corner's library and stands in `signoff/pending` with its measured error. Its A to Z and enable tables are indexed at the load outside the pin plus Z's own rise or fall capacitance, the load at which OpenSTA reads a driver's table, while signoff's decks place a capacitor of the whole index value outside the pin and read them slower (`doc/method.rst`, three-state arcs). That leaves it out at typ_1p20V_25C and fast_1p65V_m40C. At four other corners signoff's enable deck, which takes its DC point with Z floating and holds Z at the other rail for a few nanoseconds before the enable, reads a faster enable than our tables, which start from the settled state of a bus held for a long time. At typ_1p50V_25C its enable grid could not be refined to 5% or 2 ps. It is left out of the aged libraries of those corners too, although its fit and held-out check run there. Wherever its tables stand, the library step writes it to the corner's left-out library (`build/lib/left_out/LIBRARY.lib`), which our own checks read and signoff never judges. CI's `tide-mark.toml` and `tide-mark-aged.toml` therefore end `SIGNOFF OPEN`, and `tide-mark-extremes.toml` ends `SIGNOFF PASS`. The aged libraries of typ_1p20V_25C are built by `make` and `make all`, and those of every other corner by `make all` only. The last `make all` (commit 9564db2, `reports/corners.md`) ended `SIGNOFF FAIL` on `tide-mark-full-aged.toml`, on five items of `sg13g2_ebufn_2`'s enable rise at slow TE_B in the 1-year libraries of typ_1p20V_25C and fast_1p65V_m40C, which `signoff/pending` describes.

CI took 1939 s on 8 cores here (clean clone at commit 34ac559, empty HOME), of which the tests took 265 s, the fresh tables of both typical corners 695 s, the step 6 fit at typ_1p20V_125C 463 s (6,440 transients, 3,154 s of CPU) and its two aged libraries 86 s, and step 6 at typ_1p20V_25C for its four cells 68 s (1,000 fit transients, 293 s of CPU) with their paths 15 s. That run failed signoff's rebuilt check of the committed aged sample, which it wrote anew, and the unit step, which judged a pending row for a test of `tests/built`, added in the clone, as never run; the unit run no longer judges those rows. CPU a transient varies between runs on this machine. CI has not been run on 2 cores. `make -j 8 all` took 32 minutes for six corners while grid refinement shared the machine (commit ce80da6), and 18 minutes for typ_1p50V_25C, whose `sg13g2_a221oi_1` ran on one worker (commit 8e44334). The full signoff that `reports/corners.md` reads ran at commit d8b7125. Its tables took 10420 s of CPU, and each corner's verdict, kit median error, worst items, transients and CPU are in `reports/corners.md`.
