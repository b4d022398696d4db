"""`python -m ttw.flows.reg2reg`: register-to-register minimum period and a hold check, OpenSTA with our
Liberty against ngspice on the same circuit (issue 20; ttw/check/reg2reg.py; reports/reg2reg_tt.md).

Characterises the cells of tests/cases/reg2reg.v (dfxtp_1 sequential, nand2_1, clkinv_8, buf_1, inv_1 combinational,
on the kit's index grids) on one kind of netlist (default: Magic-extracted, LVS-checked), merges their
Liberty, times the case with OpenSTA (setup to the capture flop, hold to the hold flop) and runs the same
netlist in ngspice on the same cell netlists with bisection on the period (setup) and on the hold flop's
clock skew (hold). Prints STA vs SPICE per data edge and the two figures the bars judge:
  min period: STA (period - worst setup slack) / SPICE (largest bisected period over both edges) - 1
  hold:       STA hold slack (worst edge) / SPICE hold margin (smallest bisected skew over both edges) - 1
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from ..char import seq
from ..char.comb import characterise as comb_characterise
from ..char.extract import extracted_netlists
from ..check import sta_read
from ..check import reg2reg as r2r
from ..kit import Kit
from ..kit.pvt import PVT
from ..liberty import merge, write_cells
from ..decks import SpiceOptions, set_options, step_arg
from ..run.pool import jobs_arg

BAR = 0.10      # |STA / SPICE - 1| for the min period and for the hold figure (issue 20)


def build_liberty(kit: Kit, pvt: PVT, out: Path, netlist: str = "extracted", n_jobs=None, cache=None):
    """(merged Liberty path, {cell: subckt text}) of the case's cells on one netlist kind."""
    _, _, insts = r2r.read_case()
    cells = sorted({i.cell for i in insts})
    nets = extracted_netlists(kit, cells) if netlist == "extracted" else {c: kit.cell_subckt(c) for c in cells}
    sts = seq.derive_structures(kit, [(c, pvt) for c in cells], nets, n_jobs=n_jobs)
    seqs = [c for c in cells if sts[(c, pvt.name)] is not None]
    combs = [c for c in cells if c not in seqs]
    res = seq.characterise(kit, [(c, pvt, sts[(c, pvt.name)]) for c in seqs], n_jobs=n_jobs, cache=cache,
                           netlists=nets)
    res += comb_characterise(kit, combs, [pvt], n_jobs=n_jobs, cache=cache, netlists=nets)
    libdir = out / netlist
    paths = write_cells(kit, res, libdir)
    merged = merge(paths, libdir / f"reg2reg_{pvt.name}.lib", f"ttw_reg2reg_{netlist}")
    sta_read(merged)
    return merged, nets


def compare(kit: Kit, pvt: PVT, liberty: Path, nets: dict, netlist: str, n_jobs=None, cache=None,
            capture: bool = True) -> dict:
    """STA and SPICE side by side: {"rows": per edge, "min_period": {...}, "hold": {...}, "sta", "spice"}."""
    ins, outs, insts = r2r.read_case()
    t = r2r.sta(liberty)
    sp = r2r.spice(kit, pvt, insts, outs, nets, r2r.functions_of(liberty), netlist, n_jobs=n_jobs, cache=cache,
                    capture=capture)
    drivers = {n: f"{i.name}/{p}" for i in insts for p, n in i.conns.items() if p in ("Q", "Y", "X")}
    rows = []
    for r in sp:
        # the data edge at the checked D pin: setup -> the capture flop's new value (qdir); hold -> the
        # launch flop's Q moving to A at E2 (the value that must NOT be captured) = the hold flop's D edge
        edge = r["qdir"] if r["kind"] == "setup" else ("rise" if r["a"] else "fall")
        s = t[(r["kind"], edge)]
        sta_v = (r2r.STA_PERIOD - s["slack"]) if r["kind"] == "setup" else s["slack"]
        row = dict(r, data_edge=edge, sta_ns=sta_v, spice_ns=r["x"], ratio_err=sta_v / r["x"] - 1)
        if r["kind"] == "setup":
            # per net of the path: arrival after the launching edge, STA (at the driving pin) vs SPICE
            pts = t[("points", "setup", edge)]
            row["stages"] = [(n, drivers[n], pts[drivers[n]], a) for n, a in r["arrivals"].items()]
            d_net = row["stages"][-1]
            # setup time: STA's library value; SPICE's implied one = T_min - the data's arrival at D
            row["sta_setup_ns"] = r2r.STA_PERIOD - (s["arrival"] + s["slack"])
            row["spice_setup_ns"] = r["x"] - d_net[3]
        rows.append(row)
    setup = [r for r in rows if r["kind"] == "setup" and r["criterion"] == "pushout"]
    cap = [r for r in rows if r["kind"] == "setup" and r["criterion"] == "capture"]
    hold = [r for r in rows if r["kind"] == "hold"]
    sta_t = max(r2r.STA_PERIOD - t[("setup", e)]["slack"] for e in ("rise", "fall"))
    sp_t = max(r["x"] for r in setup)
    sta_h = min(t[("hold", e)]["slack"] for e in ("rise", "fall"))
    sp_h = min(r["x"] for r in hold)
    return {"rows": rows, "sta": {k: v for k, v in t.items() if k != "report"}, "report": t["report"],
            "min_period": {"sta_ns": sta_t, "spice_ns": sp_t, "err": sta_t / sp_t - 1,
                           "spice_capture_ns": max(r["x"] for r in cap) if cap else float("nan")},
            "hold": {"sta_ns": sta_h, "spice_ns": sp_h, "err": sta_h / sp_h - 1}}


def print_result(res: dict, netlist: str, max_step: str | None = None) -> None:
    print(f"register-to-register ({r2r.CASE.name}, {netlist} netlists, clock slew {r2r.CLOCK_SLEW} ns, "
          f"loads {r2r.LOAD_PF} pF, max step {max_step or f'{r2r.TSTEP_PS:g}p'}, bisection to {r2r.TOL_PS:g} ps)")
    print(f"{'search':22s} {'data edge':9s} {'STA ns':>8s} {'SPICE ns':>9s} {'STA/SPICE-1':>12s} "
          f"{'bracket ps':>10s} {'d_ref ns':>9s} {'push-out':>8s}")
    for r in res["rows"]:
        print(f"{r['search']:22s} {r['data_edge']:9s} {r['sta_ns']:8.4f} {r['spice_ns']:9.4f} "
              f"{100 * r['ratio_err']:+11.1f}% {r['bracket_ps']:10.2f} {r['d_ref']:9.4f} {100 * r['pushout']:+7.1f}%")
    for r in res["rows"]:
        if r["kind"] == "setup" and r["criterion"] == "pushout":
            print(f"{r['search']} (D {r['data_edge']}): arrival after the launching edge, STA / SPICE ns: " +
                  ", ".join(f"{d} {a:.4f}/{b:.4f}" for _, d, a, b in r["stages"]) +
                  f"; setup time STA (library) {r['sta_setup_ns']:.4f}, SPICE (T_min - arrival) {r['spice_setup_ns']:.4f}")
    mp, h = res["min_period"], res["hold"]
    print(f"min period: STA {mp['sta_ns']:.4f} ns, SPICE {mp['spice_ns']:.4f} ns (push-out criterion; "
          f"capture only {mp['spice_capture_ns']:.4f} ns): {100 * mp['err']:+.1f} % (bar {100 * BAR:g} %)")
    print(f"hold: STA slack {h['sta_ns']:.4f} ns, SPICE margin {h['spice_ns']:.4f} ns: {100 * h['err']:+.1f} % "
          f"(bar {100 * BAR:g} %)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ttw.flows.reg2reg", description=__doc__.split("\n\n")[0],
                                 epilog=__doc__.split("\n\n", 1)[1], formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--pvt", default="tt_025C_1v80", help="sky130A PVT (default tt_025C_1v80)")
    ap.add_argument("--netlist", choices=("extracted", "plain"), default="extracted",
                    help="cell netlists for the Liberty and for the ngspice run alike (default extracted)")
    ap.add_argument("--out", type=Path, default=Path("out/reg2reg"), help="output folder (default out/reg2reg)")
    ap.add_argument("--max-step", type=step_arg, default=None, metavar="T",
                    help="cap the step of the register-to-register ngspice decks only (default their 30 ps; "
                         "the Liberty's decks keep theirs): the SPICE reference's own step error")
    ap.add_argument("-j", "--jobs", type=jobs_arg, default=None, help="ngspice processes at a time")
    a = ap.parse_args(argv)
    kit = Kit.sky130()
    pvt = PVT.parse(a.pvt)
    t0 = time.time()
    a.out.mkdir(parents=True, exist_ok=True)
    lib, nets = build_liberty(kit, pvt, a.out, a.netlist, n_jobs=a.jobs)
    ins, outs, insts = r2r.read_case()
    t = r2r.sta(lib)
    stages = {e: r2r.stage_study(kit, pvt, insts, nets, t, e, n_jobs=a.jobs) for e in ("rise", "fall")}
    if a.max_step:
        set_options(SpiceOptions(max_step=a.max_step))
    res = compare(kit, pvt, lib, nets, a.netlist, n_jobs=a.jobs)
    tag = a.netlist + (f"_step{a.max_step}" if a.max_step else "")
    (a.out / f"reg2reg_{a.netlist}.txt").write_text(res["report"])
    (a.out / f"reg2reg_{tag}.json").write_text(json.dumps(
        {k: v for k, v in res.items() if k not in ("report", "sta")}, indent=1))
    print_result(res, a.netlist, a.max_step)
    spice_stage = {}
    for r in res["rows"]:
        if r["kind"] == "setup" and r["criterion"] == "pushout":
            st = r["stages"]
            spice_stage[r["data_edge"]] = {st[k][1].split("/")[0]: st[k][3] - st[k - 1][3] for k in range(1, len(st))}
    print("stage delays (ps), data edge at the capture D: STA table | ngspice, the stage alone, STA's ramp into "
          "STA's net cap | the same into the real fanout | in the path (reference run)")
    for e, rows in stages.items():
        for x in rows:
            print(f"  D {e}: {x['inst']} {x['cell'].replace('sky130_fd_sc_hd__', '')} {x['pin']}: "
                  f"{1e3 * x['sta_ns']:6.1f} | {1e3 * x['c_ns']:6.1f} | {1e3 * x['gate_ns']:6.1f} | "
                  f"{1e3 * spice_stage[e][x['inst']]:6.1f}")
    (a.out / f"reg2reg_{tag}_stages.json").write_text(json.dumps(stages, indent=1))
    print(f"wall {time.time() - t0:.0f} s; Liberty {lib}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
