"""A kit's sample end to end, in one command (issue #12):

    ttw sample --kit ihp-sg13g2 --out out/sg13g2 [--pvt ...] [--offgrid-pvt ...] [-j 3]

1. Cells: the kit's sample cells (ttw.kit KitSpec.sample_cells) and its FO4 flavour inverters
   (KitSpec.fo4, ttw/decks/<fo4_template>.sp) characterised at every PVT (default: every PVT the kit
   ships Liberty for) in one pool batch -> OUT/lib/<pvt>/<cell>.lib (flavours in OUT/fo4/lib/...).
2. Reads: per PVT the cells and flavours merged into OUT/merged/<pvt>.lib, read by OpenSTA and Yosys
   (ttw.check.sta_read / yosys_read: any warning or error fails).
3. Kit comparison (ttw.check.compare) of the sample cells at every PVT: median |ours/kit - 1| per table
   against the shipped tables, report OUT/compare/<pvt>/accuracy_<pvt>.md; the off-grid check at
   --offgrid-pvt (default the kit's typical point).
4. FO4: the flavour chains (ttw.char.fo4) at every PVT in each flavour's supply range, OpenSTA's table delay
   against the chain's ngspice delay.
OUT/sample.md and OUT/sample.json summarise the figures.
"""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

import numpy as np

from ..char import fo4
from ..char.comb import characterise
from ..check import compare as C
from ..check import sta_read, yosys_read
from ..check.fo4 import sta_chain, sta_vs_spice
from ..kit import Kit
from ..kit.pvt import PVT
from ..liberty import merge, write_cells
from ..run.pool import jobs_arg


def _log(msg: str) -> None:
    print(f"[sample] {msg}", file=sys.stderr, flush=True)


def run_sample(kit: Kit, out: Path, pvts: list[str], offgrid_pvts: list[str], n_jobs=None,
               cells: list[str] | None = None, flavours=None) -> dict:
    out = Path(out)
    cells = list(cells or kit.spec.sample_cells)
    flavours = list(fo4.kit_flavours(kit) if flavours is None else flavours)
    P = [PVT.parse(p) for p in pvts]
    times, summary = {}, {"kit": kit.name, "pvts": pvts, "cells": cells, "flavours": flavours}
    # 1. one batch: cells x PVTs, and the flavour inverters at the PVTs in their supply range
    t0 = time.time()
    nl, facts = fo4.netlists_and_facts(kit, flavours)
    points = [(c, p) for p in P for c in cells] + \
             [(fo4.cell_name(f), p) for p in P for f in flavours if fo4.domain_ok(f, p)]
    _log(f"characterising {len(points)} (cell, PVT) points")
    res = characterise(kit, cells + list(nl), P, n_jobs=n_jobs, netlists=nl, facts=facts, points=points)
    flv = {fo4.cell_name(f) for f in flavours}
    write_cells(kit, [r for r in res if r.cell not in flv], out)
    fpaths = write_cells(kit, [r for r in res if r.cell in flv], out / "fo4")
    times["characterisation"] = time.time() - t0
    # 2. merged per PVT, read by OpenSTA and Yosys
    t0 = time.time()
    reads = {}
    for p in pvts:
        ins = sorted((out / "lib" / p).glob("*.lib")) + sorted((out / "fo4" / "lib" / p).glob("*.lib"))
        target = out / "merged" / f"{p}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        merge(ins, target, f"ttw_{kit.library}_{p}")
        sta_read([target])
        yosys_read(target)
        reads[p] = {"file": str(target), "cells": len(ins), "opensta": "clean", "yosys": "clean"}
    summary["reads"] = reads
    times["merge + OpenSTA + Yosys reads"] = time.time() - t0
    # 3. kit comparison at every PVT, off-grid at offgrid_pvts
    comp = {}
    for p in pvts:
        t0 = time.time()
        res_k = C.compare_kit(kit, out, p, cells)
        og = None
        if p in offgrid_pvts:
            _log(f"off-grid check at {p}")
            og = C.offgrid_check(kit, out, p, cells, n_jobs=n_jobs)
        cdir = out / "compare" / p
        name = f"accuracy_{p}"
        C.write_csv(cdir / f"{name}.csv", res_k["rows"], C.CSV_COLS)
        C.plot_hist(cdir / f"{name}_hist.png", [r for r in res_k["rows"] if not r.get("scalar")], "rel_points",
                    f"{kit.name}: ours / kit - 1 per table point ({p}; kit |v| >= 5 ps)")
        if og:
            C.write_csv(cdir / f"{name}_offgrid.csv", og[1], list(og[1][0]))
            C.plot_hist(cdir / f"{name}_offgrid.png", og[1], "rel_err",
                        f"{kit.name} off-grid: interpolated table / direct ngspice - 1 ({p})", C.OFFGRID_BAR,
                        clip=0.15)
        dt = time.time() - t0
        md = C.report_md(kit, p, out, res_k, og, name, {"comparison (+ off-grid)": dt}, cdir,
                         command=f"ttw sample --kit {kit.name} --out {out}")
        (cdir / f"{name}.md").write_text(md)
        comp[p] = comp_figures(res_k, og)
        times[f"compare {p}"] = dt
    summary["compare"] = comp
    # 4. FO4 chains and STA
    t0 = time.time()
    fpts = [(f, p) for p in P for f in flavours if fo4.domain_ok(f, p)]
    rows = fo4.measure_chains(kit, fpts, n_jobs=n_jobs) if fpts else []
    for r in rows:
        path = next(x for x in fpaths if x.stem == fo4.cell_name(r["flavour"]) and x.parent.name == r["pvt"])
        r.update(sta_vs_spice(sta_chain([path], fo4.cell_name(r["flavour"])), r))
    summary["fo4"] = rows
    times["FO4 chains + STA"] = time.time() - t0
    summary["times"] = times
    (out / "sample.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    (out / "sample.md").write_text(summary_md(kit, summary))
    return summary


def comp_figures(res: dict, og) -> dict:
    judged = [r for r in res["rows"] if r["pass"] is not None and not r.get("scalar")]
    allrel = [x for r in judged for x in r["rel_points"]]
    w = max(judged, key=lambda r: abs(r["worst_rel_err"])) if judged else None
    d = {"tables": len(judged), "pass": sum(bool(r["pass"]) for r in judged),
         "median_abs": float(np.median(np.abs(allrel))) if allrel else float("nan"),
         "median_signed": float(np.median(allrel)) if allrel else float("nan"),
         "worst_table_median": max((r["median_rel_err"] for r in judged), default=float("nan")),
         "worst_table": (f"{C._short(max(judged, key=lambda r: r['median_rel_err'])['cell'])} "
                         f"{max(judged, key=lambda r: r['median_rel_err'])['related_pin']}->"
                         f"{max(judged, key=lambda r: r['median_rel_err'])['pin']} "
                         f"{max(judged, key=lambda r: r['median_rel_err'])['table']}") if judged else "",
         "worst_point": w["worst_rel_err"] if w else float("nan"),
         "worst_point_at": (f"{C._short(w['cell'])} {w['related_pin']}->{w['pin']} {w['table']} @ "
                            f"{w['worst_at_slew']:.4g} ns / {w['worst_at_load']:.4g} pF") if w else "",
         "missing": len(res["missing"]), "unmatched": len(res["unmatched"]),
         "pincap_median": float(np.median([r["rel_err"] for r in res["pincaps"] if r["rel_err"] is not None
                                           and r["attr"] == "capacitance"] or [float("nan")]))}
    if og:
        rows, pts = og[0], og[1]
        w = max(pts, key=lambda p: abs(p["rel_err"]))
        d.update(offgrid_tables=len(rows), offgrid_pass=sum(bool(r["pass"]) for r in rows),
                 offgrid_worst=w["rel_err"],
                 offgrid_worst_at=f"{C._short(w['cell'])} {w['related_pin']}->{w['pin']} {w['table']} @ "
                                  f"{w['slew']:.4g} ns / {w['load']:.4g} pF ({1e3 * w['direct_ns']:.1f} ps)",
                 offgrid_median=float(np.median([abs(p["rel_err"]) for p in pts])))
    return d


def summary_md(kit: Kit, s: dict) -> str:
    L = [f"# {kit.name} sample: `ttw sample --kit {kit.name}`", "",
         f"Cells: {', '.join(s['cells'])}; FO4 flavours: {', '.join(s['flavours'])}; PVTs: {', '.join(s['pvts'])}.", "",
         "## Kit comparison (our tables / shipped tables - 1, default arcs)", "",
         "| PVT | tables pass (median <= 25 %) | median \\|err\\| all points | signed | worst table median | worst point | off-grid (worst, tables <= 5 %) | pin cap median |",
         "|---|---|---|---|---|---|---|---|"]
    for p, d in s["compare"].items():
        og = (f"{100 * d['offgrid_worst']:+.2f} % ({d['offgrid_worst_at']}), {d['offgrid_pass']}/{d['offgrid_tables']}"
              if "offgrid_worst" in d else "-")
        L.append(f"| {p} | {d['pass']}/{d['tables']} | {100 * d['median_abs']:.1f} % | {100 * d['median_signed']:+.1f} % | "
                 f"{100 * d['worst_table_median']:.1f} % ({d['worst_table']}) | {100 * d['worst_point']:+.1f} % "
                 f"({d['worst_point_at']}) | {og} | {100 * d['pincap_median']:+.1f} % |")
    L += ["", "## OpenSTA and Yosys reads (merged per PVT)", "", "| PVT | file | cells | OpenSTA | Yosys |", "|---|---|---|---|---|"]
    for p, r in s["reads"].items():
        L.append(f"| {p} | `{r['file']}` | {r['cells']} | {r['opensta']} | {r['yosys']} |")
    if s.get("fo4"):
        L += ["", "## FO4 chains: ngspice vs OpenSTA on our tables", "",
              "| PVT | cell | FO4 50 % ps | FO4 90 % ps | STA 50 % ps | STA/SPICE - 1 |", "|---|---|---|---|---|---|"]
        for r in s["fo4"]:
            L.append(f"| {r['pvt']} | {fo4.cell_name(r['flavour'])} | {1e3 * r['fo4_50']:.2f} | {1e3 * r['fo4_90']:.2f} | "
                     f"{1e3 * r['sta_fo4_50']:.2f} | {100 * r['err_fo4']:+.2f} % |")
    L += ["", "Run time: " + ", ".join(f"{k} {v:.0f} s" for k, v in s["times"].items()), ""]
    return "\n".join(L)


def add_arguments(p) -> None:
    p.add_argument("--kit", default="ihp-sg13g2", help="kit (default ihp-sg13g2; sky130A works too)")
    p.add_argument("--out", type=Path, default=Path("out/sample"), help="output folder")
    p.add_argument("--pvt", nargs="+", default=None, metavar="PVT",
                   help="PVTs (kit naming; default every PVT the kit ships Liberty for)")
    p.add_argument("--offgrid-pvt", nargs="*", default=None, metavar="PVT",
                   help="PVTs of the off-grid check (default the kit's typical point; none: no check)")
    p.add_argument("--cells", nargs="+", default=None, metavar="CELL", help="default: the kit's sample")
    p.add_argument("--flavours", nargs="*", default=None, help="FO4 flavours (default: the kit's)")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=None, help="ngspice processes (default: cores)")
    p.add_argument("--pdk-root", default=None)


def run(args) -> int:
    t0 = time.time()
    kit = Kit.open(args.kit, args.pdk_root)
    pvts = args.pvt or kit.shipped_pvts()
    og = [kit.ref_pvt] if args.offgrid_pvt is None else args.offgrid_pvt
    s = run_sample(kit, args.out, pvts, og, n_jobs=args.jobs, cells=args.cells, flavours=args.flavours)
    print((args.out / "sample.md").read_text())
    print(f"ttw sample: {time.time() - t0:.0f} s -> {args.out / 'sample.md'}", file=sys.stderr)
    bad = [p for p, d in s["compare"].items() if d["pass"] < d["tables"] or d["missing"] or d["unmatched"]]
    return 1 if bad else 0
