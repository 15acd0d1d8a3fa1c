# Steps 1 to 3 at typ_1p20V_25C

Figures from the CI run of commit ea884cb on a clean clone (`HOME= bash .ci/run`, 8 cores), unless a line names another run. The lock item was run apart on a clone beside the shared folder (`signoff run signoff/tide-mark.toml --only lock`) and passed.

## Sign-off

| Check | Result |
|---|---|
| verdict | SIGNOFF PASS |
| liberty | 13 of 13 items |
| logic | 3 of 3 cells |
| arcs | 96 of 96 items, none missed |
| reference | kit median error 2.12% (bound 25%) |
| rebuilt | the committed sample equals the rebuilt library |
| faults | 1 of 1 (`when` dropped from the mux2_2 select arc) |

Of the 80 delay and slew items, the worst grid-point item is 0.54% (xor2_1 B to X with A high, rising slew, 13.2 ps) and the worst between-point item is 1.94% or 1.89 ps (xor2_1 B to X with A low, rising slew), 0.39 of the bound. Error histograms against the kit per arc class are in `reference_typ_1p20V_25C.txt`.

## Arc agreement

`bin/tidemark arcs --kit` agrees with the kit's Liberty on all eight cells (`arcs_typ_1p20V_25C.txt`). Four classes of a221oi_1 C1 are covered by the default arc only, as in the kit.

## CPU time

| Cell | Arc states | Transients (one per edge) | CPU s | CPU s a transient |
|---|---|---|---|---|
| sg13g2_buf_8 | 1 | 234 | 17.6 | 0.075 |
| sg13g2_nand3b_1 | 3 | 936 | 104.3 | 0.111 |
| sg13g2_xor2_1 | 4 | 936 | 141.9 | 0.152 |
| all | 8 | 2106 | 263.8 | 0.125 |

The DC function step took 8 ngspice sessions and 1.4 s CPU for all eight cells. `make grids` took 8676 transients and 1067 s CPU on 8 workers for the three cells (`grids_typ_1p20V_25C.txt`).

## CI time

`make test` took 56 s wall on 8 cores, of which the tables took 41 s. A run of commit e51c1d1 with the pool held to two workers (`TIDEMARK_JOBS=2`) took 159 s, with 141 s in the tables. The tables' 264 s of CPU on two cores, plus about 20 s of tests and sign-off, puts a 2-core CI at about 3 minutes.
