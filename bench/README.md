# Benchmark: characterisation speed

`python3 bench/bench_char.py` (from the repository root; it imports this tree's `ttw`, not an installed
one: before issue 22 it imported whatever `ttw` was installed) characterises sky130_fd_sc_hd__nor3_2 at tt_025C_1v80 on the kit's 7x7
grid (3 sensitising vectors, each one ngspice run holding its 7 input slews as 7 transients and its 7
loads as 7 instances, plus the function and pin-capacitance decks: 5 ngspice runs) from an empty cache with 1, 2 and 4 workers, reruns it warm,
and times the naive way (one ngspice process per (arc, slew, load) point, each loading the whole
combined library) on a subset, extrapolated per point. Everything is measured in one run and printed
as one table; results of a run are kept in `bench/results.txt`.

## Issue 22 figures (bench/results.txt, 2026-12-16, 8 cores, load average 17-21: shared with ~7 helpers)

`python3 bench/bench_char.py --seven --cold-start --workers 1 4` (run 1, 15:27-15:53 UTC) and
`--skip-nor3 --seven --workers 1 4` (run 2, 16:00-16:23 UTC, with the CPU-time split). Both outputs are
in bench/results.txt. The machine was saturated throughout (load 17-21 on 8 cores) and the kernel shares
CPU per session (`sched_autogroup_enabled = 1`): the benchmark's processes together got about 1.4 cores
whatever the worker count, so every wall-clock figure with 4 workers is the machine's, not the code's.

| measure | value | target |
|---|---|---|
| 6. timing decks of the seven cells at tt, summed ngspice time, fixed hold / settle stop (both forms in one pool batch, so under the same load) | 1.49x (run 1), 1.50x (run 2) | - |
| 6. tables, settle stop vs fixed hold, seven cells at tt (cell_rise, cell_fall, rise/fall_transition) | 11662 of 11662 values bit-identical (largest difference 0) | <= 0.01 % |
| 7. cold `ttw cell` nor3_2, -j 1, empty TTW_CACHE: wall before / after (3 paired whole-process runs) | 26.8 s -> 11.5 s median (ttw's own wall), paired ratio 0.44x | - |
| 7. the same, wall / floor (floor: ngspice's analysis time) | 3.6 before, 1.6 after (the paired runs); 1.81 in bench run 1 | 1.1 goal |
| 3'. speedup 1 -> 4 workers, seven cells, measured | 1.56x (run 1), 1.25x (run 2) | >= 3.8x |
| 3'. cores the 4 workers obtained (ngspice CPU s / wall) | 1.38 | 4 |
| 3'. ngspice CPU s, 1 / 4 workers (same decks) | 339 / 397 (+17 %) | - |
| 3'. longest-first schedule bound (deck CPU times of the 1-worker run) | 4.00x | - |
| 2'. wall / floor, seven cells, 1 / 4 workers (floor: ngspice's own clock) | 1.17 / 1.15 | <= 1.3 |
| 1. naive / ours, nor3_2, 1 worker (run 1) | 41.0x | >= 15x |

### 1. Settle-based stop of the timing transients

Since the follow-up of issues 19 / 22 the default is the DC-start form (`HOLD = "dc"`: each edge its own
transient from the DC operating point of its initial input state, stopped once settled); its study is
`bench/bench_dcstart.py` and reports/dc_start.md. The settle-stop form below is kept as `HOLD = "settle"`
(item 6 compares it with the fixed hold); every one of its several-slew decks logs ngspice's "breakpoint in
the past" note (a later slew's stop loses its time part; the seven cells' 60 decks at tt, 2026-12-16),
which left its values bit-identical there; `_fixed_hold_fallback` catches the decks that fail (a2111oi_0:
a stop met at a transient's last point leaves the pause pending for the next one, reports/dc_start.md).

Each slew's transient in a timing deck (`ttw/char/comb.py` `_settle_runs`) is the fixed plan's (same PWL,
same tstop, hence the same breakpoints and first step) with an ngspice `stop when time gt <end of the fall
ramp> when v(y0) gt|lt ... when v(y6) ...` before the `tran`: the run stops as soon as every output is
within `SETTLE_EPS` = 1e-3 x VDD of its level after the last edge, at the latest at the fixed hold's end.
Every time point before the stop is the fixed form's, so every delay and transition is bit-identical
(measured: all 11662 values of the seven cells at tt, twice; tests/test_cell.py checks nor3_2 and ebufn_4
on every deck build). The settle check stays: at the first hold's end as before, and 1 ps before the stop
(where the output is within 1e-3 VDD by construction, 50x inside the 5 % check); an output that never
settles runs to the cap and fails the check as before (retry with the hold x2, x4, then an error).

The first hold (between the rising and the falling edge) is NOT shortened. Measured on nor3_2 at tt:
stopping it once every output was within 1e-4 (1e-3) x VDD and starting the fall edge there left cell_fall
and fall_transition bit-identical but moved cell_rise by a median 0.29 % (0.46 %), worst 3.2 % (4.4 %),
and rise_transition by up to 4.2 % (4.9 %): the output has settled but the series stack's internal nodes
are still moving, and the fall edge starts from them. That is the same effect as the 3 % between a DC
start and a settled-edge start noted in the README; a shorter first hold is a change of the measured
quantity, not a speed-up, until that question is settled. So the gain is the second hold only: 1.5x less
ngspice time at tt. Beyond the bench (the same comparison as item 6, the two forms in consecutive 4-worker
batches, so noisier): sky130 nor3_2 + clkinv_8 at ss_n40C_1v28 2.28x (the fixed hold grows as
(1.8/VDD)^4 there, the settling does not), sg13g2 nor2_1 + ebufn_2 at typ_1p20V_25C 1.78x; every delay
and transition bit-identical in both. The whole matrix was not rerun (the machine was shared).

The timing decks' text changed, so their cache keys: the first run after this simulates every timing deck
again (the function, pin-capacitance, leakage and power decks are unchanged and still hit).
`comb.HOLD = "fixed"` renders the former decks (bench item 6 uses it).

### 2. Cold start

A cold run (empty TTW_CACHE) parsed the 12 MB shipped Liberty twice (facts, then power) before the
first timing deck. Now (`ttw/kit/libhdr.py`): until the whole-file entry is cached, the header comes from
the text before the first `cell (` group and each cell's facts / reference tables / power groups /
leakage from its own group, cut out and parsed alone (428 cells of sky130 hd tt and 89 of sg13g2 typ
compared with the whole-file parse, every field equal: tests/test_liberty.py); a whole-file parse, where
something needs all cells, fills facts, power and leakage at once. Cold nor3_2, -j 1: 26.8 -> 11.5 s
(paired ratio 0.44x, 3 pairs, load ~19); wall / floor 3.6 -> 1.6 (1.81 in bench run 1). What is left above the floor:
Python start-up and imports (~2 s under that load, sympy and liberty-parser among them), the structure and function
decks, ngspice start-up and model load per deck (0.23 s each, 7 decks), under the same load.

### 3. Scaling 1 -> 4 workers

Where it is lost, run 2: the 1-worker run got ~0.95 core (wall / CPU floor 1.06); the 4-worker run got
1.38 cores for 4 workers (wall / CPU floor 2.90) and its decks took 17 % more CPU for the same work (four
ngspice processes side by side, time-sliced with ~15 others). 1.25x = (1.38 / 0.95) x (339 / 397). The
code's own share: the deck mix allows 4.00x longest-first (no deck is long enough to make a tail: largest
clkinv_8 A->Y ~6 % of the total), the pool's wall / floor is the same with 1 and 4 workers (1.17 / 1.15 on
ngspice's clock, which counts waiting for a core), and the serial part is the function stage (4.3-4.6 s:
the 7 function decks, and with 4 workers the pool's start) plus ~1 s of Python. On an idle machine that
predicts ~4 x 0.96 (serial) / 1.17 (CPU growth if it is the same idle) = ~3.3x, or up to ~3.8x if the
17 % is time-slicing under load rather than four ngspice processes sharing caches; which one could not be
measured here. Not met: the >= 3.8x goal stays to be measured on a machine with 4 free cores; the
benchmark prints every factor above so that run can say which one holds.

### 4. dask.distributed

`tests/test_foundation.py::test_dask_cluster_liberty_byte_identical` starts `dask scheduler` and `dask
worker --nworkers 2 --nthreads 1` on 127.0.0.1 as README "Several machines" says, runs `ttw cell` of
clkinv_1 through it and through the local pool, each from its own empty cache, and compares the Liberty
files byte for byte (equal). The existing `test_dask_backend_matches_local_pool` compares raw measures on a
LocalCluster. Several hosts: README "Several machines: dask.distributed" (same ngspice and ttw, kit at
the same path, TTW_CACHE and TTW_OUT on a shared filesystem at the same path, one thread per worker).

### 5. The constraint search (session 8)

`python3 bench/bench_search.py [--pvt P] [--cells ...] [--forms bisect:10,bisect:30,secant:30]` runs every
constraint and pulse-width point of a cell sample (default dfxtp_1, dfrtp_1, dlxtp_1, dlclkp_1, sdfxtp_1,
dfbbp_1, plain netlists) under each search form (SEARCH:max step ps) and prints decks, probes, ngspice
CPU, transients, and each form's answers against the first form's. The bisection at 10 ps is the
reference for the step size; at 30 ps it is the form the new search replaced. Figures (bench/results.txt,
2026-12-17, 8 cores, this session's other runs on 2 of them):

| form (sky130 tt, 525 points) | transients a point | ngspice CPU | answers vs bisection at 30 ps | vs bisection at 10 ps |
|---|---|---|---|---|
| bisection, 30 ps (before) | 15.0 | 759 s | - | worst 1.71 ps, 2 over 1 ps |
| **search (predicted start, doubling steps, regula falsi), 30 ps** | **8.0** | **408 s (1.86x less)** | **worst 0.81 ps** | worst 1.51 ps, 11 over 1 ps |
| bisection, 300 ps | 15.0 | 482 s | - | worst 3.42 ps, 18 over 1 ps |
| search, 300 ps (not taken) | 8.4 | 271 s | - | worst 3.57 ps, 41 over 1 ps |

At ss_n40C_1v28 (dfxtp_1, dfrtp_1, dlxtp_1, 144 points, the timeline stretched 3.3x for the 5 ns slews):
search 10.9 transients a point against 17.0 (1.56x fewer, 1.53x less CPU), 140 of 141 answers within
1.48 ps of the bisection's (one pass margin with three zero crossings, README); a 300 ps step there moved
answers by a median 2.75 ps and up to 21.8 ps against the 10 ps reference: the search decks keep 30 ps.

## Earlier results (before issue 22; the machine idle except as noted in results.txt)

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
- **matrix run time**: the time goes into settled holds, sized for the weakest cell at the lowest supply
  (3 x ramp + 4 ns + 60 ns/pF x Cmax x (1.8/VDD)^4). Issue 22 ends the hold after the last edge once the
  outputs have settled (item 6, bit-identical); the hold between the two edges stays fixed because the
  fall-edge values depend on it beyond the outputs' settling (3-4 % on nor3_2, section 1 above). The
  matrix was not rerun in this session (the machine was shared by ~7 helpers).
