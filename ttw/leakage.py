"""Leakage power per input state, and transistor stacks in standby (issue 11).

Per cell and PVT (ttw/decks/cell_leak.sp): one DC operating point, one instance per input vector, each
instance on its own four supply sources. The leakage power of a state is, for every pg pin, the pin's
voltage times the current the cell draws through it (P = V * I): VPWR and VPB at VDD carry power, VGND
and VNB at 0 V carry the return current and no power. Written in Liberty as one `leakage_power` group
per state with `when` and `related_pg_pin : "VPWR"`, whose value is P(VPWR) + P(VPB): the n-well bias
pin VPB is VPWR's related_bias_pin (kit pg_pins) and is tied to VPWR by the row's well taps, so its
leakage is drawn from VPWR's supply. Why not a separate group for VPB: OpenSTA 3.1 sums leakage per
primary power pin and drops a group whose related_pg_pin is the n-well pin (measured: a clkinv_8 with
VPB groups reported 0.34 pW instead of 16.6 pW), and VPB is most of an hvt cell's leakage (the pfet's
drain-to-well current, below). The per-pin split is kept in the data model ("pg_power", every pg pin)
and in the report; plus

    cell_leakage_power = the mean over the 2^n input states, every state equiprobable (each input
                         independently 1 with probability 1/2), of the state's total (all pg pins).

This is the kit's rule too: its cell_leakage_power is the plain mean of its leakage_power values
(checked: nor3_2 at tt, 0.0019204830 = mean of its 8 values).

Stacks (ttw/decks/stack_sweep.sp), after section 4 of the first document and section 3.1 of the second:
  * flavours: per FO4 flavour (ttw/decks/fo4_inv.sp devices, same W / L), a single off nfet (pfet) with
    |Vds| = VDD next to a two-stack of the same device, both gates off; VDD swept;
  * cells: nor3_2 (three-high pfet stack) and o311ai_1 (three-high nfet and pfet stacks), the cell
    itself in the all-off state next to its one-off states, the stack's rail side on its own ammeter.
  Vx = the intermediate node(s); X = I(single off device) / I(stack) (the supply current of each).
  Vx from the fingerprint (ttw.fitting, n / Kds / Vt0 of each device fitted at the same corner): the
  document's closed form for two equal devices, Vx = Kds*VDD/(1+2*Kds) (its approximation 3.1b:
  Vx >> kT/q, VDD - Vx >> kT/q), and the model's exact series solution (model_stack) for any stack.

    ttw leakage [--cells ...] [--flavours ...] [--pvt ...|--matrix] [--out out/leakage] [-j 3]
"""
from __future__ import annotations

import itertools
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import libhdr
from .cell import POWER, PVT, netlist_io
from .decks import render
from .errors import RunError, TTWError
from .kit import Kit
from .pool import Job, run_jobs

RULE = "mean over the 2^n input states, each equiprobable"
#: Rails: pg pin -> its supply (True: at VDD, False: at 0 V)
AT_VDD = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
PRIMARY = "VPWR"   # the pg pin the Liberty groups are related to (see above)
#: Kirchhoff check of every state: |sum of the pg currents| <= CONSERVE_REL * sum |I| + CONSERVE_ABS.
#: Measured at tt: worst 0.37 % (o311ai_1, 30 fA currents; 2e-16 A absolute, the abstol=1e-15 floor).
CONSERVE_REL, CONSERVE_ABS = 0.01, 1e-15
NW = 1e9       # W -> nW (the kit's leakage_power_unit is 1nW; the writer scales to the header's)


# --------------------------------------------------------------------------------------------- states
def when_of(ins: list[str], vec) -> str:
    """The kit's form: "!A&!B&C" (inputs in netlist order)."""
    return "&".join(p if b else f"!{p}" for p, b in zip(ins, vec))


def leakage_deck(kit: Kit, cell: str, pvt: PVT, subckt: str | None = None) -> tuple[str, list, list, list]:
    """(deck, inputs, input vectors, pg pins) of the per-state leakage deck of one cell."""
    subckt = subckt or kit.cell_subckt(cell)
    pins = subckt.splitlines()[0].split()[2:]
    ins, _ = netlist_io(subckt)
    pgs = [p for p in pins if p in POWER]
    bad = [p for p in pgs if p not in AT_VDD]
    if bad:
        raise TTWError(f"{cell}: pg pin(s) {bad} have no known supply")
    if PRIMARY not in pgs:
        raise TTWError(f"{cell}: no {PRIMARY} pin (pins {' '.join(pins)}): leakage groups need it")
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    inst, probes = [], []
    for k, v in enumerate(vecs):
        conn = {p: ("hi" if b else "0") for p, b in zip(ins, v)}
        conn.update({g: f"{g.lower()}{k}" for g in pgs})
        inst.append(f"Xv{k} " + " ".join(conn.get(p, f"nc_v{k}_{p}") for p in pins) + f" {cell}")
        for g in pgs:
            inst.append(f"V{g.lower()}{k} {g.lower()}{k} 0 {pvt.vdd if AT_VDD[g] else 0}")
            probes.append(f"i(v{g.lower()}{k})")
    deck = render("cell_leak", cell=cell, corner=pvt.corner, vdd=pvt.vdd, temp=pvt.temp,
                  models=kit.model_line(pvt.corner), subckt=subckt.strip(),
                  instances="\n".join(inst), probes=" ".join(probes))
    return deck, ins, vecs, pgs


def leakage_job(kit: Kit, cell: str, pvt: PVT, subckt: str | None = None) -> tuple[Job, tuple]:
    deck, ins, vecs, pgs = leakage_deck(kit, cell, pvt, subckt)
    return Job(f"{pvt.name}__{cell}__leak", deck), (ins, vecs, pgs)


def leakage_model(res: dict, meta: tuple, vdd: float, deck: str) -> dict:
    """The data model's "leakage" entry (nW) from one leakage run:
    {"rule", "cell_leakage_power", "states": [{"when", "vector", "power": {pg: nW}, "current": {pg: A}}]}.
    current: into the cell through the pin (negative = out of the cell, the ground return)."""
    ins, vecs, pgs = meta
    rows = res["data"].get("leak.dat")
    if not rows:
        raise RunError(f"{deck}: leak.dat not written")
    vals = np.array(rows[0])[1::2]
    if len(vals) != len(vecs) * len(pgs):
        raise RunError(f"{deck}: {len(vals)} currents, expected {len(vecs) * len(pgs)}")
    states = []
    for k, v in enumerate(vecs):
        cur = {g: -float(vals[k * len(pgs) + j]) for j, g in enumerate(pgs)}
        if not all(math.isfinite(x) for x in cur.values()):
            raise RunError(f"{deck}: non-finite current in state {when_of(ins, v)}")
        tot, mag = sum(cur.values()), sum(abs(x) for x in cur.values())
        if abs(tot) > CONSERVE_REL * mag + CONSERVE_ABS:
            raise RunError(f"{deck}: state {when_of(ins, v)}: pg currents do not sum to 0 "
                           f"({tot:.3g} A of {mag:.3g} A): not a valid operating point")
        pg_power = {g: vdd * cur[g] * NW for g in pgs if AT_VDD[g]}
        states.append({"when": when_of(ins, v), "vector": dict(zip(ins, v)),
                       "power": {PRIMARY: sum(pg_power.values())}, "pg_power": pg_power,
                       "current": cur})
    total = [state_total(s) for s in states]
    return {"rule": RULE, "cell_leakage_power": float(np.mean(total)), "states": states}


def state_total(s: dict) -> float:
    return sum(s["power"].values())


def run_leakage(kit: Kit, points: list[tuple[str, PVT]], netlists: dict | None = None,
                n_jobs=None, cache=None, dask=None) -> list[dict]:
    """Leakage only (no timing) of (cell, PVT) points: [{"cell", "pvt", "leakage"}]."""
    jobs, metas = [], []
    for cell, pvt in points:
        j, m = leakage_job(kit, cell, pvt, (netlists or {}).get(cell))
        jobs.append(j)
        metas.append(m)
    res = run_jobs(jobs, n_jobs=n_jobs, cache=cache, dask=dask, label="leakage")
    return [{"cell": c, "pvt": p.name, "leakage": leakage_model(r, m, p.vdd, j.name)}
            for (c, p), r, m, j in zip(points, res, metas, jobs)]
