# sg13g2 at every shipped PVT: a stated sample (issue 22)

Command (tree of commit 47984ca: DC-start timing decks, the 2 kOhm / 8 % disable rule, flip-flop and latch
leakage): `ttw library --kit ihp-sg13g2 --pvt all --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_a21oi_1
sg13g2_ebufn_2 sg13g2_dlhq_1 sg13g2_tiehi sg13g2_decap_4 --no-power -j 2`: the six PVTs the kit ships
Liberty for, each its own merged library read by OpenSTA and Yosys, every table compared with the kit's file
of the same PVT point for point (median |ours/kit - 1| per table, bar 25 %), leakage per state against the
kit's (a ratio). Kit grids, plain netlists. Every number from this project's ngspice-45 runs.

Why a sample: the whole sg13g2 library at typ cost 31 444 s of ngspice CPU (8.7 core-hours, reports/library.md);
six PVTs of it did not fit this session beside the sky130 whole-library run.

| PVT | cells written / asked | failed | tables within 25 % / judged | median of medians | sequential within / judged | OpenSTA / Yosys | leakage cells (median ratio) | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|
| fast_1p32V_m40C | 7 / 7 | 0 | 45 / 47 | 3.2 % | 13 / 13 | 0 warnings/0 warnings | 3 (0.97) | 375 |
| fast_1p65V_m40C | 7 / 7 | 0 | 46 / 47 | 2.9 % | 13 / 13 | 0 warnings/0 warnings | 3 (0.99) | 278 |
| slow_1p08V_125C | 7 / 7 | 0 | 45 / 47 | 2.3 % | 13 / 13 | 0 warnings/0 warnings | 3 (0.99) | 346 |
| slow_1p35V_125C | 7 / 7 | 0 | 46 / 47 | 2.7 % | 13 / 13 | 0 warnings/0 warnings | 3 (0.99) | 364 |
| typ_1p20V_25C | 7 / 7 | 0 | 45 / 47 | 3.2 % | 13 / 13 | 0 warnings/0 warnings | 3 (0.96) | 386 |
| typ_1p50V_25C | 7 / 7 | 0 | 46 / 47 | 2.9 % | 13 / 13 | 0 warnings/0 warnings | 3 (0.98) | 385 |

The sample's 7 cells: 4 combinational / three-state, 1 latch (dlhq_1: its 13 tables all within the bar at
every PVT, setup / hold / pulse width / D->Q / GATE->Q), 2 without arcs (tiehi: its level; decap_4: pin-less).

Tables over the bar, at every PVT the same cell: sg13g2_ebufn_2 TE_B->Z cell_fall (the enable 0->1 of the
output and the 1->Z disable). The disable table is the unmet row `disable-rule`; the enable cell_fall is
the starting level of the enable edge (reports/tristate_disable.md: from a 1.65 V start instead of VDD the
enable cell_fall is within 1.8-3.3 % at 1.08 / 1.2 / 1.32 / 1.5 V).
