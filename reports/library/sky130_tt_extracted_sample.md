# Whole library: sky130_fd_sc_hd at tt_025C_1v80 against the kit's own tables

Compared: our Liberty (`ttw library`, extracted netlists, kit grid, no internal power) with the shipped `sky130_fd_sc_hd__tt_025C_1v80.lib`, point for point on the kit's grid: median |ours/kit - 1| per table, bar 25 % (ttw.check.compare; values under the kit's absolute floor are judged in ps / fJ as there). Every number from this project's ngspice runs.

## Cells

- in the kit's Liberty: 428; in its netlist too: 428; asked for: 8
- written: **7** (5 combinational / three-state, 2 sequential, 0 physical-only or constant)
- failed: **1** (each with its reason below)
- written but not compared: 0
- merged: `out/lib_sky_ext_sample/lib/tt_025C_1v80.lib`; OpenSTA: read with zero warnings; Yosys: read with zero warnings

## Against the kit, per table type

Worst point at (index_1, index_2): delay tables (input slew ns, load pF); constraint tables (related pin slew, constrained pin slew) as the kit's template orders them.

| table type | tables | within 25 % | median of medians | worst median (where) | worst point (where) |
|---|---:|---:|---:|---|---|
| cell_fall | 29 | 29 | 3.5 % | 10.1 % (mux4_1 A1->X cell_fall) | -282.9 % (nor2_1 B->Y cell_fall at (1.5, 0.0005)) |
| cell_rise | 29 | 29 | 4.0 % | 23.0 % (nor2_1 B->Y cell_rise) | 29.1 % (nor2_1 B->Y cell_rise at (1.5, 0.0005)) |
| clear cell_fall | 2 | 2 | 3.3 % | 6.1 % (dfsbp_1 SET_B->Q_N clear cell_fall) | -16.3 % (dfsbp_1 SET_B->Q_N clear cell_fall at (0.01, 0.0005)) |
| clear fall_transition | 2 | 2 | 11.9 % | 18.7 % (dfsbp_1 SET_B->Q_N clear fall_transition) | 85.0 % (dfsbp_1 SET_B->Q_N clear fall_transition at (1.5, 0.0005)) |
| fall_transition | 29 | 29 | 3.8 % | 15.5 % (mux4_1 S0->X fall_transition) | 262.5 % (fahcon_1 B->COUT_N fall_transition at (1.5, 0.0005)) |
| falling_edge cell_fall | 1 | 1 | 6.9 % | 6.9 % (sdfrtn_1 CLK_N->Q falling_edge cell_fall) | 13.7 % (sdfrtn_1 CLK_N->Q falling_edge cell_fall at (1.5, 0.0005)) |
| falling_edge cell_rise | 1 | 1 | 13.4 % | 13.4 % (sdfrtn_1 CLK_N->Q falling_edge cell_rise) | 24.9 % (sdfrtn_1 CLK_N->Q falling_edge cell_rise at (0.02305, 0.1822)) |
| falling_edge fall_transition | 1 | 1 | 6.1 % | 6.1 % (sdfrtn_1 CLK_N->Q falling_edge fall_transition) | 9.5 % (sdfrtn_1 CLK_N->Q falling_edge fall_transition at (1.5, 0.0005)) |
| falling_edge rise_transition | 1 | 0 | 26.3 % | 26.3 % (sdfrtn_1 CLK_N->Q falling_edge rise_transition) | 29.6 % (sdfrtn_1 CLK_N->Q falling_edge rise_transition at (1.5, 0.06817)) |
| hold_falling fall_constraint | 3 | 2 | 18.8 % | 26.7 % (sdfrtn_1 CLK_N->D hold_falling fall_constraint) | -478.6 % (sdfrtn_1 CLK_N->SCD hold_falling fall_constraint at (1.5, 0.01)) |
| hold_falling rise_constraint | 3 | 1 | 28.3 % | 42.2 % (sdfrtn_1 CLK_N->SCD hold_falling rise_constraint) | -255.1 % (sdfrtn_1 CLK_N->SCD hold_falling rise_constraint at (0.5, 0.5)) |
| hold_rising fall_constraint | 1 | 0 | 26.6 % | 26.6 % (dfsbp_1 CLK->D hold_rising fall_constraint) | -216.6 % (dfsbp_1 CLK->D hold_rising fall_constraint at (1.5, 0.5)) |
| hold_rising rise_constraint | 1 | 1 | 23.0 % | 23.0 % (dfsbp_1 CLK->D hold_rising rise_constraint) | -64.3 % (dfsbp_1 CLK->D hold_rising rise_constraint at (1.5, 0.01)) |
| min_pulse_width fall_constraint | 4 | 2 | 27.5 % | 42.1 % (sdfrtn_1 RESET_B->RESET_B min_pulse_width fall_constraint) | -42.1 % (sdfrtn_1 RESET_B->RESET_B min_pulse_width fall_constraint at (0.01, -)) |
| min_pulse_width rise_constraint | 2 | 1 | 22.1 % | 41.7 % (sdfrtn_1 CLK_N->CLK_N min_pulse_width rise_constraint) | -41.7 % (sdfrtn_1 CLK_N->CLK_N min_pulse_width rise_constraint at (0.01, -)) |
| preset cell_rise | 1 | 1 | 4.7 % | 4.7 % (dfsbp_1 SET_B->Q preset cell_rise) | 12.4 % (dfsbp_1 SET_B->Q preset cell_rise at (0.01, 0.1666)) |
| preset rise_transition | 1 | 1 | 18.4 % | 18.4 % (dfsbp_1 SET_B->Q preset rise_transition) | 35.0 % (dfsbp_1 SET_B->Q preset rise_transition at (1.5, 0.0005)) |
| recovery_falling rise_constraint | 1 | 1 | 8.6 % | 8.6 % (sdfrtn_1 CLK_N->RESET_B recovery_falling rise_constraint) | 53.1 % (sdfrtn_1 CLK_N->RESET_B recovery_falling rise_constraint at (0.01, 1.5)) |
| recovery_rising rise_constraint | 1 | 1 | 2.6 % | 2.6 % (dfsbp_1 CLK->SET_B recovery_rising rise_constraint) | -5.6 % (dfsbp_1 CLK->SET_B recovery_rising rise_constraint at (1.5, 1.5)) |
| removal_falling rise_constraint | 1 | 1 | 2.8 % | 2.8 % (sdfrtn_1 CLK_N->RESET_B removal_falling rise_constraint) | 7.2 % (sdfrtn_1 CLK_N->RESET_B removal_falling rise_constraint at (1.5, 0.5)) |
| removal_rising rise_constraint | 1 | 1 | 4.6 % | 4.6 % (dfsbp_1 CLK->SET_B removal_rising rise_constraint) | 8.7 % (dfsbp_1 CLK->SET_B removal_rising rise_constraint at (0.01, 0.5)) |
| rise_transition | 29 | 28 | 13.3 % | 27.6 % (fahcon_1 B->COUT_N rise_transition) | 192.7 % (fahcon_1 B->COUT_N rise_transition at (1.5, 0.0005)) |
| rising_edge cell_fall | 2 | 2 | 2.9 % | 3.2 % (dfsbp_1 CLK->Q rising_edge cell_fall) | 6.4 % (dfsbp_1 CLK->Q rising_edge cell_fall at (0.01, 0.0005)) |
| rising_edge cell_rise | 2 | 2 | 5.6 % | 9.0 % (dfsbp_1 CLK->Q_N rising_edge cell_rise) | 22.1 % (dfsbp_1 CLK->Q_N rising_edge cell_rise at (0.01, 0.1785)) |
| rising_edge fall_transition | 2 | 2 | 4.0 % | 6.5 % (dfsbp_1 CLK->Q rising_edge fall_transition) | 13.2 % (dfsbp_1 CLK->Q rising_edge fall_transition at (0.02305, 0.0005)) |
| rising_edge rise_transition | 2 | 2 | 17.8 % | 19.0 % (dfsbp_1 CLK->Q_N rising_edge rise_transition) | 26.8 % (dfsbp_1 CLK->Q_N rising_edge rise_transition at (0.6507, 0.06703)) |
| setup_falling fall_constraint | 3 | 3 | 6.2 % | 10.0 % (sdfrtn_1 CLK_N->SCE setup_falling fall_constraint) | -191.2 % (sdfrtn_1 CLK_N->D setup_falling fall_constraint at (1.5, 0.01)) |
| setup_falling rise_constraint | 3 | 3 | 16.6 % | 20.7 % (sdfrtn_1 CLK_N->SCD setup_falling rise_constraint) | -311.0 % (sdfrtn_1 CLK_N->SCD setup_falling rise_constraint at (1.5, 1.5)) |
| setup_rising fall_constraint | 1 | 0 | 29.0 % | 29.0 % (dfsbp_1 CLK->D setup_rising fall_constraint) | 159.7 % (dfsbp_1 CLK->D setup_rising fall_constraint at (1.5, 0.5)) |
| setup_rising rise_constraint | 1 | 1 | 20.5 % | 20.5 % (dfsbp_1 CLK->D setup_rising rise_constraint) | -65.6 % (dfsbp_1 CLK->D setup_rising rise_constraint at (1.5, 0.01)) |

Combinational and three-state cells: 115 of 116 tables within the bar; sequential cells: 35 of 44.

All: **150 of 160 tables** within the bar (93.8 %); median of the table medians 6.7 %.

![histogram](sky130_tt_extracted_sample.png)

## Families furthest from the kit (worst table median)

| family | tables | within | median | worst median (where) |
|---|---:|---:|---:|---|
| sdfrtn | 23 | 16 | 16.6 % | 42.2 % (sdfrtn_1 CLK_N->SCD hold_falling rise_constraint) |
| dfsbp | 21 | 19 | 6.5 % | 29.0 % (dfsbp_1 CLK->D setup_rising fall_constraint) |
| fahcon | 36 | 35 | 4.6 % | 27.6 % (fahcon_1 B->COUT_N rise_transition) |
| nor2 | 8 | 8 | 10.5 % | 24.7 % (nor2_1 A->Y rise_transition) |
| mux4 | 32 | 32 | 10.0 % | 15.5 % (mux4_1 S0->X fall_transition) |
| fah | 36 | 36 | 3.2 % | 14.0 % (fah_1 B->COUT rise_transition) |
| dlygate4sd1 | 4 | 4 | 9.1 % | 13.1 % (dlygate4sd1_1 A->X rise_transition) |

7 families in families.csv; 10 tables over the bar in tables.csv (column pass).

## Cells not done

| cell | stage: reason |
|---|---|
| sedfxbp_1 | sequential: out/decks/tt_025C_1v80__sky130_fd_sc_hd__sedfxbp_1__search42.sp: probe 6 (hold_fall_c0.01_d1.5_DE_v1): the violating end x = -0.9 ns passes: no bracket |

## Run

- this run: decks 245 run, 252 cached, 0 failed; wall 1511 s (characterisation 1508 s, Liberty + merge 1 s, reads 0 s, comparison 1 s); ngspice CPU (user + sys) of the decks it ran 3465 s; 4 worker(s)
- the library's cost whichever run made each deck (the cache entries' own CPU times): 497 deck runs looked up, 7748 s of ngspice CPU (2.15 core-hours; on 8 cores at best 16 min)
- command: `ttw library --cells sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__fah_1 sky130_fd_sc_hd__fahcon_1 sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__sedfxbp_1 sky130_fd_sc_hd__sdfrtn_1 --netlist extracted --no-power -j 4 --out out/lib_sky_ext_sample`
