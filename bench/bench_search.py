"""The constraint search's cost and its answers under several forms (issue 22, speed).

    python3 bench/bench_search.py [--kit sky130A] [--pvt tt_025C_1v80] [--cells C ...] [-j N]
                                  [--forms bisect:10,bisect:30,secant:30]

Each form is SEARCH:MAX_STEP_PS (ttw.char.seq.SEARCH, SEARCH_TSTEP_PS); every form runs the same probes
(every constraint and pulse-width table point of the cells, on the kit's grids, plain netlists) through the
pool and the result cache (a form already run is not run again). Printed per form: decks, probes, the
decks' ngspice CPU (user + sys, from the cache entries), the transients the searches ran; then for each
form against the first (the reference): the CPU and transient ratios and |x - x_ref| per probe (median,
count over 1 / 2 ps, the worst three). Two answers of a monotone pass margin are both within TOL_PS of the
same boundary, so they differ by at most TOL_PS; a larger difference names a probe whose margin crosses
zero more than once (the two searches took different crossings) or a step-size effect.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ttw.char import seq  # noqa: E402
from ttw.kit import Kit, libhdr  # noqa: E402
from ttw.kit.pvt import PVT, Thresholds, shipped_for  # noqa: E402
from ttw.run.pool import run_jobs  # noqa: E402

SAMPLE = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1",
          "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__dfbbp_1"]


def run_form(kit, pvt, sts, cells, form, n_jobs):
    mode, step = form.split(":")
    old = seq.SEARCH, seq.SEARCH_TSTEP_PS
    seq.SEARCH, seq.SEARCH_TSTEP_PS = mode, float(step)
    try:
        jobs, chunks = [], []
        th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
        for c in cells:
            pl = seq.plan(kit, c, pvt, sts[(c, pvt.name)], kit.cell_subckt(c))
            slews = [x for a in pl.arcs for t, (i1, i2, _) in a.tables.items()
                     for x in list(i1) + (list(i2) if t.endswith("_constraint") else [])]
            with seq.timeline(th.ramp(max(slews))):
                for ch, job in seq._search_jobs(kit, pl, th, seq.probes_of(pl, th), f"bench_{mode}{step}_",
                                                lambda n, nd, ch: form):
                    jobs.append(job)
                    chunks.append((pl, ch, job))
    finally:
        seq.SEARCH, seq.SEARCH_TSTEP_PS = old
    res = run_jobs(jobs, n_jobs=n_jobs, label=form, progress=False)
    recs, cpu, ntr = {}, 0.0, 0
    for (pl, ch, job), r in zip(chunks, res):
        cpu += r.get("cpu_time", 0.0)
        vals = seq.search_values(r["meas"], [(p.name, p.mode, p.x_fail) for p in ch], pl.degrade, job.name,
                                 lenient=True, tol_ps=seq.TOL_PS)
        for p, v in zip(ch, vals):
            n = v.get("transients", seq.n_rounds(p) + 3)
            recs[(pl.cell,) + tuple(p.key)] = (v.get("x"), p.name)
            ntr += n
    return len(jobs), recs, cpu, ntr


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--kit", default="sky130A")
    ap.add_argument("--pvt", default=None, help="default: the kit's typical PVT")
    ap.add_argument("--cells", nargs="+", default=SAMPLE)
    ap.add_argument("--forms", default="bisect:10,bisect:30,secant:30",
                    help="SEARCH:MAX_STEP_PS, comma-separated; the first is the reference")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    kit = Kit.open(a.kit)
    pvt = PVT.parse(a.pvt or kit.ref_pvt)
    sts = seq.derive_structures(kit, [(c, pvt) for c in a.cells], n_jobs=a.jobs)
    forms = a.forms.split(",")
    print(f"constraint searches of {len(a.cells)} cells at {pvt.name} ({kit.spec.name}, plain netlists): "
          f"{', '.join(c.split('__')[-1] for c in a.cells)}")
    out = {}
    for f in forms:
        nd, recs, cpu, ntr = run_form(kit, pvt, sts, a.cells, f, a.jobs)
        out[f] = (recs, cpu, ntr)
        print(f"{f:>12}: {nd} decks, {len(recs)} probes, ngspice CPU {cpu:8.1f} s, {ntr} transients "
              f"({ntr / len(recs):.2f} a probe)", flush=True)
    ref = forms[0]
    b = out[ref][0]
    for f in forms[1:]:
        s = out[f][0]
        d = sorted(((abs(s[k][0] - b[k][0]) * 1e3, k[0].split("__")[-1] + " " + s[k][1]) for k in b
                    if b[k][0] is not None and s.get(k, (None,))[0] is not None), reverse=True)
        xs = [x for x, _ in d]
        print(f"{f:>12} vs {ref}: CPU {out[ref][1] / out[f][1]:.2f}x less, transients {out[ref][2] / out[f][2]:.2f}x "
              f"fewer; |x - x_ref| median {xs[len(xs) // 2]:.2f} ps, > 1 ps {sum(x > 1 for x in xs)}, > 2 ps "
              f"{sum(x > 2 for x in xs)} of {len(xs)}; worst " + ", ".join(f"{n} {x:.2f} ps" for x, n in d[:3]))


if __name__ == "__main__":
    main()
