"""`python -m ttw.flows.pincap`: input pin capacitance against the kit, plain vs Magic-extracted netlists and
the integration window (issue 19 part 3; reports/pincap_tt.md).

For each input pin of the cells (default: the sky130 sample at tt_025C_1v80) the pin-cap deck of
ttw.char.pincap (one instance per pin, the side inputs of a sensitising vector, the kit grid's third slew,
outputs on the smallest kit load) is run with extra `.measure integ` windows of the input source's current:
the whole event (what `ttw cell` writes: from the ramp's start to the next edge, so the output's swing and
its Miller charge are in) and the ramp's 0-100 / 10-90 / 20-80 / 30-70 % parts. C = Q / (window's voltage
span). Each is compared with the kit's capacitance, rise_capacitance and fall_capacitance: median |err|,
signed median, worst.
"""
from __future__ import annotations

import argparse
import sys

import numpy as np

from ..char.comb import DEFAULT_CELLS, plan_cells
from ..char.extract import extracted_netlists
from ..char.pincap import pincap_job
from ..kit import Kit, libhdr
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..run.pool import Job, jobs_arg, run_jobs

WINDOWS = {"ramp 0-100 %": (0.0, 1.0), "ramp 10-90 %": (0.1, 0.9), "ramp 20-80 %": (0.2, 0.8),
           "ramp 30-70 %": (0.3, 0.7)}


def measure(kit: Kit, cells: list[str], pvt: PVT, netlists: dict | None, n_jobs=None) -> list[dict]:
    """Per (cell, pin, window): our rise / fall / mean capacitance (pF) and the kit's."""
    ship = shipped_for(kit, pvt)
    th = Thresholds.from_header(libhdr.header(ship))
    plans = plan_cells(kit, cells, [pvt], n_jobs=n_jobs, netlists=netlists)
    jobs, meta = [], []
    for pl in plans:
        sides, j = pincap_job(kit, pl, th)
        slew = sorted((pl.kit_grids or pl.grids).values())[0][0][2]
        ramp, t1 = th.ramp(slew), 0.1
        t2 = t1 + ramp + 3.0                      # as ttw.char.pincap.pincap_deck
        extra = [f".measure tran w{k}{e}_{p} integ i(V_{p}) from={t0 + a * ramp:.6g}n to={t0 + b * ramp:.6g}n"
                 for p in sides for k, (a, b) in enumerate(WINDOWS.values()) for e, t0 in (("r", t1), ("f", t2))]
        deck = j.deck.rsplit(".end", 1)[0] + "\n".join(extra) + "\n.end\n"
        jobs.append(Job(j.name + "_windows", deck))
        meta.append((pl, sides))
    rows = []
    for (pl, sides), r in zip(meta, run_jobs(jobs, n_jobs=n_jobs, label="pin cap windows")):
        kp = libhdr.cell_facts(ship, pl.cell)["pins"]
        m = r["meas"]
        for p in sides:
            q = p.lower()
            wins = {"whole event": (-m[f"qr_{q}"] / pvt.vdd, m[f"qf_{q}"] / pvt.vdd)}
            for k, (name, (a, b)) in enumerate(WINDOWS.items()):
                wins[name] = (-m[f"w{k}r_{q}"] / ((b - a) * pvt.vdd), m[f"w{k}f_{q}"] / ((b - a) * pvt.vdd))
            for name, (cr, cf) in wins.items():
                cr, cf = cr * 1e12, cf * 1e12
                rows.append({"cell": pl.cell, "pin": p, "window": name, "rise": cr, "fall": cf, "mean": (cr + cf) / 2,
                             "kit_rise": kp[p]["rise_capacitance"], "kit_fall": kp[p]["fall_capacitance"],
                             "kit_mean": kp[p]["capacitance"]})
    return rows


def summary(rows: list[dict]) -> list[dict]:
    out = []
    for w in dict.fromkeys(r["window"] for r in rows):
        g = [r for r in rows if r["window"] == w]
        d = {"window": w, "n": len(g)}
        for a in ("mean", "rise", "fall"):
            e = np.array([r[a] / r[f"kit_{a}"] - 1 for r in g])
            k = int(np.argmax(np.abs(e)))
            d[a] = (float(np.median(np.abs(e))), float(np.median(e)), float(e[k]), f"{g[k]['cell']} {g[k]['pin']}")
        out.append(d)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ttw.flows.pincap", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", nargs="+", default=DEFAULT_CELLS)
    ap.add_argument("--pvt", default="tt_025C_1v80")
    ap.add_argument("-j", "--jobs", type=jobs_arg, default=None)
    a = ap.parse_args(argv)
    kit = Kit.sky130()
    pvt = PVT.parse(a.pvt)
    for name, nl in (("plain", None), ("extracted", extracted_netlists(kit, a.cells))):
        for s in summary(measure(kit, a.cells, pvt, nl, a.jobs)):
            print(f"{name:9s} {s['window']:13s} n={s['n']:2d} " + "  ".join(
                f"{k} median |err| {100 * s[k][0]:5.1f} % signed {100 * s[k][1]:+5.1f} % worst {100 * s[k][2]:+5.1f} % "
                f"({s[k][3].replace('sky130_fd_sc_hd__', '')})" for k in ("mean", "rise", "fall")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
