#!/usr/bin/env python3
"""Study of issues 19 / 22: the DC-start timing decks (comb.HOLD "dc") against the settle-stop form ("settle").

  tables  characterise the cells in both forms (kit grid, -j 2, the result cache of TTW_CACHE), then per
          Liberty table (default and conditional arcs): the change new / old - 1 (median |.|, worst, where;
          points below 5 ps in absolute ps) and both forms against the kit (ttw.check.compare.compare_cell:
          median |ours/kit - 1| per table, count within KIT_BAR). Writes OUT/tables_<kit>.json and prints.
  decks   writes every timing deck of both forms to OUT/decks/<form>/ (for `cpu`).
  cpu     runs the decks of one form in this process's CPU set, one at a time, and prints the ngspice
          processes' user + system seconds (RUSAGE_CHILDREN): run the two forms side by side, each under
          `taskset -c <core>`, so both see the same machine.
  step    one vector per named arc at a 0.5 ps max step and at the decks' 30 ps, both forms: how far the
          30 ps step is from the reference in each form, and how far the forms are from each other at 0.5 ps.
  longhold the DC-start fall edge against the fixed form with a first hold x1 / x4 / x16 / x64.
  summary per cell and table name, from OUT/tables_*.json; step-summary: the step study's table again.
Usage: python3 bench/bench_dcstart.py tables|decks [--kit sky130A --pvt tt_025C_1v80 --cells ...] [--out DIR]
       python3 bench/bench_dcstart.py cpu DIR/decks/<form>
       python3 bench/bench_dcstart.py step [--out DIR]
"""
from __future__ import annotations

import argparse
import json
import os
import resource
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))     # this tree's ttw
from ttw.char import comb as C                                     # noqa: E402
from ttw.check.compare import KIT_BAR, compare_cell, kit_cell, our_cells  # noqa: E402
from ttw.kit import Kit, libhdr                                    # noqa: E402
from ttw.kit.pvt import PVT, Thresholds, shipped_for               # noqa: E402
from ttw.liberty import build_cell, write_cells                    # noqa: E402
from ttw.run.pool import Job, run_jobs                             # noqa: E402
from ttw.run.runner import runtime_for                             # noqa: E402

FORMS = ("settle", "dc")       # old, new
ABS_PS = 5.0                   # below this |old| (ps) a change is given in ps, as the kit comparison does


def characterise(kit, cells, pvt, form):
    old = C.HOLD
    C.HOLD = form              # the settle retries (_settled) render decks in the module's form
    try:
        return C.characterise(kit, cells, [pvt], n_jobs=2)
    finally:
        C.HOLD = old


def table_changes(a_cell, b_cell) -> list[dict]:
    """Per table of `a_cell` (old) the change of `b_cell` (new) point by point."""
    out = []
    bb = {x.key(): x for x in b_cell.arcs}
    for a in a_cell.arcs:
        b = bb[a.key()]
        for t, ta in a.tables.items():
            tb = b.tables[t]
            if ta.scalar:          # a three_state_disable transition: zero, not measured by these decks
                continue
            rel, ab = [], []
            for i, (ra, rb) in enumerate(zip(ta.values, tb.values)):
                for j, (x, y) in enumerate(zip(ra, rb)):
                    where = (ta.index_1[i] if ta.index_1 else None, ta.index_2[j] if ta.index_2 else None)
                    if abs(x) * 1e3 < ABS_PS:
                        ab.append(((y - x) * 1e3, where))
                    else:
                        rel.append((y / x - 1, where))
            w = max(rel, key=lambda r: abs(r[0])) if rel else (float("nan"), None)
            out.append({"cell": a_cell.name, "pin": a.pin, "related_pin": a.related_pin, "when": a.when,
                        "timing_type": a.timing_type, "table": t, "n": len(rel),
                        "median_abs_rel": statistics.median(abs(r) for r, _ in rel) if rel else float("nan"),
                        "worst_rel": w[0], "worst_at": w[1], "n_abs": len(ab),
                        "worst_abs_ps": max((d for d, _ in ab), key=abs) if ab else None,
                        "identical": sum(x == y for ra, rb in zip(ta.values, tb.values) for x, y in zip(ra, rb)),
                        "points": sum(len(r) for r in ta.values)})
    return out


def _ps(x) -> str:
    return "" if x is None else f"{x:+.3f} ps"


def cmd_tables(a):
    kit = Kit.open(a.kit, None)
    pvt = PVT.parse(a.pvt)
    cells = a.cells or list(C.DEFAULT_CELLS)
    ramp = Thresholds.from_header(libhdr.header(kit.shipped_liberty(pvt.name))).ramp
    res, libs = {}, {}
    for form in FORMS:
        t0 = time.time()
        res[form] = characterise(kit, cells, pvt, form)
        libs[form] = {r.cell: build_cell(r) for r in res[form]}
        write_cells(kit, res[form], Path(a.out) / f"{a.kit}_{form}")
        print(f"{form}: characterised in {time.time() - t0:.0f} s wall", file=sys.stderr, flush=True)
    changes, kitrows = [], {f: [] for f in FORMS}
    written = {f: {c.name: c for c in our_cells(Path(a.out) / f"{a.kit}_{f}", pvt.name, cells)} for f in FORMS}
    for cell in cells:
        changes += table_changes(libs["settle"][cell], libs["dc"][cell])
        kc = kit_cell(kit, pvt.name, cell)
        for f in FORMS:        # the written Liberty against the kit, as `ttw compare-kit` reads it
            kitrows[f] += [{k: r.get(k) for k in ("cell", "pin", "related_pin", "timing_type", "timing_sense", "when",
                                                  "table", "median_rel_err", "median_signed_rel_err",
                                                  "worst_rel_err", "pass")}
                           for r in compare_cell(written[f][cell], kc, ramp)["rows"] if r.get("pass") is not None]
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"tables_{a.kit}_{pvt.name}.json").write_text(json.dumps({"changes": changes, "kit": kitrows}, indent=1,
                                                                     default=str))
    print(f"\n{'cell':10s} {'arc':9s} {'when':12s} {'table':16s} {'med|chg|':>9s} {'worst':>8s}  at (slew, load)"
          f"   abs<{ABS_PS:g}ps  identical")
    for r in changes:
        print(f"{r['cell'].split('__')[-1].replace('sg13g2_', ''):10s} {r['related_pin'] + '->' + r['pin']:9s} "
              f"{(r['when'] or '-')[:12]:12s} {r['table']:16s} {100 * r['median_abs_rel']:8.3f}% "
              f"{100 * r['worst_rel']:+7.2f}%  {r['worst_at']}  "
              f"{_ps(r['worst_abs_ps'])}  {r['identical']}/{r['points']}")
    print(f"\nagainst the kit ({pvt.name}), median |ours/kit - 1| per judged table:")
    print(f"{'cell':10s} {'arc':9s} {'when':12s} {'table':16s} {'old':>7s} {'new':>7s}")
    for ro, rn in zip(kitrows["settle"], kitrows["dc"]):
        assert (ro["cell"], ro["related_pin"], ro["when"], ro["table"], ro["timing_type"]) == \
            (rn["cell"], rn["related_pin"], rn["when"], rn["table"], rn["timing_type"])
        print(f"{ro['cell'].split('__')[-1]:10s} {ro['related_pin'] + '->' + ro['pin']:9s} {(ro['when'] or '-')[:12]:12s} "
              f"{ro['table']:16s} {100 * ro['median_rel_err']:6.2f}% {100 * rn['median_rel_err']:6.2f}%")
    for f in FORMS:
        rows = kitrows[f]
        print(f"{f}: {sum(r['median_rel_err'] <= KIT_BAR for r in rows)}/{len(rows)} tables within "
              f"{KIT_BAR:.0%}; median of the table medians {100 * statistics.median(r['median_rel_err'] for r in rows):.2f} %")


def cmd_decks(a):
    kit = Kit.open(a.kit, None)
    pvt = PVT.parse(a.pvt)
    cells = a.cells or list(C.DEFAULT_CELLS)
    plans = C.plan_cells(kit, cells, [pvt], n_jobs=2)
    th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
    for form in FORMS:
        d = Path(a.out) / "decks" / form
        d.mkdir(parents=True, exist_ok=True)
        n = 0
        for pl in plans:
            seen = set()
            for st, s, loads, j in C.timing_jobs(kit, pl, th, hold=form):
                if j.name in seen or isinstance(j, C.DisableJob):
                    continue
                seen.add(j.name)
                (d / f"{j.name}.sp").write_text(j.deck)
                n += 1
        print(f"{form}: {n} timing decks in {d}")


def cmd_cpu(a):
    decks = sorted(Path(a.folder).glob("*.sp"))
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    past = 0
    with tempfile.TemporaryDirectory(prefix="ttw_cpu_") as tmp:
        for p in decks:
            text = p.read_text()
            init, env_add = runtime_for(text)
            Path(tmp, ".spiceinit").write_text(init)
            r = subprocess.run(["ngspice", "-b", str(p.resolve())], cwd=tmp, capture_output=True, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1", **env_add))
            past += "breakpoint in the past" in r.stdout + r.stderr
            if r.returncode:
                raise SystemExit(f"{p}: ngspice exit {r.returncode}")
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru1.ru_utime - ru0.ru_utime + ru1.ru_stime - ru0.ru_stime
    print(f"{a.folder}: {len(decks)} decks, ngspice user+sys {cpu:.2f} s, wall {time.time() - t0:.1f} s, "
          f"affinity {sorted(os.sched_getaffinity(0))}, logs with 'breakpoint in the past': {past}")


STEP_ARCS = (("sky130A", "tt_025C_1v80", "sky130_fd_sc_hd__nor3_2", "A"),
             ("sky130A", "tt_025C_1v80", "sky130_fd_sc_hd__a2bb2o_1", "B1"),
             ("sky130A", "tt_025C_1v80", "sky130_fd_sc_hd__clkinv_8", "A"))


def cmd_step(a):
    rows = []
    for kname, pname, cell, rp in STEP_ARCS:
        kit, pvt = Kit.open(kname, None), PVT.parse(pname)
        pl = C.plan_cells(kit, [cell], [pvt], n_jobs=2)[0]
        th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
        st = next(s for s in pl.stims if s.related_pin == rp)
        i1, i2, _ = pl.grids[(st.pin, st.related_pin)]
        slews, loads = [i1[0], i1[3], i1[-1]], [i2[0], i2[3], i2[-1]]
        jobs = {}
        for form in FORMS:
            for step in (30.0, 0.5):
                deck = C.arc_deck_multi(kit, cell, st, slews, loads, pvt, th, pl.subckt, tstep_ps=step, hold=form)
                jobs[(form, step)] = [Job(f"step_{cell.split('__')[-1]}_{st.tag}_{form}_{step:g}ps", deck, j)
                                      for j in range(len(slews))]
        keys = list(jobs)
        got = run_jobs([j for k in keys for j in jobs[k]], n_jobs=2, label="step study")
        res = {k: got[i * len(slews):(i + 1) * len(slews)] for i, k in enumerate(keys)}
        for j, s in enumerate(slews):
            for m in sorted(res[("dc", 0.5)][j]["meas"]):
                if m[0] not in "dt":
                    continue
                v = {k: res[k][j]["meas"][m] for k in keys}
                rows.append({"cell": cell, "arc": st.tag, "slew": s, "meas": m, **{f"{f}_{p:g}": v[(f, p)] for f, p in keys}})
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "step.json").write_text(json.dumps(rows, indent=1))
    print_step(rows)


def print_step(rows: list[dict]) -> None:
    """Per arc and measure kind (delay / transition of the rise / fall edge), over the slews and loads:
    worst |30 ps / 0.5 ps - 1| of each form and worst |dc / settle - 1| at 0.5 ps (values below ABS_PS
    in ps)."""
    agg: dict = {}
    for r in rows:
        kind = ("delay" if r["meas"][0] == "d" else "transition") + (" rise edge" if r["meas"][1] == "r" else " fall edge")
        a = agg.setdefault((r["cell"].split("__")[-1], r["arc"], kind), {})
        for name, (x, y) in (("settle 30/0.5", (r["settle_30"], r["settle_0.5"])), ("dc 30/0.5", (r["dc_30"], r["dc_0.5"])),
                             ("dc/settle at 0.5", (r["dc_0.5"], r["settle_0.5"]))):
            if abs(y) * 1e12 < ABS_PS:
                a[name + " ps"] = max(a.get(name + " ps", 0.0), abs(x - y) * 1e12)
            else:
                a[name] = max(a.get(name, 0.0), abs(x / y - 1))
    for (cell, arc, kind), a in agg.items():
        print(f"| {cell} | {arc} | {kind} | " + " | ".join(
            f"{100 * a[n]:.3f} %" + (f" ({a[n + ' ps']:.3f} ps)" if n + " ps" in a else "") if n in a else f"{a[n + ' ps']:.3f} ps"
            for n in ("settle 30/0.5", "dc 30/0.5", "dc/settle at 0.5")) + " |")


LONG_HOLDS = (1.0, 4.0, 16.0, 64.0)


def cmd_longhold(a):
    """The fall edge of the DC-start form against the fixed form with its first hold x LONG_HOLDS (nor3_2's
    first vector, ebufn_4's three-state vector; slews first / fourth / last, every load): worst
    |dc / fixed - 1| of the fall-edge delays and transitions per hold scale."""
    kit, pvt = Kit.open("sky130A", None), PVT.parse("tt_025C_1v80")
    th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
    for cell in ("sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__ebufn_4"):
        pl = C.plan_cells(kit, [cell], [pvt], n_jobs=2)[0]
        st = next(s for s in pl.stims if s.tristate) if cell.endswith("ebufn_4") else pl.stims[0]
        i1, i2, _ = pl.grids[(st.pin, st.related_pin)]
        slews = [i1[0], i1[3], i1[-1]]
        jobs = [Job(f"lh_{st.tag}_dc_{k}", C.arc_deck(kit, cell, st, s, i2, pvt, th, pl.subckt, hold="dc"), 0)
                for k, s in enumerate(slews)]
        for sc in LONG_HOLDS:
            jobs += [Job(f"lh_{st.tag}_fixed{sc:g}_{k}", C.arc_deck_multi(kit, cell, st, [s], i2, pvt, th, pl.subckt,
                                                                         hold_scale=sc, hold="fixed"), 0)
                     for k, s in enumerate(slews)]
        r = run_jobs(jobs, n_jobs=2, label="long hold")
        n = len(slews)
        for i, sc in enumerate(LONG_HOLDS):
            worst: dict = {}
            for x, y in zip(r[:n], r[n * (i + 1): n * (i + 2)]):
                for k in x["meas"]:
                    if k[0] in "dt" and k[1] == "f":
                        rel = x["meas"][k] / y["meas"][k] - 1
                        if abs(rel) > abs(worst.get(k[0], 0.0)):
                            worst[k[0]] = rel
            print(f"{cell.split('__')[-1]} {st.tag} first hold x{sc:g}: dc / fixed - 1, worst fall-edge delay "
                  f"{100 * worst['d']:+.3f} %, transition {100 * worst['t']:+.3f} %")


def cmd_summary(a):
    """Per cell and table name, over every arc and vector: identical points, the largest table median
    |change| and the worst point (arc, slew ns, load pF); then the kit agreement of both forms."""
    for f in sorted(Path(a.out).glob("tables_*.json")):
        d = json.loads(f.read_text())
        print(f"\n{f.name}\n| cell | table | identical points | largest table median \\|chg\\| | worst | at arc, slew ns / load pF |")
        print("|---|---|---|---|---|---|")
        groups: dict = {}
        for r in d["changes"]:
            groups.setdefault((r["cell"], r["table"]), []).append(r)
        for (cell, t), rs in groups.items():
            w = max(rs, key=lambda r: abs(r["worst_rel"]))
            print(f"| {cell.split('__')[-1]} | {t} | {sum(r['identical'] for r in rs)}/{sum(r['points'] for r in rs)} | "
                  f"{100 * max(r['median_abs_rel'] for r in rs):.2f} % | {100 * w['worst_rel']:+.2f} % | "
                  f"{w['related_pin']}->{w['pin']} {w['when'] or ''} {w['worst_at']} |")
        ko, kn = d["kit"]["settle"], d["kit"]["dc"]
        better = sum(n["median_rel_err"] < o["median_rel_err"] - 1e-4 for o, n in zip(ko, kn))
        worse = sum(n["median_rel_err"] > o["median_rel_err"] + 1e-4 for o, n in zip(ko, kn))
        big = max(zip(ko, kn), key=lambda p: abs(p[1]["median_rel_err"] - p[0]["median_rel_err"]))
        for name, rows in (("settle", ko), ("dc", kn)):
            print(f"kit {name}: {sum(r['median_rel_err'] <= KIT_BAR for r in rows)}/{len(rows)} within {KIT_BAR:.0%}, "
                  f"median of table medians {100 * statistics.median(r['median_rel_err'] for r in rows):.2f} %, "
                  f"largest {100 * max(r['median_rel_err'] for r in rows):.2f} %")
        print(f"tables closer to the kit {better}, further {worse} (by more than 0.01 points); largest move "
              f"{big[0]['cell'].split('__')[-1]} {big[0]['related_pin']}->{big[0]['pin']} {big[0]['table']} "
              f"{100 * big[0]['median_rel_err']:.2f} -> {100 * big[1]['median_rel_err']:.2f} %")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=("tables", "decks", "cpu", "step", "summary", "step-summary", "longhold"))
    ap.add_argument("folder", nargs="?")
    ap.add_argument("--kit", default="sky130A")
    ap.add_argument("--pvt", default="tt_025C_1v80")
    ap.add_argument("--cells", nargs="+")
    ap.add_argument("--out", default="out/dcstart")
    a = ap.parse_args()
    {"tables": cmd_tables, "decks": cmd_decks, "cpu": cmd_cpu, "step": cmd_step, "summary": cmd_summary, "longhold": cmd_longhold,
     "step-summary": lambda a: print_step(json.loads((Path(a.out) / "step.json").read_text()))}[a.what](a)


if __name__ == "__main__":
    main()
