"""Experiment: three_state_disable with the enable pin driven through a fixed-strength element.
Every variant records, per slew, absolute times: source 50 %, pin 50 %, pin 20/80 %, and |I(out)| last
falling through each fraction; the rules are combinations evaluated afterwards."""
from __future__ import annotations
import json, sys, pickle
import numpy as np
from ttw.char.comb import edges, plan_cells, DisableJob
from ttw.char import tristate
from ttw.decks import pwl
from ttw.kit import Kit, libhdr
from ttw.kit.netlist import instance
from ttw.kit.pvt import PVT, Thresholds, shipped_for
from ttw.run.pool import run_jobs, Job
from ttw.check.compare import ABS_BELOW_NS, KIT_BAR

FRACS = [0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.12, 0.15, 0.2, 0.3, 0.5]
T0 = tristate.T_START_NS

def tristate_cells(kit):
    f = kit.shipped_liberty(kit.ref_pvt)
    return [c for c in libhdr.cells(f)
            if any(p.get("three_state") for p in libhdr.cell_facts(f, c)["pins"].values())]

def deck(kit, pl, st, edge, before, slews, th, drv):
    """drv: ('R', ohms) or ('cell', name, inverting)."""
    vdd = pl.pvt.vdd
    pins = pl.subckt.splitlines()[0].split()[2:]
    conn = {p: ("vdd" if b else "0") for p, b in st.side}
    conn.update({st.related_pin: "in", st.pin: "y"})
    inst = instance(pl.cell, pins, conn, "dut")
    extra = ""
    if drv[0] == "R":
        dline = f"Rdrv src in {drv[1]:g}" if drv[1] > 0 else "Vdrv src in 0"
        sedge = edge
    else:
        cname, inv = drv[1], drv[2]
        sub = kit.cell_subckt(cname)
        extra = sub
        dp = sub.splitlines()[0].split()[2:]
        ip = [p for p in dp if p in ("A",)][0]
        op = [p for p in dp if p in ("X", "Y")][0]
        dline = instance(cname, dp, {ip: "src", op: "in"}, "drv")
        sedge = ("fall" if edge == "rise" else "rise") if inv else edge
    vin = (th.in_rise if edge == "rise" else th.in_fall) * vdd
    vsrc = (th.in_rise if sedge == "rise" else th.in_fall) * vdd
    off = drv[2] if drv[0] == "R" and len(drv) > 2 else 1.0
    clamp = off * vdd if before == "0" else (1 - off) * vdd
    def pts(s):
        v0, v1 = (0.0, vdd) if sedge == "rise" else (vdd, 0.0)
        r = th.ramp(s)
        return [(0.0, v0), (T0 * 1e-9, v0), ((T0 + r) * 1e-9, v1)]
    runs = []
    for j, s in enumerate(slews):
        if j:
            runs.append("alter @ven[pwl] = [ " + pwl(pts(s))[4:-1] + " ]")
        runs.append(f"tran 1p {T0 + th.ramp(s) + 1.5 + (0.5 if drv[0]=='cell' else 0):.6g}n")
        runs.append(f"meas tran ion_s{j} find i(vs) at={0.9 * T0:.6g}n")
        runs.append("let iabs = abs(i(vs))")
        runs.append(f"meas tran tsrc_s{j} when v(src)={vsrc:.6g} {sedge}=1 td={0.5*T0:.6g}n")
        runs.append(f"meas tran tpin_s{j} when v(in)={vin:.6g} {edge}=1 td={0.5*T0:.6g}n")
        lo, hi = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
        runs.append(f"meas tran tp20_s{j} when v(in)={lo*vdd:.6g} {edge}=1 td={0.5*T0:.6g}n")
        runs.append(f"meas tran tp80_s{j} when v(in)={hi*vdd:.6g} {edge}=1 td={0.5*T0:.6g}n")
        for k, f in enumerate(FRACS):
            runs.append(f"let ithr = {f:g} * abs(ion_s{j})")
            runs.append(f"meas tran tf{k}_s{j} when iabs=$&ithr fall=last td={0.5*T0:.6g}n")
    txt = "\n".join([f"* ttw experiment: disable with enable driver {drv} {pl.cell} {st.related_pin} {edge} -> {st.pin} leaves {before}",
                     kit.model_line(pl.pvt.corner), f".temp {pl.pvt.temp}", pl.subckt.strip(), extra.strip(),
                     f"Vvdd vdd 0 {vdd}", f"Ven src 0 {pwl(pts(slews[0]))}", dline, inst,
                     "Vs y c 0", f"Vc c 0 {clamp:.6g}", ".option reltol=1e-4 trtol=1", ".control",
                     *runs, ".endc", ".end", ""])
    return txt

def collect(kitname, drivers):
    kit = Kit.open(kitname)
    pvt = PVT.parse(kit.ref_pvt)
    ship = shipped_for(kit, pvt)
    th = Thresholds.from_header(libhdr.header(ship))
    plans = plan_cells(kit, tristate_cells(kit), [pvt], n_jobs=2)
    work = []
    for pl in plans:
        for st in pl.stims:
            dis = [e for e in edges(st) if e[1] == "three_state_disable"]
            if not dis:
                continue
            (edge, _, _, rf), = dis
            slews = list(pl.grids[(st.pin, st.related_pin)][0])
            for dn, drv in drivers.items():
                name = f"exp_{pvt.name}__{pl.cell}__{st.tag}__dis_{dn}"
                work.append((pl.cell, st.pin, st.related_pin, f"cell_{rf}", dn, slews,
                             Job(name, deck(kit, pl, st, edge, "0" if rf == "rise" else "1", slews, th, drv))))
    res = run_jobs([w[-1] for w in work], n_jobs=2, label="exp")
    out = []
    for w, r in zip(work, res):
        cell, pin, rp, table, dn, slews, _ = w
        m = r["meas"]
        rows = []
        for j, s in enumerate(slews):
            rows.append({"slew": s, "ion": m[f"ion_s{j}"], "tsrc": m[f"tsrc_s{j}"], "tpin": m[f"tpin_s{j}"],
                         "tp20": m[f"tp20_s{j}"], "tp80": m[f"tp80_s{j}"],
                         "tf": [m[f"tf{k}_s{j}"] for k in range(len(FRACS))]})
        out.append({"kit": kitname, "cell": cell, "pin": pin, "related_pin": rp, "table": table, "drv": dn, "rows": rows})
    # kit references
    refs = {}
    for cell in tristate_cells(kit):
        for g in libhdr.reference_tables(ship, cell):
            if g["timing_type"].startswith("three_state_disable") and not g.get("when"):
                for t, kt in g["tables"].items():
                    if t not in ("cell_rise", "cell_fall"): continue
                    refs[(cell, g["pin"], g["related_pin"], t)] = {"index_1": list(kt["index_1"]),
                                                                   "values": np.asarray(kt["values"], float).tolist()}
    return out, refs

if __name__ == "__main__":
    which = sys.argv[1]
    tag = sys.argv[2]
    drivers = json.loads(sys.argv[3])
    out, refs = collect(which, {k: tuple(v) for k, v in drivers.items()})
    with open(f"out/exp_{which}_{tag}.pkl", "wb") as f:
        pickle.dump({"out": out, "refs": refs, "fracs": FRACS}, f)
    print("done", len(out))
