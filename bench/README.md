# Benchmark: characterisation speed

`python3 bench/bench_char.py` characterises sky130_fd_sc_hd__nor3_2 at tt_025C_1v80 on the kit's 7x7
grid (3 sensitising vectors x 7 input slews = 21 timing decks, 7 loads each, plus the function and
pin-capacitance decks: 23 ngspice runs) from an empty cache with 1, 2 and 4 workers, reruns it warm,
and times the naive way (one ngspice process per (arc, slew, load) point, each loading the whole
combined library) on a subset, extrapolated per point. Everything is measured in one run and printed
as one table; results of a run are kept in `bench/results.txt`.

## Where the time goes (measured)

- ngspice start-up + model load: 0.23 s per process with the per-corner file (`Kit.corner_models`),
  3.7-4.3 s with `.lib combined/sky130.lib.spice tt`. A file holding only the FET subcircuits a deck
  uses loads in 0.14 s (same results): the remaining start-up is ngspice itself, not the models, so that
  pruning was not adopted.
- analysis: 0.28 s per nor3_2 deck on average (ngspice's "Total analysis time").
- Python side: cache keys, deck rendering, joblib dispatch: ~0.08 s per run cold; a warm rerun of
  nor3_2 takes 0.04 s (the cache key now scans each model file once per process; it was 1.2 s).

## Remaining distance

- **wall / floor <= 1.3** is missed (2.0 with 1 worker): each run spends about as long starting ngspice
  and loading models (0.23 s) as it spends in analysis (0.28 s). Closing it needs several grid points
  per process, e.g. three input slews per deck as separate instances. That changes the time points of
  each circuit (the union of the units' breakpoints), so the off-grid check (single-slew decks) would
  compare slightly different numerics; it was not done in this session.
- **speedup 1 -> 4 workers >= 3.5x**: measured 2.4x while another 4-process job ran on the 8 cores
  (~3 cores free); nor3_2 has only 23 runs of unequal length, so the tail limits it as well.
