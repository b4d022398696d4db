# Our library in real designs: Yosys, OpenSTA and the OpenROAD flow (issue 23)

## Verdict

Both kits' gcd and our dpath32 (sky130) go from Verilog to routed, filled layout through ORFS with our
merged Liberty in place of the kit's, our files unchanged; the one thing the flow needs that our library
lacks is a tie cell (a logic-only stub is given beside it). Worst slack and minimum period, ours against
the kit's Liberty:

| kit, design | flow | library of ours | cells ours / kit | area ours / kit (um^2) | ours: worst slack (period) | same netlist / layout, kit's Liberty | kit's own netlist / layout |
|---|---|---|---|---|---|---|---|
| sky130 hd, dpath32 | Yosys + OpenSTA | extracted | 4334 / 3242 | 28102 / 27480 | -4.282 ns (12.28) | -3.267 ns (11.27) | +0.011 ns (7.99) |
| sky130 hd, dpath32 | Yosys + OpenSTA | plain | 4343 / 3242 | 28134 / 27480 | -0.608 ns (8.61) | -3.268 ns (11.27) | +0.011 ns (7.99) |
| sky130 hd, gcd | ORFS, 1.1 ns | extracted | 618 / 543 | 3711 / 5211 | -1.762 ns | -1.559 ns | -1.670 ns |
| sky130 hd, gcd | ORFS, 1.1 ns | plain | 649 / 543 | 3920 / 5211 | -1.104 ns | -1.614 ns | -1.670 ns |
| sky130 hd, dpath32 | ORFS, 10 ns | extracted (+fa_1) | 5591 / 4224 | 34420 / 35410 | +0.133 ns | +1.014 ns | +0.506 ns |
| sky130 hd, dpath32 | ORFS, 10 ns | plain | 5508 / 4224 | 33920 / 35410 | +2.176 ns | -0.005 ns | +0.506 ns |
| sg13g2, dpath32 | Yosys + OpenSTA | plain (kit has no layouts) | 4033 / 4453 | 51709 / 55613 | +0.614 ns (5.39) | +0.494 ns (5.51) | +0.598 ns (5.40) |
| sg13g2, gcd | ORFS, 2.8 ns | plain | 410 / 430 | 6160 / 5893 | +0.254 ns | +0.129 ns | +0.497 ns |

(ORFS rows: slacks as OpenSTA re-times the written 6_final.v / .spef, cells = std cells with taps. The
Yosys rows: 8 ns sky130 and 6 ns sg13g2 ideal clocks, min period in brackets.) Measured reasons: on
sky130, plain netlists make our tables 10 % fast and our pin capacitances 12-42 % low (worst path -24 %);
extracted netlists make maj3_1, the path's cell, +6.5 % slow with +15 % pin capacitance (+9 %); on
sg13g2 our tables are within 2 % of the kit's (-2 % on the path). The kit's own netlist is faster on
sky130 because of its cell set (71 cell types, sizes to _16), not its timing. Power differs where our
library has no data (flip-flops with reset, sequential leakage, physical cells) or an unmet row
(fa / ha internal power). A 5 % shift of one arc moves the worst slack by exactly 5 % of that arc's
share of the path, and `ttw diff` names that arc alone.

Every table of "ours" is from this project's ngspice-45 runs (`ttw cell --grid kit`, one cell at a time,
merged by `python -m ttw.liberty merge`); the kit's shipped Liberty of the same PVT is the reference and
is used only as such (and as the other library a netlist is timed with). Commands:

```sh
# our library (sky130A hd, tt_025C_1v80), e.g. for each cell C of the set below:
python3 -m ttw cell --kit sky130A --cells sky130_fd_sc_hd__C --pvt tt_025C_1v80 --grid kit --netlist extracted --out out/ours_hd_ext/cells/C -j 2
python3 -m ttw.liberty merge out/ours_hd_ext/ours_tt_ext.lib out/ours_hd_ext/all/lib/tt_025C_1v80/*.lib --name ttw_sky130_fd_sc_hd_tt_025C_1v80_ext
python3 -m ttw compare-kit out/ours_hd_ext/all --out out/ours_hd_ext/compare          # per-table error vs the kit
# 1. the design, Yosys + OpenSTA, ours against the kit's (tests/cases/dpath32.v)
python3 -m ttw.flows.design --kit sky130A --ours out/ours_hd_ext/ours_tt_ext.lib --period 8 \
    --kit-error out/ours_hd_ext/compare/accuracy_tt_025C_1v80.csv --out out/design/hd_ext
# 2. ORFS gcd to routed layout, LIB_FILES = ours, then the kit's; each layout re-timed with both libraries
python3 -m ttw.flows.orfs --platform sky130hd --design gcd --ours out/ours_hd_ext/ours_tt_ext.lib --tag ext --out out/orfs
# 3. the planted regression: maj3_1 C->X cell_fall x 1.05 in a candidate
python3 -m ttw fault sens-delay out/ours_hd_ext/all out/regress/hdext_maj3 --cell sky130_fd_sc_hd__maj3_1 --arc C --table cell_fall --scale 1.05
python3 -m ttw.liberty merge out/regress/hdext_maj3_tt.lib out/regress/hdext_maj3/lib/tt_025C_1v80/*.lib --name cand
python3 -m ttw.flows.design --kit sky130A --ours out/ours_hd_ext/ours_tt_ext.lib --period 8 --candidate out/regress/hdext_maj3_tt.lib
python3 -m ttw diff out/ours_hd_ext/all out/regress/hdext_maj3
```

Code: `ttw/flows/design.py`, `ttw/flows/orfs.py` (+ `orfs_constraint.sdc`), `ttw/check/design.py`,
`ttw/check/yosys_design.tcl`, `ttw/check/abc_design.script`, `ttw/check/sta_slacks.tcl`,
`ttw/check/sta_routed.tcl`; `ttw fault sens-delay --arc --table`. CI: `tests/test_design.py` (counter4,
the same comparison and the planted shift, 12-13 s warm). ORFS runs are not in CI.

**What "design" compares.** Yosys (`synth -flatten`, `dfflibmap -liberty`, `abc -liberty` with
`abc_design.script`: `&nf` to the period, then `buffer`, `upsize`, `dnsize`; inputs driven by buf_1,
dont_use `*lpflow* *probe*` on sky130) maps the design onto ours and, separately, onto the kit's Liberty.
OpenSTA (ideal clock, inputs at 0 with 50 ps, outputs required at 0 with 5 fF, no wires) times:
A = our netlist with ours, B = the same netlist with the kit's Liberty, C = the kit's netlist with the
kit's. A vs B is the library alone (same cells, same connections); C is what the kit's full cell set
gives. A's worst path is timed again with the kit's Liberty through the same pins on the same edges, so
each stage's delay is compared, beside the compare-kit error of the table that stage used.

**What "ORFS" compares.** ORFS as installed, untouched (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...
WORK_HOME=<run> LIB_FILES=<Liberty> NUM_CORES=1 finish`, run folders under `out/`), only LIB_FILES
differs. Then each routed design (6_final.v, .sdc, .spef, propagated clock) is timed again by OpenSTA
with each library it links with: our layout with ours and with the kit's is the same layout and
parasitics under two libraries.

## sky130A, sky130_fd_sc_hd, tt_025C_1v80

**Our library** (32 cells): inv_1/2/4/8, buf_1/2/4/8, clkbuf_1/2/4/8, clkinv_1/2/4, nand2_1, nand3_1,
nor2_1, nor3_1, and2_1, or2_1, xor2_1, xnor2_1, a21oi_1, o21ai_1, a22oi_1, mux2_1, maj3_1, ha_1, fa_1,
dfxtp_1, dfrtp_1. Two variants: *plain* = combinational cells on the kit's plain netlists, flip-flops on
Magic-extracted ones (as the README advises; `out/ours_hd/ours_tt_v1.lib`); *extracted* = every cell on
its extracted, LVS-checked netlist (`ours_tt_ext.lib`: 31 cells, fa_1 came later and is in
`ours_tt_ext32.lib`, used where ORFS's adder mapping asks for it; ABC never maps the two-output fa / ha,
so the Yosys comparison and gcd, whose config turns the adder map off, are the same either way).
`conb_1` (the tie cell) fails: "no input toggles any output" (`ttw cell` has no tie cells). compare-kit,
all tables of the library (bar: median |err| <= 25 % per table):

| library | tables pass | median \|err\| (all points) | signed median |
|---|---|---|---|
| plain (32 cells) | 295 / 301 | 12.4 % | -10.1 % |
| extracted (31 cells) | 262 / 265 | 5.9 % | +4.7 % |
| extracted + fa_1 (32 cells) | 298 / 301 | 6.4 % | +5.4 % |

### dpath32 (tests/cases/dpath32.v), Yosys + OpenSTA, period 8 ns

A 32-bit datapath written for this: 8 x 32 register file (two read ports), operand registers, ALU (add,
sub, logic, shifts, slt/sltu, 16 x 16 multiply), result register writing back; async reset on the
pipeline registers.

| | netlist | Liberty | cells | area (um^2) | worst setup slack (ns) | worst arrival (ns) | min period (ns) | power (mW, default activity) |
|---|---|---|---|---|---|---|---|---|
| A plain | ours (plain) | ours plain | 4343 | 28134 | -0.608 | 8.491 | 8.608 | 7.33 |
| B plain | ours (plain) | kit | 4343 | 28134 | -3.268 | 11.155 | 11.268 | 10.31 |
| A extracted | ours (extr.) | ours extracted | 4334 | 28102 | **-4.282** | **12.158** | **12.282** | 9.57 |
| B extracted | ours (extr.) | kit | 4334 | 28102 | **-3.267** | **11.154** | **11.267** | 10.29 |
| C | kit's | kit | 3242 | 27480 | +0.011 | 7.897 | 7.989 | 6.66 |

(min period = period - worst setup slack, ideal clock. The worst hold slack, -0.233 ns ours / -0.323 ns
kit, is the removal check of rst_n, an input arriving at the clock edge: our dfrtp_1 removal is 90 ps
smaller than the kit's.)

Same netlist, per endpoint (479), slack with the kit's Liberty minus with ours: plain median -153 ps
(ours optimistic; 5-95 % -633 / +54 ps), extracted median **+184 ps** (ours pessimistic; 5-95 % +27 /
+421 ps, largest +1023 ps on the 22-stage maj3 chain).

![sky130 hd endpoint slacks, extracted library](design_tt_hd_slacks.png)

**Why, measured.** A's worst path (dfrtp_1 -> buf_8 -> xnor2 -> o21ai/a21oi -> 22 x maj3_1 C->X -> ...
-> D) timed with both libraries, the stage delays side by side, per cell:

| cell on the path | stages | plain: ours - kit (ps) | plain: pin cap ours/kit - 1 | extracted: ours - kit (ps) | extracted: that table's compare-kit signed median | extracted: pin cap ours/kit - 1 |
|---|---|---|---|---|---|---|
| maj3_1 (C->X fall) | 22 | -2257 (-26 %) | -27.9 % | +822 (+9.5 %) | cell_fall +6.5 % | +15.1 % |
| a21oi_1 | 7 | -225 | -14.0 % | +71 | +0.2 / +6.1 % | +10.2 % |
| o21ai_1 | 3 | -52 | -15.2 % | +38 | +5.0 % | +9.8 % |
| dfrtp_1 (CLK->Q) | 1 | +24 | +8.6 % | +30 | +3.8 % | +8.6 % |

Each stage's delay difference is its table's error (compare-kit, at the kit's points) plus the load it
drives: the next cells' input pin capacitance, ours or the kit's. Plain netlists have no wiring and no
diffusion: tables about 10 % fast (signed median -10.1 %) and pin caps 12-42 % low, so the path is 24 % fast. Extracted netlists:
maj3_1's tables are +6.5 % slow and its pin caps +15 %, so each maj3 stage is +9-10 % and the path +9 %.
The gap A-C (12.16 against 7.90 ns) is not the library's timing: it is the cell set. From our 31 cells
ABC takes 21 types and builds the multiply / add with a 22-deep maj3 ripple, 4334 cells; from the kit's
428 it takes 71 types (a222oi, edfxtp, mux2i, xnor3, o2111ai, ...), 3242 cells. B (our netlist on the kit's Liberty) is 11.15 ns:
the structure alone costs 3.3 ns.

**Planted regression** (extracted library): maj3_1 C->X cell_fall x 1.05 in a candidate. Worst setup
slack -4.2815 -> -4.7526 ns (**-471.1 ps** = 5 % of the 9421 ps of maj3 C->X fall on the path; 27
endpoints moved); every moved stage of the path is a maj3_1 C->X stage at +5.00 %. `ttw diff`: exit 1,
"49 flagged on 1 (arc, table) pairs in 1 cells": **maj3_1 C->X combinational positive_unate cell_fall**,
median shift +5.000 %, nothing else. (Plain library: -317.1 ps, the same single arc named.)

### gcd through ORFS on sky130hd (clock 1.1 ns, ORFS's own config)

The flow completes with our merged files unchanged, from Verilog to routed, filled GDS, once the tie
cell is supplied (below).

| | ours plain | ours extracted | kit |
|---|---|---|---|
| worst setup slack, ORFS (ns) | -1.079 | -1.750 | -1.531 |
| setup TNS (ns) | -47.99 | -77.17 | -70.00 |
| period met (1.1 ns) | no | no | no |
| worst hold slack (ns) | 0.140 | 0.161 | 0.582 |
| std cells (taps incl., fill not) / taps / flip-flops | 649 / 75 / 35 | 618 / 75 / 35 | 543 / 72 / 35 |
| timing-repair buffers / clock buffers | 243 / 5 | 212 / 6 | 197 / 8 |
| std cell area (um^2) / utilisation | 3920 / 0.67 | 3711 / 0.63 | 5211 / 0.94 |
| total power (mW) | 5.785 | 6.619 | 8.907 |

The same routed layout under two libraries (OpenSTA, SPEF, propagated clock):

| layout | Liberty | worst setup slack (ns) | TNS (ns) | power (mW) |
|---|---|---|---|---|
| ours plain | ours plain | -1.104 | -49.9 | 5.91 |
| ours plain | kit | -1.614 | -73.4 | 7.00 |
| ours extracted | ours extracted | -1.762 | -78.5 | 6.73 |
| ours extracted | kit | -1.559 | -69.3 | 6.45 |
| kit | kit | -1.670 | -75.2 | 9.12 |

On its own layout, the plain library says the worst path is 0.51 ns shorter than the kit's Liberty says
(ours optimistic), the extracted one 0.20 ns longer (pessimistic, about +8 % of a 2.66 ns path: the
+9 % of the dpath32 path). Neither library meets 1.1 ns; nor does the kit's. The kit's run ends with
33-40 % more cell area and 35-54 % more power: its resizer upsizes to buf_4/6/12/16, mux2_4, xnor2_4,
o21ai_4, ... and repairs hold with clkdlybuf4s50_1 (35): ours offers only _1 of every gate and up to _8 of
buffers and inverters, so the same flow cannot size up (utilisation 0.63 against 0.94). (ORFS's own final
figure and OpenSTA's re-timing of the written 6_final.v/.spef differ by 0.01-0.14 ns; the second table
compares like with like.)

### dpath32 through ORFS on sky130hd (clock 10 ns, io 20 %, CORE_UTILIZATION 40, the platform's defaults)

`python3 -m ttw.flows.orfs --platform sky130hd --design dpath32 --period 10 --ours ... [--tag ext32]`.
The extracted run uses `ours_tt_ext32.lib` (with fa_1: the platform's adder map demands it, above).

| | ours plain | ours extracted | kit |
|---|---|---|---|
| worst setup slack, ORFS (ns) / period met | +2.176 / yes | +0.133 / yes | +0.506 / yes |
| worst hold slack (ns) | 0.359 | 0.376 | 0.348 |
| std cells (taps incl.) / taps / flip-flops | 5508 / 1040 / 334 | 5591 / 1040 / 334 | 4224 / 1030 / 334 |
| timing-repair buffers / clock buffers | 254 / 76 | 349 / 97 | 315 / 45 |
| std cell area (um^2) / utilisation | 33920 / 0.44 | 34420 / 0.44 | 35410 / 0.46 |
| power: internal / switching / total (mW) | 5.24 / 5.58 / 10.82 | 7.78 / 6.47 / 14.25 | 5.01 / 4.87 / 9.88 |

The same routed layout under two libraries (OpenSTA, SPEF, propagated clock; ORFS's own figures and
these agree to the ps here):

| layout | Liberty | worst setup slack (ns) | power (mW) |
|---|---|---|---|
| ours plain | ours plain | **+2.176** | 10.81 |
| ours plain | kit | **-0.005** (TNS -0.005) | 11.91 |
| ours extracted | ours extracted | **+0.133** | 14.25 |
| ours extracted | kit | **+1.014** | 11.99 |
| kit | kit | +0.506 | 9.88 |

With the plain library the flow signs off with 2.2 ns to spare a layout the kit's Liberty says misses
10 ns by 5 ps: ours optimistic by 2.18 ns on a register-to-register path of roughly 9.9 ns (about
-22 %, as the -24 % of the Yosys comparison). With the extracted library the flow works harder than it needs to (more repair and clock
buffers) and signs off at +0.13 ns a layout the kit's Liberty gives +1.01 ns: pessimistic by 0.88 ns
(roughly +10 % of an 8.9 ns path, as the +9 % above). Power, measured per cell type on the extracted layout (report_power per
instance, summed by cell): ours 14.25 mW against the kit's Liberty's 11.99 mW on the same layout; the
difference is almost all ha_1 (228 instances: 2.28 mW ours, 0.75 mW kit's) and fa_1 (199: 1.98 / 1.01 mW),
the adders ORFS maps. Their internal-power tables are the unmet row `power-multi-output` (compare-kit:
rise_power medians +79 to +100 % on every fa_1 / ha_1 arc); the next largest contributors (clkbuf_8,
nand2_1, inv_1, mux2_1, nand3_1, buf_1/2) are +6..+13 %, xor2_1 +38 % (30 instances). Antenna diodes: ORFS inserted 1-3 sky130 diode_2 in each layout;
write_verilog drops them as physical-only (with either Liberty), the SPEF still names them; listed, not
an error.

## IHP sg13g2, typ_1p20V_25C

**Our library** (31 cells, every one on the kit's plain netlist: the kit ships no Magic layout, so no
extraction; "layout not found: .../mag/sg13g2_dfrbp_1.mag"): inv_1/2/4/8, buf_1/2/4/8/16, nand2_1,
nand2b_1, nand3_1, nand4_1, nor2_1, nor2b_1, nor3_1, nor4_1, and2_1, and3_1, or2_1, or3_1, xor2_1, xnor2_1,
a21o_1, a21oi_1, o21ai_1, a22oi_1, a221oi_1, mux2_1, dlygate4sd3_1, dfrbpq_1. `sg13g2_tiehi` / `tielo`
fail ("no inputs or no outputs in its netlist"). compare-kit: **262 / 263 tables** within the bar, median
|err| **2.1 %** (signed -1.5 %); the miss is dfrbpq_1 RESET_B min_pulse_width (25.6 %).

### dpath32, Yosys + OpenSTA, period 6 ns

| | netlist | Liberty | cells | area (um^2) | worst setup slack (ns) | worst arrival (ns) | min period (ns) | worst hold slack (ns) | power (mW, default activity) |
|---|---|---|---|---|---|---|---|---|---|
| A | ours | ours | 4033 | 51709 | 0.614 | 5.240 | **5.386** | 0.023 | 6.20 |
| B | ours | kit | 4033 | 51709 | 0.494 | 5.374 | **5.506** | 0.038 | 10.01 |
| C | kit's | kit | 4453 | 55613 | 0.598 | 5.275 | 5.403 | 0.038 | 11.46 |

Our netlist on ours is 2.2 % faster than on the kit's Liberty (min period); per endpoint (479) slack B - A:
median +20 ps, 5-95 % -85 / +36 ps (`design_tt_sg13g2_slacks.png`). A's worst path (dfrbpq_1 -> buf_1 -> nand2 -> xor / xnor ->
11 x o21ai_1 / 10 x a21oi_1 carry chain -> ... -> D) with the kit's Liberty is 5.369 ns against our
5.240 (ours 2.4 % short): stage by stage ours is between -10 % and +3 % (the compare-kit signed
medians of those tables are -1.0 to -4.1 %), while our input pin capacitances are 17-27 % above the
kit's on most cells of the path (xor2 -1 %, xnor2 +5 %): the kit's sg13g2 pin capacitances are lower than
our charge measurement throughout, which gives back part of the tables' lead. Here the cell set matters little: ours maps the design with 23 cell
types and 4033 cells, the kit's with 38 and 4453, and C's period is within 0.3 % of A's.
Power on the same netlist, 6.20 against 10.01 mW: our dfrbpq_1 carries no internal power (flip-flop
internal power is characterised for flops without clear / preset only, README) and no leakage
(sequential leakage: "not yet"); the combinational internal power agrees (below).

**Planted regression** (sg13g2): o21ai_1 A1->Y cell_rise x 1.05. Worst setup slack 0.6144 -> 0.5545 ns
(**-59.9 ps**; 65 endpoints moved). A's worst path gains 56.6 ps, 5.00 % on each of its seven o21ai_1
A1->Y rising stages and nothing else; a path with more such stages to the same endpoint becomes the
worst. `ttw diff`: exit 1, 49 points of one table flagged: **sg13g2_o21ai_1 A1->Y cell_rise**, +5 %.

### gcd through ORFS on ihp-sg13g2 (clock 2.8 ns, ORFS's own config)

The flow completes with our merged file unchanged (plus the tie stub) and meets the period, as with the
kit's Liberty.

| | ours | kit |
|---|---|---|
| worst setup slack, ORFS (ns) / period met | 0.323 / yes | 0.535 / yes |
| worst hold slack (ns) | 0.289 | 0.293 |
| std cells (fill, decap not) / flip-flops | 410 / 35 | 430 / 35 |
| timing-repair buffers / clock buffers | 56 / 5 | 72 / 9 |
| std cell area (um^2) / utilisation | 6160 / 0.28 | 5893 / 0.27 |
| internal / switching / leakage power | 0.582 mW / 0.515 mW / 0.064 uW | 1.324 mW / 0.525 mW / 1.05 uW |
| total power (mW) | 1.097 | 1.851 |

The same routed layout under two libraries (OpenSTA, SPEF, propagated clock):

| layout | Liberty | worst setup slack (ns) | power (mW): sequential internal / combinational internal / total |
|---|---|---|---|
| ours | ours | 0.254 | 0 / 0.467 / 1.138 |
| ours | kit | 0.129 | 0.739 / 0.475 / 1.897 |
| kit | kit | 0.497 | - / - / 1.886 |

On its own layout our library finds the worst path (a register to the resp_msg[15] output) 0.125 ns
shorter than the kit's Liberty does (about -5 % of that path). Power, measured: the combinational
internal power of the same layout is 0.467 mW with ours and 0.475 with the kit's (-1.6 %); the whole
difference is the flip-flops' internal power (0 against 0.739 mW, above). Leakage: the kit run's 1.05 uW
is mostly its decap cells (ORFS fills ihp-sg13g2 with decap_4 / decap_8, which the kit's Liberty gives
leakage, 1190 x 791 pW + 83 x 396 pW = 0.97 uW); ours has no entry for physical cells and none for the
flip-flops; the logic's leakage on the same layout is 0.060 uW with ours, 0.065 with the kit's.

## What our library lacks for a flow (both kits)

- **Tie cells.** sky130 `conb_1` ("no input toggles any output"), sg13g2 `sg13g2_tiehi` / `sg13g2_tielo`
  ("no inputs or no outputs in its netlist"): `ttw cell` has no tie-cell kind. ORFS demands them twice:
  synthesis maps every constant with `hilomap -hicell/-locell TIEHI/TIELO_CELL_AND_PORT`; a tie cell no
  Liberty declares has no output pin, so `check -assert` stops the flow ("Wire gcd.$auto$hilomap...
  is used but has no driver", "Found 1 problems in 'check -assert'"); and the floorplan's
  `repair_tie_fanout` looks the cell up with `get_lib_cell`. `ttw/flows/orfs.py` therefore gives the run
  a second, logic-only file, `tie_stub.lib`: the cell, its output pin(s) with function "1" / "0", and the
  area of its LEF SIZE; no timing, no power, nothing from a shipped Liberty. Our merged file is unchanged.
- **The cells the platform's mapping files name.** sky130hd maps adders by default (ADDER_MAP_FILE =
  cells_adders_hd.v: fa_1, ha_1; gcd's config turns it off, dpath32's does not): with fa_1 missing from
  our extracted library, dpath32's synthesis stopped at `check -assert`, "Found 144 problems" (every
  `$auto$extract_fa` output "used but has no driver"); fa_1 was then characterised and added. Latches
  and clock gates go the same way when a design has them: sky130hd dlxtp_1 / dlxtn_1 / dlclkp_1, sg13g2
  dlhq_1 / dllrq_1 / lgcp_1 (`ttw cell` characterises those kinds; none was in these libraries).
- **Physical-only cells** (sky130 tapvpwrvgnd_1, fill_1/2/4/8, decap; sg13g2 fill, decap): nothing
  demanded a Liberty entry. Tapcell, filler and decap insertion take the LEF masters; the final
  `write_verilog -remove_cells [find_physical_only_masters]` leaves them out of the netlist STA reads; no
  warning names them.
- **The kit's DONT_USE_CELLS** (probe, lpflow; sg13g2 lgcp, sighold, dfrbp_2): OpenSTA warns once per
  name and step (STA-0122 "cell ... not found", 144 lines in a sky130 run): harmless.
- **cell_footprint**: our Liberty writes none; ORFS runs its resizer with `-match_cell_footprint`; it
  still resized (43 up-sizes in the plain gcd run): absent footprints match one another.
- **Drive strengths and cell variety** (the real gap): only _1 of each gate; the kit's runs use 67 (gcd)
  to 71 (dpath32) cell types and sizes up to _16. This, not table error, makes our mapped datapath 4334 cells deep where the
  kit's is 3242, and our gcd layouts 30 % smaller and unable to upsize.
- **Power of flip-flops with clear / preset** (sky130 dfrtp_1, sg13g2 dfrbpq_1): no internal_power
  groups; and **no leakage on any flip-flop**. At design level: sg13g2 gcd 0.74 mW of sequential internal
  power missing (40 % of the kit's total). Physical cells with leakage in the kit's Liberty (sg13g2
  decap_4 / decap_8) have no entry in ours: ORFS's leakage total differs by them.
- sg13g2 flip-flops have no extracted netlist (no Magic layout in the kit: "layout not found:
  .../mag/sg13g2_dfrbp_1.mag"): our sg13g2 flip-flop is on the plain netlist, which the README measures
  28-38 % fast for sky130 clock-to-Q.

## Not done here

- The whole library (the lead's run) in place of these 31 cells: the same two commands, `--ours` the
  merged file per PVT.
- Tie cells in `ttw cell` (logic level by DC, leakage): would remove the stub.

## With the library run's files (issue 22's `ttw library`, no tie stub)

sky130 hd gcd through ORFS with `LIB_FILES` = the merged library of `ttw library --families --no-power`
(157 cells: every family at its lowest drive >= 1, plain kit netlists, conb_1 ours: **no tie-cell stub**,
the file unchanged; reports/library.md), against the same flow on the kit's Liberty:

```sh
python3 -m ttw library --kit sky130A --pvt tt_025C_1v80 --families --no-power --out out/lib_sky_fam
python3 -m ttw.flows.orfs --platform sky130hd --design gcd --ours out/lib_sky_fam/lib/tt_025C_1v80.lib \
    --tag fam_u30 --var CORE_UTILIZATION=30 --no-tie-stub --out out/orfs_u30
```

| | ours | kit |
|---|---|---|
| flow | completes to routed layout | completes |
| worst setup slack, ORFS (ns, period 1.1) | -1.519 | -1.484 |
| setup TNS (ns) | -49.8 | -68.3 |
| worst hold slack (ns) | +0.139 | +0.550 |
| std cells (99 taps) / timing-repair buffers / clock buffers | 656 / 282 / 5 | 546 / 173 / 7 |
| std cell area (um^2), utilisation | 5582, 0.757 | 4985, 0.676 |
| our layout re-timed with ours / with the kit's Liberty (ns) | -1.630 / -2.200 | kit layout, kit's: -1.500 |

- At ORFS's own `CORE_UTILIZATION = 40` our run stopped in CTS: `DPL-0036 Detailed placement failed` on 7
  instances (out/orfs/sky130hd_gcd_ours_fam/make.log). Measured reason: with one drive strength per family
  the resizer can only buffer (282 repair buffers against the kit's 173), so the cells fill 76 % of the
  core against the kit's 68 %; at 30 % utilisation (both runs alike) it routes. The whole library (all
  drives) is the fix, not a flow setting.
- Our layout timed with the kit's Liberty is 0.57 ns worse than with ours: the plain netlists make our
  tables fast (reports/library.md: signed medians -19 to -33 % on the cells over the bar); with
  extracted netlists they land within a few %.
- Internal power is 0 in ours because this run was `--no-power` (the library run's cost); leakage is
  there (2.9 nW against the kit's 2.1 nW).

sg13g2 gcd through ORFS with `LIB_FILES` = the merged library of `ttw library --kit sg13g2 --no-power`
(83 of 84 cells, every cell of the kit but antennanp; tiehi / tielo ours: no stub; the flow's own settings):

```sh
python3 -m ttw library --kit ihp-sg13g2 --no-power --out out/lib_sg_typ
python3 -m ttw.flows.orfs --platform ihp-sg13g2 --design gcd --ours out/lib_sg_typ/lib/typ_1p20V_25C.lib \
    --tag lib --no-tie-stub --out out/orfs_sg
```

| | ours | kit |
|---|---|---|
| period 2.8 ns met | yes | yes |
| worst setup slack, ORFS (ns) | +0.377 | +0.535 |
| worst hold slack (ns) | +0.291 | +0.293 |
| std cells / repair buffers / clock buffers | 408 / 56 / 5 | 430 / 72 / 9 |
| std cell area (um^2) | 6178 | 5893 |
| switching / leakage power | 0.521 mW / 1.027 uW | 0.525 mW / 1.050 uW |
| our layout re-timed with ours / with the kit's Liberty (ns) | +0.304 / +0.187 | kit layout, kit's: +0.497 |

The leakage now agrees within 2.2 % (the physical-only cells, decap among them, carry measured leakage since
`ttw.char.static`; the helper's run above had none there). Internal power is 0 in ours: `--no-power`.
