import pickle, sys, glob
import numpy as np
from ttw.check.compare import ABS_BELOW_NS, KIT_BAR
FRACS0 = [0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.3, 0.5]
FRACS = [0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.12, 0.15, 0.2, 0.3, 0.5]

def load(files):
    out, refs = [], {}
    for f in files:
        d = pickle.load(open(f, "rb"))
        fr = d.get("fracs", FRACS0)
        for o in d["out"]:
            for r in o["rows"]:
                r["tf"] = {f: t for f, t in zip(fr, r["tf"])} if isinstance(r["tf"], list) else r["tf"]
        out += d["out"]; refs.update(d["refs"])
    return out, refs

def tables(out, refs, drv, start, f, shift_ps=0.0):
    """{(cell,pin,rp,table): row dict} for one rule."""
    ours = {}
    for o in out:
        if o["drv"] != drv: continue
        key = (o["cell"], o["pin"], o["related_pin"], o["table"])
        d = ours.setdefault(key, {})
        for r in o["rows"]:
            t0 = r["tsrc"] if start == "src" else r["tpin"]
            if f not in r["tf"]: continue
            v = (r["tf"][f] - t0) * 1e9 + shift_ps * 1e-3
            d[r["slew"]] = max(v, d.get(r["slew"], -np.inf))
    res = {}
    for key, vals in ours.items():
        if not vals: continue
        if key not in refs: continue
        kt = refs[key]
        k = np.asarray(kt["values"], float)
        o = np.array([[vals[s]] * k.shape[1] for s in kt["index_1"]])
        small = np.abs(k) < ABS_BELOW_NS
        rel = np.abs(o[~small] / k[~small] - 1)
        res[key] = {"median": float(np.median(rel)), "worst": float(rel.max()),
                    "ours": [round(vals[s]*1e3, 1) for s in kt["index_1"]],
                    "kit": [round(float(np.median(r))*1e3, 1) for r in k]}
    return res

def summary(res):
    meds = [r["median"] for r in res.values()]
    ok = sum(m <= KIT_BAR for m in meds)
    worst = sorted(res.items(), key=lambda kv: -kv[1]["median"])[:4]
    return ok, len(meds), float(np.median(meds)), worst

if __name__ == "__main__":
    out, refs = load(sys.argv[1:])
    drvs = sorted({o["drv"] for o in out})
    rows = []
    for drv in drvs:
        for start in ("src", "pin"):
            for f in FRACS:
                res = tables(out, refs, drv, start, f)
                if not res: continue
                ok, n, mm, worst = summary(res)
                rows.append((ok, -mm, drv, start, f, n, mm, worst))
    rows.sort(reverse=True)
    for ok, _, drv, start, f, n, mm, worst in rows[:40]:
        print(f"{drv:10s} {start:4s} f={f:<5g} {ok}/{n} medmed {100*mm:5.1f}%  worst: " +
              "; ".join(f"{k[0].split('__')[-1]} {k[3]} {100*v['median']:.0f}" for k, v in worst))
