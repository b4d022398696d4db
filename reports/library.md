# The whole library against the kits (issue 22): sky130 hd every cell at tt, every family, every PVT on a sample; sg13g2 every cell at several PVTs and a sample at every PVT

`ttw library` (ttw/flows/library.py; README "The whole library") characterises a kit's cells from the kit's
netlists, writes one Liberty per cell and one merged library per PVT, reads it in OpenSTA and Yosys,
and compares every table with the kit's shipped Liberty of the same PVT, point for point on the kit's
grid (median |ours/kit - 1| per table, bar 25 %; ttw.check.compare), and leakage state by state. Every
number is from this project's ngspice-45 runs; the shipped Liberty gives interface facts (area, pins,
pg_pins, declared functions / ff / latch / statetable groups to check ours against) and is the reference.
Kit grids, plain netlists, no internal power (`--no-power`) in these runs. Full per-run reports (per table
type, per family, leakage, every cell not done with its stage and reason, run cost per stage) beside this file:

| kit, PVT | cells asked | written | failed | tables judged | within 25 % | median of table medians | OpenSTA / Yosys | report |
|---|---|---|---|---|---|---|---|---|
| **sky130 hd, tt_025C_1v80, every cell** (2026-12-17, session 8, the code of 20a2784: the new constraint search; cold) | 428 | **427** | 1 | 6116 | **5051 (82.6 %)** | 16.2 % | 0 warnings / 0 warnings | [sky130_tt_all.md](library/sky130_tt_all.md) |
| same, combinational + three-state (344) / sequential (63 flops, latches, clock gates) | | | | 4662 / 1454 | 4268 (91.5 %) / 783 (53.9 %) | | | |
| (session 7, the code of 10ba33d: the bisection; its report replaced by the line above) | 428 | 427 | 1 | 6116 | 5050 | 16.3 % | 0 / 0 | |
| sky130 hd, tt, `--families` (one cell per family: 158 of 428; c62da72's code) | 158 | 157 | 1 | 2347 | 1902 (81.0 %) | 15.9 % | 0 / 0 | [sky130_tt_families.md](library/sky130_tt_families.md) |
| sky130 hd, tt, `--families` **with internal power** (d0e16fc's code) | 158 | 157 | 1 | 3107 | 2349 (75.6 %) | | 0 / 0 | [sky130_tt_families_power.md](library/sky130_tt_families_power.md) |
| same, internal_power rise_power / fall_power tables (plain netlists) | | | | 380 / 380 | 313 (16.3 %) / 134 (33.6 %) median of medians | | | |
| sky130 hd, tt, Magic-extracted netlists, a sample of cells over the bar (session 6) | 8 | 7 | 1 | 160 | 150 (93.8 %) | | 0 / 0 | [sky130_tt_extracted_sample.md](library/sky130_tt_extracted_sample.md) |
| sky130 hd, **all 16 shipped PVTs**, a 9-cell sample (6 combinational / three-state, dfxtp_1, conb_1, decap_3) | 9 x 16 | see the report | | | | | 0 / 0 at every PVT | [sky130_pvts.md](library/sky130_pvts.md) |
| sg13g2, typ_1p20V_25C, every cell (session 8's code, cold; session 6's gave the same counts) | 84 | **83** | 1 | 867 | **839 (96.8 %)** | 2.8 % | 0 warnings / 0 warnings | [sg13g2_typ.md](library/sg13g2_typ.md) |
| sg13g2, **every cell at 5 of the 6 shipped PVTs** (session 8; slow_1p35V_125C not run) | 84 per PVT | **83 at each** | 1 (antennanp) | 867 per PVT | **839-844** | 2.4-2.9 % | 0 / 0 at each | [sg13g2_all_pvts.md](library/sg13g2_all_pvts.md) |
| same, combinational + three-state (58) / sequential (16) | | | | 526 / 341 | 520 / 319 | | | |
| sg13g2, **all 6 shipped PVTs**, a 7-cell sample (inv_1, nand2_1, a21oi_1, ebufn_2, the latch dlhq_1, tiehi, decap_4) | 7 x 6 | 42 | 0 | 47 per PVT | 45-46 per PVT | 2.3-3.2 % | 0 / 0 at every PVT | [sg13g2_pvts.md](library/sg13g2_pvts.md) |

The whole-library run: the larger drives add 270 cells to the families and 3769 tables; 3148 of them within
the bar (83.5 %), about the families' share. Per table type, every cell (sky130_tt_all.md): cell_rise
1077 / 1177 (median of medians 15.5 %), cell_fall 1054 / 1177 (16.2 %), rise_transition 1095 / 1177,
fall_transition 1087 / 1177; the constraint and clock-to-output tables of the plain-netlist flops as in the
family run (setup_rising rise 11 / 107, hold_rising rise 1 / 107: the rows `kit-median-seq-plain` and the
setup offset rows); three_state_disable 23 / 26 (cell_fall 11 / 13, cell_rise 12 / 13; the row
`disable-rule`).

## Leakage against the kit (sky130 tt, every cell)

Per state (combinational: every input vector; flip-flops and latches: every input vector and Q, each state
set by a transient and solved at DC from there, ttw.char.seqleak), the ratio ours / kit with the kit's `when`
matched as a function (a factor: the states differ from the kit's by the pfets' GIDL, reports/leakage.md):
combinational 344 cells, 4524 states all matched, median of the cells' median ratios 1.35, 255 cells within
x2; sequential 63 cells, 1660 states all matched, 1.64, 55 within x2 (cell_leakage_power ours / kit 0.97-2.4);
the six clock gates (dlclkp, sdlclkp) have no leakage groups (no stored state a pin shows; said in the
report). sg13g2 at every PVT of its sample: 0.96-0.99 (reports/library/sg13g2_pvts.md); the latch dlhq_1 and
the flop dfrbp_1 at typ every state 0.92-0.95 (tests/test_seqleak.py).

## Why tables are over the bar: plain against extracted on the same cells (measured)

The kit's plain netlists carry no diffusion geometry and no wiring. On seven of the sky130 cells over the
bar (mux4_1, fah_1, fahcon_1, dlygate4sd1_1, nor2_1 and the flops dfsbp_1, sdfrtn_1), the same tables
with `--netlist extracted` (Magic + netgen LVS, ttw.char.extract):

| cell | plain: within / tables, median, signed median | extracted: within / tables, median, signed median |
|---|---|---|
| dfsbp_1 | 8 / 21, 30.0 %, -29.1 % | 19 / 21, 6.5 %, +1.5 % |
| sdfrtn_1 | 6 / 23, 34.6 %, -32.7 % | 16 / 23, 16.6 %, -2.1 % |
| fah_1 | 19 / 36, 24.1 %, -24.1 % | 36 / 36, 3.2 %, +1.0 % |
| fahcon_1 | 24 / 36, 20.6 %, -19.9 % | 35 / 36, 4.6 %, +1.8 % |
| mux4_1 | 18 / 32, 22.4 %, -22.4 % | 32 / 32, 10.0 %, +10.0 % |
| dlygate4sd1_1 | 3 / 4, 18.8 %, -18.8 % | 4 / 4, 9.1 %, +9.1 % |
| nor2_1 | 8 / 8, 10.3 %, +0.6 % | 8 / 8, 10.5 %, +10.4 % |
| **all seven** | **86 / 160** | **150 / 160** |

So most misses are the netlist, not the method (unmet row `kit-median-plain-tt`, measured in CI on dlygate4sd1_1): plain tables are fast by 19-33 % (signed), extracted
ones land within a few % in median. The rest, by kind (the unmet rows that measure them in CI):
sequential constraint tables of plain netlists (`kit-median-seq-plain`; with extracted netlists the
setup / hold offset of `kit-median-seq-setup`, `kit-median-dfrtp1-setup`, `kit-median-dlclkp1`), the
min_pulse_width conventions (`kit-median-seq-mpw`), the three-state disable rule (`disable-rule`:
einvn_1 / ebufn_1 / einvp_1 here; sg13g2 ebufn_2 / 4 / 8 1 -> Z, its 3 of 28 misses), sg13g2 lgcp_1's hold and
high pulse (`kit-median-sg13g2-lgcp1`), and sedfxbp_1's extracted DE hold probe, which finds no violating end
at x = -0.9 ns (the cell not done in the extracted sample; listed in its report).

## Cells the bench could not do (each listed in its report with the stage and the reason)

- sky130 `lpflow_lsbuf_lh_isowell_4`: its output reads mid-supply at both input levels in the kit's
  netlist (our function 0 / three_state 1 against the kit's A): the isolated-well level shifter's pull-down
  ends at node a_424_82#, which the plain netlist reaches only through A-gated devices; not simulatable as
  shipped. The layout says where it should end: Magic's extraction of the cell's layout puts those four
  pull-down nfets and the A-gated ones on VGND (a_424_82# does not exist there), and netgen LVS of the layout
  against the kit netlist fails (3 bad nets, 2 bad devices), so `--netlist extracted` refuses it too
  (measured 2026-12-16; the kit's netlist, not the bench, is at fault).
- sg13g2 `antennanp`: the kit's `dantenna` diode card never finishes in ngspice 45 (time step collapse at
  the end of the input ramp; runs at once without its tt, or its soft breakdown, or its rs); it fails after
  the static decks' 120 s limit (ttw/char/static.py).

## Coverage added for the library run (session 6; session 7 below)

Cells without arcs (physical-only: decap, diode, bleeder, fill, antenna, bus holder; tie cells: conb,
macro_sparecell, tiehi / tielo), the lpflow supplies (KAPWR, LOWLVPWR, VPWRIN at VDD as every shipped
voltage_map says), `.subckt` headers continued on `+` lines, diode_2's perimeter / area units,
macro_sparecell's sub-cells; latches with clear, precontrol clock gates (GATE | SCE), a second structure
walk where the first leaves a combination unseen, a data pin that only looked forcing, the kit's optional
tables (release, pulse widths, non_seq) only where it has the grid; a timing deck whose settle-stop run
fails is run again with the fixed hold (a2111oi_0).

## Added in session 7

- flip-flop and latch leakage per state (above); `ttw cell` routed by the kit's facts as the library run
  (einvn_8 was refused by the structure deck; tie and physical-only cells now go to ttw.char.static);
- a min_pulse_width probe whose zero-width pulse already passes is the table's floor (sky130 dfxtp_1 CLK
  high at 1.5 ns, ff_n40C_1v95, had failed the cell);
- a probe whose violating end passes is run again on a 2x timeline (dfxtp_1 hold fall at a 5 ns data
  slew, ss_n40C_1v28: -3.237 ns, just past the first bracket's -3.0 ns, had failed the cell);
- timing decks from the DC operating point of each edge's initial input state (reports/dc_start.md) and the
  2 kOhm / 8 % disable rule (reports/tristate_disable.md);
- the matrix config takes shell patterns and `@families`; `ttw library --dask` byte-identical to the local
  pool (test).

## What CI keeps of the library (the sample, within its 60-minute budget)

The whole-library runs above are not in CI (55 min on 8 cores for sky130 at tt). `make test` runs, cold, on 2
cores (session 8: 233 passed, 16 xfailed in 18 min 55 s): the routes of every cell of both kits at their
typical PVT (interface facts only, tests/test_library.py); `ttw library` on inv_1, buf_1 (a planted netlist
fault: the failure is a report line naming its deck), conb_1 and decap_3 (written, merged, OpenSTA / Yosys
zero warnings, inv_1 within the bar); the same command on clkinv_1 and conb_1 through a dask.distributed
cluster on loopback, byte-identical to the local pool (tests/test_foundation.py); five static cells; the
constraint search against the bisection on dfxtp_1 (tests/test_search.py); the sequential cells of
tests/test_seq.py and tests/test_seq_cells.py (dfxtp_1, dfrtp_1, dlxtp_1, dlclkp_1, the second-step flops,
sg13g2 dfrbp_1 / dlhq_1 / lgcp_1), the leakage per state (tests/test_seqleak.py); and the library's unmet rows
on one cell each (dlygate4sd1_1, buf_1 power).

## Cost and speed (issue 22's targets; bench/results.txt, bench/bench_library.py)

- **sky130 hd, every cell at tt, session 8** (428 cells, kit grid, no power, cold, 8 workers, the machine
  otherwise idle): **wall 55.2 min** (3313 s for the PVT; 58 min 8 s for the whole process, of which the
  report stage took 174 s, fixed since: when_key), **25 195 s of ngspice CPU = 7.0 core-hours**, floor on 8
  cores 52.5 min, **wall / floor 1.05**. By stage: sequential (clock-to-output, searches, pin capacitance)
  14 406 s = 57 %, combinational timing 9 026 s = 36 %, flip-flop leakage 933 s, structure 532 s, function
  295 s. Against session 7's 43 248 s: 1.72x less CPU, the sequential stage 2.03x (the search 1.86x on a
  sample, bench/bench_search.py; the rest is the machine: session 7's run shared its cores with load 10-20).
  The target of 15 min cold is **not met (3.7x)**.
- sky130 hd, every cell at tt, session 7: **43 248 s = 12.0 core-hours** (sequential searches
  29 184 s = 67.5 %, combinational timing 12 006 s = 27.8 %, flip-flop leakage 1 114 s, structure 663 s);
  the same library with the timing decks of the start of that session (settle form): 52 283 s (timing
  22 153 s). Its first whole-library run took 2 h 09 min wall for the 35 401 s of decks it ran itself (the
  families' were cached): 7 workers, wall / floor 1.53, the machine shared with the PVT samples and a helper.
- sky130 families at tt: 17 886 s cold at the start of the session (wall 55.5 min on 8 workers, shared after
  its first quarter; wall / floor 1.49), 15 668 s with this session's decks (structure decks 2 000 -> 289 s,
  timing 4 924 -> 2 870 s; plus 523 s of the new leakage).
- The sequential searches were 15 transients per constraint point (reference, violating end, 12 bisection
  rounds from a 3.5 ns bracket to 1 ps, final check). Since session 8 a point starts from its table
  neighbours' answers and ends by regula falsi: 8.0 transients a point on six cells at tt (README,
  bench/bench_search.py). What is left: the sequential stage is still 57 % of the CPU (the first point of
  each table and the table's edges, predicted from one neighbour only, take 9-10 transients; the interior
  points 6); a 300 ps max step would save 1.6x more at tt but moved ss answers by up to 21.8 ps (not
  taken); combinational timing is 36 %.
- Internal power in the library run (families at tt): the power decks cost 8 674 s of ngspice CPU, 3.0x the
  families' timing decks (fixed windows, one instance per load with its own supplies); fall_power is the
  weak table type with plain netlists (134 / 380 within; session 6's extracted single-output sample met the
  bar on 41 / 44, rows `power-when-less-mean`, `power-multi-output`); not re-measured extracted here (row
  `power-plain-library`, measured in CI on buf_1).
- sg13g2 every cell at typ: 12 979 s (3.6 core-hours) in session 8, 31.2 min wall on 8 workers (session 6: 31 444 s);
  the other PVTs 12 277-13 097 s each (reports/library/sg13g2_all_pvts.md); the sequential stage is 85-89 % of it
  (PSP transients cost 0.43-0.52 s each). The PVT sample above 278-386 s per PVT.
- Cache and resume: every run above re-used every finished deck of the runs before it (the refresh of the
  whole library after the DC-start merge ran only the new timing decks and the leakage decks: 3 400 of 8 972).
