"""Sequential cells in bulk (issue 20): each cell characterised on its own, read by OpenSTA and Yosys,
compared with the kit per table; a markdown summary per cell (decks, wall, ngspice time, per-table
median / worst / where). A documented command, not a CI test (reports/seq_tt.md):

    python -m ttw.flows.seqcells --kit sky130A --netlist extracted -j 2 --cells dfxbp_1 dfstp_2 ...
    python -m ttw.flows.seqcells --kit sg13g2 -j 2 --cells sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_lgcp_1

Short names get the kit's prefix (sky130_fd_sc_hd__). Output: OUT/lib/<pvt>/<cell>.lib, OUT/seqcells.md,
OUT/seqcells.json. A cell that fails (an unsupported structure, a deck that does not bracket) is a row
with its error, never dropped.
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

from ..char import seq
from ..check import sta_read, yosys_read
from ..check.compare import KIT_BAR, compare_cell, kit_cell
from ..errors import TTWError
from ..kit import Kit, add_kit_argument, libhdr
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..liberty import build_cell, write_cells
from ..run.pool import jobs_arg


def _full(kit: Kit, c: str) -> str:
    names = set(kit.cell_names())
    if c in names:
        return c
    for pre in ("sky130_fd_sc_hd__", "sg13g2_"):
        if pre + c in names:
            return pre + c
    raise TTWError(f"cell {c} is not in kit {kit.name}")


def run_cell(kit: Kit, cell: str, pvt: PVT, out: Path, netlist: str, n_jobs) -> dict:
    t0 = time.time()
    nets = None
    if netlist == "extracted":
        from ..char.extract import extracted_netlists
        nets = extracted_netlists(kit, [cell])
    st = seq.derive_structures(kit, [(cell, pvt)], nets, n_jobs=n_jobs)[(cell, pvt.name)]
    if st is None:
        raise TTWError(f"{cell}: combinational (not a sequential cell)")
    r = seq.characterise(kit, [(cell, pvt, st)], n_jobs=n_jobs, netlists=nets)[0]
    path = write_cells(kit, [r], out)[0]
    sta_read(path)
    yosys_read(path)
    ramp = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt))).ramp
    cmp = compare_cell(build_cell(r), kit_cell(kit, pvt.name, cell), ramp)
    if cmp["missing"] or cmp["unmatched"]:
        raise TTWError(f"{cell}: arcs differ from the kit's: missing {cmp['missing']}, unmatched {cmp['unmatched']}")
    rows = [{k: row.get(k) for k in ("pin", "related_pin", "timing_type", "table", "median_rel_err",
                                     "median_signed_rel_err", "worst_rel_err", "worst_at_slew", "worst_at_load",
                                     "median_abs_err_ps", "n_rel_points", "n_abs_points", "n_floor_points")}
            for row in cmp["rows"]]
    push = [p["pushout"] for p in r.probes if p["mode"] != "stay" and p.get("pushout") == p.get("pushout")]
    return {"cell": cell, "structure": repr(st), "liberty": str(path), "rows": rows, "decks": r.decks,
            "probes": len(r.probes), "wall_s": time.time() - t0, "max_bracket_ps": max(p["bracket_ps"] for p in r.probes),
            "max_pushout": max(push) if push else None, "sta_yosys": "0 warnings",
            "pincaps": cmp.get("pincaps")}


def _pct(x) -> str:
    return "-" if x is None else f"{100 * x:.1f} %"


def _at(r) -> str:
    s = "" if r["worst_at_slew"] is None else f"{r['worst_at_slew']:.3g}"
    return s + ("" if r["worst_at_load"] is None else f" / {r['worst_at_load']:.3g}")


def markdown(kit: Kit, pvt: PVT, netlist: str, res: list[dict]) -> str:
    L = [f"# Sequential cells, {kit.name} {pvt.name}, {netlist} netlists (python -m ttw.flows.seqcells)", "",
         "| cell | tables within 25 % | worst table median | decks (c2q + search + structure + pincap) | "
         "wall s (this run) |", "|---|---|---|---|---|"]
    for c in res:
        if "error" in c:
            L.append(f"| {c['cell']} | error: {c['error']} | | | |")
            continue
        rows = [r for r in c["rows"] if r["n_rel_points"]]
        ok = sum(r["median_rel_err"] <= KIT_BAR for r in rows)
        w = max(rows, key=lambda r: r["median_rel_err"])
        d = c["decks"]
        L.append(f"| {c['cell']} | {ok} / {len(rows)} | {w['related_pin']}->{w['pin']} {w['timing_type']} {w['table']} "
                 f"{_pct(w['median_rel_err'])} | {d['c2q']} + {d['search']} + 1 + 1 | "
                 f"{c['wall_s']:.0f} |")
    for c in res:
        if "error" in c:
            continue
        L += ["", f"## {c['cell']}", "", f"Structure: `{c['structure']}`; {c['probes']} constraint points, largest "
              f"final bracket {c['max_bracket_ps']:.2f} ps, largest push-out at an answer "
              f"{_pct(c['max_pushout'])}; OpenSTA + Yosys: {c['sta_yosys']}.", "",
              "| arc | table | median \\|err\\| | signed | worst | at (slew / load or constrained slew) | abs median ps | points |",
              "|---|---|---|---|---|---|---|---|"]
        for r in c["rows"]:
            flag = "" if not r["n_rel_points"] or r["median_rel_err"] <= KIT_BAR else " **miss**"
            pts = f"{r['n_rel_points']}" + (f" (+{r['n_abs_points']} abs)" if r["n_abs_points"] else "") + \
                (f" (+{r['n_floor_points']} floor)" if r.get("n_floor_points") else "")
            L.append(f"| {r['related_pin']}->{r['pin']} {r['timing_type']} | {r['table']} | "
                     f"{_pct(r['median_rel_err'] if r['n_rel_points'] else None)}{flag} | "
                     f"{_pct(r['median_signed_rel_err'] if r['n_rel_points'] else None)} | "
                     f"{_pct(r['worst_rel_err'])} | {_at(r)} | "
                     f"{'-' if r['median_abs_err_ps'] is None else format(r['median_abs_err_ps'], '.1f')} | {pts} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ttw.flows.seqcells", description=__doc__.splitlines()[0])
    add_kit_argument(ap)
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--pvt", default=None, help="default the kit's typical PVT")
    ap.add_argument("--netlist", choices=("plain", "extracted"), default="plain")
    ap.add_argument("-j", "--jobs", type=jobs_arg, default=None)
    ap.add_argument("--out", type=Path, default=Path("out/seqcells"))
    ap.add_argument("--pdk-root", default=None)
    a = ap.parse_args(argv)
    kit = Kit.open(a.kit, a.pdk_root)
    pvt = PVT.parse(a.pvt or kit.ref_pvt)
    res = []
    for c in a.cells:
        cell = _full(kit, c)
        try:
            res.append(run_cell(kit, cell, pvt, a.out, a.netlist, a.jobs))
        except TTWError as e:
            res.append({"cell": cell, "error": str(e)})
            print(f"{cell}: {e}")
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / "seqcells.json").write_text(json.dumps(res, indent=1, default=str))
    md = markdown(kit, pvt, a.netlist, res)
    (a.out / "seqcells.md").write_text(md)
    print(md)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
