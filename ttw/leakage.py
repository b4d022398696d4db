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
#: from the kit's data (KitSpec.supplies): sky130 VPWR VPB at VDD, VGND VNB at 0; sg13g2 VDD at VDD, VSS at 0
AT_VDD = {p: net == "vdd" for p, net in POWER.items()}


def primary_pin(kit: Kit) -> str:
    """The pg pin the Liberty groups are related to: the kit's first supply at VDD (sky130 VPWR, see
    above; sg13g2 VDD)."""
    return next(p for p, net in kit.spec.supplies if net == "vdd")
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
    primary = primary_pin(kit)
    if primary not in pgs:
        raise TTWError(f"{cell}: no {primary} pin (pins {' '.join(pins)}): leakage groups need it")
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    inst, probes = [], []
    for k, v in enumerate(vecs):
        # every pin on its own source, inputs too: a gate-tunnelling current (sg13g2's PSP cards carry
        # one, ~0.14 nA into sg13g2_inv_8's input at typ) leaves through VSS and must be counted
        conn = {p: f"in_{p.lower()}{k}" for p in ins}
        conn.update({g: f"{g.lower()}{k}" for g in pgs})
        inst.append(f"Xv{k} " + " ".join(conn.get(p, f"nc_v{k}_{p}") for p in pins) + f" {cell}")
        for g in pgs:
            inst.append(f"V{g.lower()}{k} {g.lower()}{k} 0 {pvt.vdd if AT_VDD[g] else 0}")
            probes.append(f"i(v{g.lower()}{k})")
        for p, b in zip(ins, v):
            inst.append(f"Vin_{p.lower()}{k} in_{p.lower()}{k} 0 {pvt.vdd if b else 0}")
            probes.append(f"i(vin_{p.lower()}{k})")
    deck = render("cell_leak", cell=cell, corner=pvt.corner, vdd=pvt.vdd, temp=pvt.temp,
                  models=kit.model_line(pvt.corner), subckt=subckt.strip(),
                  instances="\n".join(inst), probes=" ".join(probes))
    return deck, ins, vecs, pgs, primary


def leakage_job(kit: Kit, cell: str, pvt: PVT, subckt: str | None = None) -> tuple[Job, tuple]:
    deck, ins, vecs, pgs, primary = leakage_deck(kit, cell, pvt, subckt)
    return Job(f"{pvt.name}__{cell}__leak", deck), (ins, vecs, pgs, primary)


def leakage_model(res: dict, meta: tuple, vdd: float, deck: str) -> dict:
    """The data model's "leakage" entry (nW) from one leakage run:
    {"rule", "cell_leakage_power", "states": [{"when", "vector", "power": {pg: nW}, "current": {pg: A}}]}.
    current: into the cell through the pin (negative = out of the cell, the ground return)."""
    ins, vecs, pgs, primary = meta
    rows = res["data"].get("leak.dat")
    if not rows:
        raise RunError(f"{deck}: leak.dat not written")
    vals = np.array(rows[0])[1::2]
    per = len(pgs) + len(ins)
    if len(vals) != len(vecs) * per:
        raise RunError(f"{deck}: {len(vals)} currents, expected {len(vecs) * per}")
    states = []
    for k, v in enumerate(vecs):
        cur = {g: -float(vals[k * per + j]) for j, g in enumerate(pgs)}
        cin = {p: -float(vals[k * per + len(pgs) + j]) for j, p in enumerate(ins)}
        if not all(math.isfinite(x) for x in [*cur.values(), *cin.values()]):
            raise RunError(f"{deck}: non-finite current in state {when_of(ins, v)}")
        allc = [*cur.values(), *cin.values()]
        tot, mag = sum(allc), sum(abs(x) for x in allc)
        if abs(tot) > CONSERVE_REL * mag + CONSERVE_ABS:
            raise RunError(f"{deck}: state {when_of(ins, v)}: pin currents do not sum to 0 "
                           f"({tot:.3g} A of {mag:.3g} A): not a valid operating point")
        pg_power = {g: vdd * cur[g] * NW for g in pgs if AT_VDD[g]}
        # inputs held at VDD deliver power too (gate leakage into the cell, drawn from the driver's
        # supply); counted in the state's total under "inputs" (sky130 clkinv_8 tt: 0.23 fW of 0.58 pW)
        pg_power["inputs"] = sum(vdd * cin[p] * NW for p, b in zip(ins, v) if b)
        states.append({"when": when_of(ins, v), "vector": dict(zip(ins, v)),
                       "power": {primary: sum(pg_power.values())}, "pg_power": pg_power,
                       "current": cur, "input_current": cin})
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


# --------------------------------------------------------------------------------------------- stacks
def fets_of(subckt: str) -> list[dict]:
    """Transistors of a .subckt text: {inst, d, g, s, b, model, w, l (um), polarity}."""
    from .device import netlist_fets
    out = []
    for f in netlist_fets(subckt):
        d, g, s, b = f.nodes
        pol = "nmos" if "nfet" in f.model.lower() else "pmos"
        out.append(dict(inst=f.inst, d=d, g=g, s=s, b=b, model=f.model, w=f.w, l=f.l, polarity=pol))
    return out


class Stack:
    """One series stack of a cell: levels from the rail to the output (a level is one input pin or a
    group of parallel pins), the internal nodes between them (rail side first), the cell input vector
    with every level off, and one with every level on (one-off states: the on vector with one level
    switched off). The stack's devices that touch the rail are moved onto an ammeter (stack_subckt)."""

    def __init__(self, cell, polarity, rail, levels, nodes, off, on):
        self.cell, self.polarity, self.rail = cell, polarity, rail
        self.levels = [tuple(l) if isinstance(l, (list, tuple)) else (l,) for l in levels]
        self.nodes, self.off, self.on = list(nodes), dict(off), dict(on)

    @property
    def name(self) -> str:
        return f"{self.cell.replace('sky130_fd_sc_hd__', '')} {self.polarity[0]}-stack " + \
            "-".join("|".join(l) for l in self.levels)

    @property
    def tag(self) -> str:
        return f"{self.polarity[0]}stk"

    def states(self) -> list[tuple[str, dict]]:
        """('all off' | 'one off: <level>', input vector)."""
        out = [("all off", dict(self.on, **self.off))]
        for lv in self.levels:
            out.append((f"one off: {'|'.join(lv)}", dict(self.on, **{p: self.off[p] for p in lv})))
        return out

    def level_widths(self, fets: list[dict]) -> list[float]:
        """Total W (um) of each level: the stack-polarity devices whose gate is a level pin, and whose
        channel lies on the stack (not the parallel devices of other pins)."""
        out = []
        for lv in self.levels:
            ws = [f["w"] for f in fets if f["polarity"] == self.polarity and f["g"] in lv]
            out.append(sum(ws))
        return out


#: the issue's two cells; nodes and pins read off the kit netlists (ttw.kit.Kit.cell_subckt)
CELL_STACKS = {
    "sky130_fd_sc_hd__nor3_2": [
        # VPWR -A- a_27_297# -B- a_281_297# -C- Y, two fingers per level
        Stack("sky130_fd_sc_hd__nor3_2", "pmos", "VPWR", ["A", "B", "C"], ["a_27_297#", "a_281_297#"],
              off={"A": 1, "B": 1, "C": 1}, on={"A": 0, "B": 0, "C": 0})],
    "sky130_fd_sc_hd__o311ai_1": [
        # VGND -(A1|A2|A3)- a_138_47# -B1- a_458_47# -C1- Y
        Stack("sky130_fd_sc_hd__o311ai_1", "nmos", "VGND", [("A1", "A2", "A3"), "B1", "C1"],
              ["a_138_47#", "a_458_47#"], off={"A1": 0, "A2": 0, "A3": 0, "B1": 0, "C1": 0},
              on={"A1": 1, "A2": 1, "A3": 1, "B1": 1, "C1": 1}),
        # VPWR -A1- a_138_297# -A2- a_222_297# -A3- Y; B1 = C1 = 1 keep their pfets (parallel to the
        # stack) off and the nfet path on, so that Y is low and the stack carries the whole VDD
        Stack("sky130_fd_sc_hd__o311ai_1", "pmos", "VPWR", ["A1", "A2", "A3"], ["a_138_297#", "a_222_297#"],
              off={"A1": 1, "A2": 1, "A3": 1}, on={"A1": 0, "A2": 0, "A3": 0, "B1": 1, "C1": 1})],
}


def stack_subckt(subckt: str, st: Stack, name: str) -> str:
    """The cell's subcircuit renamed `name`, with one more port STK: the stack's devices (gate on a
    level pin, stack polarity) that touched the rail pin touch STK instead."""
    lines = subckt.strip().splitlines()
    head = lines[0].split()
    pins = [p for lv in st.levels for p in lv]
    out = [" ".join([".subckt", name] + head[2:] + ["STK"])]
    moved = 0
    for line in lines[1:]:
        t = line.split()
        if t and t[0][0] in "Xx" and len(t) >= 6:
            pol = "nmos" if "nfet" in t[5].lower() else "pmos"
            if pol == st.polarity and t[2] in pins and st.rail in (t[1], t[3]):
                t = [t[0], "STK" if t[1] == st.rail else t[1], t[2], "STK" if t[3] == st.rail else t[3]] + t[4:]
                line = " ".join(t)
                moved += 1
        out.append(line)
    if not moved:
        raise TTWError(f"{st.cell}: no {st.polarity} device of {pins} touches {st.rail}")
    return "\n".join(out) + "\n"


def _sweep(vdd_max: float) -> tuple[float, float, float]:
    """(lo, hi, step): from 0.1 V as the document (its minVDD), to the domain's VDD."""
    return 0.1, vdd_max, (0.05 if vdd_max <= 2.0 else 0.1)


def cell_stack_deck(kit: Kit, st: Stack, corner: str, temp: float, vdd_max: float = 1.8) -> tuple[str, list]:
    """One deck per (stack, corner): one cell instance per state (all off, one off per level), each on
    its own ammeter from the rail; VDD swept. Returns (deck, state names)."""
    sub = kit.cell_subckt(st.cell)
    pins = sub.splitlines()[0].split()[2:]
    sname = f"{st.cell}_{st.tag}"
    inst, probes, names = [], [], []
    for k, (label, vec) in enumerate(st.states()):
        conn = {p: ("vdd" if vec.get(p, 0) else "0") for p in vec}
        conn.update({"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"})
        inst.append(f"Xs{k} " + " ".join(conn.get(p, f"nc{k}_{p}") for p in pins) + f" stk{k} {sname}")
        rail = "vdd" if st.rail == "VPWR" else "0"
        # ammeter: positive for the stack's own current (rail -> stack for pmos, stack -> rail for nmos)
        inst.append(f"Vs{k} {rail} stk{k} 0" if st.polarity == "pmos" else f"Vs{k} stk{k} {rail} 0")
        probes.append(f"i(vs{k})")
        names.append(label)
    probes += [f"v(xs0.{n})" for n in st.nodes]      # the all-off state's internal nodes
    lo, hi, step = _sweep(vdd_max)
    deck = render("stack_sweep", title=st.name, corner=corner, temp=temp, models=kit.model_line(corner),
                  subckts=stack_subckt(sub, st, sname).strip() + "\n" + sub.strip(),
                  instances="\n".join(inst), probes=" ".join(probes), vlo=lo, vhi=hi, vstep=step)
    return deck, names


def flavour_devices(flavour: str) -> dict:
    """{"nmos": fet, "pmos": fet} of the flavour inverter (ttw/decks/fo4_inv.sp)."""
    from .fo4 import inv_subckt
    return {f["polarity"]: f for f in fets_of(inv_subckt(flavour))}


def flavour_stack_deck(kit: Kit, flavour: str, corner: str, temp: float, vdd_max: float) -> str:
    """A single off device (|Vds| = VDD) next to a two-stack of the same device, both polarities, each
    with an ammeter at the rail side of the channel (source of the rail device: the channel current,
    Ids as the document measures it) and one at the supply side (the whole current the supply gives,
    drain-to-well junction current included)."""
    dev = flavour_devices(flavour)
    n, p = dev["nmos"], dev["pmos"]
    fn = f"{n['model']} w={n['w']:g} l={n['l']:g}"
    fp = f"{p['model']} w={p['w']:g} l={p['l']:g}"
    inst = [
        "* nmos: gates at 0; drain side ammeter Vt*, source (rail) side ammeter Vb*",
        f"Vtn1 vdd dn1 0", f"Xn1 dn1 0 sn1 0 {fn}", f"Vbn1 sn1 0 0",
        f"Vtn2 vdd dn2 0", f"Xn2t dn2 0 xn 0 {fn}", f"Xn2b xn 0 sn2 0 {fn}", f"Vbn2 sn2 0 0",
        "* pmos: gates at VDD; source (rail) side ammeter Vb*, drain side ammeter Vt*",
        f"Vbp1 vdd sp1 0", f"Xp1 dp1 vdd sp1 vdd {fp}", f"Vtp1 dp1 0 0",
        f"Vbp2 vdd sp2 0", f"Xp2t xp vdd sp2 vdd {fp}", f"Xp2b dp2 vdd xp vdd {fp}", f"Vtp2 dp2 0 0",
    ]
    probes = "i(vbn1) i(vbn2) i(vtn1) i(vtn2) v(xn) i(vbp1) i(vbp2) i(vtp1) i(vtp2) v(xp)"
    lo, hi, step = _sweep(vdd_max)
    return render("stack_sweep", title=f"flavour {flavour}: single off device vs two-stack", corner=corner,
                  temp=temp, models=kit.model_line(corner), subckts="* kit devices only", instances="\n".join(inst),
                  probes=probes, vlo=lo, vhi=hi, vstep=step)


#: Resolution floor of a stack ammeter (A). The ammeter reads the sum of the device currents at its
#: node, each at the fA level; double precision leaves steps of 8.7e-19 A (measured: nor3_2's all-off
#: pfet stack at tt reads 0, 8.7e-19, 1.7e-18 ... 6.9e-18 A over the sweep), so a reading below 2e-17 A
#: has no 5 % digit. There X is not computed; X > I(single) / FLOOR is reported as a lower bound.
FLOOR = 2e-17


def _ratio(a: float, b: float) -> tuple[float, float]:
    """(X, lower bound): X = a / b if b is above the floor, else (nan, a / FLOOR); (nan, nan) when a
    itself is below the floor (nothing is measured there)."""
    if a < FLOOR:
        return math.nan, math.nan
    return (a / b, math.nan) if b >= FLOOR else (math.nan, a / FLOOR)


def _columns(res: dict, n: int, deck: str) -> tuple[np.ndarray, np.ndarray]:
    rows = np.asarray(res["data"].get("stack.dat") or [], float)
    if rows.ndim != 2 or rows.shape[1] != 2 * n:
        raise RunError(f"{deck}: stack.dat has shape {rows.shape}, expected (*, {2 * n})")
    return rows[:, 0], rows[:, 1::2]


# --- the fingerprint's stack (document model, no body effect) -------------------------------------------
def _dev_current(vgs, vds, fp: dict, w: float, vt: float) -> float:
    """Channel current of the document's model (magnitudes, rpara = 0: at leakage currents I*rpara is
    below 1e-7 V)."""
    x = (vgs - (fp["vt0"] - fp["kds"] * vds)) / (fp["n"] * vt)
    soft = x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))
    return w * 1e-6 * fp["i0"] * soft * (-math.expm1(-vds / vt))


def model_stack(fp: dict, widths: list[float], vdd: float, temp: float) -> tuple[float, list[float]]:
    """Series stack of the document's model, every gate off (Vg = 0 in the magnitude frame), widths
    rail side first: (I, internal node voltages rail side first) with the node voltages summing to
    VDD. Solved exactly (no 3.1b approximation): for a trial current each device's Vds follows from
    the previous node, and the current is bisected (log scale) until the stack spans VDD."""
    from scipy.optimize import brentq
    from .fitting import vth
    vt = vth(temp)

    def span(i_target):
        v, nodes = 0.0, []
        for w in widths:
            f = lambda vds: _dev_current(-v, vds, fp, w, vt) - i_target  # noqa: E731
            if f(vdd * 4) < 0:
                return math.inf, nodes
            vds = brentq(f, 0.0, vdd * 4, xtol=1e-12, rtol=1e-12)
            v += vds
            nodes.append(v)
        return v, nodes

    hi = math.log(_dev_current(0.0, vdd, fp, min(widths), vt))   # no stack carries more than one device
    lo = hi - 60.0
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        tot, _ = span(math.exp(mid))
        if tot > vdd:
            hi = mid
        else:
            lo = mid
    i = math.exp(0.5 * (lo + hi))
    tot, nodes = span(i)
    return i, nodes[:-1]


def vx_closed_form(fp: dict, vdd: float, temp: float, w_top: float = 1.0, w_bot: float = 1.0) -> float:
    """The document's two-stack Vx under its approximation 3.1b (Vx >> kT/q, VDD - Vx >> kT/q):
    Kds*Vx + n*Vth*ln(Wb) = -Vx + Kds*(VDD - Vx) + n*Vth*ln(Wt)
    -> Vx = (Kds*VDD + n*Vth*ln(Wt/Wb)) / (1 + 2*Kds)."""
    from .fitting import vth
    return (fp["kds"] * vdd + fp["n"] * vth(temp) * math.log(w_top / w_bot)) / (1 + 2 * fp["kds"])


def fingerprints(kit: Kit, fets: list[tuple[str, float, float]], corners, n_jobs=None) -> dict:
    """{(model short name, W, L, corner): {vt0, n, kds, rpara, i0}} from ttw.device (fitted here)."""
    from .device import _short, characterise as dev_char, spec_for
    specs = {(_short(m).lower(), w, l): spec_for(m, w, l) for m, w, l in fets}
    items = [(s, c) for s in specs.values() for c in corners]
    res = dev_char(items, 25.0, n_jobs=n_jobs, kit=kit, progress=False)
    out = {}
    for (key, s), r in zip([(k, s) for k, s in specs.items() for _ in corners], res):
        out[key + (r.corner,)] = {"vt0": r.fp.vt0, "n": r.fp.n, "kds": r.fp.kds, "rpara": r.fp.rpara,
                                  "i0": r.fp.i0}
    return out


def flavour_stacks(kit: Kit, flavours, corners, temp: float = 25.0, n_jobs=None, cache=None) -> list[dict]:
    """Rows per (flavour, corner, polarity, VDD): simulated I (single, stack; channel and supply side),
    Vx and X, with the fingerprint's Vx (closed form, exact) and X beside them."""
    from .fitting import vth
    from .fo4 import DOMAIN
    pts = [(f, c) for f in flavours for c in corners]
    vmax = {f: 5.0 if DOMAIN[f] == "5v" else 1.8 for f in flavours}
    jobs = [Job(f"stack_{f}_{c}_{temp:g}C", flavour_stack_deck(kit, f, c, temp, vmax[f])) for f, c in pts]
    res = run_jobs(jobs, n_jobs=n_jobs, cache=cache, label="stacks (flavours)")
    fets = {(d["model"], d["w"], d["l"]) for f in flavours for d in flavour_devices(f).values()}
    fps = fingerprints(kit, sorted(fets), corners, n_jobs=n_jobs)
    rows = []
    for (f, c), r, j in zip(pts, res, jobs):
        v, cols = _columns(r, 10, j.name)
        dev = flavour_devices(f)
        for pol, (i1, i2, t1, t2, vx) in (("nmos", cols[:, 0:5].T), ("pmos", cols[:, 5:10].T)):
            d = dev[pol]
            fp = fps[(d["model"].replace("sky130_fd_pr__", "").lower(), d["w"], d["l"], c)]
            for k, vdd in enumerate(v):
                vxs = vx[k] if pol == "nmos" else vdd - vx[k]
                im, nodes = model_stack(fp, [d["w"], d["w"]], vdd, temp)
                i_single_m = _dev_current(0.0, vdd, fp, d["w"], vth(temp))
                x, x_lo = _ratio(i1[k], i2[k])
                rows.append(dict(what=f"flavour {f}", flavour=f, cell="", corner=c, temp=temp, polarity=pol,
                                 vdd=float(vdd), i_single=float(i1[k]), i_stack=float(i2[k]),
                                 i_single_supply=float(t1[k]), i_stack_supply=float(t2[k]),
                                 x=float(x), x_lower=float(x_lo), x_supply=float(t1[k] / t2[k]),
                                 vx=float(vxs), vx_closed=vx_closed_form(fp, vdd, temp), vx_model=nodes[0],
                                 x_model=i_single_m / im, n=fp["n"], kds=fp["kds"], vt0=fp["vt0"]))
    return rows


def cell_stacks(kit: Kit, cells, corners, temp: float = 25.0, n_jobs=None, cache=None) -> list[dict]:
    """Rows per (cell stack, corner, VDD): simulated stack current all off and one off per level,
    X = mean(one off) / all off, the internal node voltages (magnitudes from the rail), and the
    fingerprint's (exact series solution with the levels' widths)."""
    from .fitting import vth
    stacks = [st for c in cells for st in CELL_STACKS.get(c, [])]
    pts = [(st, c) for st in stacks for c in corners]
    decks = [cell_stack_deck(kit, st, c, temp) for st, c in pts]
    jobs = [Job(f"stack_{st.cell}_{st.tag}_{c}_{temp:g}C", d) for (st, c), (d, _) in zip(pts, decks)]
    res = run_jobs(jobs, n_jobs=n_jobs, cache=cache, label="stacks (cells)")
    fet_of = {}
    for st in stacks:
        fs = [f for f in fets_of(kit.cell_subckt(st.cell)) if f["polarity"] == st.polarity]
        key = {(f["model"], f["w"], f["l"]) for f in fs if any(f["g"] in lv for lv in st.levels)}
        if len(key) != 1:
            raise TTWError(f"{st.name}: stack devices differ ({key}); one fingerprint expected")
        fet_of[st.name] = (next(iter(key)), st.level_widths(fs))
    fps = fingerprints(kit, sorted({k for k, _ in fet_of.values()}), corners, n_jobs=n_jobs)
    rows = []
    for (st, c), (_, names), r, j in zip(pts, decks, res, jobs):
        ns = len(names)
        v, cols = _columns(r, ns + len(st.nodes), j.name)
        (model, w, l), widths = fet_of[st.name]
        fp = fps[(model.replace("sky130_fd_pr__", "").lower(), w, l, c)]
        for k, vdd in enumerate(v):
            i_all, i_one = cols[k, 0], cols[k, 1:ns]
            x, x_lo = _ratio(float(np.mean(i_one)) if min(i_one) >= FLOOR else 0.0, i_all)
            vx = [cols[k, ns + q] if st.polarity == "nmos" else vdd - cols[k, ns + q] for q in range(len(st.nodes))]
            im, nodes = model_stack(fp, widths, vdd, temp)
            one_m = [_dev_current(0.0, vdd, fp, wl, vth(temp)) for wl in widths]
            rows.append(dict(what=st.name, flavour="", cell=st.cell, corner=c, temp=temp, polarity=st.polarity,
                             vdd=float(vdd), i_stack=float(i_all), i_single=float(np.mean(i_one)),
                             i_one_min=float(min(i_one)), i_one_max=float(max(i_one)),
                             x=float(x), x_lower=float(x_lo), x_model=float(np.mean(one_m) / im),
                             vx=float(vx[0]), vx2=float(vx[1]) if len(vx) > 1 else math.nan,
                             vx_model=nodes[0], vx2_model=nodes[1] if len(nodes) > 1 else math.nan,
                             n=fp["n"], kds=fp["kds"], vt0=fp["vt0"]))
    return rows


def gidl_check(kit: Kit, corner: str = "tt", temp: float = 25.0, vdd: float = 1.8, cache=None) -> list[dict]:
    """What the n-well current of an off pfet is: one pfet_01v8_hvt (W 1, L 0.15, the hd cells' pfet)
    with drain at 0 V, source and well at VDD, gate swept from 1.2 to 2.2 V. A plain drain-well junction
    current depends on Vdb only; a current that grows with the gate voltage at fixed Vdb is
    gate-induced drain leakage (GIDL, section 2.3.3 of the second document)."""
    inst = [f"Vfix f 0 {vdd}", "Vsrc f s 0", "Vwell f b 0", "Vdrn dr 0 0",
            "X1 dr vdd s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"]
    deck = render("stack_sweep", title=f"GIDL check: pfet_01v8_hvt, drain 0 V, source and well {vdd:g} V, "
                  "gate = the swept source", corner=corner, temp=temp, models=kit.model_line(corner),
                  subckts="* kit devices only", instances="\n".join(inst), probes="i(vsrc) i(vwell)",
                  vlo=1.2, vhi=2.2, vstep=0.2)
    j = Job(f"gidl_pfet_01v8_hvt_{corner}_{temp:g}C", deck)
    r = run_jobs([j], cache=cache, label="gidl")[0]
    v, cols = _columns(r, 2, j.name)
    return [{"vg": float(a), "i_source": float(b), "i_well": float(c)} for a, (b, c) in zip(v, cols)]


# --------------------------------------------------------------------------------------------- kit
def kit_comparison(kit: Kit, rows: list[dict]) -> list[dict]:
    """Per (pvt, cell, state) our total vs the shipped Liberty's leakage_power value of the same `when`
    (same PVT name; cells the kit ships only). ratio = ours / kit."""
    from .cell import eval_function
    from .liberty import power_scale
    out = []
    for r in rows:
        try:
            ship = kit.shipped_liberty(r["pvt"])
        except Exception:   # noqa: BLE001 - not a shipped PVT: nothing to compare with
            continue
        if r["cell"] not in libhdr.cells(ship):
            continue
        ref = libhdr.reference_leakage(ship, r["cell"])
        if not ref:
            continue
        ps = power_scale(libhdr.header(ship).get("leakage_power_unit") or "1nW")
        for s in r["leakage"]["states"]:
            match = [x for x in ref["states"] if x["when"] and eval_function(x["when"], s["vector"])]
            if len(match) != 1:
                raise TTWError(f"{ship}: cell {r['cell']}: {len(match)} leakage_power groups hold in "
                               f"state {s['when']} (expected 1)")
            kv = sum(match[0]["power"].values()) * ps
            out.append({"pvt": r["pvt"], "cell": r["cell"], "when": s["when"], "ours_nw": state_total(s),
                        "vpwr_nw": s["pg_power"].get("VPWR", 0.0), "vpb_nw": s["pg_power"].get("VPB", 0.0),
                        "kit_nw": kv, "ratio": state_total(s) / kv if kv > 0 else math.nan,
                        "kit_cell_leakage_nw": None if ref["cell_leakage_power"] is None
                        else ref["cell_leakage_power"] * ps,
                        "ours_cell_leakage_nw": r["leakage"]["cell_leakage_power"]})
    return out


def ratio_summary(cmp: list[dict]) -> list[dict]:
    """Per (pvt, cell): median ratio and the worst (largest |log ratio|) with its state."""
    groups: dict = {}
    for c in cmp:
        groups.setdefault((c["pvt"], c["cell"]), []).append(c)
    out = []
    for (pvt, cell), g in groups.items():
        r = np.array([x["ratio"] for x in g])
        w = g[int(np.nanargmax(np.abs(np.log(r))))]
        out.append({"pvt": pvt, "cell": cell, "states": len(g), "median": float(np.nanmedian(r)),
                    "worst": w["ratio"], "worst_when": w["when"], "min": float(np.nanmin(r)),
                    "max": float(np.nanmax(r)),
                    "cell_ratio": g[0]["ours_cell_leakage_nw"] / g[0]["kit_cell_leakage_nw"]
                    if g[0]["kit_cell_leakage_nw"] else math.nan})
    return out


# --------------------------------------------------------------------------------------------- plots
def _short_cell(c: str) -> str:
    return c.replace("sky130_fd_sc_hd__", "")


def plot_states(rows: list[dict], cmp: list[dict], pvt: str, path: Path) -> Path:
    """Leakage per input state, one bar chart per cell (log scale): ours (VPWR and VPB parts stacked
    as markers on the total) and the kit's value where it ships the cell."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker  # noqa: F401
    rs = [r for r in rows if r["pvt"] == pvt]
    kitv = {(c["cell"], c["when"]): c["kit_nw"] for c in cmp if c["pvt"] == pvt}
    ncol = 3
    nrow = math.ceil(len(rs) / ncol)
    fig, axs = plt.subplots(nrow, ncol, figsize=(4.2 * ncol, 2.5 * nrow), squeeze=False)
    for ax, r in zip(axs.flat, rs):
        st = r["leakage"]["states"]
        x = np.arange(len(st))
        tot = np.array([state_total(s) for s in st]) * 1e3
        vpb = np.array([s["pg_power"].get("VPB", 0.0) for s in st]) * 1e3
        kv = np.array([kitv.get((r["cell"], s["when"]), np.nan) for s in st]) * 1e3
        has_kit = np.isfinite(kv).any()
        wdt = 0.4 if has_kit else 0.7
        ax.bar(x - (wdt / 2 if has_kit else 0), tot, wdt, color="tab:blue", label="ours (VPWR+VPB)")
        ax.plot(x - (wdt / 2 if has_kit else 0), np.where(vpb > 0, vpb, np.nan), "v", color="navy", ms=3,
                label="ours: VPB part")
        if has_kit:
            ax.bar(x + wdt / 2, kv, wdt, color="tab:orange", label="kit")
        ax.set_yscale("log")
        ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        ax.set_xticks(x, [s["when"].replace("&", "") for s in st], rotation=90, fontsize=5 if len(st) > 8 else 6)
        ax.set_title(f"{_short_cell(r['cell'])}: mean {r['leakage']['cell_leakage_power'] * 1e3:.3g} pW",
                     fontsize=8)
        ax.set_ylabel("pW", fontsize=7)
        ax.tick_params(axis="y", labelsize=6)
    for ax in list(axs.flat)[len(rs):]:
        ax.axis("off")
    handles = {}
    for ax in axs.flat:
        for h, lab in zip(*ax.get_legend_handles_labels()):
            handles.setdefault(lab, h)
    fig.legend(list(handles.values()), list(handles), fontsize=7, loc="lower right")
    fig.suptitle(f"leakage per input state at {pvt} (log scale; state = inputs that are 1, '!' = 0)", fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=60)
    plt.close(fig)
    return path


def plot_x(srows: list[dict], path: Path, key="flavour") -> Path:
    """Stacking factor X against VDD, one panel per flavour (or cell stack): nmos / pmos at each corner
    (tt thick), the fingerprint's X dashed (tt); a lower bound (open markers) where the stack current
    is below the ammeter floor."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker  # noqa: F401
    whats = list(dict.fromkeys(r["what"] for r in srows))
    fig, axs = plt.subplots(1, len(whats), figsize=(3.0 * len(whats) + 0.4, 2.9), squeeze=False)
    colors = {"nmos": "tab:blue", "pmos": "tab:red"}
    for ax, w in zip(axs[0], whats):
        g = [r for r in srows if r["what"] == w]
        for pol in ("nmos", "pmos"):
            for corner in dict.fromkeys(r["corner"] for r in g):
                pts = sorted((r["vdd"], r["x"], r["x_lower"], r["x_model"]) for r in g
                             if r["polarity"] == pol and r["corner"] == corner)
                if not pts:
                    continue
                v = np.array([p[0] for p in pts])
                tt = corner == "tt"
                ax.plot(v, [p[1] for p in pts], "-", color=colors[pol], lw=1.6 if tt else 0.5,
                        alpha=1 if tt else 0.5, label=f"{pol} sim" if tt else None)
                lb = np.array([p[2] for p in pts])
                if np.isfinite(lb).any():
                    ax.plot(v, lb, "^", mfc="none", color=colors[pol], ms=3, lw=0, alpha=1 if tt else 0.4,
                            label=f"{pol} sim: X > (stack below floor)" if tt else None)
                if tt:
                    ax.plot(v, [p[3] for p in pts], "--", color=colors[pol], lw=1, label=f"{pol} fingerprint")
        ax.set_yscale("log")
        ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        ax.set_title(w, fontsize=8)
        ax.set_xlabel("VDD (V)", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.grid(alpha=0.3)
    axs[0][0].set_ylabel("X = I(single off) / I(stack)", fontsize=7)
    axs[0][0].legend(fontsize=5)
    fig.suptitle("stacking factor X vs VDD at 25 C (thick: tt; thin: ff ss sf fs; dashed: document model "
                 "with the fitted fingerprint, tt)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=60)
    plt.close(fig)
    return path


def plot_vx(srows: list[dict], path: Path) -> Path:
    """Vx against VDD at tt: simulated, the document's closed form (two-stacks) and the exact model
    solution, per flavour / cell stack and polarity (the document's 'Vx simulated / calculated')."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker  # noqa: F401
    whats = list(dict.fromkeys(r["what"] for r in srows))
    fig, axs = plt.subplots(1, len(whats), figsize=(3.0 * len(whats) + 0.4, 2.9), squeeze=False)
    colors = {"nmos": "tab:blue", "pmos": "tab:red"}
    for ax, w in zip(axs[0], whats):
        g = sorted((r for r in srows if r["what"] == w and r["corner"] == "tt"), key=lambda r: r["vdd"])
        for pol in ("nmos", "pmos"):
            h = [r for r in g if r["polarity"] == pol]
            if not h:
                continue
            v = [r["vdd"] for r in h]
            ax.plot(v, [1e3 * r["vx"] for r in h], "-", color=colors[pol], lw=1.5, label=f"{pol} Vx simulated")
            ax.plot(v, [1e3 * r["vx_model"] for r in h], "--", color=colors[pol], lw=1, label=f"{pol} Vx model (exact)")
            if "vx_closed" in h[0]:
                ax.plot(v, [1e3 * r["vx_closed"] for r in h], ":", color=colors[pol], lw=1,
                        label=f"{pol} Vx = Kds VDD/(1+2Kds)")
            if math.isfinite(h[0].get("vx2", math.nan)):
                ax.plot(v, [1e3 * r["vx2"] for r in h], "-", color="k", lw=0.8, label=f"{pol} 2nd node simulated")
                ax.plot(v, [1e3 * r["vx2_model"] for r in h], "--", color="k", lw=0.8, label=f"{pol} 2nd node model")
        ax.set_title(w, fontsize=8)
        ax.set_xlabel("VDD (V)", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.grid(alpha=0.3)
    axs[0][0].set_ylabel("|Vx| from the rail (mV)", fontsize=7)
    for ax in axs[0]:
        ax.legend(fontsize=4.5)
    fig.suptitle("intermediate node voltage vs VDD, tt 25 C: simulated vs computed from the fingerprint "
                 "(n, Kds, Vt0)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=60)
    plt.close(fig)
    return path


# --------------------------------------------------------------------------------------------- STA
def tiny_netlist(cells: dict[str, tuple[list, list]], top: str = "ttw_leak") -> str:
    """One instance of each cell, every input from its own top-level input port, every output to its own
    output port. cells: {cell: (inputs, outputs)}."""
    ports, body = [], []
    for k, (c, (ins, outs)) in enumerate(cells.items()):
        conn = [f".{p}(i{k}_{p})" for p in ins] + [f".{p}(o{k}_{p})" for p in outs]
        ports += [("input", f"i{k}_{p}") for p in ins] + [("output", f"o{k}_{p}") for p in outs]
        body.append(f"  {c} u{k} ({', '.join(conn)});")
    head = [f"module {top} ({', '.join(n for _, n in ports)});"] + [f"  {d} {n};" for d, n in ports]
    return "\n".join(["// ttw.leakage.tiny_netlist: one instance per characterised cell"] + head + body
                     + ["endmodule"]) + "\n"


def sta_check(kit: Kit, cells: list[str], flavours, out: Path, n_jobs=None) -> dict:
    """Characterise (timing + leakage, cached) `cells` and flavour inverters at tt_025C_1v80, merge into
    one Liberty, read it in OpenSTA (no warning allowed) and report_power a one-instance-per-cell
    netlist. Returns {"lib", "verilog", "sta_leakage_w", "expected_w", "per_instance": {...}}."""
    from . import fo4
    from .cell import characterise, write_cells
    from .checks import sta_power, sta_read
    from .liberty import merge
    tt = PVT.parse("tt_025C_1v80")
    res = characterise(kit, cells, [tt], n_jobs=n_jobs) if cells else []
    if flavours:
        res += fo4.characterise_flavours(kit, [f for f in flavours if fo4.DOMAIN[f] == "1v8"], [tt], n_jobs=n_jobs)
    paths = write_cells(kit, res, out)
    lib = Path(out) / "lib" / f"{tt.name}.lib"
    merge(paths, lib, f"ttw_leakage_{tt.name}")
    sta_read([lib])
    io = {c["cell"]: ([p for p, d in c["pins"].items() if d["direction"] == "input"],
                      [p for p, d in c["pins"].items() if d["direction"] == "output"]) for c in res}
    v = Path(out) / "ttw_leak.v"
    v.write_text(tiny_netlist(io))
    rep = sta_power(lib, v, "ttw_leak")
    expected = sum(c["leakage"]["cell_leakage_power"] for c in res) * 1e-9
    return {"lib": lib, "verilog": v, "sta_leakage_w": rep["total"]["leakage"], "expected_w": expected,
            "per_instance": rep["instances"], "cells": [c["cell"] for c in res],
            "mean_nw": {c["cell"]: c["leakage"]["cell_leakage_power"] for c in res}}


# --------------------------------------------------------------------------------------------- report
def _write_csv(path: Path, rows: list[dict]) -> None:
    import pandas as pd
    path.parent.mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows).to_csv(path, index=False, float_format="%.6g")


def _fmt(x, f="{:.3g}") -> str:
    return "-" if x is None or (isinstance(x, float) and not math.isfinite(x)) else f.format(x)


def _xs(r: dict) -> str:
    if math.isfinite(r["x"]):
        return f"{r['x']:.3g}"
    return f"> {r['x_lower']:.3g}" if math.isfinite(r["x_lower"]) else "below floor"


def why_text(kit: Kit, cmp: list[dict], gidl: list[dict], rows: list[dict]) -> list[str]:
    """The measured reasons where ours and the kit differ (tt)."""
    tt = [c for c in cmp if c["pvt"] == "tt_025C_1v80"]
    if not tt:
        return []
    L = ["## Why ours and the kit differ", ""]
    hi = [c for c in tt if c["ratio"] > 2]
    lo = [c for c in tt if c["ratio"] < 0.5]
    hi_vpb = [c for c in hi if c["vpb_nw"] > 0.5 * c["ours_nw"]]
    L.append(f"* **Ours above the kit** (ratio > 2): {len(hi)} of {len(tt)} tt states; in {len(hi_vpb)} of them "
             "more than half of our power is drawn through VPB, the n-well. That is the off pfets' "
             "gate-induced drain leakage (GIDL, section 2.3.3 of the second document), not the channel: "
             "one pfet_01v8_hvt with its drain at 0 V and source and well at 1.8 V (`gidl_check`) draws "
             + ", ".join(f"{g['i_well'] * 1e12:.2f} pA at Vg = {g['vg']:.1f} V" for g in gidl if g["vg"] >= 1.59)
             + " from the well, growing with the gate voltage at a fixed drain-well bias (a junction "
             "current would not), while its channel carries "
             + next((f"{g['i_source'] * 1e15:.1f} fA" for g in gidl if abs(g["vg"] - 1.8) < 1e-6), "-")
             + " at Vg = VDD. So every state that leaves an off hvt pfet with its gate at VDD and its drain "
             "at 0 V carries ~1.5 pA per um of pfet in our numbers. The kit's values do not carry it: e.g. "
             "nor3_2 `A&B&C` (three off pfets in series, Y = 0, C's two pfets with drain at 0 V): kit "
             + next((f"{c['kit_nw'] * 1e3:.3g} pW, ours {c['ours_nw'] * 1e3:.3g} pW (VPWR part "
                     f"{c['vpwr_nw'] * 1e3:.2g} pW)" for c in tt
                     if c["cell"].endswith("nor3_2") and c["when"] == "A&B&C"), "-")
             + ". The kit file does not say which model release or which currents it summed; a model "
             "without (or with a smaller) pfet GIDL term fits this pattern.")
    ref = None
    try:
        ship = kit.shipped_liberty("tt_025C_1v80")
        ref = libhdr.reference_leakage(ship, "sky130_fd_sc_hd__inv_1")
    except TTWError:
        pass
    o0 = next((c for c in tt if c["cell"].endswith("o311ai_1") and c["when"] == "!A1&!A2&!A3&!B1&!C1"), None)
    inv0 = next((s for s in (ref or {}).get("states", []) if s["when"] == "!A"), None)
    ours_inv = next((s for r in rows if r["cell"] == "ttw_inv_hvt" and r["pvt"] == "tt_025C_1v80"
                     for s in r["leakage"]["states"] if s["when"] == "!A"), None)
    txt = (f"* **Ours below the kit** (ratio < 0.5): {len(lo)} of {len(tt)} tt states ("
           + ", ".join(f"{_short_cell(c['cell'])} `{c['when']}` {c['ratio']:.2g}" for c in
                       sorted(lo, key=lambda c: c["ratio"])[:6]) + (" ..." if len(lo) > 6 else "") + ").")
    if o0 and inv0:
        kinv = sum(inv0["power"].values())
        txt += (f" The worst is o311ai_1 with every input 0: all pfets on, Y = 1, three off nfet levels in "
                f"series. The kit gives it {o0['kit_nw'] * 1e3:.3g} pW, {o0['kit_nw'] / kinv:.3g} x its own "
                f"inv_1 `!A` ({kinv * 1e3:.3g} pW: one off nfet of the same W, L at |Vds| = VDD): a three-high "
                "off stack leaking more than one off device contradicts the stack effect (section 3.1) and "
                "our own stacks (X > 1 at every VDD, below). Ours: "
                f"{o0['ours_nw'] * 1e3:.3g} pW" + (f" vs {state_total(ours_inv) * 1e3:.3g} pW for the single "
                                                   "off nfet of ttw_inv_hvt" if ours_inv else "") + ".")
    L.append(txt)
    hot = {(c["cell"], c["when"]): c for c in cmp if c["pvt"] == "tt_100C_1v80"}
    pairs = [(c, hot[(c["cell"], c["when"])]) for c in tt if (c["cell"], c["when"]) in hot]
    if pairs:
        L.append("* **Temperature tells the two mechanisms apart** (tt_025C_1v80 -> tt_100C_1v80, the kit "
                 "ships both; growth = P(100 C) / P(25 C) per state, medians):")
        L += ["", "| our states | n | growth ours | growth kit | ours / kit at 25 C | at 100 C |", "|---|---|---|---|---|---|"]
        for lab, sel in (("VPB share < 50 % (nfet channel)", lambda c: c["vpb_nw"] < 0.5 * c["ours_nw"]),
                         ("VPB share >= 50 % (pfet GIDL)", lambda c: c["vpb_nw"] >= 0.5 * c["ours_nw"])):
            g = [(a, b) for a, b in pairs if sel(a)]
            if g:
                L.append(f"| {lab} | {len(g)} | {np.median([b['ours_nw'] / a['ours_nw'] for a, b in g]):.3g} | "
                         f"{np.median([b['kit_nw'] / a['kit_nw'] for a, b in g]):.3g} | "
                         f"{np.median([a['ratio'] for a, _ in g]):.3g} | {np.median([b['ratio'] for _, b in g]):.3g} |")
        L += ["", "  Where our leakage is an nfet's subthreshold channel, ours and the kit's grow alike with "
              "temperature (subthreshold: exponential in Vt / (n kT/q), Vt falling with T, section 2.1.1) and "
              "agree within ~2x at both temperatures. Where ours is the pfets' GIDL (weak in T), the kit's "
              "value grows like a subthreshold current: the kit's hvt pfet leaks through its channel far "
              "more than the current model cards' (ours: the channel part above), so at 100 C (and ss / ff "
              "100 C, table below) the kit is 10-1000x above us in those states. The likely reading: the kit "
              "was characterised with model cards whose hvt pfet leaks much more through its channel "
              "(the kit file does not say which release; we cannot check it). Nothing in our decks (gmin, abstol, "
              "which pins are summed) changes that (measured once by hand: the same decks with the default gmin move the nor3_2 states further from the kit, up to 91x).", ""]
    near = [c for c in tt if 0.5 <= c["ratio"] <= 2]
    ex = min((c for c in near if c["vpb_nw"] < 0.5 * c["ours_nw"]), key=lambda c: abs(math.log(c["ratio"])),
             default=None)
    L.append(f"* Within a factor 2: {len(near)} of {len(tt)} tt states"
             + (f", e.g. {_short_cell(ex['cell'])} `{ex['when']}` (ratio {ex['ratio']:.3g}, VPB share "
                f"{abs(ex['vpb_nw']) / ex['ours_nw'] * 100:.0f} %)" if ex else "")
             + ": mostly states whose leakage is the subthreshold current of off devices at |Vds| = VDD.")
    return L + [""]


def write_report(path: Path, rows, cmp, summ, frows, crows, sta, pngs, times, pvts, why=()) -> Path:
    """The short text report (markdown): what was compared with what, errors (median, worst, where)."""
    L = ["# Leakage per input state and transistor stacks (issue 11)", ""]
    L += ["Everything here is this project's own ngspice runs (kit models, `Kit.model_line`), except the "
          "column *kit*, read from the shipped Liberty as the reference. Produced by `ttw leakage` "
          f"({', '.join(f'{k} {v:.0f} s' for k, v in times.items())} wall).", ""]
    L += ["## Method", "",
          "* **Per state**: `ttw/decks/cell_leak.sp`, one DC operating point per (cell, PVT), one instance "
          "per input vector, each on its own VPWR / VPB / VGND / VNB sources and its own input sources; "
          "outputs open. P(state) = VDD x (I(VPWR) + I(VPB) + I(inputs at 1)) (VGND, VNB and inputs at "
          "0 V carry no power; the inputs' gate current is ~0 in the sky130 cards, 0.23 fW of clkinv_8's "
          "0.58 pW `A` state, and 0.14 nA into sg13g2_inv_8 in the PSP cards). Kirchhoff is checked per "
          "state (sum of every pin's current within 1 % + 1 fA). `gmin=1e-18` (the default 1e-12 S "
          "alone would put 1.8 pA across every junction, more than a whole off inverter), "
          "`abstol=1e-15 reltol=1e-6` (reasons measured in the deck).",
          "* **Liberty** (`ttw cell` writes it; `ttw/liberty.py`): per state one `leakage_power` group, "
          "`when` in the kit's form (`!A&!B&C`), `related_pg_pin : \"VPWR\"`, value = P(VPWR) + P(VPB) "
          "(VPB is VPWR's related_bias_pin, tied to it by the well taps). `cell_leakage_power` = "
          f"**{RULE}** (the kit's rule too: its nor3_2 value is the plain mean of its 8 states). "
          "Why one group per state, not one per pg pin: OpenSTA 3.1 sums leakage per primary power pin "
          "and ignores a group related to the n-well pin VPB (measured: clkinv_8 reported 0.34 pW instead "
          "of 16.6 pW with separate VPB groups), while VPB is most of every hd cell's leakage (below). "
          "The per-pin split is in `states.csv` and the bar chart.",
          "* **Stacks** (`ttw/decks/stack_sweep.sp`, VDD swept 0.1 V to the domain's VDD as the first "
          "document does): per FO4 flavour a single off device (|Vds| = VDD, gate off) beside a two-stack "
          "of the same device (fo4_inv.sp W / L), both polarities; nor3_2's three-high pfet stack and "
          "o311ai_1's three-high nfet and pfet stacks inside the cell, all-off state beside the one-off "
          "states, the stack's rail-side devices moved onto an ammeter. X = I(single off) / I(stack) "
          "with the channel current at the rail (the document's Ids; for cells: mean over the one-off "
          "states). Vx computed from the fingerprint (`ttw.device` fit at the same corner, 25 C, the "
          "device's own W / L): the document's closed form Vx = Kds VDD / (1 + 2 Kds) (its approximation "
          "3.1b) and the model's exact series solution (`model_stack`).", ""]
    tt = [s for s in summ if s["pvt"] == "tt_025C_1v80"]
    if tt:
        L += ["## Per-state leakage against the kit (tt_025C_1v80)", "",
              "ratio = ours / kit, state by state (the kit's `when` matched by evaluating it on our vector).", "",
              "| cell | states | median ratio | worst ratio (state) | range | cell_leakage_power ours / kit |",
              "|---|---|---|---|---|---|"]
        for s in tt:
            L.append(f"| {_short_cell(s['cell'])} | {s['states']} | {s['median']:.3g} | {s['worst']:.3g} "
                     f"(`{s['worst_when']}`) | {s['min']:.3g} .. {s['max']:.3g} | {s['cell_ratio']:.3g} |")
        allr = np.array([c["ratio"] for c in cmp if c["pvt"] == "tt_025C_1v80"])
        L += ["", f"All {len(allr)} tt states: median ratio {np.median(allr):.3g}, worst "
              f"{allr[np.argmax(np.abs(np.log(allr)))]:.3g}, {np.mean((allr > 0.5) & (allr < 2)) * 100:.0f} % "
              f"within a factor 2, {np.mean((allr > 0.2) & (allr < 5)) * 100:.0f} % within a factor 5.", ""]
        vpb = [c["vpb_nw"] / c["ours_nw"] for c in cmp if c["pvt"] == "tt_025C_1v80" and c["ours_nw"] > 0]
        L += [f"Share of VPB in our per-state totals at tt: median {np.median(vpb) * 100:.0f} %, "
              f"max {np.max(vpb) * 100:.0f} %.", ""]
    L += list(why)
    others = [s for s in summ if s["pvt"] != "tt_025C_1v80"]
    if others:
        L += ["## The other shipped PVTs", "", "| pvt | cells | median of the per-cell medians | worst ratio (cell, state) |",
              "|---|---|---|---|"]
        for pv in dict.fromkeys(s["pvt"] for s in others):
            g = [s for s in others if s["pvt"] == pv]
            w = max(g, key=lambda s: abs(math.log(s["worst"])))
            L.append(f"| {pv} | {len(g)} | {np.median([s['median'] for s in g]):.3g} | {w['worst']:.3g} "
                     f"({_short_cell(w['cell'])}, `{w['worst_when']}`) |")
        L.append("")
    L += ["## Every PVT: cell_leakage_power (pW, mean over states)", "",
          f"{len(rows)} (cell, PVT) points over {len(pvts)} PVTs; all in `states.csv`.", ""]
    cells = list(dict.fromkeys(r["cell"] for r in rows))
    pv_list = list(dict.fromkeys(r["pvt"] for r in rows))
    val = {(r["cell"], r["pvt"]): r["leakage"]["cell_leakage_power"] * 1e3 for r in rows}
    L += ["| pvt | " + " | ".join(_short_cell(c) for c in cells) + " |", "|---|" + "---|" * len(cells)]
    for pv in pv_list:
        L.append(f"| {pv} | " + " | ".join(_fmt(val.get((c, pv))) for c in cells) + " |")
    L.append("")
    if sta:
        rel = sta["sta_leakage_w"] / sta["expected_w"] - 1
        L += ["## OpenSTA", "",
              f"`{sta['lib']}` ({len(sta['cells'])} cells, tt_025C_1v80, timing + leakage) read by OpenSTA "
              "with no warning; `report_power` of a netlist with one instance of each cell "
              f"(`ttw.leakage.tiny_netlist`, no activity set): leakage **{sta['sta_leakage_w']:.4g} W**, "
              f"against the sum of our cell_leakage_power {sta['expected_w']:.4g} W ({rel * 100:+.2g} %: "
              "OpenSTA weighs each `when` by 1/2 per input, i.e. the same mean).", ""]
    if frows or crows:
        L += ["## Stacks", ""]
    if frows:
        L += ["Flavours, tt 25 C, at the highest and the lowest VDD of the sweep (X from the channel "
              "currents; X supply = from the supply-side currents, drain-to-well junction included):", "",
              "| flavour | pol | VDD | X sim | X supply | X model | Vx sim mV | Vx closed form mV | Vx model mV | n | Kds |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for f in dict.fromkeys(r["flavour"] for r in frows):
            for pol in ("nmos", "pmos"):
                g = sorted((r for r in frows if r["flavour"] == f and r["polarity"] == pol and r["corner"] == "tt"),
                           key=lambda r: r["vdd"])
                for r in (g[0], g[-1]):
                    xs = _xs(r)
                    L.append(f"| {f} | {pol} | {r['vdd']:.2f} | {xs} | {r['x_supply']:.3g} | {r['x_model']:.3g} | "
                             f"{r['vx'] * 1e3:.1f} | {r['vx_closed'] * 1e3:.1f} | {r['vx_model'] * 1e3:.1f} | "
                             f"{r['n']:.2f} | {r['kds']:.3f} |")
        L.append("")
        ok = [(f, pol, c) for f in dict.fromkeys(r["flavour"] for r in frows) for pol in ("nmos", "pmos")
              for c in dict.fromkeys(r["corner"] for r in frows)]
        grow = 0
        for f, pol, c in ok:
            g = sorted((r for r in frows if (r["flavour"], r["polarity"], r["corner"]) == (f, pol, c)),
                       key=lambda r: r["vdd"])
            x = [r["x"] for r in g if math.isfinite(r["x"])]
            grow += bool(len(x) >= 2 and x[-1] > x[0] and min(x) > 1)
        vx_err = [r["vx_model"] / r["vx"] - 1 for r in frows if r["corner"] == "tt" and r["vx"] > 1e-3]
        L += [f"X > 1 and larger at the top of the sweep than at 0.1 V in {grow} of {len(ok)} (flavour, "
              f"polarity, corner) curves. Vx model / simulated - 1 (tt, points with Vx > 1 mV): median "
              f"{np.median(vx_err) * 100:+.0f} %, range {min(vx_err) * 100:+.0f} .. {max(vx_err) * 100:+.0f} %.", ""]
    if crows:
        L += ["Cells, tt 25 C (X = mean one-off / all-off current of the stack; '>' = the all-off stack "
              f"current is below the ammeter floor {FLOOR:g} A, bound from the floor):", "",
              "| stack | VDD | I all off A | I one off A (mean) | X sim | X model | Vx1 sim / model mV | Vx2 sim / model mV |",
              "|---|---|---|---|---|---|---|---|"]
        for w in dict.fromkeys(r["what"] for r in crows):
            g = sorted((r for r in crows if r["what"] == w and r["corner"] == "tt"), key=lambda r: r["vdd"])
            for r in (g[0], g[len(g) // 2], g[-1]):
                xs = _xs(r)
                L.append(f"| {w} | {r['vdd']:.2f} | {r['i_stack']:.3g} | {r['i_single']:.3g} | {xs} | "
                         f"{r['x_model']:.3g} | {r['vx'] * 1e3:.2f} / {r['vx_model'] * 1e3:.2f} | "
                         f"{_fmt(r['vx2'] * 1e3, '{:.2f}')} / {_fmt(r['vx2_model'] * 1e3, '{:.2f}')} |")
        L.append("")
    L += ["## Reproduce", "", "    ttw leakage --matrix --sta -j 3 --out out/leakage   # this report, CSVs, PNGs",
          "    ttw cell --cells ... --pvt ...                     # Liberty with leakage_power (any PVT)",
          "    python3 -m pytest tests/test_leakage.py", "",
          "CSV files next to the report (out/leakage): states.csv (every state, every pg pin's current "
          "and power, every PVT), kit_states.csv / kit_summary.csv, stacks_flavours.csv / "
          "stacks_cells.csv (every VDD and corner).", ""]
    L += ["## Plots", ""] + [f"![{p.stem}]({p.name})" for p in pngs] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


# --------------------------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    from .cell import DEFAULT_CELLS
    from .fo4 import FLAVOURS
    from .kit import CORNERS
    p.description = ("Leakage power per input state of cells and FO4 flavour inverters (DC operating "
                     "point per state, every pg pin), compared with the kit's leakage_power; transistor "
                     "stacks: Vx and the stacking factor X against VDD, simulated and from the fitted "
                     "fingerprint. `ttw cell` writes the same leakage into its Liberty.")
    p.add_argument("--cells", nargs="+", default=DEFAULT_CELLS, metavar="CELL")
    p.add_argument("--flavours", nargs="+", default=list(FLAVOURS), choices=FLAVOURS)
    p.add_argument("--pvt", nargs="+", default=["tt_025C_1v80"], metavar="PVT",
                   help="PVT points (kit naming); 5 V flavour points need a 5 V supply")
    p.add_argument("--matrix", action="store_true",
                   help="every (cell, PVT) point of ttw/matrix.toml (corners x VDDs plus the kit's PVTs) "
                        "instead of --pvt")
    p.add_argument("--stack-corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    p.add_argument("--no-stacks", action="store_true", help="per-state leakage only")
    p.add_argument("--sta", action="store_true", help="also characterise the cells at tt (timing + leakage, "
                   "cached), read the merged Liberty in OpenSTA and report_power a one-instance-per-cell netlist")
    p.add_argument("--out", default=Path("out/leakage"), type=Path,
                   help="CSV, PNG and report.md go here (Liberty of --sta in OUT/lib/)")
    p.add_argument("-j", "--jobs", type=int, default=None, help="ngspice processes (default: cores)")
    p.add_argument("--pdk-root", default=None)


def run(args) -> int:
    from . import fo4
    kit = Kit.sky130(args.pdk_root)
    times = {}
    t0 = time.time()
    nl, _ = fo4.netlists_and_facts(kit, args.flavours)
    if args.matrix:
        from .matrix import DEFAULT_CONFIG, build, load_config
        m = build(kit, load_config(DEFAULT_CONFIG, kit), cells=args.cells, flavours=args.flavours)
        points = [(c, p) for c, p in m.points]
    else:
        pvts = [PVT.parse(s) for s in args.pvt]
        points = [(c, p) for p in pvts for c in args.cells if p.vdd < 2.5]
        points += [(fo4.cell_name(f), p) for p in pvts for f in args.flavours
                   if (p.vdd > 2.5) == (fo4.DOMAIN[f] == "5v")]
    if not points:
        raise TTWError("no (cell, PVT) point: hd cells and 1.8 V flavours need VDD < 2.5 V, the 5 V one more")
    rows = run_leakage(kit, points, netlists=nl, n_jobs=args.jobs)
    cmp = kit_comparison(kit, rows)
    summ = ratio_summary(cmp)
    times["per-state leakage"] = time.time() - t0
    out = Path(args.out)
    _write_csv(out / "states.csv", [
        {"pvt": r["pvt"], "cell": r["cell"], "when": s["when"], "total_nw": state_total(s),
         **{f"P_{g}_nw": v for g, v in s["pg_power"].items()}, **{f"I_{g}_A": v for g, v in s["current"].items()},
         "cell_leakage_power_nw": r["leakage"]["cell_leakage_power"]}
        for r in rows for s in r["leakage"]["states"]])
    if cmp:
        _write_csv(out / "kit_states.csv", cmp)
        _write_csv(out / "kit_summary.csv", summ)
    frows, crows = [], []
    if not args.no_stacks:
        t1 = time.time()
        frows = flavour_stacks(kit, args.flavours, args.stack_corners, n_jobs=args.jobs)
        crows = cell_stacks(kit, [c for c in args.cells if c in CELL_STACKS], args.stack_corners, n_jobs=args.jobs)
        _write_csv(out / "stacks_flavours.csv", frows)
        _write_csv(out / "stacks_cells.csv", crows)
        times["stacks"] = time.time() - t1
    sta = None
    if args.sta:
        t1 = time.time()
        sta = sta_check(kit, args.cells, args.flavours, out, n_jobs=args.jobs)
        times["OpenSTA check (characterisation incl.)"] = time.time() - t1
    pngs = []
    pv0 = "tt_025C_1v80" if any(r["pvt"] == "tt_025C_1v80" for r in rows) else rows[0]["pvt"]
    pngs.append(plot_states(rows, cmp, pv0, out / "leakage_states.png"))
    if frows:
        pngs.append(plot_x(frows, out / "leakage_x_flavours.png"))
        pngs.append(plot_vx(frows, out / "leakage_vx_flavours.png"))
    if crows:
        pngs.append(plot_x(crows, out / "leakage_x_cells.png"))
        pngs.append(plot_vx(crows, out / "leakage_vx_cells.png"))
    times["total"] = time.time() - t0
    why = why_text(kit, cmp, gidl_check(kit), rows)
    rep = write_report(out / "report.md", rows, cmp, summ, frows, crows, sta, pngs, times,
                       sorted({p.name for _, p in points}), why)
    for s in summ:
        if s["pvt"] == pv0:
            print(f"{s['pvt']:14s} {_short_cell(s['cell']):12s} ours/kit median {s['median']:7.3g}  worst "
                  f"{s['worst']:7.3g} ({s['worst_when']})")
    if sta:
        print(f"OpenSTA report_power leakage {sta['sta_leakage_w']:.4g} W (sum of cell_leakage_power "
              f"{sta['expected_w']:.4g} W)")
    print(f"{len(rows)} (cell, PVT) points, {len(frows) + len(crows)} stack rows -> {rep} "
          f"({times['total']:.0f} s)")
    return 0
