# IHP sg13g2 as a second kit (issue #12)

> Made before 2026-12-17: the timing decks' settle form (now each edge starts from its DC operating point, reports/dc_start.md: falling-edge tables move by at most 1.83 % per table median) and an earlier three_state_disable rule (now the enable pin through 2 kOhm, 8 %, reports/tristate_disable.md). Not re-run.

> Measured in the previous release (2026-12-15 sessions): the kit's 7x7 grids, the former three_state_disable rule (10 % VDD move through a 10 kOhm pull, 5 ps step) and module paths before the package layout (`ttw/matrix.py` is now `ttw/flows/matrix.py`, `ttw/fo4.py` `ttw/char/fo4.py`). Not re-run this session; current figures for the seven cells at tt: reports/accuracy_tt.md, the disable rule: reports/tristate_disable.md. The off-grid section is re-measured on the superset grids of issue 19 (2026-12-16).

One command characterises the sample: `make sg13g2` (= `ttw sample --kit ihp-sg13g2 --out out/sg13g2 -j 3`,
39 min wall on this machine at -j 3, shared with two other helpers). It runs eight cells plus the lv and hv
FO4 inverters at the six PVTs the kit ships Liberty for, merges each PVT, reads the merged files with
OpenSTA and Yosys, compares every table with the shipped one, runs the off-grid check at typ_1p20V_25C and
the FO4 chains against OpenSTA. Devices: `ttw device --kit sg13g2 --out DIR -j 3` (25 s for 4 devices x 5
corners). Faults: `ttw fault NAME BASE OUT --kit sg13g2 [--cells ...]`, then `ttw diff BASE OUT`.

## What was compared with what

| | ours | reference |
|---|---|---|
| tables | `out/sg13g2/lib/<pvt>/*.lib`, ngspice-45 on the kit's plain netlist `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` | shipped `libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_<pvt>.lib` (index grids, thresholds 50 % / 20-80 %, slew derate 1: header facts of that file) |
| models | PSP 103.6 via OSDI; sections `mos_tt` / `mos_ff` / `mos_ss` / `mos_sf` / `mos_fs` of `cornerMOSlv.lib` and `cornerMOShv.lib`, in one per-corner fast file | - |
| PVT -> corner | typ -> mos_tt, fast -> mos_ff, slow -> mos_ss; temperature and VDD from the PVT name | same PVT |
| off-grid | direct ngspice inside the written grid's cells (3 slews x every load interval, a third into each; superset grids since issue 19) | our table, interpolated as OpenSTA does |
| FO4 | ngspice chain of ttw_inv_lv / ttw_inv_hv (50 % -> 50 %) | OpenSTA on our Liberty of the same inverter |
| devices | playback of the fitted model in ngspice | the kit's PSP curves (the "BSIM" columns of `ttw device` are PSP here) |

Bars as for sky130: median |ours/kit - 1| <= 25 % per table; off-grid worst |table/direct - 1| <= 5 %;
OpenSTA and Yosys read with no warning.

## The sample: nearest sg13g2 cell to each sky130 hd cell

| sky130 hd | sg13g2 | why |
|---|---|---|
| clkinv_8 | inv_8 | same function and drive |
| nor3_2 | nor3_2 | same |
| mux2i_1 | mux2_1 | no mux2i in the kit |
| ebufn_4 | ebufn_2 | ebufn_4 exists; ebufn_2's load grid ends at 0.6 pF instead of 1.2 pF, halving the three-state decks, the longest of the run, at six PVTs |
| o311ai_1 | o21ai_1 | the kit's only OAI |
| a2bb2o_1 | a21o_1 and a22oi_1 | buffered AND-OR; 4-input AND-OR |
| fa_2 | xor2_1 | no adder: the sum's non-unate XOR arcs |
| (FO4, issue #5) | ttw_inv_lv, ttw_inv_hv | sg13g2_inv_1's W (0.74 / 1.12 um) with lv (L 0.13) or hv (L 0.45 / 0.40, the model's minimum) devices: `ttw/decks/fo4_inv_sg13g2.sp` |

## Error figures beside sky130's

Kit comparison (all default arcs of the sample; median over every relative point, kit |value| >= 5 ps):

| kit, PVT | tables within 25 % | median \|err\| | signed median | misses |
|---|---|---|---|---|
| **sky130** tt_025C_1v80 (reports/accuracy_tt.md) | 112/114 | 14.0 % | -13.6 % | ebufn_4 disable rise 33.3 %, fall 45.6 % |
| sg13g2 typ_1p20V_25C | 71/74 | **2.3 %** | -1.4 % | ebufn_2 disable rise 81.0 %, fall 292.8 %; enable cell_fall 31.7 % |
| sg13g2 typ_1p50V_25C | 72/74 | 2.2 % | -1.0 % | ebufn_2 disable rise 129.6 %, fall 171.5 % |
| sg13g2 fast_1p32V_m40C | 71/74 | 2.5 % | -1.4 % | disable 102.8 % / 244.7 %; enable cell_fall 25.4 % |
| sg13g2 fast_1p65V_m40C | 72/74 | 2.4 % | -1.1 % | disable 169.0 % / 110.1 % |
| sg13g2 slow_1p08V_125C | 71/74 | 1.9 % | -1.0 % | disable 66.3 % / 299.2 %; enable cell_fall 36.6 % |
| sg13g2 slow_1p35V_125C | 72/74 | 1.9 % | -0.9 % | disable 85.9 % / 168.4 % |

At typ_1p20V_25C, per table type, median of the per-table medians: cell_rise 1.8 %, cell_fall 3.3 %,
rise_transition 1.9 %, fall_transition 3.0 % (sky130: 13.4 / 17.0 / 10.5 / 13.4 %). On the plain kit
netlist sg13g2 agrees about six times closer than sky130, whose plain netlist runs 10-17 % fast against its
tables (reports/extracted_tt.md: Magic-extracted sky130 netlists bring it to 4.5-7.2 %). Why sg13g2's
plain netlist needs no parasitics to match is not established here (its netlist carries ad/as/pd/ps; the
kit's characterisation set-up is not stated in the file).

![typ_1p20V_25C errors](sg13g2_typ_hist.png)

Misses, measured and not tuned away:
- **three_state_disable** (ebufn_2 TE_B -> Z, every PVT): the same definition difference as sky130's ebufn_4
  (reports/accuracy_tt.md): our disable delay ends when the output, pulled by 10 kOhm to the other rail, has
  moved 10 % of VDD, and grows with the load; the kit's does not depend on the load. Larger here (81-299 %)
  because the grid goes to 0.6 pF (sky130 ebufn_4: 0.22 pF). The kit also tabulates the disable
  transitions; we write the scalar 0 (the output goes to Z) and list them as not compared.
- **three_state_enable cell_fall** (ebufn_2, Z -> 0) at the three 1.2 V-family PVTs, 25-37 %, ours faster,
  growing with the load: ours 1.28 ns at 0.607 pF / 18.6 ps, kit 2.18 ns. Our enable fall equals our A -> Z
  fall (1.30 ns; the same pull-down stack drives the load once enabled), and the kit's A -> Z fall (1.31 ns)
  agrees with ours within 1.1 %; only the kit's enable fall is 0.87 ns slower at 0.6 pF. The kit's bench for
  enabling is not stated in the file; not a table to tune to. The enable cell_rise passes (1.8 %).
- Input pin capacitance (no bar): ours/kit - 1 median +16.7 % at typ_1p20V_25C (range -3.7 .. +27.7 %, 21
  pins), +12.9 .. +18.4 % at the other PVTs; sky130: -16.4 % (range -42 .. -5 %).

## Off-grid (typ_1p20V_25C), superset grids (issue 19)

Measured 2026-12-16 on this branch: `ttw cell --kit sg13g2 --pvt typ_1p20V_25C --no-power -j 2` (superset
grids: the kit's points, every kit interval's midpoint, and up to two more levels of midpoints where a
cell still misses, ttw.char.supergrid), then `ttw compare-kit ... --kit sg13g2 --offgrid -j 2`. The check
samples, per table, 3 input slews (inside the first, a middle and the last slew interval of the written
table) x one load inside every load interval, a third into each interval on a log scale: never a point the
grid refinement simulated. 40-136 points per table (8356 in all), every arc, the first slew and load
intervals included.

| grid | tables within 5 % | within 2 % | worst | median \|err\| (all points) |
|---|---|---|---|---|
| kit 7x7 (previous release, at the midpoints) | 36/98 | - | -26.9 % (inv_8 A->Y cell_rise @ 1.78 ns / 0.0137 pF) | 0.27 % |
| one level of midpoints (inv_1 only, tests/test_sg13g2.py) | - | - | -7.0 % (inv_1 cell_rise) | - |
| **superset, three levels** | **98/98** | **95/98** | **-2.23 %** (a22oi_1 A2->Y rise_transition @ 1.995 ns / 0.01384 pF: 395.2 / 404.2 ps) | 0.19 % (per-table medians: median 0.19 %) |

Above 2 %: a22oi_1 A2->Y rise_transition -2.23 %, a22oi_1 A1->Y rise_transition +2.20 %, nor3_2 A->Y
rise_transition -2.20 %. The kit's first load interval (0.001 -> 0.187 pF for inv_8, x187) is now split
where it missed: inv_8 cell_rise holds loads 0.001, 0.0037, 0.0137, 0.0506, ... (up to 18 x 17 points per
table; the largest sg13g2 table is o21ai_1's 20 x 17). inv_1 (tests/test_sg13g2.py::test_offgrid_inv_1):
within 5 % at every table, so the unmet row `offgrid-sg13g2` is removed and the test is an ordinary one.

Cost (typ_1p20V_25C, eight cells, no power decks, -j 2, the level-1 decks from the cache): the level-1
batch 135 decks (1937 s ngspice when run cold); refinement rounds 209 + 204 + 75 decks, 311 + 264 + 67 s
ngspice (+33 %); wall of the three rounds 184 + 143 + 38 s at -j 2 (round 2 in a first run, rounds 3-4 in a
second on its cached results: the decks of a round depend only on the results before it). Two cells (inv_8, ebufn_2) have cells at the
level cap (three levels) that still missed 1 % at their last check; the off-grid check above measures them.
OpenSTA and Yosys read the eight files with no warning.

![typ_1p20V_25C off-grid](sg13g2_typ_offgrid.png)

Per table (default arcs; worst and median |error| over the table's points):

| cell | arc | type | table | worst | at slew ns / load pF | table / direct ps | median \|err\| | bar |
|---|---|---|---|---|---|---|---|---|
| a21o_1 | A1->X | combinational | cell_rise | -0.84 % | 0.4112 / 0.00286 | 203.40 / 205.14 | 0.20 % | pass |
| a21o_1 | A1->X | combinational | cell_fall | -0.96 % | 0.03221 / 0.00286 | 101.53 / 102.51 | 0.36 % | pass |
| a21o_1 | A1->X | combinational | rise_transition | +1.07 % | 0.5133 / 0.01384 | 75.12 / 74.32 | 0.16 % | pass |
| a21o_1 | A1->X | combinational | fall_transition | -1.06 % | 1.995 / 0.006291 | 80.38 / 81.24 | 0.15 % | pass |
| a21o_1 | A2->X | combinational | cell_rise | -1.56 % | 1.995 / 0.01384 | 444.36 / 451.41 | 0.39 % | pass |
| a21o_1 | A2->X | combinational | cell_fall | -1.05 % | 0.03221 / 0.00286 | 111.90 / 113.09 | 0.41 % | pass |
| a21o_1 | A2->X | combinational | rise_transition | +0.96 % | 0.5133 / 0.01384 | 74.40 / 73.70 | 0.16 % | pass |
| a21o_1 | A2->X | combinational | fall_transition | -0.96 % | 1.995 / 0.006291 | 75.62 / 76.35 | 0.16 % | pass |
| a21o_1 | B1->X | combinational | cell_rise | -0.95 % | 1.995 / 0.01799 | 383.52 / 387.18 | 0.33 % | pass |
| a21o_1 | B1->X | combinational | cell_fall | -0.80 % | 0.368 / 0.00286 | 197.07 / 198.65 | 0.26 % | pass |
| a21o_1 | B1->X | combinational | rise_transition | -0.98 % | 0.368 / 0.0013 | 35.07 / 35.42 | 0.19 % | pass |
| a21o_1 | B1->X | combinational | fall_transition | -1.34 % | 0.02448 / 0.0013 | 22.32 / 22.62 | 0.16 % | pass |
| a22oi_1 | A1->Y | combinational | cell_rise | -1.35 % | 1.995 / 0.01384 | 466.27 / 472.65 | 0.23 % | pass |
| a22oi_1 | A1->Y | combinational | cell_fall | -1.13 % | 0.368 / 0.01384 | 232.32 / 234.97 | 0.06 % | pass |
| a22oi_1 | A1->Y | combinational | rise_transition | +2.20 % | 0.2663 / 0.01384 | 163.69 / 160.16 | 0.15 % | pass |
| a22oi_1 | A1->Y | combinational | fall_transition | +1.09 % | 0.2663 / 0.01384 | 142.33 / 140.79 | 0.09 % | pass |
| a22oi_1 | A2->Y | combinational | cell_rise | -1.17 % | 1.995 / 0.01384 | 493.88 / 499.74 | 0.35 % | pass |
| a22oi_1 | A2->Y | combinational | cell_fall | -1.11 % | 1.995 / 0.01384 | 501.20 / 506.82 | 0.33 % | pass |
| a22oi_1 | A2->Y | combinational | rise_transition | -2.23 % | 1.995 / 0.01384 | 395.23 / 404.24 | 0.15 % | pass |
| a22oi_1 | A2->Y | combinational | fall_transition | -0.85 % | 1.995 / 0.01384 | 375.57 / 378.78 | 0.15 % | pass |
| a22oi_1 | B1->Y | combinational | cell_rise | -1.24 % | 1.995 / 0.01799 | 578.17 / 585.45 | 0.07 % | pass |
| a22oi_1 | B1->Y | combinational | cell_fall | -0.98 % | 1.995 / 0.04619 | 758.47 / 765.98 | 0.19 % | pass |
| a22oi_1 | B1->Y | combinational | rise_transition | -1.28 % | 1.995 / 0.01799 | 501.94 / 508.43 | 0.14 % | pass |
| a22oi_1 | B1->Y | combinational | fall_transition | +0.91 % | 0.1935 / 0.01384 | 113.07 / 112.05 | 0.17 % | pass |
| a22oi_1 | B2->Y | combinational | cell_rise | -1.08 % | 1.995 / 0.07683 | 1148.21 / 1160.71 | 0.02 % | pass |
| a22oi_1 | B2->Y | combinational | cell_fall | -1.09 % | 1.995 / 0.07683 | 1013.74 / 1024.92 | 0.05 % | pass |
| a22oi_1 | B2->Y | combinational | rise_transition | +1.23 % | 0.2663 / 0.01799 | 199.02 / 196.60 | 0.23 % | pass |
| a22oi_1 | B2->Y | combinational | fall_transition | +1.30 % | 0.1935 / 0.01384 | 119.01 / 117.48 | 0.14 % | pass |
| ebufn_2 | A->Z | combinational | cell_rise | -0.97 % | 1.995 / 0.009816 | 364.77 / 368.33 | 0.16 % | pass |
| ebufn_2 | A->Z | combinational | cell_fall | -0.89 % | 1.995 / 0.01564 | 344.22 / 347.29 | 0.16 % | pass |
| ebufn_2 | A->Z | combinational | rise_transition | +0.94 % | 1.995 / 0.03973 | 193.08 / 191.29 | 0.05 % | pass |
| ebufn_2 | A->Z | combinational | fall_transition | -0.78 % | 0.4112 / 0.006624 | 42.68 / 43.02 | 0.07 % | pass |
| ebufn_2 | TE_B->Z | three_state_enable | cell_rise | -1.52 % | 0.7175 / 0.01147 | 162.65 / 165.15 | 0.28 % | pass |
| ebufn_2 | TE_B->Z | three_state_enable | cell_fall | -1.01 % | 2.237 / 0.01394 | 260.28 / 262.94 | 0.10 % | pass |
| ebufn_2 | TE_B->Z | three_state_enable | rise_transition | -0.97 % | 2.237 / 0.006624 | 222.01 / 224.19 | 0.16 % | pass |
| ebufn_2 | TE_B->Z | three_state_enable | fall_transition | +1.09 % | 1.995 / 0.03222 | 115.64 / 114.40 | 0.05 % | pass |
| ebufn_2 | TE_B->Z | three_state_disable | cell_rise | -0.52 % | 0.1066 / 0.01564 | 79.28 / 79.70 | 0.29 % | pass |
| ebufn_2 | TE_B->Z | three_state_disable | cell_fall | +0.52 % | 0.2663 / 0.2398 | 61.27 / 60.96 | 0.13 % | pass |
| inv_8 | A->Y | combinational | cell_rise | -1.91 % | 0.01992 / 0.005721 | 16.81 / 17.14 | 0.32 % | pass |
| inv_8 | A->Y | combinational | cell_fall | -1.52 % | 1.995 / 0.121 | 368.40 / 374.10 | 0.16 % | pass |
| inv_8 | A->Y | combinational | rise_transition | -1.54 % | 0.01992 / 0.001547 | 7.66 / 7.78 | 0.25 % | pass |
| inv_8 | A->Y | combinational | fall_transition | +1.67 % | 0.02134 / 0.008847 | 8.12 / 7.98 | 0.41 % | pass |
| mux2_1 | A0->X | combinational | cell_rise | -0.89 % | 0.5133 / 0.00286 | 211.89 / 213.79 | 0.23 % | pass |
| mux2_1 | A0->X | combinational | cell_fall | -0.80 % | 0.5133 / 0.00286 | 242.47 / 244.43 | 0.27 % | pass |
| mux2_1 | A0->X | combinational | rise_transition | +1.45 % | 0.5133 / 0.01384 | 81.41 / 80.24 | 0.24 % | pass |
| mux2_1 | A0->X | combinational | fall_transition | -1.39 % | 1.995 / 0.00286 | 91.67 / 92.96 | 0.25 % | pass |
| mux2_1 | A1->X | combinational | cell_rise | -0.89 % | 0.5133 / 0.00286 | 211.81 / 213.70 | 0.23 % | pass |
| mux2_1 | A1->X | combinational | cell_fall | -0.80 % | 0.5133 / 0.00286 | 242.53 / 244.48 | 0.29 % | pass |
| mux2_1 | A1->X | combinational | rise_transition | +1.45 % | 0.5133 / 0.01384 | 81.41 / 80.25 | 0.24 % | pass |
| mux2_1 | A1->X | combinational | fall_transition | -1.33 % | 0.5133 / 0.00286 | 52.09 / 52.79 | 0.30 % | pass |
| mux2_1 | S->X | combinational | cell_rise | -1.07 % | 0.03221 / 0.00286 | 91.13 / 92.12 | 0.28 % | pass |
| mux2_1 | S->X | combinational | cell_fall | -1.04 % | 0.2152 / 0.001691 | 169.71 / 171.49 | 0.39 % | pass |
| mux2_1 | S->X | combinational | rise_transition | -0.88 % | 1.995 / 0.006291 | 76.68 / 77.36 | 0.19 % | pass |
| mux2_1 | S->X | combinational | fall_transition | -0.76 % | 1.995 / 0.006291 | 74.55 / 75.13 | 0.16 % | pass |
| mux2_1 | S->X | combinational | cell_rise | -1.11 % | 0.4112 / 0.008181 | 228.95 / 231.53 | 0.30 % | pass |
| mux2_1 | S->X | combinational | cell_fall | -1.43 % | 0.4112 / 0.01384 | 273.14 / 277.10 | 0.34 % | pass |
| mux2_1 | S->X | combinational | rise_transition | +1.69 % | 2.237 / 0.01384 | 70.45 / 69.27 | 0.16 % | pass |
| mux2_1 | S->X | combinational | fall_transition | -1.17 % | 0.4112 / 0.00286 | 28.84 / 29.18 | 0.10 % | pass |
| nor3_2 | A->Y | combinational | cell_rise | -1.67 % | 0.1935 / 0.003604 | 114.39 / 116.33 | 0.20 % | pass |
| nor3_2 | A->Y | combinational | cell_fall | -1.12 % | 1.995 / 0.2561 | 1079.95 / 1092.19 | 0.10 % | pass |
| nor3_2 | A->Y | combinational | rise_transition | -2.20 % | 1.995 / 0.021 | 357.57 / 365.62 | 0.18 % | pass |
| nor3_2 | A->Y | combinational | fall_transition | +1.04 % | 0.4112 / 0.09238 | 194.22 / 192.23 | 0.31 % | pass |
| nor3_2 | B->Y | combinational | cell_rise | -1.75 % | 0.143 / 0.003604 | 101.34 / 103.14 | 0.16 % | pass |
| nor3_2 | B->Y | combinational | cell_fall | -1.17 % | 1.995 / 0.1822 | 917.77 / 928.59 | 0.06 % | pass |
| nor3_2 | B->Y | combinational | rise_transition | +1.45 % | 0.143 / 0.003604 | 66.44 / 65.49 | 0.13 % | pass |
| nor3_2 | B->Y | combinational | fall_transition | +1.09 % | 0.368 / 0.09238 | 182.45 / 180.49 | 0.19 % | pass |
| nor3_2 | C->Y | combinational | cell_rise | -0.98 % | 1.995 / 0.1537 | 1352.83 / 1366.23 | 0.03 % | pass |
| nor3_2 | C->Y | combinational | cell_fall | -1.36 % | 1.995 / 0.003604 | 135.34 / 137.20 | 0.06 % | pass |
| nor3_2 | C->Y | combinational | rise_transition | -0.80 % | 0.143 / 0.003604 | 72.74 / 73.33 | 0.10 % | pass |
| nor3_2 | C->Y | combinational | fall_transition | +1.11 % | 0.368 / 0.1094 | 198.41 / 196.23 | 0.24 % | pass |
| o21ai_1 | A1->Y | combinational | cell_rise | -1.17 % | 1.995 / 0.01799 | 584.43 / 591.33 | 0.37 % | pass |
| o21ai_1 | A1->Y | combinational | cell_fall | -0.98 % | 1.995 / 0.04619 | 719.27 / 726.37 | 0.21 % | pass |
| o21ai_1 | A1->Y | combinational | rise_transition | +1.28 % | 0.2663 / 0.01384 | 186.61 / 184.26 | 0.17 % | pass |
| o21ai_1 | A1->Y | combinational | fall_transition | -1.10 % | 1.995 / 0.01799 | 378.72 / 382.93 | 0.16 % | pass |
| o21ai_1 | A2->Y | combinational | cell_rise | -1.22 % | 1.995 / 0.01799 | 644.35 / 652.28 | 0.05 % | pass |
| o21ai_1 | A2->Y | combinational | cell_fall | -1.11 % | 1.995 / 0.00286 | 184.62 / 186.68 | 0.27 % | pass |
| o21ai_1 | A2->Y | combinational | rise_transition | -0.89 % | 0.368 / 0.00286 | 122.89 / 123.99 | 0.28 % | pass |
| o21ai_1 | A2->Y | combinational | fall_transition | -1.10 % | 1.995 / 0.01799 | 373.60 / 377.77 | 0.21 % | pass |
| o21ai_1 | B1->Y | combinational | cell_rise | -1.15 % | 1.995 / 0.128 | 1247.39 / 1261.91 | 0.03 % | pass |
| o21ai_1 | B1->Y | combinational | cell_fall | -1.09 % | 1.995 / 0.09109 | 1074.58 / 1086.37 | 0.05 % | pass |
| o21ai_1 | B1->Y | combinational | rise_transition | -1.07 % | 0.01992 / 0.002508 | 32.65 / 33.00 | 0.25 % | pass |
| o21ai_1 | B1->Y | combinational | fall_transition | +0.96 % | 0.2663 / 0.01799 | 146.14 / 144.76 | 0.13 % | pass |
| xor2_1 | A->X | combinational | cell_rise | -0.95 % | 1.995 / 0.008181 | 422.24 / 426.29 | 0.15 % | pass |
| xor2_1 | A->X | combinational | cell_fall | -1.21 % | 0.2663 / 0.00286 | 159.67 / 161.62 | 0.39 % | pass |
| xor2_1 | A->X | combinational | rise_transition | +1.25 % | 1.995 / 0.01799 | 180.83 / 178.60 | 0.13 % | pass |
| xor2_1 | A->X | combinational | fall_transition | -0.72 % | 1.995 / 0.008181 | 85.84 / 86.46 | 0.12 % | pass |
| xor2_1 | A->X | combinational | cell_rise | -0.97 % | 0.4112 / 0.00286 | 156.06 / 157.60 | 0.36 % | pass |
| xor2_1 | A->X | combinational | cell_fall | -1.40 % | 1.995 / 0.01799 | 516.33 / 523.66 | 0.41 % | pass |
| xor2_1 | A->X | combinational | rise_transition | +1.50 % | 0.2663 / 0.01384 | 158.42 / 156.08 | 0.20 % | pass |
| xor2_1 | A->X | combinational | fall_transition | -1.15 % | 1.995 / 0.01799 | 374.67 / 379.01 | 0.29 % | pass |
| xor2_1 | B->X | combinational | cell_rise | -1.19 % | 1.995 / 0.01213 | 399.10 / 403.93 | 0.15 % | pass |
| xor2_1 | B->X | combinational | cell_fall | -0.75 % | 1.995 / 0.01799 | 369.70 / 372.51 | 0.23 % | pass |
| xor2_1 | B->X | combinational | rise_transition | +1.24 % | 1.995 / 0.01799 | 186.27 / 183.99 | 0.05 % | pass |
| xor2_1 | B->X | combinational | fall_transition | -0.74 % | 0.4112 / 0.001691 | 36.07 / 36.34 | 0.14 % | pass |
| xor2_1 | B->X | combinational | cell_rise | -1.19 % | 0.368 / 0.00286 | 131.92 / 133.51 | 0.36 % | pass |
| xor2_1 | B->X | combinational | cell_fall | -1.04 % | 1.995 / 0.128 | 1314.72 / 1328.51 | 0.23 % | pass |
| xor2_1 | B->X | combinational | rise_transition | +1.15 % | 0.1935 / 0.01799 | 172.76 / 170.79 | 0.23 % | pass |
| xor2_1 | B->X | combinational | fall_transition | +1.02 % | 0.03221 / 0.0013 | 31.34 / 31.03 | 0.22 % | pass |

Worst per cell:

| cell | worst off-grid error | where |
|---|---|---|
| a21o_1 | -1.56 % | A2->X combinational cell_rise @ 1.995 ns / 0.01384 pF |
| a22oi_1 | -2.23 % | A2->Y combinational rise_transition @ 1.995 ns / 0.01384 pF |
| ebufn_2 | -1.52 % | TE_B->Z three_state_enable cell_rise @ 0.7175 ns / 0.01147 pF |
| inv_8 | -1.91 % | A->Y combinational cell_rise @ 0.01992 ns / 0.005721 pF |
| mux2_1 | +1.69 % | S->X combinational rise_transition @ 2.237 ns / 0.01384 pF |
| nor3_2 | -2.20 % | A->Y combinational rise_transition @ 1.995 ns / 0.021 pF |
| o21ai_1 | +1.28 % | A1->Y combinational rise_transition @ 0.2663 ns / 0.01384 pF |
| xor2_1 | +1.50 % | A->X combinational rise_transition @ 0.2663 ns / 0.01384 pF |


## OpenSTA and Yosys

The sample and both FO4 inverters merged per PVT (`out/sg13g2/merged/<pvt>.lib`, 10 cells each) read
**clean** in OpenSTA and Yosys at all six PVTs (no warning, no error). The sg13g2 Liberty has no pg_pin and
no voltage_map; ours writes none either (tests/test_sg13g2.py checks it).

## FO4 (lv and hv inverters; OpenSTA on our Liberty vs the ngspice chain)

| PVT | lv FO4 50 % | STA err | hv FO4 50 % | STA err |
|---|---|---|---|---|
| typ_1p20V_25C | 66.0 ps | +4.40 % | 619.3 ps | +1.66 % |
| typ_1p50V_25C | 45.1 ps | +5.10 % | 370.5 ps | +0.43 % |
| fast_1p32V_m40C | 44.4 ps | +3.39 % | 356.8 ps | +1.53 % |
| fast_1p65V_m40C | 31.6 ps | +5.30 % | 232.2 ps | +0.68 % |
| slow_1p08V_125C | 102.7 ps | +5.62 % | 1108.9 ps | +1.34 % |
| slow_1p35V_125C | 67.4 ps | +5.49 % | 629.7 ps | -0.05 % |

sky130 (reports/fo4_tt.md, 117 chains): FO4 |error| median 2.4 %, worst 7.1 %. The hv inverter runs at the
core supplies (its devices take 3.3 V): 9-11x the lv delay, thick oxide and 0.4-0.45 um gates at 1.08-1.65 V.

## Devices (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos; W 1 um, L 0.13 / 0.13 / 0.45 / 0.40 um)

Same sweeps, staged fit and ngspice playback as sky130 (lv at 1.2 V, hv at 3.3 V):

| device | Vt0 ss / tt / ff (V) | Vt_cc tt (V) | n tt | rms in, tt | worst in, tt |
|---|---|---|---|---|---|
| sg13_lv_nmos | 0.590 / 0.548 / 0.503 | 0.453 | 1.39 | 42 % | 133 % |
| sg13_lv_pmos | 0.597 / 0.535 / 0.484 | 0.451 | 1.50 | 33 % | 118 % |
| sg13_hv_nmos | 0.789 / 0.720 / 0.649 | 0.613 | 1.35 | 39 % | 264 % |
| sg13_hv_pmos | 0.800 / 0.729 / 0.657 | 0.644 | 1.57 | 46 % | 256 % |

Ordering checks 12/12 (Vt0, Vt_cc of the playback ss > tt > ff; on-current ff > tt > ss) over 20
(device, corner) pairs; in-region rms 31-51 % over all corners (sky130 tt: 24-121 %, median 33 %). SS flag
(model vs PSP subthreshold slope > 5 % apart) only on hv_pmos (5 of 20 rows). lv inverter DC transfer at tt:
VM 0.583 V (PSP) vs 0.576 V (playback).

![lv nmos tt](sg13g2_device_lv_nmos_tt.png)

## Regression faults on this kit (baseline: inv_8 + nor3_2 at typ_1p20V_25C, cell fingerprints)

| fault | planted | flagged by `ttw diff` |
|---|---|---|
| clean (rerun) | nothing | 0 of 1022 Liberty values and 16 fingerprint values |
| 1 tt-is-ss | the tt label loads mos_ss (both model files) | 806 points on 44 (arc, table) pairs, both cells; delays up to +103 %; Vt0 of all 4 devices +36 .. +63 mV |
| 3 card | another card (ff) copied over the file the decks include | deck text unchanged, cache key changed, runs again: 802 points in both cells |
| 7 length, XP2 of nor3_2 (pmos, gate C, series stack) | L 0.13 -> 0.26 um | 511 points, nor3_2 only (every arc: the series pull-up), pin C caps, the new L=0.26 fingerprint |
| 7 length, XN1 of nor3_2 (`--inst XN1`, nmos, gate B) | L 0.13 -> 0.26 um | nor3_2 B->Y tables and pin B capacitance only |

tests/test_sg13g2.py repeats faults 1 and 7 on inv_1 (every arc slower under ss; L doubled on XN0 slows
cell_fall at the fastest slew at every load, and makes it faster at slow slews, down to -153 ps at
2.5 ns / 1 fF: the longer lv nmos has the lower threshold, Vt_cc 0.33 V at L 0.26 um vs 0.45 V at 0.13 um).

## Run-time set-up and its cost

A sg13g2 deck carries `* ttw runtime: ihp-sg13g2 <PDK_ROOT>`; the runner then writes a copy of the kit's
`libs.tech/ngspice/.spiceinit` (4 OSDI loads) plus `set num_threads=1` and, as comments, the sha256 of each
OSDI binary beside the deck (the result cache hashes that file: a changed .osdi re-runs), and sets PDK_ROOT
and PDK. sky130 decks carry no such line: the same 86 rendered decks hash identically before and after the
refactor, and the sky130 tests (foundation, cell, fo4, compare, diff, device, liberty, gate) pass on cached
results.

ngspice start-up per process (`ngspice -b`, mean of 20 runs, load average ~2 on 8 cores; in brackets a
series taken while the pool ran, load ~8):

| deck | s per process |
|---|---|
| empty, no .spiceinit | 0.010 (0.034) |
| empty, kit .spiceinit (psp103, psp103_nqs, r3_cmc, mosvar .osdi) | 0.012 (0.037) |
| + per-corner fast file (`mos_tt` of lv and hv, paths absolute) | 0.039 (0.140) |
| + `.lib cornerMOSlv.lib mos_tt` and `.lib cornerMOShv.lib mos_tt` instead | 0.234 (0.395) |

Loading the OSDI binaries costs nothing measurable; parsing the models does. The per-corner fast file
(Kit.corner_models, as for sky130) is 3-6x faster than `.lib`, and the timing decks pay it once per arc vector
(seven slews per process, cell.arc_deck_multi), as the sky130 path does. sky130's fast file costs 0.23 s per
process (README), so sg13g2 start-up is ~6x cheaper; its transients are not: the 43 timing decks at typ_1p20V_25C (one per
arc vector: seven slews, seven loads) take 2.7-21 s of analysis (median 14 s), ebufn_2's 5 ps three-state
decks 206-219 s (at slow_1p08V_125C 554-558 s: the tail of the 39 min run).

## Left undone / noticed

- sg13g2's three-state cells give their fall tables another load grid than the rise tables (the output
  pin's capacitance per edge): supported now for every kit (cell.fall_grid: both load sets in one deck,
  written with `table_index`), sky130 decks unchanged. ebufn_4 (not in the sample, for cost) at
  typ_1p20V_25C with it: `ttw cell --kit sg13g2 --cells sg13g2_ebufn_4` 373 s at -j 3; 7/10 tables within
  25 %, A->Z 1.3-2.7 % median; the same three misses as ebufn_2 (disable 151 % / 671 %, enable cell_fall
  32.3 %).
- The matrix (ttw/matrix.py, matrix.toml), extraction (Magic/netgen) and the paths check are sky130-only.
- The hv FO4 inverter is run at the core PVTs only; no 3.3 V PVT exists in the shipped Liberty.

## Leakage (issue 11 on the second kit)

`ttw cell --kit sg13g2 --pvt typ_1p20V_25C` now writes `cell_leakage_power` and one `leakage_power` group
per input state (the kit has no pg_pins, so no `related_pg_pin`, as in its own files). Every pin is on its
own source: the PSP cards carry a gate-tunnelling current (0.14 nA into sg13g2_inv_8's input at typ), which
failed Kirchhoff's check until the input currents were counted; inputs held at VDD add their V x I to the
state's power. Ours (mean over equiprobable states) against the shipped `cell_leakage_power`, typ_1p20V_25C:

| cell | ours pW | kit pW | ours / kit |
|---|---|---|---|
| a21o_1 | 150.87 | 158.30 | 0.953 |
| a22oi_1 | 131.98 | 138.88 | 0.950 |
| ebufn_2 | 226.43 | 236.41 | 0.958 |
| inv_8 | 481.06 | 503.80 | 0.955 |
| mux2_1 | 234.24 | 246.34 | 0.951 |
| nor3_2 | 176.17 | 185.71 | 0.949 |
| o21ai_1 | 122.07 | 126.65 | 0.964 |
| xor2_1 | 174.99 | 184.82 | 0.947 |

Median 0.952, worst 0.947 (xor2_1): a uniform ~5 % below the kit, unlike sky130 (per-state ratios 0.0086 ..
41.6, reports/leakage.md), where the kit's hvt pfet leakage does not follow the current model cards. Test:
tests/test_sg13g2.py::test_cell_leakage_against_shipped_typ (inv_1: 0.954, bar 0.8 .. 1.25). Not done here:
per-state comparison (the kit's `when` names the output, `A&!Y`) and the stacks on sg13g2 devices.
