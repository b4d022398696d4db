"""`python -m ttw.flows.power`: internal power of a kit's cells against the kit's tables (issue 21), power
decks only (the timing decks are `ttw cell`'s; the tables are the same code path: ttw.char.power and
ttw.liberty.builder.build_power), with the kit's own convention check and a max-step study; one markdown
section per run (reports/power_tt.md).

    python -m ttw.flows.power [--kit sky130A] [--cells ...] [--netlist kit|extracted] [--pvt P]
                              [--step-cells CELL ...] [-j 2] [--md FILE]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from ..char import power as P
from ..char.comb import CellResult, plan_cells
from ..check import compare as C
from ..decks import SpiceOptions, set_options
from ..kit import Kit, add_kit_argument, libhdr
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..liberty import Cell
from ..liberty.builder import build_power
from ..run import pool
from ..run.pool import jobs_arg, run_jobs

CELLS = {"sky130A": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkinv_8",
                     "sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__ebufn_4",
                     "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__o311ai_1", "sky130_fd_sc_hd__fa_2"],
         "ihp-sg13g2": ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_inv_8", "sg13g2_nor3_2", "sg13g2_mux2_1",
                        "sg13g2_ebufn_2", "sg13g2_o21ai_1", "sg13g2_a21o_1", "sg13g2_a22oi_1", "sg13g2_xor2_1"]}


def power_cells(kit: Kit, cells: list[str], pvt: PVT, netlists=None, n_jobs=None) -> tuple[list[Cell], dict]:
    """Our cells with internal_power only (power decks only), and {decks, wall s}."""
    plans = plan_cells(kit, cells, [pvt], n_jobs=n_jobs, netlists=netlists)
    ship = shipped_for(kit, pvt)
    h = libhdr.header(ship)
    th = Thresholds.from_header(h)
    pps = [P.power_jobs(kit, pl, th, h, ship) for pl in plans]
    jobs = [j for pp in pps for j in P.jobs_of(pp)]
    t0 = time.time()
    res = iter(run_jobs(jobs, n_jobs=n_jobs, label="power"))
    wall = time.time() - t0
    out = []
    for pl, pp in zip(plans, pps):
        pr = P.assemble(pl, pp, [next(res) for _ in P.jobs_of(pp)])
        out.append(Cell(pl.cell, pins={}, internal_power=build_power(CellResult(pl, {}, {}, {}, pr))))
    return out, {"decks": len({j.deck for j in jobs}), "wall": wall, "runs": pool.LAST_STATS.runs,
                 "rule": pps[0].rule if pps else None}


def kit_slopes(kit: Kit, cells: list[str], pvt: PVT) -> list[dict]:
    """The kit's own tables: mean over slew rows of table[largest load] - table[smallest load], per group,
    against dC V^2/2."""
    ship = kit.shipped_liberty(pvt.name)
    rows = []
    for c in cells:
        for g in libhdr.reference_power(ship, c):
            if not g["related_pin"]:
                continue
            d = {"cell": c, "related_pin": g["related_pin"], "when": g["when"]}
            for t in ("rise_power", "fall_power"):
                tab = g["tables"].get(t)
                if tab and tab.get("index_2"):
                    v = np.asarray(tab["values"])
                    d["dcv"] = (tab["index_2"][-1] - tab["index_2"][0]) * pvt.vdd ** 2 / 2
                    d[t] = float(np.mean(v[:, -1] - v[:, 0]))
            rows.append(d)
    return rows


def _s(c: str) -> str:
    return c.replace("sky130_fd_sc_hd__", "").replace("sg13g2_", "")


def section(kit: Kit, pvt: PVT, netlist: str, res: dict, slopes: list[dict], info: dict,
            step: dict | None) -> str:
    rows = res["power"]
    L = [f"## {kit.name}, {netlist} netlists, {pvt.name} ({info['decks']} power decks, {info['wall']:.0f} s wall "
         f"on the pool, {info['runs']} run here; rule {info['rule']}: {P.RULE_TEXT[info['rule']]})", "",
         "### The kit's convention on its own tables (no simulation)", "",
         "Mean over the slew rows of table[largest load] - table[smallest load], against dC V^2/2 (pJ):", "",
         "| cell | related | when | dC V^2/2 | d rise_power | d fall_power |", "|---|---|---|---|---|---|"]
    for d in slopes:
        L.append(f"| {_s(d['cell'])} | {d['related_pin']} | {d['when'] or '-'} | {d.get('dcv', float('nan')):.4f} | "
                 f"{d.get('rise_power', float('nan')):+.4f} | {d.get('fall_power', float('nan')):+.4f} |")
    L += C.power_md(res, pvt.name)[1:]
    out = [r for r in rows if r["pass"] is not None]
    if out:
        m = [r["median_rel_err"] for r in out]
        L += ["", f"**Output-switching tables: {sum(r['pass'] for r in out)}/{len(out)} within the 25 % median bar; "
              f"median of medians {100 * np.median(m):.1f} %, largest {100 * max(m):.1f} %.**"]
    if step:
        L += ["", f"### Max step: 30 ps (the decks') against {step['step']} on {', '.join(_s(c) for c in step['cells'])}", "",
              "| cell | group | when | table | median \\|diff\\| fJ | worst \\|diff\\| fJ | median \\|diff\\| / \\|value\\| |",
              "|---|---|---|---|---|---|---|"]
        for r in step["rows"]:
            L.append(f"| {_s(r['cell'])} | {r['group']} | {r['when'] or '-'} | {r['table']} | {r['median_fj']:.3f} | "
                     f"{r['worst_fj']:.3f} | {100 * r['median_rel']:.2f} % |")
    return "\n".join(L) + "\n"


def step_study(kit: Kit, cells: list[str], pvt: PVT, base: list[Cell], netlists, n_jobs, step: str) -> dict:
    set_options(SpiceOptions(max_step=step))
    try:
        fine, _ = power_cells(kit, cells, pvt, netlists, n_jobs)
    finally:
        set_options(SpiceOptions())
    rows = []
    by = {c.name: c for c in base}
    for c in fine:
        gb = {g.key(): g for g in by[c.name].internal_power}
        for g in c.internal_power:
            b = gb[g.key()]
            for t, tab in g.tables.items():
                d = np.abs(np.asarray(tab.values) - np.asarray(b.tables[t].values)) * 1e3
                v = np.abs(np.asarray(b.tables[t].values)) * 1e3
                rows.append({"cell": c.name, "group": f"{g.related_pin}->{g.pin}" if g.related_pin else f"{g.pin} (input)",
                             "when": g.when, "table": t, "median_fj": float(np.median(d)), "worst_fj": float(d.max()),
                             "median_rel": float(np.median(d / np.maximum(v, 1.0)))})
    return {"step": step, "cells": cells, "rows": rows}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ttw.flows.power", description=__doc__.splitlines()[0])
    add_kit_argument(ap)
    ap.add_argument("--cells", nargs="+", default=None)
    ap.add_argument("--netlist", choices=("kit", "extracted"), default="kit")
    ap.add_argument("--pvt", default=None)
    ap.add_argument("--step-cells", nargs="+", default=None, help="also re-run these cells at --step")
    ap.add_argument("--step", default="5p")
    ap.add_argument("-j", "--jobs", type=jobs_arg, default=2)
    ap.add_argument("--md", type=Path, default=None, help="append the section to this file (else stdout)")
    a = ap.parse_args(argv)
    kit = Kit.open(a.kit)
    pvt = PVT.parse(a.pvt or kit.ref_pvt)
    cells = a.cells or CELLS[kit.name]
    nets = None
    if a.netlist == "extracted":
        from ..char.extract import extracted_netlists
        nets = extracted_netlists(kit, sorted(set(cells) | set(a.step_cells or [])))
    ours, info = power_cells(kit, cells, pvt, nets, a.jobs)
    res = {"power": [], "power_no_kit": [], "power_missing": []}
    for c in ours:
        p = C.compare_power(c, C.kit_cell(kit, pvt.name, c.name))
        res["power"] += p["rows"]
        res["power_no_kit"] += p["no_kit"]
        res["power_missing"] += p["missing"]
    step = step_study(kit, a.step_cells, pvt, ours, nets, a.jobs, a.step) if a.step_cells else None
    md = section(kit, pvt, a.netlist, res, kit_slopes(kit, cells, pvt), info, step)
    if a.md:
        with open(a.md, "a") as f:
            f.write(md + "\n")
    else:
        sys.stdout.write(md)
    return 0


if __name__ == "__main__":
    sys.exit(main())
