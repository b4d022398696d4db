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
Usage: python3 bench/bench_char.py [--cell C] [--workers 1 2 4] [--naive-points 6] [--seven]
"""
from __future__ import annotations

import argparse
import os
import tempfile
import threading
import time
from pathlib import Path

from ttw.char.comb import arc_deck, characterise, plan_cells
from ttw.kit import Kit, libhdr
from ttw.kit.pvt import PVT, Thresholds, shipped_for
from ttw.run.cache import Cache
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
        characterise(kit, cells, [pvt], n_jobs=workers, cache=cache)
        cold = time.time() - t0
        # the timing stage's stats (the function stage is one run); analysis time summed over both
        t1 = time.time()
        characterise(kit, cells, [pvt], n_jobs=workers, cache=cache)
        warm = time.time() - t1
        entries = [Cache(cache.root).get(p.stem) for p in cache.root.rglob("*.json")]
        analysis = sum(e["analysis_time"] for e in entries if e)
        return cold, warm, analysis, len(entries)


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


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", default="sky130_fd_sc_hd__nor3_2")
    ap.add_argument("--pvt", default="tt_025C_1v80")
    ap.add_argument("--workers", type=int, nargs="+", default=[1, 2, 4])
    ap.add_argument("--naive-points", type=int, default=6)
    ap.add_argument("--seven", action="store_true",
                    help="also items 2 and 3 for the seven first-release cells (more decks than workers)")
    a = ap.parse_args()
    kit, pvt = Kit.sky130(), PVT.parse(a.pvt)
    mon = PeakRSS()
    mon.start()
    load = os.getloadavg()[0]
    print(f"cell {a.cell} at {pvt.name}; {os.cpu_count()} cores, load average {load:.1f} at start "
          f"(~{max(0, os.cpu_count() - load):.1f} cores free)")
    rows = {}
    for w in a.workers:
        rows[w] = cold_run(kit, a.cell, pvt, w)
    seven = {}
    if a.seven:
        from ttw.char.comb import DEFAULT_CELLS
        for w in a.workers:
            seven[w] = cold_run(kit, list(DEFAULT_CELLS), pvt, w)
    naive_pp, n_points = naive_per_point(kit, a.cell, pvt, a.naive_points)
    mon.stop = True
    mon.join()
    cold1 = rows[min(a.workers)][0]
    naive_total = naive_pp * n_points
    print()
    print(f"{'measure':58s} {'value':>12s} {'target':>10s}")
    def line(name, val, target=""):
        print(f"{name:58s} {val:>12s} {target:>10s}")
    line("naive: s per point (full .lib per process, measured)", f"{naive_pp:.2f}")
    line(f"naive: extrapolated to {n_points} points, 1 core (s)", f"{naive_total:.0f}")
    line("cold wall, 1 worker (s)", f"{cold1:.1f}")
    line("1. naive / ours (1 worker)", f"{naive_total / cold1:.1f}x", ">= 15x")
    for w, (cold, warm, analysis, n) in rows.items():
        line(f"2. wall / floor, {w} worker(s) [{n} runs, analysis {analysis:.1f}s]",
             f"{cold / (analysis / w):.2f}", "<= 1.3")
    if 1 in rows and 4 in rows:
        line("3. speedup 1 -> 4 workers", f"{rows[1][0] / rows[4][0]:.2f}x", ">= 3.5x")
    for w, (cold, warm, analysis, n) in seven.items():
        line(f"2'. seven cells: wall / floor, {w} worker(s) [{n} runs]", f"{cold / (analysis / w):.2f}", "<= 1.3")
    if 1 in seven and 4 in seven:
        line("3'. seven cells: speedup 1 -> 4 workers", f"{seven[1][0] / seven[4][0]:.2f}x", ">= 3.5x")
    w0 = min(a.workers)
    line("4. warm rerun / cold (1 worker)", f"{100 * rows[w0][1] / rows[w0][0]:.2f} %", "<= 2 %")
    line("5. peak resident memory, whole run (MB)", f"{mon.peak / 2**20:.0f}")


if __name__ == "__main__":
    main()
