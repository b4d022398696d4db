# DC start of every timing edge (issues 19, 22)

**Convention (now the default, `ttw/char/comb.py` `HOLD = "dc"`): each edge starts from the DC operating
point of its initial input state.**

Measured 2026-12-16 with `bench/bench_dcstart.py` (outputs under the git-ignored `out/dcstart/`), ngspice 45,
the kit's plain netlists, the kit's 7x7 grids (`--grid kit`, no superset points).

## What was compared with what

| | old: `HOLD = "settle"` (default before this change) | new: `HOLD = "dc"` |
|---|---|---|
| transients per input slew | one: related pin rises at 0.1 ns from DC (related pin low), held for 3 x ramp + 4 ns + 60 ns/pF x max load (x (VDD_nom/VDD)^4), falls, stopped once settled | two, each from its own DC operating point: rise (related pin low -> high) and fall (high -> low), ramp at 0.1 ns |
| stop | `stop when time gt <end of fall ramp> when v(y0) ... ` | `stop when v(in) gt VDD(1-1e-3)` (rise) / `lt 1e-3 VDD` (fall) `when v(y0) ...`: levels only |
| cap / settle check | fixed plan's tstop; 5 % check at the first hold's end and 1 ps before the stop | t1 + ramp + the same hold (x2, x4 on retry); 5 % check 1 ps before each stop; a run that reached its cap is followed by a 2 ps throw-away transient (below) |
| measures | unchanged (50 % / 50 % delay, 20-80 % transition, derate from the shipped header) | the same, `td=0` in each transient |

Cells: the seven sky130 cells of the project (`DEFAULT_CELLS`: a2bb2o_1, mux2i_1, fa_2, ebufn_4, nor3_2,
o311ai_1, clkinv_8) at tt_025C_1v80; sg13g2 inv_1 and nand2_1 at typ_1p20V_25C. Kit comparison:
`ttw.check.compare.compare_cell` on the Liberty written by `write_cells`, read back, against the shipped
file (the project's rules: points below 5 ps in absolute error, bar median |ours/kit - 1| <= 25 %).

## (a) CPU of the timing decks

The 60 sky130 timing decks of each form (every vector of the seven cells, all slews) run one at a time,
the two forms side by side, each under `taskset` on its own core (rounds 1-2 with the cores swapped);
figure: the ngspice processes' user + system seconds. The machine was shared (load average 9-13 on 8
cores), so the pinned cores were not idle; wall was 1-14 % above CPU. Rounds 1-2 ran the new decks before
the throw-away transient below was added; none of the seven cells' 826 new transients reached its cap
(every one stopped on its condition), so those decks ran the same transients as the committed ones.

| decks | run | old s | new s | old / new |
|---|---|---|---|---|
| sky130, 7 cells, 60 decks | 1 (old core 6, new core 7) | 341.8 | 191.8 | 1.78x |
| sky130, 7 cells, 60 decks | 2 (swapped) | 377.4 | 208.8 | 1.81x |
| sky130, 7 cells, 60 decks, committed decks | 3 (old core 6, new core 7) | 410.7 | 239.8 | 1.71x |
| sg13g2 inv_1 + nand2_1, 3 decks | 1 / 2 (swapped) / 3 committed decks | 8.85 / 8.75 / 8.51 | 4.64 / 4.59 / 4.51 | 1.91x / 1.91x / 1.89x |
| the same (rounds 1-2 decks), whole process incl. Python start, 5 alternating pairs on one core, median | - | 8.90 | 4.99 | 1.79x |

**CPU ratio old / new: 1.71-1.81x on the seven sky130 cells, 1.79-1.91x on the sg13g2 pair.**

ngspice's "would set breakpoint in the past" note: in the logs of **60 of 60** old sky130 decks and 3 of 3
old sg13g2 decks (a later slew's stop lost its time part: 4 and 5 of the 6 later slews in two a2111oi_0
decks counted; bench/README.md measured the old form's values bit-identical to the fixed form's on the
seven cells all the same, and `_fixed_hold_fallback` catches decks that fail), in **0** of the new ones.

A second ngspice 45 quirk, found by the a2111oi_0 test: a stop condition met at the cap's own last point
leaves the pause request pending (the run ends before testing it), and the next transient pauses at its
first point (A2 vector 1000: slew 3's rise run one point long, its measures "out of interval", an error
naming the deck, never a value). The new decks follow a run that reached its cap with `tran 1p 2p`, which
takes the request. It is also what failed the old form's a2111oi_0 D1 vector 0100 (its log: slew 1 runs
to its tstop with "condition met" and no pause, slew 2 is one point long), which `_fixed_hold_fallback`
had put down to the dropped time part; its docstring now names both.

## (b) Every table, new against old

Per cell and table, over every arc and vector (the default arcs and the conditional ones): points
bit-identical, the largest per-table median |new/old - 1|, and the worst point. Every table of the
related pin's rising edge is bit-identical (the same transient up to the stop); the changed ones are the
falling edge's, which the old form started after the first hold.

| cell | table | identical points | largest table median \|chg\| | worst | at arc, slew ns / load pF |
|---|---|---|---|---|---|
| a2bb2o_1 | cell_fall | 392/784 | 0.48 % | +0.90 % | B2->X A1_N&A2_N&B1, 0.1225 / 0.0005 |
| a2bb2o_1 | fall_transition | 392/784 | 0.06 % | -0.66 % | B2->X A1_N&A2_N&B1, 1.5 / 0.0005 |
| a2bb2o_1 | cell_rise | 393/784 | 0.39 % | +0.76 % | A1_N->X, 0.0531 / 0.0005 |
| a2bb2o_1 | rise_transition | 404/784 | 0.07 % | -1.93 % | A1_N->X !A2_N&!B1&!B2, 0.1225 / 0.0005 |
| mux2i_1 | cell_fall | 343/392 | 0.42 % | +0.86 % | S->Y, 0.01 / 0.0005 |
| mux2i_1 | fall_transition | 343/392 | 0.10 % | -1.20 % | S->Y, 0.2823 / 0.0005 |
| mux2i_1 | cell_rise | 53/392 | 0.31 % | +1.09 % | S->Y, 0.01 / 0.0005 |
| mux2i_1 | rise_transition | 51/392 | 1.23 % | +4.30 % | A0->Y, 0.0531 / 0.0005 |
| fa_2 | cell_rise | 882/1323 | 1.23 % | +2.62 % | CIN->SUM A&!B, 0.0231 / 0.0005 |
| fa_2 | rise_transition | 883/1323 | 0.11 % | -2.48 % | CIN->SUM, 0.0231 / 0.0005 |
| fa_2 | cell_fall | 441/1323 | 1.83 % | +3.45 % | CIN->SUM A&B, 0.01 / 0.0005 |
| fa_2 | fall_transition | 441/1323 | 0.57 % | +1.66 % | CIN->COUT A&!B, 0.2823 / 0.0005 |
| ebufn_4 | cell_rise | 98/147 | 0.45 % | +1.17 % | TE_B->Z (enable), 1.5 / 0.0057 |
| ebufn_4 | rise_transition | 49/98 | 0.28 % | -2.06 % | TE_B->Z (enable), 1.5 / 0.0057 |
| ebufn_4 | cell_fall | 50/147 | 1.08 % | +1.85 % | TE_B->Z (enable), 0.01 / 0.0057 |
| ebufn_4 | fall_transition | 0/98 | 0.17 % | -1.96 % | TE_B->Z (enable), 1.5 / 0.0057 |
| nor3_2 | cell_fall | 147/147 | 0 | 0 | - |
| nor3_2 | fall_transition | 147/147 | 0 | 0 | - |
| nor3_2 | cell_rise | 1/147 | 1.74 % | +3.77 % | A->Y, 0.01 / 0.0005 |
| nor3_2 | rise_transition | 0/147 | 0.07 % | -4.17 % | A->Y, 0.6507 / 0.0005 |
| o311ai_1 | cell_fall | 931/931 | 0 | 0 | - |
| o311ai_1 | fall_transition | 931/931 | 0 | 0 | - |
| o311ai_1 | cell_rise | 2/931 | 1.12 % | +2.33 % | A1->Y, 0.0231 / 0.0005 |
| o311ai_1 | rise_transition | 2/931 | 1.67 % | +3.63 % | C1->Y A1&!A2&!A3&B1, 0.0231 / 0.0005 |
| clkinv_8 | cell_fall | 49/49 | 0 | 0 | - |
| clkinv_8 | fall_transition | 49/49 | 0 | 0 | - |
| clkinv_8 | cell_rise | 0/49 | 0.01 % | +0.21 % | A->Y, 0.01 / 0.0019 |
| clkinv_8 | rise_transition | 0/49 | 0.02 % | -0.49 % | A->Y, 0.2823 / 0.0005 |
| sg13g2 inv_1 | cell_fall, fall_transition | 98/98 | 0 | 0 | - |
| sg13g2 inv_1 | cell_rise | 0/49 | 0.00 % | +0.33 % | A->Y, 0.174 / 0.001 |
| sg13g2 inv_1 | rise_transition | 0/49 | 0.02 % | -0.86 % | A->Y, 0.174 / 0.001 |
| sg13g2 nand2_1 | cell_fall, fall_transition | 196/196 | 0 | 0 | - |
| sg13g2 nand2_1 | cell_rise | 0/98 | 0.01 % | -0.53 % | B->Y, 1.263 / 0.001 |
| sg13g2 nand2_1 | rise_transition | 0/98 | 0.02 % | -0.92 % | A->Y, 0.0186 / 0.001 |

Why the fall edge moves (`bench_dcstart.py longhold`; nor3_2 A_Y_00, the largest change; three slews
0.01 / 0.1225 / 1.5 ns, seven loads): the new fall edge against the fixed form with its first hold x1 / x4 / x16 / x64, worst
|dc/fixed - 1|: delay 3.77 / 2.51 / 1.67 / 0.86 %, transition 3.65 / 2.67 / 1.78 / 0.90 %. The stack's
internal nodes keep relaxing for microseconds after the output has settled; a longer hold only
approaches the DC start. ebufn_4's enable edge (TE_B_Z_0): delay 1.85 / 1.38 / 0.78 / 2.44 %, transition
1.96 / 1.86 / 1.15 / 0.71 %; the x64 delay is not monotone and not explained.

## (c) Against the kit

| kit, PVT | tables | within 25 %, old / new | median of the table medians, old -> new | largest table median, old -> new | closer / further (> 0.01 pt) |
|---|---|---|---|---|---|
| sky130 7 cells, tt_025C_1v80 | 114 | 114 / 114 | 12.70 % -> 12.63 % | 24.71 % -> 24.62 % (fa_2 A->COUT cell_fall) | 31 / 14 |
| sg13g2 inv_1 + nand2_1, typ_1p20V_25C | 12 | 12 / 12 | 4.26 % -> 4.24 % | 7.12 % -> 7.12 % | 2 / 3 |

Default-arc tables whose median moved by more than 0.5 points (old -> new; signed medians show the
direction, ours below the kit throughout):

| cell | arc | table | old | new | signed |
|---|---|---|---|---|---|
| nor3_2 | A->Y | rise_transition | 5.79 % | 8.73 % | -5.79 -> -8.73 % |
| nor3_2 | A->Y | cell_rise | 13.43 % | 11.92 % | -13.43 -> -11.92 % |
| nor3_2 | B->Y | rise_transition | 9.21 % | 9.98 % | -9.21 -> -9.98 % |
| nor3_2 | B->Y | cell_rise | 8.62 % | 7.94 % | -8.62 -> -7.94 % |
| mux2i_1 | S->Y (negative_unate) | rise_transition | 5.15 % | 6.06 % | -4.20 -> -4.41 % |
| fa_2 | B->COUT | fall_transition | 17.23 % | 16.50 % | |
| fa_2 | A->SUM (positive_unate) | cell_fall | 22.66 % | 22.01 % | |
| fa_2 | B->SUM (positive_unate) | cell_fall | 21.19 % | 20.02 % | |
| fa_2 | B->SUM (positive_unate) | fall_transition | 20.25 % | 19.53 % | |
| ebufn_4 | TE_B->Z enable | cell_fall | 11.73 % | 10.79 % | |
| o311ai_1 | A1->Y | cell_rise | 8.75 % | 7.74 % | |
| o311ai_1 | B1->Y | rise_transition | 12.52 % | 11.08 % | |
| o311ai_1 | C1->Y | rise_transition | 10.12 % | 8.01 % | |

Not re-run: reports/accuracy_tt.md (superset grids, off-grid check) still holds the old form's figures;
its cell_fall tables of clkinv_8 and nor3_2 C->Y (unmet row `offgrid-clkinv8`) are rising-edge tables,
bit-identical in the new form.

## (d) The 30 ps step against a 0.5 ps reference

Three slews (first, fourth, last of the kit's) x three loads (first, fourth, last) per arc, each form at
30 ps and at 0.5 ps max step; worst over the nine points (values below 5 ps in ps).

| cell | vector | measure | old 30 / 0.5 ps | new 30 / 0.5 ps | new / old, both at 0.5 ps |
|---|---|---|---|---|---|
| nor3_2 | A_Y_00 | delay, related pin falling | 0.132 % | 0.169 % | 3.801 % |
| nor3_2 | A_Y_00 | delay, related pin rising | 0.673 % | 0.673 % | 0 |
| nor3_2 | A_Y_00 | transition, falling | 0.536 % | 0.609 % | 3.726 % |
| nor3_2 | A_Y_00 | transition, rising | 2.231 % | 2.231 % | 0 |
| a2bb2o_1 | B1_X_011 | delay, falling | 0.253 % | 0.236 % | 0.709 % |
| a2bb2o_1 | B1_X_011 | delay, rising | 0.102 % | 0.102 % | 0 |
| a2bb2o_1 | B1_X_011 | transition, falling | 1.406 % | 1.429 % | 0.243 % |
| a2bb2o_1 | B1_X_011 | transition, rising | 2.437 % | 2.437 % | 0 |
| clkinv_8 | A_Y_x | delay, falling | 0.238 % | 0.237 % | 0.166 % |
| clkinv_8 | A_Y_x | delay, rising | 1.078 % | 1.078 % | 0 |
| clkinv_8 | A_Y_x | transition, falling | 1.643 % (0.063 ps) | 1.792 % (0.045 ps) | 0.006 % (0.005 ps) |
| clkinv_8 | A_Y_x | transition, rising | 1.489 % (0.050 ps) | 1.489 % (0.050 ps) | 0 |

The step costs both forms the same (within 0.15 points); the difference between the forms is the same at
0.5 ps as at 30 ps (nor3_2: 3.80 % against 3.77 %), so it is the starting state, not the step.

## Tests

tests/test_cell.py: `test_multi_slew_deck_bit_identical` (nor3_2, ebufn_4) now checks the new form: one
process per vector equals one per slew bit for bit; rise-edge values equal the fixed form's bit for bit;
fall-edge values within 2 % of the fixed form with its first hold x16 (measured 1.78 % worst, above) and
closer to it than to the x1 hold; every settle value at a stop within 2 x SETTLE_EPS of its rail; no
"breakpoint in the past" in the logs. `test_dc_start_has_no_stop_time_quirk`: a2111oi_0 (whose old-form
deck met the quirk) characterised with no fallback and no note, every table within the kit bar.
`test_settle_stop_failure_falls_back_to_the_fixed_hold` runs with `HOLD = "settle"` (the fallback stays for
that form). `python3 -m pytest -q tests/test_cell.py tests/test_compare.py` (2 cores, TTW_CACHE shared):
39 passed, 2 xfailed (the unmet rows offgrid-clkinv8 and kit-median-ss, figures unchanged: 29.9 %, 26.2 %).

Re-run: `python3 bench/bench_dcstart.py tables` (and `--kit ihp-sg13g2 --pvt typ_1p20V_25C --cells
sg13g2_inv_1 sg13g2_nand2_1`), `summary`, `decks`, then `taskset -c N python3 bench/bench_dcstart.py cpu
out/dcstart/decks/<form>` per form side by side, and `step`.
