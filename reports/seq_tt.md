# Sequential cells at the typical PVT against the kit (issue 20): first step dfxtp_1, dfrtp_1, dlxtp_1; second step Q_N, preset, clear + preset, scan, enable, latch-low, clock gates, sg13g2 (at the end)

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
  (sdfxtp, edfxtp: next_state of several pins), clock gates (dlclkp), sg13g2's cells: done in the second
  step (below).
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

# Second step: Q_N, preset, clear + preset, scan, enable, transparent-low latch, clock gate; sg13g2

Same bench, same criterion and comparison as above (`ttw/char/seq.py`); each cell run on its own by
`python -m ttw.flows.seqcells` (characterise, write, OpenSTA + Yosys read, compare every table with the
kit), `-j 2`, on this shared 8-core machine. Commands:

```sh
python -m ttw.flows.seqcells --kit sky130A --netlist extracted -j 2 --out out/sx \
    --cells dfxbp_1 dfrbp_1 dfstp_2 sdfxtp_1 edfxtp_1 dlxtn_1 dlclkp_1 dfbbp_1
python -m ttw.flows.seqcells --kit sky130A --netlist plain -j 2 --out out/sp --cells (the same)
python -m ttw.flows.seqcells --kit sg13g2 -j 2 --out out/sg --cells sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_lgcp_1
```

## What is new in the method

- **Structure** (still simulation only, then checked equivalent to the kit's declaration on every input
  vector and both values of the state): Q_N is the output that is the complement of the other on every
  sample (the output whose next state has fewer negated pins is IQ); forcing pins are found in two rounds
  (round 2 among the samples where no round-1 pin is active), so a clear under a dominant preset is found
  and `clear_preset_var1 / 2` is what Q / Q_N read with both active; a next state of several pins is the
  function of the other pins and the present state after every active edge, required seen at every
  combination (a cell with more than three inputs gets a 16x longer random walk: sdfxtp_1's and
  dfbbp_1's structure decks take ~60 s instead of ~3 s), written as a minimal sum of products with IQ
  (edfxtp_1: `(D&DE) | (IQ&!DE)`, the kit's; sdfxtp_1: `(SCD&SCE) | (D&!SCE)`); a clock gate is the
  hypothesis "output = clock AND a latch of the enable transparent while the clock is low" on every sample,
  written as the kits write gates: `clock_gating_integrated_cell : "latch_posedge"`,
  `clock_gate_clock/enable/out_pin`, `statetable ("CLK GATE", "IQ") { table : "L L : - : L, L H : - : H,
  H - : - : N"; }`, `state_function : "CLK & IQ"` on GCLK and the internal pin; the kit's statetable is
  evaluated row by row for the equivalence check (`seq.statetable_next`).
- **Arcs** come from the structure, only the grids from the kit; on every cell below our arc set equals
  the kit's (no kit arc missing, none extra; tests/test_seq_cells.py checks dfrbp_1 and dfbbp_1 without
  simulation). Q_N: Q's arcs with the output direction swapped, a clear on Q is a preset on Q_N (as both
  kits write it). Clear + preset (dfbbp_1): the dominant pin's arc also carries the tables of its release
  while the other is active (SET_B -> Q cell_fall: a second c2q deck), and non_seq_setup_rising /
  non_seq_hold_rising between the two pins (both active from the start, the related pin released at the
  measured time; setup: the constrained pin must be released first, so Q ends at the related pin's
  forced value; hold: last, Q ends at its own; "stay" where that is Q's starting value, else push-out).
  Clock gate: CLK -> GCLK combinational (GATE held high), GATE setup / hold_rising (the new / old enable
  must take effect: gated clock rising within the push-out, or never past 50 %), CLK min_pulse_width low
  (the latch's transparent phase), the high one only where the kit has a grid for it (sg13g2).
- **Constraints of a pin in a several-pin next state** (scan, enable) are measured under every
  sensitising vector of the other data pins and the state, the largest written (`Structure.sens_vectors`:
  sdfxtp_1's D, SCD, SCE tables 2 vectors each, edfxtp_1's DE 2); only where a pin has no vector in which
  Q must move (DE falling: the new value holds the state) the vectors in which Q must not move ("stay").
- sg13g2 declares no `violation_delay_degrade_pct`: the sky130 value, 10 %, is used
  (`seq.DEFAULT_DEGRADE_PCT`). Its grids reach 2.5074 ns slews (4.18 ns full ramps): the whole stimulus
  timeline (edges, periods, brackets) is stretched by ramp / 2.5 ns for such a cell, ramps unchanged;
  sky130 decks are bit-identical to the first step's (cache hits).
- The async c2q decks now leave 7.5 ns (was 3.5) before the next event: dfstp_2's preset at 0.311 pF
  had not settled (an error naming the deck, as designed).
- **The kit's clock waveform** (the untested lead of `kit-median-dfrtp1-setup`): the shipped header
  declares `normalized_driver_waveform ("driver_waveform_template") { driver_waveform_name : "ramp"; }`,
  used by every hd cell (`driver_waveform_rise / _fall : "ramp"`): at each of the 8 slews the input is at
  0, 0.5, 1 of VDD at 0, slew/1.2, slew/0.6: the same full linear ramp as ours. So the declared waveform
  is not the cause; whether the kit's own runs used it cannot be read from the files. Nothing widened.

## Verdict (Magic-extracted, LVS-clean netlists; tt_025C_1v80)

| cell | kind | tables within 25 % | worst table median | decks c2q + search (+ structure + pincap) | wall, cold, 2 ngspice |
|---|---|---|---|---|---|
| dfxbp_1 | ff, Q + Q_N | **14 / 14** | CLK->Q_N rise_transition 22.7 % | 2 + 6 (+1 +1) | 281 s together with dfstp_2, extraction included |
| dfstp_2 | ff, preset | 14 / 15 | D setup_rising fall 28.2 % (`kit-median-seq-setup`) | 2 + 9 | (with dfxbp_1) |
| dfrbp_1 | ff, clear, Q + Q_N | 20 / 21 | D setup_rising rise 27.4 % (`kit-median-seq-setup`) | 4 + 9 | 844 s for these five together, extraction included |
| sdfxtp_1 | ff, scan mux | 17 / 18 | D setup_rising rise 34.7 % (`kit-median-seq-setup`) | 1 + 32 | (with the five) |
| edfxtp_1 | ff, enable | 10 / 14 | CLK min_pulse_width rise 57.9 % (`kit-median-seq-mpw`); D setup fall 28.6 %, DE setup rise 28.2 % | 1 + 17 | (with the five) |
| dlxtn_1 | latch, transparent low | 12 / 13 | GATE_N min_pulse_width fall 84.4 % (`kit-median-seq-mpw`) | 2 + 6 | (with the five) |
| dlclkp_1 | clock gate | 5 / 9 | CLK min_pulse_width fall 71.0 %; GATE setup rise / fall 34.1 / 40.7 %, hold fall 27.0 % (`kit-median-dlclkp1`) | 1 + 6 | (with the five) |
| dfbbp_1 | ff, clear + preset, Q + Q_N | 33 / 36 | SET_B recovery_rising 56.3 % (`kit-median-seq-setup`); CLK min_pulse_width rise / fall 31.4 / 28.0 % (`kit-median-seq-mpw`) | 8 + 18 | 387 s alone, extraction included |

Every cell: structure found equivalent to the kit's declaration; our arc set equal to the kit's; OpenSTA
and Yosys read its Liberty with 0 warnings; every constraint point bracketed, final brackets <= 0.86 ps,
push-out at the answers <= 10.0 %. 125 of 140 tables within the bar. Wall: `ttw cell` / seqcells runs on
an empty result cache for these cells, 2 ngspice processes, the machine shared with ~7 other sessions
(the load varied; the plain-netlist runs below give per-cell figures).

Where the misses lie (measured; rows of unmet.toml):
- **setup / recovery later than the kit's** (`kit-median-seq-setup`, `kit-median-dlclkp1`): ours is larger
  at every point of the failing tables, by 20-40 ps at fast slews and up to 90-140 ps at 1.5 ns (largest
  where a mux precedes the master latch: sdfxtp_1, edfxtp_1), the first step's dfrtp_1 offset; the
  relative error peaks where the kit's value is near 0 (slow clock, fast data). The other setup / hold
  tables of the same cells pass with a signed median of +5..+20 %.
- **min_pulse_width at 0.01 ns** (`kit-median-seq-mpw`, `kit-median-dlclkp1`): edfxtp_1 and dfbbp_1 come
  out like dfxtp_1 (0.14-0.20 ns) where the kit's are 1.2-2.2x its dfxtp_1 values; dlxtn_1's and dlclkp_1's
  low pulse are 94-117 ps wider than the kit's. Measured: not the criterion (a 50 % or 500 % push-out moves
  edfxtp_1 by 0-2 ps and dlxtn_1 by 12 ps; dlclkp_1 reaches 0.147 ns only at 500 %); dlclkp_1's high pulse
  (passed by the AND) is 0.076 ns.
- rise_transition of Q / Q_N 12-23 % high on every flop (fall 1-6 %), as in the first step (no wire
  resistance in the extraction).

## Per-cell tables (extracted)

"at": related-pin slew / load (ns / pF) for delay tables, related / constrained-pin slew (ns) for
constraints, the slew for min_pulse_width. Signed: median of ours/kit - 1.

### dfxbp_1

Structure found: `kind='ff', clock='CLK', active='rising', data='D', out='Q', out_n='Q_N'`; 42 constraint points, largest final bracket 0.86 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| CLK->Q rising_edge | cell_rise | 2.3 % | 1.0 % | 10.6 % | 0.01 / 0.159 | 10.1 | 49 |
| CLK->Q rising_edge | cell_fall | 3.3 % | 3.3 % | 7.7 % | 0.01 / 0.0005 | 17.6 | 49 |
| CLK->Q rising_edge | rise_transition | 12.0 % | 12.0 % | 13.6 % | 1.5 / 0.061 | 11.9 | 49 |
| CLK->Q rising_edge | fall_transition | 5.1 % | -2.6 % | -7.2 % | 0.01 / 0.159 | 1.5 | 49 |
| CLK->D setup_rising | rise_constraint | 21.8 % | 7.8 % | -98.6 % | 0.5 / 0.01 | 16.7 | 9 |
| CLK->D setup_rising | fall_constraint | 13.5 % | 9.8 % | -186.6 % | 0.5 / 0.01 | 35.3 | 9 |
| CLK->D hold_rising | rise_constraint | 10.5 % | -4.6 % | 71.6 % | 1.5 / 0.5 | 10.9 | 9 |
| CLK->D hold_rising | fall_constraint | 5.2 % | -0.4 % | 40.7 % | 1.5 / 0.5 | 8.1 | 9 |
| CLK->CLK min_pulse_width | rise_constraint | 3.1 % | -3.1 % | -3.1 % | 0.01 | 5.4 | 1 (+2 floor) |
| CLK->CLK min_pulse_width | fall_constraint | 7.0 % | -7.0 % | -7.0 % | 0.01 | 14.5 | 1 (+2 floor) |
| CLK->Q_N rising_edge | cell_rise | 8.0 % | 8.0 % | 19.2 % | 0.01 / 0.173 | 33.7 | 49 |
| CLK->Q_N rising_edge | cell_fall | 1.1 % | -0.1 % | -4.7 % | 1.5 / 0.0005 | 4.1 | 49 |
| CLK->Q_N rising_edge | rise_transition | 22.7 % | 22.7 % | 23.9 % | 0.0231 / 0.0093 | 21.8 | 49 |
| CLK->Q_N rising_edge | fall_transition | 5.7 % | -0.8 % | 13.0 % | 0.651 / 0.0005 | 1.9 | 49 |

### dfrbp_1

Structure found: `kind='ff', clock='CLK', active='rising', data='D', out='Q', clear=('RESET_B', 0), out_n='Q_N'`; 63 constraint points, largest final bracket 0.86 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| CLK->Q rising_edge | cell_rise | 6.1 % | 6.1 % | 14.1 % | 0.0231 / 0.166 | 21.6 | 49 |
| CLK->Q rising_edge | cell_fall | 3.0 % | 1.5 % | 5.1 % | 0.01 / 0.0005 | 14.3 | 49 |
| CLK->Q rising_edge | rise_transition | 14.0 % | 14.0 % | 17.5 % | 1.5 / 0.063 | 15.1 | 49 |
| CLK->Q rising_edge | fall_transition | 4.6 % | -4.6 % | -11.7 % | 0.0231 / 0.166 | 3.9 | 49 |
| CLK->D setup_rising | rise_constraint | 27.4 % **miss** | 12.0 % | -116.0 % | 0.5 / 0.01 | 18.0 | 9 |
| CLK->D setup_rising | fall_constraint | 11.4 % | 6.6 % | -268.9 % | 0.5 / 0.01 | 34.3 | 9 |
| CLK->D hold_rising | rise_constraint | 19.5 % | 8.0 % | 106.9 % | 1.5 / 0.5 | 12.2 | 9 |
| CLK->D hold_rising | fall_constraint | 4.3 % | 1.8 % | 50.3 % | 1.5 / 0.5 | 13.5 | 9 |
| CLK->CLK min_pulse_width | rise_constraint | 3.6 % | 3.6 % | 3.6 % | 0.01 | 6.0 | 1 (+2 floor) |
| CLK->CLK min_pulse_width | fall_constraint | 6.9 % | -6.9 % | -6.9 % | 0.01 | 14.5 | 1 (+2 floor) |
| RESET_B->Q clear | cell_fall | 3.3 % | -3.3 % | -7.7 % | 0.01 / 0.166 | 14.5 | 49 |
| RESET_B->Q clear | fall_transition | 4.8 % | -4.8 % | -11.8 % | 0.0531 / 0.166 | 4.6 | 49 |
| CLK->RESET_B recovery_rising | rise_constraint | 22.1 % | -17.4 % | 189.9 % | 0.5 / 1.5 | 62.5 | 9 |
| CLK->RESET_B removal_rising | rise_constraint | 19.2 % | -19.2 % | -29.5 % | 0.01 / 0.01 | 121.7 | 9 |
| RESET_B->RESET_B min_pulse_width | fall_constraint | 5.1 % | -5.1 % | -5.1 % | 0.01 | 11.9 | 1 (+2 floor) |
| CLK->Q_N rising_edge | cell_rise | 6.7 % | 6.7 % | 17.6 % | 0.01 / 0.171 | 34.8 | 49 |
| CLK->Q_N rising_edge | cell_fall | 3.0 % | 2.9 % | 5.8 % | 0.01 / 0.0005 | 17.4 | 49 |
| CLK->Q_N rising_edge | rise_transition | 20.9 % | 20.9 % | 22.1 % | 1.5 / 0.0245 | 20.3 | 49 |
| CLK->Q_N rising_edge | fall_transition | 6.2 % | -0.7 % | 14.5 % | 0.01 / 0.0005 | 2.4 | 49 |
| RESET_B->Q_N preset | cell_rise | 2.6 % | 2.6 % | 17.7 % | 0.01 / 0.171 | 12.8 | 49 |
| RESET_B->Q_N preset | rise_transition | 21.1 % | 21.1 % | 22.0 % | 0.01 / 0.0245 | 20.1 | 49 |

### dfstp_2

Structure found: `kind='ff', clock='CLK', active='rising', data='D', out='Q', preset=('SET_B', 0)`; 63 constraint points, largest final bracket 0.85 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| CLK->Q rising_edge | cell_rise | 1.8 % | 1.7 % | 7.5 % | 0.01 / 0.311 | 10.3 | 49 |
| CLK->Q rising_edge | cell_fall | 4.7 % | 4.7 % | 7.3 % | 0.01 / 0.0005 | 23.7 | 49 |
| CLK->Q rising_edge | rise_transition | 9.0 % | 9.0 % | 10.5 % | 0.01 / 0.107 | 6.8 | 49 |
| CLK->Q rising_edge | fall_transition | 2.6 % | 1.7 % | 13.2 % | 0.122 / 0.0005 | 1.9 | 49 |
| CLK->D setup_rising | rise_constraint | 20.2 % | -15.7 % | -63.7 % | 1.5 / 0.01 | 16.9 | 9 |
| CLK->D setup_rising | fall_constraint | 28.2 % **miss** | 18.0 % | 161.4 % | 1.5 / 0.5 | 36.3 | 9 |
| CLK->D hold_rising | rise_constraint | 21.0 % | -11.2 % | -63.7 % | 1.5 / 0.01 | 13.0 | 9 |
| CLK->D hold_rising | fall_constraint | 18.5 % | 10.8 % | -139.2 % | 1.5 / 0.5 | 22.7 | 9 |
| CLK->CLK min_pulse_width | rise_constraint | 2.4 % | -2.4 % | -2.4 % | 0.01 | 8.6 | 1 (+2 floor) |
| CLK->CLK min_pulse_width | fall_constraint | 6.3 % | -6.3 % | -6.3 % | 0.01 | 12.3 | 1 (+2 floor) |
| SET_B->Q preset | cell_rise | 5.1 % | -4.8 % | -11.3 % | 0.01 / 0.0005 | 31.9 | 49 |
| SET_B->Q preset | rise_transition | 11.1 % | 11.1 % | 38.4 % | 1.5 / 0.0005 | 8.0 | 49 |
| CLK->SET_B recovery_rising | rise_constraint | 4.2 % | -0.3 % | 7.1 % | 0.01 / 0.5 | 5.4 | 9 |
| CLK->SET_B removal_rising | rise_constraint | 4.8 % | -0.3 % | 8.3 % | 0.01 / 0.5 | 7.0 | 9 |
| SET_B->SET_B min_pulse_width | fall_constraint | 8.2 % | -8.2 % | -8.2 % | 0.01 | 18.5 | 1 (+2 floor) |

### sdfxtp_1

Structure found: `kind='ff', clock='CLK', active='rising', data='D', out='Q', next_state='(SCD&SCE) | (D&!SCE)'`; 222 constraint points, largest final bracket 0.86 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| CLK->Q rising_edge | cell_rise | 2.6 % | 1.1 % | 12.0 % | 0.0231 / 0.163 | 11.0 | 49 |
| CLK->Q rising_edge | cell_fall | 3.3 % | 3.3 % | 7.7 % | 0.01 / 0.0005 | 15.8 | 49 |
| CLK->Q rising_edge | rise_transition | 14.5 % | 14.5 % | 15.5 % | 1.5 / 0.0237 | 14.0 | 49 |
| CLK->Q rising_edge | fall_transition | 3.7 % | -2.5 % | 5.3 % | 0.651 / 0.0005 | 1.3 | 49 |
| CLK->SCD setup_rising | rise_constraint | 9.2 % | 9.2 % | 110.6 % | 1.5 / 0.01 | 24.3 | 9 |
| CLK->SCD setup_rising | fall_constraint | 9.9 % | 9.9 % | 84.4 % | 1.5 / 0.01 | 44.1 | 9 |
| CLK->SCD hold_rising | rise_constraint | 4.8 % | 4.7 % | 149.1 % | 1.5 / 0.01 | 10.7 | 9 |
| CLK->SCD hold_rising | fall_constraint | 8.0 % | -6.1 % | -21.4 % | 0.01 / 0.01 | 13.6 | 8 (+1 abs) |
| CLK->SCE setup_rising | rise_constraint | 16.9 % | 16.9 % | 76.7 % | 1.5 / 0.01 | 29.0 | 9 |
| CLK->SCE setup_rising | fall_constraint | 8.9 % | 8.9 % | 658.8 % | 1.5 / 0.01 | 28.3 | 9 |
| CLK->SCE hold_rising | rise_constraint | 22.5 % | 4.6 % | 85.1 % | 1.5 / 0.01 | 14.2 | 9 |
| CLK->SCE hold_rising | fall_constraint | 16.2 % | -14.7 % | -62.3 % | 0.5 / 0.01 | 32.4 | 9 |
| CLK->D setup_rising | rise_constraint | 34.7 % **miss** | 34.7 % | 797.8 % | 1.5 / 0.01 | 46.9 | 9 |
| CLK->D setup_rising | fall_constraint | 4.1 % | 4.1 % | 19.2 % | 0.5 / 0.01 | 16.2 | 8 (+1 abs) |
| CLK->D hold_rising | rise_constraint | 17.9 % | 15.3 % | -470.6 % | 1.5 / 0.01 | 24.3 | 9 |
| CLK->D hold_rising | fall_constraint | 10.6 % | -10.6 % | -61.0 % | 0.5 / 0.01 | 15.4 | 9 |
| CLK->CLK min_pulse_width | rise_constraint | 3.0 % | -3.0 % | -3.0 % | 0.01 | 5.0 | 1 (+2 floor) |
| CLK->CLK min_pulse_width | fall_constraint | 10.6 % | -10.6 % | -10.6 % | 0.01 | 25.5 | 1 (+2 floor) |

### edfxtp_1

Structure found: `kind='ff', clock='CLK', active='rising', data='D', out='Q', next_state='(D&DE) | (IQ&!DE)'`; 114 constraint points, largest final bracket 0.86 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| CLK->Q rising_edge | cell_rise | 8.6 % | 8.6 % | 17.7 % | 0.01 / 0.171 | 28.1 | 49 |
| CLK->Q rising_edge | cell_fall | 3.5 % | 3.5 % | 5.0 % | 0.01 / 0.00925 | 15.7 | 49 |
| CLK->Q rising_edge | rise_transition | 14.2 % | 14.2 % | 21.3 % | 1.5 / 0.0647 | 15.1 | 49 |
| CLK->Q rising_edge | fall_transition | 6.2 % | 6.2 % | 11.9 % | 0.122 / 0.0005 | 5.7 | 49 |
| CLK->D setup_rising | rise_constraint | 4.9 % | 1.7 % | 102.0 % | 1.5 / 0.01 | 7.5 | 9 |
| CLK->D setup_rising | fall_constraint | 28.6 % **miss** | 28.6 % | 623.3 % | 1.5 / 0.01 | 105.1 | 9 |
| CLK->D hold_rising | rise_constraint | 4.6 % | 3.2 % | 279.7 % | 1.5 / 0.01 | 10.3 | 9 |
| CLK->D hold_rising | fall_constraint | 21.3 % | 21.3 % | -253.6 % | 1.5 / 0.01 | 63.4 | 9 |
| CLK->DE setup_rising | rise_constraint | 28.2 % **miss** | 28.2 % | 187.0 % | 1.5 / 0.01 | 68.3 | 9 |
| CLK->DE setup_rising | fall_constraint | 1.5 % | 1.5 % | 390.1 % | 1.5 / 0.01 | 8.3 | 9 |
| CLK->DE hold_rising | rise_constraint | 8.6 % | -1.8 % | 115.0 % | 1.5 / 0.01 | 12.1 | 9 |
| CLK->DE hold_rising | fall_constraint | 12.6 % | 9.8 % | -34.9 % | 1.5 / 0.01 | 24.0 | 9 |
| CLK->CLK min_pulse_width | rise_constraint | 57.9 % **miss** | -57.9 % | -57.9 % | 0.01 | 218.5 | 1 (+2 floor) |
| CLK->CLK min_pulse_width | fall_constraint | 25.6 % **miss** | -25.6 % | -25.6 % | 0.01 | 69.1 | 1 (+2 floor) |

### dlxtn_1

Structure found: `kind='latch', clock='GATE_N', active='falling', data='D', out='Q'`; 39 constraint points, largest final bracket 0.86 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| GATE_N->Q falling_edge | cell_rise | 9.2 % | 9.2 % | 14.0 % | 1.5 / 0.162 | 51.6 | 49 |
| GATE_N->Q falling_edge | cell_fall | 9.1 % | 9.1 % | 14.7 % | 1.5 / 0.0005 | 25.1 | 49 |
| GATE_N->Q falling_edge | rise_transition | 15.0 % | 15.0 % | 15.8 % | 0.282 / 0.0236 | 14.7 | 49 |
| GATE_N->Q falling_edge | fall_transition | 4.5 % | -2.0 % | 8.2 % | 0.0231 / 0.0005 | 1.3 | 49 |
| D->Q combinational | cell_rise | 6.7 % | 6.7 % | 13.5 % | 0.01 / 0.162 | 22.0 | 49 |
| D->Q combinational | cell_fall | 5.9 % | 5.9 % | 11.2 % | 1.5 / 0.0005 | 14.5 | 49 |
| D->Q combinational | rise_transition | 14.9 % | 14.9 % | 15.9 % | 0.0531 / 0.0236 | 14.7 | 49 |
| D->Q combinational | fall_transition | 3.9 % | -1.9 % | 8.6 % | 0.122 / 0.0005 | 1.3 | 49 |
| GATE_N->D setup_rising | rise_constraint | 12.2 % | 8.6 % | -161.8 % | 1.5 / 0.01 | 15.6 | 9 |
| GATE_N->D setup_rising | fall_constraint | 15.3 % | 15.3 % | 68.1 % | 1.5 / 0.01 | 54.5 | 9 |
| GATE_N->D hold_rising | rise_constraint | 10.9 % | 6.6 % | -110.2 % | 1.5 / 0.01 | 13.0 | 9 |
| GATE_N->D hold_rising | fall_constraint | 17.7 % | 17.7 % | 94.3 % | 1.5 / 0.01 | 47.8 | 9 |
| GATE_N->GATE_N min_pulse_width | fall_constraint | 84.4 % **miss** | 84.4 % | 84.4 % | 0.01 | 117.3 | 1 (+2 floor) |

### dlclkp_1

Structure found: `kind='icg', clock='CLK', active='rising', data='GATE', out='GCLK'`; 39 constraint points, largest final bracket 0.86 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| CLK->GCLK combinational | cell_rise | 4.0 % | 4.0 % | 8.3 % | 0.01 / 0.153 | 7.3 | 49 |
| CLK->GCLK combinational | cell_fall | 0.9 % | 0.0 % | -3.3 % | 0.0231 / 0.153 | 1.7 | 49 |
| CLK->GCLK combinational | rise_transition | 8.6 % | 8.6 % | 11.7 % | 0.0531 / 0.0005 | 9.5 | 49 |
| CLK->GCLK combinational | fall_transition | 4.1 % | -2.5 % | -6.2 % | 0.282 / 0.153 | 1.4 | 49 |
| CLK->GATE setup_rising | rise_constraint | 34.1 % **miss** | 34.1 % | 141.3 % | 0.5 / 0.01 | 51.8 | 9 |
| CLK->GATE setup_rising | fall_constraint | 40.7 % **miss** | 28.4 % | 291.5 % | 0.5 / 0.01 | 68.3 | 9 |
| CLK->GATE hold_rising | rise_constraint | 13.0 % | -0.4 % | 176.5 % | 1.5 / 0.01 | 11.8 | 9 |
| CLK->GATE hold_rising | fall_constraint | 27.0 % **miss** | 23.3 % | 193.6 % | 0.5 / 0.01 | 46.3 | 9 |
| CLK->CLK min_pulse_width | fall_constraint | 71.0 % **miss** | 71.0 % | 71.0 % | 0.01 | 94.2 | 1 (+2 floor) |

### dfbbp_1

Structure found: `kind='ff', clock='CLK', active='rising', data='D', out='Q', clear=('RESET_B', 0), preset=('SET_B', 0), out_n='Q_N', clear_preset=('H', 'L')`; 120 constraint points, largest final bracket 0.86 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| CLK->Q rising_edge | cell_rise | 8.6 % | 8.6 % | 16.0 % | 0.0231 / 0.168 | 46.0 | 49 |
| CLK->Q rising_edge | cell_fall | 1.2 % | 0.0 % | -4.2 % | 1.5 / 0.0005 | 5.0 | 49 |
| CLK->Q rising_edge | rise_transition | 18.7 % | 18.7 % | 19.8 % | 0.282 / 0.00918 | 18.6 | 49 |
| CLK->Q rising_edge | fall_transition | 5.2 % | 0.1 % | 14.6 % | 0.282 / 0.0005 | 2.4 | 49 |
| CLK->D setup_rising | rise_constraint | 7.6 % | -5.3 % | -96.3 % | 1.5 / 0.01 | 11.0 | 8 (+1 abs) |
| CLK->D setup_rising | fall_constraint | 20.3 % | 20.2 % | -119.9 % | 1.5 / 0.01 | 68.6 | 9 |
| CLK->D hold_rising | rise_constraint | 8.6 % | -4.4 % | -65.1 % | 1.5 / 0.01 | 10.5 | 9 |
| CLK->D hold_rising | fall_constraint | 16.0 % | 12.1 % | -97.3 % | 0.5 / 0.01 | 38.9 | 9 |
| CLK->CLK min_pulse_width | rise_constraint | 31.4 % **miss** | -31.4 % | -31.4 % | 0.01 | 65.8 | 1 (+2 floor) |
| CLK->CLK min_pulse_width | fall_constraint | 28.0 % **miss** | -28.0 % | -28.0 % | 0.01 | 75.7 | 1 (+2 floor) |
| RESET_B->Q clear | cell_fall | 2.9 % | 2.9 % | 8.0 % | 1.5 / 0.0005 | 10.2 | 49 |
| RESET_B->Q clear | fall_transition | 5.0 % | -0.4 % | 12.5 % | 0.651 / 0.0005 | 2.1 | 49 |
| CLK->RESET_B recovery_rising | rise_constraint | 13.5 % | -13.5 % | -93.9 % | 1.5 / 0.5 | 16.5 | 9 |
| CLK->RESET_B removal_rising | rise_constraint | 13.7 % | -13.7 % | -59.6 % | 1.5 / 0.5 | 12.1 | 9 |
| RESET_B->RESET_B min_pulse_width | fall_constraint | 6.8 % | 6.8 % | 6.8 % | 0.01 | 14.8 | 1 (+2 floor) |
| SET_B->Q preset | cell_rise | 5.2 % | -3.0 % | 13.1 % | 0.01 / 0.168 | 21.4 | 49 |
| SET_B->Q preset | cell_fall | 0.9 % | 0.4 % | -6.5 % | 0.01 / 0.168 | 2.8 | 49 |
| SET_B->Q preset | rise_transition | 18.8 % | 18.8 % | 19.7 % | 0.282 / 0.0242 | 18.0 | 49 |
| SET_B->Q preset | fall_transition | 4.9 % | -0.4 % | 13.3 % | 0.651 / 0.0005 | 2.2 | 49 |
| CLK->SET_B recovery_rising | rise_constraint | 56.3 % **miss** | -27.1 % | -175.3 % | 1.5 / 1.5 | 65.0 | 9 |
| CLK->SET_B removal_rising | rise_constraint | 6.1 % | -6.1 % | -13.5 % | 1.5 / 1.5 | 8.2 | 8 (+1 abs) |
| SET_B->SET_B min_pulse_width | fall_constraint | 3.4 % | 3.4 % | 3.4 % | 0.01 | 8.6 | 1 (+2 floor) |
| SET_B->RESET_B non_seq_setup_rising | rise_constraint | 24.0 % | 24.0 % | 94.8 % | 0.01 / 1.5 | 40.2 | 9 |
| SET_B->RESET_B non_seq_hold_rising | rise_constraint | 6.8 % | 6.8 % | 57.0 % | 0.01 / 1.5 | 17.1 | 9 |
| RESET_B->SET_B non_seq_setup_rising | rise_constraint | 6.7 % | 6.7 % | 57.0 % | 1.5 / 0.01 | 16.9 | 9 |
| RESET_B->SET_B non_seq_hold_rising | rise_constraint | 23.9 % | 23.9 % | 94.8 % | 1.5 / 0.01 | 40.0 | 9 |
| CLK->Q_N rising_edge | cell_rise | 1.7 % | 0.8 % | 6.9 % | 0.0231 / 0.154 | 9.7 | 49 |
| CLK->Q_N rising_edge | cell_fall | 4.2 % | 4.2 % | 8.0 % | 0.01 / 0.0005 | 26.1 | 49 |
| CLK->Q_N rising_edge | rise_transition | 9.1 % | 9.1 % | 10.5 % | 0.122 / 0.0005 | 9.1 | 49 |
| CLK->Q_N rising_edge | fall_transition | 6.2 % | 0.2 % | 11.5 % | 0.282 / 0.0005 | 3.9 | 49 |
| RESET_B->Q_N preset | cell_rise | 3.7 % | 3.7 % | 8.5 % | 1.5 / 0.154 | 19.2 | 49 |
| RESET_B->Q_N preset | rise_transition | 5.2 % | 5.2 % | 10.0 % | 0.282 / 0.0592 | 6.0 | 49 |
| SET_B->Q_N clear | cell_rise | 1.3 % | 1.3 % | 7.6 % | 0.0531 / 0.154 | 6.3 | 49 |
| SET_B->Q_N clear | cell_fall | 8.8 % | -8.8 % | -12.4 % | 0.01 / 0.0592 | 45.1 | 49 |
| SET_B->Q_N clear | rise_transition | 5.2 % | 5.2 % | 10.1 % | 1.5 / 0.0592 | 5.9 | 49 |
| SET_B->Q_N clear | fall_transition | 10.8 % | -10.8 % | -17.0 % | 1.5 / 0.0228 | 13.9 | 49 |

## The kit's plain netlists (contrast; `kit-median-seq-plain`)

| cell | tables within 25 % | worst table median | decks c2q + search | wall, cold, alone |
|---|---|---|---|---|
| dfxbp_1 | 6 / 14 | CLK->CLK min_pulse_width fall_constraint 55.1 % | 2 + 6 | 70 s |
| dfrbp_1 | 8 / 21 | CLK->RESET_B recovery_rising rise_constraint 80.9 % | 4 + 9 | 133 s |
| dfstp_2 | 4 / 15 | CLK->D hold_rising fall_constraint 68.6 % | 2 + 9 | 139 s |
| sdfxtp_1 | 7 / 18 | CLK->CLK min_pulse_width fall_constraint 56.1 % | 1 + 32 | 261 s |
| edfxtp_1 | 6 / 14 | CLK->CLK min_pulse_width rise_constraint 82.9 % | 1 + 17 | 177 s |
| dlxtn_1 | 11 / 13 | GATE_N->D hold_rising rise_constraint 40.5 % | 2 + 6 | 33 s |
| dlclkp_1 | 8 / 9 | CLK->GATE hold_rising rise_constraint 31.9 % | 1 + 6 | 33 s |
| dfbbp_1 | 20 / 36 | CLK->SET_B recovery_rising rise_constraint 99.4 % | 8 + 18 | 365 s |

70 of 140 tables within the bar. The misses, with the signed median (ours/kit - 1):

- dfxbp_1: CLK->Q rising_edge cell_rise 28.8 % (signed -29); CLK->Q rising_edge cell_fall 37.0 % (signed -37); CLK->D setup_rising rise_constraint 40.4 % (signed -35); CLK->D hold_rising rise_constraint 41.0 % (signed -32); CLK->CLK min_pulse_width rise_constraint 40.7 % (signed -41); CLK->CLK min_pulse_width fall_constraint 55.1 % (signed -55); CLK->Q_N rising_edge cell_rise 30.7 % (signed -31); CLK->Q_N rising_edge cell_fall 31.7 % (signed -32)
- dfrbp_1: CLK->Q rising_edge cell_rise 32.4 % (signed -32); CLK->Q rising_edge cell_fall 38.1 % (signed -38); CLK->Q rising_edge fall_transition 25.8 % (signed -26); CLK->D setup_rising rise_constraint 36.4 % (signed -31); CLK->D hold_rising rise_constraint 36.7 % (signed -35); CLK->D hold_rising fall_constraint 29.9 % (signed +0); CLK->CLK min_pulse_width rise_constraint 47.3 % (signed -47); CLK->CLK min_pulse_width fall_constraint 53.8 % (signed -54); CLK->RESET_B recovery_rising rise_constraint 80.9 % (signed -66); CLK->RESET_B removal_rising rise_constraint 40.7 % (signed -41); RESET_B->RESET_B min_pulse_width fall_constraint 38.9 % (signed -39); CLK->Q_N rising_edge cell_rise 32.4 % (signed -32); CLK->Q_N rising_edge cell_fall 34.5 % (signed -34)
- dfstp_2: CLK->Q rising_edge cell_rise 31.0 % (signed -31); CLK->Q rising_edge cell_fall 35.0 % (signed -35); CLK->D setup_rising rise_constraint 57.8 % (signed -43); CLK->D setup_rising fall_constraint 26.5 % (signed -3); CLK->D hold_rising rise_constraint 67.1 % (signed -45); CLK->D hold_rising fall_constraint 68.6 % (signed +6); CLK->CLK min_pulse_width rise_constraint 35.9 % (signed -36); CLK->CLK min_pulse_width fall_constraint 53.3 % (signed -53); CLK->SET_B recovery_rising rise_constraint 52.4 % (signed -52); CLK->SET_B removal_rising rise_constraint 50.0 % (signed -50); SET_B->SET_B min_pulse_width fall_constraint 33.8 % (signed -34)
- sdfxtp_1: CLK->Q rising_edge cell_rise 28.9 % (signed -29); CLK->Q rising_edge cell_fall 37.9 % (signed -38); CLK->SCD setup_rising rise_constraint 25.9 % (signed -15); CLK->SCD hold_rising rise_constraint 28.7 % (signed -12); CLK->SCE setup_rising rise_constraint 32.9 % (signed -24); CLK->SCE hold_rising rise_constraint 43.8 % (signed -29); CLK->SCE hold_rising fall_constraint 29.2 % (signed -29); CLK->D setup_rising rise_constraint 29.6 % (signed -15); CLK->D hold_rising rise_constraint 37.0 % (signed -29); CLK->CLK min_pulse_width rise_constraint 41.0 % (signed -41); CLK->CLK min_pulse_width fall_constraint 56.1 % (signed -56)
- edfxtp_1: CLK->Q rising_edge cell_rise 37.9 % (signed -38); CLK->Q rising_edge cell_fall 26.5 % (signed -26); CLK->D setup_rising rise_constraint 31.7 % (signed -24); CLK->D hold_rising rise_constraint 36.3 % (signed -27); CLK->DE setup_rising rise_constraint 31.5 % (signed -26); CLK->DE hold_rising rise_constraint 43.0 % (signed -34); CLK->CLK min_pulse_width rise_constraint 82.9 % (signed -83); CLK->CLK min_pulse_width fall_constraint 61.2 % (signed -61)
- dlxtn_1: GATE_N->D setup_rising rise_constraint 39.8 % (signed -15); GATE_N->D hold_rising rise_constraint 40.5 % (signed -15)
- dlclkp_1: CLK->GATE hold_rising rise_constraint 31.9 % (signed -13)
- dfbbp_1: CLK->Q rising_edge cell_rise 30.6 % (signed -31); CLK->Q rising_edge cell_fall 32.2 % (signed -32); CLK->D setup_rising rise_constraint 31.7 % (signed -19); CLK->D hold_rising rise_constraint 42.9 % (signed -31); CLK->CLK min_pulse_width rise_constraint 61.5 % (signed -62); CLK->CLK min_pulse_width fall_constraint 55.2 % (signed -55); CLK->RESET_B recovery_rising rise_constraint 32.0 % (signed -25); CLK->RESET_B removal_rising rise_constraint 58.8 % (signed -25); RESET_B->RESET_B min_pulse_width fall_constraint 31.5 % (signed -31); CLK->SET_B recovery_rising rise_constraint 99.4 % (signed -67); CLK->SET_B removal_rising rise_constraint 69.2 % (signed -69); SET_B->SET_B min_pulse_width fall_constraint 30.9 % (signed -31); CLK->Q_N rising_edge cell_rise 30.5 % (signed -31); CLK->Q_N rising_edge cell_fall 35.1 % (signed -35); SET_B->Q_N clear cell_fall 26.2 % (signed -26); SET_B->Q_N clear fall_transition 30.9 % (signed -31)

Nearly every miss is negative: CLK->Q 26-38 % fast, min_pulse_width 31-83 % short, recovery /
removal 25-69 % short: the plain netlists have no diffusion geometry and no wiring capacitance (first
step, dfxtp_1). The one cell where plain lies nearer the kit than extracted is dlclkp_1 (GATE setup rise / fall,
hold rise / fall and CLK min_pulse_width: plain 22.5 / 20.1 / 31.9 / 21.4 / 0.4 %, extracted 34.1 / 40.7 /
13.0 / 27.0 / 71.0 %): not explained.

## sg13g2 at typ_1p20V_25C (the kit's netlists: sg13g2 ships no Magic layout views, so `--netlist
extracted` is an error naming the missing .mag)

| cell | kind | tables within 25 % | worst table median | decks c2q + search | wall, cold, alone |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | ff, clear, Q + Q_N | **21 / 21** | D hold_rising fall 9.8 % | 4 + 16 | 483 s |
| sg13g2_dlhq_1 | latch | **13 / 13** | D setup_falling fall 5.9 % | 2 + 10 | 153 s |
| sg13g2_lgcp_1 | clock gate | 7 / 10 | CLK high min_pulse_width -74.2 % (one measured point); GATE hold_rising fall 45.2 %, rise 31.8 % (`kit-median-sg13g2-lgcp1`) | 1 + 11 | 209 s |

Structures equivalent to the kit's (dfrbp_1 `ff (IQ, IQN)` with `clear : !RESET_B`; dlhq_1 `latch`; lgcp_1
its statetable `("CLK GATE", "int_GATE")`, `clock_gating_integrated_cell : "latch_posedge"`); arc sets
equal; OpenSTA + Yosys 0 warnings; final brackets <= 0.72 ps. Criterion: 10 % push-out (sg13g2 declares
none). The timeline stretched by 1.67 (4.18 ns ramps).

**The kit's constraint templates are transposed against sky130's**: `CONSTRAINT_4x4` has `variable_1 :
constrained_pin_transition; variable_2 : related_pin_transition` (sky130's `vio_3_3_1` the other way).
The first run here assumed sky130's order and had all 14 two-dimensional constraint tables over the
bar (29-250 %); reading the
template's variables (`SeqPlan.swapped`, the probes unchanged, the table filled transposed) brings every
constraint table of dfrbp_1 and dlhq_1 within 10 %. tests/test_seq_cells.py asserts the template is
recognised.

**min_pulse_width, read with care**: the kit's values at 0.516, 1.263, 2.507 ns are 1.65 x slew, ours
there the full ramp slew/0.6 = 1.667 x slew (our raw widths are below it): three of the four points are
two floors 1 % apart, not measurements. The comparison's floor rule now takes the kit side within 2 %
(its 1.65 x slew against the 1.667 x slew ramp), so those points are listed, not judged. The one measured point, 0.0186 ns: dfrbp_1 CLK
high +0.2 %, low +1.8 %, RESET_B -13.0 %; dlhq_1 GATE -4.1 %; lgcp_1 CLK low +12.6 %, **CLK high -74.2 %**
(ours 0.059 ns: the width the AND passes; the kit's 0.230 ns measures something else, not established).
The lgcp_1 high pulse is judged on that point and misses (row `kit-median-sg13g2-lgcp1`); the others pass.

### sg13g2_dfrbp_1

Structure found: `kind='ff', clock='CLK', active='rising', data='D', out='Q', clear=('RESET_B', 0), out_n='Q_N'`; 108 constraint points, largest final bracket 0.72 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| CLK->Q rising_edge | cell_rise | 0.7 % | -0.7 % | -6.0 % | 0.0966 / 0.001 | 4.0 | 49 |
| CLK->Q rising_edge | cell_fall | 2.2 % | -2.2 % | -7.8 % | 0.0966 / 0.001 | 11.4 | 49 |
| CLK->Q rising_edge | rise_transition | 0.7 % | -0.7 % | -7.8 % | 2.51 / 0.001 | 1.8 | 49 |
| CLK->Q rising_edge | fall_transition | 1.1 % | -1.1 % | -5.4 % | 2.51 / 0.001 | 2.1 | 49 |
| CLK->D setup_rising | rise_constraint | 4.8 % | 4.8 % | 16.3 % | 0.0186 / 0.516 | 9.0 | 15 (+1 abs) |
| CLK->D setup_rising | fall_constraint | 1.9 % | 1.6 % | -50.0 % | 0.0186 / 0.516 | 4.5 | 16 |
| CLK->D hold_rising | rise_constraint | 3.2 % | -2.6 % | -24.2 % | 0.0186 / 0.0186 | 5.1 | 15 (+1 abs) |
| CLK->D hold_rising | fall_constraint | 9.8 % | -8.6 % | -33.5 % | 0.0186 / 0.0186 | 11.5 | 16 |
| CLK->CLK min_pulse_width | rise_constraint | 1.0 % | 1.0 % | 1.0 % | 0.516 | 14.3 | 4 |
| CLK->CLK min_pulse_width | fall_constraint | 1.0 % | 1.0 % | 1.8 % | 0.0186 | 14.3 | 4 |
| RESET_B->Q clear | cell_fall | 5.8 % | -5.8 % | -20.2 % | 2.51 / 0.001 | 30.9 | 49 |
| RESET_B->Q clear | fall_transition | 1.0 % | -0.9 % | 13.5 % | 0.0186 / 0.001 | 2.1 | 49 |
| CLK->RESET_B recovery_rising | rise_constraint | 5.5 % | 5.2 % | 29.0 % | 0.0186 / 1.26 | 11.3 | 16 |
| CLK->RESET_B removal_rising | rise_constraint | 4.0 % | 3.8 % | -9.8 % | 0.0186 / 2.51 | 6.5 | 15 (+1 abs) |
| RESET_B->RESET_B min_pulse_width | fall_constraint | 1.0 % | 1.0 % | -13.0 % | 0.0186 | 17.3 | 4 |
| CLK->Q_N rising_edge | cell_rise | 3.1 % | -3.1 % | -9.3 % | 0.0966 / 0.001 | 16.1 | 49 |
| CLK->Q_N rising_edge | cell_fall | 3.2 % | -3.2 % | -7.8 % | 0.0966 / 0.001 | 15.8 | 49 |
| CLK->Q_N rising_edge | rise_transition | 1.1 % | -1.1 % | -5.1 % | 1.26 / 0.001 | 2.4 | 49 |
| CLK->Q_N rising_edge | fall_transition | 2.0 % | -2.0 % | -3.8 % | 0.329 / 0.001 | 4.4 | 49 |
| RESET_B->Q_N preset | cell_rise | 6.0 % | -6.0 % | -22.4 % | 2.51 / 0.001 | 29.1 | 49 |
| RESET_B->Q_N preset | rise_transition | 1.1 % | 1.1 % | 36.1 % | 0.174 / 0.001 | 6.4 | 49 |

### sg13g2_dlhq_1

Structure found: `kind='latch', clock='GATE', active='rising', data='D', out='Q'`; 68 constraint points, largest final bracket 0.72 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| GATE->Q rising_edge | cell_rise | 1.2 % | -1.2 % | -4.7 % | 0.0966 / 0.001 | 6.7 | 49 |
| GATE->Q rising_edge | cell_fall | 2.5 % | -2.5 % | -6.9 % | 0.0186 / 0.001 | 11.7 | 49 |
| GATE->Q rising_edge | rise_transition | 0.6 % | -0.6 % | -4.3 % | 2.51 / 0.001 | 1.5 | 49 |
| GATE->Q rising_edge | fall_transition | 0.4 % | -0.4 % | -5.6 % | 0.641 / 0.001 | 0.8 | 49 |
| D->Q combinational | cell_rise | 2.1 % | -2.1 % | -5.8 % | 0.0966 / 0.001 | 11.3 | 49 |
| D->Q combinational | cell_fall | 3.7 % | -3.7 % | -7.6 % | 0.0186 / 0.001 | 15.5 | 49 |
| D->Q combinational | rise_transition | 0.7 % | -0.7 % | -4.9 % | 0.0186 / 0.001 | 1.8 | 49 |
| D->Q combinational | fall_transition | 0.4 % | -0.4 % | -9.5 % | 0.0966 / 0.001 | 1.1 | 49 |
| GATE->D setup_falling | rise_constraint | 5.4 % | 2.5 % | 84.4 % | 0.0186 / 2.51 | 8.9 | 16 |
| GATE->D setup_falling | fall_constraint | 5.9 % | -3.3 % | 72.8 % | 2.51 / 2.51 | 5.8 | 16 |
| GATE->D hold_falling | rise_constraint | 1.3 % | -1.3 % | -25.5 % | 0.0186 / 2.51 | 2.9 | 16 |
| GATE->D hold_falling | fall_constraint | 3.7 % | -2.3 % | -42.0 % | 1.26 / 1.26 | 3.2 | 16 |
| GATE->GATE min_pulse_width | rise_constraint | 1.0 % | 1.0 % | -4.1 % | 0.0186 | 14.3 | 4 |

### sg13g2_lgcp_1

Structure found: `kind='icg', clock='CLK', active='rising', data='GATE', out='GCLK'`; 72 constraint points, largest final bracket 0.72 ps, largest push-out at an answer 10.0 %; OpenSTA + Yosys: 0 warnings.

| arc | table | median \|err\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |
|---|---|---|---|---|---|---|---|
| CLK->GCLK combinational | cell_rise | 1.4 % | -0.5 % | 6.1 % | 2.51 / 0.001 | 5.7 | 49 |
| CLK->GCLK combinational | cell_fall | 1.1 % | 0.0 % | -4.3 % | 0.0966 / 0.001 | 4.5 | 49 |
| CLK->GCLK combinational | rise_transition | 0.5 % | -0.5 % | -6.4 % | 0.0966 / 0.001 | 1.5 | 49 |
| CLK->GCLK combinational | fall_transition | 1.1 % | -1.1 % | -10.3 % | 0.0966 / 0.001 | 2.4 | 49 |
| CLK->GATE setup_rising | rise_constraint | 21.1 % | 21.1 % | 71.3 % | 0.0186 / 2.51 | 38.4 | 16 |
| CLK->GATE setup_rising | fall_constraint | 2.9 % | -0.6 % | 75.2 % | 1.26 / 2.51 | 2.7 | 16 |
| CLK->GATE hold_rising | rise_constraint | 31.8 % **miss** | 31.8 % | 523.8 % | 0.0186 / 1.26 | 47.5 | 16 |
| CLK->GATE hold_rising | fall_constraint | 45.2 % **miss** | 10.2 % | 371.2 % | 1.26 / 1.26 | 28.7 | 15 (+1 abs) |
| CLK->CLK min_pulse_width | rise_constraint | 1.0 % | 1.0 % | -74.2 % | 0.0186 | 30.4 | 4 |
| CLK->CLK min_pulse_width | fall_constraint | 1.0 % | 1.0 % | 12.6 % | 0.0186 | 16.4 | 4 |

## CI sample and time (tests/test_seq_cells.py)

| test | what | figure | bar / row |
|---|---|---|---|
| test_structure_new_kinds | structure decks of dfxbp_1, dfstp_2, sdfxtp_1, edfxtp_1, dlxtn_1, dlclkp_1, dfbbp_1 (plain) = expected, each equivalent to the kit's group / statetable on every vector and state | 7 / 7 | equivalence |
| test_structure_sg13g2 | sg13g2 dfrbp_1, dlhq_1, lgcp_1 | 3 / 3 | equivalence |
| test_sensitising_vectors_enable_flop, test_statetable_semantics_and_wrong_gate, test_q_n_arcs_mirror_the_kit, test_clear_and_preset_arcs_mirror_the_kit | vectors, statetable reading, a swapped or wrong-type gate refused, arc sets of dfrbp_1 / dfbbp_1 = the kit's (no simulation) | pass | - |
| test_clock_gate_liberty_reads_and_declares | dlclkp_1 extracted in full: clock_gating_integrated_cell, clock_gate pins, statetable, state_function written and read back; OpenSTA + Yosys | 0 warnings | 0 |
| test_clock_gate_every_other_table | its 5 tables outside the row | worst 13.0 % | <= 25 % |
| test_clock_gate_known_misses | its 4 tables | 71.0 % | `kit-median-dlclkp1` (strict xfail) |
| test_mpw_known_misses | edfxtp_1, dfbbp_1 CLK and dlxtn_1 GATE_N min_pulse_width (5 points) | 84.4 % | `kit-median-seq-mpw` |
| test_setup_known_miss_dfstp2 | dfstp_2 D setup_rising fall (9 points) | 28.2 % | `kit-median-seq-setup` |
| test_plain_netlist_known_miss | dfxbp_1 plain CLK->Q cell_rise / fall | 37.0 % | `kit-median-seq-plain` |
| test_sg13g2_gate_hold_known_miss | sg13g2 lgcp_1 GATE hold_rising (32 points; asserts the transposed template is recognised) | 45.2 % | `kit-median-sg13g2-lgcp1` |

Cold cost, measured: `TTW_CACHE=<empty> python -m pytest tests/test_seq_cells.py` with the tests' `-j 2`,
on this shared machine: **4 min 52 s** (sg13g2 lgcp_1 hold 95 s, structures 85 s of which sdfxtp_1 and
dfbbp_1's long walks ~60 s each on one core, the mpw points with three extractions 35 s, the dlclkp_1
fixture with its extraction 35 s, dfxbp_1 plain c2q 17 s, dfstp_2 setup 13 s, sg13g2 structures 11 s).
Warm: 2 s. Trimming, if needed: the sg13g2 hold test to one table (~50 s less).

## Not done in this step / left alone

- Leakage of sequential cells; clock gates other than a two-input latch_posedge (not tried on sdlclkp; the
  gate hypothesis requires two inputs, so a three-input gate ends in the "no explanation" error naming
  the cell); the register-to-register check (another session).
- The min_pulse_width comparison's floor rule knows only slew/0.6 (sky130's); sg13g2's floor is
  1.65 x slew, so its 0.516-2.507 ns points are judged (1 % apart) and hide the one measured point (above).
- `ttw diff` does not compare statetables / clock-gate attributes (the reader now reads them; the diff
  does not look).
- Other PVTs of the new cells: not run.
