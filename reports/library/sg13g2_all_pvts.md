# sg13g2: every cell at every shipped PVT (issue 22; session 8)

`ttw library --kit sg13g2 --pvt P --no-power -j 8` for each PVT in turn, one result cache, cold at the start of
the first (typ_1p20V_25C), on an 8-core machine (the first PVTs beside nothing else; fast_1p32V_m40C and
slow_1p08V_125C again after the structure-deck retry of commit 1a23367, their cells' other decks from the cache).
Each PVT's Liberty of every cell against the kit's shipped Liberty of the same PVT, point for point on the
kit's grid (median |ours/kit - 1| per table, bar 25 %), plain netlists (sg13g2 ships no layout views Magic
extracts), kit grids, no internal power. Code: session 8 (search with predicted first points; the structure
retry from 1a23367 on the re-runs and on the PVTs after it). Every number from this project's ngspice-45 runs.

| PVT | cells written / asked | failed | tables within 25 % / judged | median of medians | combinational + three-state within / judged | sequential within / judged | OpenSTA / Yosys | ngspice CPU s (every deck) | wall min | report |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 83 / 84 | 1 (antennanp) | **839 / 867** | 2.8 % | 520 / 526 | 319 / 341 | 0 warnings / 0 warnings | 12979 | 31.2 | [sg13g2_typ.md](sg13g2_typ.md) |
| typ_1p50V_25C | 83 / 84 | 1 (antennanp) | **844 / 867** | 2.5 % | 523 / 526 | 321 / 341 | 0 warnings / 0 warnings | 13097 | 34.1 | [sg13g2_typ_1p50V_25C.md](sg13g2_typ_1p50V_25C.md) |
| fast_1p32V_m40C | 83 / 84 | 1 (antennanp) | **839 / 867** | 2.9 % | 520 / 526 | 319 / 341 | 0 warnings / 0 warnings | 12486 | 14.4 | [sg13g2_fast_1p32V_m40C.md](sg13g2_fast_1p32V_m40C.md) |
| fast_1p65V_m40C | 83 / 84 | 1 (antennanp) | **844 / 867** | 2.8 % | 523 / 526 | 321 / 341 | 0 warnings / 0 warnings | 12878 | 27.9 | [sg13g2_fast_1p65V_m40C.md](sg13g2_fast_1p65V_m40C.md) |
| slow_1p08V_125C | 83 / 84 | 1 (antennanp) | **844 / 867** | 2.4 % | 520 / 526 | 324 / 341 | 0 warnings / 0 warnings | 12277 | 20.2 | [sg13g2_slow_1p08V_125C.md](sg13g2_slow_1p08V_125C.md) |
| slow_1p35V_125C | not run (session time) | | | | | | | | | |

5 of the 6 PVTs in this session (slow_1p35V_125C not run: session time).
Cost: 12277-13097 s of ngspice CPU per PVT (3.4-3.6 core-hours);
wall on 8 workers cold 25.4-31.2 min (typ_1p50V_25C 34.1 min beside the two re-runs on 2 more processes); the
sequential stage is 85-89 % of the CPU (a PSP transient costs 0.43-0.52 s, a sky130 one 0.15 s). The
re-runs' wall is mostly cache look-ups and is not a cold figure (fast_1p32V_m40C cold: 25.4 min;
slow_1p08V_125C cold: 27.5 min).

Cells not done:
- `sg13g2_antennanp` at every PVT: the kit's `dantenna` diode card stalls ngspice 45 (120 s limit of the static
  decks; at fast_1p32V_m40C "timestep too small" instead); reports/library.md.
- before commit 1a23367, `sg13g2_sdfrbpq_1` (fast_1p32V_m40C) and `sdfrbpq_2` (slow_1p08V_125C): the structure
  deck's second walk stopped with "timestep too small" at ngspice's default tolerances; the deck now runs again
  at reltol 3e-5 and a 20 ps step, and the re-runs above wrote both cells (sdfrbpq_1: the kit's scan flop with
  clear, 227 s for that deck).

The 7-cell sample at all six PVTs of session 7 is reports/library/sg13g2_pvts.md.
