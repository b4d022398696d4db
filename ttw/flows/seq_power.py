"""Internal power of a positive-edge flip-flop (issue 21, part 3) against the kit: the clock pin's own
energy with the data steady (rise_power / fall_power by clock transition) and clock-to-Q (Q's rise_power /
fall_power by clock transition x Q load), on the kit's power grids (ttw.char.power.seq_power_plan).

    python -m ttw.flows.seq_power [--cell sky130_fd_sc_hd__dfxtp_1] [--pvt tt_025C_1v80]
                                  [--netlist kit|extracted] [-j 2]

Measured, not yet written into the Liberty of `ttw cell` (ttw/char/seq.py is another line of work): this
prints, per table, the median and worst error against the kit's, the rule of the table (sky130:
V x Q(VPWR + VPB) over the event - C_L V^2/2 - the clock pin's own rise energy for a clock-to-Q table), and
variants of the rule as measured (without the pin energy subtracted; the clock pin's data level).
"""
from __future__ import annotations

import argparse
import sys

import numpy as np

from ..char import power as P
from ..check.compare import compare_power_table
from ..kit import Kit, libhdr
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..run.pool import jobs_arg, run_jobs

CELL = "sky130_fd_sc_hd__dfxtp_1"


def measure(kit: Kit, cell: str, pvt: PVT, netlist: str = "kit", n_jobs: int = 2,
            clk: str = "CLK", data: str = "D", q: str = "Q") -> tuple[dict, P.SeqPowerPlan]:
    ship = shipped_for(kit, pvt)
    hdr = libhdr.header(ship)
    th = Thresholds.from_header(hdr)
    if netlist == "extracted":
        from ..char.extract import extracted_netlists
        subckt = extracted_netlists(kit, [cell])[cell]
    else:
        subckt = kit.cell_subckt(cell)
    sp = P.seq_power_plan(kit, cell, pvt, subckt, th, hdr, ship, clk, data, q)
    res = run_jobs(sp.jobs + sp.d_jobs, n_jobs=n_jobs, label="seq power")
    return P.seq_assemble(sp, res), sp


def compare(kit: Kit, cell: str, pvt: PVT, out: dict, sp: P.SeqPowerPlan) -> list[dict]:
    """Rows per table: ours vs the kit's (ttw.check.compare.compare_power_table), plus the variants."""
    ref = libhdr.reference_power(kit.shipped_liberty(pvt.name), cell)
    kq = next(g for g in ref if g["pin"] == sp.q and g["related_pin"] == sp.clk)
    kc = next(g for g in ref if g["pin"] == sp.clk and g["related_pin"] is None)
    rows = []
    wl = out["pin_when_less"]
    e_pin = np.interp(sp.slews, sp.pin_slews, out["pin"][wl]["rise_power"])
    for t in ("rise_power", "fall_power"):
        k = kq["tables"][t]
        ours = np.asarray(out["c2q"][t])
        rows.append({"table": f"{sp.q} <- {sp.clk} {t}", **compare_power_table(ours, k["values"], k["index_1"], k["index_2"])})
        rows.append({"table": f"{sp.q} <- {sp.clk} {t}, pin energy not subtracted",
                     **compare_power_table(ours + e_pin[:, None], k["values"], k["index_1"], k["index_2"])})
    for t in ("rise_power", "fall_power"):
        k = kc["tables"][t]
        for b in (0, 1):
            rows.append({"table": f"{sp.clk} pin {t}, {sp.data}={b}" + (" (written: when-less)" if b == wl else ""),
                         **compare_power_table(out["pin"][b][t], k["values"], k["index_1"], None)})
    kd = next((g for g in ref if g["pin"] == sp.data and g["related_pin"] is None), None)
    if kd is not None and out.get("data"):
        for t in ("rise_power", "fall_power"):
            k = kd["tables"][t]
            for b, d in out["data"].items():
                rows.append({"table": f"{sp.data} pin {t}, {sp.clk}={b}" + (" (written: when-less)"
                                                                           if b == out["data_when_less"] else ""),
                             **compare_power_table(d[t], k["values"], k["index_1"], None)})
    return rows


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m ttw.flows.seq_power", description=__doc__.split("\n\n")[0])
    p.add_argument("--cell", default=CELL)
    p.add_argument("--pvt", default="tt_025C_1v80")
    p.add_argument("--netlist", choices=("kit", "extracted"), default="kit")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=2)
    a = p.parse_args(argv)
    kit, pvt = Kit.sky130(), PVT.parse(a.pvt)
    out, sp = measure(kit, a.cell, pvt, a.netlist, a.jobs)
    print(f"{a.cell} at {pvt.name}, {a.netlist} netlist, rule {out['rule']}; clock pin written for "
          f"{sp.data}={out['pin_when_less']}")
    print(f"{'table':60s} {'median':>8s} {'signed':>8s} {'worst':>8s}  at (slew, load)   abs pts")
    for r in compare(kit, a.cell, pvt, out, sp):
        print(f"{r['table']:60s} {100 * r['median_rel_err']:7.1f}% {100 * r['median_signed_rel_err']:+7.1f}% "
              f"{100 * r['worst_rel_err']:+7.1f}%  ({r['worst_at_slew']}, {r['worst_at_load']})  "
              f"{r['n_abs_points']} (worst {r['worst_abs_err_fj']:.2f} fJ)")
    rep = [(s, out["pin"][b]["rise_power"][i], out["pin"][b]["rise_c"][i], out["pin"][b]["fall_power"][i],
            out["pin"][b]["fall_c"][i]) for b in (0, 1) for i, s in enumerate(sp.pin_slews)]
    d = max(max(abs(x[1] - x[2]), abs(x[3] - x[4])) for x in rep) * 1e3
    print(f"clock pin energy, second clock pulse (windows C / D) against the first (A / B): worst {d:.3f} fJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
