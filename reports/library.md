# The whole library against the kits (issue 22): sky130 hd every family at tt, sg13g2 every cell at typ

`ttw library` (ttw/flows/library.py; README "The whole library") characterises a kit's cells from the kit's
netlists, writes one Liberty per cell and one merged library per PVT, reads it in OpenSTA and Yosys,
and compares every table with the kit's shipped Liberty of the same PVT, point for point on the kit's
grid (median |ours/kit - 1| per table, bar 25 %; ttw.check.compare). Every number is from this
project's ngspice-45 runs; the shipped Liberty gives interface facts (area, pins, pg_pins, declared
functions / ff / latch / statetable groups to check ours against) and is the reference. Kit grids, no
internal power (`--no-power`) in these runs. Full per-run reports (per table type, per family, every
cell not done with its stage and reason, run cost) beside this file:

| kit, PVT | cells asked | written | failed | tables judged | within 25 % | median of table medians | OpenSTA / Yosys | report |
|---|---|---|---|---|---|---|---|---|
| sky130 hd, tt_025C_1v80, `--families` (one cell per family: 158 of 428) | 158 | **157** | 1 | 2347 | **1900 (81.0 %)** | 15.9 % | 0 warnings / 0 warnings | [sky130_tt_families.md](library/sky130_tt_families.md) |
| same, combinational + three-state cells (118) | | | | 1622 | 1512 (93.2 %) | | | |
| same, sequential cells (33: flops, latches, clock gates, plain netlists) | | | | 725 | 388 (53.5 %) | | | |
| sky130 hd, tt, Magic-extracted netlists, a sample of cells over the bar | 8 | 7 | 1 | 160 | 150 (93.8 %) | | 0 / 0 | [sky130_tt_extracted_sample.md](library/sky130_tt_extracted_sample.md) |
| sg13g2, typ_1p20V_25C, every cell | 84 | **83** | 1 | 867 | **839 (96.8 %)** | 2.8 % | 0 warnings / 0 warnings | [sg13g2_typ.md](library/sg13g2_typ.md) |
| same, combinational + three-state (58) / sequential (16: flops with clear / preset, scan, latches with reset, both clock gates) | | | | 526 / 341 | 520 / 319 | | | |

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
  shipped (left alone).
- sg13g2 `antennanp`: the kit's `dantenna` diode card never finishes in ngspice 45 (time step collapse at
  the end of the input ramp; runs at once without its tt, or its soft breakdown, or its rs); it fails after
  the static decks' 120 s limit (ttw/char/static.py).

## Coverage added for the library run (this session)

Cells without arcs (physical-only: decap, diode, bleeder, fill, antenna, bus holder; tie cells: conb,
macro_sparecell, tiehi / tielo), the lpflow supplies (KAPWR, LOWLVPWR, VPWRIN at VDD as every shipped
voltage_map says), `.subckt` headers continued on `+` lines, diode_2's perimeter / area units,
macro_sparecell's sub-cells; latches with clear, precontrol clock gates (GATE | SCE), a second structure
walk where the first leaves a combination unseen, a data pin that only looked forcing, the kit's optional
tables (release, pulse widths, non_seq) only where it has the grid; a timing deck whose settle-stop run
fails is run again with the fixed hold (a2111oi_0).

## Cost and speed (issue 22's targets; bench/results.txt)

- sky130 families at tt (158 cells, kit grid, no power): 2397 decks looked up, **17 110 s of ngspice
  CPU** (4.75 core-hours, from the cache entries' own CPU times, whichever of the interrupted and resumed
  runs made them); at best 36 min on 8 cores. The whole hd library at tt is more (the larger drives have
  more fingers): the target of 15 min on 8 cores cold is **not met**, by a factor of several; the runs here
  shared the 8 cores with two other sessions (load 10-20), so no clean wall time was taken.
- sg13g2 every cell at typ (84 cells, kit grid, no power): 1098 decks looked up, **31 444 s of ngspice CPU**
  (8.73 core-hours, PSP through OSDI: each deck costs several times a sky130 one); at best 66 min on 8 cores.
- Cache and resume: the library runs above were interrupted and restarted several times (code fixes); every
  restart re-used every finished deck (0 lost), as the cache keys promise.
