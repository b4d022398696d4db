# IHP sg13g2 as a second kit (issue #12)

> Measured in the previous release (2026-12-15 sessions): the kit's 7x7 grids, the former three_state_disable rule (10 % VDD move through a 10 kOhm pull, 5 ps step) and module paths before the package layout (`ttw/matrix.py` is now `ttw/flows/matrix.py`, `ttw/fo4.py` `ttw/char/fo4.py`). Not re-run this session; current figures for the seven cells at tt: reports/accuracy_tt.md, the disable rule: reports/tristate_disable.md.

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
| off-grid | direct ngspice at grid midpoints (3 slews x 6 loads per table) | our table, interpolated as OpenSTA does |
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

## Off-grid (typ_1p20V_25C)

| kit | tables within 5 % | worst | median \|err\| |
|---|---|---|---|
| **sky130** tt_025C_1v80 | 100/114 | -43.6 % (nor3_2 C->Y cell_fall, an 8.8 ps value) | - |
| sg13g2 typ_1p20V_25C | **36/98** | -26.9 % (inv_8 A->Y cell_rise @ 1.78 ns / 0.0137 pF: table 75.5 ps, direct 103.3 ps) | 0.27 % (1764 points) |

The worst points lie at the first load midpoint (the kit's first load gap is wide: 0.001 -> 0.187 pF
for inv_8, 0.001 -> 0.023 pF for the x1 cells), mostly with the table below the direct value (delay against
load is curved at the smallest loads, and the grid does not sample it); a few transitions at the smallest
slew are above it (nor3_2 fall_transition +11 %). Median over all points 0.27 %; by slew midpoint the worst
is 18.5 % (0.042 ns), 22.5 % (0.24 ns), 26.9 % (1.78 ns).

Decomposition (`ttw compare-kit out/sg13g2 --kit sg13g2 --cells sg13g2_inv_8 sg13g2_nor3_2 --offgrid
--decompose -j 3`, 6.4 min): the 15 failing tables of inv_8 and nor3_2, grid and off-grid points re-run with
a 2 ps max step instead of 30 ps: **15 of 15 still fail** with the same worst error (inv_8 cell_rise -26.90 %
-> -26.78 %; step error at most 0.89 %). The off-grid misses are the bilinear-interpolation error of the
kit's grid for these cells, not simulation noise; the same finding as sky130's clkinv_8 (-32 %), on a
grid that is coarser here (7 slews up to 2.5 ns; sky130's end at 1.5 ns).

![typ_1p20V_25C off-grid](sg13g2_typ_offgrid.png)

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
