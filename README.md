# thresholdtablewatch (`ttw`)

A characterisation bench for sky130 standard cells and devices: SPICE deck templates rendered in
Python, run by ngspice in batch with `.measure`, through a joblib pool, cached by content; NLDM Liberty
that OpenSTA and Yosys read; the error against the kit's own tables measured and printed for every arc.

## Set-up on a fresh machine: two commands

```sh
make demo    # installs (pip, from pyproject.toml) and characterises sky130_fd_sc_hd__clkinv_8 at
             # tt_025C_1v80, writes out/lib/tt_025C_1v80/*.lib and prints the error against the kit
make test    # installs and runs the test suite (this is what .ci/run calls)
```

Needs what the `chip` machine kind has on PATH: ngspice (45), OpenSTA (`sta`), Yosys, and the kit under
`$PDK_ROOT` (default `/opt/pdk`, kit `sky130A`). Python 3.11. Every mission package is served by PyPI
and used as named: numpy, scipy, pandas, lmfit, joblib, liberty-parser, pytest (plus matplotlib for
plots, sympy for minimal sum-of-products, dask[distributed] for the cluster backend).

## The pipeline, one module per stage

| stage | module | what |
|---|---|---|
| kit | `ttw/kit.py` | each kit as data (`KitSpec`): model sections per corner, supplies, device classes, netlist, shipped Liberty names, run-time set-up; sky130A and ihp-sg13g2 |
| deck templates | `ttw/decks/*.sp` | SPICE templates (`${name}` placeholders); the rendered deck is what runs and is hashed |
| runner | `ttw/runner.py` | `ngspice -b`, one thread per process, `.measure` parsing, every failure an error naming the deck |
| cache | `ttw/cache.py` | one JSON file per run, key = deck + ngspice version + every included file's bytes |
| pool | `ttw/pool.py` | joblib (loky) `-j N`, or `--dask SCHEDULER` (joblib's Dask backend), progress, resume |
| devices | `ttw/fitting.py`, `ttw/device.py` | Id-V sweeps, the first document's model fitted (lmfit), SS, playback |
| cells | `ttw/cell.py` | function and arcs derived by simulation, NLDM tables, pin capacitance |
| Liberty | `ttw/libhdr.py`, `ttw/liberty.py` | shipped header facts (liberty-parser); writer, reader, merge |
| checks | `ttw/checks/`, `ttw/compare.py`, `ttw/diff.py`, `ttw/fault.py`, `ttw/paths.py` | OpenSTA / Yosys reads and mapping, error against the kit and off-grid, regression diff and planted faults, paths with SPEF vs ngspice, SDF |
| leakage | `ttw/leakage.py` | leakage power per input state (DC operating point, every pg pin) into Liberty `leakage_power` / `cell_leakage_power`; stacks: Vx and stacking factor X vs VDD; kit comparison |
| FO4 / matrix | `ttw/fo4.py`, `ttw/matrix.py`, `ttw/matrix.toml` | FO4 chains per device flavour; the corner x VDD matrix (a config file) |
| energy | `ttw/energy.py`, `ttw/decks/energy_*.sp`, `tests/cases/ripple4_*.v` | energy per addition vs VDD of a ripple adder from hd cells, minimum-energy supply per corner (`reports/energy.md`) |
| extraction | `ttw/extract.py`, `ttw/tcl/` | Magic extraction + netgen LVS; `ttw cell --netlist extracted` |

`ttw --help` lists the commands (`device`, `cell`, `fo4`, `matrix`, `energy`, `leakage`, `compare-kit`, `diff`, `fault`); PVT names are the
kit's (`tt_025C_1v80`, `ss_100C_1v60`, ...). `make merge` merges each `out/lib/<pvt>/` into one library.

## Second kit: IHP sg13g2

`--kit ihp-sg13g2` (alias `sg13g2`) on `cell`, `device`, `fo4`, `compare-kit`, `fault`; `ttw sample`
(`make sg13g2`) runs the kit's sample end to end (eight cells and the lv / hv FO4 inverters at the six
shipped PVTs, OpenSTA / Yosys reads, kit comparison, off-grid, FO4 vs STA). The kit is described in
`ttw/kit.py` (`SG13G2`): PSP 103.6 models through OSDI, sections `mos_<corner>` of
`cornerMOSlv.lib` and `cornerMOShv.lib` in one per-corner fast file; supplies VDD / VSS; W/L in
metres. A sg13g2 deck carries a `* ttw runtime: ihp-sg13g2 <PDK_ROOT>` line: the runner then copies
the kit's `.spiceinit` (the OSDI loads, plus `set num_threads=1` and, as comments, the sha256 of each
OSDI binary, so the cache key covers them) beside the deck and sets PDK_ROOT / PDK. sky130 decks carry
no such line and run exactly as before. PVT names are the kit's (`typ_1p20V_25C`, `fast_1p32V_m40C`,
`slow_1p08V_125C`, ...). Results: `reports/sg13g2.md`.

## Fast model loading

`.lib combined/sky130.lib.spice tt` makes every ngspice process parse the whole library (measured here:
3.7-4.3 s per process). `Kit.corner_models(corner)` writes, into the cache folder (never the
repository), a file holding only that section's lines with its `.include` paths made absolute: 0.23 s per
process, with bit-identical `.measure` results (`tests/test_foundation.py::test_fast_models_bit_identical`).

## Cache

`$TTW_CACHE` (default `~/.cache/ttw`): `models/` (per-corner files), `liberty/` (header facts parsed
once from a shipped Liberty), `results/` (one JSON per ngspice run). A folder of small files rather than
SQLite: each entry is written once through a temporary file and an atomic rename, so any number of
pool or Dask worker processes write without a lock and no reader ever sees half an entry; it also works
on a shared filesystem for a Dask cluster, where SQLite locking does not. Each entry carries a checksum
of its value: a corrupt or truncated entry is detected, discarded and re-run. Failed runs are never
stored. Generated decks and ngspice logs go to `$TTW_OUT/decks` (default `out/`, git-ignored).

## Reports and benchmark

Short committed reports are in `reports/` (device fingerprints, accuracy against the kit, extracted vs
plain, a sample diff); a small Liberty sample in `samples/`; `python3 bench/bench_char.py` prints the
speed ratios (see `bench/README.md`). The test run ends with a "landing gate summary" table: each check,
its figure, its bar, pass / FAIL / FAIL (known: a measured miss documented in the test).

## Measuring conventions

- Delay 50 % in to 50 % out; transition 20-80 % (thresholds and `slew_derate_from_library` read from
  the shipped header). The input is a linear ramp whose 20-80 % time is the table's slew, so its full
  swing lasts slew / 0.6.
- `three_state_disable`: time from the enable pin's 50 % crossing until the output has moved 10 % of
  VDD, pulled by 10 kOhm to the opposite rail through a switch that closes when the enable pin passes
  50 %; cell_rise is 0 -> Z, cell_fall is 1 -> Z, as OpenSTA reads them.
- One timing deck per (cell, arc vector, PVT): the seven loads are seven instances, the seven input
  slews are seven transients in one ngspice process (`alter` of the input PWL between them), so the
  process start-up and model load are paid once per vector. Measured bit-identical to one process per
  slew (tests/test_cell.py::test_multi_slew_deck_bit_identical). Max time step 30 ps; 5 ps for the
  three-state decks (the 30 ps step put 5 % of noise on the disable tables; measured in ttw/cell.py).
- Pin capacitance by charge integration of the input source over a full ramp, rising and falling.
- Leakage: one DC operating point per input state (outputs open), P = VDD x (I(VPWR) + I(VPB)), written
  as one `leakage_power` per state (`when`, `related_pg_pin : "VPWR"`: VPB is VPWR's bias pin; OpenSTA
  ignores groups related to VPB), `cell_leakage_power` = the mean over equiprobable states (the kit's
  rule). `gmin=1e-18` (ngspice's default 1e-12 S alone exceeds a cell's leakage). reports/leakage.md.
