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

## Layout: one package per pipeline stage

Each package imports only the packages above it in this table (`tests/test_layout.py` fails on any import
against this order and on any import circle, imports inside functions included).

| package | what lives there |
|---|---|
| `ttw/errors.py` | the exception types every stage raises (one-line messages naming file, cell, pin or deck) |
| `ttw/kit/` | each kit as data (`spec.py`: `KitSpec`, `Kit`, sky130A and ihp-sg13g2), cell netlists (`netlist.py`: pins, transistors, SPICE numbers, instance lines), PVT names and thresholds (`pvt.py`), the shipped Liberty's header facts and reference tables (`libhdr.py`), its index grids per arc (`grids.py`), units (`units.py`), function strings (`logic.py`) |
| `ttw/decks/` | SPICE templates (`*.sp`, `${name}` placeholders; `seq_func` / `seq_c2q` / `seq_search` for sequential cells) and `render` / `pwl`: nothing here runs or parses; the rendered deck is what runs and what is hashed |
| `ttw/run/` | `runner.py` (`ngspice -b`, one thread per process, every failure an error naming the deck), `cache.py` (one JSON file per run, key = deck + ngspice version + every included file's bytes), `pool.py` (joblib `-j N`, or `--dask SCHEDULER`, progress, resume); knows decks as text, nothing of cells |
| `ttw/measure/` | ngspice `.measure` results -> values: delays, transitions and the settle check (`timing.py`), logic levels (`levels.py`), capacitance from charge (`charge.py`), sequential decks: output samples, clock-to-output tables, constraint-search results (`seq.py`) |
| `ttw/char/` | what is characterised: `comb.py` (function derived by simulation, sensitising vectors, arcs, timing decks, NLDM tables, the batch), `seq.py` (flip-flops and latches: structure by simulation checked against the kit's ff / latch group, clock-to-output, setup / hold / recovery / removal by bisection in one .control loop per deck, min_pulse_width), `tristate.py` (the disable measurement), `pincap.py`, `leakage.py` (per state, stacks), `device.py` + `fitting.py` (Id-V sweeps, the first document's model), `flavours.py` + `fo4.py` (FO4 inverters and chains), `energy.py` (energy per addition), `extract.py` (Magic + netgen LVS; Tcl in `char/tcl/`) |
| `ttw/liberty/` | the typed model (`model.py`: `Library`, `Cell`, `Pin` (with `clock`), `PgPin`, `TimingArc` (any timing_type, constraint tables, a comment), `Table` with its own grid, `LeakageState`, `Sequential` (ff / latch group)), the builder from characterisation results (`builder.py`: worst case over vectors, conditional arcs, pins, leakage), `reader.py` (liberty-parser), `writer.py` (also `write_cells`: one file per cell and PVT; NaN / inf refused naming file, cell, arc, table), `merge.py`; `python -m ttw.liberty merge` |
| `ttw/check/` | OpenSTA and Yosys runs (`__init__.py`, Tcl beside it; `yosys_synth_seq` maps with `dfflibmap -liberty` + `abc -liberty`, `sta_clocked` times a clocked netlist), the kit comparison and off-grid check (`compare.py`), leakage vs the kit (`leakage.py`), FO4 by STA (`fo4.py`), timed paths with SPEF and SDF (`paths.py`) |
| `ttw/watch/` | the regression diff (`diff.py`, ff / latch groups included), planted faults (`fault.py`, `shift-setup` and `swap-edge` among them), the one list of unmet figures (`unmet.py`, reads `unmet.toml`) |
| `ttw/flows/` | the end-to-end commands: `ttw cell` (`cell.py`: a structure deck per cell decides combinational -> `char/comb.py` or flip-flop / latch -> `char/seq.py`), the corner x VDD matrix (`matrix.py`, `matrix.toml`), a kit's sample (`sample.py`), `ttw fo4`, `ttw leakage`, plain vs extracted (`python -m ttw.flows.extract`) |
| `ttw/cli.py` | `ttw COMMAND`: each command is a module with `add_arguments(parser)` and `run(args)` |

### Where does X go

- **A new cell kind** (flip-flops, latches, clock gates): its stimuli, decks and result assembly in a new
  `ttw/char/<kind>.py` (e.g. `seq.py`) with its templates in `ttw/decks/`; new measure parsing in
  `ttw/measure/`; its Liberty groups (`ff`, `latch`, constraint tables) in `ttw/liberty/`; the kit
  comparison of its tables in `ttw/check/compare.py`. `ttw/flows/cell.py` composes it with the rest.
- **A new arc or table type** (setup_rising, internal_power): the measurement in `ttw/char/`, its
  parsing in `ttw/measure/`, its Liberty names in `ttw/liberty/`; the diff learns it in `ttw/watch/diff.py`.
- **A new check** (against the kit, OpenSTA, Yosys, SPICE on a path): `ttw/check/`, Tcl or Yosys scripts
  as files beside the code that runs them; its bar in a test, and a miss as a row of `unmet.toml`.
- **A new kit**: a `KitSpec` in `ttw/kit/spec.py` (model sections per corner, supplies, devices, the
  Liberty names, PVT words, run-time set-up) and, if its decks need a flavour inverter, a template in
  `ttw/decks/`. No other code should need to change.

## The one list of unmet figures

`unmet.toml` at the root holds one row per figure the project does not meet yet: id, what is measured,
the bar, the measured value, the test that measures it, the reason as measured. `tests/conftest.py` makes
each row's test a strict xfail and nothing else may skip or xfail (`tests/test_environment.py` checks);
a row whose test starts to pass fails the run until the row is removed. `make test` ends with the
landing-gate table, then the list ("unmet figures: N rows"); `ttw unmet` prints it; `make release
VERSION=X.Y.Z` tags only while the list is empty. A missing ngspice, sta, yosys, magic, netgen or kit is a
failure of `tests/test_environment.py` that says what is missing.

## Second kit: IHP sg13g2

`--kit ihp-sg13g2` (alias `sg13g2`) on `cell`, `device`, `fo4`, `compare-kit`, `fault`; `ttw sample`
(`make sg13g2`) runs the kit's sample end to end (eight cells and the lv / hv FO4 inverters at the six
shipped PVTs, OpenSTA / Yosys reads, kit comparison, off-grid, FO4 vs STA). The kit is described in
`ttw/kit/spec.py` (`SG13G2`): PSP 103.6 models through OSDI, sections `mos_<corner>` of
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
plain, a sample diff, sequential cells `seq_tt.md`); a small Liberty sample in `samples/`; `python3 bench/bench_char.py` prints the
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
  three-state decks (the 30 ps step put 5 % of noise on the disable tables; measured in ttw/char/tristate.py).
- Pin capacitance by charge integration of the input source over a full ramp, rising and falling.
- Leakage: one DC operating point per input state (outputs open), P = VDD x (I(VPWR) + I(VPB)), written
  as one `leakage_power` per state (`when`, `related_pg_pin : "VPWR"`: VPB is VPWR's bias pin; OpenSTA
  ignores groups related to VPB), `cell_leakage_power` = the mean over equiprobable states (the kit's
  rule). `gmin=1e-18` (ngspice's default 1e-12 S alone exceeds a cell's leakage). reports/leakage.md.

Sequential cells (`ttw/char/seq.py`, issue 20; figures in reports/seq_tt.md):
- Structure by simulation (one transient: every single-input change from every state, twice, plus a
  seeded random walk): clock pin and edge, data pin, asynchronous clear / preset and their level; written
  as `ff ("IQ", "IQN")` / `latch ("IQ", "IQN")`, `clock : true`, `function : "IQ"`, and required to be
  equivalent (every input vector) to the kit's declared group, never copied.
- Clock-to-Q (and clear -> Q, a latch's D -> Q) on the kit's del grid: one instance per load, one
  transient per clock slew (`alter`), as the combinational decks.
- Setup / hold / recovery / removal / min_pulse_width on the kit's grids by bisection to <= 1 ps inside
  one ngspice `.control` loop (15 transients per point, 7 points per process); criterion the kit's
  `violation_delay_degrade_pct` (10): the clock-to-Q delay pushed out by at most 10 % against its value
  with a generous margin, and Q still holding the value at the end; removal and a latch's hold: Q must
  not move. Probe load 0.0017 pF.
- min_pulse_width: the raw width between the 50 % crossings is measured; the Liberty carries
  max(raw, slew/0.6), the full ramp of the pulse's edges, because that is the kit's convention (its 0.5
  and 1.5 ns columns are exactly 0.8333 and 2.5 ns); the raw values are in a comment of the timing group,
  and the kit comparison does not judge points at that floor on both sides.
- Use `--netlist extracted` for sequential cells: with the kit's plain netlists CLK->Q is 28-38 % fast.
- Not yet: Q_N outputs, both clear and preset, scan / enable flops, clock gates, low-transparent
  latches (each an error naming the cell); leakage of sequential cells; the register-to-register path
  against SPICE.
