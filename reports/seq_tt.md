# Sequential cells at tt_025C_1v80: dfxtp_1, dfrtp_1, dlxtp_1 against the kit (issue 20, first step)

Every number is from this project's own ngspice-45 runs (`ttw cell --netlist extracted`, i.e.
`ttw/char/seq.py`); the shipped `sky130_fd_sc_hd__tt_025C_1v80.lib` was read for header facts
(thresholds, derate, `violation_delay_degrade_pct`), the index grids, the declared ff / latch groups (for
the equivalence check) and, as the reference, the values the errors are measured against. Method and
prototype: the colleague's study in the issue; this is its integration into the package, and it
reproduces the prototype's numbers to the digit.

## Verdict

| cell (Magic-extracted, LVS-clean netlist) | tables judged | median \|err\| <= 25 % | worst table median | wall (2 ngspice) | decks |
|---|---|---|---|---|---|
| dfxtp_1 | 10 | **10 / 10** | setup_rising rise_constraint 22.6 % | 77 s | 9 (1 structure, 1 c2q, 6 search, 1 pincap) |
| dfrtp_1 | 15 | **14 / 15** | setup_rising rise_constraint **33.2 %** (unmet.toml `kit-median-dfrtp1-setup`) | 117 s | 13 (1, 2, 9, 1) |
| dlxtp_1 | 13 (incl. the D -> Q arc, new) | **13 / 13** | hold_falling fall_constraint 14.5 % | 49 s | 10 (1, 2, 6, 1) |
| dfxtp_1, kit's plain netlist (contrast) | 10 | 5 / 10 | hold_rising rise 41.8 %, mpw fall 55.3 % | 80 s | 9 |

Structure by simulation (no kit fact used), then checked equivalent (every input vector) to the kit's
declared group: dfxtp_1 `ff (IQ, IQN) { clocked_on : CLK; next_state : D }`; dfrtp_1 the same plus
`clear : !RESET_B`; dlxtp_1 `latch (IQ, IQN) { enable : GATE; data_in : D }`. Our arc set equals the
kit's on all three (no kit arc missing, none extra). OpenSTA and Yosys read every file with zero warnings.

Wall times: a fresh result cache per cell, two ngspice processes at a time, this machine (8 cores,
shared); every constraint point took 15 transients; the largest final bracket 0.855 ps; the largest
push-out at an answer 9.999 % (criterion 10 %).

## What was compared with what

| | ours | kit |
|---|---|---|
| netlist | Magic-extracted from the kit layout, LVS-checked (`ttw.char.extract`); contrast: the kit's plain netlist | its own characterisation |
| models | section `tt` of `combined/sky130.lib.spice` (fast per-corner file) | same PVT |
| thresholds | 50 % in / out, slew 20-80 %, derate 1 from the shipped header; inputs linear ramps lasting slew/0.6 | same |
| grids | the kit's own: `del_1_7_7` (CLK->Q, clear->Q, latch D->Q: 7 related-pin slews x 7 loads), `vio_3_3_1` (setup / hold / recovery / removal: index_1 related pin CLK / GATE, index_2 constrained pin), `constraint_3_0_1` (min_pulse_width, 3 slews) | |
| criterion | `violation_delay_degrade_pct : 10` read from the kit's groups: clock-to-Q (latch setup: D-to-Q) pushed out by at most 10 % against its value at the generous end of the bracket, and Q still holding the value at the final check | |
| error | per point ours/kit - 1; kit \|value\| < 5 ps compared in absolute error and left out of the relative median (counted "abs"); absolute errors in ps given too | |

## Method (ttw/char/seq.py, ttw/decks/seq_*.sp, ttw/measure/seq.py)

- **Structure** (`seq_func.sp`): one transient over an Eulerian walk of every single-input change from
  every input state (twice) and a seeded random walk (16 changes per input), 3 ns apart; each output
  sampled just before every change through a 100 k pull to VDD/2 (a three-state output reads mid-supply).
  Outputs that are functions of the present inputs: combinational (`ttw cell` sends the cell to
  `ttw/char/comb.py`); else forcing levels (clear / preset), then flip-flop (Q changes only at one edge
  of one pin and then equals another pin) and latch (Q equals a pin while another is at one level)
  hypotheses. Exactly one explanation is required. ~3 s per cell.
- **Clock-to-Q** (`seq_c2q.sp`): one ngspice process per arc, 7 instances (loads) x 7 transients (the
  related pin's PWL altered between them); flop: an edge captures 0, the next 1 (Q rises), the next 0
  (Q falls), period 8 ns, D (0.1 ns slew) moves a quarter period before each edge; clear: Q = 1 captured,
  RESET_B falls; latch D -> Q: GATE held high. Every output level checked before the next event. 30 ps
  max step (the project's arc-deck setting).
- **Constraints** (`seq_search.sp`): per table point a transient at the generous end (d_ref), one at the
  violating end (must fail, else an error naming the deck: "no bracket"), ceil(log2(bracket / 1 ps)) = 12
  rounds of bisection (brackets 3.5 / 3.4 / 3.0 ns, final <= 0.855 ps), a final transient at the answer
  (push-out re-measured, > 10 % is an error): 15 transients per point, all inside one `.control` while
  loop; 7 points per process, one after the other in one instance (`alter` of the PWLs and the load).
  Results come back as `echo "NAME = value"` lines, which the runner now expects like measures (a
  missing one is an error naming the deck). Probe load 0.0017 pF; 30 ps max step (prototype: 30 vs 10 ps,
  183 of 186 points within 1 ps, worst 1.66 ps).
- **min_pulse_width**: bisection on the pulse width between the 50 % crossings (a pulse narrower than
  its edges' ramp is a clipped triangle); pass = Q takes the new value after the active edge with at most
  the 10 % push-out and keeps it. **What is written**: max(raw, slew/0.6), the full ramp time of the
  pulse's edges, because that is the kit's convention (its 0.5 and 1.5 ns columns are exactly 0.8333 and
  2.5 ns in every sky130 hd flop and latch); the raw values are in a `/* */` comment of the timing group.
  The kit comparison leaves out the points where both sides sit at that floor (`n_floor_points`) and
  judges the rest (here the 0.01 ns point). Raw values (ns): dfxtp_1 high 0.164 0.315 0.452, low 0.193
  0.491 0.903; dfrtp_1 high 0.160 0.308 0.436, low 0.196 0.492 0.901, RESET_B low 0.179 0.567 1.061;
  dlxtp_1 GATE high 0.181 0.263 0.358. At 0.5 and 1.5 ns the cells work with narrower (clipped) pulses
  than the kit's floor.
- Pin capacitance: the project's charge-integration deck, each input switching with the clock inactive,
  clear inactive, D = 0.

## Results per table (extracted netlists)

Worst at: related-pin slew / load (ns / pF) for delay tables, related / constrained slew (ns) for
constraints, related slew for min_pulse_width.

### dfxtp_1 (10 / 10)
| table | median | worst | worst at | abs median / worst ps | points |
|---|---|---|---|---|---|
| CLK->Q cell_rise | 3.2 % | +12.1 % | 0.023 / 0.162 | 10.8 / 158.5 | 49 |
| CLK->Q cell_fall | 3.7 % | +8.2 % | 0.01 / 0.0005 | 17.5 / 22.3 | 49 |
| CLK->Q rise_transition | 14.6 % | +15.7 % | 0.053 / 0.024 | 14.6 / 223.3 | 49 |
| CLK->Q fall_transition | 4.4 % | +9.1 % | 1.5 / 0.0005 | 1.5 / 40.7 | 49 |
| setup_rising rise_constraint | 22.6 % | -103.4 % | 0.5 / 0.01 | 18.7 / 39.2 | 9 |
| setup_rising fall_constraint | 12.8 % | -176.8 % | 0.5 / 0.01 | 34.9 / 73.0 | 9 |
| hold_rising rise_constraint | 10.5 % | +71.6 % | 1.5 / 0.5 | 10.9 / 32.4 | 9 |
| hold_rising fall_constraint | 5.1 % | +30.7 % | 1.5 / 0.5 | 12.9 / 33.0 | 9 |
| CLK min_pulse_width rise_constraint | 2.7 % | -2.7 % | 0.01 | 4.6 | 1 (+2 floor) |
| CLK min_pulse_width fall_constraint | 7.1 % | -7.1 % | 0.01 | 14.9 | 1 (+2 floor) |

### dfrtp_1 (14 / 15)
| table | median | worst | worst at | abs median / worst ps | points |
|---|---|---|---|---|---|
| CLK->Q cell_rise | 7.5 % | +20.3 % | 0.023 / 0.175 | 26.9 / 271.1 | 49 |
| CLK->Q cell_fall | 3.8 % | +8.3 % | 0.01 / 0.0005 | 22.1 / 32.5 | 49 |
| CLK->Q rise_transition | 21.8 % | +24.1 % | 1.5 / 0.066 | 21.4 / 357.2 | 49 |
| CLK->Q fall_transition | 6.4 % | +9.6 % | 0.023 / 0.0005 | 2.6 / 67.1 | 49 |
| RESET_B->Q clear cell_fall | 0.5 % | -4.3 % | 0.023 / 0.175 | 1.3 / 35.8 | 49 |
| RESET_B->Q clear fall_transition | 4.1 % | -8.3 % | 0.65 / 0.175 | 1.9 / 67.3 | 49 |
| setup_rising rise_constraint | **33.2 %** | -114.8 % | 0.5 / 0.01 | 21.6 / 48.2 | 9 |
| setup_rising fall_constraint | 10.5 % | +38.6 % | 1.5 / 0.5 | 33.9 / 68.9 | 8 (+1 abs) |
| hold_rising rise_constraint | 19.5 % | +106.9 % | 1.5 / 0.5 | 12.2 / 35.3 | 9 |
| hold_rising fall_constraint | 5.5 % | +44.1 % | 1.5 / 0.5 | 12.7 / 31.2 | 9 |
| recovery_rising rise_constraint | 23.7 % | -333.2 % | 0.5 / 1.5 | 67.8 / 95.7 | 9 |
| removal_rising rise_constraint | 19.2 % | -29.5 % | 0.01 / 0.01 | 121.7 / 175.2 | 9 |
| CLK min_pulse_width rise / fall | 3.9 % / 6.7 % | | 0.01 | 6.0 / 14.1 | 1 (+2 floor) each |
| RESET_B min_pulse_width fall_constraint | 0.7 % | -0.7 % | 0.01 | 1.3 | 1 (+2 floor) |

setup_rising rise_constraint, ours / kit (ps; rows CLK slew 0.01 / 0.5 / 1.5 ns, columns D slew 0.01 /
0.5 / 1.5 ns): 75.8 189.5 267.2 / 2.3 106.6 169.8 / -4.5 94.6 152.7 against 56.9 171.1 245.9 / -15.7 85.0
147.7 / -47.8 48.0 104.5.

### dlxtp_1 (13 / 13)
| table | median | worst | worst at | abs median / worst ps | points |
|---|---|---|---|---|---|
| GATE->Q cell_rise / cell_fall | 4.3 % / 3.4 % | +11.8 % / +7.7 % | 0.023/0.160 ; 0.01/0.0005 | 17.9 / 155.6 ; 14.5 / 25.2 | 49 |
| GATE->Q rise / fall_transition | 13.3 % / 4.3 % | +14.3 % / +8.9 % | 0.28/0.023 ; 0.65/0.0005 | 13.5 / 203.9 ; 1.4 / 39.5 | 49 |
| D->Q cell_rise / cell_fall | 7.0 % / 6.6 % | +12.5 % / +11.5 % | 0.023/0.160 ; 1.5/0.0005 | 22.9 / 165.9 ; 15.9 / 61.5 | 49 |
| D->Q rise / fall_transition | 13.3 % / 4.3 % | +14.4 % / +8.8 % | 0.65/0.023 ; 0.053/0.0005 | 13.6 / 206.5 ; 1.4 / 39.4 | 49 |
| setup_falling rise / fall_constraint | 10.2 % / 14.4 % | -34.3 % / -240.1 % | 1.5 / 1.5 | 19.3 / 53.5 ; 16.7 / 60.9 | 9 |
| hold_falling rise / fall_constraint | 13.3 % / 14.5 % | -77.4 % / +28.6 % | 1.5 / 0.5 | 22.0 / 84.5 ; 16.0 / 61.2 | 8 (+1 abs) |
| GATE min_pulse_width rise_constraint | 1.9 % | +1.9 % | 0.01 | 3.4 | 1 (+2 floor) |

### dfxtp_1 with the kit's plain netlist (contrast, 5 / 10)
CLK->Q cell_rise 28.5 %, cell_fall 37.9 % (100-140 ps fast, near-constant), rise / fall_transition
13.6 / 15.2 %; setup rise / fall 39.4 / 16.4 %; hold rise / fall 41.8 / 19.2 %; min_pulse_width at
0.01 ns 41.4 / 55.3 % (99 / 93 ps against 169 / 208 ps). Pin capacitances 22-35 % low (extracted:
7-21 % high). Hence the CI sample uses the extracted netlist.

Pin capacitance (extracted): dfxtp_1 CLK +13.5 %, D +8.8 %; dfrtp_1 CLK +15.7 %, D +8.6 %, RESET_B
+5.0 %; dlxtp_1 D +14.9 %, GATE +13.0 % (capacitance; rise / fall in the CSV of compare-kit).

## What is not met, and why (as measured)

- **dfrtp_1 setup_rising rise_constraint 33.2 %** (unmet.toml `kit-median-dfrtp1-setup`, measured in CI
  on its own 9 points): at slow clock slews our setup is 7-39 ps larger and our hold up to 33 ps smaller
  than the kit's, on dfxtp_1 and dfrtp_1 alike: our sampling window sits ~30-40 ps earlier relative to
  the clock's 50 % crossing. On values of -16..246 ps that is 33 % in median (21.6 ps absolute). Not the
  probe load (0.0005-0.01 pF moves the answers by at most 7 ps), not the step (30 vs 10 ps: <= 1.7 ps),
  not the criterion's threshold. Untested: the kit's clock waveform shape. dfxtp_1's same table passes
  at 22.6 %, close to the bar.
- Removal 89-175 ps below the kit, recovery 43-96 ps above (both pass in median); the kit's removal
  probably ends on another event (an internal node or a later check): allowing Q to move 10 % instead of
  50 % of VDD gives the same answers to < 1 ps.
- rise_transition of Q 13-22 % high on all three cells (fall 4-6 %): the extraction has no wire
  resistance (the same sign as the project's combinational extracted runs).

## CI sample and time

tests/test_seq.py: dfxtp_1 at tt_025C_1v80, extracted netlist (why: above); structure decks of dfxtp_1,
dfrtp_1, dlxtp_1, nand2_1 (plain netlists); the 9 points of dfrtp_1's failing table; the counter.

| check | figure | bar |
|---|---|---|
| structure = kit ff / latch group (3 cells), nand2_1 combinational | equivalent | equivalence on every vector |
| OpenSTA + Yosys read dfxtp_1's Liberty | 0 warnings | 0 |
| dfxtp_1 vs kit, 10 tables | worst median 22.6 % | <= 25 % per table |
| dfrtp_1 setup_rising rise_constraint | 33.2 % | <= 25 % (unmet row, strict xfail) |
| planted faults (`ttw fault shift-setup --scale 1.03`, `swap-edge`) | 7 and 4 flags, on the setup arc only / on the timing types and the ff group; 0 flags clean | caught |
| counter4 (tests/cases/counter4.v: 4 bits, synchronous reset, enable) mapped by `dfflibmap -liberty` + `abc -liberty` onto nand2_1, buf_1, clkinv_8, dfxtp_1 only, timed by OpenSTA | 36 cells (4 dfxtp_1), register-to-register min period 1.526 ns; the setup check's library setup time equals our table's bilinear value within 1 ps | library cells only, 0 warnings |
| `ttw cell --cells dfxtp_1 clkinv_8 --netlist extracted` | dfxtp_1 sequential, clkinv_8 combinational | dispatch by structure |

Added CI time, measured with an empty result cache and `-j 2` decks (this shared 8-core machine):
tests/test_gate.py + tests/test_extract.py + tests/test_seq.py in one run (the suite's order: the
counter's logic cells and the extracted clkinv_8 are then cache hits) - test_seq.py took 87 s (dfxtp_1
fixture with its extraction 65 s, dfrtp_1's table 12 s, structures 5 s, `ttw cell` 4 s, the rest < 1 s
each). test_seq.py alone on an empty cache: 4.6 min (it then characterises the three logic cells and the
extracted clkinv_8 itself). With a warm cache: 3 s.

## Not done in this step

- The register-to-register path against SPICE (minimum period and a hold check, bar 10 %): a later step.
- Q_N outputs (dfxbp, dfbbp), set and reset together (dfbbp: clear_preset_var), scan and enable flops
  (sdfxtp, edfxtp: next_state of several pins), clock gates (dlclkp), sg13g2's cells: each is an error
  naming the cell today ("not supported yet"), never a guess.
- Other PVTs: the stimulus timelines (8 ns period, 9 ns measured edge) are sized for tt at 1.8 V; a
  slower corner that does not settle or does not bracket is an error naming the deck, not a value.
- Leakage and internal power of sequential cells (none is written).

## Observed, not resolved

tests/test_foundation.py::test_ctrl_c_one_line_and_progress (`ttw cell --cells nor3_2`, SIGINT at the
first `[timing]` line) failed in 2 of 5 full-suite runs on this branch: the child finished with exit 0,
the interrupt was not seen; the child's SIGINT handler was installed (checked from /proc in a passing
run). It passed in 25 runs of the test alone (some with the CPU loaded), in its own file, in the same
file sequence up to it, and in the last 3 full runs. `ttw cell` now runs one more pool batch
(`[structure]`) before `[timing]`; the base commit passed the one full run tried. Not established why.
On main after the merge, Ctrl-C is handled by a SIGINT handler in `ttw.cli` (descendants killed, one line,
`os._exit(130)`) instead of a KeyboardInterrupt that joblib could swallow while waiting for its workers;
the test also checks that no ngspice is left running.
