"""three_state_enable arcs with the enable pin of every load instance driven through its own series R
from the ideal ramp (delays still from the ideal source's 50 %), vs the ideal ramp, vs the kit."""
import os
import sys, pickle, re
import numpy as np
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from exp_disable import tristate_cells
from ttw.char.comb import plan_cells, timing_jobs, values_of, DisableJob, edges
from ttw.kit import Kit, libhdr
from ttw.kit.pvt import PVT, Thresholds, shipped_for
from ttw.run.pool import run_jobs, Job
from ttw.check.compare import ABS_BELOW_NS

def with_r(deck, R, rp):
    out = []
    for line in deck.splitlines():
        m = re.match(r"^Xc(\d+) ", line)
        if m and R > 0:
            k = m.group(1)
            toks = line.split()
            toks = [f"in{k}" if t == "in" else t for t in toks]
            out.append(" ".join(toks)); out.append(f"Rdrv{k} in in{k} {R:g}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"

def run(kitname, Rs, cells=None, ttype_want="three_state_enable"):
    kit = Kit.open(kitname); pvt = PVT.parse(kit.ref_pvt); ship = shipped_for(kit, pvt)
    th = Thresholds.from_header(libhdr.header(ship))
    cells = cells or tristate_cells(kit)
    plans = plan_cells(kit, cells, [pvt], n_jobs=2)
    work = []
    for pl in plans:
        stims = [st for st in pl.stims if any(e[1] == ttype_want for e in edges(st))]
        for st, s, loads, job in timing_jobs(kit, pl, th, stims=stims):
            if isinstance(job, DisableJob): continue
            for R in Rs:
                work.append((pl.cell, st, s, loads, R, Job(job.name + (f"_enR{R:g}" if R else ""), with_r(job.deck, R, st.related_pin), job.part)))
    res, errs = run_jobs([w[-1] for w in work], n_jobs=2, label="enable", partial=True)
    ours = {}
    for (cell, st, s, loads, R, job), r in zip(work, res):
        if r is None: print("FAILED", job.name, errs); continue
        for (ttype, sense, table), row in values_of(st, loads, job, r, pvt.vdd, th).items():
            if ttype != ttype_want or not table.startswith("cell_"): continue
            d = ours.setdefault((R, cell, st.pin, st.related_pin, table), {})
            d[s] = np.maximum(row, d.get(s, -np.inf))
    refs = {}
    for cell in cells:
        for g in libhdr.reference_tables(ship, cell):
            if g["timing_type"].startswith(ttype_want) and not g.get("when"):
                for t, kt in g["tables"].items():
                    if t in ("cell_rise", "cell_fall"):
                        refs[(cell, g["pin"], g["related_pin"], t)] = kt
    out = {}
    for (R, cell, pin, rp, table), vals in ours.items():
        kt = refs.get((cell, pin, rp, table))
        if kt is None: continue
        k = np.asarray(kt["values"], float)
        o = np.array([vals[s] for s in kt["index_1"]])
        if o.shape[1] == 2 * k.shape[1]:
            o = o[:, :k.shape[1]] if table.endswith("rise") else o[:, k.shape[1]:]
        small = np.abs(k) < ABS_BELOW_NS
        rel = np.abs(o[~small] / k[~small] - 1)
        out[(R, cell, table, rp)] = (float(np.median(rel)), float(np.median(o - k)) * 1e3)
    return out

if __name__ == "__main__":
    Rs = [float(x) for x in sys.argv[2].split(",")]
    cells = sys.argv[3].split(",") if len(sys.argv) > 3 else None
    tt = sys.argv[4] if len(sys.argv) > 4 else "three_state_enable"
    out = run(sys.argv[1], Rs, cells, tt)
    pickle.dump(out, open(f"out/enable_{sys.argv[1]}_{tt}.pkl", "wb"))
    for key in sorted(out, key=lambda k: (k[1], k[2], k[0])):
        print(key[1].replace("sky130_fd_sc_hd__", ""), key[3], key[2], f"R={key[0]:g}", f"median {100*out[key][0]:.1f} %  median signed {out[key][1]:+.1f} ps")
