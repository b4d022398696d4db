# Whole library: sg13g2_stdcell at fast_1p32V_m40C against the kit's own tables

Made by session 8's code (commit named in reports/library/sg13g2_all_pvts.md), cold (empty result cache) but for the decks the PVTs share, 8 workers; the run's own report, paths shortened to OUT.

Compared: our Liberty (`ttw library`, kit netlists, kit grid, no internal power) with the shipped `sg13g2_stdcell_fast_1p32V_m40C.lib`, point for point on the kit's grid: median |ours/kit - 1| per table, bar 25 % (ttw.check.compare; values under the kit's absolute floor are judged in ps / fJ as there). Every number from this project's ngspice runs.

## Cells

- in the kit's Liberty: 84; in its netlist too: 84; asked for: 84
- written: **83** (58 combinational / three-state, 16 sequential, 9 physical-only or constant)
- failed: **1** (each with its reason below)
- written but not compared: 0
- merged: `OUT/lib/fast_1p32V_m40C.lib`; OpenSTA: read with zero warnings; Yosys: read with zero warnings

## Against the kit, per table type

Worst point at (index_1, index_2): delay tables (input slew ns, load pF); constraint tables (related pin slew, constrained pin slew) as the kit's template orders them.

| table type | tables | within 25 % | median of medians | worst median (where) | worst point (where) |
|---|---:|---:|---:|---|---|
| cell_fall | 136 | 136 | 3.0 % | 8.7 % (sg13g2_inv_16 A->Y cell_fall) | 109.2 % (sg13g2_einvn_8 A->Z cell_fall at (2.507, 0.03022)) |
| cell_rise | 136 | 136 | 2.3 % | 13.7 % (sg13g2_a221oi_1 C1->Y cell_rise) | 108.6 % (sg13g2_einvn_8 A->Z cell_rise at (2.507, 0.02032)) |
| clear cell_fall | 14 | 14 | 4.0 % | 11.9 % (sg13g2_dfrbpq_1 RESET_B->Q clear cell_fall) | -21.6 % (sg13g2_dfrbpq_1 RESET_B->Q clear cell_fall at (2.507, 0.001)) |
| clear fall_transition | 14 | 14 | 1.9 % | 2.7 % (sg13g2_dfrbp_2 RESET_B->Q clear fall_transition) | -21.1 % (sg13g2_dlhr_1 RESET_B->Q clear fall_transition at (2.507, 0.039)) |
| fall_transition | 136 | 136 | 3.0 % | 9.2 % (sg13g2_inv_16 A->Y fall_transition) | 121.5 % (sg13g2_einvn_8 A->Z fall_transition at (0.0186, 0.03022)) |
| falling_edge cell_fall | 3 | 3 | 2.0 % | 2.3 % (sg13g2_dllr_1 GATE_N->Q_N falling_edge cell_fall) | -5.7 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_fall at (0.0186, 0.001)) |
| falling_edge cell_rise | 3 | 3 | 2.8 % | 3.1 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_rise) | -6.5 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_rise at (0.0186, 0.001)) |
| falling_edge fall_transition | 3 | 3 | 1.3 % | 1.5 % (sg13g2_dllrq_1 GATE_N->Q falling_edge fall_transition) | -6.7 % (sg13g2_dllrq_1 GATE_N->Q falling_edge fall_transition at (2.507, 0.001)) |
| falling_edge rise_transition | 3 | 3 | 1.0 % | 1.1 % (sg13g2_dllrq_1 GATE_N->Q falling_edge rise_transition) | -5.7 % (sg13g2_dllrq_1 GATE_N->Q falling_edge rise_transition at (0.174, 0.001)) |
| hold_falling fall_constraint | 3 | 3 | 2.0 % | 4.9 % (sg13g2_dlhq_1 GATE->D hold_falling fall_constraint) | -24.0 % (sg13g2_dlhq_1 GATE->D hold_falling fall_constraint at (2.507, 1.263)) |
| hold_falling rise_constraint | 3 | 3 | 3.8 % | 3.9 % (sg13g2_dlhr_1 GATE->D hold_falling rise_constraint) | 55.3 % (sg13g2_dlhrq_1 GATE->D hold_falling rise_constraint at (0.0186, 1.263)) |
| hold_rising fall_constraint | 24 | 23 | 4.5 % | 51.1 % (sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint) | -283.7 % (sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint at (1.263, 1.263)) |
| hold_rising rise_constraint | 24 | 18 | 5.7 % | 57.2 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint) | -1384.9 % (sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint at (0.0186, 2.507)) |
| min_pulse_width fall_constraint | 25 | 20 | 5.2 % | 55.9 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) | -55.9 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint at (0.0186, -)) |
| min_pulse_width rise_constraint | 14 | 12 | 6.3 % | 71.8 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint) | -71.8 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint at (0.0186, -)) |
| non_seq_hold_rising rise_constraint | 1 | 1 | 20.2 % | 20.2 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint) | 83.9 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint at (0.0186, 2.507)) |
| non_seq_setup_rising rise_constraint | 1 | 1 | 17.3 % | 17.3 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint) | 103.5 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint at (0.0186, 2.507)) |
| preset cell_rise | 8 | 8 | 5.3 % | 7.5 % (sg13g2_sdfrbp_1 RESET_B->Q_N preset cell_rise) | -21.5 % (sg13g2_sdfrbp_1 RESET_B->Q_N preset cell_rise at (2.507, 0.001)) |
| preset rise_transition | 8 | 8 | 1.3 % | 2.3 % (sg13g2_sdfrbp_2 RESET_B->Q_N preset rise_transition) | 34.7 % (sg13g2_sdfrbp_2 RESET_B->Q_N preset rise_transition at (0.0966, 0.001)) |
| recovery_falling rise_constraint | 2 | 2 | 19.4 % | 22.8 % (sg13g2_dlhrq_1 GATE->RESET_B recovery_falling rise_constraint) | -130.5 % (sg13g2_dlhrq_1 GATE->RESET_B recovery_falling rise_constraint at (1.263, 0.5164)) |
| recovery_rising rise_constraint | 12 | 10 | 8.0 % | 28.2 % (sg13g2_dllrq_1 GATE_N->RESET_B recovery_rising rise_constraint) | 301.8 % (sg13g2_dllr_1 GATE_N->RESET_B recovery_rising rise_constraint at (1.263, 0.5164)) |
| removal_falling rise_constraint | 2 | 2 | 22.3 % | 24.4 % (sg13g2_dlhrq_1 GATE->RESET_B removal_falling rise_constraint) | 252.1 % (sg13g2_dlhr_1 GATE->RESET_B removal_falling rise_constraint at (2.507, 1.263)) |
| removal_rising rise_constraint | 12 | 10 | 6.4 % | 30.1 % (sg13g2_dllr_1 GATE_N->RESET_B removal_rising rise_constraint) | -252.5 % (sg13g2_dllr_1 GATE_N->RESET_B removal_rising rise_constraint at (2.507, 2.507)) |
| rise_transition | 136 | 136 | 1.7 % | 18.4 % (sg13g2_a221oi_1 C1->Y rise_transition) | 74.2 % (sg13g2_einvn_4 A->Z rise_transition at (0.0186, 0.01071)) |
| rising_edge cell_fall | 18 | 18 | 3.2 % | 6.0 % (sg13g2_sdfbbp_1 CLK->Q_N rising_edge cell_fall) | -10.9 % (sg13g2_dfrbp_2 CLK->Q rising_edge cell_fall at (0.0186, 0.001)) |
| rising_edge cell_rise | 18 | 18 | 2.5 % | 4.1 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge cell_rise) | -11.4 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge cell_rise at (0.0186, 0.001)) |
| rising_edge fall_transition | 18 | 18 | 2.2 % | 3.7 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge fall_transition) | -12.4 % (sg13g2_dfrbp_2 CLK->Q rising_edge fall_transition at (2.507, 0.001)) |
| rising_edge rise_transition | 18 | 18 | 1.2 % | 2.3 % (sg13g2_dfrbp_2 CLK->Q rising_edge rise_transition) | -11.8 % (sg13g2_sdfrbp_2 CLK->Q rising_edge rise_transition at (0.174, 0.001)) |
| setup_falling fall_constraint | 3 | 3 | 3.5 % | 3.9 % (sg13g2_dlhrq_1 GATE->D setup_falling fall_constraint) | 43.4 % (sg13g2_dlhrq_1 GATE->D setup_falling fall_constraint at (1.263, 1.263)) |
| setup_falling rise_constraint | 3 | 3 | 4.6 % | 5.6 % (sg13g2_dlhq_1 GATE->D setup_falling rise_constraint) | 118.7 % (sg13g2_dlhrq_1 GATE->D setup_falling rise_constraint at (0.0186, 2.507)) |
| setup_rising fall_constraint | 24 | 20 | 8.0 % | 41.3 % (sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint) | -1380.4 % (sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint at (0.0186, 1.263)) |
| setup_rising rise_constraint | 24 | 24 | 5.3 % | 20.5 % (sg13g2_lgcp_1 CLK->GATE setup_rising rise_constraint) | 93.5 % (sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint at (0.0186, 1.263)) |
| three_state_disable cell_fall | 3 | 0 | 74.4 % | 95.5 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall) | 141.3 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall at (0.0966, 0.0299)) |
| three_state_disable cell_rise | 3 | 3 | 14.7 % | 16.4 % (sg13g2_ebufn_2 TE_B->Z three_state_disable cell_rise) | 58.3 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_rise at (0.0186, 0.02022)) |
| three_state_enable cell_fall | 3 | 0 | 26.0 % | 26.9 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_fall) | -33.2 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_fall at (0.0186, 2.429)) |
| three_state_enable cell_rise | 3 | 3 | 2.6 % | 2.7 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_rise) | -713.9 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_rise at (2.507, 0.02022)) |
| three_state_enable fall_transition | 3 | 3 | 2.2 % | 3.0 % (sg13g2_ebufn_8 TE_B->Z three_state_enable fall_transition) | 117.1 % (sg13g2_ebufn_2 TE_B->Z three_state_enable fall_transition at (0.0186, 0.008456)) |
| three_state_enable rise_transition | 3 | 3 | 2.2 % | 2.6 % (sg13g2_ebufn_8 TE_B->Z three_state_enable rise_transition) | 98.3 % (sg13g2_ebufn_4 TE_B->Z three_state_enable rise_transition at (2.507, 0.01073)) |

Combinational and three-state cells: 520 of 526 tables within the bar; sequential cells: 319 of 341.

All: **839 of 867 tables** within the bar (96.8 %); median of the table medians 2.9 %.

![histogram](sg13g2_fast_1p32V_m40C.png)

## Families furthest from the kit (worst table median)

| family | tables | within | median | worst median (where) |
|---|---:|---:|---:|---|
| ebufn | 30 | 24 | 2.7 % | 95.5 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall) |
| slgcp | 14 | 11 | 12.6 % | 71.8 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint) |
| lgcp | 10 | 7 | 10.8 % | 71.8 % (sg13g2_lgcp_1 CLK->CLK min_pulse_width rise_constraint) |
| sdfbbp | 38 | 36 | 3.9 % | 57.2 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint) |
| dlhrq | 18 | 17 | 3.1 % | 55.9 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dllrq | 18 | 15 | 2.3 % | 55.8 % (sg13g2_dllrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dlhr | 28 | 27 | 1.7 % | 53.6 % (sg13g2_dlhr_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dllr | 28 | 26 | 1.6 % | 53.3 % (sg13g2_dllr_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| sdfrbpq | 46 | 42 | 4.8 % | 41.3 % (sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint) |
| sdfrbp | 56 | 54 | 4.2 % | 36.0 % (sg13g2_sdfrbp_2 CLK->SCE setup_rising fall_constraint) |
| dfrbpq | 30 | 29 | 5.1 % | 26.4 % (sg13g2_dfrbpq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| a221oi | 20 | 20 | 3.4 % | 18.4 % (sg13g2_a221oi_1 C1->Y rise_transition) |
| dfrbp | 42 | 42 | 3.2 % | 13.5 % (sg13g2_dfrbp_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| inv | 20 | 20 | 5.5 % | 9.2 % (sg13g2_inv_16 A->Y fall_transition) |
| buf | 20 | 20 | 3.5 % | 8.1 % (sg13g2_buf_16 A->X cell_fall) |

41 families in families.csv; 28 tables over the bar in tables.csv (column pass).

## Leakage against the kit

Per state (input vector; flip-flops and latches: input vector and Q, ttw.char.seqleak) the ratio ours / kit, the kit's `when` matched as a function; cell_leakage_power is the mean over the states on both sides. A factor, not a percentage: the kit's states differ from ours by the pfets' GIDL (reports/leakage.md).

| route | cells | states (the kit's matched) | median of the cells' median ratios | cells within x2 | cell_leakage_power ours / kit: median (min .. max) |
|---|---:|---:|---:|---:|---|
| static | 9 | 10 (2) | 0.97 | 1 of 1 | 1.00 (0.98 .. 1) |
| sequential | 14 | 366 (176) | 0.96 | 14 of 14 | 0.96 (0.94 .. 0.96) |
| combinational | 58 | 450 (284) | 0.97 | 34 of 34 | 0.97 (0.54 .. 1) |

Cells written without leakage groups: 2 (sg13g2_lgcp_1, sg13g2_slgcp_1; a clock gate has no stored state a pin shows: ttw.char.seqleak does not do them); cells whose kit entry has no per-state groups (cell_leakage_power only): sg13g2_a21oi_1, sg13g2_a21oi_2, sg13g2_a221oi_1, sg13g2_a22oi_1, sg13g2_buf_1, sg13g2_buf_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_decap_4, sg13g2_decap_8, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, sg13g2_einvn_2, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8, sg13g2_inv_1 .... Per cell in leakage.csv.

## Cells not done

| cell | stage: reason |
|---|---|
| sg13g2_antennanp | static: OUT/decks/fast_1p32V_m40C__sg13g2_antennanp__pincap.sp: timestep too small: doAnalyses: TRAN: Timestep too small; time = 4.0905e-09, timestep = 1.25e-23: trouble with node "d.xp_a.xd1.d1#internal" |

## Run

- this run: decks 115 run, 1343 cached, 5 failed; wall 862 s (characterisation 859 s, Liberty + merge 1 s, reads 0 s, comparison 1 s); ngspice CPU (user + sys) of the decks it ran 1375 s; 2 worker(s)
- the library's cost whichever run made each deck (the cache entries' own CPU times): 1458 deck runs looked up, 12486 s of ngspice CPU (3.47 core-hours; on 8 cores at best 26 min)
- the same by stage (pool label: deck runs, ngspice CPU s, share): sequential 238, 10989 s, 88 %; timing 377, 945 s, 8 %; structure (2nd walk) (precise) 1, 200 s, 2 %; structure 16, 127 s, 1 %; structure (2nd walk) 3, 125 s, 1 %; leakage set (seq) 366, 52 s, 0 %; leakage (seq) 366, 35 s, 0 %; function 58, 12 s, 0 %; static 33, 1 s, 0 %
- command: `ttw library --kit sg13g2 --pvt fast_1p32V_m40C --out OUT --no-power -j 2`
