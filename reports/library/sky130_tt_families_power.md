# Whole library: sky130_fd_sc_hd at tt_025C_1v80 against the kit's own tables

Compared: our Liberty (`ttw library`, kit netlists, kit grid, internal power) with the shipped `sky130_fd_sc_hd__tt_025C_1v80.lib`, point for point on the kit's grid: median |ours/kit - 1| per table, bar 25 % (ttw.check.compare; values under the kit's absolute floor are judged in ps / fJ as there). Every number from this project's ngspice runs.

## Cells

- in the kit's Liberty: 428; in its netlist too: 428; asked for: 158 (`--families`: one cell per family, its lowest drive strength >= 1)
- written: **157** (118 combinational / three-state, 33 sequential, 6 physical-only or constant)
- failed: **1** (each with its reason below)
- written but not compared: 0
- merged: `OUT/lib/tt_025C_1v80.lib`; OpenSTA: read with zero warnings; Yosys: read with zero warnings

## Against the kit, per table type

Worst point at (index_1, index_2): delay tables (input slew ns, load pF); constraint tables (related pin slew, constrained pin slew) as the kit's template orders them.

| table type | tables | within 25 % | median of medians | worst median (where) | worst point (where) |
|---|---:|---:|---:|---|---|
| cell_fall | 416 | 357 | 15.6 % | 41.1 % (mux4_1 S0->X cell_fall) | -834.8 % (nor2_1 B->Y cell_fall at (1.5, 0.0005)) |
| cell_rise | 416 | 386 | 14.4 % | 36.3 % (fah_1 A->COUT cell_rise) | -58.2 % (dlygate4sd1_1 A->X cell_rise at (1.5, 0.0005)) |
| clear cell_fall | 20 | 15 | 19.2 % | 26.5 % (dfbbn_1 SET_B->Q_N clear cell_fall) | -48.4 % (sdfsbp_1 SET_B->Q_N clear cell_fall at (0.01, 0.0005)) |
| clear cell_rise | 8 | 8 | 15.1 % | 19.3 % (sdfbbp_1 SET_B->Q_N clear cell_rise) | -33.0 % (sdfbbp_1 SET_B->Q_N clear cell_rise at (0.01, 0.0005)) |
| clear fall_transition | 20 | 16 | 15.9 % | 30.9 % (dfbbp_1 SET_B->Q_N clear fall_transition) | 78.1 % (sdfsbp_1 SET_B->Q_N clear fall_transition at (1.5, 0.001334)) |
| clear rise_transition | 8 | 8 | 9.4 % | 12.9 % (dlrbn_1 RESET_B->Q clear rise_transition) | -39.7 % (sdfbbp_1 SET_B->Q_N clear rise_transition at (0.02305, 0.0005)) |
| fall_transition | 416 | 400 | 15.4 % | 39.6 % (fahcon_1 A->COUT_N fall_transition) | 158.8 % (fahcon_1 B->COUT_N fall_transition at (1.5, 0.0005)) |
| falling_edge cell_fall | 12 | 7 | 24.4 % | 31.1 % (sdfbbn_1 CLK_N->Q falling_edge cell_fall) | -38.8 % (sdfbbn_1 CLK_N->Q falling_edge cell_fall at (0.01, 0.0005)) |
| falling_edge cell_rise | 12 | 9 | 22.7 % | 29.3 % (sdfbbn_1 CLK_N->Q_N falling_edge cell_rise) | -43.9 % (dfrtn_1 CLK_N->Q falling_edge cell_rise at (0.01, 0.0005)) |
| falling_edge fall_transition | 12 | 12 | 16.1 % | 21.4 % (dfbbn_1 CLK_N->Q_N falling_edge fall_transition) | -37.8 % (dlrbn_1 GATE_N->Q falling_edge fall_transition at (0.01, 0.0005)) |
| falling_edge rise_transition | 12 | 12 | 15.6 % | 24.7 % (sdfrtn_1 CLK_N->Q falling_edge rise_transition) | -37.6 % (dlxbn_1 GATE_N->Q falling_edge rise_transition at (0.1225, 0.0005)) |
| hold_falling fall_constraint | 13 | 9 | 17.4 % | 46.9 % (sdfrtn_1 CLK_N->D hold_falling fall_constraint) | -527.3 % (sdfrtn_1 CLK_N->SCD hold_falling fall_constraint at (1.5, 0.01)) |
| hold_falling rise_constraint | 13 | 6 | 39.3 % | 47.4 % (dlrtp_1 GATE->D hold_falling rise_constraint) | -394.3 % (sdfrtn_1 CLK_N->SCE hold_falling rise_constraint at (1.5, 1.5)) |
| hold_rising fall_constraint | 47 | 30 | 22.1 % | 51.5 % (dfsbp_1 CLK->D hold_rising fall_constraint) | -1794.0 % (sdfbbp_1 CLK->SCD hold_rising fall_constraint at (1.5, 0.01)) |
| hold_rising rise_constraint | 47 | 0 | 36.9 % | 68.0 % (dfsbp_1 CLK->D hold_rising rise_constraint) | -1626.5 % (sdlclkp_1 CLK->GATE hold_rising rise_constraint at (1.5, 0.01)) |
| internal_power fall_power | 380 | 134 | 33.6 % | 172.0 % (fahcon_1 B->SUM internal_power fall_power) | -3414.0 % (fah_1 A->COUT internal_power fall_power at (1.5, 0.06212)) |
| internal_power rise_power | 380 | 313 | 16.3 % | 98.4 % (fahcin_1 CIN->SUM internal_power rise_power) | 1631.6 % (fah_1 CI->COUT internal_power rise_power at (0.6507, 0.0005)) |
| min_pulse_width fall_constraint | 50 | 8 | 37.0 % | 65.1 % (sdfbbp_1 CLK->CLK min_pulse_width fall_constraint) | -65.1 % (sdfbbp_1 CLK->CLK min_pulse_width fall_constraint at (0.01, -)) |
| min_pulse_width rise_constraint | 27 | 1 | 44.7 % | 83.2 % (sedfxtp_1 CLK->CLK min_pulse_width rise_constraint) | -83.2 % (sedfxtp_1 CLK->CLK min_pulse_width rise_constraint at (0.01, -)) |
| non_seq_hold_rising rise_constraint | 8 | 8 | 22.2 % | 24.5 % (sdfbbp_1 SET_B->RESET_B non_seq_hold_rising rise_constraint) | 136.2 % (dfbbn_1 RESET_B->SET_B non_seq_hold_rising rise_constraint at (1.5, 0.01)) |
| non_seq_setup_rising rise_constraint | 8 | 8 | 22.3 % | 24.5 % (sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint) | 136.2 % (dfbbn_1 SET_B->RESET_B non_seq_setup_rising rise_constraint at (0.01, 1.5)) |
| preset cell_fall | 6 | 6 | 20.8 % | 21.1 % (sdfbbp_1 SET_B->Q preset cell_fall) | -29.2 % (sdfbbp_1 SET_B->Q preset cell_fall at (0.01, 0.0005)) |
| preset cell_rise | 16 | 15 | 17.1 % | 27.1 % (sdfstp_1 SET_B->Q preset cell_rise) | -49.8 % (sdfstp_1 SET_B->Q preset cell_rise at (0.01, 0.0005)) |
| preset fall_transition | 6 | 6 | 14.6 % | 14.8 % (sdfbbn_1 SET_B->Q preset fall_transition) | -33.0 % (dlrbn_1 RESET_B->Q_N preset fall_transition at (0.05313, 0.0005)) |
| preset rise_transition | 16 | 16 | 17.0 % | 20.1 % (dfrbp_1 RESET_B->Q_N preset rise_transition) | -40.0 % (sdfbbn_1 RESET_B->Q_N preset rise_transition at (0.1225, 0.0005)) |
| recovery_falling rise_constraint | 8 | 4 | 28.4 % | 52.8 % (dfrtn_1 CLK_N->RESET_B recovery_falling rise_constraint) | 409.2 % (dfrtn_1 CLK_N->RESET_B recovery_falling rise_constraint at (0.01, 1.5)) |
| recovery_rising rise_constraint | 14 | 0 | 74.4 % | 99.9 % (sdfbbp_1 CLK->SET_B recovery_rising rise_constraint) | -3094.7 % (sdfrbp_1 CLK->RESET_B recovery_rising rise_constraint at (1.5, 1.5)) |
| removal_falling rise_constraint | 8 | 5 | 23.3 % | 28.3 % (sdfbbn_1 CLK_N->RESET_B removal_falling rise_constraint) | 122.0 % (sdfbbn_1 CLK_N->SET_B removal_falling rise_constraint at (0.01, 0.5)) |
| removal_rising rise_constraint | 14 | 0 | 49.6 % | 77.9 % (sdfbbp_1 CLK->RESET_B removal_rising rise_constraint) | -541.6 % (sdfbbp_1 CLK->SET_B removal_rising rise_constraint at (0.01, 1.5)) |
| rise_transition | 416 | 412 | 11.2 % | 37.6 % (lpflow_isobufsrckapwr_16 A->X rise_transition) | 126.5 % (fahcon_1 B->COUT_N rise_transition at (1.5, 0.0005)) |
| rising_edge cell_fall | 35 | 2 | 34.7 % | 45.2 % (sedfxbp_1 CLK->Q_N rising_edge cell_fall) | -53.9 % (sedfxbp_1 CLK->Q_N rising_edge cell_fall at (1.5, 0.0005)) |
| rising_edge cell_rise | 35 | 2 | 30.5 % | 40.7 % (sedfxbp_1 CLK->Q rising_edge cell_rise) | -56.0 % (sedfxbp_1 CLK->Q rising_edge cell_rise at (1.5, 0.0005)) |
| rising_edge fall_transition | 35 | 31 | 18.0 % | 30.0 % (dfsbp_1 CLK->Q_N rising_edge fall_transition) | -45.6 % (sedfxbp_1 CLK->Q_N rising_edge fall_transition at (0.6507, 0.0005)) |
| rising_edge rise_transition | 35 | 35 | 17.5 % | 24.8 % (sdfrtp_1 CLK->Q rising_edge rise_transition) | -44.2 % (sedfxbp_1 CLK->Q_N rising_edge rise_transition at (0.05313, 0.0005)) |
| setup_falling fall_constraint | 13 | 6 | 33.1 % | 44.4 % (sdfrtn_1 CLK_N->D setup_falling fall_constraint) | -497.8 % (dfrtn_1 CLK_N->D setup_falling fall_constraint at (0.5, 0.01)) |
| setup_falling rise_constraint | 13 | 2 | 36.7 % | 64.4 % (sdfrtn_1 CLK_N->SCE setup_falling rise_constraint) | 1225.1 % (sdfbbn_1 CLK_N->SCE setup_falling rise_constraint at (1.5, 0.01)) |
| setup_rising fall_constraint | 47 | 37 | 20.5 % | 28.5 % (dfstp_1 CLK->D setup_rising fall_constraint) | 680.6 % (sdfxbp_1 CLK->SCE setup_rising fall_constraint at (1.5, 0.01)) |
| setup_rising rise_constraint | 47 | 6 | 31.4 % | 58.1 % (dfsbp_1 CLK->D setup_rising rise_constraint) | 1161.5 % (sdfxbp_1 CLK->D setup_rising rise_constraint at (1.5, 0.01)) |
| three_state_disable cell_fall | 3 | 2 | 18.8 % | 34.7 % (ebufn_1 TE_B->Z three_state_disable cell_fall) | 202.8 % (ebufn_1 TE_B->Z three_state_disable cell_fall at (0.6507, 0.0165)) |
| three_state_disable cell_rise | 3 | 3 | 23.7 % | 23.9 % (einvn_1 TE_B->Z three_state_disable cell_rise) | -86.5 % (einvn_1 TE_B->Z three_state_disable cell_rise at (1.5, 0.07616)) |
| three_state_enable cell_fall | 3 | 3 | 9.9 % | 10.9 % (ebufn_1 TE_B->Z three_state_enable cell_fall) | 323.6 % (einvp_1 TE->Z three_state_enable cell_fall at (1.5, 0.003083)) |
| three_state_enable cell_rise | 3 | 3 | 8.5 % | 9.2 % (ebufn_1 TE_B->Z three_state_enable cell_rise) | -52.5 % (einvp_1 TE->Z three_state_enable cell_rise at (1.5, 0.002426)) |
| three_state_enable fall_transition | 3 | 3 | 10.6 % | 14.2 % (einvn_1 TE_B->Z three_state_enable fall_transition) | 42.4 % (einvp_1 TE->Z three_state_enable fall_transition at (0.01, 0.002426)) |
| three_state_enable rise_transition | 3 | 3 | 15.3 % | 23.2 % (einvp_1 TE->Z three_state_enable rise_transition) | 50.9 % (einvp_1 TE->Z three_state_enable rise_transition at (0.01, 0.002426)) |

Combinational and three-state cells: 1960 of 2380 tables within the bar; sequential cells: 389 of 727.

All: **2349 of 3107 tables** within the bar (75.6 %); median of the table medians 16.8 %.

![histogram](sky130_tt_families_power.png)

## Families furthest from the kit (worst table median)

| family | tables | within | median | worst median (where) |
|---|---:|---:|---:|---|
| fahcon | 48 | 30 | 21.0 % | 172.0 % (fahcon_1 B->SUM internal_power fall_power) |
| fa | 48 | 32 | 20.6 % | 127.8 % (fa_1 B->SUM internal_power fall_power) |
| fahcin | 48 | 28 | 23.1 % | 124.6 % (fahcin_1 CIN->SUM internal_power fall_power) |
| ha | 32 | 24 | 18.2 % | 122.1 % (ha_1 A->SUM internal_power fall_power) |
| fah | 48 | 20 | 26.6 % | 114.8 % (fah_1 CI->COUT internal_power fall_power) |
| sdfbbp | 44 | 25 | 23.8 % | 99.9 % (sdfbbp_1 CLK->SET_B recovery_rising rise_constraint) |
| dfbbp | 36 | 20 | 22.5 % | 99.4 % (dfbbp_1 CLK->SET_B recovery_rising rise_constraint) |
| sdfrbp | 29 | 13 | 27.3 % | 88.5 % (sdfrbp_1 CLK->RESET_B recovery_rising rise_constraint) |
| sdfrtp | 23 | 9 | 30.3 % | 84.1 % (sdfrtp_1 CLK->RESET_B recovery_rising rise_constraint) |
| sedfxtp | 22 | 5 | 29.9 % | 83.2 % (sedfxtp_1 CLK->CLK min_pulse_width rise_constraint) |
| edfxtp | 14 | 6 | 29.0 % | 82.9 % (edfxtp_1 CLK->CLK min_pulse_width rise_constraint) |
| sedfxbp | 26 | 6 | 30.2 % | 82.2 % (sedfxbp_1 CLK->CLK min_pulse_width rise_constraint) |
| edfxbp | 18 | 8 | 29.1 % | 82.0 % (edfxbp_1 CLK->CLK min_pulse_width rise_constraint) |
| o41ai | 30 | 25 | 12.2 % | 81.6 % (o41ai_1 B1->Y internal_power fall_power) |
| dfrbp | 21 | 8 | 32.4 % | 80.9 % (dfrbp_1 CLK->RESET_B recovery_rising rise_constraint) |

151 families in families.csv; 758 tables over the bar in tables.csv (column pass).

## Leakage against the kit

Per state (input vector; flip-flops and latches: input vector and Q, ttw.char.seqleak) the ratio ours / kit, the kit's `when` matched as a function; cell_leakage_power is the mean over the states on both sides. A factor, not a percentage: the kit's states differ from ours by the pfets' GIDL (reports/leakage.md).

| route | cells | states (the kit's matched) | median of the cells' median ratios | cells within x2 | cell_leakage_power ours / kit: median (min .. max) |
|---|---:|---:|---:|---:|---|
| static | 6 | 8 (4) | 0.97 | 1 of 2 | 0.10 (-1.9e-05 .. 0.93) |
| sequential | 31 | 810 (810) | 1.47 | 31 of 31 | 1.43 (0.97 .. 1.8) |
| combinational | 118 | 1542 (1542) | 1.24 | 86 of 118 | 1.36 (0.28 .. 3.9) |

Cells written without leakage groups: 2 (dlclkp_1, sdlclkp_1; a clock gate has no stored state a pin shows: ttw.char.seqleak does not do them); cells whose kit entry has no per-state groups (cell_leakage_power only): conb_1, decap_3, lpflow_decapkapwr_3, macro_sparecell. Per cell in leakage.csv.

## Cells not done

| cell | stage: reason |
|---|---|
| lpflow_lsbuf_lh_isowell_4 | combinational: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 pin X: the function derived by simulation is not the kit's: ours function '0' three_state '1', the kit's function '(A)' three_state 'None' (they differ at A=0) |

## Run

- this run: decks 1037 run, 3900 cached, 0 failed; wall 1238 s (characterisation 1226 s, Liberty + merge 6 s, reads 0 s, comparison 5 s); ngspice CPU (user + sys) of the decks it ran 8728 s; 8 worker(s)
- the library's cost whichever run made each deck (the cache entries' own CPU times): 4937 deck runs looked up, 24397 s of ngspice CPU (6.78 core-hours; on 8 cores at best 51 min)
- the same by stage (pool label: deck runs, ngspice CPU s, share): sequential 826, 11879 s, 49 %; timing 2228, 11544 s, 47 %; leakage set (seq) 810, 267 s, 1 %; leakage (seq) 810, 256 s, 1 %; structure 33, 166 s, 1 %; structure (2nd walk) 4, 123 s, 1 %; function 214, 106 s, 0 %; seq power 2, 55 s, 0 %; static 10, 2 s, 0 %
- command: `ttw library --families --pvt tt_025C_1v80 -j 8 --out OUT`
