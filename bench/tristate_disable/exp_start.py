"""sg13g2 ebufn_2 enable Z->0 (cell_fall) at the 1.08 / 1.2 / 1.32 V PVTs: output starting at VDD (the
bench) vs at a fixed 1.65 V (the pull switch's rail replaced), vs the kit."""
import sys, re
import numpy as np
from ttw.char.comb import plan_cells, timing_jobs, values_of, DisableJob, edges
from ttw.kit import Kit, libhdr
from ttw.kit.pvt import PVT, Thresholds, shipped_for
from ttw.run.pool import run_jobs, Job
from ttw.check.compare import ABS_BELOW_NS
kit = Kit.open("ihp-sg13g2"); cell = "sg13g2_ebufn_2"
for pv in sys.argv[1].split(","):
    pvt = PVT.parse(pv); ship = shipped_for(kit, pvt); th = Thresholds.from_header(libhdr.header(ship))
    pl, = plan_cells(kit, [cell], [pvt], n_jobs=2)
    stims = [st for st in pl.stims if any(e[1] == "three_state_enable" and e[3] == "fall" for e in edges(st))]
    work = []
    for st, s, loads, job in timing_jobs(kit, pl, th, stims=stims):
        if isinstance(job, DisableJob): continue
        work.append((st, s, loads, "vdd", job))
        d = re.sub(r"^(S\d+ y\d+ )vdd ", r"\1vstart ", job.deck, flags=re.M)
        assert d != job.deck
        d = d.replace("\nVvdd vdd 0", "\nVstart vstart 0 1.65\nVvdd vdd 0")
        work.append((st, s, loads, "1.65", Job(job.name + "_start1p65", d, job.part)))
    res = run_jobs([w[-1] for w in work], n_jobs=2, label=pv)
    ours = {}
    for (st, s, loads, tag, job), r in zip(work, res):
        for (tt, sense, table), row in values_of(st, loads, job, r, pvt.vdd, th).items():
            if tt == "three_state_enable" and table in ("cell_fall", "fall_transition"):
                d = ours.setdefault((tag, table), {}); d[s] = np.maximum(row, d.get(s, -np.inf))
    refs = {t: kt for g in libhdr.reference_tables(ship, cell) if g["timing_type"] == "three_state_enable" and not g.get("when")
            for t, kt in g["tables"].items()}
    for (tag, table), vals in sorted(ours.items()):
        kt = refs[table]; k = np.asarray(kt["values"], float)
        o = np.array([vals[s] for s in kt["index_1"]])
        if o.shape[1] == 2 * k.shape[1]:
            o = o[:, k.shape[1]:]
        small = np.abs(k) < ABS_BELOW_NS
        rel = np.abs(o[~small] / k[~small] - 1)
        print(pv, cell, table, "start", tag, f"median {100*np.median(rel):.1f} %  signed median {1e3*np.median(o-k):+.1f} ps")
