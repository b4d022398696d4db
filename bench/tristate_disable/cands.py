import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ana import *
out, refs = load(sys.argv[1:])
base = tables(out, refs, "R0", "pin", 0.05)
bm = {k for k, v in base.items() if v["median"] > KIT_BAR}
drvs = sorted({o["drv"] for o in out})
rows = []
for d in drvs:
    for st in ("src", "pin"):
        for f in FRACS:
            r = tables(out, refs, d, st, f)
            if not r: continue
            ok, n, mm, _ = summary(r)
            miss = {k for k, v in r.items() if v["median"] > KIT_BAR}
            new = miss - bm
            worse = [k for k in miss & bm if r[k]["median"] > base[k]["median"]]
            mx = max(v["median"] for v in r.values())
            rows.append((ok, -mm, d, st, f, n, mm, mx, new, worse, r))
rows.sort(key=lambda x: (x[0], x[1]), reverse=True)
for ok, _, d, st, f, n, mm, mx, new, worse, r in rows[:int(sys.argv[0] and 25)]:
    nm = lambda k: f"{k[0].replace('sky130_fd_sc_hd__','')} {k[3][5:]} {100*r[k]['median']:.0f}"
    print(f"{d:6s} {st} f={f:<5g} {ok}/{n} medmed {100*mm:4.1f} max {100*mx:5.1f} new:[{', '.join(map(nm,new))}] worse:[{', '.join(map(nm,worse))}]")
