# Whole library: sky130_fd_sc_hd at tt_025C_1v80 against the kit's own tables

Made by the code of 20a2784 (session 8: the constraint search with predicted first points; DC-start timing decks, the 2 kOhm / 8 % disable rule), cold (empty result cache), on an 8-core machine with nothing else running but this session's editor; the run's own report, paths shortened to OUT.

Compared: our Liberty (`ttw library`, kit netlists, kit grid, no internal power) with the shipped `sky130_fd_sc_hd__tt_025C_1v80.lib`, point for point on the kit's grid: median |ours/kit - 1| per table, bar 25 % (ttw.check.compare; values under the kit's absolute floor are judged in ps / fJ as there). Every number from this project's ngspice runs.

## Cells

- in the kit's Liberty: 428; in its netlist too: 428; asked for: 428
- written: **427** (344 combinational / three-state, 69 sequential, 14 physical-only or constant)
- failed: **1** (each with its reason below)
- written but not compared: 0
- merged: `OUT/lib/tt_025C_1v80.lib`; OpenSTA: read with zero warnings; Yosys: read with zero warnings

## Against the kit, per table type

Worst point at (index_1, index_2): delay tables (input slew ns, load pF); constraint tables (related pin slew, constrained pin slew) as the kit's template orders them.

| table type | tables | within 25 % | median of medians | worst median (where) | worst point (where) |
|---|---:|---:|---:|---|---|
| cell_fall | 1177 | 1054 | 16.2 % | 41.1 % (mux4_1 S0->X cell_fall) | 837.6 % (inv_2 A->Y cell_fall at (1.5, 0.001476)) |
| cell_rise | 1177 | 1077 | 15.5 % | 40.5 % (lpflow_isobufsrc_16 A->X cell_rise) | 376.8 % (buf_16 A->X cell_rise at (5, 0.0005)) |
| clear cell_fall | 38 | 31 | 17.7 % | 26.5 % (dfbbn_1 SET_B->Q_N clear cell_fall) | -48.4 % (sdfsbp_1 SET_B->Q_N clear cell_fall at (0.01, 0.0005)) |
| clear cell_rise | 16 | 16 | 13.8 % | 19.3 % (sdfbbp_1 SET_B->Q_N clear cell_rise) | -33.0 % (sdfbbp_1 SET_B->Q_N clear cell_rise at (0.01, 0.0005)) |
| clear fall_transition | 38 | 32 | 16.6 % | 30.9 % (dfbbp_1 SET_B->Q_N clear fall_transition) | 95.4 % (sdfsbp_2 SET_B->Q_N clear fall_transition at (1.5, 0.0005)) |
| clear rise_transition | 16 | 16 | 9.9 % | 13.4 % (dfbbn_2 SET_B->Q_N clear rise_transition) | -39.7 % (sdfbbp_1 SET_B->Q_N clear rise_transition at (0.02305, 0.0005)) |
| fall_transition | 1177 | 1087 | 15.9 % | 58.2 % (lpflow_isobufsrc_16 A->X fall_transition) | 158.8 % (fahcon_1 B->COUT_N fall_transition at (1.5, 0.0005)) |
| falling_edge cell_fall | 24 | 17 | 23.1 % | 31.1 % (sdfbbn_1 CLK_N->Q falling_edge cell_fall) | -38.8 % (sdfbbn_1 CLK_N->Q falling_edge cell_fall at (0.01, 0.0005)) |
| falling_edge cell_rise | 24 | 18 | 22.9 % | 30.8 % (sdfbbn_2 CLK_N->Q_N falling_edge cell_rise) | -43.9 % (dfrtn_1 CLK_N->Q falling_edge cell_rise at (0.01, 0.0005)) |
| falling_edge fall_transition | 24 | 24 | 16.5 % | 21.4 % (dfbbn_1 CLK_N->Q_N falling_edge fall_transition) | -37.8 % (dlrbn_1 GATE_N->Q falling_edge fall_transition at (0.01, 0.0005)) |
| falling_edge rise_transition | 24 | 24 | 10.9 % | 24.7 % (sdfrtn_1 CLK_N->Q falling_edge rise_transition) | -37.6 % (dlxbn_1 GATE_N->Q falling_edge rise_transition at (0.1225, 0.0005)) |
| hold_falling fall_constraint | 20 | 15 | 15.8 % | 47.0 % (sdfrtn_1 CLK_N->D hold_falling fall_constraint) | -528.8 % (sdfrtn_1 CLK_N->SCD hold_falling fall_constraint at (1.5, 0.01)) |
| hold_falling rise_constraint | 20 | 10 | 30.2 % | 47.1 % (dlrtp_1 GATE->D hold_falling rise_constraint) | -543.5 % (dlrtp_2 GATE->D hold_falling rise_constraint at (1.5, 0.01)) |
| hold_rising fall_constraint | 107 | 71 | 21.9 % | 71.8 % (dfsbp_2 CLK->D hold_rising fall_constraint) | -1792.2 % (sdfbbp_1 CLK->SCD hold_rising fall_constraint at (1.5, 0.01)) |
| hold_rising rise_constraint | 107 | 1 | 36.1 % | 68.1 % (dfsbp_1 CLK->D hold_rising rise_constraint) | -1633.4 % (sdlclkp_2 CLK->GATE hold_rising rise_constraint at (1.5, 0.01)) |
| min_pulse_width fall_constraint | 105 | 24 | 35.3 % | 65.0 % (sdfbbp_1 CLK->CLK min_pulse_width fall_constraint) | -65.0 % (sdfbbp_1 CLK->CLK min_pulse_width fall_constraint at (0.01, -)) |
| min_pulse_width rise_constraint | 53 | 4 | 41.4 % | 83.1 % (sedfxtp_1 CLK->CLK min_pulse_width rise_constraint) | -83.1 % (sedfxtp_1 CLK->CLK min_pulse_width rise_constraint at (0.01, -)) |
| non_seq_hold_rising rise_constraint | 12 | 10 | 22.3 % | 29.7 % (dfbbn_2 RESET_B->SET_B non_seq_hold_rising rise_constraint) | 173.8 % (sdfbbn_2 RESET_B->SET_B non_seq_hold_rising rise_constraint at (1.5, 0.01)) |
| non_seq_setup_rising rise_constraint | 12 | 10 | 22.3 % | 29.8 % (dfbbn_2 SET_B->RESET_B non_seq_setup_rising rise_constraint) | 173.8 % (sdfbbn_2 SET_B->RESET_B non_seq_setup_rising rise_constraint at (0.01, 1.5)) |
| preset cell_fall | 10 | 10 | 17.8 % | 21.1 % (sdfbbp_1 SET_B->Q preset cell_fall) | -29.2 % (sdfbbp_1 SET_B->Q preset cell_fall at (0.01, 0.0005)) |
| preset cell_rise | 30 | 26 | 18.1 % | 27.1 % (sdfstp_1 SET_B->Q preset cell_rise) | -49.8 % (sdfstp_1 SET_B->Q preset cell_rise at (0.01, 0.0005)) |
| preset fall_transition | 10 | 10 | 14.4 % | 14.8 % (sdfbbn_1 SET_B->Q preset fall_transition) | -33.0 % (dlrbn_1 RESET_B->Q_N preset fall_transition at (0.05313, 0.0005)) |
| preset rise_transition | 30 | 30 | 12.1 % | 22.8 % (dfstp_4 SET_B->Q preset rise_transition) | -40.0 % (sdfbbn_1 RESET_B->Q_N preset rise_transition at (0.1225, 0.0005)) |
| recovery_falling rise_constraint | 15 | 9 | 21.1 % | 52.9 % (sdfbbn_2 CLK_N->SET_B recovery_falling rise_constraint) | 408.2 % (dfrtn_1 CLK_N->RESET_B recovery_falling rise_constraint at (0.01, 1.5)) |
| recovery_rising rise_constraint | 29 | 0 | 77.6 % | 114.8 % (dlrtn_4 GATE_N->RESET_B recovery_rising rise_constraint) | -3090.6 % (sdfrbp_1 CLK->RESET_B recovery_rising rise_constraint at (1.5, 1.5)) |
| removal_falling rise_constraint | 15 | 9 | 22.3 % | 33.4 % (dlrtp_4 GATE->RESET_B removal_falling rise_constraint) | 123.5 % (dlrbp_1 GATE->RESET_B removal_falling rise_constraint at (0.01, 0.5)) |
| removal_rising rise_constraint | 29 | 0 | 46.3 % | 108.9 % (dlrtn_4 GATE_N->RESET_B removal_rising rise_constraint) | -540.6 % (sdfbbp_1 CLK->SET_B removal_rising rise_constraint at (0.01, 1.5)) |
| rise_transition | 1177 | 1095 | 12.7 % | 53.5 % (lpflow_isobufsrc_16 A->X rise_transition) | 126.5 % (fahcon_1 B->COUT_N rise_transition at (1.5, 0.0005)) |
| rising_edge cell_fall | 67 | 5 | 33.7 % | 45.2 % (sedfxbp_1 CLK->Q_N rising_edge cell_fall) | -53.9 % (sedfxbp_1 CLK->Q_N rising_edge cell_fall at (1.5, 0.0005)) |
| rising_edge cell_rise | 67 | 6 | 30.7 % | 42.4 % (sedfxbp_2 CLK->Q rising_edge cell_rise) | -56.0 % (sedfxbp_1 CLK->Q rising_edge cell_rise at (1.5, 0.0005)) |
| rising_edge fall_transition | 67 | 62 | 16.4 % | 30.0 % (dfsbp_1 CLK->Q_N rising_edge fall_transition) | -45.6 % (sedfxbp_1 CLK->Q_N rising_edge fall_transition at (0.6507, 0.0005)) |
| rising_edge rise_transition | 67 | 66 | 13.8 % | 25.1 % (dfstp_4 CLK->Q rising_edge rise_transition) | -44.2 % (sedfxbp_1 CLK->Q_N rising_edge rise_transition at (0.05313, 0.0005)) |
| setup_falling fall_constraint | 20 | 11 | 19.2 % | 44.5 % (sdfrtn_1 CLK_N->D setup_falling fall_constraint) | -499.6 % (dfrtn_1 CLK_N->D setup_falling fall_constraint at (0.5, 0.01)) |
| setup_falling rise_constraint | 20 | 2 | 39.6 % | 64.4 % (sdfrtn_1 CLK_N->SCE setup_falling rise_constraint) | 1747.3 % (sdfbbn_2 CLK_N->SCD setup_falling rise_constraint at (1.5, 1.5)) |
| setup_rising fall_constraint | 107 | 82 | 20.8 % | 28.2 % (sedfxtp_4 CLK->SCE setup_rising fall_constraint) | 680.8 % (sdfxbp_1 CLK->SCE setup_rising fall_constraint at (1.5, 0.01)) |
| setup_rising rise_constraint | 107 | 12 | 31.5 % | 59.3 % (dfsbp_2 CLK->D setup_rising rise_constraint) | 1162.0 % (sdfxbp_2 CLK->D setup_rising rise_constraint at (1.5, 0.01)) |
| three_state_disable cell_fall | 13 | 11 | 12.8 % | 95.5 % (einvn_0 TE_B->Z three_state_disable cell_fall) | 202.8 % (ebufn_1 TE_B->Z three_state_disable cell_fall at (0.6507, 0.0165)) |
| three_state_disable cell_rise | 13 | 12 | 13.4 % | 34.6 % (einvn_0 TE_B->Z three_state_disable cell_rise) | -134.4 % (einvn_0 TE_B->Z three_state_disable cell_rise at (1.5, 0.001955)) |
| three_state_enable cell_fall | 13 | 13 | 10.9 % | 23.4 % (einvp_8 TE->Z three_state_enable cell_fall) | -540.1 % (einvp_2 TE->Z three_state_enable cell_fall at (1.5, 0.003709)) |
| three_state_enable cell_rise | 13 | 13 | 10.4 % | 23.7 % (einvp_8 TE->Z three_state_enable cell_rise) | -52.5 % (einvp_1 TE->Z three_state_enable cell_rise at (1.5, 0.002426)) |
| three_state_enable fall_transition | 13 | 13 | 10.6 % | 15.5 % (ebufn_8 TE_B->Z three_state_enable fall_transition) | 42.4 % (einvp_1 TE->Z three_state_enable fall_transition at (0.01, 0.002426)) |
| three_state_enable rise_transition | 13 | 13 | 15.3 % | 23.2 % (einvp_1 TE->Z three_state_enable rise_transition) | 51.9 % (einvp_2 TE->Z three_state_enable rise_transition at (0.05313, 0.002937)) |

Combinational and three-state cells: 4268 of 4662 tables within the bar; sequential cells: 783 of 1454.

All: **5051 of 6116 tables** within the bar (82.6 %); median of the table medians 16.2 %.

![histogram](sky130_tt_all.png)

## Families furthest from the kit (worst table median)

| family | tables | within | median | worst median (where) |
|---|---:|---:|---:|---|
| dlrtn | 60 | 48 | 19.5 % | 114.8 % (dlrtn_4 GATE_N->RESET_B recovery_rising rise_constraint) |
| dlrbn | 64 | 54 | 17.2 % | 103.3 % (dlrbn_2 GATE_N->RESET_B recovery_rising rise_constraint) |
| sdfbbp | 44 | 25 | 23.8 % | 99.5 % (sdfbbp_1 CLK->SET_B recovery_rising rise_constraint) |
| dfbbp | 36 | 20 | 22.5 % | 99.3 % (dfbbp_1 CLK->SET_B recovery_rising rise_constraint) |
| einvn | 50 | 48 | 12.4 % | 95.5 % (einvn_0 TE_B->Z three_state_disable cell_fall) |
| sdfrbp | 58 | 25 | 27.5 % | 88.5 % (sdfrbp_1 CLK->RESET_B recovery_rising rise_constraint) |
| sdfrtp | 69 | 25 | 30.0 % | 86.4 % (sdfrtp_2 CLK->RESET_B recovery_rising rise_constraint) |
| dfrbp | 42 | 17 | 31.3 % | 84.1 % (dfrbp_2 CLK->RESET_B recovery_rising rise_constraint) |
| sedfxtp | 66 | 18 | 29.3 % | 83.1 % (sedfxtp_1 CLK->CLK min_pulse_width rise_constraint) |
| edfxtp | 14 | 6 | 29.1 % | 82.8 % (edfxtp_1 CLK->CLK min_pulse_width rise_constraint) |
| sedfxbp | 52 | 12 | 29.3 % | 82.2 % (sedfxbp_1 CLK->CLK min_pulse_width rise_constraint) |
| edfxbp | 18 | 7 | 29.1 % | 82.0 % (edfxbp_1 CLK->CLK min_pulse_width rise_constraint) |
| lpflow_inputisolatch | 13 | 10 | 15.6 % | 79.6 % (lpflow_inputisolatch_1 SLEEP_B->SLEEP_B min_pulse_width rise_constraint) |
| dfrtp | 45 | 16 | 33.3 % | 78.4 % (dfrtp_1 CLK->RESET_B recovery_rising rise_constraint) |
| dfrtn | 15 | 7 | 25.0 % | 72.2 % (dfrtn_1 CLK_N->CLK_N min_pulse_width rise_constraint) |

151 families in families.csv; 1065 tables over the bar in tables.csv (column pass).

## Leakage against the kit

Per state (input vector; flip-flops and latches: input vector and Q, ttw.char.seqleak) the ratio ours / kit, the kit's `when` matched as a function; cell_leakage_power is the mean over the states on both sides. A factor, not a percentage: the kit's states differ from ours by the pfets' GIDL (reports/leakage.md).

| route | cells | states (the kit's matched) | median of the cells' median ratios | cells within x2 | cell_leakage_power ours / kit: median (min .. max) |
|---|---:|---:|---:|---:|---|
| static | 14 | 16 (4) | 0.97 | 1 of 2 | -0.00 (-2.2e-05 .. 0.93) |
| sequential | 63 | 1660 (1660) | 1.64 | 55 of 63 | 1.61 (0.97 .. 2.4) |
| combinational | 344 | 4524 (4524) | 1.35 | 255 of 344 | 1.54 (0.28 .. 3.9) |

Cells written without leakage groups: 6 (dlclkp_1, dlclkp_2, dlclkp_4, sdlclkp_1, sdlclkp_2, sdlclkp_4; a clock gate has no stored state a pin shows: ttw.char.seqleak does not do them); cells whose kit entry has no per-state groups (cell_leakage_power only): conb_1, decap_12, decap_3, decap_4, decap_6, decap_8, lpflow_decapkapwr_12, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, macro_sparecell. Per cell in leakage.csv.

## Cells not done

| cell | stage: reason |
|---|---|
| lpflow_lsbuf_lh_isowell_4 | combinational: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 pin X: the function derived by simulation is not the kit's: ours function '0' three_state '1', the kit's function '(A)' three_state 'None' (they differ at A=0) |

## Run

- this run: decks 8167 run, 93 cached, 0 failed; wall 3313 s (characterisation 3284 s, Liberty + merge 14 s, reads 1 s, comparison 14 s); ngspice CPU (user + sys) of the decks it ran 25160 s; 8 worker(s)
- the library's cost whichever run made each deck (the cache entries' own CPU times): 8260 deck runs looked up, 25195 s of ngspice CPU (7.00 core-hours; on 8 cores at best 52 min)
- the same by stage (pool label: deck runs, ngspice CPU s, share): sequential 1018, 14406 s, 57 %; timing 3389, 9026 s, 36 %; leakage (seq) 1660, 488 s, 2 %; leakage set (seq) 1660, 445 s, 2 %; structure 69, 319 s, 1 %; function 438, 295 s, 1 %; structure (2nd walk) 8, 213 s, 1 %; static 18, 3 s, 0 %
- command: `ttw library --kit sky130A --pvt tt_025C_1v80 --out OUT --no-power -j 8`
- the whole process (`/usr/bin/time`): 58 min 8 s wall; the report stage after the comparison took 174 s of it (this report's leakage section matched each of our 6184 states to the kit's with same_when pair by pair; after this run it matches by when_key, a dict look-up, tests/test_library.py::test_when_key_matches_same_when)
