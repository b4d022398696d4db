"""Leakage power per input state, and transistor stacks in standby (issue 11).

Per cell and PVT (ttw/decks/cell_leak.sp): one instance on its own four supply sources, one DC
operating point per input vector (the input sources altered between them, in one ngspice process). The leakage power of a state is, for every pg pin, the pin's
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
  Vx from the fingerprint (ttw.char.fitting, n / Kds / Vt0 of each device fitted at the same corner): the
  document's closed form for two equal devices, Vx = Kds*VDD/(1+2*Kds) (its approximation 3.1b:
  Vx >> kT/q, VDD - Vx >> kT/q), and the model's exact series solution (model_stack) for any stack.

The kit comparison is ttw.check.leakage; the command `ttw leakage` (report, plots) ttw.flows.leakage.
"""
from __future__ import annotations

import itertools
import math

import numpy as np

from ..decks import render
from ..errors import RunError, TTWError
from ..kit import Kit
from ..kit.netlist import POWER, netlist_fets, netlist_io
from ..kit.pvt import PVT
from ..run.pool import Job, run_jobs
from .fitting import vth
from .flavours import DOMAIN, inv_subckt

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


def leakage_deck(kit: Kit, cell: str, pvt: PVT, subckt: str | None = None,
                 ins: list | None = None, vecs: list | None = None, nodeset: dict | None = None,
                 reads: tuple = ()) -> tuple[str, list, list, list]:
    """(deck, inputs, input vectors, pg pins) of the per-state leakage deck of one cell. ins: the pins
    driven per state where the transistor connections cannot tell them (ttw.char.static); default the
    inputs of netlist_io. vecs: these input vectors only (default all 2^n); nodeset: {node: V} as
    `.nodeset` lines (a storage loop's state, ttw.char.seqleak); reads: control lines after the last
    `wrdata`. The instance is X0; an output pin P is the open node nc_P."""
    subckt = subckt or kit.cell_subckt(cell)
    pins = subckt.splitlines()[0].split()[2:]
    if ins is None:
        ins, _ = netlist_io(subckt)
    pgs = [p for p in pins if p in POWER]
    bad = [p for p in pgs if p not in AT_VDD]
    if bad:
        raise TTWError(f"{cell}: pg pin(s) {bad} have no known supply")
    primary = primary_pin(kit)
    if primary not in pgs:
        raise TTWError(f"{cell}: no {primary} pin (pins {' '.join(pins)}): leakage groups need it")
    vecs = list(itertools.product((0, 1), repeat=len(ins))) if vecs is None else list(vecs)
    # one instance, every pin on its own source, inputs too: a gate-tunnelling current (sg13g2's PSP cards
    # carry one, ~0.14 nA into sg13g2_inv_8's input at typ) leaves through VSS and must be counted.
    # One operating point per input state (the inputs `alter`ed between them), not one instance per state
    # solved together: the joint system of eight extracted nor3_2 instances failed every stepping method
    # at tt while each state alone converges directly (gmin 1e-18, reltol 1e-6); the per-state currents of
    # the plain sample agree with the joint solve to the digits printed (tests/test_leakage.py).
    conn = {p: f"in_{p.lower()}" for p in ins}
    conn.update({g: g.lower() for g in pgs})
    inst = ["X0 " + " ".join(conn.get(p, f"nc_{p}") for p in pins) + f" {cell}"]
    inst += [f"V{g.lower()} {g.lower()} 0 {pvt.vdd if AT_VDD[g] else 0}" for g in pgs]
    inst += [f"Vin_{p.lower()} in_{p.lower()} 0 0" for p in ins]
    probes = " ".join([f"i(v{g.lower()})" for g in pgs] + [f"i(vin_{p.lower()})" for p in ins])
    steps = []
    for v in vecs:
        steps += [f"alter vin_{p.lower()} dc = {pvt.vdd if b else 0}" for p, b in zip(ins, v)]
        steps += ["op", f"wrdata leak.dat {probes}"]
    inst += [f".nodeset v({n})={v:.6g}" for n, v in (nodeset or {}).items()]
    steps += list(reads)
    deck = render("cell_leak", cell=cell, corner=pvt.corner, vdd=pvt.vdd, temp=pvt.temp,
                  models=kit.model_line(pvt.corner), subckt=subckt.strip(),
                  instances="\n".join(inst), steps="\n".join(steps))
    return deck, ins, vecs, pgs, primary


def leakage_job(kit: Kit, cell: str, pvt: PVT, subckt: str | None = None,
                ins: list | None = None) -> tuple[Job, tuple]:
    deck, ins, vecs, pgs, primary = leakage_deck(kit, cell, pvt, subckt, ins)
    return Job(f"{pvt.name}__{cell}__leak", deck), (ins, vecs, pgs, primary)


def leakage_model(res: dict, meta: tuple, vdd: float, deck: str) -> dict:
    """The data model's "leakage" entry (nW) from one leakage run:
    {"rule", "cell_leakage_power", "states": [{"when", "vector", "power": {pg: nW}, "current": {pg: A}}]}.
    current: into the cell through the pin (negative = out of the cell, the ground return)."""
    ins, vecs, pgs, primary = meta
    rows = res["data"].get("leak.dat")
    if not rows:
        raise RunError(f"{deck}: leak.dat not written")
    # one row per state (wrdata appends): value columns are the odd ones (wrdata pairs each with x)
    vals = np.concatenate([np.array(r)[1::2] for r in rows])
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
    return (fp["kds"] * vdd + fp["n"] * vth(temp) * math.log(w_top / w_bot)) / (1 + 2 * fp["kds"])


def fingerprints(kit: Kit, fets: list[tuple[str, float, float]], corners, n_jobs=None) -> dict:
    """{(model short name, W, L, corner): {vt0, n, kds, rpara, i0}} from ttw.char.device (fitted here)."""
    from .device import _short, characterise as dev_char, spec_for   # device imports no leakage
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
