# Corner x VDD matrix (issue #5)

> Measured in the previous release (2026-12-15 sessions): the kit's 7x7 grids, the former three_state_disable rule (10 % VDD move through a 10 kOhm pull, 5 ps step) and module paths before the package layout (`ttw/matrix.py` is now `ttw/flows/matrix.py`, `ttw/fo4.py` `ttw/char/fo4.py`). Not re-run this session; current figures for the seven cells at tt: reports/accuracy_tt.md, the disable rule: reports/tristate_disable.md.

Config: `out/matrix` from the matrix config; 7 hd cells, flavours svt lvt hvt 5v, corners tt ff ss sf fs at 25 C, supplies {'1v8': [1.8, 1.6, 1.4, 1.2], '5v': [5.0, 4.0, 3.3]}, plus kit PVT points ff_100C_1v65 ff_100C_1v95 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95 ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 ss_n40C_1v60 ss_n40C_1v76 tt_025C_1v80 tt_100C_1v80.

Liberty files: **365/365** (cell, PVT) points written. Run time, cold (empty result cache), one command `ttw matrix -j 7` on 8 cores: **96.0 min** wall (fo4 163 s, lib 5546 s, the rest 48 s): 2220 timing decks, 365 function decks, 120 FO4 chains, 120 off-grid decks. 2 points (o311ai_1 at sf_025C_1v20 and ss_n40C_1v35) failed the settling check in that run (output at 94 % / 92 % of VDD at the end of the hold); with the settle retry added afterwards (hold x2 for the unsettled vector) the resume wrote them in 48 s.


## FO4 chains (nominal supply rows; all 120 rows in out/matrix/report/fo4.csv)

Delays in ps (DUT of the chain; 50 %: Liberty convention; 90 %: input 50 % to 90 % of the output swing, the reference's crossing). STA: OpenSTA report_dcalc on the same chain with our Liberty of that PVT; err = STA / SPICE - 1.

| flavour | PVT | FO4 50 % | FO4 90 % | rise 50 % | fall 50 % | STA FO4 | err FO4 | err rise | err fall |
|---|---|---|---|---|---|---|---|---|---|
| svt | ff_025C_1v80 | 57.2 | 107.4 | 61.7 | 52.6 | 57.8 | +1.2 % | +4.2 % | -2.3 % |
| svt | fs_025C_1v80 | 65.1 | 116.1 | 62.2 | 68.0 | 64.7 | -0.7 % | +4.2 % | -5.2 % |
| svt | sf_025C_1v80 | 65.7 | 127.6 | 76.8 | 54.6 | 66.8 | +1.7 % | +1.5 % | +2.0 % |
| svt | ss_025C_1v80 | 75.3 | 135.3 | 80.1 | 70.5 | 75.3 | +0.1 % | +0.9 % | -0.9 % |
| svt | tt_025C_1v80 | 64.7 | 118.7 | 68.3 | 61.2 | 65.0 | +0.5 % | +2.7 % | -2.0 % |
| lvt | ff_025C_1v80 | 81.2 | 158.4 | 98.6 | 63.7 | 79.6 | -1.9 % | -7.1 % | +6.1 % |
| lvt | fs_025C_1v80 | 96.0 | 180.0 | 97.7 | 94.2 | 94.1 | -1.9 % | -1.0 % | -2.9 % |
| lvt | sf_025C_1v80 | 98.9 | 183.2 | 144.4 | 53.4 | 94.4 | -4.5 % | -16.2 % | +27.2 % |
| lvt | ss_025C_1v80 | 113.1 | 202.0 | 138.5 | 87.8 | 109.3 | -3.4 % | -10.9 % | +8.4 % |
| lvt | tt_025C_1v80 | 95.1 | 176.5 | 115.2 | 75.0 | 92.7 | -2.6 % | -8.8 % | +7.1 % |
| hvt | ff_025C_1v80 | 66.5 | 126.5 | 80.5 | 52.5 | 68.4 | +2.9 % | +1.9 % | +4.4 % |
| hvt | fs_025C_1v80 | 72.2 | 129.0 | 76.9 | 67.4 | 73.1 | +1.4 % | +1.7 % | +1.0 % |
| hvt | sf_025C_1v80 | 77.9 | 150.6 | 101.5 | 54.3 | 80.6 | +3.4 % | -0.4 % | +10.5 % |
| hvt | ss_025C_1v80 | 88.8 | 160.6 | 105.8 | 71.7 | 90.8 | +2.3 % | -0.8 % | +6.8 % |
| hvt | tt_025C_1v80 | 74.4 | 137.4 | 87.9 | 60.9 | 76.2 | +2.5 % | +0.4 % | +5.4 % |
| 5v | ff_025C_5v00 | 106.9 | 214.4 | 119.4 | 94.5 | 114.3 | +6.9 % | +4.7 % | +9.8 % |
| 5v | fs_025C_5v00 | 115.4 | 226.6 | 120.8 | 109.9 | 122.9 | +6.5 % | +5.7 % | +7.4 % |
| 5v | sf_025C_5v00 | 114.2 | 230.1 | 135.2 | 93.2 | 121.7 | +6.6 % | +3.1 % | +11.7 % |
| 5v | ss_025C_5v00 | 123.6 | 242.3 | 137.3 | 109.8 | 131.3 | +6.3 % | +4.0 % | +9.1 % |
| 5v | tt_025C_5v00 | 114.7 | 227.4 | 127.8 | 101.6 | 122.3 | +6.6 % | +4.4 % | +9.5 % |

STA vs SPICE over 120 chains: FO4 |err| median 2.4 %, worst 7.1 %; per edge worst 27.2 %.

![FO4 vs VDD](fo4_vdd.png)

## Sanity orderings

Checked 86 (ff,tt)/(tt,ss) pairs and 260 adjacent-VDD pairs, 192096 delay points (cell_rise / cell_fall of every arc, pointwise, and the FO4 chains). **0 errors** (violations outside the slew-dominated region); 48 arc tables with violations only where the delay is slew-dominated (slower PVT's delay < half the input ramp; 39455 such points in all; no ordering expected there, see ttw.matrix.sanity). Not judged: 2254 three_state_disable points (the bench's 10 kohm pull RC, not a device delay). Tables of different kit grids are compared at the (slew, load) points both grids share.

| severity | check | cell | arc | faster PVT | slower PVT | points | worst at slew ns | worst: faster ns vs slower ns |
|---|---|---|---|---|---|---|---|---|

## Against the kit (every shipped PVT with our files)

| PVT | cells | tables within bar | median \|err\| all points | signed median | cell_rise | cell_fall | rise_tr | fall_tr | report |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 7 | 106/114 | 12.1 % | +2.0 % | 12.1 % | 12.6 % | 13.1 % | 9.4 % | compare/ff_100C_1v65/accuracy_ff_100C_1v65.md |
| ff_100C_1v95 | 7 | 105/114 | 12.4 % | -0.1 % | 12.9 % | 12.2 % | 13.2 % | 10.9 % | compare/ff_100C_1v95/accuracy_ff_100C_1v95.md |
| ff_n40C_1v56 | 7 | 109/114 | 10.7 % | +1.3 % | 9.2 % | 11.9 % | 12.8 % | 9.9 % | compare/ff_n40C_1v56/accuracy_ff_n40C_1v56.md |
| ff_n40C_1v65 | 7 | 109/114 | 10.7 % | +0.6 % | 9.7 % | 11.7 % | 12.2 % | 10.3 % | compare/ff_n40C_1v65/accuracy_ff_n40C_1v65.md |
| ff_n40C_1v76 | 7 | 109/114 | 10.9 % | -0.1 % | 10.2 % | 11.4 % | 12.8 % | 11.0 % | compare/ff_n40C_1v76/accuracy_ff_n40C_1v76.md |
| ff_n40C_1v95 | 7 | 107/114 | 11.5 % | -1.2 % | 11.4 % | 11.3 % | 12.8 % | 10.9 % | compare/ff_n40C_1v95/accuracy_ff_n40C_1v95.md |
| ss_100C_1v40 | 7 | 60/114 | 26.6 % | -26.4 % | 20.4 % | 34.3 % | 15.1 % | 30.9 % | compare/ss_100C_1v40/accuracy_ss_100C_1v40.md |
| ss_100C_1v60 | 7 | 57/114 | 25.8 % | -25.6 % | 22.7 % | 33.5 % | 17.7 % | 27.6 % | compare/ss_100C_1v60/accuracy_ss_100C_1v60.md |
| ss_n40C_1v28 | 7 | 58/114 | 28.1 % | -27.1 % | 20.1 % | 34.3 % | 13.5 % | 37.8 % | compare/ss_n40C_1v28/accuracy_ss_n40C_1v28.md |
| ss_n40C_1v35 | 7 | 60/114 | 24.7 % | -24.6 % | 17.4 % | 31.8 % | 11.4 % | 32.2 % | compare/ss_n40C_1v35/accuracy_ss_n40C_1v35.md |
| ss_n40C_1v40 | 7 | 62/114 | 24.2 % | -23.9 % | 16.9 % | 30.6 % | 12.2 % | 30.0 % | compare/ss_n40C_1v40/accuracy_ss_n40C_1v40.md |
| ss_n40C_1v44 | 7 | 59/114 | 25.6 % | -25.3 % | 18.7 % | 30.9 % | 14.6 % | 30.6 % | compare/ss_n40C_1v44/accuracy_ss_n40C_1v44.md |
| ss_n40C_1v60 | 7 | 71/114 | 23.3 % | -23.2 % | 18.1 % | 28.9 % | 16.6 % | 24.5 % | compare/ss_n40C_1v60/accuracy_ss_n40C_1v60.md |
| ss_n40C_1v76 | 7 | 66/114 | 24.9 % | -24.7 % | 22.1 % | 30.1 % | 20.7 % | 24.6 % | compare/ss_n40C_1v76/accuracy_ss_n40C_1v76.md |
| tt_025C_1v80 | 7 | 112/114 | 14.0 % | -13.6 % | 13.4 % | 17.0 % | 10.5 % | 13.4 % | compare/tt_025C_1v80/accuracy_tt_025C_1v80.md |
| tt_100C_1v80 | 7 | 110/114 | 14.6 % | -14.3 % | 13.4 % | 17.7 % | 11.5 % | 14.0 % | compare/tt_100C_1v80/accuracy_tt_100C_1v80.md |

## Off-grid error per flavour (table vs direct ngspice; nominal supply rows)

Relative error = interpolated / direct - 1 (ttw.compare.offgrid_compare, no absolute floor: the worst relative errors sit where the direct delay is near zero, see 'at direct').

| flavour PVT | points | median \|err\| | worst rel | at direct ns | worst table | worst abs ps |
|---|---|---|---|---|---|---|
| 5v tt_025C_5v00 | 72 | 0.99 % | +163.75 % | -0.002511 | cell_fall | 34.0 |
| 5v ff_025C_5v00 | 72 | 0.98 % | +27.52 % | -0.01316 | cell_fall | 31.4 |
| 5v ss_025C_5v00 | 72 | 1.01 % | -46.14 % | 0.009176 | cell_fall | 36.0 |
| 5v sf_025C_5v00 | 72 | 0.91 % | -39.56 % | 0.01871 | cell_fall | 31.4 |
| 5v fs_025C_5v00 | 72 | 0.89 % | -20.15 % | 0.01039 | cell_fall | 35.4 |
| svt tt_025C_1v80 | 72 | 1.75 % | -9.83 % | 0.02094 | cell_fall | 34.7 |
| lvt tt_025C_1v80 | 72 | 1.47 % | -20.83 % | 0.0142 | cell_fall | 31.4 |
| hvt tt_025C_1v80 | 72 | 1.92 % | +32.99 % | -0.009709 | cell_fall | 29.2 |
| svt ff_025C_1v80 | 72 | 1.62 % | +32.22 % | -0.004115 | cell_fall | 33.2 |
| lvt ff_025C_1v80 | 72 | 1.42 % | -21.83 % | 0.0227 | cell_fall | 31.6 |
| hvt ff_025C_1v80 | 72 | 1.19 % | +257.95 % | -0.00169 | cell_fall | 33.2 |
| svt ss_025C_1v80 | 72 | 1.40 % | -6.99 % | 0.04181 | cell_fall | 33.0 |
| lvt ss_025C_1v80 | 72 | 0.90 % | -8.72 % | 0.02049 | cell_fall | 33.4 |
| hvt ss_025C_1v80 | 72 | 1.08 % | -28.14 % | 0.01847 | cell_fall | 29.2 |
| svt sf_025C_1v80 | 72 | 1.35 % | +20.84 % | -0.02177 | cell_fall | 34.1 |
| lvt sf_025C_1v80 | 72 | 1.07 % | +38.82 % | -0.01676 | cell_fall | 34.6 |
| hvt sf_025C_1v80 | 72 | 1.36 % | -32.95 % | 0.03332 | cell_fall | 34.4 |
| svt fs_025C_1v80 | 72 | 2.15 % | -11.04 % | 0.01642 | cell_rise | 34.9 |
| lvt fs_025C_1v80 | 72 | 1.46 % | -8.93 % | 0.01547 | cell_rise | 28.7 |
| hvt fs_025C_1v80 | 72 | 1.69 % | +6.07 % | 0.006756 | fall_transition | 31.5 |

![off-grid svt](fo4_offgrid_svt.png)
![off-grid lvt](fo4_offgrid_lvt.png)
![off-grid hvt](fo4_offgrid_hvt.png)
![off-grid 5v](fo4_offgrid_5v.png)
