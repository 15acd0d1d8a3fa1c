# Steps 1 to 3 at typ_1p20V_25C

Figures from the CI run of commit 20077d3 on a clean clone (`HOME=` empty, `bash .ci/run`, 8 cores), unless a line names another run. The lock item was not judged on that clone, which does not sit beside the shared folder. The lock item was run apart in the main checkout at commit 80da7c2, which sits beside it (`signoff run signoff/tide-mark.toml --only lock`), and passed (2 of 2).

## Sign-off

| Check | Result |
|---|---|
| verdict | SIGNOFF PASS |
| liberty | 28 of 28 items |
| logic | 8 of 8 cells |
| arcs | 382 of 382 items, none missed |
| reference | kit median error 2.88% (bound 25%), over 25036 entries; sg13g2_inv_1 is furthest at 6.23% |
| rebuilt | the committed sample equals the rebuilt library |
| faults | 1 of 1 (`when` dropped from the mux2_2 select arc) |

All eight cells are in the library. `reference_typ_1p20V_25C.txt` gives the error against the kit per arc class and the worst grid and between items of each class. The worst grid item of any class is 0.151 of the bound (mux2_2 A1 to X, rising slew, 9.19 ps or 0.75%). The worst between item is 0.354 of the bound (xor2_1 B to X with A low, rising slew, 1.72 ps or 1.77%).

| Arc class | Worst grid item (of bound) | Worst between item (of bound) |
|---|---|---|
| combinational cell_rise | 0.081 | 0.278 |
| combinational rise_transition | 0.151 | 0.354 |
| combinational cell_fall | 0.053 | 0.300 |
| combinational fall_transition | 0.104 | 0.294 |
| three_state_enable cell_rise | 0.029 | 0.060 |
| three_state_enable rise_transition | 0.123 | 0.022 |
| three_state_enable cell_fall | 0.079 | 0.058 |
| three_state_enable fall_transition | 0.055 | 0.072 |
| three_state_disable (all four tables) | not simulated by signoff | not simulated by signoff |

## Three-state arcs of sg13g2_ebufn_2

- Signoff re-simulates the enable tables (16 items, all passed) and notes "entry types that are not simulated: three_state_disable". Its reference table leaves the disable tables out.
- Our own check of the disable tables, `threestate-disable-1`, agrees with a deck written apart within 5% or 2 ps at 0.3294 ns and 2.5074 ns for A = 0 and A = 1.
- Signoff does not compare the capacitance of Z. `threestate-capacitance-1` finds the written 5.32 fF within 15% of the AC average over the swing (4.99 fF with A = 1).
- Against the kit, the enable fall tables have a median error of 27.1%. The kit's Z index includes the pin's own capacitance and ours does not (`doc/method.rst`, three-state arcs), so the two tables differ most at light loads. Our disable tables, compared by our own step, have medians of 4.2% (rise) and 15.7% (fall).
- The tables step printed two falls of the disable fall delay with slew, from 31.8 ps at 0.0381 ns to 26.3 ps at 0.0966 ns.

## Arc agreement and mapping

`bin/tidemark arcs --kit` agrees with the kit's Liberty on all eight cells (`arcs_typ_1p20V_25C.txt`). Four classes of a221oi_1 C1 are covered by the default arc only, as in the kit.

`designs/small.v`, a 4-bit comparator, maps onto the written library with no Yosys error or warning, into 33 cells (15 sg13g2_inv_1, 10 sg13g2_nand2_1, 6 sg13g2_nand3b_1, one sg13g2_mux2_2 and one sg13g2_xor2_1, chip area 264.90), and Yosys proves the mapped netlist equal to the RTL at all three outputs.

## CPU time

| Cell | Arc states | Transients (one per edge) | CPU s | CPU s a transient |
|---|---|---|---|---|
| sg13g2_a221oi_1 | 21 | 6552 | 842.8 | 0.129 |
| sg13g2_mux2_2 | 6 | 1404 | 245.0 | 0.174 |
| sg13g2_xor2_1 | 4 | 936 | 111.8 | 0.119 |
| sg13g2_nand3b_1 | 3 | 936 | 91.7 | 0.098 |
| sg13g2_ebufn_2 | 5, and 2 for the Z capacitance | 1174 | 183.0 | 0.156 |
| sg13g2_buf_8 | 1 | 234 | 18.1 | 0.077 |
| sg13g2_inv_1 | 1 | 364 | 9.2 | 0.025 |
| sg13g2_nand2_1 | 2 | 676 | 34.0 | 0.050 |
| all | 43, and 2 for Z | 12276 | 1535.5 | 0.125 |

CPU a transient varies by about 15% between runs of the same deck on this machine. `make grids` at commit 7e0d4fa took 81888 transients, 7998 s CPU and 1171 s wall on 8 workers for the eight cells (`grids_typ_1p20V_25C.txt`).

## CI time

`bash .ci/run` took 302 s wall on 8 cores, of which the tables took 253 s and the unit tests 33 s. The same commit on two cores (`taskset -c 0,1` with `TIDEMARK_JOBS=2`, also a clean clone with an empty HOME) took 913 s wall, of which the tables took 860 s (1680 s CPU). CI on a 2-core machine therefore takes about 15 minutes, and the whole sample is built without sizing it down.
