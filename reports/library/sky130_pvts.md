# sky130 hd at every shipped PVT: a stated sample (issue 22)

`ttw library --pvt all --cells sky130_fd_sc_hd__inv_1 nand2_1 nor3_2 a2bb2o_1 ebufn_4 fa_2 dfxtp_1 conb_1
decap_3 --no-power -j 2` (the tree of commit 6f465da: the settle-form timing decks and the former disable
rule), then the two PVTs where dfxtp_1 had failed run again with this session's fixes (88443fa: a
min_pulse_width probe whose zero-width pulse passes is the floor; a probe whose violating end passes runs
once more on a 2x timeline; DC-start timing decks, the 2 kOhm / 8 % disable rule). Each PVT: its own merged
library read by OpenSTA and Yosys, every table against the kit's file of the same PVT point for point (median
|ours/kit - 1| per table, bar 25 %), leakage per state against the kit's (a ratio). Kit grids, plain netlists.
Every number from this project's ngspice-45 runs.

Why a sample: the whole hd library at tt alone costs 43 248 s of ngspice CPU (reports/library.md); 16 PVTs
of it are ~190 core-hours.

| PVT | cells written / asked | failed | tables within 25 % / judged | median of medians | sequential within / judged | OpenSTA / Yosys | leakage cells (median ratio) | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 9 / 9 | 0 | 88 / 96 | 12.6 % | 5 / 10 | 0 warnings/0 warnings | 7 (0.07) | 532 |
| ff_100C_1v95 | 9 / 9 | 0 | 85 / 96 | 13.1 % | 3 / 10 | 0 warnings/0 warnings | 7 (0.07) | 524 |
| ff_n40C_1v56 | 9 / 9 | 0 | 91 / 96 | 11.2 % | 8 / 10 | 0 warnings/0 warnings | 7 (1.71) | 521 |
| ff_n40C_1v65 | 9 / 9 | 0 | 91 / 96 | 11.1 % | 8 / 10 | 0 warnings/0 warnings | 7 (1.65) | 534 |
| ff_n40C_1v76 | 9 / 9 | 0 | 90 / 96 | 11.0 % | 6 / 10 | 0 warnings/0 warnings | 7 (1.69) | 467 |
| ff_n40C_1v95 (again, 88443fa) | 9 / 9 | 0 | 91 / 96 | 12.1 % | 6 / 10 | 0 warnings/0 warnings | 7 (1.80) | 304 |
| ss_100C_1v40 | 9 / 9 | 0 | 46 / 96 | 27.3 % | 1 / 10 | 0 warnings/0 warnings | 7 (0.00) | 1987 |
| ss_100C_1v60 | 9 / 9 | 0 | 48 / 96 | 24.9 % | 1 / 10 | 0 warnings/0 warnings | 7 (0.00) | 981 |
| ss_n40C_1v28 (again, 88443fa) | 9 / 9 | 0 | 51 / 96 | 23.6 % | 4 / 10 | 0 warnings/0 warnings | 7 (1.64) | 514 |
| ss_n40C_1v35 | 9 / 9 | 0 | 53 / 96 | 22.1 % | 4 / 10 | 0 warnings/0 warnings | 7 (1.17) | 1464 |
| ss_n40C_1v40 | 9 / 9 | 0 | 52 / 96 | 24.1 % | 3 / 10 | 0 warnings/0 warnings | 7 (1.42) | 1464 |
| ss_n40C_1v44 | 9 / 9 | 0 | 56 / 96 | 22.4 % | 4 / 10 | 0 warnings/0 warnings | 7 (1.37) | 894 |
| ss_n40C_1v60 | 9 / 9 | 0 | 60 / 96 | 20.9 % | 3 / 10 | 0 warnings/0 warnings | 7 (1.22) | 866 |
| ss_n40C_1v76 | 9 / 9 | 0 | 57 / 96 | 23.0 % | 3 / 10 | 0 warnings/0 warnings | 7 (1.10) | 411 |
| tt_025C_1v80 | 9 / 9 | 0 | 90 / 96 | 14.3 % | 4 / 10 | 0 warnings/0 warnings | 7 (0.96) | 383 |
| tt_100C_1v80 | 9 / 9 | 0 | 88 / 96 | 15.1 % | 4 / 10 | 0 warnings/0 warnings | 7 (0.04) | 442 |

All 16 PVTs: 144 of 144 cells written (9 per PVT after the two re-runs), 1137 of 1536 tables within the bar;
OpenSTA and Yosys read every merged library with zero warnings.

Reading:
- ff and tt PVTs: 85-91 of 96 tables within the bar; the misses are the plain-netlist flop (dfxtp_1's
  clock-to-output and constraint tables: rows `kit-median-seq-plain`, `kit-median-seq-setup`) and
  ebufn_4's disable (row `disable-rule`).
- ss PVTs: 46-60 of 96. The plain netlists' missing diffusion and wiring weigh most at the slow corner
  (row `kit-median-ss`: with Magic-extracted netlists every table of a2bb2o_1, clkinv_8, nor3_2 meets the
  bar at ss_100C_1v60 and ss_n40C_1v60, reports/ss_extracted.md).
- Leakage: ours / kit near 1-1.7 at -40 C and 25 C, but 0.00-0.07 at 100 C: where our leakage is the
  pfets' GIDL the kit's grows like a channel current (reports/leakage.md, "Temperature tells the two
  mechanisms apart": the kit's model cards' hvt pfet leaks through its channel far more than the current
  cards).
