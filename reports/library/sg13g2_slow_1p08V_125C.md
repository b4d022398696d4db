# Whole library: sg13g2_stdcell at slow_1p08V_125C against the kit's own tables

Made by session 8's code (commit named in reports/library/sg13g2_all_pvts.md), cold (empty result cache) but for the decks the PVTs share, 8 workers; the run's own report, paths shortened to OUT.

Compared: our Liberty (`ttw library`, kit netlists, kit grid, no internal power) with the shipped `sg13g2_stdcell_slow_1p08V_125C.lib`, point for point on the kit's grid: median |ours/kit - 1| per table, bar 25 % (ttw.check.compare; values under the kit's absolute floor are judged in ps / fJ as there). Every number from this project's ngspice runs.

## Cells

- in the kit's Liberty: 84; in its netlist too: 84; asked for: 84
- written: **83** (58 combinational / three-state, 16 sequential, 9 physical-only or constant)
- failed: **1** (each with its reason below)
- written but not compared: 0
- merged: `OUT/lib/slow_1p08V_125C.lib`; OpenSTA: read with zero warnings; Yosys: read with zero warnings

## Against the kit, per table type

Worst point at (index_1, index_2): delay tables (input slew ns, load pF); constraint tables (related pin slew, constrained pin slew) as the kit's template orders them.

| table type | tables | within 25 % | median of medians | worst median (where) | worst point (where) |
|---|---:|---:|---:|---|---|
| cell_fall | 136 | 136 | 2.8 % | 8.4 % (sg13g2_inv_16 A->Y cell_fall) | 101.9 % (sg13g2_einvn_8 A->Z cell_fall at (2.507, 0.02971)) |
| cell_rise | 136 | 136 | 2.2 % | 18.2 % (sg13g2_a221oi_1 C1->Y cell_rise) | 68.1 % (sg13g2_einvn_8 A->Z cell_rise at (2.507, 0.01656)) |
| clear cell_fall | 14 | 14 | 3.2 % | 8.7 % (sg13g2_dfrbpq_2 RESET_B->Q clear cell_fall) | -19.9 % (sg13g2_dfrbpq_2 RESET_B->Q clear cell_fall at (2.507, 0.001)) |
| clear fall_transition | 14 | 14 | 1.1 % | 1.7 % (sg13g2_dfrbp_2 RESET_B->Q clear fall_transition) | -22.3 % (sg13g2_sdfrbpq_2 RESET_B->Q clear fall_transition at (0.3294, 0.001)) |
| fall_transition | 136 | 136 | 1.8 % | 8.3 % (sg13g2_nor2_2 A->Y fall_transition) | 192.2 % (sg13g2_einvn_8 A->Z fall_transition at (0.0186, 0.02971)) |
| falling_edge cell_fall | 3 | 3 | 2.1 % | 2.6 % (sg13g2_dllr_1 GATE_N->Q_N falling_edge cell_fall) | -5.7 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_fall at (0.0966, 0.001)) |
| falling_edge cell_rise | 3 | 3 | 3.4 % | 3.5 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_rise) | -6.3 % (sg13g2_dllr_1 GATE_N->Q falling_edge cell_rise at (0.0966, 0.001)) |
| falling_edge fall_transition | 3 | 3 | 0.8 % | 0.9 % (sg13g2_dllrq_1 GATE_N->Q falling_edge fall_transition) | -6.6 % (sg13g2_dllrq_1 GATE_N->Q falling_edge fall_transition at (2.507, 0.001)) |
| falling_edge rise_transition | 3 | 3 | 0.6 % | 0.8 % (sg13g2_dllrq_1 GATE_N->Q falling_edge rise_transition) | -6.0 % (sg13g2_dllrq_1 GATE_N->Q falling_edge rise_transition at (0.3294, 0.001)) |
| hold_falling fall_constraint | 3 | 3 | 5.4 % | 7.0 % (sg13g2_dlhr_1 GATE->D hold_falling fall_constraint) | 127.4 % (sg13g2_dlhr_1 GATE->D hold_falling fall_constraint at (2.507, 2.507)) |
| hold_falling rise_constraint | 3 | 3 | 7.3 % | 8.0 % (sg13g2_dlhr_1 GATE->D hold_falling rise_constraint) | 206.5 % (sg13g2_dlhr_1 GATE->D hold_falling rise_constraint at (0.0186, 2.507)) |
| hold_rising fall_constraint | 24 | 23 | 6.4 % | 44.2 % (sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint) | 558.3 % (sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint at (2.507, 2.507)) |
| hold_rising rise_constraint | 24 | 22 | 7.9 % | 40.0 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint) | 429.6 % (sg13g2_slgcp_1 CLK->GATE hold_rising rise_constraint at (0.0186, 0.5164)) |
| min_pulse_width fall_constraint | 25 | 21 | 5.5 % | 59.5 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) | -59.5 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint at (0.0186, -)) |
| min_pulse_width rise_constraint | 14 | 12 | 5.4 % | 74.6 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint) | -74.6 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint at (0.0186, -)) |
| non_seq_hold_rising rise_constraint | 1 | 1 | 17.8 % | 17.8 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint) | 152.2 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint at (0.0186, 2.507)) |
| non_seq_setup_rising rise_constraint | 1 | 1 | 14.1 % | 14.1 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint) | 100.1 % (sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint at (0.0186, 2.507)) |
| preset cell_rise | 8 | 8 | 3.5 % | 4.6 % (sg13g2_sdfbbp_1 RESET_B->Q_N preset cell_rise) | -19.7 % (sg13g2_sdfrbp_1 RESET_B->Q_N preset cell_rise at (2.507, 0.001)) |
| preset rise_transition | 8 | 8 | 1.1 % | 2.5 % (sg13g2_sdfrbp_2 RESET_B->Q_N preset rise_transition) | 42.8 % (sg13g2_sdfrbp_2 RESET_B->Q_N preset rise_transition at (0.174, 0.001)) |
| recovery_falling rise_constraint | 2 | 2 | 18.6 % | 22.6 % (sg13g2_dlhrq_1 GATE->RESET_B recovery_falling rise_constraint) | -117.3 % (sg13g2_dlhr_1 GATE->RESET_B recovery_falling rise_constraint at (0.0186, 0.0186)) |
| recovery_rising rise_constraint | 12 | 10 | 4.3 % | 28.1 % (sg13g2_dllrq_1 GATE_N->RESET_B recovery_rising rise_constraint) | 474.6 % (sg13g2_dllr_1 GATE_N->RESET_B recovery_rising rise_constraint at (2.507, 1.263)) |
| removal_falling rise_constraint | 2 | 1 | 25.9 % | 28.9 % (sg13g2_dlhrq_1 GATE->RESET_B removal_falling rise_constraint) | 669.6 % (sg13g2_dlhr_1 GATE->RESET_B removal_falling rise_constraint at (1.263, 0.5164)) |
| removal_rising rise_constraint | 12 | 11 | 4.7 % | 30.9 % (sg13g2_dllr_1 GATE_N->RESET_B removal_rising rise_constraint) | -275.4 % (sg13g2_sdfbbp_1 CLK->SET_B removal_rising rise_constraint at (1.263, 0.5164)) |
| rise_transition | 136 | 136 | 1.0 % | 20.2 % (sg13g2_a221oi_1 C1->Y rise_transition) | 94.1 % (sg13g2_einvn_8 A->Z rise_transition at (0.0186, 0.01656)) |
| rising_edge cell_fall | 18 | 18 | 3.1 % | 5.5 % (sg13g2_sdfbbp_1 CLK->Q_N rising_edge cell_fall) | -11.1 % (sg13g2_sdfrbpq_2 CLK->Q rising_edge cell_fall at (0.0966, 0.001)) |
| rising_edge cell_rise | 18 | 18 | 2.4 % | 4.3 % (sg13g2_dfrbp_2 CLK->Q_N rising_edge cell_rise) | -11.7 % (sg13g2_sdfrbp_2 CLK->Q_N rising_edge cell_rise at (0.0966, 0.001)) |
| rising_edge fall_transition | 18 | 18 | 1.1 % | 2.6 % (sg13g2_sdfrbpq_2 CLK->Q rising_edge fall_transition) | -12.4 % (sg13g2_dfrbp_2 CLK->Q rising_edge fall_transition at (0.3294, 0.001)) |
| rising_edge rise_transition | 18 | 18 | 0.7 % | 1.4 % (sg13g2_sdfrbpq_2 CLK->Q rising_edge rise_transition) | -11.7 % (sg13g2_sdfrbp_2 CLK->Q rising_edge rise_transition at (0.0186, 0.001)) |
| setup_falling fall_constraint | 3 | 3 | 4.8 % | 6.9 % (sg13g2_dlhrq_1 GATE->D setup_falling fall_constraint) | -46.2 % (sg13g2_dlhq_1 GATE->D setup_falling fall_constraint at (2.507, 2.507)) |
| setup_falling rise_constraint | 3 | 3 | 2.5 % | 3.6 % (sg13g2_dlhq_1 GATE->D setup_falling rise_constraint) | 95.1 % (sg13g2_dlhrq_1 GATE->D setup_falling rise_constraint at (0.0186, 2.507)) |
| setup_rising fall_constraint | 24 | 20 | 6.7 % | 30.0 % (sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint) | -648.5 % (sg13g2_sdfrbp_2 CLK->SCE setup_rising fall_constraint at (0.0186, 2.507)) |
| setup_rising rise_constraint | 24 | 24 | 3.4 % | 11.5 % (sg13g2_lgcp_1 CLK->GATE setup_rising rise_constraint) | -149.5 % (sg13g2_sdfbbp_1 CLK->D setup_rising rise_constraint at (0.0186, 2.507)) |
| three_state_disable cell_fall | 3 | 0 | 50.0 % | 71.0 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall) | 240.5 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall at (2.507, 0.02933)) |
| three_state_disable cell_rise | 3 | 3 | 2.6 % | 3.0 % (sg13g2_ebufn_2 TE_B->Z three_state_disable cell_rise) | 22.1 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_rise at (0.0186, 0.0163)) |
| three_state_enable cell_fall | 3 | 0 | 36.6 % | 37.1 % (sg13g2_ebufn_4 TE_B->Z three_state_enable cell_fall) | -47.7 % (sg13g2_ebufn_2 TE_B->Z three_state_enable cell_fall at (0.0186, 0.6074)) |
| three_state_enable cell_rise | 3 | 3 | 1.9 % | 2.1 % (sg13g2_ebufn_8 TE_B->Z three_state_enable cell_rise) | 44.6 % (sg13g2_ebufn_2 TE_B->Z three_state_enable cell_rise at (2.507, 0.004865)) |
| three_state_enable fall_transition | 3 | 3 | 3.2 % | 3.8 % (sg13g2_ebufn_2 TE_B->Z three_state_enable fall_transition) | 117.5 % (sg13g2_ebufn_2 TE_B->Z three_state_enable fall_transition at (0.0186, 0.008383)) |
| three_state_enable rise_transition | 3 | 3 | 1.6 % | 2.1 % (sg13g2_ebufn_2 TE_B->Z three_state_enable rise_transition) | 63.2 % (sg13g2_ebufn_2 TE_B->Z three_state_enable rise_transition at (0.0186, 0.004865)) |

Combinational and three-state cells: 520 of 526 tables within the bar; sequential cells: 324 of 341.

All: **844 of 867 tables** within the bar (97.3 %); median of the table medians 2.4 %.

![histogram](sg13g2_slow_1p08V_125C.png)

## Families furthest from the kit (worst table median)

| family | tables | within | median | worst median (where) |
|---|---:|---:|---:|---|
| slgcp | 14 | 13 | 11.2 % | 74.6 % (sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint) |
| lgcp | 10 | 7 | 7.2 % | 74.4 % (sg13g2_lgcp_1 CLK->CLK min_pulse_width rise_constraint) |
| ebufn | 30 | 24 | 2.5 % | 71.0 % (sg13g2_ebufn_8 TE_B->Z three_state_disable cell_fall) |
| dlhrq | 18 | 16 | 2.1 % | 59.5 % (sg13g2_dlhrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dllrq | 18 | 16 | 1.8 % | 59.4 % (sg13g2_dllrq_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dllr | 28 | 25 | 1.5 % | 57.1 % (sg13g2_dllr_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| dlhr | 28 | 27 | 1.2 % | 56.7 % (sg13g2_dlhr_1 RESET_B->RESET_B min_pulse_width fall_constraint) |
| sdfbbp | 38 | 37 | 3.9 % | 40.0 % (sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint) |
| sdfrbpq | 46 | 44 | 4.3 % | 30.0 % (sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint) |
| sdfrbp | 56 | 54 | 3.9 % | 27.9 % (sg13g2_sdfrbp_1 CLK->SCE setup_rising fall_constraint) |
| dfrbpq | 30 | 30 | 4.7 % | 21.8 % (sg13g2_dfrbpq_2 RESET_B->RESET_B min_pulse_width fall_constraint) |
| a221oi | 20 | 20 | 2.4 % | 20.2 % (sg13g2_a221oi_1 C1->Y rise_transition) |
| dfrbp | 42 | 42 | 3.2 % | 13.4 % (sg13g2_dfrbp_2 CLK->D hold_rising rise_constraint) |
| inv | 20 | 20 | 5.5 % | 8.4 % (sg13g2_inv_16 A->Y cell_fall) |
| nor2 | 16 | 16 | 4.6 % | 8.3 % (sg13g2_nor2_2 A->Y fall_transition) |

41 families in families.csv; 23 tables over the bar in tables.csv (column pass).

## Leakage against the kit

Per state (input vector; flip-flops and latches: input vector and Q, ttw.char.seqleak) the ratio ours / kit, the kit's `when` matched as a function; cell_leakage_power is the mean over the states on both sides. A factor, not a percentage: the kit's states differ from ours by the pfets' GIDL (reports/leakage.md).

| route | cells | states (the kit's matched) | median of the cells' median ratios | cells within x2 | cell_leakage_power ours / kit: median (min .. max) |
|---|---:|---:|---:|---:|---|
| static | 9 | 10 (2) | 0.98 | 1 of 1 | 1.00 (0.99 .. 1) |
| sequential | 14 | 366 (176) | 0.99 | 14 of 14 | 0.99 (0.94 .. 1) |
| combinational | 58 | 450 (284) | 0.99 | 34 of 34 | 0.99 (0.7 .. 0.99) |

Cells written without leakage groups: 2 (sg13g2_lgcp_1, sg13g2_slgcp_1; a clock gate has no stored state a pin shows: ttw.char.seqleak does not do them); cells whose kit entry has no per-state groups (cell_leakage_power only): sg13g2_a21oi_1, sg13g2_a21oi_2, sg13g2_a221oi_1, sg13g2_a22oi_1, sg13g2_buf_1, sg13g2_buf_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_decap_4, sg13g2_decap_8, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, sg13g2_einvn_2, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8, sg13g2_inv_1 .... Per cell in leakage.csv.

## Cells not done

| cell | stage: reason |
|---|---|
| sg13g2_antennanp | static: OUT3/decks/slow_1p08V_125C__sg13g2_antennanp__pincap.sp: timestep too small: doAnalyses: TRAN: Timestep too small; time = 3.44871e-09, timestep = 1.25e-23: trouble with node "vvdd#branch" |

## Run

- this run: decks 116 run, 1342 cached, 5 failed; wall 1214 s (characterisation 1210 s, Liberty + merge 2 s, reads 0 s, comparison 2 s); ngspice CPU (user + sys) of the decks it ran 1578 s; 2 worker(s)
- the library's cost whichever run made each deck (the cache entries' own CPU times): 1458 deck runs looked up, 12277 s of ngspice CPU (3.41 core-hours; on 8 cores at best 26 min)
- the same by stage (pool label: deck runs, ngspice CPU s, share): sequential 238, 10438 s, 85 %; timing 377, 1280 s, 10 %; structure (2nd walk) (precise) 1, 216 s, 2 %; structure 16, 124 s, 1 %; structure (2nd walk) 3, 123 s, 1 %; leakage set (seq) 366, 50 s, 0 %; leakage (seq) 366, 33 s, 0 %; function 58, 12 s, 0 %; static 33, 1 s, 0 %
- command: `ttw library --kit sg13g2 --pvt slow_1p08V_125C --out OUT --no-power -j 2`
