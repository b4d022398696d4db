import os
import sys
sys.path.insert(0, "tests"); sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np
from test_tristate import tristate_cells
from ttw.char.comb import disable_jobs, edges, plan_cells
from ttw.char import tristate
from ttw.kit import Kit, libhdr
from ttw.kit.pvt import PVT, Thresholds, shipped_for
from ttw.run.pool import run_jobs, Job, split_part
worst = 0
for name in ("sky130A", "ihp-sg13g2"):
    kit = Kit.open(name); pvt = PVT.parse(kit.ref_pvt); th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
    plans = plan_cells(kit, tristate_cells(kit), [pvt], n_jobs=2)
    jobs = []
    for pl in plans:
        for st in pl.stims:
            if any(e[1] == "three_state_disable" for e in edges(st)):
                i1 = pl.grids[(st.pin, st.related_pin)][0]
                jobs += [it[3] for it in disable_jobs(kit, pl, th, st, [(s, [0.0]) for s in i1], False)]
    fine = [Job(j.name + "_step0.25", j.deck.replace("tran 1p ", "tran 0.25p "), j.part) for j in jobs]
    a = run_jobs(jobs, n_jobs=2, label="1p"); b = run_jobs(fine, n_jobs=2, label="0.25p")
    for j, ra, rb in zip(jobs, a, b):
        da = ra["meas"]["d"] * 1e12; db = rb["meas"]["d"] * 1e12
        if abs(da - db) > worst: worst = abs(da - db); where = (j.name, j.part, da, db)
print("worst |1p - 0.25p| ps:", round(worst, 3), where)
