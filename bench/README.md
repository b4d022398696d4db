# Benchmark: characterisation speed

`python3 bench/bench_char.py` characterises sky130_fd_sc_hd__nor3_2 at tt_025C_1v80 on the kit's 7x7
grid (3 sensitising vectors, each one ngspice run holding its 7 input slews as 7 transients and its 7
loads as 7 instances, plus the function and pin-capacitance decks: 5 ngspice runs) from an empty cache with 1, 2 and 4 workers, reruns it warm,
and times the naive way (one ngspice process per (arc, slew, load) point, each loading the whole
combined library) on a subset, extrapolated per point. Everything is measured in one run and printed
as one table; results of a run are kept in `bench/results.txt`.

## Results (bench/results.txt, 2026-12-16, 8 cores, idle except as noted there)

| measure | value | target |
|---|---|---|
| 1. naive / ours, nor3_2, 1 worker | 56.9x (3.52 s/point naive, 147 points; ours 9.1 s) | >= 15x |
| 2. wall / floor, nor3_2, 1 / 2 / 4 workers | 1.28 / 1.55 / 1.79 | <= 1.3 |
| 2'. wall / floor, seven cells (74 runs), 1 / 2 / 4 workers | 1.07 / 1.07 / 1.07 | <= 1.3 |
| 3. speedup 1 -> 4 workers, nor3_2 | 2.42x | >= 3.5x |
| 3'. speedup 1 -> 4 workers, seven cells | 3.54x (see the note on the 1-worker run) | >= 3.5x |
| 4. warm rerun / cold, nor3_2 | 0.55 % | <= 2 % |
| 5. peak resident memory, whole benchmark | 1378 MB | - |
| matrix: 7 cells + 4 flavours, 5 corners, 4 VDDs + 16 kit PVTs (365 points) | 96.0 min, `ttw matrix -j 7`, 2825 ngspice runs, cold | - |

## Where the time went, and what was fixed (measured)

- ngspice start-up + model load: 0.23 s per process with the per-corner file (`Kit.corner_models`),
  3.7-4.3 s with `.lib combined/sky130.lib.spice tt`; analysis ~0.3 s per slew for nor3_2. With one
  process per (vector, slew) start-up was as long as the analysis (wall/floor 2.0). Fixed: all slews of a
  vector run in one process, the input PWL altered between transients (`cell.arc_deck_multi`); measured
  bit-identical to one process per slew on every value (tests/test_cell.py), so the off-grid error does
  not move. wall/floor with 1 worker: 2.0 -> 1.28 (nor3_2), 1.07 (seven cells).
- Scheduling: the pool now starts the longest decks first (`pool.deck_cost`), and the matrix sends all its
  points to the pool as one batch; per-PVT batches had waited on their slowest deck (90-300 s batches at tt
  with one clkinv_8 deck running alone).
- Python side: cache keys, deck rendering, joblib dispatch: small against the runs (warm rerun 0.05 s).

## Remaining distance

- **nor3_2 with 2 and 4 workers (wall/floor 1.55 / 1.79, speedup 2.42x)**: the job is now 5 runs, three of
  them the timing decks of equal cost, after the function deck that must finish first (it derives the
  vectors). Four workers cannot share three runs: wall >= one timing deck = 4/3 of the floor even with
  zero overhead. Splitting each vector's slews into more decks would add start-ups back (the 1-worker
  figure) and make the cache key depend on the worker count if chosen per run; it was not done. With
  more runs than workers (the seven cells, the matrix) the same code is at 1.07 and 3.54x.
- **matrix run time**: the time goes into settled holds. The hold after each edge is sized for the weakest
  cell at the lowest supply (3 x ramp + 4 ns + 60 ns/pF x Cmax x (1.8/VDD)^4), at a 30 ps max step (5 ps
  for the three-state decks, needed for 5 % on the disable tables): at 1.2-1.4 V the ebufn_4 and clkinv_8
  decks take 150-250 s of analysis each, most of it after the outputs have settled. A per-cell hold from a
  first short run (settling is already checked and retried with a longer hold when it fails) is the next
  step; not done.
