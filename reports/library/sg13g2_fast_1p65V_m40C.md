# Whole library: sg13g2_stdcell at fast_1p65V_m40C against the kit's own tables

Made by session 8's code (commit named in reports/library/sg13g2_all_pvts.md), cold (empty result cache) but for the decks the PVTs share, 8 workers; the run's own report, paths shortened to OUT.

Compared: our Liberty (`ttw library`, kit netlists, kit grid, no internal power) with the shipped `sg13g2_stdcell_fast_1p65V_m40C.lib`, point for point on the kit's grid: median |ours/kit - 1| per table, bar 25 % (ttw.check.compare; values under the kit's absolute floor are judged in ps / fJ as there). Every number from this project's ngspice runs.

## Cells

- in the kit's Liberty: 84; in its netlist too: 84; asked for: 84
- written: **83** (58 combinational / three-state, 16 sequential, 9 physical-only or constant)
- failed: **1** (each with its reason below)
- written but not compared: 0
- merged: `OUT/lib/fast_1p65V_m40C.lib`; OpenSTA: read with zero warnings; Yosys: read with zero warnings

## Against the kit, per table type

Worst point at (index_1, index_2): delay tables (input slew ns, load pF); constraint tables (related pin slew, constrained pin slew) as the kit's template orders them.

| table type | tables | within 25 % | median of medians | worst median (where) | worst point (where) |
|---|---:|---:|---:|---|---|
| cell_fall | 136 | 136 | 2.5 % | 8.9 % (sg13g2_inv_16 A->Y cell_fall) | -832.3 % (sg13g2_nor4_2 D->Y cell_fall at (2.507, 0.001)) |
| cell_rise | 136 | 136 | 2.6 % | 16.4 % (sg13g2_a221oi_1 C1->Y cell_rise) | -451.7 % (sg13g2_nand4_1 A->Y cell_rise at (2.507, 0.001)) |
| clear cell_fall | 14 | 14 | 3.0 % | 11.7 % (sg13g2_dfrbpq_2 RESET_B->Q clear cell_fall) | 21.1 % (sg13g2_sdfrbp_1 RESET_B->Q clear cell_fall at (0.0186, 0.3)) |
| clear fall_transition | 14 | 14 | 2.1 % | 3.0 % (sg13g2_dfrbp_2 RESET_B->Q clear fall_transition) | -30.2 % (sg13g2_dlhr_1 RESET_B->Q clear fall_transition at (2.507, 0.0234)) |
| fall_transition | 136 | 136 | 2.6 % | 7.4 % (sg13g2_inv_16 A->Y fall_transition) | 97.0 % (sg13g2_einvn_8 A->Z fall_transition at (0.0186, 0.02998)) |
| falling_edge cell_fall | 3 | 3 | 1.6 % | 1.9 % (sg13g2_dllr_1 GATE_N->Q_N falling_edge cell_fall) | -6.1 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_fall at (0.0186, 0.001)) |
| falling_edge cell_rise | 3 | 3 | 2.3 % | 2.6 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_rise) | -6.8 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_rise at (0.0186, 0.001)) |
| falling_edge fall_transition | 3 | 3 | 1.5 % | 1.6 % (sg13g2_dllrq_1 GATE_N->Q falling_edge fall_transition) | -5.1 % (sg13g2_dllrq_1 GATE_N->Q falling_edge fall_transition at (0.174, 0.001)) |
| falling_edge rise_transition | 3 | 3 | 1.2 % | 1.4 % (sg13g2_dllrq_1 GATE_N->Q falling_edge rise_transition) | -5.7 % (sg13g2_dllrq_1 GATE_N->Q falling_edge rise_transition at (0.174, 0.001)) |
| hold_falling fall_constraint | 3 | 3 | 4.1 % | 4.3 % (sg13g2_dlhq_1 GATE->D hold_falling fall_constraint) | 14.9 % (sg13g2_dlhq_1 GATE->D hold_falling fall_constraint at (1.263, 1.263)) |
| hold_falling rise_constraint | 3 | 3 | 4.2 % | 4.6 % (sg13g2_dlhrq_1 GATE->D hold_falling rise_constraint) | -27.8 % (sg13g2_dlhrq_1 GATE->D hold_falling rise_constraint at (0.0186, 1.263)) |
| hold_rising fall_constraint | 24 | 23 | 6.6 % | 64.6 % (sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint) | 307.4 % (sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint at (2.507, 1.263)) |
| hold_rising rise_constraint | 24 | 18 | 4.2 % | 60.1 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint) | -753.3 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint at (0.0186, 2.507)) |
| min_pulse_width fall_constraint | 25 | 20 | 5.2 % | 57.1 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) | -57.1 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint at (0.0186, -)) |
| min_pulse_width rise_constraint | 14 | 12 | 6.5 % | 71.9 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint) | -71.9 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint at (0.0186, -)) |
| non_seq_hold_rising rise_constraint | 1 | 1 | 15.6 % | 15.6 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint) | 34.1 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint at (0.0186, 2.507)) |
| non_seq_setup_rising rise_constraint | 1 | 1 | 13.3 % | 13.3 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint) | 87.4 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint at (0.0186, 2.507)) |
| preset cell_rise | 8 | 8 | 4.4 % | 7.1 % (sg13g2_sdfrbp_1 RESET_B->Q_N preset cell_rise) | -16.4 % (sg13g2_sdfrbp_1 RESET_B->Q_N preset cell_rise at (0.6408, 0.001)) |
| preset rise_transition | 8 | 8 | 1.3 % | 2.2 % (sg13g2_sdfbbp_1 RESET_B->Q_N preset rise_transition) | 33.6 % (sg13g2_dfrbp_2 RESET_B->Q_N preset rise_transition at (0.0966, 0.001)) |
| recovery_falling rise_constraint | 2 | 2 | 11.6 % | 12.1 % (sg13g2_dlhrq_1 GATE->RESET_B recovery_falling rise_constraint) | -160.7 % (sg13g2_dlhr_1 GATE->RESET_B recovery_falling rise_constraint at (1.263, 0.5164)) |
| recovery_rising rise_constraint | 12 | 9 | 6.9 % | 45.6 % (sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint) | 197.6 % (sg13g2_dllr_1 GATE_N->RESET_B recovery_rising rise_constraint at (1.263, 1.263)) |
| removal_falling rise_constraint | 2 | 2 | 11.7 % | 12.2 % (sg13g2_dlhr_1 GATE->RESET_B removal_falling rise_constraint) | -102.0 % (sg13g2_dlhr_1 GATE->RESET_B removal_falling rise_constraint at (1.263, 0.5164)) |
| removal_rising rise_constraint | 12 | 10 | 3.6 % | 41.8 % (sg13g2_dllrq_1 GATE_N->RESET_B removal_rising rise_constraint) | -185.0 % (sg13g2_dllrq_1 GATE_N->RESET_B removal_rising rise_constraint at (2.507, 2.507)) |
| rise_transition | 136 | 136 | 2.0 % | 17.7 % (sg13g2_a221oi_1 C1->Y rise_transition) | 78.9 % (sg13g2_a221oi_1 C1->Y rise_transition at (0.0186, 0.001)) |
| rising_edge cell_fall | 18 | 18 | 4.2 % | 6.7 % (sg13g2_sdfbbp_1 CLK->Q_N rising_edge cell_fall) | -16.1 % (sg13g2_dlhrq_1 GATE->Q rising_edge cell_fall at (2.507, 0.001)) |
| rising_edge cell_rise | 18 | 18 | 3.2 % | 5.5 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge cell_rise) | -13.3 % (sg13g2_dlhr_1 GATE->Q_N rising_edge cell_rise at (2.507, 0.001)) |
| rising_edge fall_transition | 18 | 18 | 2.4 % | 4.0 % (sg13g2_sdfrbp_2 CLK->Q_N rising_edge fall_transition) | -12.9 % (sg13g2_sdfrbp_2 CLK->Q rising_edge fall_transition at (2.507, 0.001)) |
| rising_edge rise_transition | 18 | 18 | 1.6 % | 2.7 % (sg13g2_sdfrbp_2 CLK->Q rising_edge rise_transition) | -12.1 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge rise_transition at (0.3294, 0.001)) |
| setup_falling fall_constraint | 3 | 3 | 3.4 % | 4.3 % (sg13g2_dlhrq_1 GATE->D setup_falling fall_constraint) | 27.5 % (sg13g2_dlhrq_1 GATE->D setup_falling fall_constraint at (1.263, 1.263)) |
| setup_falling rise_constraint | 3 | 3 | 7.5 % | 8.2 % (sg13g2_dlhrq_1 GATE->D setup_falling rise_constraint) | 254.6 % (sg13g2_dlhrq_1 GATE->D setup_falling rise_constraint at (0.0186, 2.507)) |
| setup_rising fall_constraint | 24 | 23 | 7.6 % | 27.1 % (sg13g2_sdfbbp_1 CLK->SCE setup_rising fall_constraint) | -864.4 % (sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint at (0.0186, 2.507)) |
| setup_rising rise_constraint | 24 | 24 | 4.5 % | 19.6 % (sg13g2_slgcp_1 CLK->GATE setup_rising rise_constraint) | 138.2 % (sg13g2_dllrq_1 GATE_N->D setup_rising rise_constraint at (0.0186, 2.507)) |
| three_state_disable cell_fall | 3 | 0 | 56.1 % | 60.3 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall) | 162.0 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall at (0.0186, 0.0297)) |
| three_state_disable cell_rise | 3 | 3 | 22.8 % | 22.8 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_rise) | 68.7 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_rise at (0.0186, 0.02075)) |
| three_state_enable cell_fall | 3 | 3 | 4.0 % | 6.7 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_fall) | 17.0 % (sg13g2_ebufn_2 TE_B->Z three_state_enable cell_fall at (0.0186, 0.0084)) |
| three_state_enable cell_rise | 3 | 3 | 2.6 % | 3.3 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_rise) | -3014.6 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_rise at (2.507, 0.02075)) |
| three_state_enable fall_transition | 3 | 3 | 2.5 % | 2.8 % (sg13g2_ebufn_8 TE_B->Z three_state_enable fall_transition) | 111.0 % (sg13g2_ebufn_2 TE_B->Z three_state_enable fall_transition at (0.0186, 0.0084)) |
| three_state_enable rise_transition | 3 | 3 | 2.7 % | 3.3 % (sg13g2_ebufn_8 TE_B->Z three_state_enable rise_transition) | 183.9 % (sg13g2_ebufn_2 TE_B->Z three_state_enable rise_transition at (2.507, 0.006052)) |

Combinational and three-state cells: 523 of 526 tables within the bar; sequential cells: 321 of 341.

All: **844 of 867 tables** within the bar (97.3 %); median of the table medians 2.8 %.

![histogram](sg13g2_fast_1p65V_m40C.png)

## Families furthest from the kit (worst table median)

| family | tables | within | median | worst median (where) |
|---|---:|---:|---:|---|
| slgcp | 14 | 11 | 10.5 % | 71.9 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint) |
| lgcp | 10 | 7 | 9.7 % | 71.0 % (sg13g2_lgcp_1 CLK->CLK min_pulse_width rise_constraint) |
| ebufn | 30 | 27 | 2.6 % | 60.3 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall) |
| sdfbbp | 38 | 35 | 3.8 % | 60.1 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint) |
| dlhrq | 18 | 17 | 3.2 % | 57.1 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dllrq | 18 | 15 | 2.5 % | 56.8 % (sg13g2_dllrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dlhr | 28 | 27 | 1.9 % | 55.6 % (sg13g2_dlhr_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dllr | 28 | 25 | 1.7 % | 55.1 % (sg13g2_dllr_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| sdfrbpq | 46 | 44 | 4.7 % | 26.7 % (sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint) |
| dfrbpq | 30 | 29 | 6.2 % | 25.3 % (sg13g2_dfrbpq_2 RESET_B->RESET_B min_pulse_width fall_constraint) |
| sdfrbp | 56 | 56 | 3.9 % | 21.5 % (sg13g2_sdfrbp_1 CLK->SCE hold_rising rise_constraint) |
| a221oi | 20 | 20 | 2.6 % | 17.7 % (sg13g2_a221oi_1 C1->Y rise_transition) |
| dfrbp | 42 | 42 | 3.9 % | 15.6 % (sg13g2_dfrbp_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| inv | 20 | 20 | 4.1 % | 8.9 % (sg13g2_inv_16 A->Y cell_fall) |
| buf | 20 | 20 | 3.6 % | 8.5 % (sg13g2_buf_16 A->X cell_rise) |

41 families in families.csv; 23 tables over the bar in tables.csv (column pass).

## Leakage against the kit

Per state (input vector; flip-flops and latches: input vector and Q, ttw.char.seqleak) the ratio ours / kit, the kit's `when` matched as a function; cell_leakage_power is the mean over the states on both sides. A factor, not a percentage: the kit's states differ from ours by the pfets' GIDL (reports/leakage.md).

| route | cells | states (the kit's matched) | median of the cells' median ratios | cells within x2 | cell_leakage_power ours / kit: median (min .. max) |
|---|---:|---:|---:|---:|---|
| static | 9 | 10 (2) | 0.98 | 1 of 1 | 1.00 (0.99 .. 1) |
| sequential | 14 | 366 (176) | 0.99 | 14 of 14 | 0.98 (0.96 .. 0.99) |
| combinational | 58 | 450 (284) | 0.99 | 34 of 34 | 0.99 (0.54 .. 1) |

Cells written without leakage groups: 2 (sg13g2_lgcp_1, sg13g2_slgcp_1; a clock gate has no stored state a pin shows: ttw.char.seqleak does not do them); cells whose kit entry has no per-state groups (cell_leakage_power only): sg13g2_a21oi_1, sg13g2_a21oi_2, sg13g2_a221oi_1, sg13g2_a22oi_1, sg13g2_buf_1, sg13g2_buf_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_decap_4, sg13g2_decap_8, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, sg13g2_einvn_2, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8, sg13g2_inv_1 .... Per cell in leakage.csv.

## Cells not done

| cell | stage: reason |
|---|---|
| sg13g2_antennanp | static: OUT/decks/fast_1p65V_m40C__sg13g2_antennanp__pincap.sp: timestep too small: doAnalyses: TRAN: Timestep too small; time = 4.12302e-09, timestep = 1.25e-23: trouble with node "d.xp_a.xd1.d1#internal" |

## Run

- this run: decks 1438 run, 20 cached, 4 failed; wall 1675 s (characterisation 1672 s, Liberty + merge 1 s, reads 0 s, comparison 1 s); ngspice CPU (user + sys) of the decks it ran 12877 s; 8 worker(s)
- the library's cost whichever run made each deck (the cache entries' own CPU times): 1458 deck runs looked up, 12878 s of ngspice CPU (3.58 core-hours; on 8 cores at best 27 min)
- the same by stage (pool label: deck runs, ngspice CPU s, share): sequential 238, 11597 s, 90 %; timing 377, 906 s, 7 %; structure (2nd walk) 4, 154 s, 1 %; structure 16, 123 s, 1 %; leakage set (seq) 366, 51 s, 0 %; leakage (seq) 366, 34 s, 0 %; function 58, 12 s, 0 %; static 33, 1 s, 0 %
- command: `ttw library --kit sg13g2 --pvt fast_1p65V_m40C --out OUT --no-power -j 8`
