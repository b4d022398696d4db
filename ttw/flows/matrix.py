"""The corner x VDD matrix of issue #5 in one command, with progress and resume.

    ttw matrix [--config ttw/flows/matrix.toml] [--out DIR] [-j N]
                          [--cells ...] [--flavours ...] [--corners ...] [--vdds ...] [--no-kit-points]
                          [--stages fo4 lib sta merge sanity compare offgrid report]

The matrix is the config file (ttw/matrix.toml): hd cells and FO4 flavour inverters, each at every
corner x supply of its domain at one temperature, plus the PVT points the kit ships Liberty files for.
Every (cell or flavour, PVT) gives its own Liberty file OUT/lib/<pvt>/<cell>.lib; each PVT is merged
into OUT/lib/<pvt>.lib (what `make merge OUT=...` does).

Stages (all by default, in this order):
  fo4      FO4 chains of every flavour point (ttw.char.fo4), 50 % and 90 % delays
  lib      Liberty of every (cell, PVT): one characterise() batch of all missing points (longest decks
           first); if a deck fails, one batch per PVT (cached decks return at once); resume: a (cell, PVT) whose
           .lib exists is skipped, and every finished ngspice deck is in the result cache, so an
           interrupted batch restarts where it stopped. A failing batch (RunError naming the deck) is
           recorded and reported, the other batches go on; the exit code is then 1.
  sta      OpenSTA FO4 chain per flavour point against the SPICE chain
  merge    one library per PVT
  sanity   ff < tt < ss at equal VDD and temperature, delay rising as VDD falls: every cell_rise /
           cell_fall table point of every arc, and the FO4 chains; violations named per arc
  compare  every shipped PVT: ttw.check.compare's kit comparison report for the hd cells
  offgrid  per flavour point: interpolated table vs direct ngspice off the grid (ttw.check.compare's points
           and comparison), one histogram PNG per flavour with the corners stacked
  report   OUT/report/matrix.md (+ fo4.csv, sanity.csv, times.json)
"""
from __future__ import annotations

import csv
import json
import math
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..char import fo4
from ..char.comb import characterise, plan_cells, timing_jobs, values_of
from ..check import compare
from ..check.fo4 import sta_chain, sta_vs_spice
from ..errors import RunError, TTWError
from ..kit import CORNERS, Kit, atomic_write_text, libhdr
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..liberty import lib_path, merge, read_library, write_cells
from ..run import pool
from ..run.pool import jobs_arg, run_jobs

DEFAULT_CONFIG = Path(__file__).resolve().parent / "matrix.toml"
STAGES = ("fo4", "lib", "sta", "merge", "sanity", "compare", "offgrid", "report")
DELAYS = ("cell_rise", "cell_fall")


@dataclass
class Matrix:
    cells: list[str]
    flavours: list[str]
    corners: list[str]
    temperature: float
    vdd: dict[str, list[float]]
    kit_pvts: list[str]
    kit_flavours: bool
    jobs: int | None = 4
    out: Path = Path("out/matrix")
    points: list[tuple[str, PVT]] = field(default_factory=list)   # (cell name, PVT), run order

    def flavour_points(self) -> list[tuple[str, PVT]]:
        return [(fo4.flavour_of(c), p) for c, p in self.points if fo4.flavour_of(c)]


def load_config(path: Path, kit: Kit) -> dict:
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    kp = cfg.get("kit_points", {})
    pv = kp.get("pvts", "shipped")
    cfg["_kit_pvts"] = kit.shipped_pvts() if pv == "shipped" else list(pv or [])
    return cfg


def expand_cells(kit: Kit, names: list[str]) -> list[str]:
    """The config's cells: kit cell names, shell patterns over the kit's combinational cells at its
    typical PVT (e.g. "sky130_fd_sc_hd__nand*"), or "@families" (one combinational cell per family at
    its lowest drive >= 1, ttw.flows.library.family_sample: the matrix runs ttw.char.comb only, so
    flip-flops, latches and cells without arcs are left to `ttw library`)."""
    import fnmatch
    from .library import family_sample, library_cells, route
    if not any(ch in n for n in names for ch in "*?[@"):
        return names
    pvt = PVT.parse(kit.ref_pvt)
    comb = [c for c in library_cells(kit, kit.ref_pvt) if route(kit, pvt, c) == "combinational"]
    out: list[str] = []
    for n in names:
        got = family_sample(kit, comb) if n == "@families" else \
            [c for c in comb if fnmatch.fnmatchcase(c, n)] if any(ch in n for ch in "*?[") else [n]
        if not got:
            raise TTWError(f"matrix config: cells entry {n!r} matches no combinational cell of {kit.name}")
        out += [c for c in got if c not in out]
    return out


def build(kit: Kit, cfg: dict, cells=None, flavours=None, corners=None, vdds=None, kit_points=True,
          out=None, jobs=None) -> Matrix:
    m = Matrix(cells=expand_cells(kit, list(cfg.get("cells", []) if cells is None else cells)),
               flavours=list(cfg.get("flavours", []) if flavours is None else flavours),
               corners=list(cfg.get("corners", CORNERS) if corners is None else corners),
               temperature=float(cfg.get("temperature", 25)),
               vdd={k: [float(x) for x in v] for k, v in cfg.get("vdd", {}).items()},
               kit_pvts=cfg["_kit_pvts"] if kit_points else [],
               kit_flavours=bool(cfg.get("kit_points", {}).get("flavours", True)),
               jobs=jobs or cfg.get("run", {}).get("jobs"),
               out=Path(out or cfg.get("run", {}).get("out", "out/matrix")))
    for f in m.flavours:
        fo4.cell_name(f)
    for c in m.corners:
        if c not in CORNERS:
            raise TTWError(f"corner {c} not one of {CORNERS}")
    if vdds is not None:
        m.vdd = {d: [v for v in vs if any(math.isclose(v, x) for x in vdds)] for d, vs in m.vdd.items()}
    items_1v8 = [fo4.cell_name(f) for f in m.flavours if fo4.DOMAIN[f] == "1v8"] + m.cells
    items_5v = [fo4.cell_name(f) for f in m.flavours if fo4.DOMAIN[f] == "5v"]
    pts: list[tuple[str, PVT]] = []
    # run order: flavours first (cheap: FO4, STA and the sanity orderings early), tt / ff / ss before
    # sf / fs, then the kit's PVT points
    order = sorted(m.corners, key=lambda c: ("tt", "ff", "ss", "sf", "fs").index(c))
    for items, dom in ((items_5v, "5v"), (items_1v8, "1v8")):
        flv = [i for i in items if fo4.flavour_of(i)]
        for group in (flv, [i for i in items if not fo4.flavour_of(i)]):
            for c in order:
                for v in m.vdd.get(dom, []):
                    p = PVT.make(c, m.temperature, v)
                    pts += [(i, p) for i in group]
            is_flv = group is flv
            if dom == "1v8" and (m.kit_flavours or not is_flv):
                for name in m.kit_pvts:
                    p = PVT.parse(name)
                    if p.corner in m.corners:
                        pts += [(i, p) for i in group]
    # de-duplicate, keep order
    seen, m.points = set(), []
    for i, p in pts:
        if (i, p.name) not in seen:
            seen.add((i, p.name))
            m.points.append((i, p))
    return m


# --------------------------------------------------------------------------------------------- helpers
def _log(msg: str) -> None:
    print(f"[matrix] {msg}", file=sys.stderr, flush=True)


def _rdir(m: Matrix) -> Path:
    d = m.out / "report"
    d.mkdir(parents=True, exist_ok=True)
    return d


def _load_json(path: Path, default):
    try:
        return json.loads(path.read_text())
    except (FileNotFoundError, json.JSONDecodeError):
        return default


def _save_json(path: Path, obj) -> None:
    atomic_write_text(path, json.dumps(obj, indent=1, default=float))


def _write_csv(path: Path, rows: list[dict]) -> None:
    cols = []
    for r in rows:
        cols += [k for k in r if k not in cols]
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=cols)
        w.writeheader()
        w.writerows(rows)


# --------------------------------------------------------------------------------------------- stages
def stage_fo4(kit: Kit, m: Matrix) -> list[dict]:
    pts = m.flavour_points()
    if not pts:
        return []
    rows = fo4.measure_chains(kit, pts, n_jobs=m.jobs)
    _save_json(_rdir(m) / "fo4.json", rows)
    return rows


def _record_batch(rdir: Path, log: dict, name: str, t0: float, res: list) -> None:
    """Add one batch's wall time, ngspice runs (pool.LAST_STATS) and cells to batches.json."""
    b = log.setdefault(name, {"wall_s": 0.0, "runs": 0, "cells": []})
    b["wall_s"] += time.time() - t0
    b["runs"] += pool.LAST_STATS.runs
    b["cells"] = sorted(set(b["cells"]) | {r.cell for r in res})
    _save_json(rdir / "batches.json", log)


def stage_lib(kit: Kit, m: Matrix) -> list[dict]:
    """One characterise() batch per PVT for the points whose Liberty is missing. Returns failures."""
    rdir = _rdir(m)
    batches_log = _load_json(rdir / "batches.json", {})
    by_pvt: dict[str, list[str]] = {}
    pvt_of = {}
    for c, p in m.points:
        if not lib_path(m.out, p.name, c).exists():
            by_pvt.setdefault(p.name, []).append(c)
            pvt_of[p.name] = p
    done = sum(1 for c, p in m.points if lib_path(m.out, p.name, c).exists())
    _log(f"Liberty: {done}/{len(m.points)} (cell, PVT) files present, {len(by_pvt)} PVT batches to run")
    nl, facts = fo4.netlists_and_facts(kit, m.flavours)
    failures = []
    if len(by_pvt) > 1:
        # all missing points in ONE pool batch (longest decks first): per-PVT batches each waited for
        # their slowest deck (measured: 90-300 s batches at tt with one clkinv_8 deck running alone).
        # If any deck fails, every other finished deck is cached and the per-PVT batches below
        # re-collect them, so the failure is isolated to its own (cell, PVT).
        pts = [(c, pvt_of[pn]) for pn, cs in by_pvt.items() for c in cs]
        _log(f"one batch: {len(pts)} (cell, PVT) points over {len(by_pvt)} PVTs")
        t0 = time.time()
        try:
            res = characterise(kit, [], [], n_jobs=m.jobs, netlists=nl, facts=facts, points=pts)
        except RunError as e:
            _log(f"one batch FAILED: {str(e)[:300]}; going on PVT by PVT (finished decks are cached)")
            _record_batch(rdir, batches_log, "all (failed, finished decks cached)", t0, [])
        else:
            write_cells(kit, res, m.out)
            _record_batch(rdir, batches_log, "all", t0, res)
            _log(f"one batch done in {time.time() - t0:.0f} s; {done + len(res)}/{len(m.points)} Liberty files")
            by_pvt = {}
    for k, (pname, cells) in enumerate(by_pvt.items(), 1):
        _log(f"batch {k}/{len(by_pvt)}: {pname}: {len(cells)} cells ({', '.join(c.replace('sky130_fd_sc_hd__', '') for c in cells)})")
        t0 = time.time()
        try:
            res = characterise(kit, cells, [pvt_of[pname]], n_jobs=m.jobs, netlists=nl, facts=facts)
        except RunError as e:
            _log(f"batch {pname} FAILED: {str(e)[:300]}; retrying cell by cell (finished decks are cached)")
            res = []
            for c in cells:
                try:
                    res += characterise(kit, [c], [pvt_of[pname]], n_jobs=m.jobs, netlists=nl, facts=facts)
                except RunError as e1:
                    failures.append({"pvt": pname, "cells": [c], "error": str(e1)})
                    _log(f"{pname} {c} FAILED: {str(e1)[:300]}")
        write_cells(kit, res, m.out)
        _record_batch(rdir, batches_log, pname, t0, res)
        done += len(res)
        _log(f"batch {pname} done in {time.time() - t0:.0f} s; {done}/{len(m.points)} Liberty files")
    _save_json(rdir / "failures.json", failures)
    return failures


def stage_sta(kit: Kit, m: Matrix, rows: list[dict]) -> list[dict]:
    for r in rows:
        p = lib_path(m.out, r["pvt"], fo4.cell_name(r["flavour"]))
        if p.exists():
            r.update(sta_vs_spice(sta_chain([p], fo4.cell_name(r["flavour"])), r))
    _save_json(_rdir(m) / "fo4.json", rows)
    return rows


def stage_merge(m: Matrix) -> list[Path]:
    out = []
    for d in sorted(p for p in (m.out / "lib").glob("*") if p.is_dir()):
        ins = sorted(d.glob("*.lib"))
        target = m.out / "lib" / f"{d.name}.lib"
        if ins and (not target.exists() or target.stat().st_mtime < max(f.stat().st_mtime for f in ins)):
            merge(ins, target, f"ttw_{d.name}")
        if ins:
            out.append(target)
    return out


def load_tables(m: Matrix) -> dict:
    """{(cell, pvt): {(arc key..., table): np.array}} of the delay tables of every written file."""
    out = {}
    for c, p in m.points:
        f = lib_path(m.out, p.name, c)
        if not f.exists():
            continue
        for cell in read_library(f).cells:
            d = {}
            for a in cell.arcs:
                for t in DELAYS:
                    v = a.tables.get(t)
                    if v is not None and not v.scalar:
                        d[a.key() + (t,)] = (np.asarray(v.values, float), np.asarray(v.index_1, float),
                                             np.asarray(v.index_2, float), a.timing_type)
            out[(c, p.name)] = d
    return out


def _arc_name(key) -> str:
    pin, rp, tt, sense, when, t = key
    return f"{rp}->{pin} {tt}/{sense}{' when ' + when if when else ''} {t}"


def sanity(tables: dict, fo4_rows: list[dict], th: Thresholds | None = None) -> tuple[list[dict], dict]:
    """Violations of ff < tt < ss (equal VDD, temperature) and of delay rising as VDD falls (equal
    corner, temperature), per arc table (pointwise) and per FO4 chain. Returns (violations, counts).

    A table point where the slower PVT's delay is shorter than half the input ramp (the output crosses
    50 % before the input has finished switching) is slew-dominated: its delay is set by where the
    switching threshold lies relative to 50 % of VDD, which corners and supplies move either way, so no
    ordering is expected there. Such violations are still listed, with severity "slew-dominated";
    every other one is an "ERROR" (what a mislabelled corner produces). three_state_disable tables are
    not judged (their value is the bench's pull-resistor RC). Tables are compared at the (slew, load)
    points their grids share (the kit's grids differ between its PVT files)."""
    th = th or Thresholds()
    viol, checked = [], {"corner_pairs": 0, "vdd_pairs": 0, "points": 0, "slew_dominated_points": 0,
                            "n/a_points": 0}
    pv = {}
    for (c, pname) in tables:
        p = PVT.parse(pname)
        pv.setdefault(c, {})[pname] = p

    def cmp(kind, c, fast, slow, tf, ts, label):
        for key in tf.keys() & ts.keys():
            (a, i1, i2, ttype), (b, j1, j2, _) = tf[key], ts[key]
            # the kit's grids differ between its PVT files: compare at the (slew, load) points both
            # grids share exactly, never at equal indices
            r1 = [(k, int(np.flatnonzero(np.isclose(j1, x, rtol=1e-6))[0])) for k, x in enumerate(i1)
                  if np.isclose(j1, x, rtol=1e-6).any()]
            r2 = [(k, int(np.flatnonzero(np.isclose(j2, x, rtol=1e-6))[0])) for k, x in enumerate(i2)
                  if np.isclose(j2, x, rtol=1e-6).any()]
            if not r1 or not r2:
                continue
            a = a[np.ix_([k for k, _ in r1], [k for k, _ in r2])]
            b = b[np.ix_([k for _, k in r1], [k for _, k in r2])]
            i1 = i1[[k for k, _ in r1]]
            checked["points"] += a.size
            if ttype == "three_state_disable":
                # time for the output to move 10 % of VDD through the bench's 10 kohm pull: the bench's
                # RC, not a device delay; no ordering expected
                checked["n/a_points"] += a.size
                continue
            half_ramp = np.array([th.ramp(x) / 2 for x in i1])[:, None] * np.ones_like(a)
            slewdom = b < half_ramp
            checked["slew_dominated_points"] += int(slewdom.sum())
            bad = ~(a < b)
            for sev, mask in (("ERROR", bad & ~slewdom), ("slew-dominated", bad & slewdom)):
                if mask.any():
                    i = np.unravel_index(np.argmax(np.where(mask, a - b, -np.inf)), a.shape)
                    viol.append({"check": kind, "severity": sev, "cell": c, "arc": _arc_name(key),
                                 "faster": fast, "slower": slow, "n_points": int(mask.sum()), "of": int(a.size),
                                 "worst_index": [int(x) for x in i], "worst_slew_ns": float(i1[i[0]]),
                                 "faster_ns": float(a[i]), "slower_ns": float(b[i]), "what": label})

    for c, pvts in pv.items():
        for p in pvts.values():
            if p.corner == "tt":
                for fast, slow in (("ff", "tt"), ("tt", "ss")):
                    pf = PVT.make(fast, p.temp, p.vdd).name if fast != "tt" else p.name
                    ps = PVT.make(slow, p.temp, p.vdd).name if slow != "tt" else p.name
                    if pf in pvts and ps in pvts:
                        checked["corner_pairs"] += 1
                        cmp("ff<tt<ss", c, pf, ps, tables[(c, pf)], tables[(c, ps)], "table point")
        groups: dict = {}
        for p in pvts.values():
            groups.setdefault((p.corner, p.temp), []).append(p)
        for g in groups.values():
            g.sort(key=lambda p: -p.vdd)
            for hi, lo in zip(g, g[1:]):
                checked["vdd_pairs"] += 1
                cmp("VDD falls -> slower", c, hi.name, lo.name, tables[(c, hi.name)], tables[(c, lo.name)],
                    "table point")
    # FO4 chains
    by = {(r["flavour"], r["pvt"]): r for r in fo4_rows}
    for (f, pname), r in by.items():
        p = PVT.parse(pname)
        pairs = []
        if p.corner == "tt":
            pairs += [(PVT.make("ff", p.temp, p.vdd).name, pname), (pname, PVT.make("ss", p.temp, p.vdd).name)]
        nxt = [q for (g, qn), q in ((k, PVT.parse(k[1])) for k in by) if g == f and q.corner == p.corner
               and q.temp == p.temp and q.vdd < p.vdd]
        if nxt:
            pairs.append((pname, max(nxt, key=lambda q: q.vdd).name))
        for a, b in pairs:
            if (f, a) in by and (f, b) in by:
                for k in ("fo4_50", "fo4_90", "d50r", "d50f"):
                    checked["points"] += 1
                    if not by[(f, a)][k] < by[(f, b)][k]:
                        viol.append({"check": "FO4 chain", "severity": "ERROR", "cell": fo4.cell_name(f), "arc": k, "faster": a,
                                     "slower": b, "n_points": 1, "of": 1, "worst_index": [],
                                     "faster_ns": by[(f, a)][k], "slower_ns": by[(f, b)][k], "what": "chain"})
    return viol, checked


def stage_compare(kit: Kit, m: Matrix) -> dict:
    """Kit comparison (ttw.check.compare) of the hd cells at every shipped PVT that has our files."""
    out = {}
    shipped = set(kit.shipped_pvts())
    for pname in sorted({p.name for c, p in m.points if p.name in shipped}):
        cells = [c for c in m.cells if lib_path(m.out, pname, c).exists()]
        if not cells:
            continue
        res = compare.compare_kit(kit, m.out, pname, cells)
        d = m.out / "report" / "compare" / pname
        d.mkdir(parents=True, exist_ok=True)
        name = f"accuracy_{pname}"
        compare.write_csv(d / f"{name}.csv", res["rows"], compare.CSV_COLS)
        rows = [r for r in res["rows"] if not r.get("scalar")]
        compare.plot_hist(d / f"{name}_hist.png", rows, "rel_points",
                          f"ours / kit - 1 per table point ({pname}; kit |v| >= 5 ps)")
        (d / f"{name}.md").write_text(compare.report_md(kit, pname, m.out, res, None, name, {}, d))
        judged = [r for r in rows if r["pass"] is not None]
        allrel = [x for r in rows for x in r["rel_points"]]
        per_t = {}
        for t in compare.TABLES:
            rr = [r["median_rel_err"] for r in judged if r["table"] == t]
            if rr:
                per_t[t] = float(np.median(rr))
        out[pname] = {"cells": len(cells), "tables": len(judged), "pass": sum(bool(r["pass"]) for r in judged),
                      "median_abs_rel": float(np.median(np.abs(allrel))) if allrel else None,
                      "median_signed_rel": float(np.median(allrel)) if allrel else None,
                      "per_table_median": per_t, "report": str(d / f"{name}.md")}
        _log(f"kit comparison {pname}: median |err| {100 * out[pname]['median_abs_rel']:.1f} %, "
             f"{out[pname]['pass']}/{len(judged)} tables within bar")
    _save_json(_rdir(m) / "compare.json", out)
    return out


def stage_offgrid(kit: Kit, m: Matrix) -> dict:
    """Off-grid error (interpolated table vs direct ngspice) of every flavour point that has a file."""
    pts = [(f, p) for f, p in m.flavour_points() if lib_path(m.out, p.name, fo4.cell_name(f)).exists()]
    if not pts:
        return {}
    nl, facts = fo4.netlists_and_facts(kit, m.flavours)
    work = []
    for f, p in pts:
        c = fo4.cell_name(f)
        pl = plan_cells(kit, [c], [p], n_jobs=m.jobs, netlists=nl, facts=facts)[0]
        th = Thresholds.from_header(libhdr.header(shipped_for(kit, p)))
        ptsx = {pr: compare.offgrid_points(g[0], g[1]) for pr, g in pl.grids.items()}
        work.append((f, p, pl, th, timing_jobs(kit, pl, th, points=ptsx)))
    jobs = [j for *_, tj in work for *_, j in tj]
    results = iter(run_jobs(jobs, n_jobs=m.jobs, label="off-grid"))
    allpts: dict[str, list] = {}
    summary = {}
    for f, p, pl, th, tj in work:
        direct: dict = {}
        for (st, s, loads, job) in tj:
            vals = values_of(st, loads, job, next(results), p.vdd, th)
            for (ttype, sense, table), row in vals.items():
                tab = direct.setdefault((st.pin, st.related_pin, ttype, sense, table), {})
                for cl, v in zip(loads, row):
                    tab[(s, cl)] = max(v, tab.get((s, cl), -math.inf))
        ours = read_library(lib_path(m.out, p.name, pl.cell)).cells
        rows, points = compare.offgrid_compare(ours, {pl.cell: direct})
        for q in points:
            q["pvt"] = p.name
            q["corner_label"] = p.corner
        allpts.setdefault(f, []).extend(points)
        w = max(points, key=lambda q: abs(q["rel_err"]))
        summary[f"{f} {p.name}"] = {"n": len(points), "worst_rel": w["rel_err"], "worst_table": w["table"],
                                    "median_abs_rel": float(np.median([abs(q["rel_err"]) for q in points])),
                                    "worst_abs_ps": max(abs(q["abs_err_ps"]) for q in points),
                                    "worst_direct_ns": w["direct_ns"]}
    rdir = _rdir(m)
    for f, points in allpts.items():
        # stacked by corner: plot_hist stacks by its "cell" field
        compare.plot_hist(rdir / f"offgrid_{f}.png", [dict(q, cell=q["corner_label"]) for q in points], "rel_err",
                          f"{fo4.cell_name(f)}: interpolated table / direct ngspice - 1 (all PVTs, by corner)",
                          compare.OFFGRID_BAR)
        _write_csv(rdir / f"offgrid_{f}.csv", points)
    _save_json(rdir / "offgrid.json", summary)
    return summary


# --------------------------------------------------------------------------------------------- report
def write_report(kit: Kit, m: Matrix, fo4_rows, failures, viol, counts, comp, og, times) -> Path:
    rdir = _rdir(m)
    batches = _load_json(rdir / "batches.json", {})
    have = sum(1 for c, p in m.points if lib_path(m.out, p.name, c).exists())
    L = ["# Corner x VDD matrix (issue #5)", "",
         f"Config: `{m.out}` from the matrix config; {len(m.cells)} hd cells, flavours {' '.join(m.flavours)}, "
         f"corners {' '.join(m.corners)} at {m.temperature:g} C, supplies {m.vdd}, plus kit PVT points "
         f"{' '.join(m.kit_pvts) or '(none)'}.", "",
         f"Liberty files: **{have}/{len(m.points)}** (cell, PVT) points written. "
         f"Characterisation wall time summed over all runs (resumes included): "
         f"**{sum(b['wall_s'] for b in batches.values()) / 60:.1f} min** in {len(batches)} batches, "
         f"{sum(b['runs'] for b in batches.values())} ngspice decks run (cache hits excluded), -j {m.jobs}.", "",
         "This invocation's stage times: " + ", ".join(f"{k} {v:.0f} s" for k, v in times.items()), ""]
    if failures:
        L += ["## Failed batches (RunError, not hidden)", ""]
        L += [f"- {x['pvt']} ({len(x['cells'])} cells): `{x['error'][:600]}`" for x in failures]
        L.append("")
    if fo4_rows:
        L += ["## FO4 chains", "", "Delays in ps (DUT of the chain; 50 %: Liberty convention; 90 %: input 50 % to "
              "90 % of the output swing, the reference's crossing). STA: OpenSTA report_dcalc on the same chain "
              "with our Liberty of that PVT; err = STA / SPICE - 1.", "",
              "| flavour | PVT | FO4 50 % | FO4 90 % | rise 50 % | fall 50 % | STA FO4 | err FO4 | err rise | err fall |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for r in sorted(fo4_rows, key=lambda r: (fo4.FLAVOURS.index(r["flavour"]), r["corner"], r["temp"], -r["vdd"])):
            s = lambda k, f="{:.1f}", sc=1e3: (f.format(r[k] * sc) if k in r else "-")
            L.append(f"| {r['flavour']} | {r['pvt']} | {s('fo4_50')} | {s('fo4_90')} | {s('d50r')} | {s('d50f')} | "
                     f"{s('sta_fo4_50')} | {s('err_fo4', '{:+.1f} %', 100)} | {s('err_r', '{:+.1f} %', 100)} | "
                     f"{s('err_f', '{:+.1f} %', 100)} |")
        errs = [abs(r["err_fo4"]) for r in fo4_rows if "err_fo4" in r]
        edge = [abs(r[k]) for r in fo4_rows for k in ("err_r", "err_f") if k in r]
        if errs:
            L += ["", f"STA vs SPICE over {len(errs)} chains: FO4 |err| median {100 * np.median(errs):.1f} %, "
                  f"worst {100 * max(errs):.1f} %; per edge worst {100 * max(edge):.1f} %.", ""]
        L += ["![FO4 vs VDD](fo4_vdd.png)", ""]
    L += ["## Sanity orderings", "",
          f"Checked {counts.get('corner_pairs', 0)} (ff,tt)/(tt,ss) pairs and {counts.get('vdd_pairs', 0)} "
          f"adjacent-VDD pairs, {counts.get('points', 0)} delay points (cell_rise / cell_fall of every arc, "
          f"pointwise, and the FO4 chains). **{sum(v['severity'] == 'ERROR' for v in viol)} errors** (violations "
          f"outside the slew-dominated region); {sum(v['severity'] != 'ERROR' for v in viol)} arc tables with "
          f"violations only where the delay is slew-dominated (slower PVT's delay < half the input ramp; "
          f"{counts.get('slew_dominated_points', 0)} such points in all; no ordering expected there, see "
          f"ttw.flows.matrix.sanity). Not judged: {counts.get('n/a_points', 0)} three_state_disable points (the "
          "bench's 10 kohm pull RC, not a device delay). Tables of different kit grids are compared at the "
          "(slew, load) points both grids share.", ""]
    if viol:
        L += ["| severity | check | cell | arc | faster PVT | slower PVT | points | worst at slew ns | worst: faster ns vs slower ns |",
              "|---|---|---|---|---|---|---|---|---|"]
        L += [f"| {v['severity']} | {v['check']} | {v['cell'].replace('sky130_fd_sc_hd__', '')} | {v['arc']} | {v['faster']} | "
              f"{v['slower']} | {v['n_points']}/{v['of']} | {v.get('worst_slew_ns', '-')} | {v['faster_ns']:.4g} vs {v['slower_ns']:.4g} |"
              for v in viol[:200]]
        L.append("")
    L += ["## Against the kit (every shipped PVT with our files)", ""]
    if comp:
        L += ["| PVT | cells | tables within bar | median \\|err\\| all points | signed median | "
              "cell_rise | cell_fall | rise_tr | fall_tr | report |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for pname, c in comp.items():
            pt = c["per_table_median"]
            g = lambda t: f"{100 * pt[t]:.1f} %" if t in pt else "-"
            L.append(f"| {pname} | {c['cells']} | {c['pass']}/{c['tables']} | {100 * c['median_abs_rel']:.1f} % | "
                     f"{100 * c['median_signed_rel']:+.1f} % | {g('cell_rise')} | {g('cell_fall')} | "
                     f"{g('rise_transition')} | {g('fall_transition')} | compare/{pname}/accuracy_{pname}.md |")
    else:
        L.append("No shipped PVT has our files yet.")
    L += ["", "## Off-grid error per flavour (table vs direct ngspice)", ""]
    if og:
        L += ["Relative error = interpolated / direct - 1 (ttw.check.compare.offgrid_compare, no absolute floor: "
              "the worst relative errors sit where the direct delay is near zero, see 'at direct').", "",
              "| flavour PVT | points | median \\|err\\| | worst rel | at direct ns | worst table | worst abs ps |",
              "|---|---|---|---|---|---|---|"]
        L += [f"| {k} | {v['n']} | {100 * v['median_abs_rel']:.2f} % | {100 * v['worst_rel']:+.2f} % | "
              f"{v.get('worst_direct_ns', float('nan')):.4g} | {v['worst_table']} | {v.get('worst_abs_ps', float('nan')):.1f} |"
              for k, v in og.items()]
        L += [""] + [f"![off-grid {f}](offgrid_{f}.png)" for f in m.flavours if (rdir / f"offgrid_{f}.png").exists()]
    path = rdir / "matrix.md"
    path.write_text("\n".join(L) + "\n")
    return path


# --------------------------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    p.add_argument("--config", type=Path, default=DEFAULT_CONFIG, help="matrix config (TOML)")
    p.add_argument("--out", type=Path, default=None, help="output folder (default: the config's run.out)")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=None, help="ngspice processes (default: the config's)")
    p.add_argument("--cells", nargs="*", default=None, help="only these hd cells (none: `--cells`)")
    p.add_argument("--flavours", nargs="*", default=None, help="only these flavours")
    p.add_argument("--corners", nargs="+", default=None)
    p.add_argument("--vdds", nargs="+", type=float, default=None, help="only these supplies")
    p.add_argument("--no-kit-points", action="store_true", help="without the kit's shipped PVT points")
    p.add_argument("--stages", nargs="+", default=list(STAGES), choices=STAGES)
    p.add_argument("--list", action="store_true", help="print the (cell, PVT) points and exit")
    p.add_argument("--pdk-root", default=None)


def run(args) -> int:
    kit = Kit.sky130(args.pdk_root)
    cfg = load_config(args.config, kit)
    m = build(kit, cfg, args.cells, args.flavours, args.corners, args.vdds, not args.no_kit_points,
              args.out, args.jobs)
    if args.list:
        for c, p in m.points:
            print(p.name, c)
        print(f"{len(m.points)} points")
        return 0
    import os
    os.environ.setdefault("TTW_OUT", str(m.out))
    _log(f"{len(m.points)} (cell, PVT) points, {len({p.name for _, p in m.points})} PVTs, -j {m.jobs}")
    times: dict[str, float] = {}
    st = set(args.stages)
    rdir = _rdir(m)
    fo4_rows = _load_json(rdir / "fo4.json", [])
    failures = _load_json(rdir / "failures.json", [])
    viol, counts, comp, og = [], {}, _load_json(rdir / "compare.json", {}), _load_json(rdir / "offgrid.json", {})

    def timed(name, fn, *a):
        t0 = time.time()
        r = fn(*a)
        times[name] = time.time() - t0
        return r

    if "fo4" in st:
        fo4_rows = timed("fo4", stage_fo4, kit, m)
        if fo4_rows:
            fo4.plot_fo4(fo4_rows, rdir / "fo4_vdd.png")
    if "lib" in st:
        failures = timed("lib", stage_lib, kit, m)
    if "sta" in st:
        fo4_rows = timed("sta", stage_sta, kit, m, fo4_rows)
    if "merge" in st:
        timed("merge", stage_merge, m)
    if "sanity" in st:
        th = Thresholds.from_header(libhdr.header(kit.shipped_liberty("tt_025C_1v80")))
        viol, counts = timed("sanity", lambda: sanity(load_tables(m), fo4_rows, th))
        _write_csv(rdir / "sanity.csv", viol) if viol else (rdir / "sanity.csv").write_text("no violations\n")
        _save_json(rdir / "sanity.json", {"violations": viol, "checked": counts})
        _log(f"sanity: {sum(v['severity'] == 'ERROR' for v in viol)} errors, "
             f"{sum(v['severity'] != 'ERROR' for v in viol)} slew-dominated-only tables, {counts['points']} points")
    if "compare" in st:
        comp = timed("compare", stage_compare, kit, m)
    if "offgrid" in st:
        og = timed("offgrid", stage_offgrid, kit, m)
    if fo4_rows:
        _write_csv(rdir / "fo4.csv", fo4_rows)
    _save_json(rdir / "times.json", times)
    if "report" in st:
        path = write_report(kit, m, fo4_rows, failures, viol, counts, comp, og, times)
        _log(f"report: {path}")
    return 1 if failures or any(v["severity"] == "ERROR" for v in viol) else 0
