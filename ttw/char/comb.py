"""Cell characterisation: logic function and arcs derived by simulation, NLDM tables, pin capacitance.

Stages (small pure functions between them):
  netlist_io        -> which pins are inputs / outputs (from the transistor connections)
  function_deck     -> DC operating point over all input vectors -> truth table (0 / 1 / Z)
  derive_arcs       -> per input -> output pair: sensitising side vectors, timing_sense, timing_type
  arc_decks         -> one deck per arc vector, all its input slews in one ngspice process (PWL altered
                       between transients), one instance per output load; each edge of the related pin
                       is a transient of its own from the DC operating point of its initial input state,
                       stopped once the outputs have settled (HOLD "dc")
  assemble          -> cell_rise / cell_fall / rise_transition / fall_transition tables
  pincap_deck       -> (ttw.char.pincap) capacitance, rise_capacitance, fall_capacitance by charge integration
  leakage_deck      -> (ttw.char.leakage) leakage power per input state, DC operating point
The grids (index_1 slew, index_2 load) and thresholds are header facts of the shipped Liberty.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

from ..decks import pwl, render
from ..errors import KitError, RunError
from ..kit import Kit, kit_spec, libhdr
from ..kit.grids import fall_grid, grid_for
from ..kit.logic import eval_function
from ..kit.netlist import instance, netlist_io
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..measure.charge import pin_caps
from ..measure.levels import truth_table
from ..measure.timing import SettleError, edge_values
from ..run.pool import Job, run_jobs
from . import power as _power
from . import supergrid, tristate
from .leakage import leakage_job, leakage_model
from .pincap import pincap_job

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# --------------------------------------------------------------------------------------------- function
def function_deck(kit: Kit, cell: str, pvt: PVT, subckt: str | None = None,
                  io: tuple[list, list] | None = None) -> tuple[str, list, list, list]:
    """io: (inputs, outputs) where the transistor connections cannot tell them (ttw.char.static: a tie
    cell's outputs reach resistors only); default netlist_io."""
    subckt = subckt or kit.cell_subckt(cell)
    pins = subckt.splitlines()[0].split()[2:]
    ins, outs = io if io is not None else netlist_io(subckt)
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    inst, probes = [], []
    for k, v in enumerate(vecs):
        conn = {p: ("vdd" if b else "0") for p, b in zip(ins, v)}
        conn.update({o: f"o{k}_{o}" for o in outs})
        inst.append(instance(cell, pins, conn, f"v{k}"))
        inst += [f"R{k}_{o} o{k}_{o} mid 1meg" for o in outs]
        probes += [f"v(o{k}_{o})" for o in outs]
    deck = render("cell_func", cell=cell, corner=pvt.corner, vdd=pvt.vdd, temp=pvt.temp,
                  models=kit.model_line(pvt.corner), subckt=subckt.strip(), vmid=pvt.vdd / 2,
                  instances="\n".join(inst), probes=" ".join(probes))
    return deck, ins, outs, vecs


def sop(ins: list[str], minterms: list[tuple], dontcare: list[tuple] = ()) -> str:
    """Minimal sum of products in Liberty syntax (sympy's Quine-McCluskey)."""
    from sympy import symbols
    from sympy.logic import SOPform
    if not minterms:
        return "0"
    if not ins:                      # a constant (tie) output: the one empty vector is a minterm
        return "1"
    syms = symbols(" ".join(f"p{i}" for i in range(len(ins))))
    syms = syms if isinstance(syms, tuple) else (syms,)
    expr = SOPform(list(syms), [list(m) for m in minterms], [list(d) for d in dontcare])
    s = str(expr)
    if s == "True":
        return "1"
    for i in reversed(range(len(ins))):
        s = s.replace(f"~p{i}", f"!{ins[i]}").replace(f"p{i}", ins[i])
    terms = [t.strip().strip("()").replace(" ", "") for t in s.split("|")]
    return " | ".join(f"({t})" for t in terms)


def functions(table, ins) -> dict[str, dict]:
    out = {}
    for o, tt in table.items():
        z = [v for v, s in tt.items() if s == "Z"]
        out[o] = {"function": sop(ins, [v for v, s in tt.items() if s == "1"], z),
                  "three_state": sop(ins, z) if z else None}
    return out


def check_declared(cell: str, pin: str, ins: list[str], ours: dict, declared: dict) -> None:
    """Our function / three_state of an output, derived by simulation, must be equivalent to what the
    kit declares for it (equivalence over every input vector, never a copy; where the output is high
    impedance the function is not compared). A kit that declares nothing (a new cell) is not checked."""
    kf, kz = declared.get("function"), declared.get("three_state")
    if kf is None and kz is None:
        return
    of, oz = ours["function"], ours["three_state"]
    for v in itertools.product((0, 1), repeat=len(ins)):
        a = dict(zip(ins, v))
        try:
            z_ours, z_kit = (eval_function(oz, a) if oz else 0), (eval_function(kz, a) if kz else 0)
            same = z_ours == z_kit and (z_ours or eval_function(of, a) == eval_function(kf or "0", a))
        except KeyError as e:
            raise KitError(f"{cell} pin {pin}: the kit's function '{kf}' / three_state '{kz}' names pin {e}, "
                           f"which is not an input of the netlist ({' '.join(ins)})") from None
        if not same:
            raise RunError(f"{cell} pin {pin}: the function derived by simulation is not the kit's: ours "
                           f"function '{of}' three_state '{oz}', the kit's function '{kf}' three_state '{kz}' "
                           f"(they differ at {' '.join(f'{p}={b}' for p, b in a.items()) or 'no input'})")


# --------------------------------------------------------------------------------------------- arcs
@dataclass(frozen=True)
class Stim:
    """One sensitising situation: related_pin rises then falls with the side inputs held.

    v0 / v1: the output before / after the rising edge ('0', '1' or 'Z').
    """
    pin: str
    related_pin: str
    side: tuple  # ((pin, value), ...)
    v0: str
    v1: str

    @property
    def tristate(self) -> bool:
        return "Z" in (self.v0, self.v1)

    @property
    def sense(self) -> str:  # combinational arcs only
        return "positive_unate" if self.v1 == "1" else "negative_unate"

    @property
    def when(self) -> str | None:
        return "&".join(p if b else f"!{p}" for p, b in self.side) or None

    @property
    def sdf_cond(self) -> str | None:
        return " & ".join(f"{p} == 1'b{b}" for p, b in self.side) or None

    @property
    def tag(self) -> str:
        return f"{self.related_pin}_{self.pin}_" + ("".join(str(b) for _, b in self.side) or "x")


def derive_stims(table, ins) -> list[Stim]:
    """Every side vector under which toggling an input toggles (or tristates) an output."""
    out = []
    for o, tt in table.items():
        for i, rp in enumerate(ins):
            others = [p for p in ins if p != rp]
            for side in itertools.product((0, 1), repeat=len(others)):
                v0 = tt[side[:i] + (0,) + side[i:]]
                v1 = tt[side[:i] + (1,) + side[i:]]
                if v0 != v1:
                    out.append(Stim(o, rp, tuple(zip(others, side)), v0, v1))
    return out


def edges(st: Stim) -> list[tuple[str, str, str, str]]:
    """(edge of related pin, timing_type, timing_sense, table suffix rise|fall) per measured edge.

    Liberty convention for three_state_disable: cell_rise is the 0 -> Z transition, cell_fall 1 -> Z.
    """
    res = []
    for edge, before, after in (("rise", st.v0, st.v1), ("fall", st.v1, st.v0)):
        if not st.tristate:
            res.append((edge, "combinational", st.sense, "rise" if after == "1" else "fall"))
        elif after == "Z":
            sense = "positive_unate" if edge == "rise" else "negative_unate"
            res.append((edge, "three_state_disable", sense, "rise" if before == "0" else "fall"))
        else:
            sense = "positive_unate" if edge == "rise" else "negative_unate"
            res.append((edge, "three_state_enable", sense, "rise" if after == "1" else "fall"))
    return res


# --------------------------------------------------------------------------------------------- timing
def _timing_plan(slew_ns: float, loads_pf, th: Thresholds, vdd: float = 1.8, hold_scale: float = 1.0,
                 vref: float = 1.8):
    ramp = th.ramp(slew_ns)
    # ns; settling is checked, not assumed. Below the kit's nominal VDD (vref: sky130 1.8 V) weak
    # stacks slow down steeply: the load term grows as (vref/VDD)^4 (measured on sky130: o311ai_1,
    # nor3_2, mux2i_1, a2bb2o_1 did not settle at 1.2 V with the 1.8 V hold); decks at vref and above
    # are unchanged. sg13g2's vref is its nominal 1.2 V (KitSpec.vdd_nominal): with sky130's 1.8 the
    # hold at typ 1.20 V was 5x longer than needed (a 2.4 pF inv_8 deck held 730 ns per edge).
    # hold_scale > 1 only when a vector did not settle (characterise retries it: SETTLE_RETRIES)
    hold = (3 * ramp + 4.0 + 60.0 * max(loads_pf) * max(1.0, (vref / vdd) ** 4)) * hold_scale
    t1 = 0.1
    t2 = t1 + ramp + hold
    return ramp, t1, t2, t2 + ramp + hold


#: ends each transient of the timing decks (HOLD "dc", and the last hold of "settle"): every output within
#: this fraction of VDD of the level it is heading for. Measured on the seven sky130 cells at tt
#: (bench/bench_char.py --hold): see bench/README.md for the tables' difference against the fixed hold.
SETTLE_EPS = 1e-3
#: The starting state of the timing decks (issues 19, 22).
#: "dc" (default): each edge starts from the DC operating point of its initial input state, in a transient
#:   of its own stopped once the input's ramp is over and the outputs have settled (_dc_runs); the rise
#:   edge's values are the other forms' bit for bit, the fall edge starts from DC instead of after the
#:   fixed first hold (reports/dc_start.md: the seven sky130 cells at tt, sg13g2 inv_1 / nand2_1 at typ).
#: "settle": one transient per slew, the rise edge from DC, the fall edge after the fixed hold of
#:   _timing_plan, the run stopped once the outputs have settled after it (_settle_runs; issue 22's first form).
#: "fixed": the same transient to its whole second hold (the form before issue 22).
#: "settle" and "fixed" are kept for studies (bench/bench_dcstart.py, bench/bench_char.py item 6).
HOLD = "dc"


def _edge_targets(st: Stim, vdd: float) -> list[float]:
    """The level every output heads for after each edge of the related pin (rise, fall): the rail of
    the driven value, or, after a disable edge, the rail the pull switch holds it at."""
    out = []
    for before, after in ((st.v0, st.v1), (st.v1, st.v0)):
        if after == "Z":
            out.append(0.0 if before == "1" else vdd)
        else:
            out.append(vdd if after == "1" else 0.0)
    return out


def _arc_parts(kit: Kit, cell: str, st: Stim, slew_ns: float, loads_pf, pvt: PVT, th: Thresholds,
               subckt: str, suffix: str = "", hold_scale: float = 1.0,
               tend_at: str | None = None, dc: bool = False) -> tuple[dict, list[tuple], float, list[str]]:
    """Pieces of a timing deck for one input slew: (netlist fields, PWL points, tstop ns, measures).
    tend_at: where the fall edge's settle check reads the output, as a control-language value (the
    settle-stop form: `$tend`, the stop time), instead of the fixed plan's tstop - 10 ps.
    dc: the measures of the DC-start form (_dc_runs): each edge in a transient of its own that starts
    at time 0, so every measure counts from td=0 and both settle checks read the output at `$tend`."""
    pins = subckt.splitlines()[0].split()[2:]
    vdd = pvt.vdd
    ramp, t1, t2, tstop = _timing_plan(slew_ns, loads_pf, th, pvt.vdd, hold_scale, kit.spec.vdd_nominal)
    pts = [(0, 0), (t1 * 1e-9, 0), ((t1 + ramp) * 1e-9, vdd), (t2 * 1e-9, vdd), ((t2 + ramp) * 1e-9, 0)]
    side = {p: ("vdd" if b else "0") for p, b in st.side}
    inst, meas, extra = [], [], ""
    if st.tristate:
        extra = tristate.switch_models(vdd)
    for k, c in enumerate(loads_pf):
        conn = dict(side, **{st.related_pin: "in", st.pin: f"y{k}"})
        inst.append(instance(cell, pins, conn, f"c{k}"))
        inst.append(f"C{k} y{k} 0 {c:.6g}p")
        if st.tristate:
            inst.append(tristate.pull_switch(k, st.v0, st.v1))
        for edge, ttype, _, rf in edges(st):
            td = f"{0.0 if edge == 'rise' or dc else (t2 - 0.01):.6g}n"
            tend = f"{(t2 - 0.01) if edge == 'rise' else (tstop - 0.01):.6g}n"
            if tend_at is not None and (edge == "fall" or dc):
                tend = tend_at
            vin = (th.in_rise if edge == "rise" else th.in_fall) * vdd
            tag = f"{edge[0]}{k}{suffix}"
            if ttype == "three_state_disable":     # measured in its own deck (disable_jobs)
                continue
            vout = (th.out_rise if rf == "rise" else th.out_fall) * vdd
            lo, hi = th.slew_lo * vdd, th.slew_hi * vdd
            meas.append(f"meas tran d{tag} trig v(in) val={vin:.6g} td={td} {edge}=1 "
                        f"targ v(y{k}) val={vout:.6g} td={td} {rf}=1")
            a, b = (lo, hi) if rf == "rise" else (hi, lo)
            meas.append(f"meas tran t{tag} trig v(y{k}) val={a:.6g} td={td} {rf}=1 "
                        f"targ v(y{k}) val={b:.6g} td={td} {rf}=1")
            meas.append(f"meas tran s{tag} find v(y{k}) at={tend}")
    fields = dict(cell=cell, related_pin=st.related_pin, pin=st.pin,
                  kind="/".join(sorted({e[1] for e in edges(st)})), vector=st.when or "none",
                  slew_lo=f"{th.slew_lo * 100:g}", slew_hi=f"{th.slew_hi * 100:g}", derate=f"{th.derate:g}",
                  corner=pvt.corner, vdd=vdd, temp=pvt.temp, models=kit.model_line(pvt.corner),
                  subckt=subckt.strip(), extra_models=extra, instances="\n".join(inst))
    return fields, pts, tstop, meas


def _settle_conds(target: float, eps: float, vdd: float, n: int) -> list[str]:
    """`stop when` conditions: every output y0 .. y<n-1> within eps of the level it heads for."""
    hi = target > vdd / 2
    return [f"when v(y{k}) {'gt' if hi else 'lt'} {(target - eps) if hi else (target + eps):.6g}" for k in range(n)]


def _settle_runs(kit: Kit, cell: str, st: Stim, slew_ns: float, loads_pf, pvt: PVT, th: Thresholds,
                 subckt: str, suffix: str, hold_scale: float, tstep_ps: float) -> tuple[dict, list[str], list[tuple]]:
    """The .control lines of one input slew whose last hold ends when the outputs have settled (HOLD
    "settle", a study form since the DC-start form "dc" is the default).

    The transient is the fixed plan's (same PWL, same tstop, so the same breakpoints and first step):
    the related pin rises, is held for the fixed hold, falls; ngspice then stops (`stop when`) as soon as
    the fall edge's ramp is over and every output is within SETTLE_EPS x VDD of the level it heads for,
    at the latest at the fixed plan's tstop. Every point before the stop is the fixed form's, so every
    delay and transition is too (bit for bit, tests/test_cell.py); the settle check stays (the s
    measures, 5 % of VDD: at t2 - 10 ps as before, and 1 ps before the stop).
    The first hold is not shortened: the fall-edge values depend on it beyond the outputs' settling
    (stopping it once the outputs had settled to 1e-4 VDD moved nor3_2 cell_rise by up to 3.2 %: the
    stack's internal nodes still drift; measured, bench/README.md)."""
    vdd = pvt.vdd
    f, pts, tstop, meas = _arc_parts(kit, cell, st, slew_ns, loads_pf, pvt, th, subckt, suffix=suffix,
                                     hold_scale=hold_scale, tend_at="$tend")
    ramp, t1, t2, _ = _timing_plan(slew_ns, loads_pf, th, pvt.vdd, hold_scale, kit.spec.vdd_nominal)
    eps = SETTLE_EPS * vdd
    target = _edge_targets(st, vdd)[1]
    when = " ".join(_settle_conds(target, eps, vdd, len(loads_pf)))
    runs = [f"* input slew {slew_ns:.6g} ns: ramp {ramp:.6g} ns over the full swing; the run stops once every "
            f"output is within {SETTLE_EPS:g} x VDD of its level after the fall edge (at most the fixed hold)",
            "delete all",
            f"stop when time gt {pts[4][0]:.6g} {when}",
            f"tran {tstep_ps:g}p {tstop:.6g}n",
            "rusage trantime",
            "let tend = time[length(time) - 1] - 1e-12",     # printed to 6 digits: not past the end
            'set tend = "$&tend"']
    return f, runs + meas, pts


def _dc_runs(kit: Kit, cell: str, st: Stim, slew_ns: float, loads_pf, pvt: PVT, th: Thresholds,
             subckt: str, suffix: str, hold_scale: float, tstep_ps: float) -> tuple[dict, list[tuple]]:
    """The DC-start form of one input slew (HOLD "dc", issues 19 and 22): each edge of the related pin
    is a transient of its own that starts from the DC operating point of its initial input state (rise:
    related pin low, fall: related pin high; side inputs held; `.tran` solves the operating point at
    time 0), ramps at t1 = 0.1 ns and stops (`stop when`) once the input's ramp is over (the input within
    SETTLE_EPS x VDD of its level) and every output is within SETTLE_EPS x VDD of the level it heads
    for, at the latest at t1 + ramp + the fixed hold of _timing_plan (x hold_scale). Every condition is
    a level, none a time: ngspice drops the time part of a `stop when time gt T` issued while the
    previous transient's time is past T ("would set breakpoint in the past"), which every transient
    after the first here would be. The settle check stays (the s measures, 5 % of VDD, 1 ps before the
    stop): an output that never settles runs to the cap and fails it (retry with the hold x2, x4, then
    the SettleError naming the deck). An edge without timing measures (a three-state disable edge: its
    own deck, disable_jobs) has no transient. Returns (netlist fields, [(PWL points, .control lines)]
    per transient)."""
    vdd = pvt.vdd
    f, _, _, meas = _arc_parts(kit, cell, st, slew_ns, loads_pf, pvt, th, subckt, suffix=suffix,
                               hold_scale=hold_scale, tend_at="$tend", dc=True)
    ramp, t1, tcap, _ = _timing_plan(slew_ns, loads_pf, th, vdd, hold_scale, kit.spec.vdd_nominal)
    eps = SETTLE_EPS * vdd
    out = []
    for edge, target in zip(("rise", "fall"), _edge_targets(st, vdd)):
        mine = [m for m in meas if m.split()[2][1] == edge[0]]    # d|t|s + r|f + load + suffix
        if not mine:
            continue
        v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        pts = [(0, v0), (t1 * 1e-9, v0), ((t1 + ramp) * 1e-9, v1)]
        cond = [f"when v(in) {'gt' if edge == 'rise' else 'lt'} {(vdd - eps) if edge == 'rise' else eps:.6g}"]
        cond += _settle_conds(target, eps, vdd, len(loads_pf))
        lines = [f"* input slew {slew_ns:.6g} ns, {edge} edge from the DC operating point (related pin "
                 f"{'low' if edge == 'rise' else 'high'}): ramp {ramp:.6g} ns over the full swing; the run stops "
                 f"once the ramp is over and every output is within {SETTLE_EPS:g} x VDD of its level (at most "
                 f"{tcap:.6g} ns)",
                 "delete all",
                 "stop " + " ".join(cond),
                 f"tran {tstep_ps:g}p {tcap:.6g}n",
                 "rusage trantime",
                 "let tend = time[length(time) - 1] - 1e-12",     # printed to 6 digits: not past the end
                 'set tend = "$&tend"']
        # a stop condition met at the cap's own last point leaves ngspice's pause request pending (the run
        # ends before it tests it) and the NEXT transient then pauses at its first point (measured: sky130
        # a2111oi_0 A2 vector 1000, slew 3's rise run one point long, its measures 'out of interval'); a
        # run that reached its cap is followed by a 2 ps throw-away transient that takes the request
        dummy = [f"if tend gt {(tcap - 0.005) * 1e-9:.6g}", "delete all", "tran 1p 2p", "end"]
        out.append((pts, lines + mine + dummy))
    return f, out


def arc_deck(kit: Kit, cell: str, st: Stim, slew_ns: float, loads_pf, pvt: PVT, th: Thresholds,
             subckt: str | None = None, tstep_ps: float = 30.0, hold: str | None = None) -> str:
    """One input slew in one ngspice process (the form of the naive benchmark and of the step studies;
    hold "fixed": one `.tran`, "settle" / "dc": arc_deck_multi's control loop for this one slew)."""
    subckt = subckt or kit.cell_subckt(cell)
    if (hold or HOLD) in ("settle", "dc"):
        return arc_deck_multi(kit, cell, st, [slew_ns], loads_pf, pvt, th, subckt, tstep_ps, hold=hold or HOLD)
    f, pts, tstop, meas = _arc_parts(kit, cell, st, slew_ns, loads_pf, pvt, th, subckt)
    ramp = th.ramp(slew_ns)
    return render("cell_arc", slew_ns=f"{slew_ns:.6g}", ramp_ns=f"{ramp:.6g}", pwl=pwl(pts),
                  tstep=f"{tstep_ps:g}p", tstop=f"{tstop:.6g}n", measures="\n".join(".measure" + m[4:] for m in meas),
                  **f)


def arc_deck_multi(kit: Kit, cell: str, st: Stim, slews_ns, loads_pf, pvt: PVT, th: Thresholds,
                   subckt: str | None = None, tstep_ps: float = 30.0, hold_scale: float = 1.0,
                   hold: str | None = None) -> str:
    """Several input slews in one ngspice process: the circuit is built once and, between transients,
    only the input source's PWL is altered. Measures of slew j end in `_s<j>` (pool.split_part).
    Measured bit-identical to one arc_deck per slew (tests/test_cell.py) and ~1.5x less wall time:
    ngspice start-up and model load (0.23 s) are paid once per vector instead of once per slew.
    hold (default HOLD): "dc" each edge a transient of its own from the DC operating point of its initial
    input state, stopped once settled (_dc_runs); "settle" rise and fall in one transient, the last hold
    ended when the outputs have settled (_settle_runs); "fixed" both holds of the whole _timing_plan hold."""
    subckt = subckt or kit.cell_subckt(cell)
    runs, first, pts0 = [], None, None
    for j, s in enumerate(slews_ns):
        if (hold or HOLD) in ("dc", "settle"):
            if (hold or HOLD) == "dc":
                f, parts = _dc_runs(kit, cell, st, s, loads_pf, pvt, th, subckt, f"_s{j}", hold_scale, tstep_ps)
            else:
                f, lines, pts = _settle_runs(kit, cell, st, s, loads_pf, pvt, th, subckt, f"_s{j}", hold_scale,
                                             tstep_ps)
                parts = [(pts, lines)]
            for pts, lines in parts:
                if first is None:
                    first, pts0 = f, pts
                else:
                    runs.append("alter @vin[pwl] = [ " + pwl(pts)[4:-1] + " ]")
                runs.extend(lines)
            continue
        f, pts, tstop, meas = _arc_parts(kit, cell, st, s, loads_pf, pvt, th, subckt, suffix=f"_s{j}",
                                         hold_scale=hold_scale)
        if first is None:
            first, pts0 = f, pts
        else:
            runs.append("alter @vin[pwl] = [ " + pwl(pts)[4:-1] + " ]")
        runs.append(f"* input slew {s:.6g} ns: ramp {th.ramp(s):.6g} ns over the full swing")
        runs.append(f"tran {tstep_ps:g}p {tstop:.6g}n")
        runs.append("rusage trantime")
        runs.extend(meas)
    return render("cell_arc_multi", slews_ns=" ".join(f"{s:.6g}" for s in slews_ns), pwl=pwl(pts0),
                  tstep=f"{tstep_ps:g}p", runs="\n".join(runs), **first)


# --------------------------------------------------------------------------------------------- flow
@dataclass
class CellPlan:
    """Everything needed to characterise one cell at one PVT, and its results once run."""
    cell: str
    pvt: PVT
    subckt: str
    ins: list
    outs: list
    facts: dict
    functions: dict = field(default_factory=dict)
    stims: list = field(default_factory=list)
    grids: dict = field(default_factory=dict)  # (pin, related_pin) -> (index_1, index_2, template) simulated
    fall_loads: dict = field(default_factory=dict)  # (pin, related_pin) -> fall tables' index_2 (fall_grid)
    # superset grids (ttw.char.supergrid): the kit's own grids, when `grids` holds the fine ones
    kit_grids: dict = field(default_factory=dict)
    kit_fall_loads: dict = field(default_factory=dict)


@dataclass
class CellResult:
    """What `characterise` measured for one (cell, PVT), in ns, pF and nW.

    plan: function, inputs / outputs, sensitising vectors and the kit's grids (CellPlan);
    tables: {Stim: {(timing_type, timing_sense, table): [row per slew of values per load]}}; where the
      kit's fall tables have other loads (plan.fall_loads), each row holds the rise grid's loads then
      the fall grid's (one deck for both);
    caps: {input pin: {"capacitance", "rise_capacitance", "fall_capacitance"}};
    leakage: ttw.char.leakage.leakage_model ({"cell_leakage_power", "states": [{when, power, ...}]});
    power: ttw.char.power.PowerResult (internal power, pJ) when characterise ran with power=True, else None;
    superset: with superset grids, every written table on its own grid (refine_grids): {(pin, related_pin,
      (timing_type, timing_sense, table), stim or None): (index_1, index_2, values)}; `tables` then holds the
      level-1 fine grid (plan.grids) only.
    """
    plan: CellPlan
    tables: dict
    caps: dict
    leakage: dict
    power: object = None
    superset: dict | None = None

    @property
    def cell(self) -> str:
        return self.plan.cell

    @property
    def pvt(self) -> PVT:
        return self.plan.pvt


def plan_cells(kit: Kit, cells: list[str], pvts: list[PVT], n_jobs=None, cache=None, dask=None,
               netlists: dict | None = None, facts: dict | None = None,
               points: list[tuple[str, PVT]] | None = None, superset: bool = False) -> list[CellPlan]:
    """Derive function and sensitising vectors of every (cell, PVT) by simulation.

    superset: simulate each arc on the fine grid of ttw.char.supergrid (the kit's points and every
    interval's midpoint); the builder then keeps per table the kit's points plus the midpoints a bilinear
    table needs. False: the kit's grid only (the decks of the kit grid, as before).

    netlists: {cell: subckt text} replacing the kit's netlist (extracted, faulty, or a new cell);
    facts: {cell: cell_facts-like dict (area, pg_pins, pins[pin]["timing"] grids)} for cells the
    shipped Liberty does not have (e.g. the FO4 flavour inverters).
    points: explicit (cell, PVT) pairs instead of cells x pvts."""
    plans, jobs, meta = [], [], []
    for cell, pvt in points if points is not None else [(c, p) for p in pvts for c in cells]:
        ship = shipped_for(kit, pvt)
        sub = (netlists or {}).get(cell) or kit.cell_subckt(cell)
        deck, ins, outs, vecs = function_deck(kit, cell, pvt, sub)
        cf = (facts or {}).get(cell) or libhdr.cell_facts(ship, cell)
        plans.append(CellPlan(cell, pvt, sub, ins, outs, cf))
        jobs.append(Job(f"{pvt.name}__{cell}__func", deck))
        meta.append(vecs)
    results = run_jobs(jobs, n_jobs=n_jobs, cache=cache, dask=dask, label="function")
    for pl, res, vecs in zip(plans, results, meta):
        table = truth_table(res, pl.ins, pl.outs, vecs, pl.pvt.vdd, pl.cell)
        pl.functions = functions(table, pl.ins)
        for o in pl.outs:
            check_declared(pl.cell, o, pl.ins, pl.functions[o], pl.facts["pins"].get(o, {}))
        pl.stims = derive_stims(table, pl.ins)
        if not pl.stims:
            raise RunError(f"{pl.cell} at {pl.pvt.name}: no input toggles any output")
        for st in pl.stims:
            pl.grids[(st.pin, st.related_pin)] = grid_for(pl.facts, st.pin, st.related_pin)
            fl = fall_grid(pl.facts, st.pin, st.related_pin)
            if fl is not None:
                pl.fall_loads[(st.pin, st.related_pin)] = fl
        if superset:
            pl.kit_grids, pl.kit_fall_loads = dict(pl.grids), dict(pl.fall_loads)
            pl.grids = {k: (supergrid.fine_axis(i1), supergrid.fine_axis(i2), tm) for k, (i1, i2, tm) in pl.grids.items()}
            pl.fall_loads = {k: supergrid.fine_axis(v) for k, v in pl.fall_loads.items()}
    return plans


TSTEP_PS = 30.0           # max time step of the timing decks (accuracy note in decks/cell_arc.sp)
TRISTATE_TSTEP_PS = TSTEP_PS   # three-state timing decks too: see ttw.char.tristate


#: deck-name suffix of a timing deck whose hold form is given explicitly (timing_jobs hold=)
FORM_TAG = {"fixed": "_fixedhold", "settle": "_settlestop", "dc": "_dcstart"}
SETTLE_RETRIES = (2.0, 4.0)   # hold scales tried, in turn, for a vector whose output did not settle


def timing_jobs(kit: Kit, pl: CellPlan, th: Thresholds, points=None, stims=None,
                hold_scale: float = 1.0, tag: str = "_x", disable_slews=None,
                chunk: int | None = None, hold: str | None = None) -> list[tuple]:
    """(stim, slew, loads, Job) for every stimulus (or `stims`) and input slew of the grid (or of
    `points`: {(pin, related_pin): [(slew, [loads])]}, decks named with `tag`). disable_slews: with
    points, the slews whose disable deck is run (default every slew of the points); chunk: with points,
    at most this many slews per ngspice process; hold: arc_deck_multi's (default HOLD), a form given
    here names its decks with FORM_TAG (the fixed-hold fallback's and the studies' decks do not overwrite
    the default form's deck files)."""
    out = []
    for st in (pl.stims if stims is None else stims):
        i1, i2, _ = pl.grids[(st.pin, st.related_pin)]
        # rise and fall load grids that differ (fall_grid): both sets of loads in one deck, the rise
        # tables read from the first half of the instances, the fall tables from the second (build_arcs)
        i2 = list(i2) + pl.fall_loads.get((st.pin, st.related_pin), [])
        slews_loads = points.get((st.pin, st.related_pin), []) if points else [(s, i2) for s in i1]
        groups: dict[tuple, list] = {}   # slews sharing one set of loads run in one ngspice process
        for s, loads in slews_loads:
            groups.setdefault(tuple(loads), []).append(s)
        runs = [(loads, slews) for loads, slews in groups.items()]
        if pl.kit_grids and not points:
            # superset grids: 13 slews x 13 loads in one process per vector would be the run's tail;
            # three shorter processes run side by side (the kit-grid decks stay as they were)
            runs = [(loads, slews[k:k + math.ceil(len(slews) / 3)]) for loads, slews in runs
                    for k in range(0, len(slews), math.ceil(len(slews) / 3))]
        elif points and chunk:
            runs = [(loads, slews[k:k + chunk]) for loads, slews in runs for k in range(0, len(slews), chunk)]
        for loads, slews in runs:
            deck = arc_deck_multi(kit, pl.cell, st, slews, loads, pl.pvt, th, pl.subckt,
                                  tstep_ps=TRISTATE_TSTEP_PS if st.tristate else TSTEP_PS, hold_scale=hold_scale,
                                  hold=hold)
            name = f"{pl.pvt.name}__{pl.cell}__{st.tag}__s{slews[0]:.5g}-{slews[-1]:.5g}" + (tag if points else "") \
                + (f"_n{len(loads)}" if points and chunk else "") \
                + (f"_hold{hold_scale:g}" if hold_scale != 1.0 else "") + (FORM_TAG[hold] if hold else "")
            out.extend((st, s, list(loads), Job(name, deck, j)) for j, s in enumerate(slews))
        if st.tristate and hold_scale == 1.0:
            dl = slews_loads if disable_slews is None else \
                [(s, ls) for s, ls in slews_loads if any(math.isclose(s, d, rel_tol=1e-12) for d in disable_slews)]
            if dl:
                out.extend(disable_jobs(kit, pl, th, st, dl, points is not None, tag))
    return out


class DisableJob(Job):
    """A three-state disable deck (ttw.char.tristate): one value per slew, the same at every load."""


def disable_jobs(kit: Kit, pl: CellPlan, th: Thresholds, st: Stim, slews_loads, offgrid: bool,
                 tag: str = "_x") -> list[tuple]:
    """(stim, slew, loads, DisableJob) per slew of the stimulus's disable edge (none when it has none)."""
    dis = [e for e in edges(st) if e[1] == "three_state_disable"]
    if not dis:
        return []
    (edge, _, _, rf), = dis
    pins = pl.subckt.splitlines()[0].split()[2:]
    slews = sorted({s for s, _ in slews_loads})
    loads = {s: list(ls) for s, ls in slews_loads}
    deck = tristate.disable_deck(pl.cell, pins, pl.subckt, kit.model_line(pl.pvt.corner), pl.pvt.corner,
                                 pl.pvt.vdd, pl.pvt.temp, st.related_pin, st.pin, st.side, edge,
                                 "0" if rf == "rise" else "1", slews, th)
    name = f"{pl.pvt.name}__{pl.cell}__{st.tag}__disable" + (tag if offgrid else "")
    return [(st, s, loads[s], DisableJob(name, deck, j)) for j, s in enumerate(slews)]


def timing_edges(st: Stim) -> list[tuple]:
    """The edges the timing decks measure (a disable edge has its own deck)."""
    return [e for e in edges(st) if e[1] != "three_state_disable"]


def values_of(st: Stim, loads: list, job: Job, res: dict, vdd: float, th: Thresholds) -> dict:
    """{(timing_type, sense, table): [value per load]} (ns) of one slew of a timing or disable deck."""
    if isinstance(job, DisableJob):
        (_, ttype, sense, rf), = [e for e in edges(st) if e[1] == "three_state_disable"]
        return {(ttype, sense, f"cell_{rf}"): [tristate.disable_values(res, job.name)] * len(loads)}
    return edge_values(res, timing_edges(st), len(loads), vdd, job.name, th)


def _settled(kit: Kit, pl: CellPlan, th: Thresholds, tj, res_list, n_jobs, cache, dask,
             **retry) -> dict:
    """{stim: [(slew, loads, {(ttype, sense, table): [value per load]})]} in the order of `tj`. A vector
    whose output did not settle within the hold is run again with the hold scaled by SETTLE_RETRIES in
    turn (its own decks, named _hold<scale>; `retry`: the points / tag of timing_jobs that made `tj`);
    still unsettled after the last one, the SettleError naming the deck is raised."""
    out: dict = {}
    by_stim: dict = {}
    for (st, s, loads, job), res in zip(tj, res_list):
        by_stim.setdefault(st, []).append(((st, s, loads, job), res))
    for st, items in by_stim.items():
        scales = iter(SETTLE_RETRIES)
        while True:
            try:
                out[st] = [(s, loads, values_of(st, loads, job, res, pl.pvt.vdd, th))
                           for (_, s, loads, job), res in items]
                break
            except SettleError as e:
                scale = next(scales, None)
                if scale is None:
                    raise
                _warn(f"{str(e)[:200]}; running this vector again with the hold x{scale:g}")
                tj2 = timing_jobs(kit, pl, th, stims=[st], hold_scale=scale, **retry)
                items = list(zip(tj2, run_jobs([j for *_, j in tj2], n_jobs=n_jobs, cache=cache, dask=dask,
                                               label="settle retry")))
                items += [it for it in by_stim[st] if isinstance(it[0][3], DisableJob)]   # no hold there
    return out


def _settled_values(kit: Kit, pl: CellPlan, th: Thresholds, tj, res_list, n_jobs, cache, dask) -> dict:
    """{stim: {(ttype, sense, table): [row per slew]}} of the grid's decks (see _settled)."""
    per_stim: dict = {}
    for st, items in _settled(kit, pl, th, tj, res_list, n_jobs, cache, dask).items():
        rows: dict = {}
        for _, _, vals in items:
            for key, row in vals.items():
                rows.setdefault(key, []).append(row)
        per_stim[st] = rows
    return per_stim


def _fixed_hold_fallback(kit: Kit, work: list, got: list, failed: dict, n_jobs, cache, dask) -> list:
    """Timing decks of the settle form that failed are run again in the fixed-hold form (HOLD "fixed",
    every transient to its whole hold; measured bit-identical in every delay and transition where both
    run, bench/README.md), vector by vector; `work`'s entries are replaced in place. Why: a stop condition
    met at a transient's last point (its tstop) leaves ngspice's pause request pending, and the next
    transient pauses at its first point (sky130 a2111oi_0 D1 vector 0100, its log read 2026-12-16: slew 1
    runs to its tstop with "condition met" and no pause, slew 2 stops one point long, every later measure
    'out of interval'). ngspice also ignores the time part of a `stop when time gt T ...` issued while the
    previous transient's time is past T ("would set breakpoint in the past, ignored!"; every multi-slew
    deck of this form logs it), which lets the level part alone meet the condition early. The DC-start
    form (_dc_runs) has no time condition and takes the pending request with a throw-away transient. A
    fixed-form failure is an error naming its deck."""
    k, redo = 0, []
    for w, (pl, th, tj) in enumerate(work):
        mine = [i for i in range(len(tj)) if k + i in failed]
        if mine:
            redo.append((w, pl, th, {tj[i][0] for i in mine}, failed[k + mine[0]]))
        k += len(tj)
    new = {w: timing_jobs(kit, pl, th, stims=sorted(bad, key=lambda st: st.tag), hold="fixed")
           for w, pl, th, bad, _ in redo}
    for w, pl, th, bad, err in redo:
        _warn(f"{pl.cell} at {pl.pvt.name}: {len(bad)} vector(s) whose settle-stop deck failed ({err[:160]}); "
              f"run again with the fixed hold")
    flat = [j for w in new for *_, j in new[w]]
    res = iter(run_jobs(flat, n_jobs=n_jobs, cache=cache, dask=dask, label="timing (fixed hold)"))
    fixed = {w: [next(res) for _ in new[w]] for w in new}
    # rebuild the flat result list: the failed vectors' entries leave, their fixed-hold entries come in
    out, k = [], 0
    for w, (pl, th, tj) in enumerate(work):
        part = got[k:k + len(tj)]
        k += len(tj)
        if w in new:
            bad = {e[0] for e in new[w]}
            keep = [(e, r) for e, r in zip(tj, part) if e[0] not in bad]
            tj[:] = [e for e, _ in keep] + list(new[w])
            part = [r for _, r in keep] + fixed[w]
        out += part
    return out + got[k:]


# --------------------------------------------------------------------------------------------- superset
#: slews per ngspice process of the refinement decks (slews that share one set of loads)
REFINE_CHUNK = 5


def _written_tables(pl: CellPlan, pr: tuple, per_stim: dict) -> list[tuple]:
    """(key, stim or None, [stims]) of every table written for the pin pair `pr`: the default arcs' (the
    pointwise worst over their vectors, as the builder combines them: stim None) and, for combinational
    arcs of several vectors, each vector's own (the conditional arcs)."""
    groups: dict = {}
    for st in pl.stims:
        if (st.pin, st.related_pin) == pr:
            for key in per_stim[st]:
                groups.setdefault(key, []).append(st)
    out = []
    for key, sts in groups.items():
        out.append((key, None, sts))
        if key[0] == "combinational" and len(sts) > 1:
            out += [(key, st, [st]) for st in sts]
    return out


def refine_grids(kit: Kit, plans_th: list, per_stims: list, n_jobs=None, cache=None, dask=None) -> list[dict]:
    """Superset grids beyond the first level of midpoints (ttw.char.supergrid.Refiner), for every table
    of every plan: rounds of decks (the points the tables' refiners ask for, every vector of the arc),
    until no table has a cell left to check. Returns per plan {(pin, related_pin, key, stim or None):
    (index_1, index_2, values)} (key: (timing_type, timing_sense, table); stim None: the default arc's
    table, the worst over its vectors)."""
    stores, refs = [], []
    for (pl, th), per_stim in zip(plans_th, per_stims):
        store: dict = {}        # pr -> {(slew, side, load): {stim: {key: value}}}
        ref: dict = {}
        for pr, (i1, i2, _) in pl.grids.items():
            fl = pl.fall_loads.get(pr) or []
            sides = [("r", c) for c in i2] + [("f", c) for c in fl]
            d = store.setdefault(pr, {})
            for st in [x for x in pl.stims if (x.pin, x.related_pin) == pr]:
                for key, rows in per_stim[st].items():
                    for s, row in zip(i1, rows):
                        for (sd, c), v in zip(sides, row):
                            d.setdefault((s, sd, c), {}).setdefault(st, {})[key] = v
            k1, k2, _ = pl.kit_grids[pr]
            kf = pl.kit_fall_loads.get(pr)
            for key, st, sts in _written_tables(pl, pr, per_stim):
                fall = pr in pl.fall_loads and "fall" in key[2]
                side, x2, kx2 = ("f", fl, kf) if fall else ("r", list(i2), k2)
                get = _getter(d, key, sts, side)
                ref[(pr, key, st)] = (supergrid.Refiner(list(i1), x2, [[get(s, c) for c in x2] for s in i1],
                                                        k1, kx2), side, sts)
        stores.append(store)
        refs.append(ref)
    for rnd in range(2, 2 * supergrid.MAX_LEVEL + 2):
        work = []
        for (pl, th), store, ref in zip(plans_th, stores, refs):
            want: dict = {}
            for (pr, key, st), (r, side, _) in ref.items():
                have = store[pr]
                want.setdefault(pr, set()).update((s, side, c) for s, c in r.requests() if (s, side, c) not in have)
            want = {pr: w for pr, w in want.items() if w}
            if not want:
                continue
            points, sides_of, new_slews = {}, {}, {}
            for pr, w in want.items():
                per_slew: dict = {}
                for s, sd, c in w:
                    per_slew.setdefault(s, []).append((sd, c))
                known = {s for s, _, _ in store[pr]}
                new_slews[pr] = sorted(s for s in per_slew if s not in known)
                points[pr] = []
                for s, lst in sorted(per_slew.items()):
                    lst.sort(key=lambda x: (x[0] == "f", x[1]))
                    points[pr].append((s, [c for _, c in lst]))
                    sides_of[(pr, s)] = [sd for sd, _ in lst]
            dis = sorted({s for v in new_slews.values() for s in v})
            tj = timing_jobs(kit, pl, th, points=points, tag=f"_r{rnd}", chunk=REFINE_CHUNK, disable_slews=dis)
            work.append((pl, th, store, points, sides_of, new_slews, dis, tj))
        if work:
            n_pts = sum(len(ls) for w in work for p in w[3].values() for _, ls in p)
            _warn(f"superset grids, round {rnd}: {n_pts} (slew, load) points of {sum(len(w[3]) for w in work)} "
                  f"arcs in {len({w[0].cell for w in work})} cells")
            res = iter(run_jobs([j for w in work for *_, j in w[7]], n_jobs=n_jobs, cache=cache, dask=dask,
                                label=f"superset round {rnd}"))
            for pl, th, store, points, sides_of, new_slews, dis, tj in work:
                got = _settled(kit, pl, th, tj, [next(res) for _ in tj], n_jobs, cache, dask, points=points,
                               tag=f"_r{rnd}", chunk=REFINE_CHUNK, disable_slews=dis)
                for st, items in got.items():
                    pr = (st.pin, st.related_pin)
                    for s, loads, vals in items:
                        for key, row in vals.items():
                            for sd, c, v in zip(sides_of[(pr, s)], loads, row):
                                store[pr].setdefault((s, sd, c), {}).setdefault(st, {})[key] = v
                # a disable value is measured once per slew and written to every load column (its rule,
                # ttw.char.tristate): the new points of a slew measured before take that slew's value
                for pr, pts in points.items():
                    d = store[pr]
                    for st in [x for x in pl.stims if (x.pin, x.related_pin) == pr and x.tristate]:
                        keys = {k for p in d.values() for k in p.get(st, {}) if k[0] == "three_state_disable"}
                        for key in keys:
                            for s, loads in pts:
                                if s in new_slews[pr]:
                                    continue
                                have = {p[st][key] for (s2, _, _), p in d.items() if s2 == s and key in p.get(st, {})}
                                if len(have) != 1:
                                    raise RunError(f"{pl.cell} {st.tag}: disable values at slew {s:.6g} ns differ by "
                                                   f"load or are missing: {sorted(have)}")
                                for sd, c in zip(sides_of[(pr, s)], loads):
                                    d.setdefault((s, sd, c), {}).setdefault(st, {})[key] = next(iter(have))
        busy = False
        for ref, store in zip(refs, stores):
            for (pr, key, st), (r, side, sts) in ref.items():
                if r.regions:
                    r.step(_getter(store[pr], key, sts, side))
                busy = busy or bool(r.regions)
        if not work and not busy:
            break
    else:
        raise RunError("superset grids: the refinement did not end within its level cap (a bug)")
    out = []
    for (pl, _), store, ref in zip(plans_th, stores, refs):
        tabs = {}
        for (pr, key, st), (r, side, sts) in ref.items():
            tabs[(*pr, key, st)] = r.table(_getter(store[pr], key, sts, side))
        capped = sum(r.capped for r, _, _ in ref.values())
        if capped:
            _warn(f"{pl.cell} at {pl.pvt.name}: {capped} grid cells reached the level cap "
                  f"({supergrid.MAX_LEVEL}) while still missing {100 * supergrid.TOL:g} %")
        out.append(tabs)
    return out


def _getter(d: dict, key: tuple, sts: list, side: str):
    """get(slew, load): the table `key` at a simulated point (the worst over the vectors `sts`)."""
    def get(s, c):
        p = d[(s, side, c)]
        return max(p[st][key] for st in sts)
    return get


def _warn(msg: str) -> None:
    import sys
    print(f"ttw: {msg}", file=sys.stderr, flush=True)


def characterise(kit: Kit, cells: list[str], pvts: list[PVT], n_jobs=None, cache=None, dask=None,
                 netlists: dict | None = None, facts: dict | None = None,
                 points: list[tuple[str, PVT]] | None = None, superset: bool = False,
                 power: bool = False, plans: list[CellPlan] | None = None) -> list[CellResult]:
    """Characterise cells at PVTs (or the explicit (cell, PVT) `points`); returns what was measured per
    (cell, PVT) (ttw.liberty.builder makes Liberty of it). All decks (timing, pin capacitance, leakage
    and, with power=True, the internal-power decks of ttw.char.power) go to the pool as one batch,
    longest first. plans: plan_cells' result made already (with the same superset), used as it is."""
    if plans is None:
        plans = plan_cells(kit, cells, pvts, n_jobs, cache, dask, netlists, facts, points, superset)
    work, pjobs, pw = [], [], []
    for pl in plans:
        ship = shipped_for(kit, pl.pvt)
        hdr = libhdr.header(ship)
        th = Thresholds.from_header(hdr)
        work.append((pl, th, timing_jobs(kit, pl, th)))
        pjobs.append(pincap_job(kit, pl, th))
        pw.append(_power.power_jobs(kit, pl, th, hdr, ship) if power else None)
    ljobs = [leakage_job(kit, pl.cell, pl.pvt, pl.subckt) for pl in plans]   # one DC deck per point
    jobs = [j for _, _, tj in work for *_, j in tj] + [j for _, j in pjobs] + [j for j, _ in ljobs] \
        + [j for pp in pw if pp for j in _power.jobs_of(pp)]
    got, failed = run_jobs(jobs, n_jobs=n_jobs, cache=cache, dask=dask, label="timing", partial=True)
    n_timing = sum(len(tj) for _, _, tj in work)
    # the settle form's stop-time quirk only (_fixed_hold_fallback); the DC-start form's stop has no time
    # condition, so a failed deck of it is an error naming the deck like any other
    if failed and HOLD == "settle" and all(i < n_timing for i in failed):
        got = _fixed_hold_fallback(kit, work, got, failed, n_jobs, cache, dask)
    elif failed:
        errs = list(dict.fromkeys(failed.values()))
        raise RunError(errs[0] + (f" (and {len(errs) - 1} more: " + "; ".join(errs[1:4]) + ")" if len(errs) > 1 else ""))
    results = iter(got)
    timing_res = [[next(results) for _ in tj] for _, _, tj in work]
    pin_res = [next(results) for _ in pjobs]
    leak = [leakage_model(next(results), meta, pl.pvt.vdd, j.name) for pl, (j, meta) in zip(plans, ljobs)]
    pwr = [_power.assemble(pl, pp, [next(results) for _ in _power.jobs_of(pp)]) if pp else None
           for pl, pp in zip(plans, pw)]
    per_stims = [_settled_values(kit, pl, th, tj, res_list, n_jobs, cache, dask)
                 for (pl, th, tj), res_list in zip(work, timing_res)]
    grids = refine_grids(kit, [(pl, th) for pl, th, _ in work], per_stims, n_jobs, cache, dask) if superset \
        else [None] * len(work)
    return [CellResult(pl, per_stim, pin_caps(pres, sides, pl.pvt.vdd), lk, pr, g)
            for (pl, th, tj), per_stim, (sides, pj), pres, lk, pr, g in zip(work, per_stims, pjobs, pin_res, leak, pwr,
                                                                            grids)]


DEFAULT_CELLS = list(kit_spec("sky130A").sample_cells)
