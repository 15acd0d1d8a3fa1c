# Every corner

Made by 'bin/tidemark corners --report' at commit 9564db2 after 'make all', reading signoff's report of signoff/tide-mark-full.toml (report.json, verdict OPEN) and each cell's tables at each corner.

| Corner | Verdict | Kit median error | Worst grid item, error, error / bound | Worst between item, error, error / bound | Arcs items | Transients | CPU s |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | pass | 2.88% | sg13g2_mux2_2/typ_1p20V_25C/slew/A1-X/rise, 9.19 ps (0.75%), 0.151 | sg13g2_xor2_1/typ_1p20V_25C/slew/B-X@!A/rise/between, 1.72 ps (1.77%), 0.354 | 382 | 12276 | 1519 |
| typ_1p50V_25C | open | 3.52% | sg13g2_a221oi_1/typ_1p50V_25C/delay/C1-Y/rise, 11.11 ps (1.30%), 0.261 | sg13g2_nand2_1/typ_1p50V_25C/delay/A-Y/rise/between, 1.91 ps (3.39%), 0.677 | 362 | 18914 | 1970 |
| slow_1p08V_125C | open | 2.34% | sg13g2_a221oi_1/slow_1p08V_125C/slew/C1-Y@(!A1&!A2&!B1&B2)/rise, 35.01 ps (0.74%), 0.148 | sg13g2_a221oi_1/slow_1p08V_125C/slew/C1-Y/fall/between, 21.51 ps (4.04%), 0.808 | 361 | 13380 | 1948 |
| slow_1p35V_125C | open | 2.56% | sg13g2_a221oi_1/slow_1p35V_125C/slew/C1-Y/fall, 12.01 ps (4.27%), 0.854 | sg13g2_mux2_2/slow_1p35V_125C/slew/S-X/rise/between, 1.37 ps (2.66%), 0.532 | 361 | 17070 | 2089 |
| fast_1p32V_m40C | open | 3.26% | sg13g2_a221oi_1/fast_1p32V_m40C/slew/C1-Y@(!A1&!A2&!B1&!B2)/rise, 9.90 ps (0.64%), 0.128 | sg13g2_a221oi_1/fast_1p32V_m40C/slew/C1-Y/fall/between, 3.94 ps (3.05%), 0.611 | 360 | 14016 | 1717 |
| fast_1p65V_m40C | pass | 3.31% | sg13g2_ebufn_2/fast_1p65V_m40C/delay/TE_B-Z~neg/rise, 1.05 ps (3.97%), 0.524 | sg13g2_a221oi_1/fast_1p65V_m40C/slew/C1-Y@(!A1&!A2&B1&!B2)/fall/between, 0.93 ps (3.42%), 0.463 | 384 | 21828 | 2435 |
| typ_1p20V_125C | open | not judged, unlike the kit | sg13g2_mux2_2/typ_1p20V_125C/slew/A1-X/rise, 10.19 ps (0.80%), 0.160 | sg13g2_mux2_2/typ_1p20V_125C/slew/A0-X/rise/between, 1.30 ps (2.74%), 0.547 | 362 | 13248 | 1683 |

Items that did not pass:

- typ_1p50V_25C, liberty: sg13g2_ebufn_2/typ_1p50V_25C/present fail, on the pending list. sg13g2_ebufn_2 is not in the lib of corner typ_1p50V_25C
- slow_1p08V_125C, liberty: sg13g2_ebufn_2/slow_1p08V_125C/present fail, on the pending list. sg13g2_ebufn_2 is not in the lib of corner slow_1p08V_125C
- slow_1p35V_125C, liberty: sg13g2_ebufn_2/slow_1p35V_125C/present fail, on the pending list. sg13g2_ebufn_2 is not in the lib of corner slow_1p35V_125C
- fast_1p32V_m40C, liberty: sg13g2_ebufn_2/fast_1p32V_m40C/present fail, on the pending list. sg13g2_ebufn_2 is not in the lib of corner fast_1p32V_m40C
- typ_1p20V_125C, liberty: sg13g2_ebufn_2/typ_1p20V_125C/present fail, on the pending list. sg13g2_ebufn_2 is not in the lib of corner typ_1p20V_125C

## Aged libraries

From signoff's report of signoff/tide-mark-full-aged.toml (verdict FAIL) and each aged library's record of its held-out check under build/aged/.

| Library | Verdict | Worst held-out, error, error / bound | Worst grid item, error, error / bound | Worst between item, error, error / bound | Cells left out | Held-out transients | CPU s | Fit transients | Fit CPU s |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C_1y | fail | sg13g2_nand2_1 B_Y_A1 rise_transition, +15.17 ps (+1.28%), 0.256 | sg13g2_ebufn_2/typ_1p20V_25C_1y/delay/TE_B-Z~neg/rise, 24.43 ps (31.80%), 6.361 | sg13g2_ebufn_2/typ_1p20V_25C_1y/delay/TE_B-Z~neg/rise/between, 22.93 ps (28.94%), 5.789 | none | 660 | 162 | 6440 | 2141 |
| typ_1p20V_25C_10y | pass | sg13g2_inv_1 A_Y rise_transition, +16.83 ps (+1.42%), 0.284 | sg13g2_ebufn_2/typ_1p20V_25C_10y/slew/TE_B-Z~neg/fall, 2.06 ps (5.03%), 1.005 | sg13g2_mux2_2/typ_1p20V_25C_10y/slew/A1-X/fall/between, 3.54 ps (5.48%), 1.095 | none | 660 | 154 | 6440 | 2141 |
| typ_1p50V_25C_1y | open | sg13g2_a221oi_1 C1_Y_A10_A21_B10_B21 cell_fall, -2.02 ps (-1.42%), 0.284 | sg13g2_mux2_2/typ_1p50V_25C_1y/slew/A0-X/rise, 6.56 ps (0.73%), 0.146 | sg13g2_a221oi_1/typ_1p50V_25C_1y/slew/C1-Y/fall/between, 9.42 ps (3.65%), 0.731 | sg13g2_ebufn_2 | 608 | 123 | 6080 | 1865 |
| typ_1p50V_25C_10y | open | sg13g2_a221oi_1 C1_Y_A10_A21_B10_B21 cell_fall, -2.08 ps (-1.46%), 0.292 | sg13g2_a221oi_1/typ_1p50V_25C_10y/slew/C1-Y/fall, 4.78 ps (0.87%), 0.174 | sg13g2_a221oi_1/typ_1p50V_25C_10y/slew/C1-Y@(A1&!A2&!B1&!B2)/fall/between, 1.15 ps (3.73%), 0.574 | sg13g2_ebufn_2 | 608 | 127 | 6080 | 1865 |
| slow_1p08V_125C_1y | open | sg13g2_ebufn_2 TE_B_Z_A1_disable fall_transition, -0.68 ps (-1.68%), 0.337 | sg13g2_inv_1/slow_1p08V_125C_1y/delay/A-Y/rise, 4.68 ps (1.76%), 0.352 | sg13g2_nand3b_1/slow_1p08V_125C_1y/slew/B-Y/rise/between, 1.55 ps (2.55%), 0.510 | sg13g2_ebufn_2 | 608 | 200 | 6440 | 2494 |
| slow_1p08V_125C_10y | open | sg13g2_ebufn_2 TE_B_Z_A1_disable fall_transition, -1.11 ps (-2.72%), 0.544 | sg13g2_inv_1/slow_1p08V_125C_10y/slew/A-Y/rise, 5.05 ps (3.68%), 0.735 | sg13g2_a221oi_1/slow_1p08V_125C_10y/slew/C1-Y/rise/between, 26.82 ps (2.85%), 0.570 | sg13g2_ebufn_2 | 608 | 164 | 6440 | 2494 |
| slow_1p35V_125C_1y | open | sg13g2_nand2_1 B_Y_A1 rise_transition, +17.13 ps (+1.34%), 0.269 | sg13g2_nand3b_1/slow_1p35V_125C_1y/slew/C-Y/rise, 4.56 ps (0.77%), 0.154 | sg13g2_xor2_1/slow_1p35V_125C_1y/delay/A-X/fall/between, 5.45 ps (2.89%), 0.578 | sg13g2_ebufn_2 | 608 | 148 | 6440 | 2162 |
| slow_1p35V_125C_10y | open | sg13g2_nand2_1 B_Y_A1 rise_transition, +20.07 ps (+1.56%), 0.313 | sg13g2_a221oi_1/slow_1p35V_125C_10y/slew/B1-Y@(!A1&!A2&B2&!C1)/fall, 0.39 ps (0.87%), 0.174 | sg13g2_nand2_1/slow_1p35V_125C_10y/slew/A-Y/rise/between, 2.06 ps (3.16%), 0.632 | sg13g2_ebufn_2 | 608 | 160 | 6440 | 2162 |
| fast_1p32V_m40C_1y | open | sg13g2_nand2_1 A_Y_B1 cell_rise, -2.18 ps (-1.37%), 0.275 | sg13g2_a221oi_1/fast_1p32V_m40C_1y/delay/C1-Y/rise, 14.69 ps (3.13%), 0.626 | sg13g2_a221oi_1/fast_1p32V_m40C_1y/delay/A1-Y@(A2&!B1&B2&!C1)/rise/between, 2.99 ps (1.93%), 0.386 | sg13g2_ebufn_2 | 608 | 119 | 6440 | 2000 |
| fast_1p32V_m40C_10y | open | sg13g2_nand2_1 A_Y_B1 cell_rise, -2.28 ps (-1.42%), 0.284 | sg13g2_buf_8/fast_1p32V_m40C_10y/slew/A-X/rise, 1.05 ps (0.60%), 0.120 | sg13g2_a221oi_1/fast_1p32V_m40C_10y/slew/C1-Y/fall/between, 4.14 ps (4.97%), 0.994 | sg13g2_ebufn_2 | 608 | 114 | 6440 | 2000 |
| fast_1p65V_m40C_1y | fail | sg13g2_nand3b_1 B_Y_A_N0_C1 cell_rise, -10.35 ps (-1.17%), 0.233 | sg13g2_ebufn_2/fast_1p65V_m40C_1y/slew/TE_B-Z~neg/rise, 9.68 ps (6.88%), 1.375 | sg13g2_ebufn_2/fast_1p65V_m40C_1y/slew/TE_B-Z~neg/fall/between, 1.62 ps (4.10%), 0.809 | none | 660 | 119 | 6440 | 1977 |
| fast_1p65V_m40C_10y | pass | sg13g2_nand3b_1 B_Y_A_N0_C1 cell_rise, -10.45 ps (-1.17%), 0.235 | sg13g2_ebufn_2/fast_1p65V_m40C_10y/slew/TE_B-Z~neg/rise, 10.02 ps (5.05%), 1.011 | sg13g2_ebufn_2/fast_1p65V_m40C_10y/slew/TE_B-Z~neg/rise/between, 8.13 ps (3.62%), 0.724 | none | 660 | 120 | 6440 | 1977 |
| typ_1p20V_125C_1y | open | sg13g2_inv_1 A_Y rise_transition, +17.01 ps (+1.35%), 0.270 | sg13g2_a221oi_1/typ_1p20V_125C_1y/delay/C1-Y/rise, 21.06 ps (1.99%), 0.399 | sg13g2_xor2_1/typ_1p20V_125C_1y/slew/B-X@A/fall/between, 3.37 ps (2.35%), 0.470 | sg13g2_ebufn_2 | 608 | 150 | 6440 | 2107 |
| typ_1p20V_125C_10y | open | sg13g2_inv_1 A_Y rise_transition, +21.17 ps (+1.67%), 0.333 | sg13g2_xor2_1/typ_1p20V_125C_10y/delay/A-X@B/fall, 2.93 ps (0.94%), 0.188 | sg13g2_mux2_2/typ_1p20V_125C_10y/slew/A1-X/fall/between, 3.17 ps (3.13%), 0.626 | sg13g2_ebufn_2 | 608 | 159 | 6440 | 2107 |

## Throughput of the tables step

From reports/bench.txt:

```
Made by 'make bench' at commit 623913f on 8 cores.

Tables step at typ_1p20V_25C on the committed grids, 2026-12-20 15:33, load average 1.24 at the start and 1.29 at the end.

cell           workers start    order    runs sessions transients   CPU s  Tcl s  ms/tran  wall s     range s  busy speed-up same
sg13g2_buf_8         1 streamed longest     1       10        234    16.9   0.29     72.1    17.1           -  0.99     1.00  yes
sg13g2_buf_8         2 streamed longest     1       10        234    15.8   0.26     67.3     8.8           -  1.79     1.95  yes
sg13g2_buf_8         4 streamed longest     1       10        234    16.6   0.26     70.9     5.8           -  2.87     2.96  yes
sg13g2_buf_8         8 streamed longest     3       10        234    15.3   0.25     65.4     4.4     4.1-5.4  3.29     3.86  yes
sg13g2_buf_8         8 streamed launch      3       10        234    15.9   0.27     68.1     4.3     3.9-4.9  3.64     4.00  yes
sg13g2_buf_8         8 end      longest     3       10        234    15.6   0.24     66.7     6.3     6.0-6.3  2.51     2.71  yes
sg13g2_buf_8         8 end      heaviest    3       10        234    16.7   0.24     71.5     7.3     6.4-7.6  2.35     2.33  yes
sg13g2_xor2_1        1 streamed longest     1       40        936   123.4   1.44    131.9   124.8           -  0.99     1.00  yes
sg13g2_xor2_1        2 streamed longest     1       40        936   160.8   1.52    171.8    83.5           -  1.93     1.50  yes
sg13g2_xor2_1        4 streamed longest     1       40        936   147.9   1.40    158.0    38.3           -  3.86     3.26  yes
sg13g2_xor2_1        8 streamed longest     3       40        936   113.0   1.19    120.7    15.1   14.7-18.6  7.01     8.28  yes
sg13g2_xor2_1        8 streamed launch      3       40        936   113.3   1.15    121.0    16.9   14.9-17.9  6.83     7.37  yes
sg13g2_xor2_1        8 end      longest     3       40        936   116.4   1.10    124.3    19.0   17.3-20.5  6.15     6.58  yes
sg13g2_xor2_1        8 end      heaviest    3       40        936   111.6   1.10    119.2    20.0   18.0-20.3  5.74     6.23  yes

start: streamed starts each column session as soon as the first session has printed both edges of its load, end once the whole first session has ended. order: the queue takes the longest session first (the estimate of the tables step), the heaviest load first, or sessions in launch order. runs: the runs of the row, taken in turn with the other flows. CPU s and Tcl s: the mean CPU of the ngspice processes (from the time wrapper) and of the Tcl process. wall s: the median wall time, and range s the least and the greatest. busy: CPU over wall time, the mean number of ngspice processes at work. speed-up: wall time on one worker over the median wall time of the row. same: every table and every deck of every run equals the one-worker run.

CPU outside the transients, on one worker with every session clocked:
cell           transients  inside s outside s ngspice s   Tcl s   outside
sg13g2_buf_8          234     15.39      2.13     17.52    0.42     14.2%
sg13g2_xor2_1         936    121.13      9.40    130.52    2.05      8.6%

inside: the CPU of the ngspice process from just before to just after each 'tran' command, which takes in the transient's DC operating point, read from /proc/PID/schedstat by a clock call on either side. outside: the rest of the ngspice process's CPU up to the end of its control block (models and netlist, alter, let, the measures, echo) and the CPU of the Tcl process that writes the decks and reads the output, as a share of all three. A clock call costs the session 0.41 ms on average (two calls in a row), which is taken out of both. ngspice's 'rusage trantime' is not used, because ngspice 45 gives it in wall-clock seconds.
check: 20 clocked runs of each, in turn on one worker. A session of one grid point of sg13g2_buf_8 spends 181.0 ms, standard deviation 28.4 ms outside its two transients. A deck that loads the models and the circuit and quits spends 186.4 ms, standard deviation 21.1 ms.
```
