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

Needs what the `chip` machine kind has on PATH: ngspice (45), OpenSTA (`sta`), Yosys, Icarus Verilog
(`iverilog`, `vvp`: the end-to-end power check), and the kit under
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
| `ttw/measure/` | ngspice `.measure` results -> values: delays, transitions and the settle check (`timing.py`), logic levels (`levels.py`), capacitance from charge (`charge.py`), gate C(Vgs) from a constant-current or a voltage ramp (`gatecap.py`), supply / ground energies of the power decks (`power.py`), sequential decks: output samples, clock-to-output tables, constraint-search results (`seq.py`) |
| `ttw/char/` | what is characterised: `comb.py` (function derived by simulation, sensitising vectors, arcs, timing decks, NLDM tables, the batch), `seq.py` (flip-flops and latches: structure by simulation checked against the kit's ff / latch group, clock-to-output, setup / hold / recovery / removal / min_pulse_width by a search in one .control loop per table: predicted first point, doubling steps, regula falsi), `tristate.py` (the disable measurement), `static.py` (cells without arcs: physical-only and tie cells), `supergrid.py` (superset index grids), `pincap.py`, `leakage.py` (per state, stacks), `seqleak.py` (flip-flops and latches: per input vector and Q, each state set by a transient and solved at DC from there), `power.py` (internal power: per-arc rise_power / fall_power and input-pin energy, the kit's convention), `device.py` + `fitting.py` (Id-V sweeps, the first document's model, its fit region), `gatecap.py` (gate C(Vgs) by the document's constant-current method, Cinv), `flavours.py` + `fo4.py` (FO4 inverters and chains), `energy.py` (energy per addition), `extract.py` (Magic + netgen LVS; Tcl in `char/tcl/`) |
| `ttw/liberty/` | the typed model (`model.py`: `Library`, `Cell`, `Pin` (with `clock`), `PgPin`, `TimingArc` (any timing_type, constraint tables, a comment), `Table` with its own grid, `LeakageState`, `InternalPower`, `Sequential` (ff / latch group)), the builder from characterisation results (`builder.py`: superset tables, internal power, worst case over vectors, conditional arcs, pins, leakage), `reader.py` (liberty-parser), `writer.py` (also `write_cells`: one file per cell and PVT; NaN / inf refused naming file, cell, arc, table), `merge.py`; `python -m ttw.liberty merge` |
| `ttw/check/` | OpenSTA and Yosys runs (`__init__.py`, Tcl beside it; `yosys_synth_seq` maps with `dfflibmap -liberty` + `abc -liberty`, `sta_clocked` times a clocked netlist), the kit comparison (delay, transition, constraint and internal-power tables) and off-grid check (`compare.py`), leakage vs the kit (`leakage.py`), report_power against our tables (`power.py`), end-to-end power of a mapped adder against ngspice (`adder_power.py`: VCD from iverilog + our SDF, or the ngspice run's SAIF), FO4 by STA (`fo4.py`), timed paths with SPEF and SDF (`paths.py`), register-to-register min period and hold against ngspice bisection on the same netlist (`reg2reg.py`, `reg2reg_sta.tcl`), a design on a Liberty (`design.py`: Yosys `yosys_design.tcl` + `abc_design.script`, OpenSTA `sta_slacks.tcl`: worst paths, every endpoint's slack, a path re-timed on the same edges) |
| `ttw/watch/` | the regression diff (`diff.py`: timing, constraints, ff / latch groups, pins, leakage, internal power, fingerprints), planted faults (`fault.py`: `kit-vth`, `power-x2`, `shift-setup`, `swap-edge` among them), the one list of unmet figures (`unmet.py`, reads `unmet.toml`) |
| `ttw/flows/` | the end-to-end commands: `ttw library` (`library.py`: every cell of a kit per PVT, failures isolated and reported, the library-wide report), `ttw cell` (`cell.py`: routed by the kit's facts as `ttw library`: physical-only / tie -> `char/static.py`, combinational -> `char/comb.py`, a state group -> the structure deck, then `char/seq.py`; a cell the kit's Liberty lacks goes by the structure deck alone), the corner x VDD matrix (`matrix.py`, `matrix.toml`: cells by name, shell pattern or `@families`), a kit's sample (`sample.py`), `ttw fo4`, `ttw leakage`, plain vs extracted (`python -m ttw.flows.extract`), register-to-register vs SPICE (`python -m ttw.flows.reg2reg`), flip-flop power against the kit (`python -m ttw.flows.seq_power`), sequential cells in bulk (`python -m ttw.flows.seqcells`), our library in a design against the kit's (`python -m ttw.flows.design`: Yosys + OpenSTA; `python -m ttw.flows.orfs`: OpenROAD-flow-scripts to routed layout, not in CI) |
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
VERSION=X.Y.Z` tags only while the list is empty. A missing ngspice, sta, yosys, magic, netgen, iverilog or kit is a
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

## The whole library: `ttw library`

```sh
python3 -m ttw library --kit sky130A --pvt tt_025C_1v80 --out out/library       # every hd cell at tt
python3 -m ttw library --kit sg13g2 --pvt all --out out/library_sg13g2         # every sg13g2 cell, 6 PVTs
python3 -m ttw library --cells 'sky130_fd_sc_hd__a2*' --no-power -j 8           # a family sample
```

Every cell of the kit's shipped Liberty for the PVT that its netlist has (sky130 hd 428, sg13g2 84; the
kit ships no Liberty for sky130's fill / tap cells, nor do we), routed by the kit's interface facts and then
derived by simulation and checked against the kit's declaration: cells with arcs and no state go to
`ttw/char/comb.py` (three-state included), cells with an ff / latch / statetable group to the structure
deck and `ttw/char/seq.py` (then their leakage per input vector and Q, `ttw/char/seqleak.py`: each state
set by a transient and solved at DC from every node's value; clock gates have none, said in the report),
cells without arcs to `ttw/char/static.py` (physical-only: decap, diode,
bleeder, antenna, fill, bus holder: the kit's area, pg_pins and pins, with pin capacitance and leakage
measured; tie cells: each output's level at the DC operating point, written as its function). A batch that
fails is split in halves down to single cells (the decks that ran are cached, so only the failing cell's
decks run again): **a cell the bench cannot do is a line of the report with its stage and reason, never
silently dropped**, and the exit status is 1. Output: `OUT/lib/<pvt>/<cell>.lib`, the merged
`OUT/lib/<pvt>.lib` (read by OpenSTA and Yosys), `OUT/library/<pvt>/report.md` (cells written / failed,
per table type and per family the median and worst |err| against the kit, leakage per state against the
kit's, the run's decks, wall time and ngspice CPU per stage), `tables.csv`, `families.csv`, `cells.csv`,
`leakage.csv`, `summary.json`, `hist.png`, and `OUT/manifest.json`. `python3 bench/bench_library.py
OUT/library/<pvt>/summary.json` prints a run's cost: CPU, the floor on N cores, wall / floor, per stage.
Defaults: the kit's grids (`--grid superset` for tables right between their points) and plain netlists
(`--netlist extracted`, sky130 only, for Magic-extracted ones). Kit facts the run relies on, measured:
sky130's lpflow supplies KAPWR, LOWLVPWR and VPWRIN are at the PVT's VDD in every shipped voltage_map, so
the decks tie them to VDD; diode_2's netlist leaves the u / p suffixes off its perimeter and area (read bare,
its pin came out at 4.3e8 pF); macro_sparecell is built of other hd cells (their subcircuits go with it);
sg13g2's antenna diodes need the kit's diodes.lib (included only in that cell's decks). Figures:
reports/library.md.

## Fast model loading

`.lib combined/sky130.lib.spice tt` makes every ngspice process parse the whole library (measured here:
3.7-4.3 s per process). `Kit.corner_models(corner)` writes, into the cache folder (never the
repository), a file holding only that section's lines with its `.include` paths made absolute: 0.23 s per
process, with bit-identical `.measure` results (`tests/test_foundation.py::test_fast_models_bit_identical`).

## Cold start: reading only what is needed from the shipped Liberty

A shipped sky130 Liberty is 12 MB (liberty-parser: 7-10 s). `ttw/kit/libhdr.py` caches everything it
extracts as JSON per file content (`$TTW_CACHE/liberty/`); one whole-file parse now fills the facts,
power and leakage entries together (a cold `ttw cell` parsed the file twice before). Until that entry
exists, the header and each cell's facts, reference tables, power groups and leakage are read from the
text before the first `cell (` group or from that one cell's group, cut out of the file and parsed alone
by the same parser: equal to the whole file's for every cell of both kits' typical files
(tests/test_liberty.py::test_pieces_equal_whole_file). A cold `ttw cell` of nor3_2 (`-j 1`, empty
`TTW_CACHE`) went from 26.8 s to 11.5 s wall (medians of 3 paired runs, paired ratio 0.44x; wall / floor 3.6 -> 1.6) for 7-8 s of ngspice; bench
item 7 prints its wall / floor.

## Cache

`$TTW_CACHE` (default `~/.cache/ttw`): `models/` (per-corner files), `liberty/` (header facts parsed
once from a shipped Liberty, checksummed), `results/` (one JSON per ngspice run). A folder of small files
rather than SQLite: each entry is written once through a temporary file and an atomic rename, so any
number of pool or Dask worker processes write without a lock and no reader ever sees half an entry; it
also works on a shared filesystem for a Dask cluster, where SQLite locking does not. Each entry carries a
checksum of its value: a corrupt, truncated or unreadable entry is discarded with one warning line naming
it and re-run. Failed runs are never stored. Generated decks and ngspice logs go to `$TTW_OUT/decks`
(default `out/`, git-ignored).

**The key holds contents, not paths**: the rendered deck and the `.spiceinit` with every `.include` /
`.lib` path taken out, ngspice's version, and the path-free content of every file the deck pulls in, in
include order. The same kit bytes at another `PDK_ROOT`, or the cache moved to another folder, hit
(`tests/test_foundation.py::test_cache_key_is_path_free` runs 0 decks on a copied kit and a moved cache);
one changed byte in any included file misses. Dask workers that mount the kit elsewhere share results.
A change of a deck's text is a new key: the DC-start timing decks (issues 19, 22) do not hit the entries
of the settle-stop or fixed-hold decks, so the first run after it simulates every timing deck again.

## Several machines: dask.distributed

`--dask SCHEDULER` sends every deck of a run through joblib's Dask backend instead of the local pool; the
parent still looks each deck up in the cache first and each worker writes its result into the cache
itself. On one machine (what tests/test_foundation.py::test_dask_cluster_liberty_byte_identical does,
loopback only, with `ttw library`: each cell's Liberty and the merged library are byte-identical to the
local pool's):

```sh
dask scheduler --host 127.0.0.1 --port 8786 --no-dashboard &
dask worker tcp://127.0.0.1:8786 --nworkers 4 --nthreads 1 --host 127.0.0.1 --no-dashboard &
python3 -m ttw library --families --dask tcp://127.0.0.1:8786      # or: ttw cell --cells ... --dask ...
```

On several hosts:
- every host has the same ngspice (45: its version is in the key, a worker with another version would
  store results under keys no one asks for) and the same ttw installed (the workers import
  `ttw.run.pool`);
- the kit at the same path on every host (`PDK_ROOT`), and `$TTW_CACHE` on a filesystem they all mount
  at the same path (NFS or similar): a deck names the per-corner model file in `$TTW_CACHE/models/`
  and the kit's files by absolute path, and the workers write `$TTW_CACHE/results/` there. Entries
  are written through a temporary file and a rename in the same folder, so no lock is needed; the
  keys hold contents, not paths, so a cache copied elsewhere still hits;
- `TTW_OUT` (decks and ngspice logs of failed runs) is the parent's folder and must be writable from the
  workers too (put it on the shared filesystem as well);
- start `dask scheduler --host <its address>` on one host, `dask worker tcp://<scheduler>:8786
  --nworkers <cores> --nthreads 1` on each host (one thread per worker: each deck is one ngspice
  process), and run `ttw ... --dask tcp://<scheduler>:8786` from any host that mounts the cache.
  One thread per worker matters: ngspice runs with `num_threads=1`, and the pool's longest-first order
  only holds when a worker runs one deck at a time.
The scheduler has no authentication: keep it on a private network or tunnel its port.


## Trust: provenance, options, bad input

- **Provenance.** `ttw cell`, `ttw device` and `ttw fault` write `manifest.json` beside their results:
  ttw version and git commit, ngspice version, kit, every model / netlist file the decks pulled in with the
  sha256 of its content (named `$PDK_ROOT/...` or `$TTW_CACHE/...`), the ngspice options, PVTs, cells,
  decks run / cached / failed, wall and summed ngspice time. Each Liberty's first line is a comment with
  the provenance digest. `ttw --version`; `ttw list cells|pvts|devices [--kit]`.
- **ngspice options are an input**: `--spice-option NAME=VALUE` (repeatable) and `--max-step T` on every
  command that runs decks; they go into every deck's text (so the cache key) and the manifest. Defaults
  (the templates'): timing reltol 3e-5 trtol 1, max step 30 ps (three-state 5 ps, FO4 1 ps); leakage
  gmin 1e-18 abstol 1e-15 reltol 1e-6 itl1 1000; energy gmin 1e-15 reltol 1e-4.
- **`ttw diff BASE CAND`** says what changed before how much: the manifests (models, options, ngspice,
  kit, PVTs), then header facts (units, thresholds, derate, nom_*, operating_conditions, library name:
  flagged), a changed index grid (reported, the candidate interpolated onto the baseline's points), then
  per table the median signed shift, the worst point and a line per input slew; fingerprints compare
  Vt0, n, Kds, rpara and, read straight off the BSIM curves, Vt_cc lin / sat (0.3 mV), Id_on, Id_off,
  and the measured Cinv (0.1 %: numerics move it < 3e-7, a +1 % toxe card -0.98 %).
  Tolerances and their measured reasons are in `ttw/watch/diff.py` (time 0.1 % / 0.1 ps: a +1 mV
  nfet_01v8 card moves nor3_2 cell_fall by +0.17 %, identical reruns are bit-identical). Exit 0 clean,
  1 flagged, 2 error. `ttw fault kit-vth --shift-mv 1` makes the candidate from a kit copy whose card
  was edited.
- **Bad input** is one line naming what is at fault: a function derived by simulation that is not the
  kit's declared one (cell, pin, both functions); NaN / inf in a table read or written (file, cell, arc,
  table) or in a `.measure` (deck); an output folder that cannot be written (checked before any
  simulation); a full disk (the path; no `.tmp` left; a rerun resumes); `-j` below 1; a PVT the kit does
  not ship (which shipped header supplied thresholds and grids); Ctrl-C ("interrupted: N of M decks of the
  running batch cached; rerun to resume", exit 130). Long runs print at once how many decks will run and
  how many are cached, then a line at least every 10 s, then decks run / cached / failed, wall and
  ngspice time.

## Reports and benchmark

Short committed reports are in `reports/`: the whole library against the kits (`library.md`, per run in
`library/`: cells written / failed with reasons, per table type and family the error, plain against
extracted on a sample, cost), accuracy of the seven sky130 cells against the kit on superset
grids (`accuracy_tt.md`), three-state disable rule on both kits (`tristate_disable.md`), pin capacitance by
netlist and window (`pincap_tt.md`), sequential cells (`seq_tt.md`), the register-to-register path vs SPICE (`reg2reg_tt.md`), internal power (`power_tt.md`), device
fingerprints with measured gate capacitance (`device_tt.md`), leakage, energy, extracted vs plain, a sample
diff, and the previous release's matrix / sg13g2 / FO4 reports. A small Liberty sample is in `samples/`.
`python3 bench/bench_char.py` prints the speed ratios, `python3 bench/bench_search.py` the constraint search's transients, CPU and answers under several forms, `python3 bench/bench_library.py` a library run's cost (see `bench/README.md`). The test run ends with a
"landing gate summary" table (each check, its figure, its bar, pass / FAIL / FAIL (unmet: id)), then the
one list of unmet figures.

## Measuring conventions

- Delay 50 % in to 50 % out; transition 20-80 % (thresholds and `slew_derate_from_library` read from
  the shipped header). The input is a linear ramp whose 20-80 % time is the table's slew, so its full
  swing lasts slew / 0.6.
- `three_state_disable` (one rule for every three-state cell of both kits, `ttw/char/tristate.py`): the
  enable pin is driven from the ideal ramp through a 2 kOhm series resistor (the same for every cell, so a
  bigger enable pin sees a slower edge); the output is held by an ideal DC source at the rail opposite the
  level it drove, through a 0 V sense source (no load, no resistor); the delay runs from the ramp's 50 %
  crossing until |I(out)| falls for the last time through 8 % of its enabled value: the drive current
  going away, which does not depend on the load, so it is measured once per input slew (its own deck, 1 ps
  step) and written to every load column. cell_rise is 0 -> Z, cell_fall is 1 -> Z, as OpenSTA reads
  them. Against the kits: 29 of 35 disable tables within the 25 % median, median of the table medians
  12.7 % (the ideal ramp with 5 %: 27 of 35, 22.1 %; resistor and fraction chosen together on those
  tables, reports/tristate_disable.md); the misses are the unmet row `disable-rule`. The Liberty files
  say so in a comment. The enable arcs keep the ideal ramp.
- Enable arcs start from the output pulled to the opposite rail (a 10 kOhm switch while disabled). The
  sg13g2 kit's ebufn enable-fall tables match an output that starts at 1.65 V (the kit's highest VDD)
  whatever the PVT's VDD (measured: 1.2-5.2 % median from a 1.65 V start, 25-37 % from VDD at the 1.2 V
  PVTs); the bench keeps the physical start at VDD.
- Index grids (`ttw cell --grid superset`, the default): every table keeps the kit's points plus the
  points a bilinear table needs to be within 1 % of ngspice between them (`ttw/char/supergrid.py`). Level
  1: every kit interval's midpoint is simulated (the fine grid, (2n-1) x (2m-1) points in the kit grid's
  decks) and each table keeps the rows / columns whose points it misses. Levels 2 and 3
  (`supergrid.Refiner`, `comb.refine_grids`): only the cells still expected to miss are checked at their
  own centre and edge midpoints (inside a cell that missed by more than 4 %: a bilinear error falls with
  the square of the interval), and a cell that misses takes in its midpoint row or column (both only when
  one alone does not do); an inserted row or column is simulated at every point of the table (a Liberty
  row is whole: no value is interpolated). Cap: three levels (a kit interval split into 8 at most);
  measured: four levels on clkinv_8 cost 4.6x its level-1 ngspice time and still missed the near-zero
  delays, which the decks' 30 ps step reproduces to a few tenths of a ps only. Cost on the seven sky130
  cells at tt: 352 more decks than one level (627), +29 % ngspice time and +23 % wall in the same cold
  run (1037 s at -j 3; reports/accuracy_tt.md). Off-grid: 112/114 sky130 tables within 5 % (every one but
  the two near-zero cell_fall tables of clkinv_8 and nor3_2, unmet row `offgrid-clkinv8`, within 1.6 %);
  the sg13g2 sample at typ 98/98, worst -2.23 % (reports/sg13g2.md). Written as per-table index_1 /
  index_2 with templates `ttw_delay_<rows>x<cols>` (largest 23 x 33); the kit comparison stays point for
  point on the kit's own points. The off-grid check samples a third into each written interval (log
  scale), never a simulated point. `--grid kit` writes the kit's grid only (the corner x VDD matrix uses
  it).
- Starting state of the timing decks (issues 19, 22; `ttw/char/comb.py` `_dc_runs`, `HOLD = "dc"`): each
  edge starts from the DC operating point of its initial input state. Per input slew the rise edge (related
  pin low, side inputs held, `.tran` from DC, ramp at 0.1 ns) and the fall edge (related pin high, the same)
  are two transients of one ngspice process, each stopped by an ngspice `stop when` as soon as the input's
  ramp is over and every output is within `SETTLE_EPS` = 1e-3 x VDD of its level, at the latest after
  3 x ramp + 4 ns + 60 ns/pF x the largest load (x (VDD_nominal / VDD)^4 below the nominal supply); the
  settle check reads the output 1 ps before the stop (an unsettled output is re-run with that cap x2, x4,
  else an error naming the deck). The stop has level conditions only: a `stop when time gt T` issued while
  the previous transient's time is past T loses its time part in ngspice 45 ("breakpoint in the past",
  which every multi-slew deck of the former settle-stop form logged). Against that form (the fall edge
  after the fixed first hold from the rise edge): every rise-edge value bit-identical, fall-edge
  values moved by up to 4.3 % (mux2i_1 A0->Y rise_transition +4.3 %, nor3_2 A->Y cell_rise +3.8 % and
  rise_transition -4.2 %; the 3-stack's internal nodes keep relaxing for microseconds: a first hold x4 /
  x16 / x64 leaves 2.5 / 1.7 / 0.9 % of nor3_2's delay change to the DC start), kit agreement unchanged (sky130
  seven cells at tt 114/114 tables within 25 %, median of the table medians 12.70 -> 12.63 %; sg13g2
  inv_1 / nand2_1 at typ 12/12, 4.26 -> 4.24 %) for 1.71-1.81x less ngspice CPU on the seven cells
  (1.79-1.91x on the sg13g2 pair; reports/dc_start.md). A run that reaches its cap is followed by a 2 ps
  throw-away transient: a stop condition met at the cap's last point leaves ngspice's pause request
  pending, and the next transient would pause at its first point (sky130 a2111oi_0; the same failed the
  settle-stop form's a2111oi_0 D1 vector).
  `comb.HOLD = "settle"` (one transient per slew, the last hold stopped once settled; a failed deck falls
  back to the fixed hold) and `"fixed"` (the form before issue 22) are kept for studies. The power decks
  (`cell_power_multi.sp`) keep their fixed windows.
- One timing deck per (cell, arc vector, PVT): the seven loads are seven instances, the seven input
  slews are fourteen transients (two edges each) in one ngspice process (`alter` of the input PWL between them), so the
  process start-up and model load are paid once per vector. Measured bit-identical to one process per
  slew (tests/test_cell.py::test_multi_slew_deck_bit_identical). Max time step 30 ps for every timing
  deck (three-state cells too since the disable end point has its own 1 ps deck: measured in
  ttw/char/tristate.py).
- Pin capacitance by charge integration of the input source over a full ramp, rising and falling.
- Device gate capacitance (`ttw device`, `ttw/char/gatecap.py`): the first document's method, a constant
  current into the gate of one device (drain, source, bulk at 0) released by a switch at -VDD, C(Vgs) =
  I / (dVgs/dt) read back up to +VDD (mirrored for a PMOS); cross-checked by dQ/dVgs of a voltage ramp
  (within 0.05 % rms). Cinv (F/m^2) = the strong-inversion plateau (|Vgs| in [0.8 VDD, VDD]) at L and 5L,
  differenced, over W (L2 - L): the overlap drops out. The device fit builds I0 = Cinv n Vth Term_V
  tch/(2-tch) from it (tch held at 0.7: not separable from Term_V in DC); its fit region, the same-window
  SS check and the figures: reports/device_tt.md.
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
  unmet row, (rise+fall)/2 passes). Groups as the kit structures them: one when-less group per pin pair holding
  the mean over its sensitising vectors (the expected energy per toggle: OpenSTA applies a when-less group
  to every toggle and weighs it as one more group beside `when` ones), `when` groups per vector only where
  the kit's own groups of that pin pair carry `when` (sg13g2; sky130 has none beside a when-less one). Input pins: the pin toggles with no output changing, one when-less
  group (the held state of the largest energy), or one group per held state where the kit's input groups
  carry `when`. Units: energy in voltage_unit^2 x capacitive_load_unit (pJ). `related_pg_pin` as the
  leakage groups. Figures: reports/power_tt.md.
- Flip-flop internal power (rising-edge flops without clear / preset; `ttw.char.power.seq_power_for`, run
  by `ttw cell` after the sequential characterisation): Q <- CLK by clock slew x Q load (the sky130 rule:
  the clock event's supply energy - C_L V^2/2 - the CLK pin's own rise energy), the CLK pin with D steady
  and Q held (the D level of the larger energy), the D pin with the clock held high (the kit's, measured).
  dfxtp_1 extracted: 1.5-16.0 % medians against the kit (reports/power_tt.md, section E).
- End to end (`python -m ttw.check.adder_power`): `tests/cases/add4.v` mapped onto our cells, OpenSTA
  `report_power` with a VCD of `tests/cases/add4_vectors.txt` (iverilog of the mapped netlist, models
  written from our Liberty's functions, delays from the SDF OpenSTA writes) against the adder's supply
  power in ngspice (inputs driven by hd inv_1 on their own supply, outputs loaded by hd inv_1, only the
  adder's supply counted): -5.6 % at 1.8 V, -7.4 % at 1.2 V (sections D, F).

Sequential cells (`ttw/char/seq.py`, issue 20; figures in reports/seq_tt.md):
- Structure by simulation (one transient: every single-input change from every state, twice, plus a
  seeded random walk): clock pin and edge, data pin, asynchronous clear / preset and their level; written
  as `ff ("IQ", "IQN")` / `latch ("IQ", "IQN")`, `clock : true`, `function : "IQ"`, and required to be
  equivalent (every input vector) to the kit's declared group, never copied. The deck reads logic levels
  only, at ngspice's default tolerances and a 300 ps max step; one that fails so runs again at reltol 3e-5
  and 20 ps (sg13g2 sdfrbpq_1's second walk at fast_1p32V_m40C: timestep too small, then 227 s and the
  kit's structure). Samples at mid-supply before the walk first drives the output to a level are an
  unknown state (a storage loop resting at its DC midpoint: dlxtp_1 at ss_n40C_1v28), not high impedance.
- Clock-to-Q (and clear -> Q, a latch's D -> Q) on the kit's del grid: one instance per load, one
  transient per clock slew (`alter`), as the combinational decks.
- Setup / hold / recovery / removal / min_pulse_width on the kit's grids, each point searched to a final
  bracket <= 1 ps (both ends simulated; the answer is its passing end) inside one ngspice `.control` loop;
  criterion the kit's `violation_delay_degrade_pct` (10): the clock-to-Q delay pushed out by at most 10 %
  against its value with a generous margin, and Q still holding the value at the end; removal and a
  latch's hold: Q must not move. Probe load 0.0017 pF. The search (issue 22, `ttw.char.seq._search_control`):
  a transient at the generous end (the reference delay), a first point predicted from the answers of the
  table's neighbours already measured (one deck holds a table under all its sensitising vectors, in table
  order: `predictors`), steps doubling away from it until the other side is met (towards the violating
  end, at last the violating end itself, which must fail), then regula falsi on the pass margin (v(Q)'s
  distance from 50 % at the deadline, the same pass / fail decision), bisecting whenever the bracket did
  not halve in two rounds. Against the bisection it replaced (15 transients a point, kept as
  `SEARCH = "bisect"`), on dfxtp_1, dfrtp_1, dlxtp_1, dlclkp_1, sdfxtp_1, dfbbp_1 at tt (525 points):
  8.0 transients a point, 1.87x fewer, 1.86x less ngspice CPU; every answer within 0.81 ps of the
  bisection's (the bound is 1 ps: both are within 1 ps of the same boundary). At ss_n40C_1v28 (dfxtp_1,
  dfrtp_1, dlxtp_1, 144 points): 1.56x fewer transients, 140 of 141 answers within 1.48 ps; the one
  other, dlxtp_1 setup rise at a 5 ns GATE / 2.5 ns D slew, has a pass margin that crosses zero three
  times (the push-out stays within ~1 % of the 10 % over 1.5 ns of D arrival): the bisection took the
  crossing at -0.255 ns, the new search the one at 2.121 ns, the conservative one (every later arrival
  passes). bench/bench_search.py prints these figures. A 300 ps max step (instead of 30 ps) would save
  another 1.6x at tt with answers within 3.6 ps of a 10 ps-step reference there, but at ss_n40C_1v28 it
  moved answers by up to 21.8 ps (median 2.8 ps): not taken.
- min_pulse_width: the raw width between the 50 % crossings is measured; the Liberty carries
  max(raw, slew/0.6), the full ramp of the pulse's edges, because that is the kit's convention (its 0.5
  and 1.5 ns columns are exactly 0.8333 and 2.5 ns); the raw values are in a comment of the timing group,
  and the kit comparison does not judge points at that floor on both sides.
- Use `--netlist extracted` for sequential cells: with the kit's plain netlists CLK->Q is 28-38 % fast.
- Beyond D flops and high-transparent latches (second step; `python -m ttw.flows.seqcells` runs cells
  one by one, reads each with OpenSTA and Yosys and compares every table with the kit): Q_N (the second
  output must be the complement on every sample; its arcs are Q's with the output direction swapped, a
  clear on Q being a preset on Q_N, as the kits write them); preset; clear and preset together (the
  dominant one found by simulation, written as clear_preset_var1 / 2; the dominant pin's arc also
  carries the tables of its release while the other is active; non_seq_setup / non_seq_hold between the
  two); next_state of several pins (scan mux, enable: a function of the other pins and IQ seen at every
  combination, minimal sum of products); transparent-low latches; clock gates (latch_posedge: a latch
  of the enable transparent while the clock is low, ANDed with it; written as the kits declare gates:
  `clock_gating_integrated_cell`, `clock_gate_*_pin`, a `statetable` and the gated clock's
  `state_function`). Constraints of a pin of a several-pin next_state are measured under every
  sensitising vector of the other pins and the state, the largest kept (`Structure.sens_vectors`).
  sg13g2 names no `violation_delay_degrade_pct`: the sky130 value (10 %) is used and said so; its
  constraint templates put the constrained pin's slew on index_1 (sky130's the related pin's): read from
  the template's variables (`SeqPlan.swapped`); its 2.5 ns slews stretch the stimulus timeline (ramps
  kept). Figures: reports/seq_tt.md (second step); known misses: the `kit-median-seq-*`,
  `kit-median-dlclkp1`, `kit-median-sg13g2-lgcp1` rows.
- Since issue 22's library run: latches with a clear or a preset (clear -> Q; its release while the latch
  is transparent, the kit's cell_rise of that arc, where the kit has the grid; recovery / removal against
  the enable's closing edge, a release while transparent must let Q follow D within the push-out and keep
  it, a release after the close must leave Q forced; the pin's pulse width), precontrol clock gates (a
  test enable beside the enable: the latch captures GATE | SCE, `latch_posedge_precontrol`, setup / hold
  on both pins with the other held off), and a second structure walk (another seed, twice the random
  changes) read together with the first where the first left a (pins, state) combination unseen at the
  clock edge (scan flops with clear: sdfrtp_1 saw 14 of 16).
- Not yet: leakage of sequential cells; latches with both clear and preset.
- Register-to-register (`python -m ttw.flows.reg2reg`, `tests/cases/reg2reg.v`): OpenSTA's min period and
  hold slack against ngspice bisection (to 1 ps, the tables' 10 % push-out criterion) on the same extracted
  netlists: -0.2 % and +1.3 % at tt (bar 10 %; reports/reg2reg_tt.md).

## Our library in real designs (issue 23)

- `python -m ttw.flows.design --kit K --ours OURS.lib --period NS` synthesises a design (default
  `tests/cases/dpath32.v`, a 32-bit datapath, ~3000-4300 cells) with Yosys onto our merged Liberty and onto
  the kit's, times our netlist with both libraries and the kit's netlist with the kit's (OpenSTA: worst
  path, every endpoint's slack, the worst path stage by stage on the same edges beside each table's
  compare-kit error and the pin capacitances), writes report.md, summary.json and a histogram of endpoint
  slacks. `--candidate CAND.lib` times our netlist with a candidate too (a planted `ttw fault sens-delay
  --arc P --table cell_fall` shift moves the worst slack; `ttw diff` names the arc).
- `python -m ttw.flows.orfs --platform sky130hd|ihp-sg13g2 --design gcd|dpath32 --ours OURS.lib` runs
  OpenROAD-flow-scripts as installed, to routed layout, with LIB_FILES = ours and then the kit's, compares
  the final reports and re-times each routed layout (SPEF) with both libraries. Tie cells are not
  characterised yet: where our Liberty lacks the platform's TIEHI/TIELO cell, the run gets a logic-only
  stub (output pins, constant functions, LEF area) beside our unchanged file. Minutes per run; not in CI.
- Figures and what our library lacks for a flow: reports/design_tt.md.
