#!/usr/bin/env python3
"""Benchmark: characterisation speed against the simulation floor and the one-process-per-point way.

Measured side by side in one run so that the noise of a shared machine cancels in the ratios.
Cell: sky130_fd_sc_hd__nor3_2 at tt_025C_1v80 on the kit's grid, all arcs (+ function and pin caps).

  1. cold-cache wall time, 1 worker, vs the naive way: one ngspice process per (arc, slew, load)
     point loading the full combined library, timed on a subset and extrapolated per point.
  2. wall / floor, floor = sum of ngspice's own analysis time ("Total analysis time"; for a several-slew
     deck the cumulative "Transient analysis time") / workers, for 1, 2, 4 workers.
  3. speedup 1 -> 4 workers (the free cores are printed).
  4. warm-cache rerun / cold time.
  5. peak resident memory of the whole run (this process and every child, sampled).
With --seven, 2' and 3' for the seven sky130 cells, 3' split into where it is lost (the summed ngspice
time growing with the workers running side by side, and wall / floor), and
  6. the settle-stop hold against the fixed hold: the seven cells' timing decks of both forms in ONE
     pool batch (so both see the same machine load), the summed ngspice time fixed / settle, and the
     tables' difference table by table (largest relative difference, count of bit-identical values).
With --cold-start:
  7. a cold `ttw cell` of the cell (empty TTW_CACHE: Liberty facts, models, results), -j 1, wall / floor.
The first and last lines give the date, the cores and the load average (the machine is shared).
Usage: python3 bench/bench_char.py [--cell C] [--workers 1 2 4] [--naive-points 6] [--seven] [--cold-start]
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))     # this tree's ttw, not an installed one
from ttw.char import comb as C                                     # noqa: E402
from ttw.char.comb import arc_deck, characterise, plan_cells
from ttw.kit import Kit, libhdr
from ttw.kit.pvt import PVT, Thresholds, shipped_for
from ttw.run.cache import Cache
from ttw.run import pool
from ttw.run.pool import Job, run_jobs


class PeakRSS(threading.Thread):
    """Sum of VmRSS over this process and all its descendants, sampled every 50 ms."""

    def __init__(self):
        super().__init__(daemon=True)
        self.peak = 0
        self.stop = False

    def _tree_rss(self) -> int:
        kids: dict[int, list[int]] = {}
        rss: dict[int, int] = {}
        for d in os.listdir("/proc"):
            if not d.isdigit():
                continue
            try:
                with open(f"/proc/{d}/status") as f:
                    st = f.read()
            except OSError:
                continue
            pid = int(d)
            ppid = int(st.split("PPid:")[1].split()[0])
            kids.setdefault(ppid, []).append(pid)
            if "VmRSS:" in st:
                rss[pid] = int(st.split("VmRSS:")[1].split()[0])
        total, stack = 0, [os.getpid()]
        while stack:
            p = stack.pop()
            total += rss.get(p, 0)
            stack += kids.get(p, [])
        return total * 1024

    def run(self):
        while not self.stop:
            self.peak = max(self.peak, self._tree_rss())
            time.sleep(0.05)


def cold_run(kit, cell, pvt, workers):
    cells = cell if isinstance(cell, list) else [cell]
    with tempfile.TemporaryDirectory(prefix="ttw_bench_") as d:
        os.environ["TTW_OUT"] = str(Path(d) / "out")
        cache = Cache(Path(d) / "results")
        t0 = time.time()
        n0 = len(pool.HISTORY)
        characterise(kit, cells, [pvt], n_jobs=workers, cache=cache)
        cold = time.time() - t0
        stages = {st.label: st.wall for st in pool.HISTORY[n0:]}
        stages["cpu"] = sum(st.cpu_time for st in pool.HISTORY[n0:])
        # the timing stage's stats (the function stage is one run); analysis time summed over both
        t1 = time.time()
        characterise(kit, cells, [pvt], n_jobs=workers, cache=cache)
        warm = time.time() - t1
        entries = [Cache(cache.root).get(p.stem) for p in cache.root.rglob("*.json")]
        analysis = sum(e["analysis_time"] for e in entries if e)
        stages["deck_cpu"] = [e.get("cpu_time", 0.0) for e in entries if e]
        return cold, warm, analysis, len(entries), stages


def naive_per_point(kit, cell, pvt, n_points):
    """One ngspice process per single (arc, slew, load) point, full `.lib` load each time."""
    plan = plan_cells(kit, [cell], [pvt], n_jobs=1)[0]
    th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
    st = plan.stims[0]
    i1, i2, _ = plan.grids[(st.pin, st.related_pin)]
    pts = [(i1[k % len(i1)], i2[(3 * k) % len(i2)]) for k in range(n_points)]
    jobs = []
    for s, c in pts:
        d = arc_deck(kit, cell, st, s, [c], pvt, th, plan.subckt)
        d = d.replace(kit.model_line(pvt.corner), kit.model_line(pvt.corner, fast=False))
        jobs.append(Job(f"naive_{s:.4g}_{c:.4g}", d))
    with tempfile.TemporaryDirectory(prefix="ttw_bench_") as d:
        t0 = time.time()
        run_jobs(jobs, n_jobs=1, cache=Cache(Path(d)), progress=False)
        per_point = (time.time() - t0) / len(jobs)
    n_total = sum(len(plan.grids[(s.pin, s.related_pin)][0]) * len(plan.grids[(s.pin, s.related_pin)][1])
                  for s in plan.stims)
    return per_point, n_total


def hold_pair(kit, cells, pvt, workers):
    """Item 6: the timing decks of both hold forms in one cold batch; (fixed s, settle s, rows)."""
    from ttw.kit.pvt import Thresholds
    with tempfile.TemporaryDirectory(prefix="ttw_bench_") as d:
        os.environ["TTW_OUT"] = str(Path(d) / "out")
        cache = Cache(Path(d) / "results")
        plans = C.plan_cells(kit, cells, [pvt], n_jobs=workers, cache=cache)
        th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
        forms, default = {}, C.HOLD
        for form in ("fixed", "settle"):
            C.HOLD = form
            forms[form] = [(pl, C.timing_jobs(kit, pl, th)) for pl in plans]
        C.HOLD = default
        jobs = [t[3] for form in forms.values() for _, tj in form for t in tj]
        res = iter(run_jobs(jobs, n_jobs=workers, cache=cache, label="hold pair"))
        values, secs = {}, {}
        for form, items in forms.items():
            C.HOLD = form
            decks = {}
            for pl, tj in items:
                rl = [next(res) for _ in tj]
                values[(form, pl.cell)] = C._settled_values(kit, pl, th, tj, rl, workers, cache, None)
                for (_, _, _, j) in tj:
                    decks[j.deck] = j
            C.HOLD = default
            full = run_jobs([Job(j.name, j.deck) for j in decks.values()], n_jobs=1, cache=cache, progress=False)
            secs[form] = sum(r["analysis_time"] for r in full)
        rows = {}
        for cell in cells:
            for st, tabs in values[("fixed", cell)].items():
                for key, tab in tabs.items():
                    other = values[("settle", cell)][st][key]
                    r = rows.setdefault(key[2], [0.0, 0, 0])
                    for ra, rb in zip(tab, other):
                        for a, b in zip(ra, rb):
                            r[0] = max(r[0], abs(b - a) / abs(a) if a else abs(b - a))
                            r[1] += a == b
                            r[2] += 1
        return secs["fixed"], secs["settle"], rows


def cold_start(cell, pvt):
    """Item 7: `ttw cell` in a fresh process with an empty TTW_CACHE, -j 1: (wall s, ngspice s)."""
    root = Path(__file__).resolve().parents[1]
    with tempfile.TemporaryDirectory(prefix="ttw_bench_cold_") as d:
        env = dict(os.environ, TTW_CACHE=str(Path(d) / "cache"), TTW_OUT=str(Path(d) / "out"), PYTHONPATH=str(root))
        t0 = time.time()
        subprocess.run([sys.executable, "-m", "ttw", "cell", "--cells", cell, "--pvt", pvt.name, "--grid", "kit",
                        "--no-power", "-j", "1", "--out", str(Path(d) / "out")], env=env, cwd=root, check=True,
                       capture_output=True)
        wall = time.time() - t0
        man = json.loads((Path(d) / "out" / "manifest.json").read_text())
        return wall, man["ngspice_s"]


def lpt_bound(times, n):
    """Sum of the deck times over the makespan of the longest-first schedule on n workers: the speedup
    the deck mix allows with no overhead at all."""
    import heapq
    free = [0.0] * n
    for t in sorted(times, reverse=True):
        heapq.heappush(free, heapq.heappop(free) + t)
    return sum(times) / max(free) if times else 0.0


def machine_line(when: str) -> str:
    return (f"{when}: {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}, {os.cpu_count()} cores, load average "
            f"{' / '.join(f'{x:.1f}' for x in os.getloadavg())} (1 / 5 / 15 min)")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", default="sky130_fd_sc_hd__nor3_2")
    ap.add_argument("--pvt", default="tt_025C_1v80")
    ap.add_argument("--workers", type=int, nargs="+", default=[1, 2, 4])
    ap.add_argument("--naive-points", type=int, default=6)
    ap.add_argument("--seven", action="store_true",
                    help="also items 2, 3 and 6 for the seven first-release cells (more decks than workers)")
    ap.add_argument("--cold-start", action="store_true", help="also item 7 (a cold ttw cell in a new process)")
    ap.add_argument("--skip-nor3", action="store_true", help="leave out items 1-5 (the single-cell runs)")
    a = ap.parse_args()
    kit, pvt = Kit.sky130(), PVT.parse(a.pvt)
    mon = PeakRSS()
    mon.start()
    print(f"cell {a.cell} at {pvt.name}; " + machine_line("start"), flush=True)
    rows, seven, hold, cold = {}, {}, None, None
    if not a.skip_nor3:
        for w in a.workers:
            rows[w] = cold_run(kit, a.cell, pvt, w)
    if a.seven:
        from ttw.char.comb import DEFAULT_CELLS
        for w in a.workers:
            seven[w] = cold_run(kit, list(DEFAULT_CELLS), pvt, w)
        hold = hold_pair(kit, list(DEFAULT_CELLS), pvt, max(a.workers))
    if a.cold_start:
        cold = cold_start(a.cell, pvt)
    naive_pp, n_points = naive_per_point(kit, a.cell, pvt, a.naive_points) if rows else (None, None)
    mon.stop = True
    mon.join()
    print()
    print(f"{'measure':64s} {'value':>12s} {'target':>10s}")
    def line(name, val, target=""):
        print(f"{name:64s} {val:>12s} {target:>10s}")
    if rows:
        cold1 = rows[min(a.workers)][0]
        naive_total = naive_pp * n_points
        line("naive: s per point (full .lib per process, measured)", f"{naive_pp:.2f}")
        line(f"naive: extrapolated to {n_points} points, 1 core (s)", f"{naive_total:.0f}")
        line("cold wall, 1 worker (s)", f"{cold1:.1f}")
        line("1. naive / ours (1 worker)", f"{naive_total / cold1:.1f}x", ">= 15x")
        for w, (cw, warm, analysis, n, _) in rows.items():
            line(f"2. wall / floor, {w} worker(s) [{n} runs, analysis {analysis:.1f}s]",
                 f"{cw / (analysis / w):.2f}", "<= 1.3")
        if 1 in rows and 4 in rows:
            line("3. speedup 1 -> 4 workers", f"{rows[1][0] / rows[4][0]:.2f}x", ">= 3.5x")
    for w, (cw, warm, analysis, n, stages) in seven.items():
        line(f"2'. seven cells: wall / floor, {w} worker(s) [{n} runs, {analysis:.0f} s ngspice]",
             f"{cw / (analysis / w):.2f}", "<= 1.3")
        line(f"    of the wall, function stage / timing batch, {w} worker(s) (s)",
             f"{stages.get('function', 0):.1f} / {stages.get('timing', 0):.1f}")
    if 1 in seven and 4 in seven:
        (w1, _, a1, _, s1), (w4, _, a4, _, s4) = seven[1], seven[4]
        c1, c4 = s1["cpu"], s4["cpu"]
        line("3'. seven cells: speedup 1 -> 4 workers", f"{w1 / w4:.2f}x", ">= 3.8x")
        line("    = 4 x (ngspice s, 1 / 4 workers) x (wall/floor 1 / wall/floor 4)",
             f"4 x {a1 / a4:.3f} x {(w1 / a1) / (w4 / (a4 / 4)):.3f}")
        line("    ngspice CPU s (user+sys), 1 / 4 workers", f"{c1:.0f} / {c4:.0f}")
        line("    cores the 4 workers got: ngspice CPU s / wall, 4 workers", f"{c4 / w4:.2f}")
        line("    wall / CPU floor (CPU s / workers), 1 / 4 workers", f"{w1 / c1:.2f} / {w4 / (c4 / 4):.2f}")
        line("    schedule bound: CPU s / longest-first makespan on 4 (1-worker decks)",
             f"{lpt_bound(s1['deck_cpu'], 4):.2f}x")
    if hold:
        fixed, settle, trows = hold
        line(f"6. timing decks, ngspice s fixed hold / settle stop [{fixed:.0f} / {settle:.0f} s]",
             f"{fixed / settle:.2f}x")
        for t, (worst, same, n) in sorted(trows.items()):
            line(f"6. {t}: largest |settle - fixed| / fixed, bit-identical values", f"{100 * worst:.2g} % {same}/{n}")
    if cold:
        line(f"7. cold start {a.cell}, -j 1: wall / floor [wall {cold[0]:.1f} s, ngspice {cold[1]:.1f} s]",
             f"{cold[0] / cold[1]:.2f}")
    if rows:
        w0 = min(a.workers)
        line("4. warm rerun / cold (1 worker)", f"{100 * rows[w0][1] / rows[w0][0]:.2f} %", "<= 2 %")
    line("5. peak resident memory, whole run (MB)", f"{mon.peak / 2**20:.0f}")
    print(machine_line("end"))


if __name__ == "__main__":
    main()
