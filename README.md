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
| `ttw/decks/` | SPICE templates (`*.sp`, `${name}` placeholders) and `render` / `pwl`: nothing here runs or parses; the rendered deck is what runs and what is hashed |
| `ttw/run/` | `runner.py` (`ngspice -b`, one thread per process, every failure an error naming the deck), `cache.py` (one JSON file per run, key = deck + ngspice version + every included file's bytes), `pool.py` (joblib `-j N`, or `--dask SCHEDULER`, progress, resume); knows decks as text, nothing of cells |
| `ttw/measure/` | ngspice `.measure` results -> values: delays, transitions and the settle check (`timing.py`), logic levels (`levels.py`), capacitance from charge (`charge.py`), supply / ground energies of the power decks (`power.py`) |
| `ttw/char/` | what is characterised: `comb.py` (function derived by simulation, sensitising vectors, arcs, timing decks, NLDM tables, the batch), `tristate.py` (the disable measurement), `pincap.py`, `leakage.py` (per state, stacks), `power.py` (internal power: per-arc rise_power / fall_power and input-pin energy, the kit's convention), `device.py` + `fitting.py` (Id-V sweeps, the first document's model), `flavours.py` + `fo4.py` (FO4 inverters and chains), `energy.py` (energy per addition), `extract.py` (Magic + netgen LVS; Tcl in `char/tcl/`) |
| `ttw/liberty/` | the typed model (`model.py`: `Library`, `Cell`, `Pin`, `PgPin`, `TimingArc`, `Table` with its own grid, `LeakageState`, `InternalPower`), the builder from characterisation results (`builder.py`: worst case over vectors, conditional arcs, pins, leakage, internal power), `reader.py` (liberty-parser), `writer.py` (also `write_cells`: one file per cell and PVT; NaN / inf refused naming file, cell, arc, table), `merge.py`; `python -m ttw.liberty merge` |
| `ttw/check/` | OpenSTA and Yosys runs (`__init__.py`, Tcl beside it), the kit comparison (delay, transition and internal-power tables) and off-grid check (`compare.py`), leakage vs the kit (`leakage.py`), report_power against our tables (`power.py`), FO4 by STA (`fo4.py`), timed paths with SPEF and SDF (`paths.py`) |
| `ttw/watch/` | the regression diff (`diff.py`: timing, pins, leakage, internal power), planted faults (`fault.py`), the one list of unmet figures (`unmet.py`, reads `unmet.toml`) |
| `ttw/flows/` | the end-to-end commands: `ttw cell` (`cell.py`), the corner x VDD matrix (`matrix.py`, `matrix.toml`), a kit's sample (`sample.py`), `ttw fo4`, `ttw leakage`, plain vs extracted (`python -m ttw.flows.extract`) |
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
  three-state decks (the 30 ps step put 5 % of noise on the disable tables; measured in ttw/char/tristate.py).
- Pin capacitance by charge integration of the input source over a full ramp, rising and falling.
- Leakage: one DC operating point per input state (outputs open), P = VDD x (I(VPWR) + I(VPB)), written
  as one `leakage_power` per state (`when`, `related_pg_pin : "VPWR"`: VPB is VPWR's bias pin; OpenSTA
  ignores groups related to VPB), `cell_leakage_power` = the mean over equiprobable states (the kit's
  rule). `gmin=1e-18` (ngspice's default 1e-12 S alone exceeds a cell's leakage). reports/leakage.md.
- Internal power (`ttw cell` writes it; `--no-power` leaves it out; its decks run in the same pool batch as
  the timing decks): one power deck per arc vector (`decks/cell_power_multi.sp`: the timing decks' shape,
  but every instance on its own supply and ground sources and a 0 V sense source on its input; the
  timing decks are unchanged, so their cache keys too), on the kit's power grid (its own index_2 where it
  differs from the delay grid: sky130 ebufn_4's Z). Energy per related-pin edge over [edge - 10 ps, edge +
  ramp + the timing hold], the settled leakage current x window taken off. The convention follows the
  shipped header, verified on the kit's own tables (tests/test_power.py: rise_power grows and fall_power
  falls by 0.98-1.00 x dC V^2/2 across the load axis): with `switching_power_split_model : "true"`
  (sky130) each table = V x (Q_VPWR + Q_VPB) over the event - C_L V^2/2 - the related pin's own
  input-pin energy for that edge (the input source's charge is not included); without it (sg13g2) the
  mean of the supply and ground energies - C_L V^2/2 (load-flat, as the kit's; its per-edge split is an
  unmet row, (rise+fall)/2 passes). Groups as the timing arcs: a when-less group per pin pair holding the
  pointwise largest value over its vectors, plus one `when` group per vector where there are several. Input pins: the pin toggles with no output changing, one when-less
  group (the held state of the largest energy), or one group per held state where the kit's input groups
  carry `when`. Units: energy in voltage_unit^2 x capacitive_load_unit (pJ). `related_pg_pin` as the
  leakage groups. Figures: reports/power_tt.md.
