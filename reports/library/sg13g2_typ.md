# Whole library: sg13g2_stdcell at typ_1p20V_25C against the kit's own tables

Made by the code of 20a2784 (session 8: the constraint search with predicted first points, DC-start timing decks, the 2 kOhm / 8 % disable rule), cold (empty result cache), 8 workers, right after the sky130 whole-library run; the run's own report, paths shortened to OUT. Session 6's run of the same cells (settle-form decks, bisection): the same 83 of 84 cells and 839 of 867 tables within the bar, 31 444 s of ngspice CPU against 12 979 s here.

Compared: our Liberty (`ttw library`, kit netlists, kit grid, no internal power) with the shipped `sg13g2_stdcell_typ_1p20V_25C.lib`, point for point on the kit's grid: median |ours/kit - 1| per table, bar 25 % (ttw.check.compare; values under the kit's absolute floor are judged in ps / fJ as there). Every number from this project's ngspice runs.

## Cells

- in the kit's Liberty: 84; in its netlist too: 84; asked for: 84
- written: **83** (58 combinational / three-state, 16 sequential, 9 physical-only or constant)
- failed: **1** (each with its reason below)
- written but not compared: 0
- merged: `OUT/lib/typ_1p20V_25C.lib`; OpenSTA: read with zero warnings; Yosys: read with zero warnings

## Against the kit, per table type

Worst point at (index_1, index_2): delay tables (input slew ns, load pF); constraint tables (related pin slew, constrained pin slew) as the kit's template orders them.

| table type | tables | within 25 % | median of medians | worst median (where) | worst point (where) |
|---|---:|---:|---:|---|---|
| cell_fall | 136 | 136 | 3.1 % | 8.9 % (sg13g2_inv_16 A->Y cell_fall) | 116.4 % (sg13g2_einvn_8 A->Z cell_fall at (2.507, 0.02992)) |
| cell_rise | 136 | 136 | 2.2 % | 16.7 % (sg13g2_a221oi_1 C1->Y cell_rise) | 86.1 % (sg13g2_einvn_8 A->Z cell_rise at (2.507, 0.01899)) |
| clear cell_fall | 14 | 14 | 4.0 % | 11.4 % (sg13g2_dfrbpq_2 RESET_B->Q clear cell_fall) | -23.3 % (sg13g2_dfrbpq_2 RESET_B->Q clear cell_fall at (2.507, 0.001)) |
| clear fall_transition | 14 | 14 | 1.6 % | 2.3 % (sg13g2_sdfrbpq_2 RESET_B->Q clear fall_transition) | -19.8 % (sg13g2_sdfrbpq_2 RESET_B->Q clear fall_transition at (0.3294, 0.001)) |
| fall_transition | 136 | 136 | 2.7 % | 8.2 % (sg13g2_inv_16 A->Y fall_transition) | 154.7 % (sg13g2_einvn_8 A->Z fall_transition at (0.0186, 0.02992)) |
| falling_edge cell_fall | 3 | 3 | 2.2 % | 2.7 % (sg13g2_dllr_1 GATE_N->Q_N falling_edge cell_fall) | -6.1 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_fall at (0.0966, 0.001)) |
| falling_edge cell_rise | 3 | 3 | 3.3 % | 3.5 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_rise) | -6.4 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_rise at (0.0966, 0.001)) |
| falling_edge fall_transition | 3 | 3 | 1.1 % | 1.2 % (sg13g2_dllrq_1 GATE_N->Q falling_edge fall_transition) | -8.0 % (sg13g2_dllrq_1 GATE_N->Q falling_edge fall_transition at (2.507, 0.001)) |
| falling_edge rise_transition | 3 | 3 | 0.7 % | 1.0 % (sg13g2_dllrq_1 GATE_N->Q falling_edge rise_transition) | -5.8 % (sg13g2_dllrq_1 GATE_N->Q falling_edge rise_transition at (0.6408, 0.001)) |
| hold_falling fall_constraint | 3 | 3 | 4.9 % | 5.5 % (sg13g2_dlhr_1 GATE->D hold_falling fall_constraint) | 87.7 % (sg13g2_dlhr_1 GATE->D hold_falling fall_constraint at (1.263, 1.263)) |
| hold_falling rise_constraint | 3 | 3 | 6.0 % | 7.0 % (sg13g2_dlhr_1 GATE->D hold_falling rise_constraint) | 62.3 % (sg13g2_dlhrq_1 GATE->D hold_falling rise_constraint at (0.0186, 1.263)) |
| hold_rising fall_constraint | 24 | 23 | 5.6 % | 45.4 % (sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint) | 372.1 % (sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint at (1.263, 1.263)) |
| hold_rising rise_constraint | 24 | 19 | 6.2 % | 39.8 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint) | -535.8 % (sg13g2_sdfrbp_2 CLK->SCE hold_rising rise_constraint at (0.0186, 2.507)) |
| min_pulse_width fall_constraint | 25 | 20 | 4.9 % | 56.4 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) | -56.4 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint at (0.0186, -)) |
| min_pulse_width rise_constraint | 14 | 12 | 4.9 % | 74.4 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint) | -74.4 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint at (0.0186, -)) |
| non_seq_hold_rising rise_constraint | 1 | 1 | 18.2 % | 18.2 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint) | 124.3 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint at (0.0186, 2.507)) |
| non_seq_setup_rising rise_constraint | 1 | 1 | 16.3 % | 16.3 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint) | 120.8 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint at (0.0186, 2.507)) |
| preset cell_rise | 8 | 8 | 4.4 % | 6.7 % (sg13g2_sdfrbp_1 RESET_B->Q_N preset cell_rise) | -23.1 % (sg13g2_sdfrbp_1 RESET_B->Q_N preset cell_rise at (2.507, 0.001)) |
| preset rise_transition | 8 | 8 | 1.1 % | 2.0 % (sg13g2_dfrbp_2 RESET_B->Q_N preset rise_transition) | 37.1 % (sg13g2_sdfrbp_2 RESET_B->Q_N preset rise_transition at (0.174, 0.001)) |
| recovery_falling rise_constraint | 2 | 1 | 25.4 % | 30.7 % (sg13g2_dlhrq_1 GATE->RESET_B recovery_falling rise_constraint) | 401.8 % (sg13g2_dlhr_1 GATE->RESET_B recovery_falling rise_constraint at (2.507, 1.263)) |
| recovery_rising rise_constraint | 12 | 10 | 5.4 % | 31.6 % (sg13g2_dllrq_1 GATE_N->RESET_B recovery_rising rise_constraint) | 452.8 % (sg13g2_dllr_1 GATE_N->RESET_B recovery_rising rise_constraint at (2.507, 1.263)) |
| removal_falling rise_constraint | 2 | 1 | 25.8 % | 30.0 % (sg13g2_dlhrq_1 GATE->RESET_B removal_falling rise_constraint) | -443.4 % (sg13g2_dlhr_1 GATE->RESET_B removal_falling rise_constraint at (2.507, 1.263)) |
| removal_rising rise_constraint | 12 | 11 | 3.6 % | 30.5 % (sg13g2_dllr_1 GATE_N->RESET_B removal_rising rise_constraint) | -498.0 % (sg13g2_dllr_1 GATE_N->RESET_B removal_rising rise_constraint at (2.507, 1.263)) |
| rise_transition | 136 | 136 | 1.3 % | 19.7 % (sg13g2_a221oi_1 C1->Y rise_transition) | 99.0 % (sg13g2_einvn_8 A->Z rise_transition at (0.0186, 0.01899)) |
| rising_edge cell_fall | 18 | 18 | 3.0 % | 5.6 % (sg13g2_sdfbbp_1 CLK->Q_N rising_edge cell_fall) | -10.5 % (sg13g2_dfrbp_2 CLK->Q rising_edge cell_fall at (0.0966, 0.001)) |
| rising_edge cell_rise | 18 | 18 | 2.2 % | 3.9 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge cell_rise) | -10.9 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge cell_rise at (0.0966, 0.001)) |
| rising_edge fall_transition | 18 | 18 | 1.7 % | 3.2 % (sg13g2_sdfrbp_2 CLK->Q_N rising_edge fall_transition) | -12.2 % (sg13g2_sdfrbp_2 CLK->Q rising_edge fall_transition at (0.0186, 0.001)) |
| rising_edge rise_transition | 18 | 18 | 1.0 % | 1.8 % (sg13g2_dfrbp_2 CLK->Q rising_edge rise_transition) | -12.0 % (sg13g2_sdfrbp_2 CLK->Q rising_edge rise_transition at (0.0186, 0.001)) |
| setup_falling fall_constraint | 3 | 3 | 4.9 % | 5.8 % (sg13g2_dlhq_1 GATE->D setup_falling fall_constraint) | 73.5 % (sg13g2_dlhq_1 GATE->D setup_falling fall_constraint at (2.507, 2.507)) |
| setup_falling rise_constraint | 3 | 3 | 4.1 % | 5.5 % (sg13g2_dlhq_1 GATE->D setup_falling rise_constraint) | 108.9 % (sg13g2_dlhrq_1 GATE->D setup_falling rise_constraint at (0.0186, 2.507)) |
| setup_rising fall_constraint | 24 | 20 | 5.3 % | 29.9 % (sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint) | 638.8 % (sg13g2_sdfrbpq_2 CLK->SCE setup_rising fall_constraint at (0.0186, 1.263)) |
| setup_rising rise_constraint | 24 | 24 | 4.4 % | 21.1 % (sg13g2_lgcp_1 CLK->GATE setup_rising rise_constraint) | -218.5 % (sg13g2_sdfbbp_1 CLK->SCD setup_rising rise_constraint at (0.0186, 2.507)) |
| three_state_disable cell_fall | 3 | 0 | 92.1 % | 111.5 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall) | 118.9 % (sg13g2_ebufn_4 TE_B->Z three_state_disable cell_fall at (2.507, 0.0155)) |
| three_state_disable cell_rise | 3 | 3 | 6.7 % | 10.3 % (sg13g2_ebufn_2 TE_B->Z three_state_disable cell_rise) | 39.8 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_rise at (0.0186, 0.01855)) |
| three_state_enable cell_fall | 3 | 0 | 32.0 % | 32.1 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_fall) | -41.3 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_fall at (0.0186, 2.429)) |
| three_state_enable cell_rise | 3 | 3 | 2.0 % | 2.2 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_rise) | -69.4 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_rise at (2.507, 0.01855)) |
| three_state_enable fall_transition | 3 | 3 | 2.4 % | 3.1 % (sg13g2_ebufn_2 TE_B->Z three_state_enable fall_transition) | 114.3 % (sg13g2_ebufn_2 TE_B->Z three_state_enable fall_transition at (0.0186, 0.008404)) |
| three_state_enable rise_transition | 3 | 3 | 1.7 % | 1.9 % (sg13g2_ebufn_2 TE_B->Z three_state_enable rise_transition) | 73.0 % (sg13g2_ebufn_2 TE_B->Z three_state_enable rise_transition at (0.0186, 0.005499)) |

Combinational and three-state cells: 520 of 526 tables within the bar; sequential cells: 319 of 341.

All: **839 of 867 tables** within the bar (96.8 %); median of the table medians 2.8 %.

![histogram](sg13g2_typ.png)

## Families furthest from the kit (worst table median)

| family | tables | within | median | worst median (where) |
|---|---:|---:|---:|---|
| ebufn | 30 | 24 | 2.4 % | 111.5 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall) |
| slgcp | 14 | 13 | 10.7 % | 74.4 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint) |
| lgcp | 10 | 7 | 7.7 % | 74.2 % (sg13g2_lgcp_1 CLK->CLK min_pulse_width rise_constraint) |
| dlhrq | 18 | 15 | 2.8 % | 56.4 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dllrq | 18 | 16 | 1.9 % | 56.3 % (sg13g2_dllrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dlhr | 28 | 27 | 1.3 % | 54.4 % (sg13g2_dlhr_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dllr | 28 | 25 | 1.4 % | 53.9 % (sg13g2_dllr_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| sdfbbp | 38 | 37 | 3.5 % | 39.8 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint) |
| sdfrbpq | 46 | 42 | 4.6 % | 29.9 % (sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint) |
| sdfrbp | 56 | 53 | 4.3 % | 26.5 % (sg13g2_sdfrbp_1 CLK->SCE setup_rising fall_constraint) |
| dfrbpq | 30 | 29 | 3.9 % | 25.1 % (sg13g2_dfrbpq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| a221oi | 20 | 20 | 3.1 % | 19.7 % (sg13g2_a221oi_1 C1->Y rise_transition) |
| dfrbp | 42 | 42 | 3.1 % | 12.9 % (sg13g2_dfrbp_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| inv | 20 | 20 | 6.0 % | 8.9 % (sg13g2_inv_16 A->Y cell_fall) |
| buf | 20 | 20 | 3.2 % | 8.8 % (sg13g2_buf_16 A->X cell_fall) |

41 families in families.csv; 28 tables over the bar in tables.csv (column pass).

## Leakage against the kit

Per state (input vector; flip-flops and latches: input vector and Q, ttw.char.seqleak) the ratio ours / kit, the kit's `when` matched as a function; cell_leakage_power is the mean over the states on both sides. A factor, not a percentage: the kit's states differ from ours by the pfets' GIDL (reports/leakage.md).

| route | cells | states (the kit's matched) | median of the cells' median ratios | cells within x2 | cell_leakage_power ours / kit: median (min .. max) |
|---|---:|---:|---:|---:|---|
| static | 9 | 10 (2) | 0.96 | 1 of 1 | 1.00 (0.96 .. 1) |
| sequential | 14 | 366 (176) | 0.94 | 14 of 14 | 0.93 (0.89 .. 0.95) |
| combinational | 58 | 450 (284) | 0.95 | 34 of 34 | 0.95 (0.6 .. 0.97) |

Cells written without leakage groups: 2 (sg13g2_lgcp_1, sg13g2_slgcp_1; a clock gate has no stored state a pin shows: ttw.char.seqleak does not do them); cells whose kit entry has no per-state groups (cell_leakage_power only): sg13g2_a21oi_1, sg13g2_a21oi_2, sg13g2_a221oi_1, sg13g2_a22oi_1, sg13g2_buf_1, sg13g2_buf_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_decap_4, sg13g2_decap_8, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, sg13g2_einvn_2, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8, sg13g2_inv_1 .... Per cell in leakage.csv.

## Cells not done

| cell | stage: reason |
|---|---|
| sg13g2_antennanp | static: OUT/decks/typ_1p20V_25C__sg13g2_antennanp__pincap.sp: ngspice did not finish within 120 s |

## Run

- this run: decks 1438 run, 20 cached, 4 failed; wall 1873 s (characterisation 1871 s, Liberty + merge 1 s, reads 0 s, comparison 1 s); ngspice CPU (user + sys) of the decks it ran 12978 s; 8 worker(s)
- the library's cost whichever run made each deck (the cache entries' own CPU times): 1458 deck runs looked up, 12979 s of ngspice CPU (3.61 core-hours; on 8 cores at best 27 min)
- the same by stage (pool label: deck runs, ngspice CPU s, share): sequential 238, 11399 s, 88 %; timing 377, 1186 s, 9 %; structure (2nd walk) 4, 161 s, 1 %; structure 16, 127 s, 1 %; leakage set (seq) 366, 54 s, 0 %; leakage (seq) 366, 36 s, 0 %; function 58, 14 s, 0 %; static 33, 1 s, 0 %
- command: `ttw library --kit sg13g2 --pvt typ_1p20V_25C --out OUT --no-power -j 8`
