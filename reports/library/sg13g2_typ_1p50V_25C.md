# Whole library: sg13g2_stdcell at typ_1p50V_25C against the kit's own tables

Made by session 8's code (commit named in reports/library/sg13g2_all_pvts.md), cold (empty result cache) but for the decks the PVTs share, 8 workers; the run's own report, paths shortened to OUT.

Compared: our Liberty (`ttw library`, kit netlists, kit grid, no internal power) with the shipped `sg13g2_stdcell_typ_1p50V_25C.lib`, point for point on the kit's grid: median |ours/kit - 1| per table, bar 25 % (ttw.check.compare; values under the kit's absolute floor are judged in ps / fJ as there). Every number from this project's ngspice runs.

## Cells

- in the kit's Liberty: 84; in its netlist too: 84; asked for: 84
- written: **83** (58 combinational / three-state, 16 sequential, 9 physical-only or constant)
- failed: **1** (each with its reason below)
- written but not compared: 0
- merged: `OUT/lib/typ_1p50V_25C.lib`; OpenSTA: read with zero warnings; Yosys: read with zero warnings

## Against the kit, per table type

Worst point at (index_1, index_2): delay tables (input slew ns, load pF); constraint tables (related pin slew, constrained pin slew) as the kit's template orders them.

| table type | tables | within 25 % | median of medians | worst median (where) | worst point (where) |
|---|---:|---:|---:|---|---|
| cell_fall | 136 | 136 | 2.6 % | 7.7 % (sg13g2_inv_16 A->Y cell_fall) | -333.1 % (sg13g2_nor4_2 D->Y cell_fall at (2.507, 0.001)) |
| cell_rise | 136 | 136 | 1.9 % | 15.0 % (sg13g2_a221oi_1 C1->Y cell_rise) | -67.9 % (sg13g2_nand4_1 A->Y cell_rise at (2.507, 0.001)) |
| clear cell_fall | 14 | 14 | 3.6 % | 12.1 % (sg13g2_dfrbpq_2 RESET_B->Q clear cell_fall) | -19.2 % (sg13g2_dfrbpq_2 RESET_B->Q clear cell_fall at (1.263, 0.001)) |
| clear fall_transition | 14 | 14 | 1.7 % | 2.4 % (sg13g2_sdfrbpq_2 RESET_B->Q clear fall_transition) | -20.3 % (sg13g2_dlhr_1 RESET_B->Q clear fall_transition at (2.507, 0.039)) |
| fall_transition | 136 | 136 | 2.5 % | 7.1 % (sg13g2_a221oi_1 C1->Y fall_transition) | 117.1 % (sg13g2_einvn_8 A->Z fall_transition at (0.0186, 0.02994)) |
| falling_edge cell_fall | 3 | 3 | 1.7 % | 2.1 % (sg13g2_dllr_1 GATE_N->Q_N falling_edge cell_fall) | -5.1 % (sg13g2_dllr_1 GATE_N->Q_N falling_edge cell_fall at (0.0186, 0.001)) |
| falling_edge cell_rise | 3 | 3 | 2.4 % | 2.6 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_rise) | -5.9 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_rise at (0.0186, 0.001)) |
| falling_edge fall_transition | 3 | 3 | 1.1 % | 1.3 % (sg13g2_dllrq_1 GATE_N->Q falling_edge fall_transition) | -6.1 % (sg13g2_dllrq_1 GATE_N->Q falling_edge fall_transition at (2.507, 0.001)) |
| falling_edge rise_transition | 3 | 3 | 0.9 % | 1.0 % (sg13g2_dllrq_1 GATE_N->Q falling_edge rise_transition) | -6.0 % (sg13g2_dllrq_1 GATE_N->Q falling_edge rise_transition at (1.263, 0.001)) |
| hold_falling fall_constraint | 3 | 3 | 3.3 % | 3.8 % (sg13g2_dlhr_1 GATE->D hold_falling fall_constraint) | 28.5 % (sg13g2_dlhr_1 GATE->D hold_falling fall_constraint at (0.5164, 0.5164)) |
| hold_falling rise_constraint | 3 | 3 | 7.7 % | 8.5 % (sg13g2_dlhr_1 GATE->D hold_falling rise_constraint) | 102.0 % (sg13g2_dlhr_1 GATE->D hold_falling rise_constraint at (0.0186, 1.263)) |
| hold_rising fall_constraint | 24 | 23 | 4.5 % | 69.8 % (sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint) | 264.3 % (sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint at (1.263, 2.507)) |
| hold_rising rise_constraint | 24 | 20 | 7.2 % | 42.7 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint) | 173.3 % (sg13g2_slgcp_1 CLK->GATE hold_rising rise_constraint at (0.0186, 0.5164)) |
| min_pulse_width fall_constraint | 25 | 19 | 5.5 % | 58.0 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) | -58.0 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint at (0.0186, -)) |
| min_pulse_width rise_constraint | 14 | 12 | 5.0 % | 74.3 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint) | -74.3 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint at (0.0186, -)) |
| non_seq_hold_rising rise_constraint | 1 | 1 | 21.9 % | 21.9 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint) | 54.6 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint at (0.0186, 2.507)) |
| non_seq_setup_rising rise_constraint | 1 | 1 | 18.1 % | 18.1 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint) | 116.1 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint at (0.0186, 2.507)) |
| preset cell_rise | 8 | 8 | 4.8 % | 7.5 % (sg13g2_sdfrbp_1 RESET_B->Q_N preset cell_rise) | -18.4 % (sg13g2_sdfrbp_1 RESET_B->Q_N preset cell_rise at (1.263, 0.001)) |
| preset rise_transition | 8 | 8 | 0.9 % | 1.5 % (sg13g2_sdfrbp_2 RESET_B->Q_N preset rise_transition) | 33.2 % (sg13g2_sdfrbp_2 RESET_B->Q_N preset rise_transition at (0.0186, 0.001)) |
| recovery_falling rise_constraint | 2 | 2 | 21.7 % | 23.2 % (sg13g2_dlhr_1 GATE->RESET_B recovery_falling rise_constraint) | -150.1 % (sg13g2_dlhr_1 GATE->RESET_B recovery_falling rise_constraint at (1.263, 0.5164)) |
| recovery_rising rise_constraint | 12 | 9 | 9.4 % | 41.8 % (sg13g2_dllr_1 GATE_N->RESET_B recovery_rising rise_constraint) | 440.9 % (sg13g2_dllr_1 GATE_N->RESET_B recovery_rising rise_constraint at (2.507, 2.507)) |
| removal_falling rise_constraint | 2 | 1 | 22.6 % | 25.9 % (sg13g2_dlhr_1 GATE->RESET_B removal_falling rise_constraint) | 212.5 % (sg13g2_dlhr_1 GATE->RESET_B removal_falling rise_constraint at (2.507, 0.5164)) |
| removal_rising rise_constraint | 12 | 9 | 7.4 % | 38.8 % (sg13g2_dllr_1 GATE_N->RESET_B removal_rising rise_constraint) | 362.2 % (sg13g2_dllr_1 GATE_N->RESET_B removal_rising rise_constraint at (2.507, 1.263)) |
| rise_transition | 136 | 136 | 1.4 % | 18.5 % (sg13g2_a221oi_1 C1->Y rise_transition) | 81.2 % (sg13g2_einvn_8 A->Z rise_transition at (0.0186, 0.02052)) |
| rising_edge cell_fall | 18 | 18 | 2.9 % | 5.4 % (sg13g2_sdfbbp_1 CLK->Q_N rising_edge cell_fall) | -10.7 % (sg13g2_dfrbp_2 CLK->Q rising_edge cell_fall at (0.0186, 0.001)) |
| rising_edge cell_rise | 18 | 18 | 1.9 % | 3.7 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge cell_rise) | -11.3 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge cell_rise at (0.0186, 0.001)) |
| rising_edge fall_transition | 18 | 18 | 1.9 % | 3.4 % (sg13g2_sdfrbp_2 CLK->Q_N rising_edge fall_transition) | -12.6 % (sg13g2_dfrbp_2 CLK->Q rising_edge fall_transition at (2.507, 0.001)) |
| rising_edge rise_transition | 18 | 18 | 1.2 % | 1.9 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge rise_transition) | -11.5 % (sg13g2_sdfrbp_2 CLK->Q rising_edge rise_transition at (0.174, 0.001)) |
| setup_falling fall_constraint | 3 | 3 | 3.6 % | 4.0 % (sg13g2_dlhq_1 GATE->D setup_falling fall_constraint) | 57.7 % (sg13g2_dlhq_1 GATE->D setup_falling fall_constraint at (1.263, 1.263)) |
| setup_falling rise_constraint | 3 | 3 | 8.6 % | 8.7 % (sg13g2_dlhrq_1 GATE->D setup_falling rise_constraint) | 206.7 % (sg13g2_dlhr_1 GATE->D setup_falling rise_constraint at (0.0186, 2.507)) |
| setup_rising fall_constraint | 24 | 24 | 6.4 % | 19.6 % (sg13g2_sdfrbpq_2 CLK->SCE setup_rising fall_constraint) | 1302.0 % (sg13g2_sdfrbp_2 CLK->SCE setup_rising fall_constraint at (0.0186, 2.507)) |
| setup_rising rise_constraint | 24 | 24 | 6.6 % | 24.5 % (sg13g2_lgcp_1 CLK->GATE setup_rising rise_constraint) | 88.2 % (sg13g2_sdfbbp_1 CLK->D setup_rising rise_constraint at (0.0186, 2.507)) |
| three_state_disable cell_fall | 3 | 0 | 69.7 % | 84.8 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall) | 118.6 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall at (0.0966, 0.02961)) |
| three_state_disable cell_rise | 3 | 3 | 18.2 % | 21.7 % (sg13g2_ebufn_2 TE_B->Z three_state_disable cell_rise) | 51.0 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_rise at (0.0186, 0.0203)) |
| three_state_enable cell_fall | 3 | 3 | 14.5 % | 16.7 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_fall) | -18.2 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_fall at (0.0186, 2.429)) |
| three_state_enable cell_rise | 3 | 3 | 2.0 % | 2.4 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_rise) | -1013.5 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_rise at (2.507, 0.0203)) |
| three_state_enable fall_transition | 3 | 3 | 2.5 % | 2.5 % (sg13g2_ebufn_8 TE_B->Z three_state_enable fall_transition) | 118.2 % (sg13g2_ebufn_2 TE_B->Z three_state_enable fall_transition at (0.0186, 0.00841)) |
| three_state_enable rise_transition | 3 | 3 | 2.1 % | 2.2 % (sg13g2_ebufn_2 TE_B->Z three_state_enable rise_transition) | 111.2 % (sg13g2_ebufn_4 TE_B->Z three_state_enable rise_transition at (2.507, 0.0108)) |

Combinational and three-state cells: 523 of 526 tables within the bar; sequential cells: 321 of 341.

All: **844 of 867 tables** within the bar (97.3 %); median of the table medians 2.5 %.

![histogram](sg13g2_typ_1p50V_25C.png)

## Families furthest from the kit (worst table median)

| family | tables | within | median | worst median (where) |
|---|---:|---:|---:|---|
| ebufn | 30 | 27 | 2.4 % | 84.8 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall) |
| slgcp | 14 | 11 | 12.3 % | 74.3 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint) |
| lgcp | 10 | 7 | 9.7 % | 74.3 % (sg13g2_lgcp_1 CLK->CLK min_pulse_width rise_constraint) |
| dlhrq | 18 | 17 | 2.3 % | 58.0 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dllrq | 18 | 15 | 2.0 % | 57.3 % (sg13g2_dllrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dlhr | 28 | 26 | 1.3 % | 55.5 % (sg13g2_dlhr_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dllr | 28 | 25 | 1.3 % | 55.5 % (sg13g2_dllr_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| sdfbbp | 38 | 35 | 4.0 % | 42.7 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint) |
| dfrbpq | 30 | 28 | 7.2 % | 26.6 % (sg13g2_dfrbpq_2 RESET_B->RESET_B min_pulse_width fall_constraint) |
| sdfrbpq | 46 | 46 | 4.2 % | 21.2 % (sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint) |
| a221oi | 20 | 20 | 2.8 % | 18.5 % (sg13g2_a221oi_1 C1->Y rise_transition) |
| sdfrbp | 56 | 56 | 4.0 % | 17.3 % (sg13g2_sdfrbp_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dfrbp | 42 | 42 | 3.9 % | 16.0 % (sg13g2_dfrbp_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dlhq | 13 | 13 | 1.7 % | 8.1 % (sg13g2_dlhq_1 GATE->D setup_falling rise_constraint) |
| inv | 20 | 20 | 5.1 % | 7.7 % (sg13g2_inv_16 A->Y cell_fall) |

41 families in families.csv; 23 tables over the bar in tables.csv (column pass).

## Leakage against the kit

Per state (input vector; flip-flops and latches: input vector and Q, ttw.char.seqleak) the ratio ours / kit, the kit's `when` matched as a function; cell_leakage_power is the mean over the states on both sides. A factor, not a percentage: the kit's states differ from ours by the pfets' GIDL (reports/leakage.md).

| route | cells | states (the kit's matched) | median of the cells' median ratios | cells within x2 | cell_leakage_power ours / kit: median (min .. max) |
|---|---:|---:|---:|---:|---|
| static | 9 | 10 (2) | 0.98 | 1 of 1 | 1.00 (0.98 .. 1) |
| sequential | 14 | 366 (176) | 0.97 | 14 of 14 | 0.96 (0.93 .. 0.97) |
| combinational | 58 | 450 (284) | 0.98 | 34 of 34 | 0.97 (0.57 .. 1) |

Cells written without leakage groups: 2 (sg13g2_lgcp_1, sg13g2_slgcp_1; a clock gate has no stored state a pin shows: ttw.char.seqleak does not do them); cells whose kit entry has no per-state groups (cell_leakage_power only): sg13g2_a21oi_1, sg13g2_a21oi_2, sg13g2_a221oi_1, sg13g2_a22oi_1, sg13g2_buf_1, sg13g2_buf_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_decap_4, sg13g2_decap_8, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, sg13g2_einvn_2, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8, sg13g2_inv_1 .... Per cell in leakage.csv.

## Cells not done

| cell | stage: reason |
|---|---|
| sg13g2_antennanp | static: OUT/decks/typ_1p50V_25C__sg13g2_antennanp__pincap.sp: ngspice did not finish within 120 s |

## Run

- this run: decks 1438 run, 20 cached, 4 failed; wall 2044 s (characterisation 2041 s, Liberty + merge 1 s, reads 0 s, comparison 1 s); ngspice CPU (user + sys) of the decks it ran 13096 s; 8 worker(s)
- the library's cost whichever run made each deck (the cache entries' own CPU times): 1458 deck runs looked up, 13097 s of ngspice CPU (3.64 core-hours; on 8 cores at best 27 min)
- the same by stage (pool label: deck runs, ngspice CPU s, share): sequential 238, 11606 s, 89 %; timing 377, 1106 s, 8 %; structure (2nd walk) 4, 160 s, 1 %; structure 16, 126 s, 1 %; leakage set (seq) 366, 51 s, 0 %; leakage (seq) 366, 33 s, 0 %; function 58, 13 s, 0 %; static 33, 1 s, 0 %
- command: `ttw library --kit sg13g2 --pvt typ_1p50V_25C --out OUT --no-power -j 8`
