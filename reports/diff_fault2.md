# ttw diff: sample report for planted fault 2 (nfet_01v8 -> nfet_01v8_lvt in nor3_2)

Sample: `sky130_fd_sc_hd__clkinv_8` + `sky130_fd_sc_hd__nor3_2` at `tt_025C_1v80`, full 7x7 grids,
pin capacitances, and cell-tagged fingerprints of each cell's distinct transistors (4 rows).

```
ttw fault clean base base_rerun --cells sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nor3_2   # makes base
ttw fault lvt base cand --cell sky130_fd_sc_hd__nor3_2      # re-runs ngspice with the swapped netlist
ttw diff base cand --out diff                               # exit status 1 (flags)
```

## Tolerance (the default, `ttw.diff`)

| quantity | flagged when \|cand - base\| > |
|---|---|
| delays, transitions, slew index | max(0.5 ps, 0.5 % of \|base\|) |
| pin / load capacitances | max(0.01 fF, 0.5 % of \|base\|) |
| fingerprint Vt0 | 2 mV |
| fingerprint n, Kds | 1 % |
| fingerprint rpara | max(1 ohm, 2 %) |

Categorical changes (timing_sense, timing_type, when, function, direction, missing / extra arc, pin,
table, file or fingerprint row, device model of a cell's transistor slot) are always flagged.

**Measured rerun noise: zero.** Two runs in separate, empty result caches are byte-identical:
the sample (Liberty + fingerprints.csv; also a test, `test_clean_rerun_fresh_cache_is_bit_identical`)
and all seven first-release cells (19 351 Liberty values, `-j 6` vs `-j 2`, 5 min each): 0 values
differ, so the largest relative delta is 0. The bound therefore does not absorb noise. It sits
above the last digits that an ngspice build or platform could move (the decks use reltol 3e-5;
Liberty keeps 8 digits, about 1e-5 relative) and at half the 1 % delay shift that must be caught.
The floors stop sub-0.5 ps / 0.01 fF changes of near-zero values (the smallest transitions, small
or negative delays at large slew and small load) being flagged on the relative term alone.

## Report (`diff/report.txt`)

```
compared 1022 Liberty values of 2 (pvt, cell) files and 16 fingerprint values; 550 flagged on 25 (arc, table) pairs in 1 cells; largest |relative delta| 5033 %

rank  cell                           arc                                          table                    flagged  worst point
   1  nor3_2 fingerprints            fingerprint nfet_01v8 W=0.65 L=0.15 tt 25C   device                    1/1     device: nfet_01v8 -> nfet_01v8_lvt
   2  nor3_2 tt_025C_1v80            B->Y combinational negative_unate            cell_fall                49/49    91.55 -> -51.2 ps at [6,3]: -142.7 ps (-156 %), limit 0.5 ps
   3  nor3_2 tt_025C_1v80            A->Y combinational negative_unate            cell_fall                49/49    70.82 -> -70.5 ps at [6,2]: -141.3 ps (-200 %), limit 0.5 ps
   4  nor3_2 tt_025C_1v80            C->Y combinational negative_unate            cell_fall                49/49    53.81 -> -84.23 ps at [6,3]: -138 ps (-257 %), limit 0.5 ps
   5  nor3_2 fingerprints            fingerprint nfet_01v8 W=0.65 L=0.15 tt 25C   Vt0                       1/1     829.5 -> 760.8 mV: -68.79 mV (-8.29 %), limit 2 mV
   6  nor3_2 tt_025C_1v80            B->Y combinational negative_unate            fall_transition          49/49    203.5 -> 172.5 ps at [0,6]: -31.01 ps (-15.2 %), limit 1.02 ps
   7  nor3_2 tt_025C_1v80            C->Y combinational negative_unate            fall_transition          48/49    200 -> 169.6 ps at [2,6]: -30.46 ps (-15.2 %), limit 1 ps
   8  nor3_2 tt_025C_1v80            A->Y combinational negative_unate            fall_transition          49/49    207.1 -> 175.7 ps at [2,6]: -31.39 ps (-15.2 %), limit 1.04 ps
   9  nor3_2 tt_025C_1v80            C->Y combinational negative_unate            cell_rise                40/49    336.8 -> 387.7 ps at [6,0]: +50.89 ps (+15.1 %), limit 1.68 ps
  10  nor3_2 tt_025C_1v80            C->Y combinational negative_unate            rise_transition          42/49    181.1 -> 154.8 ps at [6,0]: -26.32 ps (-14.5 %), limit 0.906 ps
  11  nor3_2 tt_025C_1v80            B->Y combinational negative_unate            rise_transition          42/49    201.3 -> 175.9 ps at [6,0]: -25.42 ps (-12.6 %), limit 1.01 ps
  12  nor3_2 tt_025C_1v80            B->Y combinational negative_unate            cell_rise                38/49    356.8 -> 396.3 ps at [6,0]: +39.44 ps (+11.1 %), limit 1.78 ps
  13  nor3_2 tt_025C_1v80            A->Y combinational negative_unate            rise_transition          42/49    183.1 -> 170.1 ps at [6,0]: -13.03 ps (-7.11 %), limit 0.916 ps
  14  nor3_2 tt_025C_1v80            A->Y combinational negative_unate            cell_rise                40/49    357.5 -> 382.2 ps at [6,0]: +24.65 ps (+6.89 %), limit 1.79 ps
  15  nor3_2 fingerprints            fingerprint nfet_01v8 W=0.65 L=0.15 tt 25C   rpara                     1/1     997.3 -> 859.2 ohm: -138.2 ohm (-13.9 %), limit 19.9 ohm
  16  nor3_2 tt_025C_1v80            pin B                                        rise_capacitance          1/1     4.035 -> 3.909 fF: -0.1262 fF (-3.13 %), limit 0.0202 fF
  ... pins A, B, C capacitance / rise / fall (-2.1 .. -3.1 %), fingerprint n (+1.33 %)

not flagged: sky130_fd_sc_hd__clkinv_8
```

Rows are ranked by |delta| / limit (categorical findings first). Every pull-down (`cell_fall`,
`fall_transition`) point of nor3_2 moves by -15 % to -260 %; the lvt nfet shows Vt0 -69 mV. The
other cell (clkinv_8) and the pfet row of nor3_2 show 0 deltas. The relative numbers above 100 %
are on delays that go through zero: at the largest input slew and smallest load the output crosses
50 % before the input does. `diff/flagged.csv` holds all 550 flagged points (pvt, cell, arc,
related_pin, pin, timing_type, timing_sense, when, table, i, j, index_1, index_2, base, cand, abs
and rel delta, unit, limit, kind, change).

![relative deltas per arc of nor3_2](diff_fault2_nor3_2.png)

Relative deltas of each arc of nor3_2, on a symlog axis (pins, timing arcs, fingerprint rows). Red
means the arc has a flag; the dashed lines mark the 0.5 % relative bound. `diff/overview.png` gives
the largest |relative delta| and the flag count for each cell.

## All seven faults on the sample (tests/test_diff.py)

| fault | `ttw fault` NAME | caught on |
|---|---|---|
| 1 ss models under the tt label | `tt-is-ss` | every arc of both cells (median cell_fall +16 % / +27 %), 12/14 pin caps, all 4 fingerprint rows Vt0 up (+40..+98 mV) |
| 2 nfet_01v8 -> lvt in one cell | `lvt --cell nor3_2` | nor3_2 only: all 3 arcs, pins A/B/C, nfet row Vt0 -69 mV and device change; clkinv_8 0 flags |
| 3 copied model card (ff over the tt card, same deck text) | `card` | cache key changes with identical deck text; every arc of both cells (median cell_fall -16 % / -19 %), all 4 fingerprint rows Vt0 down (-29..-110 mV) |
| 4 rise / fall swapped on one arc | `swap-rise-fall` | clkinv_8 A->Y cell_rise and cell_fall only (47/49 points each) |
| 5 time_unit 1ns -> 1ps, values kept | `unit --cell nor3_2` | every table point of nor3_2 (x 0.001) and the slew index; caps not flagged |
| 6 wrong timing_sense | `sense --cell nor3_2` | one categorical flag: nor3_2 A->Y timing_sense negative_unate -> positive_unate |
| 7 one L doubled (X0, gate B) | `length --cell nor3_2` | nor3_2 B->Y (cell_fall +23 %, fall_transition, cell_rise, rise_transition), pin B caps +15 %, new fingerprint row nfet W=0.65 L=0.30; A->Y, C->Y and clkinv_8 not flagged |

Clean reruns flag nothing, both from the cache (`clean`) and in a fresh empty cache (`clean
--fresh-cache`, byte-identical files). `pytest tests/test_diff.py`: 15 tests, 123 s with an empty
cache (n_jobs=2 on a shared 8-core machine, load ~8); 27 s warm, of which 17 s is the fresh-cache
rerun that always runs ngspice.

## Sensitivity (smallest shift caught, zero false flags on clean reruns)

* **Delay, one arc** (`ttw fault sens-delay --scale S`: one arc's cell_rise table scaled in a copy):
  a 1 % shift is caught. clkinv_8 A->Y has 35/49 points flagged; the other 14 are under the 0.5 ps
  floor. nor3_2 A->Y has 49/49 flagged. The threshold is the 0.5 % bound: a 0.4 % shift gives 0
  flags, 0.5 % is at the limit (8 points flagged, by rounding), and 0.51 % gives 26 flagged.
  Nothing else is flagged.
* **Vt0, one device** (`ttw fault sens-vt0 --shift-mv M`): one nfet_01v8 row (clkinv_8,
  W=0.42 L=0.15) is re-fingerprinted with the kit's Monte-Carlo offset parameter
  `sw_vth0_sky130_fd_pr__nfet_01v8_mc`, set through a `.param` after the models line. Its value is
  chosen so that the subckt's `delvto = swx_vth*(geometry factor)` equals M mV for that W/L. The
  instance parameter `swx_vth=` is ignored by ngspice, which is why the global parameter is used.
  A 5 mV delvto gives a fitted Vt0 of +7.0 mV (the constant-current Vt moves +5.0 mV) and is
  flagged: the Vt0 row only, and n / Kds / rpara stay inside their bounds. The smallest shift caught
  is a delvto of 1.5 mV (fitted Vt0 +2.25 mV); 1 mV (fitted Vt0 +1.57 mV) gives 0 flags.
