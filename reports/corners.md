# Every corner

Made by 'bin/tidemark corners --report' at commit 1d8011a after 'make all', reading signoff's report of signoff/tide-mark-full.toml (report.json, verdict OPEN) and each cell's tables at each corner.

| Corner | Verdict | Kit median error | Worst grid item, error, error / bound | Worst between item, error, error / bound | Arcs items | Transients | CPU s |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | pass | 2.88% | sg13g2_mux2_2/typ_1p20V_25C/slew/A1-X/rise, 9.19 ps (0.75%), 0.151 | sg13g2_xor2_1/typ_1p20V_25C/slew/B-X@!A/rise/between, 1.72 ps (1.77%), 0.354 | 382 | 12276 | 1212 |
| typ_1p50V_25C | open | 3.52% | sg13g2_a221oi_1/typ_1p50V_25C/delay/C1-Y/rise, 11.11 ps (1.30%), 0.261 | sg13g2_nand2_1/typ_1p50V_25C/delay/A-Y/rise/between, 1.91 ps (3.39%), 0.677 | 362 | 18914 | 1478 |
| slow_1p08V_125C | open | 2.34% | sg13g2_a221oi_1/slow_1p08V_125C/slew/C1-Y@(!A1&!A2&!B1&B2)/rise, 35.01 ps (0.74%), 0.148 | sg13g2_a221oi_1/slow_1p08V_125C/slew/C1-Y/fall/between, 21.51 ps (4.04%), 0.808 | 361 | 13380 | 1555 |
| slow_1p35V_125C | open | 2.56% | sg13g2_a221oi_1/slow_1p35V_125C/slew/C1-Y/fall, 12.01 ps (4.27%), 0.854 | sg13g2_mux2_2/slow_1p35V_125C/slew/S-X/rise/between, 1.37 ps (2.66%), 0.532 | 361 | 17070 | 1649 |
| fast_1p32V_m40C | open | 3.26% | sg13g2_a221oi_1/fast_1p32V_m40C/slew/C1-Y@(!A1&!A2&!B1&!B2)/rise, 9.90 ps (0.64%), 0.128 | sg13g2_a221oi_1/fast_1p32V_m40C/slew/C1-Y/fall/between, 3.94 ps (3.05%), 0.611 | 360 | 14016 | 1342 |
| fast_1p65V_m40C | pass | 3.31% | sg13g2_ebufn_2/fast_1p65V_m40C/delay/TE_B-Z~neg/rise, 1.05 ps (3.97%), 0.524 | sg13g2_a221oi_1/fast_1p65V_m40C/slew/C1-Y@(!A1&!A2&B1&!B2)/fall/between, 0.93 ps (3.42%), 0.463 | 384 | 21828 | 1881 |
| typ_1p20V_125C | open | not judged, unlike the kit | sg13g2_mux2_2/typ_1p20V_125C/slew/A1-X/rise, 10.19 ps (0.80%), 0.160 | sg13g2_mux2_2/typ_1p20V_125C/slew/A0-X/rise/between, 1.30 ps (2.74%), 0.547 | 362 | 13248 | 1303 |

Items that did not pass:

- typ_1p50V_25C, liberty: sg13g2_ebufn_2/typ_1p50V_25C/present fail, on the pending list. sg13g2_ebufn_2 is not in the lib of corner typ_1p50V_25C
- slow_1p08V_125C, liberty: sg13g2_ebufn_2/slow_1p08V_125C/present fail, on the pending list. sg13g2_ebufn_2 is not in the lib of corner slow_1p08V_125C
- slow_1p35V_125C, liberty: sg13g2_ebufn_2/slow_1p35V_125C/present fail, on the pending list. sg13g2_ebufn_2 is not in the lib of corner slow_1p35V_125C
- fast_1p32V_m40C, liberty: sg13g2_ebufn_2/fast_1p32V_m40C/present fail, on the pending list. sg13g2_ebufn_2 is not in the lib of corner fast_1p32V_m40C
- typ_1p20V_125C, liberty: sg13g2_ebufn_2/typ_1p20V_125C/present fail, on the pending list. sg13g2_ebufn_2 is not in the lib of corner typ_1p20V_125C

## Throughput of the tables step

From reports/bench.txt:

```
Made by 'make bench' at commit 8bed0bc on 8 cores.

Tables step at typ_1p20V_25C on the committed grids, 2026-12-20 03:41, load average 3.91 at the end.
cell           workers sessions transients   CPU s   ms/tran  wall s speed-up  outside  same
sg13g2_buf_8         1       10        234    12.8      54.7    13.0     1.00    13.0%   yes
sg13g2_buf_8         2       10        234    12.0      51.3     8.1     1.61    13.8%   yes
sg13g2_buf_8         4       10        234    11.5      49.1     6.1     2.12    14.4%   yes
sg13g2_buf_8         8       10        234    13.6      57.9     5.4     2.41    12.2%   yes
sg13g2_xor2_1        1       40        936    92.3      98.6    93.3     1.00     7.0%   yes
sg13g2_xor2_1        2       40        936   115.4     123.3    58.4     1.60     5.6%   yes
sg13g2_xor2_1        4       40        936   135.9     145.2    37.4     2.50     4.8%   yes
sg13g2_xor2_1        8       40        936   150.1     160.3    24.6     3.80     4.3%   yes
outside: mean CPU of an arc deck that loads the models and runs no transient (sg13g2_buf_8 0.166 s, sg13g2_xor2_1 0.162 s, 5 runs each), times the sessions, over the total CPU.
speed-up: wall time on one worker over wall time on the given workers. same: every table equals the one-worker run.
```
