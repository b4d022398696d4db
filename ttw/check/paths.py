"""Timed paths: OpenSTA with our Liberty + SPEF against the same paths at the transistor level.

Three paths of five or six stages built from the characterised sample cells, with wires whose R and C
the project writes as SPEF (one R from driver to load pin, C split half at each end). OpenSTA gives each
path's arrival for a rising and a falling input; ngspice runs the same paths with the same parasitics
(kit netlists, same PVT). SDF written by OpenSTA is read back and must reproduce the arrivals.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..decks import pwl, render
from ..errors import TTWError
from ..kit import Kit, libhdr
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..run.pool import Job, run_jobs
from . import HERE as CHECKS_DIR, _clean, _run, _tool

INV, NOR3, EBUF = "sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__ebufn_4"
# stage: (cell, input pin on the path, output pin, pins tied low); inverting as the function says
STAGES = {"inv": (INV, "A", "Y", ()), "norA": (NOR3, "A", "Y", ("B", "C")),
          "norB": (NOR3, "B", "Y", ("A", "C")), "norC": (NOR3, "C", "Y", ("A", "B")),
          "ebuf": (EBUF, "A", "Z", ("TE_B",))}
INVERTING = {"inv": True, "norA": True, "norB": True, "norC": True, "ebuf": False}
PATHS = {
    "path1": ["inv", "norA", "inv", "norB", "ebuf", "inv"],
    "path2": ["norC", "norA", "inv", "norB", "inv"],
    "path3": ["ebuf", "norA", "ebuf", "inv", "norC"],
}


@dataclass(frozen=True)
class Wire:
    r_ohm: float
    c_pf: float


def wires_for(name: str, n: int) -> list[Wire]:
    """Deterministic, varied wires: 40-400 Ohm, 2-14 fF (local hd routing)."""
    seed = sum(map(ord, name))
    return [Wire(40 + (seed * 37 + 91 * k) % 360, (2 + (seed * 13 + 5 * k) % 12) * 1e-3) for k in range(n)]


def verilog(name: str, stages: list[str]) -> str:
    lines = [f"module {name} (in, out, tie0);", "  input in, tie0;", "  output out;"]
    if len(stages) > 1:
        lines.append("  wire " + ", ".join(f"n{k}" for k in range(1, len(stages))) + ";")
    for k, s in enumerate(stages, 1):
        cell, ip, op, ties = STAGES[s]
        a = "in" if k == 1 else f"n{k - 1}"
        y = "out" if k == len(stages) else f"n{k}"
        conns = [f".{ip}({a})", f".{op}({y})"] + [f".{t}(tie0)" for t in ties]
        lines.append(f"  {cell} u{k} ({', '.join(conns)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spef(name: str, stages: list[str], wires: list[Wire]) -> str:
    h = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{name}"', '*DATE "0"', '*VENDOR "ttw"',
         '*PROGRAM "ttw.paths"', '*VERSION "0.1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
         "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM",
         "*L_UNIT 1 HENRY", ""]
    for k, w in enumerate(wires, 1):
        dcell, _, dop, _ = STAGES[stages[k - 1]]
        lcell, lip, _, _ = STAGES[stages[k]]
        drv, ld = f"u{k}:{dop}", f"u{k + 1}:{lip}"
        h += [f"*D_NET n{k} {w.c_pf:.6g}", "*CONN", f"*I {drv} O *D {dcell}", f"*I {ld} I *D {lcell}",
              "*CAP", f"1 {drv} {w.c_pf / 2:.6g}", f"2 {ld} {w.c_pf / 2:.6g}", "*RES",
              f"1 {drv} {ld} {w.r_ohm:.6g}", "*END", ""]
    return "\n".join(h)


def spice_deck(kit: Kit, name: str, stages: list[str], wires: list[Wire], pvt: PVT, th: Thresholds,
               slew_ns: float, load_pf: float, spef_name: str) -> str:
    subckts = "\n".join(kit.cell_subckt(c).strip() for c in sorted({STAGES[s][0] for s in stages}))
    inst = []
    for k, s in enumerate(stages, 1):
        cell, ip, op, ties = STAGES[s]
        pins = kit.cell_pins(cell)
        node = {ip: "in" if k == 1 else f"n{k - 1}_l", op: "out" if k == len(stages) else f"n{k}_d"}
        node.update({t: "0" for t in ties})
        node.update({"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"})
        inst.append(f"Xu{k} " + " ".join(node[p] for p in pins) + f" {cell}")
    for k, w in enumerate(wires, 1):
        inst += [f"Rw{k} n{k}_d n{k}_l {w.r_ohm:.6g}", f"Cw{k}d n{k}_d 0 {w.c_pf / 2:.6g}p",
                 f"Cw{k}l n{k}_l 0 {w.c_pf / 2:.6g}p"]
    ramp = th.ramp(slew_ns)
    t1, hold = 0.1, 6.0
    t2 = t1 + ramp + hold
    inv = sum(INVERTING[s] for s in stages) % 2 == 1
    return render("path", path=name, spef=spef_name, slew_ns=f"{slew_ns:g}", ramp_ns=f"{ramp:.6g}",
                  load_pf=f"{load_pf:g}", corner=pvt.corner, vdd=pvt.vdd, temp=pvt.temp,
                  models=kit.model_line(pvt.corner), subckts=subckts,
                  pwl=pwl([(0, 0), (t1 * 1e-9, 0), ((t1 + ramp) * 1e-9, pvt.vdd), (t2 * 1e-9, pvt.vdd),
                           ((t2 + ramp) * 1e-9, 0)]),
                  instances="\n".join(inst), tstop=f"{t2 + ramp + hold:.6g}n", v50=pvt.vdd * th.in_rise,
                  out_after_rise="fall" if inv else "rise", out_after_fall="rise" if inv else "fall")


def sta_paths(liberty: Path, vfile: Path, top: str, spef_file: Path, sdf: Path, slew_ns: float,
              load_pf: float) -> dict:
    env = dict(TTW_LIBERTY=str(liberty), TTW_VERILOG=str(vfile), TTW_TOP=top, TTW_SPEF=str(spef_file),
               TTW_SDF=str(sdf), TTW_SLEW=str(slew_ns), TTW_LOAD=str(load_pf))
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(CHECKS_DIR / "paths_sta.tcl")],
                   env, 300)
    _clean(log, [str(liberty), str(vfile), str(spef_file), str(sdf)], f"OpenSTA on {vfile} with {spef_file}")
    if rc:
        raise TTWError(f"OpenSTA on {vfile} with {spef_file}: exit code {rc}")
    out = {}
    for kind, edge, val in re.findall(r"^(ttw_path|ttw_sdf_path) (rise|fall) (\S+)", log, re.M):
        out[(kind, edge)] = float(val)
    return out


def run_paths(kit: Kit, liberty: Path, pvt: PVT, workdir: Path, slew_ns: float = 0.05,
              load_pf: float = 0.005, n_jobs=None, cache=None) -> list[dict]:
    """Per path and input edge: STA arrival, SDF-annotated arrival, ngspice delay, error."""
    th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
    workdir.mkdir(parents=True, exist_ok=True)
    rows, jobs, sta = [], [], {}
    for name, stages in PATHS.items():
        wires = wires_for(name, len(stages) - 1)
        vf, sp, sdf = workdir / f"{name}.v", workdir / f"{name}.spef", workdir / f"{name}.sdf"
        vf.write_text(verilog(name, stages))
        sp.write_text(spef(name, stages, wires))
        sta[name] = sta_paths(liberty, vf, name, sp, sdf, slew_ns, load_pf)
        jobs.append(Job(f"{pvt.name}__{name}", spice_deck(kit, name, stages, wires, pvt, th, slew_ns,
                                                          load_pf, sp.name)))
    res = run_jobs(jobs, n_jobs=n_jobs, cache=cache, label="paths")
    for (name, stages), r in zip(PATHS.items(), res):
        for edge in ("rise", "fall"):
            s = sta[name][("ttw_path", edge)]
            d = r["meas"][f"d_{edge}"] * 1e9
            rows.append({"path": name, "stages": len(stages), "input_edge": edge, "sta_ns": s,
                         "sdf_ns": sta[name][("ttw_sdf_path", edge)], "spice_ns": d,
                         "rel_err": s / d - 1})
    return rows
