"""`ttw library`: every cell of a kit at one or more PVTs -> one merged Liberty per PVT, the cells it could
not do listed with their reasons, and a library-wide report against the kit (issue 22).

    ttw library --kit sky130A --pvt tt_025C_1v80 --out out/library [-j N] [--cells 'sky130_fd_sc_hd__a2*']
    ttw library --kit sg13g2 --pvt all        # every PVT the kit ships Liberty for

Per PVT:
1. The cells: every cell of the kit's shipped Liberty for that PVT that its netlist has (sky130 hd: 428;
   sg13g2: 84), or those matching --cells (shell patterns), minus --exclude. The kit's Liberty ships no
   fill / tap cells for sky130 hd (its netlist has them: they have no pins but the supplies), so neither
   do we.
2. Routing by the kit's interface facts, then everything derived by simulation and checked against the
   kit's declaration (equivalence, never copied):
   - physical-only (no output pin) and constant (tie) cells: ttw.char.static (area and pg_pins as the
     kit's interface; pin capacitance, a tie output's level and leakage measured);
   - a cell the kit declares with an ff / latch / statetable group: the structure deck
     (ttw.char.seq.derive_structures) and ttw.char.seq, then leakage per input vector and Q
     (ttw.char.seqleak; clock gates none, said in the report) and flip-flop power (ttw.char.power.seq_power_for);
   - every other cell (combinational and three-state): ttw.char.comb (function by simulation, arcs,
     tables, pin caps, leakage, internal power), in chunks of --chunk cells, each chunk one pool batch.
   A batch that fails is split in halves down to single cells (every deck that ran is cached, so only
   the failing cells' decks run again): a cell the bench cannot do is a line of the report with its stage
   and reason, never silently dropped; the other cells are written; the exit status is then 1.
3. One Liberty per cell (OUT/lib/<pvt>/<cell>.lib), merged into OUT/lib/<pvt>.lib (library
   ttw_<kit library>_<pvt>),
   which OpenSTA and Yosys read (any warning is reported).
4. Every written cell against the kit's tables (ttw.check.compare: delay, transition, constraint and
   internal-power tables, median |ours/kit - 1| per table, bar 25 %), summarised per table type and per
   family (the cell name without its drive strength), with a histogram; leakage per state and per cell
   against the kit's (a ratio); the ngspice CPU per stage; OUT/library/<pvt>/: report.md, tables.csv,
   families.csv, cells.csv (status per cell), leakage.csv, summary.json, hist.png; OUT/manifest.json.
Nothing here copies a kit table; the kit's files give interface facts and the reference.
"""
from __future__ import annotations

import csv
import fnmatch
import json
import math
import re
import sys
import time
import traceback
from pathlib import Path

import numpy as np

from ..char import seq
from ..char.comb import characterise, plan_cells
from ..char.power import seq_power_for
from ..char.seqleak import seq_leakage
from ..char.static import characterise_static, static_kind
from ..check import compare as C
from ..check import sta_read, yosys_read
from ..errors import TTWError
from ..kit import Kit, add_kit_argument, libhdr
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..liberty import build_cell, merge, write_cells
from ..run import manifest
from ..run.pool import check_writable, jobs_arg

STAGES = ("static", "sequential", "combinational")
EPILOG = __doc__.split("\n", 2)[2]          # `ttw library --help` explains the run after the options


def _log(msg: str) -> None:
    print(f"[library] {msg}", file=sys.stderr, flush=True)


def family(kit: Kit, cell: str) -> str:
    """The cell's name without the library prefix and the drive strength: sky130_fd_sc_hd__a21oi_2 ->
    a21oi, sg13g2_dfrbp_1 -> dfrbp, sg13g2_tiehi -> tiehi."""
    short = cell.split("__", 1)[1] if "__" in cell else re.sub(r"^sg13g2_", "", cell)
    return re.sub(r"_\d+$", "", short)


def library_cells(kit: Kit, pvt: str, patterns=None, exclude=None) -> list[str]:
    """The cells of the kit's shipped Liberty at `pvt` that its netlist has, filtered by shell patterns."""
    ship = kit.shipped_liberty(pvt)
    have = set(kit.cell_names())
    cells = [c for c in libhdr.cells(ship) if c in have]
    if patterns:
        cells = [c for c in cells if any(fnmatch.fnmatchcase(c, p) for p in patterns)]
        if not cells:
            raise TTWError(f"no cell of {ship.name} matches {' '.join(patterns)}")
    if exclude:
        cells = [c for c in cells if not any(fnmatch.fnmatchcase(c, p) for p in exclude)]
    return sorted(cells)


def family_sample(kit: Kit, cells: list[str]) -> list[str]:
    """One cell per family: the lowest drive strength of 1 or more (a family with only a _0 or no drive
    suffix: that cell). sky130 hd: 158 of 428 cells; every cell kind and arc type of the kit, the cheapest
    decks of each (the fewest transistor fingers)."""
    fam: dict = {}
    for c in cells:
        fam.setdefault(family(kit, c), []).append(c)

    def drive(c: str) -> tuple:
        m = re.search(r"_(\d+)$", c)
        d = int(m.group(1)) if m else 0
        return (d == 0, d)
    return sorted(min(v, key=drive) for v in fam.values())


def route(kit: Kit, pvt: PVT, cell: str) -> str:
    """static | sequential | combinational, from the kit's interface facts of the cell."""
    f = libhdr.cell_facts(shipped_for(kit, pvt), cell)
    if static_kind(f):
        return "static"
    if f.get("sequential") or f.get("statetable"):
        return "sequential"
    return "combinational"


def _reason(e: BaseException) -> str:
    if isinstance(e, TTWError):
        return " ".join(str(e).split())
    tb = traceback.extract_tb(e.__traceback__)[-1]
    return f"internal error {type(e).__name__}: {e} ({Path(tb.filename).name}:{tb.lineno})"


def isolated(fn, items: list, name, label: str) -> tuple[dict, dict]:
    """fn(items) -> one result per item, in order. Returns ({name(item): result}, {name(item): reason}).
    A batch that raises is split in two and each half tried as a batch, down to single items: a cell
    whose decks cannot even be built (nothing of its batch ran) costs log2(n) smaller batches, not n
    one-deck runs, and the decks that did run are cached, so a half run again is mostly cache hits."""
    try:
        out = fn(items)
        return {name(i): r for i, r in zip(items, out)}, {}
    except KeyboardInterrupt:
        raise
    except Exception as e:              # noqa: BLE001 - every failure is reported per cell below
        if len(items) == 1:
            _log(f"{label}: {name(items[0])} failed: {_reason(e)[:200]}")
            return {}, {name(items[0]): _reason(e)}
        _log(f"{label}: a batch of {len(items)} failed ({_reason(e)[:160]}); each half again "
             f"(cached decks are not run again)")
    ok, bad = {}, {}
    h = len(items) // 2
    for part in (items[:h], items[h:]):
        o, b = isolated(fn, part, name, label)
        ok.update(o)
        bad.update(b)
    return ok, bad


def characterise_pvt(kit: Kit, pvt: PVT, cells: list[str], args) -> tuple[list, dict, dict]:
    """(results, {cell: route}, {cell: reason of failure}) of every cell at one PVT."""
    routes = {c: route(kit, pvt, c) for c in cells}
    by = {k: [c for c in cells if routes[c] == k] for k in STAGES}
    _log(f"{pvt.name}: {len(cells)} cells: {len(by['combinational'])} combinational (three-state included), "
         f"{len(by['sequential'])} sequential, {len(by['static'])} physical-only or constant")
    nets = None
    if args.netlist == "extracted":
        from ..char.extract import extracted_netlists
        nets, bad = isolated(lambda cs: [extracted_netlists(kit, cs)[c] for c in cs], cells, lambda c: c,
                             "extraction")
        failed = {c: f"extraction: {r}" for c, r in bad.items()}
        cells = [c for c in cells if c in nets]
        by = {k: [c for c in v if c in nets] for k, v in by.items()}
    else:
        failed = {}
    results = []
    kw = dict(n_jobs=args.jobs, dask=args.dask)
    if by["static"]:
        ok, bad = isolated(lambda cs: characterise_static(kit, [(c, pvt) for c in cs], netlists=nets, **kw),
                           by["static"], lambda c: c, "static")
        results += list(ok.values())
        failed.update({c: f"static: {r}" for c, r in bad.items()})
    comb = by["combinational"]
    chunks = [comb[k:k + args.chunk] for k in range(0, len(comb), args.chunk)]
    for n, ch in enumerate(chunks, 1):
        _log(f"{pvt.name}: combinational chunk {n}/{len(chunks)}: {len(ch)} cells ({_short(ch[0])} .. "
             f"{_short(ch[-1])})")
        # the function stage first (one cheap deck per cell, cached): a cell whose function is not the kit's
        # leaves the chunk before its timing decks, so the timing batch stays whole
        sup = args.grid == "superset"
        planned, bad = isolated(lambda cs: plan_cells(kit, [], [], netlists=nets, points=[(c, pvt) for c in cs],
                                                      superset=sup, **kw), ch, lambda c: c, "function")
        failed.update({c: f"combinational: {r}" for c, r in bad.items()})
        ch = [c for c in ch if c in planned]
        if not ch:
            continue
        ok, bad = isolated(lambda cs: characterise(kit, [], [], plans=[planned[c] for c in cs], superset=sup,
                                                   power=not args.no_power, **kw), ch, lambda c: c, "combinational")
        results += list(ok.values())
        failed.update({c: f"combinational: {r}" for c, r in bad.items()})
    if by["sequential"]:
        sts, bad = isolated(lambda cs: _structures(kit, pvt, cs, nets, kw), by["sequential"], lambda c: c,
                            "structure")
        failed.update({c: f"structure: {r}" for c, r in bad.items()})
        items = []
        for c, st in sts.items():
            if st is None:
                failed[c] = ("structure: the kit declares a state group but the structure deck found the "
                             "outputs combinational")
            else:
                items.append((c, pvt, st))
        ok, bad = isolated(lambda it: seq.characterise(kit, it, netlists=nets, **kw), items, lambda i: i[0],
                           "sequential")
        failed.update({c: f"sequential: {r}" for c, r in bad.items()})
        if ok:
            def with_leakage(rs):       # seq_leakage adds .leakage (input vector x Q) to the results it can
                seq_leakage(kit, rs, **kw)
                return rs
            _, lbad = isolated(with_leakage, list(ok.values()), lambda r: r.cell, "flip-flop leakage")
            for c, r in lbad.items():
                failed[c] = f"flip-flop leakage: {r}"
                ok.pop(c, None)
        if ok and not args.no_power:
            def with_power(rs):         # seq_power_for adds .power to the results it can
                seq_power_for(kit, rs, **kw)
                return rs
            _, pbad = isolated(with_power, list(ok.values()), lambda r: r.cell, "flip-flop power")
            for c, r in pbad.items():
                failed[c] = f"flip-flop power: {r}"
                ok.pop(c, None)
        results += list(ok.values())
    order = {c: k for k, c in enumerate(cells)}
    results.sort(key=lambda r: order[r.cell])
    return results, routes, failed


def _structures(kit, pvt, cs, nets, kw):
    got = seq.derive_structures(kit, [(c, pvt) for c in cs], nets, **kw)
    return [got[(c, pvt.name)] for c in cs]


def _g(x) -> str:
    return "-" if x is None else f"{x:.4g}"


def _short(cell: str) -> str:
    return cell.split("__", 1)[-1]


def write_pvt(kit: Kit, pvt: PVT, results: list, out: Path, failed: dict) -> tuple[list[Path], Path | None]:
    """One file per cell (a cell whose Liberty cannot be built is a failure), merged into OUT/lib/<pvt>.lib."""
    comment = manifest.liberty_comment(kit)
    ok, bad = isolated(lambda rs: write_cells(kit, rs, out, comment=comment), results, lambda r: r.cell,
                       "Liberty")
    failed.update({c: f"Liberty: {r}" for c, r in bad.items()})
    paths = [ok[r.cell] for r in results if r.cell in ok]
    if not paths:
        return [], None
    merged = merge(paths, Path(out) / "lib" / f"{pvt.name}.lib", f"ttw_{kit.spec.library}_{pvt.name}")
    return paths, merged


def compare_pvt(kit: Kit, pvt: PVT, out: Path, cells: list[str]) -> tuple[list, list, dict]:
    """(timing / constraint rows, power rows, {cell: reason} of cells whose comparison failed)."""
    ramp = Thresholds.from_header(libhdr.header(kit.shipped_liberty(pvt.name))).ramp
    ours = {c.name: c for c in C.our_cells(Path(out), pvt.name, cells)}
    rows, prows, bad = [], [], {}
    for name in cells:
        if name not in ours:
            continue
        try:
            kc = C.kit_cell(kit, pvt.name, name)
            r = C.compare_cell(ours[name], kc, ramp)
            p = C.compare_power(ours[name], kc) if ours[name].internal_power else {"rows": []}
        except Exception as e:          # noqa: BLE001 - a cell we cannot compare is listed, not dropped
            bad[name] = _reason(e)
            continue
        rows += r["rows"]
        prows += [x for x in p["rows"] if x.get("kind") == "output" and x["table"] in ("rise_power", "fall_power")]
        if r["missing"] or r["unmatched"]:
            rows.append({"cell": name, "table": "(arcs)", "pass": not (r["missing"] or r["unmatched"]),
                         "median_rel_err": float("nan"), "note": f"{len(r['missing'])} kit arcs we lack, "
                         f"{len(r['unmatched'])} arcs of ours the kit lacks"})
    return rows, prows, bad


def _ttype(row: dict) -> str:
    t = row.get("timing_type") or "combinational"
    if row["table"].endswith("_power"):
        return f"internal_power {row['table']}"
    if t in ("combinational", "combinational_rise", "combinational_fall"):
        return row["table"]
    return f"{t} {row['table']}"


def _judged(rows: list) -> list[dict]:
    """The table rows judged against the bar (a pass / fail and a finite median; not the arc-set rows)."""
    return [r for r in rows if r.get("table") != "(arcs)" and r.get("pass") is not None
            and np.isfinite(r.get("median_rel_err", float("nan")))]


def summarise(kit: Kit, rows: list, prows: list) -> tuple[list[dict], list[dict]]:
    """Per table type and per family: tables, tables judged, within the bar, median of the table
    medians, the worst table median and where, the worst point."""
    judged = _judged(rows + prows)

    def agg(group: dict) -> list[dict]:
        out = []
        for k, rs in sorted(group.items()):
            med = [r["median_rel_err"] for r in rs]
            w = max(rs, key=lambda r: r["median_rel_err"])
            wp = max(rs, key=lambda r: abs(r.get("worst_rel_err") or 0.0))
            out.append({"key": k, "tables": len(rs), "within": sum(bool(r["pass"]) for r in rs),
                        "median_of_medians": float(np.median(med)), "worst_median": w["median_rel_err"],
                        "worst_median_at": f"{_short(w['cell'])} {w.get('related_pin')}->{w.get('pin')} "
                                           f"{_ttype(w)}",
                        "worst_point": wp.get("worst_rel_err"),
                        "worst_point_at": f"{_short(wp['cell'])} {wp.get('related_pin')}->{wp.get('pin')} "
                                          f"{_ttype(wp)} at ({_g(wp.get('worst_at_slew'))}, {_g(wp.get('worst_at_load'))})"})
        return out
    by_type: dict = {}
    by_fam: dict = {}
    for r in judged:
        by_type.setdefault(_ttype(r), []).append(r)
        by_fam.setdefault(family(kit, r["cell"]), []).append(r)
    return agg(by_type), agg(by_fam)


def plot(path: Path, rows: list, prows: list, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 3.6))
    for rs, lab in ((rows, "timing / constraint tables"), (prows, "internal power tables")):
        v = [100 * r["median_rel_err"] for r in _judged(rs)]
        if v:
            ax.hist(np.clip(v, 0, 100), bins=np.arange(0, 102.5, 2.5), alpha=0.6, label=f"{lab} ({len(v)})")
    ax.axvline(100 * C.KIT_BAR, color="k", ls="--", lw=1, label="bar 25 %")
    ax.set_xlabel("median |ours / kit - 1| per table, % (clipped at 100)")
    ax.set_ylabel("tables")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def _pct(x) -> str:
    return "-" if x is None or not np.isfinite(x) else f"{100 * x:.1f} %"


def report(kit: Kit, pvt: PVT, args, cells, routes, results, failed, cmp_bad, reads, rows, prows,
           stats: dict, folder: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    types, fams = summarise(kit, rows, prows)
    done = {r.cell for r in results} - set(failed)
    kit_all = libhdr.cells(kit.shipped_liberty(pvt.name))
    judged = _judged(rows + prows)
    over = sorted([r for r in judged if not r["pass"]], key=lambda r: -r["median_rel_err"])
    with open(folder / "cells.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["cell", "family", "route", "status", "reason"])
        for c in cells:
            st = "failed" if c in failed else ("written, not compared" if c in cmp_bad else "written")
            w.writerow([c, family(kit, c), routes.get(c, ""), st, failed.get(c) or cmp_bad.get(c, "")])
    cols = ("cell", "pin", "related_pin", "timing_type", "timing_sense", "when", "table", "median_rel_err",
            "median_signed_rel_err", "worst_rel_err", "worst_at_slew", "worst_at_load", "pass", "note")
    with open(folder / "tables.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(cols)
        for r in rows + prows:
            w.writerow([r.get(k, "") for k in cols])
    with open(folder / "families.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["family", "tables", "within_bar", "median_of_medians", "worst_median", "worst_median_at",
                    "worst_point", "worst_point_at"])
        for f in fams:
            w.writerow([f["key"], f["tables"], f["within"], f"{f['median_of_medians']:.4f}",
                        f"{f['worst_median']:.4f}", f["worst_median_at"], f["worst_point"], f["worst_point_at"]])
    title = f"{kit.name} {pvt.name}: {len(done)} cells, {len(judged)} tables vs the kit"
    plot(folder / "hist.png", rows, prows, title)
    L = [f"# Whole library: {kit.spec.library} at {pvt.name} against the kit's own tables", "",
         f"Compared: our Liberty (`ttw library`, {args.netlist} netlists, {args.grid} grid, "
         f"{'no internal power' if args.no_power else 'internal power'}) with the shipped "
         f"`{kit.shipped_liberty(pvt.name).name}`, point for point on the kit's grid: median |ours/kit - 1| "
         f"per table, bar {100 * C.KIT_BAR:.0f} % (ttw.check.compare; values under the kit's absolute floor "
         f"are judged in ps / fJ as there). Every number from this project's ngspice runs.", "",
         "## Cells", "",
         f"- in the kit's Liberty: {len(kit_all)}; in its netlist too: {len(library_cells(kit, pvt.name))}; "
         f"asked for: {len(cells)}" + (" (`--families`: one cell per family, its lowest drive strength >= 1)"
                                       if getattr(args, "families", False) else ""),
         f"- written: **{len(done)}** ({sum(routes[c] == 'combinational' for c in done)} combinational / "
         f"three-state, {sum(routes[c] == 'sequential' for c in done)} sequential, "
         f"{sum(routes[c] == 'static' for c in done)} physical-only or constant)",
         f"- failed: **{len(failed)}**" + (" (each with its reason below)" if failed else ""),
         f"- written but not compared: {len(cmp_bad)}",
         f"- merged: `{stats.get('merged')}`; OpenSTA: {reads.get('sta')}; Yosys: {reads.get('yosys')}", "",
         "## Against the kit, per table type", "",
         "Worst point at (index_1, index_2): delay tables (input slew ns, load pF); constraint tables (related "
         "pin slew, constrained pin slew) as the kit's template orders them.", "",
         "| table type | tables | within 25 % | median of medians | worst median (where) | worst point (where) |",
         "|---|---:|---:|---:|---|---|"]
    for t in types:
        L.append(f"| {t['key']} | {t['tables']} | {t['within']} | {_pct(t['median_of_medians'])} | "
                 f"{_pct(t['worst_median'])} ({t['worst_median_at']}) | {_pct(t['worst_point'])} "
                 f"({t['worst_point_at']}) |")
    tot_in = sum(bool(r["pass"]) for r in judged)
    seq_cells = {c for c in done if routes.get(c) == "sequential"}
    js = [r for r in judged if r["cell"] in seq_cells]
    jc = [r for r in judged if r["cell"] not in seq_cells]
    L += ["", f"Combinational and three-state cells: {sum(bool(r['pass']) for r in jc)} of {len(jc)} tables within "
              f"the bar; sequential cells: {sum(bool(r['pass']) for r in js)} of {len(js)}."]
    L += ["", f"All: **{tot_in} of {len(judged)} tables** within the bar "
              f"({_pct(tot_in / len(judged) if judged else float('nan'))}); median of the table medians "
              f"{_pct(float(np.median([r['median_rel_err'] for r in judged])) if judged else float('nan'))}.",
          "", "![histogram](hist.png)", "",
          "## Families furthest from the kit (worst table median)", "",
          "| family | tables | within | median | worst median (where) |", "|---|---:|---:|---:|---|"]
    for f in sorted(fams, key=lambda f: -f["worst_median"])[:15]:
        L.append(f"| {f['key']} | {f['tables']} | {f['within']} | {_pct(f['median_of_medians'])} | "
                 f"{_pct(f['worst_median'])} ({f['worst_median_at']}) |")
    L += ["", f"{len(fams)} families in families.csv; {len(over)} tables over the bar in tables.csv "
              f"(column pass).", ""]
    L += leakage_section(kit, pvt, results, done, routes, folder)
    if failed or cmp_bad:
        L += ["## Cells not done", "", "| cell | stage: reason |", "|---|---|"]
        for c in cells:
            if c in failed or c in cmp_bad:
                why = failed.get(c) or f"compare: {cmp_bad[c]}"
                L.append(f"| {_short(c)} | {why[:300].replace('|', '/')} |")
        L.append("")
    L += ["## Run", "",
          f"- this run: decks {stats['run']} run, {stats['cached']} cached, {stats['failed']} failed; wall "
          f"{stats['wall_s']:.0f} s (characterisation {stats['char_s']:.0f} s, Liberty + merge "
          f"{stats['write_s']:.0f} s, reads {stats['read_s']:.0f} s, comparison {stats['cmp_s']:.0f} s); "
          f"ngspice CPU (user + sys) of the decks it ran {stats['cpu_s_run']:.0f} s; {stats['jobs']} worker(s)",
          f"- the library's cost whichever run made each deck (the cache entries' own CPU times): "
          f"{stats['decks_all']} deck runs looked up, {stats['cpu_s_all']:.0f} s of ngspice CPU "
          f"({stats['cpu_s_all'] / 3600:.2f} core-hours; on 8 cores at best {stats['cpu_s_all'] / 8 / 60:.0f} min)",
          "- the same by stage (pool label: deck runs, ngspice CPU s, share): " + "; ".join(
              f"{k} {n}, {c:.0f} s, {100 * c / max(stats['cpu_s_all'], 1e-9):.0f} %"
              for k, (n, c) in sorted(stats.get("cpu_by_stage", {}).items(), key=lambda kv: -kv[1][1])),
          f"- command: `{stats['command']}`", ""]
    (folder / "report.md").write_text("\n".join(L))
    summary = {"kit": kit.name, "pvt": pvt.name, "cells_in_kit": len(kit_all), "asked": len(cells),
               "written": len(done), "failed": failed, "not_compared": cmp_bad, "tables": len(judged),
               "tables_within": tot_in, "types": types, "reads": reads, "stats": stats,
               "routes": {k: sum(v == k for v in routes.values()) for k in STAGES}}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    return summary


def add_arguments(p) -> None:
    add_kit_argument(p)
    p.add_argument("--pvt", nargs="+", default=None, metavar="PVT",
                   help="PVT points as the kit names them (default: the kit's typical point); 'all': every "
                        "PVT the kit ships Liberty for (sky130 hd 16, sg13g2 6)")
    p.add_argument("--cells", nargs="+", default=None, metavar="PATTERN",
                   help="only the kit cells matching these shell patterns, e.g. 'sky130_fd_sc_hd__a2*' "
                        "(default: every cell of the kit's Liberty)")
    p.add_argument("--exclude", nargs="+", default=None, metavar="PATTERN", help="leave out these cells")
    p.add_argument("--families", action="store_true",
                   help="one cell per family (the lowest drive strength >= 1): sky130 hd 158 of 428 cells, "
                        "every cell kind and arc type at the least cost")
    p.add_argument("--out", default="out/library", type=Path,
                   help="output folder: lib/<pvt>/<cell>.lib, lib/<pvt>.lib (merged), library/<pvt>/ "
                        "(report.md, tables.csv, families.csv, cells.csv, summary.json, hist.png), manifest.json")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=None, help="ngspice processes (default: cores)")
    p.add_argument("--dask", metavar="SCHEDULER", help="run every deck through joblib's Dask backend on this "
                   "dask.distributed scheduler (README: several machines)")
    p.add_argument("--pdk-root", default=None, help="PDK_ROOT (default $PDK_ROOT or /opt/pdk)")
    p.add_argument("--grid", choices=("kit", "superset"), default="kit",
                   help="kit (default here): the kit's index grids, as the corner x VDD matrix; superset: "
                        "plus the midpoints a bilinear table needs (ttw.char.supergrid, ~3.4x the decks)")
    p.add_argument("--netlist", choices=("kit", "extracted"), default="kit",
                   help="kit netlists (plain, default), or Magic-extracted from the layout (sky130 only; "
                        "ttw.char.extract)")
    p.add_argument("--no-power", action="store_true", help="leave out internal_power")
    p.add_argument("--chunk", type=int, default=48,
                   help="combinational cells per pool batch (default 48): a batch that fails is re-run "
                        "cell by cell from the cache")
    p.add_argument("--no-compare", action="store_true", help="write and read the library only")


def leakage_vs_kit(kit: Kit, pvt: PVT, results: list, done: set) -> tuple[list[dict], list[str]]:
    """Per written cell: our leakage against the kit's (nW), state by state (`when` equal as functions,
    ttw.char.power.when_key) and cell_leakage_power. Returns (rows, cells written without leakage)."""
    from ..char.power import when_key, when_names
    from ..kit.units import power_scale
    ship = kit.shipped_liberty(pvt.name)
    ps = power_scale(libhdr.header(ship).get("leakage_power_unit") or "1nW")
    rows, none = [], []
    for r in results:
        if r.cell not in done:
            continue
        lk = getattr(r, "leakage", None)
        if not lk or not lk.get("states"):
            none.append(r.cell)
            continue
        ref = libhdr.reference_leakage(ship, r.cell) or {}
        ratios = []
        st = getattr(getattr(r, "plan", None), "st", None)
        pair = (st.out, st.out_n) if st is not None and st.out_n else None
        kst = ref.get("states") or []
        # each `when` as its function of every name either side uses: a dict look-up per state, the same
        # matches as same_when pair by pair (ttw.char.power.when_key)
        names = when_names([x["when"] for x in kst + lk["states"]], pair)
        by_key: dict = {}
        for k in kst:
            by_key.setdefault(when_key(k["when"], names, pair), k)
        for s in lk["states"] if kst else []:    # (a kit with no states matches none: nothing to evaluate)
            k = by_key.get(when_key(s["when"], names, pair))
            kv = sum(k["power"].values()) * ps if k else None
            if kv:
                ratios.append(sum(s["power"].values()) / kv)
        kc = ref.get("cell_leakage_power")
        rows.append({"cell": r.cell, "states": len(lk["states"]), "kit_states": len(ref.get("states") or []),
                     "matched": len(ratios), "median_ratio": float(np.median(ratios)) if ratios else float("nan"),
                     "min_ratio": min(ratios) if ratios else float("nan"),
                     "max_ratio": max(ratios) if ratios else float("nan"),
                     "ours_nW": lk["cell_leakage_power"], "kit_nW": kc * ps if kc is not None else float("nan")})
    return rows, none


def leakage_section(kit: Kit, pvt: PVT, results: list, done: set, routes: dict, folder: Path) -> list[str]:
    """The report's leakage part (and leakage.csv): per route the cells with per-state leakage, the
    per-state ratio ours / kit, and the cells written without leakage groups."""
    rows, none = leakage_vs_kit(kit, pvt, results, done)
    cols = ("cell", "states", "kit_states", "matched", "median_ratio", "min_ratio", "max_ratio", "ours_nW", "kit_nW")
    with open(folder / "leakage.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(("route",) + cols)
        for r in rows:
            w.writerow([routes.get(r["cell"], "")] + [r[k] for k in cols])
    L = ["## Leakage against the kit", "",
         "Per state (input vector; flip-flops and latches: input vector and Q, ttw.char.seqleak) the ratio "
         "ours / kit, the kit's `when` matched as a function; cell_leakage_power is the mean over the states "
         "on both sides. A factor, not a percentage: the kit's states differ from ours by the pfets' GIDL "
         "(reports/leakage.md).", "",
         "| route | cells | states (the kit's matched) | median of the cells' median ratios | cells within x2 | "
         "cell_leakage_power ours / kit: median (min .. max) |", "|---|---:|---:|---:|---:|---|"]
    for route in STAGES:
        rr = [r for r in rows if routes.get(r["cell"]) == route]
        if not rr:
            continue
        rs = [r for r in rr if r["matched"]]
        med = [r["median_ratio"] for r in rs]
        cl = [r["ours_nW"] / r["kit_nW"] for r in rr if r["kit_nW"] and r["kit_nW"] > 0]
        L.append(f"| {route} | {len(rr)} | {sum(r['states'] for r in rr)} ({sum(r['matched'] for r in rr)}) | "
                 + (f"{np.median(med):.2f} | {sum(0.5 <= m <= 2 for m in med)} of {len(med)} | " if med else "- | - | ")
                 + (f"{np.median(cl):.2f} ({min(cl):.2g} .. {max(cl):.2g})" if cl else "-") + " |")
    unmatched = [r["cell"] for r in rows if not r["matched"]]
    L += ["", f"Cells written without leakage groups: {len(none)}"
          + (f" ({', '.join(_short(c) for c in none[:20])}{' ...' if len(none) > 20 else ''}; a clock gate has "
             f"no stored state a pin shows: ttw.char.seqleak does not do them)" if none else "")
          + (f"; cells whose kit entry has no per-state groups (cell_leakage_power only): "
             f"{', '.join(_short(c) for c in unmatched[:20])}{' ...' if len(unmatched) > 20 else ''}"
             if unmatched else "")
          + ". Per cell in leakage.csv.", ""]
    return L


def _by_stage(history) -> dict:
    """{pool label: (deck runs looked up, ngspice CPU s whichever run made them)} of these pool calls."""
    out: dict = {}
    for h in history:
        n, c = out.get(h.label, (0, 0.0))
        out[h.label] = (n + h.hits + h.runs, c + h.cpu_all)
    return out


def run(args) -> int:
    kit = Kit.open(args.kit, args.pdk_root)
    out = Path(args.out)
    check_writable(out / "lib", "output folder")
    pvts = kit.shipped_pvts() if args.pvt == ["all"] else (args.pvt or [kit.ref_pvt])
    summaries = []
    manifest.reset()
    all_cells = set()
    from ..run.pool import default_jobs
    from ..run import pool
    for pname in pvts:
        t0 = time.time()
        h0 = len(pool.HISTORY)
        rec0 = (manifest.RECORD.run, manifest.RECORD.cached, manifest.RECORD.failed)
        pvt = PVT.parse(pname)
        cells = library_cells(kit, pname, args.cells, args.exclude)
        if args.families:
            cells = family_sample(kit, cells)
        all_cells.update(cells)
        results, routes, failed = characterise_pvt(kit, pvt, cells, args)
        t1 = time.time()
        paths, merged = write_pvt(kit, pvt, results, out, failed)
        t2 = time.time()
        reads = {}
        for tool, fn in (("sta", sta_read), ("yosys", yosys_read)):
            try:
                fn(merged) if merged else None
                reads[tool] = "read with zero warnings" if merged else "nothing to read"
            except TTWError as e:
                reads[tool] = f"FAILED: {_reason(e)[:300]}"
        t3 = time.time()
        rows, prows, cmp_bad = ([], [], {}) if args.no_compare else \
            compare_pvt(kit, pvt, out, [r.cell for r in results if r.cell not in failed])
        t4 = time.time()
        R = manifest.RECORD
        stats = {"run": R.run - rec0[0], "cached": R.cached - rec0[1], "failed": R.failed - rec0[2],
                 "wall_s": t4 - t0, "char_s": t1 - t0, "write_s": t2 - t1,
                 "read_s": t3 - t2, "cmp_s": t4 - t3, "jobs": args.jobs or default_jobs(),
                 "merged": str(merged) if merged else None, "command": "ttw " + " ".join(sys.argv[1:]),
                 "decks_all": sum(h.hits + h.runs for h in pool.HISTORY[h0:]),
                 "cpu_s_run": sum(h.cpu_time for h in pool.HISTORY[h0:]),
                 "cpu_s_all": sum(h.cpu_all for h in pool.HISTORY[h0:]),
                 "cpu_by_stage": _by_stage(pool.HISTORY[h0:])}
        s = report(kit, pvt, args, cells, routes, results, failed, cmp_bad, reads, rows, prows, stats,
                   out / "library" / pname)
        summaries.append(s)
        _log(f"{pname}: {s['written']} of {len(cells)} cells written, {len(failed)} failed; {s['tables_within']} "
             f"of {s['tables']} tables within 25 % of the kit; OpenSTA {reads['sta']}; Yosys {reads['yosys']}; "
             f"{stats['wall_s']:.0f} s -> {out / 'library' / pname / 'report.md'}")
    man = manifest.write_manifest(out, kit, pvts, sorted(all_cells),
                                  {"netlist": args.netlist, "grid": args.grid, "power": not args.no_power,
                                   "command": "ttw library"})
    print(f"{len(pvts)} PVT(s); provenance in {man}")
    for s in summaries:
        print(f"{s['pvt']}: {s['written']}/{s['asked']} cells written, {len(s['failed'])} failed, "
              f"{s['tables_within']}/{s['tables']} tables within 25 % of the kit -> "
              f"{out / 'library' / s['pvt'] / 'report.md'}")
    return 0 if all(not s["failed"] and not s["not_compared"] for s in summaries) else 1
