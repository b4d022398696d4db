"""Sequential cells (flip-flops, latches): structure by simulation, clock-to-output and constraint arcs.

Stages (issue 20, first landing step; method and measured figures in reports/seq_tt.md):

  structure_job     one transient (ttw/decks/seq_func.sp) over an Eulerian walk of every single-input
                    change from every input state (twice) plus a seeded random walk; every output
                    sampled before each change. `classify` then says: combinational (each output a
                    function of the present inputs: the cell goes to ttw.char.comb), or a flip-flop /
                    latch: clock pin and active edge (enable pin and transparent level), next_state
                    (data_in), asynchronous clear / preset pins and their active level. No kit fact
                    is used; `check_declared` then requires equivalence with the kit's ff / latch
                    group (each expression over every input vector; never copied).
  c2q decks         (ttw/decks/seq_c2q.sp) rising_edge / falling_edge clock -> Q, clear / preset -> Q,
                    a latch's D -> Q: one instance per load, one transient per related-pin slew (the
                    related pin's PWL altered between them), on the kit's own del grid of the arc.
  search decks      (ttw/decks/seq_search.sp) setup / hold / recovery / removal / min_pulse_width: every
                    table point ("probe") searches its own variable x (a data or asynchronous edge time,
                    or a pulse width) inside one ngspice .control loop, within a bracket of 3.0-3.5 ns:
                    a transient at the generous end (reference delay d_ref), a first point predicted from
                    the table's neighbours already measured in the deck (`predictors`), steps of growing
                    size away from it until the other side is met, then safeguarded regula falsi on the
                    pass margin down to a bracket <= TOL_PS (1 ps) whose two ends were simulated
                    (`_search_control`; the bisection of issue 20, 15 transients a point, is kept as
                    SEARCH = "bisect"). The probes of one table run one after the other in one process
                    and one instance (`alter` of the PWLs and the load between them), in table order;
                    small tables share a deck (PROBES_PER_DECK).
                    Criterion: the kit's `violation_delay_degrade_pct` (10 on every sky130 hd group): pass
                    <=> Q has crossed 50 % at t_ref + (1 + 0.10) d_ref and still holds the new value at
                    the final check (12.5 ns); "stay" probes (removal, a latch's hold): Q never goes
                    past 50 % towards the other rail. The answer is the passing end of the final bracket
                    (conservative, within 1 ps of the boundary).

min_pulse_width: measured like the other constraints, on the pulse width between the 50 % crossings
(a pulse narrower than its own edges' full ramp is a clipped triangle). The raw value is kept in the
result (`SeqResult.raw_mpw`); what the Liberty carries is max(raw, slew*derate/(hi-lo)), the full ramp
time of the pulse's edges, which is the kit's convention (its 0.5 and 1.5 ns columns are exactly
0.8333 and 2.5 ns on every sky130 hd flop and latch): ttw.liberty.builder writes it so and says so in
a comment of the timing group.

Second step (reports/seq_tt.md): Q_N (the complement output; its arcs are Q's mirrored), preset, clear
and preset together (clear_preset_var, the dominant pin's release tables, non_seq_setup / _hold),
next_state functions of several pins and IQ (scan, enable; constraints under every sensitising vector,
the largest kept), transparent-low latches, two-input latch_posedge clock gates (statetable), constraint
templates with the constrained pin's slew first (sg13g2), a timeline stretched for ramps over 2.5 ns.
Anything else is an error naming the cell, never a guess. Leakage of sequential cells is not written yet (the DC operating point of a storage loop is not
defined by the inputs alone).
"""
from __future__ import annotations

import itertools
import math
import random
import re
from dataclasses import dataclass, field

from ..decks import pwl as _pwl_s, render
from ..errors import KitError, RunError, TTWError
from ..kit import Kit, libhdr
from ..kit.logic import eval_function
from ..kit.netlist import instance, netlist_io
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..measure.charge import pin_caps
from ..measure.seq import c2q_tables, samples, search_values
from ..run.pool import Job, run_jobs
from .pincap import pincap_deck

# ------------------------------------------------------------------------------------------ constants
TSTEP_PS = 30.0        # max step of the c2q and search decks: the six 0.01 ns dfxtp_1 probes are
                       # bit-identical at 30, 10 and 2 ps; over 186 probes 30 vs 10 ps: 183 within
                       # 1 ps, worst 1.66 ps (prototype measurement, reports/seq_tt.md)
SEARCH_TSTEP_PS = TSTEP_PS   # max step of the search decks
FUNC_TSTEP_PS = 20.0   # print step of the structure deck; its max step is FUNC_TMAX_PS
FUNC_TMAX_PS = 300.0   # the structure deck reads logic levels only (ttw.measure.seq.samples: 10 / 40-60 / 90 %
                       # bands), at ngspice's default tolerances: measured against 20 ps and reltol=3e-5 on
                       # dfrtp_1 (97 samples) and sdfbbn_1 (4610): the same level at every sample, largest
                       # difference 30 mV; CPU 4.0x / 5.5x less (3.0 -> 0.75 s, 140 -> 25 s)
TOL_PS = 1.0           # search: final bracket <= 1 ps
SEARCH = "secant"      # constraint search: "secant" (safeguarded regula falsi on the pass margin, issue 22) or
                       # "bisect" (the form before it, kept for studies); both: the passing end of a final
                       # bracket <= TOL_PS whose two ends were simulated
SECANT_NUDGE = 0.4     # x TOL_PS: how far a regula-falsi point is moved towards the end not updated last
PAR_STEP_PS = 8.0      # first step away from a predicted first point (ttw.char.seq.predictors): 'par'
NEAR_STEP_PS = 64.0    # 'near' (128: the same count on dfxtp_1 + dfrtp_1)
VEC_STEP_PS = 16.0     # 'vec'
COLD_STEP_PS = 64.0    # a table's first point (from the probe's x_guess: 0, the clock edge; pulse widths
MPW_GUESS_NS = 0.1     # 0.1 ns: sky130 hd raw widths 0.08-0.26 ns at tt)
LOAD_PF = 0.0017       # Q load of the constraint probes (about one hd input); dfxtp_1 setup rise:
                       # 0.0005 pF moves answers by +0.0..+0.9 ps, 0.01 pF by -2.5..-6.8 ps
PROBES_PER_DECK = 9    # probes run one after the other in one ngspice process: one table each (a sky130
                       # 3x3), small tables together up to this count (a larger table is one deck)
PERIOD = 8.0           # ns, clock period of the c2q decks
T_INIT = 1.5           # ns: first clock edge (captures the initial state); inactive again at T_INIT + 3
T_CLK2 = 9.0           # ns: the measured clock edge of a probe
T_END = 12.5           # ns: final-value check of a probe
RAMP_FIT = 2.5         # ns: the longest full ramp the timeline above holds (sky130's 1.5 ns slew / 0.6);
_S = 1.0               # a kit with longer ramps (sg13g2: 2.5074 ns slews, 4.18 ns ramps) stretches every
#                        time and bracket of the stimuli by _S = ramp / RAMP_FIT (timeline(), ramps kept)
_BASE = (PERIOD, T_INIT, T_CLK2, T_END)


def _t(x: float) -> float:
    """A time or bracket of the stimulus timeline, stretched by the current scale (1.0 for sky130)."""
    return x * _S


class timeline:
    """Context: the stimulus timeline stretched to hold ramps up to `ramp` ns (never shrunk)."""
    def __init__(self, ramp: float):
        self.s = max(1.0, ramp / RAMP_FIT)

    def __enter__(self):
        global _S, PERIOD, T_INIT, T_CLK2, T_END
        _S = self.s
        PERIOD, T_INIT, T_CLK2, T_END = (x * self.s for x in _BASE)
        return self

    def __exit__(self, *exc):
        global _S, PERIOD, T_INIT, T_CLK2, T_END
        _S = 1.0
        PERIOD, T_INIT, T_CLK2, T_END = _BASE
WALK_STEP = 3.0        # ns between input changes of the structure deck
WALK_SLEW = 0.05       # ns
RANDOM_CHANGES = 16    # per input, after the Euler walks


def fnum(x: float) -> str:
    return f"{x:.10g}"


def pwl(points) -> str:
    """(ns, V) points -> pwl(...) in seconds."""
    return _pwl_s([(t * 1e-9, v) for t, v in points])


def _vec(points) -> str:
    return " ".join(f"{fnum(t * 1e-9)} {fnum(v)}" for t, v in points)


def edge(t50: float, ramp: float, v0: float, v1: float):
    return [(t50 - ramp / 2, v0), (t50 + ramp / 2, v1)]


def wave(level0: float, edges, t0: float = 0.0):
    """A PWL from a start level and (t50, ramp, v_to) edges (ns, V); overlapping edges are an error."""
    pts = [(t0, level0)]
    v = level0
    for t50, r, v1 in edges:
        if t50 - r / 2 <= pts[-1][0]:
            raise TTWError(f"stimulus edges overlap at {t50} ns")
        pts += edge(t50, r, v, v1)
        v = v1
    return pts


def _node(pin: str) -> str:
    return f"n_{pin.lower()}"


# ------------------------------------------------------------------------------------------ structure
@dataclass(frozen=True)
class Structure:
    """What the structure deck found. kind 'ff' (clock: active edge 'rising' | 'falling') or 'latch'
    (clock = enable pin, active: transparent level 'rising' = high | 'falling' = low); data: the
    next_state / data_in pin (the first data pin when next_state is a function of several);
    next_state: that function (Liberty syntax over the data pins and IQ) or None (= data);
    clear / preset: (pin, active level 0 | 1) or None; clear_preset: (IQ, IQN) when both are active
    ('L' / 'H'), else None; out: the output pin (function IQ), out_n: the complementary output
    (function IQN) or None."""
    kind: str
    clock: str
    active: str
    data: str
    out: str
    clear: tuple | None = None
    preset: tuple | None = None
    out_n: str | None = None
    next_state: str | None = None
    clear_preset: tuple | None = None

    @property
    def rising(self) -> bool:
        return self.active == "rising"

    @property
    def data_pins(self) -> list[str]:
        """The input pins next_state depends on, in order of appearance."""
        if not self.next_state:
            return [self.data]
        out = []
        for n in re.findall(r"[A-Za-z_]\w*", self.next_state):
            if n not in ("IQ", "IQN") and n not in out:
                out.append(n)
        return out

    def next_value(self, assign: dict, iq: int) -> int:
        """next_state on an assignment of the data pins and the present state."""
        return eval_function(self.next_state or self.data, {**assign, "IQ": iq, "IQN": 1 - iq})

    def init_levels(self, q: int, near: dict | None = None) -> dict:
        """An assignment of the data pins whose next_state is q whatever the present state, the
        closest to `near` (fewest differing pins; ties: the first in binary order)."""
        dp = self.data_pins
        near = near or {p: 0 for p in dp}
        best = None
        for v in itertools.product((0, 1), repeat=len(dp)):
            a = dict(zip(dp, v))
            if self.next_value(a, 0) == q and self.next_value(a, 1) == q:
                d = sum(a[p] != near.get(p, 0) for p in dp)
                if best is None or d < best[0]:
                    best = (d, a)
        if best is None:
            raise TTWError(f"no data-pin assignment of next_state '{self.next_state}' gives {q} whatever the state")
        return best[1]

    def init_pair(self) -> tuple[dict, dict]:
        """(levels that capture 0, levels that capture 1), the second nearest the first."""
        a0 = self.init_levels(0)
        return a0, self.init_levels(1, a0)

    def sens_vectors(self, pin: str, kind: str, rise: bool) -> list[tuple[dict, int, str]]:
        """The (other data pins' levels, present state q0, mode) under which `pin` moving 0 -> 1 (rise)
        or 1 -> 0 matters at the active edge. 'delay' vectors: Q must move: setup: the old value keeps
        q0, the new one gives !q0; hold: the old value (at the edge) gives !q0, the new one keeps q0.
        Only where a pin has none (an enable falling: the new value holds the state) the 'stay' vectors:
        Q must not move: setup: the new value keeps q0, the old one would change it; hold: the old
        value keeps q0, the new one would change it."""
        a, b = (0, 1) if rise else (1, 0)
        others = [p for p in self.data_pins if p != pin]
        delay, stay = [], []
        for v in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, v))
            for q0 in (0, 1):
                fa = self.next_value({**side, pin: a}, q0)
                fb = self.next_value({**side, pin: b}, q0)
                moves = (fa == q0 and fb != q0) if kind == "setup" else (fa != q0 and fb == q0)
                holds = (fa != q0 and fb == q0) if kind == "setup" else (fa == q0 and fb != q0)
                if moves:
                    delay.append((side, q0, "delay"))
                elif holds:
                    stay.append((side, q0, "stay"))
        return delay or stay

    def gating(self) -> dict:
        """A clock gate (kind 'icg': a latch of the enable (or of enable | test enable) transparent while
        the clock is low, ANDed with the clock): clock_gating_integrated_cell (latch_posedge, or
        latch_posedge_precontrol with a test pin before the latch), the statetable (inputs, internal node,
        table) and the output's state_function, written as the kits declare gates."""
        if self.kind != "icg":
            raise TTWError(f"{self.out}: not a clock gate")
        c, G = self.clock, self.data_pins
        if len(G) == 1:
            return {"type": "latch_posedge", "statetable": (f"{c} {G[0]}", "IQ",
                                                            "L L : - : L, L H : - : H, H - : - : N"),
                    "state_function": f"{c} & IQ"}
        rows = []
        for v in itertools.product((0, 1), repeat=len(G)):
            e = self.next_value(dict(zip(G, v)), 0)
            rows.append("L " + " ".join("LH"[b] for b in v) + f" : - : {'LH'[e]}")
        rows.append("H " + " ".join("-" for _ in G) + " : - : N")
        return {"type": "latch_posedge_precontrol", "statetable": (" ".join([c] + G), "IQ", ", ".join(rows)),
                "state_function": f"{c} & IQ"}

    def expressions(self) -> dict[str, str]:
        """Liberty ff / latch attributes (function strings over the input pins)."""
        if self.kind == "icg":
            return {}
        clk = self.clock if self.rising else f"!{self.clock}"
        d = {"clocked_on": clk, "next_state": self.next_state or self.data} if self.kind == "ff" else \
            {"enable": clk, "data_in": self.data}
        for k in ("clear", "preset"):
            v = getattr(self, k)
            if v:
                d[k] = v[0] if v[1] else f"!{v[0]}"
        if self.clear_preset:
            d["clear_preset_var1"] = self.clear_preset[0]
            if self.clear_preset[1]:
                d["clear_preset_var2"] = self.clear_preset[1]
        return d

    def held(self, vdd: float) -> dict:
        """The asynchronous pins held inactive (PWL points) for the synchronous stimuli."""
        out = {}
        for v in (self.clear, self.preset):
            if v:
                out[v[0]] = [(0.0, 0.0 if v[1] else vdd)]
        return out

    def others_held(self, pin: str, vdd: float) -> dict:
        """The asynchronous pins other than `pin` held inactive."""
        return {k: v for k, v in self.held(vdd).items() if k != pin}

    @property
    def dominant(self) -> str | None:
        """With both clear and preset: the one whose value Q takes while both are active."""
        if not (self.clear and self.preset and self.clear_preset):
            return None
        return "preset" if self.clear_preset[0] == "H" else "clear"

    def data_held(self, vdd: float, q: int) -> dict:
        """The data pins held at levels that capture q (PWL points)."""
        a = self.init_pair()[q]
        return {p: [(0.0, vdd * x)] for p, x in a.items()}


def euler_walk(n: int) -> list[tuple[int, int]]:
    """Directed Eulerian circuit over the n-cube from state 0: every single-bit change from every state
    exactly once. [(bit changed, new state)]."""
    used = set()
    nxt_of = {s: [s ^ (1 << b) for b in range(n)] for s in range(1 << n)}
    stack, path = [0], []
    while stack:
        s = stack[-1]
        nxt = [t for t in nxt_of[s] if (s, t) not in used]
        if nxt:
            used.add((s, nxt[0]))
            stack.append(nxt[0])
        else:
            path.append(stack.pop())
    path.reverse()
    return [((a ^ b).bit_length() - 1, b) for a, b in zip(path, path[1:])]


def walk_events(ins: list[str], vdd: float, th: Thresholds, repeat: int = 2, seed: int = 1, more: int = 1):
    """(events [(t50 ns, pin, new value, state)], {pin: PWL points}, tstop ns) of the structure deck.
    seed / more: the random part's seed and length factor (a second deck where the first left a
    combination unseen: derive_structures)."""
    rnd = random.Random(seed)
    walk = euler_walk(len(ins)) * repeat
    st = walk[-1][1] if walk else 0
    # histories the walk misses (a stored 1 with D = 0, ...); 16 times as many beyond three inputs, so
    # that a next state of several pins is seen at every (pins, present state) combination
    for _ in range(RANDOM_CHANGES * len(ins) * (1 if len(ins) <= 3 else 16) * more):
        b = rnd.randrange(len(ins))
        st ^= 1 << b
        walk.append((b, st))
    r = th.ramp(WALK_SLEW)
    t = 1.0
    waves = {p: [(0.0, 0.0)] for p in ins}
    events = []
    for b, s in walk:
        p = ins[b]
        v1 = vdd if (s >> b) & 1 else 0.0
        waves[p] += edge(t, r, vdd - v1, v1)
        events.append((t, p, int(v1 > 0), s))
        t += WALK_STEP
    return events, waves, t


def structure_job(kit: Kit, cell: str, pvt: PVT, th: Thresholds, subckt: str, seed: int = 1,
                  precise: bool = False) -> tuple[Job, dict]:
    """The structure deck of one (cell, PVT) and what `classify` needs besides its result. seed > 1: a
    second walk (another seed, twice the random changes). precise: the form before issue 22's speed-up
    (reltol 3e-5, max step FUNC_TSTEP_PS), run where the default-tolerance deck fails (derive_structures)."""
    ins, outs = netlist_io(subckt)
    if not ins or not outs:
        raise KitError(f"{cell}: no inputs or no outputs in its netlist")
    events, waves, tstop = walk_events(ins, pvt.vdd, th, seed=seed, more=1 if seed == 1 else 2)
    pins = subckt.splitlines()[0].split()[2:]
    conn = {p: _node(p) for p in ins}
    conn.update({o: f"y_{o.lower()}" for o in outs})
    inst = [instance(cell, pins, conn, "f")]
    for o in outs:
        inst += [f"R_{o} y_{o.lower()} mid 100k", f"C_{o} y_{o.lower()} 0 0.002p"]
    src = [f"V_{p} {_node(p)} 0 {pwl(w)}" for p, w in waves.items()]
    r = th.ramp(WALK_SLEW)
    meas = []
    for k, e in enumerate(events + [(tstop + r / 2 - 0.03, None, None, None)]):
        for o in outs:
            meas.append(f"meas tran q{k}_{o.lower()} find v(y_{o.lower()}) at={fnum((e[0] - r / 2 - 0.02) * 1e-9)}")
    deck = render("seq_func", cell=cell, inputs=" ".join(ins), corner=pvt.corner, vdd=fnum(pvt.vdd),
                  vmid=fnum(pvt.vdd / 2), temp=fnum(pvt.temp), models=kit.model_line(pvt.corner),
                  subckt=subckt.strip(), sources="\n".join(src), instances="\n".join(inst),
                  tstep=f"{FUNC_TSTEP_PS:g}p", tstop=f"{fnum(tstop)}n",
                  tmax=f"{FUNC_TSTEP_PS if precise else FUNC_TMAX_PS:g}p", measures="\n".join(meas))
    if precise:
        deck = deck.replace("\n.control\n", "\n.option reltol=3e-5\n.control\n", 1)
    return Job(f"{pvt.name}__{cell}__structure" + ("" if seed == 1 else f"{seed}") + ("_precise" if precise else ""),
               deck), {"ins": ins, "outs": outs, "events": events}


def _structure_runs(kit: Kit, specs: list[tuple], n_jobs, cache, dask, label: str) -> list[tuple[dict, dict, Job]]:
    """Run structure decks ((cell, pvt, th, subckt, seed) each); [(result, meta, job)] in order. A deck that
    fails at ngspice's default tolerances (seen: sg13g2 sdfrbpq_1's second walk at fast_1p32V_m40C,
    "timestep too small" at 4.9 us) runs again in the precise form; only its failure is an error."""
    made = [structure_job(kit, c, p, th, sub, seed=sd) for c, p, th, sub, sd in specs]
    res, failed = run_jobs([j for j, _ in made], n_jobs=n_jobs, cache=cache, dask=dask, label=label,
                           partial=True)
    if failed:
        again = [structure_job(kit, *specs[i][:4], seed=specs[i][4], precise=True) for i in sorted(failed)]
        res2 = run_jobs([j for j, _ in again], n_jobs=n_jobs, cache=cache, dask=dask, label=label + " (precise)")
        for i, (j, m), r in zip(sorted(failed), again, res2):
            made[i], res[i] = (j, m), r
    return [(r, m, j) for r, (j, m) in zip(res, made)]


def _rows(levels: list, events, ins) -> list[dict]:
    """One row per input change: the state before / after, Q before (q0) and after (q1). A None event
    joins two structure decks' samples (classify: a second walk) and gives no row."""
    rows = []
    for k, ev in enumerate(events):
        if ev is None or levels[k] is None:
            continue
        t, pin, val, s = ev
        prev = s ^ (1 << ins.index(pin))
        rows.append(dict(pin=pin, to=val, before={p: (prev >> i) & 1 for i, p in enumerate(ins)},
                         after={p: (s >> i) & 1 for i, p in enumerate(ins)}, q0=levels[k], q1=levels[k + 1]))
    return rows


def is_combinational(levels: list, events, ins) -> bool:
    """Each sample after a change is a function of the present inputs (no state)."""
    seen: dict = {}
    for r in _rows(levels, events, ins):
        key = tuple(r["after"][p] for p in ins)
        if seen.setdefault(key, r["q1"]) != r["q1"]:
            return False
    return True


def infer(levels: list, events, ins: list[str]) -> dict:
    """Hypotheses tested on the samples of one output (levels '0' / '1'):
    forcing: (pin, level) such that Q == c whenever pin == level, and some change of the pin to that
      level moved Q to c (not a coincidence of the walk);
    flip-flop (clock c, data d, edge e): outside forcing, Q changes only at c -> e and then equals d;
    latch (enable c, data d, level L): Q == d whenever c == L, Q holds otherwise.
    Returns {"forcing": [(pin, level, q)], "candidates": [dict]}."""
    # the DC state of a storage loop may sit at mid-supply, and a simulated loop stays there until an input
    # change forces it: every sample before the first logic level is unknown (sky130 dlxtp_1 at
    # ss_n40C_1v28: Q at 0.4997 VDD for the walk's first three samples, GATE closed)
    k0 = next((k for k, x in enumerate(levels) if x in ("0", "1")), len(levels))
    levels = [None] * k0 + list(levels[k0:])
    if "Z" in levels:
        raise RunError("output goes to high impedance in a cell with state: not supported")
    q = [None if x is None else int(x) for x in levels]
    rows = _rows(q, events, ins)
    forcing, rank = _forcing(rows, ins)
    free, cands = _candidates(rows, ins, forcing)
    if not cands and forcing:
        # a data pin can look forcing when the walk never held the other state against it (dlrtp_1: D = 0
        # was always seen with Q = 0, because Q = 1 was never held while D fell with GATE closed), and a
        # second-round pin can look forcing only under it (dlrtn_1: GATE_N = 0 with D = 1): the forcing
        # rounds again with one pin barred at a time, keeping the reading in which that very pin is the one
        # explanation's data (the structure is then checked against the kit's declaration, check_declared)
        for p in dict.fromkeys(x for x, _ in forcing):
            f2, r2 = _forcing(rows, ins, barred={p})
            fr2, c2 = _candidates(rows, ins, f2)
            if len(c2) == 1 and c2[0]["data"] == p:
                forcing, rank, free, cands = f2, r2, fr2, c2
                break
    both = None        # Q while every forcing pin is active (None: not seen or fewer than two pins)
    if len(forcing) == 2:
        qs = {r["q1"] for r in rows if all(r["after"][p] == L for (p, L) in forcing)}
        both = qs.pop() if len(qs) == 1 else None
    return {"forcing": [(p, L, c) for (p, L), c in forcing.items()], "candidates": cands, "rank": rank,
            "both": both}


def _forcing(rows: list, ins: list[str], barred: set = frozenset()) -> tuple[dict, dict]:
    """({(pin, level): q}, {(pin, level): round}) of the pins that force Q (see infer); `barred` pins are
    never taken as forcing."""
    forcing: dict = {}
    rank: dict = {}
    # round 1: pins that force Q whatever the others; round 2: pins that force it while no round-1 pin
    # is active (a clear under a dominant preset: both active, the round-1 pin wins)
    for rnd in (1, 2):
        pool = [r for r in rows if not any(r["after"][p] == L for (p, L) in forcing)]
        new = {}
        for p in ins:
            if p in barred or any(p == fp_ for fp_, _ in forcing):
                continue
            for L in (0, 1):
                qs = {r["q1"] for r in pool if r["after"][p] == L}
                if len(qs) != 1:
                    continue
                c = qs.pop()
                if any(r["pin"] == p and r["to"] == L and r["q0"] != c for r in pool):
                    new[(p, L)] = c
        if rnd == 2 and not forcing:
            break
        forcing.update(new)
        rank.update({k: rnd for k in new})
    return forcing, rank


def _candidates(rows: list, ins: list[str], forcing: dict) -> tuple[list, list]:
    """(rows outside forcing, flip-flop / latch hypotheses that explain them): see infer."""
    free = [r for r in rows if not any(r["after"][p] == L for (p, L) in forcing)]
    cands = []
    fp = {p for p, _ in forcing}
    for c in ins:
        for d in ins:
            if c == d or c in fp or d in fp:
                continue
            for e in (1, 0):
                ok, moved = True, False
                for r in free:
                    if r["pin"] == c and r["to"] == e:
                        ok &= r["q1"] == r["after"][d]
                    elif r["q1"] != r["q0"]:
                        ok = False
                    moved |= r["q1"] != r["q0"]
                if ok and moved:
                    cands.append(dict(kind="ff", clock=c, active="rising" if e else "falling", data=d))
            for L in (1, 0):
                ok, seen = True, False
                for r in free:
                    if r["after"][c] == L:
                        seen = True
                        ok &= r["q1"] == r["after"][d]
                    else:
                        ok &= r["q1"] == r["q0"]
                if ok and seen:
                    cands.append(dict(kind="latch", clock=c, active="rising" if L else "falling", data=d))
    if not any(c["kind"] == "ff" for c in cands):
        cands += ff_functions(free, ins, fp)
    return free, cands


def ff_functions(free: list[dict], ins: list[str], fp: set) -> list[dict]:
    """Flip-flops whose next state is a function of several pins (and the present state IQ): outside
    forcing, Q changes only at c -> e, and the value after it is one function of the other pins and
    the value before it (every combination of them seen, else no explanation is claimed)."""
    from .comb import sop
    out = []
    for c in ins:
        if c in fp:
            continue
        others = [p for p in ins if p != c and p not in fp]
        for e in (1, 0):
            tab, ok, moved = {}, True, False
            for r in free:
                if r["pin"] == c and r["to"] == e:
                    key = tuple(r["after"][p] for p in others) + (r["q0"],)
                    ok &= tab.setdefault(key, r["q1"]) == r["q1"]
                elif r["q1"] != r["q0"]:
                    ok = False
                moved |= r["q1"] != r["q0"]
            if not (ok and moved) or len(tab) < 2 ** (len(others) + 1):
                continue
            names = others + ["IQ"]
            dep = [n for i, n in enumerate(names)
                   if any(tab[k] != tab[k[:i] + (1 - k[i],) + k[i + 1:]] for k in tab)]
            if not [n for n in dep if n != "IQ"]:
                continue
            ns = sop(names, [k for k, v in tab.items() if v])
            first = next(n for n in names if n in dep and n != "IQ")
            out.append(dict(kind="ff", clock=c, active="rising" if e else "falling", data=first, next_state=ns))
    return out


def classify(cell: str, res: dict, meta: dict, vdd: float, deck: str, more: tuple = ()) -> Structure | None:
    """None for a combinational cell, else its Structure; an error naming the cell for a state-holding
    cell whose structure is not (yet) one of the supported kinds. more: (result, meta) of further
    structure decks of the same cell, whose samples are read as a continuation (a None event between)."""
    ins, outs, events = meta["ins"], meta["outs"], list(meta["events"])
    lv = samples(res["meas"], len(events) + 1, outs, vdd, deck)
    for r2, m2 in more:
        l2 = samples(r2["meas"], len(m2["events"]) + 1, outs, vdd, deck)
        l2 = {o: [None if v[0] == "Z" else v[0]] + v[1:] for o, v in l2.items()}   # its DC start, as infer's
        events += [None] + list(m2["events"])
        lv = {o: lv[o] + l2[o] for o in outs}
    state = [o for o in outs if not is_combinational(lv[o], events, ins)]
    if not state:
        return None
    if len(outs) > 2 or len(state) != len(outs):
        raise TTWError(f"{cell}: a sequential cell with outputs {' '.join(outs)} ({' '.join(state)} holding state): "
                       f"supported: Q, or Q and its complement Q_N (issue 20)")
    infs = {o: infer(lv[o], events, ins) for o in outs}
    expl = [o for o in outs if len(infs[o]["candidates"]) == 1]
    if len(outs) == 2:
        a, b = outs
        # (a DC start with the storage loop at mid-supply reads "Z" on both: not a logic level, not compared)
        if any(x in ("0", "1") and x == y for x, y in zip(lv[a], lv[b])):
            raise TTWError(f"{cell}: outputs {a} and {b} are not complements in the structure deck {deck}")
        # both describe the state; the output whose next state has fewer negated pins is IQ
        expl.sort(key=lambda x: _negations(infs[x]["candidates"][0]))
        expl = expl[:1]
    if not expl and len(outs) == 1:
        gates = infer_gate(lv[outs[0]], events, ins)
        if len(gates) == 1:
            c = gates[0]
            return Structure("icg", c["clock"], c["active"], c["data"], outs[0], next_state=c["next_state"])
    if len(expl) != 1:
        o = outs[0]
        raise TTWError(f"{cell}: the structure deck {deck} gives {len(infs[o]['candidates'])} flip-flop / latch "
                       f"explanations of {o} ({infs[o]['candidates']}); supported: one clock, next_state of the "
                       f"other pins, clear / preset pins")
    o = expl[0]
    out_n = next((x for x in outs if x != o), None)
    inf = infs[o]
    cands = inf["candidates"]
    clear = [(p, L) for p, L, c in inf["forcing"] if c == 0]
    preset = [(p, L) for p, L, c in inf["forcing"] if c == 1]
    if len(clear) > 1 or len(preset) > 1:
        raise TTWError(f"{cell}: asynchronous pins {inf['forcing']}: one clear and one preset pin at most are "
                       f"supported (issue 20)")
    cp = None
    if clear and preset:       # both active: what Q (and Q_N) read, as clear_preset_var1 / 2
        hl = {0: "L", 1: "H"}
        qn = infs[out_n]["both"] if out_n else None
        if inf["both"] is None or (out_n and qn is None):
            raise TTWError(f"{cell}: clear and preset were never seen active together in {deck}")
        cp = (hl[inf["both"]], hl[qn] if out_n else None)
    c = cands[0]
    return Structure(c["kind"], c["clock"], c["active"], c["data"], o,
                     clear[0] if clear else None, preset[0] if preset else None, out_n, c.get("next_state"), cp)


def infer_gate(levels: list, events, ins: list[str]) -> list[dict]:
    """Clock-gate hypotheses (clock c, enables G): a latch of E = OR of the pins G, transparent while c is
    low, and the output = c AND the latch, on every sample; both a gated and a passed clock-high phase
    seen. G is every input but the clock: one pin (latch_posedge) or, with a scan / test enable beside it,
    two (latch_posedge_precontrol: E = GATE | SCE, the kits' statetables). Each hypothesis gives the OR;
    which pin is the enable and which the test pin is not electrical (the OR is symmetric): the kit's
    clock_gate_enable_pin names it (Structure.data), the function is measured."""
    q = [None if x in (None, "Z") else int(x) for x in levels]
    rows = _rows(q, events, ins)
    out = []
    for c in ins:
        G = [g for g in ins if g != c]
        if not G or len(G) > 2:
            continue
        m, ok, gated, passed = None, True, False, False
        for r in rows:
            a = r["after"]
            if a[c] == 0:
                m = int(any(a[g] for g in G))
            if m is None or r["q1"] is None:
                continue
            if (a[c] & m) != r["q1"]:
                ok = False
                break
            gated |= a[c] == 1 and m == 0
            passed |= a[c] == 1 and m == 1
        if ok and gated and passed:
            out.append(dict(kind="icg", clock=c, active="rising", data=G[0],
                            next_state=None if len(G) == 1 else " | ".join(G)))
    return out


def _negations(cand: dict) -> int:
    ns = cand.get("next_state")
    return ns.count("!") if ns else 0


def derive_structures(kit: Kit, points: list[tuple[str, PVT]], netlists: dict | None = None, n_jobs=None,
                      cache=None, dask=None) -> dict:
    """{(cell, PVT name): Structure or None (combinational)} by one structure deck per point."""
    specs = []
    for cell, pvt in points:
        th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
        specs.append((cell, pvt, th, (netlists or {}).get(cell) or kit.cell_subckt(cell), 1))
    runs = _structure_runs(kit, specs, n_jobs, cache, dask, "structure")
    from ..run.runner import deck_dir
    out, again = {}, []
    for (cell, pvt), (r, m, j) in zip(points, runs):
        try:
            out[(cell, pvt.name)] = classify(cell, r, m, pvt.vdd, str(deck_dir() / f"{j.name}.sp"))
        except TTWError as e:
            if "explanations" not in str(e):
                raise
            again.append((cell, pvt, r, m, j))
    if again:
        # the walk left a (pins, state) combination unseen (sky130 sdfrtp_1: 14 of the 16 of D, SCD, SCE and
        # the state at the clock edge): a second walk (seed 2, twice the random changes), read together
        specs2 = []
        for cell, pvt, _, _, _ in again:
            th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
            specs2.append((cell, pvt, th, (netlists or {}).get(cell) or kit.cell_subckt(cell), 2))
        runs2 = _structure_runs(kit, specs2, n_jobs, cache, dask, "structure (2nd walk)")
        for (cell, pvt, r, m, j), (r2, m2, j2) in zip(again, runs2):
            out[(cell, pvt.name)] = classify(cell, r, m, pvt.vdd, f"{deck_dir() / j.name}.sp + {j2.name}.sp",
                                             more=((r2, m2),))
    return out


def check_declared(cell: str, st: Structure, facts: dict, ins: list[str]) -> None:
    """Our ff / latch group must be equivalent to the kit's: same kind, and every attribute either side
    declares (clocked_on, next_state, clear, preset, enable, data_in) the same function of the inputs
    over every input vector; the output's function must name the same state variable. Never copied.
    A kit that declares no group for the cell (a new cell) is not checked."""
    if st.kind == "icg":
        return check_declared_gate(cell, st, facts)
    decl = facts.get("sequential") or []
    if not decl:
        return
    if len(decl) != 1:
        raise KitError(f"{cell}: the kit declares {len(decl)} ff / latch groups")
    k = decl[0]
    ours = st.expressions()
    if k["kind"] != st.kind:
        raise RunError(f"{cell}: the structure derived by simulation is a {st.kind}, the kit declares a {k['kind']}")
    names = k.get("names") or ["IQ", "IQN"]
    for attr in libhdr.SEQ_ATTRS:
        a, b = ours.get(attr), k.get(attr)
        if a is None and b is None:
            continue
        if attr.startswith("clear_preset_var"):          # a letter (L, H, N, T, X), not a function
            if a != b:
                raise RunError(f"{cell}: {attr} derived by simulation is {a!r}, the kit's {b!r}")
            continue
        for v in itertools.product((0, 1), repeat=len(ins) + 1):
            asg = dict(zip(ins, v))
            iq = v[-1]
            try:
                same = (a is not None and b is not None) and \
                    eval_function(a, {**asg, "IQ": iq, "IQN": 1 - iq}) == \
                    eval_function(b, {**asg, names[0]: iq, names[1]: 1 - iq})
            except KeyError as e:
                raise KitError(f"{cell}: the kit's {attr} '{b}' names {e}, not an input of the netlist") from None
            if not same:
                raise RunError(f"{cell}: {st.kind} {attr} derived by simulation is not the kit's: ours "
                               f"'{a}', the kit's '{b}' (they differ at "
                               f"{' '.join(f'{p}={x}' for p, x in asg.items())} IQ={iq})")
    for pin, var in ((st.out, names[0]), (st.out_n, names[1])):
        if pin is None:
            continue
        f = (facts["pins"].get(pin) or {}).get("function")
        if f is not None and f.strip() != var:
            raise RunError(f"{cell} pin {pin}: the kit's function '{f}' is not the state variable {var}")
    kit_outs = sorted(p for p, d in facts["pins"].items() if d.get("direction") == "output")
    if kit_outs != sorted(x for x in (st.out, st.out_n) if x):
        raise RunError(f"{cell}: outputs found by simulation {st.out} {st.out_n or ''}, the kit's {' '.join(kit_outs)}")


def statetable_next(table: str, ins: dict, state: int) -> int | None:
    """The next internal state of a one-node Liberty statetable ("in.. : state : next" rows, L H - N)
    for the inputs `ins` (in the table's input order) and the present state; None: no row matches."""
    for row in table.replace("\\", " ").split(","):
        parts = [p.split() for p in row.split(":")]
        if len(parts) != 3:
            raise KitError(f"statetable row '{row.strip()}' is not 'inputs : state : next'")
        vals, cur, nxt = parts
        if len(vals) != len(ins) or len(cur) != 1 or len(nxt) != 1:
            raise KitError(f"statetable row '{row.strip()}': {len(ins)} inputs and one node expected")
        if all(t == "-" or t == "LH"[v] for t, v in zip(vals, ins.values())) and cur[0] in ("-", "LH"[state]):
            return {"L": 0, "H": 1, "N": state}.get(nxt[0])
    return None


def check_declared_gate(cell: str, st: Structure, facts: dict) -> None:
    """Our clock gate must be the kit's: the same clock_gating_integrated_cell type, clock / enable /
    out pins, and the kit's statetable and state_function give the same internal state and output as
    ours for every (clock, enables, present state)."""
    ours = st.gating()
    kt = facts.get("clock_gating_integrated_cell")
    if kt is not None and kt != ours["type"]:
        raise RunError(f"{cell}: clock gate derived by simulation is {ours['type']}, the kit declares {kt}")
    pins = facts["pins"]
    for pin, role in ((st.clock, "clock"), (st.data, "enable"), (st.out, "out")):
        if str((pins.get(pin) or {}).get(f"clock_gate_{role}_pin")).lower() != "true":
            raise RunError(f"{cell}: pin {pin} is our clock gate's {role} pin, the kit's is not")
    tabs = facts.get("statetable") or []
    if len(tabs) != 1:
        raise KitError(f"{cell}: the kit declares {len(tabs)} statetables (one expected)")
    kin, knode = tabs[0]["args"][0].split(), tabs[0]["args"][1]
    G = st.data_pins
    if sorted(kin) != sorted([st.clock] + G):
        raise RunError(f"{cell}: the kit's statetable inputs {kin} are not our clock and enable(s) {[st.clock] + G}")
    f = (pins.get(st.out) or {}).get("state_function")
    if not f:
        raise KitError(f"{cell}: the kit's {st.out} has no state_function")
    our_in, _, our_tab = ours["statetable"]
    for v in itertools.product((0, 1), repeat=len(G) + 2):
        a = dict(zip([st.clock] + G, v[:-1]))
        m = v[-1]
        k_next = statetable_next(tabs[0]["table"], {p: a[p] for p in kin}, m)
        o_next = statetable_next(our_tab, {p: a[p] for p in our_in.split()}, m)
        at = " ".join(f"{p}={x}" for p, x in a.items())
        if k_next != o_next:
            raise RunError(f"{cell}: the kit's statetable gives {k_next}, ours {o_next} at {at} state={m}")
        if eval_function(f, {**a, knode: m}) != eval_function(ours["state_function"], {**a, "IQ": m}):
            raise RunError(f"{cell}: the kit's state_function '{f}' is not ours '{ours['state_function']}' at "
                           f"{at} state={m}")


# ------------------------------------------------------------------------------------------ c2q decks
@dataclass
class C2QStim:
    """A clock -> Q (clear / preset -> Q, latch D -> Q) stimulus: `related` is the pin whose slew is the
    table's index_1 (its PWL, related_wave(ramp), altered per slew); `fixed`: the other inputs' PWLs;
    `edges`: the measured events (t50 ns, related-pin direction, Q direction)."""
    related: str
    edges: list
    fixed: dict
    tstop: float
    related_wave: object


def clock_stim(st: Structure, vdd: float, th: Thresholds, d_slew: float = 0.1) -> C2QStim:
    """Flop (or latch, enable = clock): the active edge at T_INIT captures 0, the next (T_INIT + P)
    captures 1 (Q rises), the third captures 0 (Q falls). D changes a quarter period before each
    active edge, in the inactive half."""
    t = [T_INIT + k * PERIOD for k in range(3)]
    on, off = (vdd, 0.0) if st.rising else (0.0, vdd)

    def cw(r):
        e = []
        for tk in t:
            e += [(tk, r, on), (tk + PERIOD / 2, r, off)]
        return wave(off, e[:-1])
    rd = th.ramp(d_slew)
    a0, a1 = st.init_pair()       # data-pin levels that capture 0 / 1 (D alone: D = 0 / 1)
    fixed = {}
    for p in st.data_pins:
        ev = [(t[1] - PERIOD / 4, rd, vdd * a1[p]), (t[2] - PERIOD / 4, rd, vdd * a0[p])] if a0[p] != a1[p] else []
        fixed[p] = wave(vdd * a0[p], ev)
    fixed.update(st.held(vdd))
    trig = "rise" if st.rising else "fall"
    return C2QStim(st.clock, [(t[1], trig, "rise"), (t[2], trig, "fall")], fixed, t[2] + _t(6.0), cw)


def data_stim(st: Structure, vdd: float) -> C2QStim:
    """A transparent latch's D -> Q: the enable held active, D rises at T_INIT + P, falls at + 2P."""
    t = [T_INIT + PERIOD, T_INIT + 2 * PERIOD]
    fixed = {st.clock: [(0.0, vdd if st.rising else 0.0)]}
    fixed.update(st.held(vdd))
    return C2QStim(st.data, [(t[0], "rise", "rise"), (t[1], "fall", "fall")], fixed, t[1] + _t(6.0),
                   lambda r: wave(0.0, [(t[0], r, vdd), (t[1], r, 0.0)]))


def gate_stim(st: Structure, vdd: float) -> C2QStim:
    """A clock gate's clock -> gated clock, the enable held on: the clock rises at T_INIT + P, falls a
    period later."""
    t = [T_INIT + PERIOD, T_INIT + 2 * PERIOD]
    fixed = {g: [(0.0, vdd if g == st.data else 0.0)] for g in st.data_pins}    # a test enable held off
    return C2QStim(st.clock, [(t[0], "rise", "rise"), (t[1], "fall", "fall")], fixed,
                   t[1] + _t(6.0), lambda r: wave(0.0, [(t[0], r, vdd), (t[1], r, 0.0)]))


def async_stim(st: Structure, which: str, vdd: float, th: Thresholds) -> C2QStim:
    """clear (preset) -> Q: Q = 1 (0) captured at T_INIT, the pin goes active at T_INIT + P (its slew
    the related one), inactive again a period later (7.5 ns to settle: dfstp_2 at 0.31 pF needs more than 3.5 ns)."""
    pin, level = getattr(st, which)
    qv = 1 if which == "clear" else 0
    rc = th.ramp(0.05)
    t1 = T_INIT + PERIOD
    on, off = (vdd, 0.0) if st.rising else (0.0, vdd)
    act, inact = (vdd, 0.0) if level else (0.0, vdd)
    fixed = {st.clock: wave(off, [(T_INIT, rc, on), (T_INIT + PERIOD / 2, rc, off)]), **st.data_held(vdd, qv),
             **st.others_held(pin, vdd)}
    trig = "rise" if level else "fall"
    return C2QStim(pin, [(t1, trig, "fall" if qv else "rise")], fixed, t1 + PERIOD - _t(0.5),
                   lambda r: wave(inact, [(t1, r, act), (t1 + PERIOD, r, inact)]))


def release_stim(st: Structure, vdd: float, th: Thresholds) -> C2QStim:
    """Clear and preset: the subordinate pin held active throughout; the dominant one goes active at
    T_INIT + P / 2 (its slew the related one) and is released at T_INIT + P: Q moves from the dominant
    value to the subordinate one (the kit's extra tables of the dominant pin's arc)."""
    dom = st.dominant
    sub = "clear" if dom == "preset" else "preset"
    pin, level = getattr(st, dom)
    spin, slevel = getattr(st, sub)
    act, inact = (vdd, 0.0) if level else (0.0, vdd)
    t0, t1 = T_INIT + PERIOD / 2, T_INIT + PERIOD
    off = 0.0 if st.rising else vdd
    fixed = {st.clock: [(0.0, off)], spin: [(0.0, vdd if slevel else 0.0)], **st.data_held(vdd, 0)}
    q_to = {"clear": "fall", "preset": "rise"}[sub]
    return C2QStim(pin, [(t1, "fall" if level else "rise", q_to)], fixed, t1 + PERIOD - _t(0.5),
                   lambda r: wave(inact, [(t0, r, act), (t1, r, inact)]))


def latch_release_stim(st: Structure, which: str, vdd: float) -> C2QStim:
    """A latch's clear (preset) released while it is transparent: the enable held on, D at the value the
    pin does not force; the pin goes active at T_INIT + P / 2 (Q forced) and is released at T_INIT + P
    (its slew the related one): Q moves back to D (the kit's cell_rise of a clear arc)."""
    pin, level = getattr(st, which)
    qv = 0 if which == "clear" else 1
    act, inact = (vdd, 0.0) if level else (0.0, vdd)
    t0, t1 = T_INIT + PERIOD / 2, T_INIT + PERIOD
    on = vdd if st.rising else 0.0
    fixed = {st.clock: [(0.0, on)], **st.data_held(vdd, 1 - qv), **st.others_held(pin, vdd)}
    return C2QStim(pin, [(t1, "fall" if level else "rise", "rise" if qv == 0 else "fall")], fixed,
                   t1 + PERIOD - _t(0.5), lambda r: wave(inact, [(t0, r, act), (t1, r, inact)]))


def c2q_deck(kit: Kit, cell: str, pvt: PVT, th: Thresholds, subckt: str, out: str, stim: C2QStim,
             slews, loads, kind: str) -> str:
    """One process: len(loads) instances, len(slews) transients (the related pin's PWL altered between
    them). Measures of slew j, load k, Q edge r|f: d{r|f}{k}_s{j} delay, t.. transition, v.. the level
    before the next event."""
    pins = subckt.splitlines()[0].split()[2:]
    ins, _ = netlist_io(subckt)
    driven = set(stim.fixed) | {stim.related}
    if set(ins) - driven:
        raise TTWError(f"{cell}: c2q stimulus leaves {sorted(set(ins) - driven)} undriven")
    vdd = pvt.vdd
    src = [f"V_{p} {_node(p)} 0 {pwl(pts)}" for p, pts in stim.fixed.items()]
    inst = []
    for k, c in enumerate(loads):
        conn = {p: _node(p) for p in stim.fixed}
        conn.update({stim.related: "rel", out: f"y{k}"})
        inst += [instance(cell, pins, conn, f"c{k}"), f"C{k} y{k} 0 {fnum(c)}p"]
    runs = []
    lo, hi = th.slew_lo * vdd, th.slew_hi * vdd
    for j, s in enumerate(slews):
        r = th.ramp(s)
        if j:
            runs.append(f"alter @vrel[pwl] = [ {_vec(stim.related_wave(r))} ]")
        runs.append(f"* related-pin slew {s:.6g} ns: full ramp {r:.6g} ns")
        runs.append(f"tran {TSTEP_PS:g}p {fnum(stim.tstop)}n")
        for k in range(len(loads)):
            for n, (te, trig, qd) in enumerate(stim.edges):
                tag = f"{qd[0]}{k}_s{j}"
                td = te - r / 2 - 0.05
                tend = (stim.edges[n + 1][0] - r / 2 - 0.1) if n + 1 < len(stim.edges) else stim.tstop - 0.01
                vin = (th.in_rise if trig == "rise" else th.in_fall) * vdd
                vout = (th.out_rise if qd == "rise" else th.out_fall) * vdd
                a, b = (lo, hi) if qd == "rise" else (hi, lo)
                runs.append(f"meas tran d{tag} trig v(rel) val={fnum(vin)} td={fnum(td)}n {trig}=1 "
                            f"targ v(y{k}) val={fnum(vout)} td={fnum(td)}n {qd}=1")
                runs.append(f"meas tran t{tag} trig v(y{k}) val={fnum(a)} td={fnum(td)}n {qd}=1 "
                            f"targ v(y{k}) val={fnum(b)} td={fnum(td)}n {qd}=1")
                runs.append(f"meas tran v{tag} find v(y{k}) at={fnum(tend)}n")
    return render("seq_c2q", cell=cell, related_pin=stim.related, trig="/".join(e[1] for e in stim.edges),
                  pin=out, kind=kind, fixed=" ".join(sorted(stim.fixed)) or "none",
                  slews_ns=" ".join(f"{s:g}" for s in slews), loads_pf=" ".join(f"{c:g}" for c in loads),
                  vin_pct=f"{th.in_rise * 100:g}", vout_pct=f"{th.out_rise * 100:g}",
                  slew_lo=f"{th.slew_lo * 100:g}", slew_hi=f"{th.slew_hi * 100:g}", corner=pvt.corner,
                  vdd=fnum(vdd), temp=fnum(pvt.temp), models=kit.model_line(pvt.corner), subckt=subckt.strip(),
                  pwl=pwl(stim.related_wave(th.ramp(slews[0]))), sources="\n".join(src),
                  instances="\n".join(inst), runs="\n".join(runs))


# ------------------------------------------------------------------------------------------ probes
@dataclass
class Probe:
    """One constraint table point. fixed: {pin: (ns, V) points}; var_pin: the pin whose PWL depends on x
    (ns); var_pts: (t0, kx, ku, v0, kvu) per point: t = t0 + kx*x + ku*u, v = v0 + kvu*u, u = min(x, clip)
    (pulses narrower than their ramp). x_pass / x_fail: the generous / violating ends. tref: the
    reference edge (t50, ns; moves with x by tref_kx), qdir: Q's expected direction, tend: final check.
    mode 'delay' (push-out) or 'stay' (Q must not cross 50 % towards the other rail after stay_from).
    key: (pin, related_pin, timing_type, table, i1, i2) of the table point it measures."""
    name: str
    fixed: dict
    var_pin: str
    var_pts: list
    x_pass: float
    x_fail: float
    tref: float
    qdir: str
    key: tuple
    tend: float | None = None   # default T_END of the timeline in force
    clip: float = 1e9
    load_pf: float = LOAD_PF
    mode: str = "delay"
    tref_kx: float = 0.0
    stay_from: float = 0.0
    x_guess: float = 0.0        # the search's first point for a table's first probe (clamped into the bracket)

    def __post_init__(self):
        if self.tend is None:
            self.tend = T_END


def var_points(p: Probe, x: float):
    u = min(x, p.clip)
    return [(t0 + kx * x + ku * u, v0 + kvu * u) for t0, kx, ku, v0, kvu in p.var_pts]


def n_rounds(p: Probe, tol_ps: float = TOL_PS) -> int:
    return max(1, math.ceil(math.log2(abs(p.x_pass - p.x_fail) * 1e3 / tol_ps)))


def _edge_pts(tc: float, r: float, v0: float, v1: float, sign: float):
    """A variable edge centred at tc + sign*x."""
    return [(tc - r / 2, sign, 0.0, v0, 0.0), (tc + r / 2, sign, 0.0, v1, 0.0)]


def _fixed_pts(points):
    return [(t, 0.0, 0.0, v, 0.0) for t, v in points]


def pulse_pts(r: float, ta: float, base: float, peak: float, fixed_first: bool, eps: float = 0.0002):
    """Variable-width pulse (x = width between the 50 % crossings) from base to peak and back; the first
    edge at ta and the second at ta + x (fixed_first), or the first at ta - x and the second at ta.
    Narrower than its ramp r the pulse is a clipped triangle of peak base + (peak-base)(1/2 + x/2r)."""
    mid, slope = base + (peak - base) * 0.5, (peak - base) / (2 * r)
    if fixed_first:
        return [(ta - r / 2, 0.0, 0.0, base, 0.0), (ta, 0.0, 0.5, mid, slope),
                (ta + eps, 1.0, -0.5, mid, slope), (ta + r / 2, 1.0, 0.0, base, 0.0)]
    return [(ta - r / 2, -1.0, 0.0, base, 0.0), (ta - eps, -1.0, 0.5, mid, slope),
            (ta, 0.0, -0.5, mid, slope), (ta + r / 2, 0.0, 0.0, base, 0.0)]


def ff_clock(vdd: float, rc: float, rising: bool = True):
    """A flop probe's clock: active edge at T_INIT (captures the initial state), back at T_INIT + 3,
    active again at T_CLK2 and held."""
    on, off = (vdd, 0.0) if rising else (0.0, vdd)
    return wave(off, [(T_INIT, rc, on), (T_INIT + _t(3.0), rc, off), (T_CLK2, rc, on)])


def setup_hold_probe(st: Structure, vdd: float, th: Thresholds, cs: float, ds: float, d_rise: bool,
                     kind: str, ttype: str, pin: str | None = None, vec: tuple | None = None, iv: int = 0) -> Probe:
    """Flop setup (x = t_clk - t_pin: the pin moves to the value that changes the state captured at
    T_CLK2) or hold (x = t_pin - t_clk: the pin leaves, after the edge, the value that changes the
    state). rise_constraint <=> the pin rising. pin: a data pin (default st.data); vec: (the other data
    pins' levels, present state q0) from Structure.sens_vectors (default: the first); the state q0 is
    captured at T_INIT with the data-pin levels nearest the vector, the other pins move to the
    vector's levels at T_INIT + 1.5 (fast edges; the clock is then at its active level)."""
    pin = pin or st.data
    rc, rd = th.ramp(cs), th.ramp(ds)
    a, b = (0, 1) if d_rise else (1, 0)
    side, q0, mode = vec or st.sens_vectors(pin, kind, d_rise)[0]
    init = st.init_levels(q0, {**side, pin: a})
    table = "rise_constraint" if d_rise else "fall_constraint"
    fixed = {st.clock: ff_clock(vdd, rc, st.rising), **st.held(vdd)}
    rs = th.ramp(0.01)
    for p, v in side.items():
        fixed[p] = wave(vdd * init[p], [(T_INIT + _t(1.5), rs, vdd * v)] if init[p] != v else [])
    qdir = ("rise" if q0 == 0 else "fall") if mode == "delay" else ("rise" if q0 == 1 else "fall")
    if kind == "setup":
        pre = [] if init[pin] == a else _fixed_pts(edge(T_INIT + _t(1.5), rs, vdd * init[pin], vdd * a))
        pts = [(0.0, 0.0, 0.0, vdd * init[pin], 0.0)] + pre + _edge_pts(T_CLK2, rd, vdd * a, vdd * b, -1.0)
        xr = (_t(2.5), _t(-1.0))
    else:
        pre = [] if init[pin] == a else _fixed_pts(edge(T_CLK2 - _t(3.5), rd, vdd * init[pin], vdd * a))
        pts = [(0.0, 0.0, 0.0, vdd * init[pin], 0.0)] + pre + _edge_pts(T_CLK2, rd, vdd * a, vdd * b, +1.0)
        xr = (_t(2.5), _t(-0.9))
    tag = "" if pin == st.data and iv == 0 else f"_{pin}_v{iv}"
    extra = {} if mode == "delay" else {"mode": "stay", "stay_from": T_CLK2 - rc / 2}
    return Probe(f"{kind}_{table[:4]}_c{cs:g}_d{ds:g}{tag}", fixed, pin, pts, xr[0], xr[1], T_CLK2, qdir,
                 (pin, st.clock, ttype, table, cs, ds, iv), **extra)


def mpw_probe(st: Structure, vdd: float, th: Thresholds, cs: float, high: bool) -> Probe:
    """min_pulse_width on the clock (flop) or the enable (latch): high pulse (rise_constraint) from
    ta = T_CLK2 - 1.5 to ta + x, or low pulse (fall_constraint) from T_CLK2 - x to T_CLK2. Q = 0 from
    the first active edge, D = 1 afterwards; Q must rise after the fixed active edge with at most the
    push-out and keep the value. x: width between the 50 % crossings."""
    r = th.ramp(cs)
    on, off = (vdd, 0.0) if st.rising else (0.0, vdd)
    active_pulse = high == st.rising
    if active_pulse:
        ta = T_CLK2 - _t(1.5)
        pts = _fixed_pts([(0.0, off)] + edge(T_INIT, r, off, on) + edge(T_INIT + _t(3.0), r, on, off)) + \
            pulse_pts(r, ta, off, on, True)
    else:
        if st.kind == "latch":
            raise TTWError(f"{st.clock}: an inactive-level pulse width of a latch is not a constraint measured here")
        ta = T_CLK2
        pts = _fixed_pts([(0.0, off)] + edge(T_INIT, r, off, on)) + pulse_pts(r, ta, on, off, False)
    t_data = (T_CLK2 - _t(3.0)) if st.kind == "latch" else (T_INIT + _t(2.0))
    a0, a1 = st.init_pair()
    fixed = {p: wave(vdd * a0[p], [(t_data, th.ramp(0.01), vdd * a1[p])] if a0[p] != a1[p] else [])
             for p in st.data_pins}
    fixed.update(st.held(vdd))
    table = "rise_constraint" if high else "fall_constraint"
    # a clock gate's high pulse is passed, not stored: the gated clock must rise with at most the
    # push-out (it falls again with the pulse, so no final-value check)
    mode = "pass" if st.kind == "icg" and active_pulse else "delay"
    return Probe(f"mpw_{st.clock}_{'high' if high else 'low'}_c{cs:g}", fixed, st.clock, pts, _t(3.0), 0.0, ta,
                 "rise", (st.clock, st.clock, "min_pulse_width", table, cs, None, 0), clip=r, mode=mode,
                 x_guess=MPW_GUESS_NS)


def async_mpw_probe(st: Structure, which: str, vdd: float, th: Thresholds, rs: float) -> Probe:
    """min_pulse_width of a clear (preset): Q = 1 (0) captured at T_INIT, the clock inactive after; the
    pin active from ta = T_CLK2 - 1.5 to ta + x; Q must move with at most the push-out after ta and
    stay. Active-low pin: a low pulse (fall_constraint)."""
    pin, level = getattr(st, which)
    qv = 1 if which == "clear" else 0
    r = th.ramp(rs)
    ta = T_CLK2 - _t(1.5)
    act, inact = (vdd, 0.0) if level else (0.0, vdd)
    pts = _fixed_pts([(0.0, inact)]) + pulse_pts(r, ta, inact, act, True)
    rc = th.ramp(0.01)
    on, off = (vdd, 0.0) if st.rising else (0.0, vdd)
    fixed = {st.clock: wave(off, [(T_INIT, rc, on), (T_INIT + _t(3.0), rc, off)]), **st.data_held(vdd, qv),
             **st.others_held(pin, vdd)}
    table = "rise_constraint" if level else "fall_constraint"
    return Probe(f"mpw_{pin}_c{rs:g}", fixed, pin, pts, _t(3.0), 0.0, ta, "fall" if qv else "rise",
                 (pin, pin, "min_pulse_width", table, rs, None, 0), clip=r, x_guess=MPW_GUESS_NS)


def recovery_probe(st: Structure, which: str, vdd: float, th: Thresholds, cs: float, rs: float, kind: str,
                   ttype: str) -> Probe:
    """An asynchronous pin released around the active clock edge T_CLK2, D = the opposite of the forced
    value. recovery (x = t_clk - t_release): the edge must still capture D (push-out criterion);
    removal (x = t_release - t_clk): the edge must be ignored, Q stays at the forced value ("stay").
    The release edge of an active-low pin rises: rise_constraint."""
    pin, level = getattr(st, which)
    qv = 0 if which == "clear" else 1
    rc, rr = th.ramp(cs), th.ramp(rs)
    act, inact = (vdd, 0.0) if level else (0.0, vdd)
    sign = -1.0 if kind == "recovery" else 1.0
    pts = _fixed_pts([(0.0, act)]) + _edge_pts(T_CLK2, rr, act, inact, sign)
    fixed = {st.clock: ff_clock(vdd, rc, st.rising), **st.data_held(vdd, 1 - qv), **st.others_held(pin, vdd)}
    table = "fall_constraint" if level else "rise_constraint"
    key = (pin, st.clock, ttype, table, cs, rs, 0)
    tag = f"_{pin}" if st.clear and st.preset else ""
    if kind == "recovery":
        return Probe(f"recovery_c{cs:g}_r{rs:g}{tag}", fixed, pin, pts, _t(2.5), _t(-1.0), T_CLK2, "fall" if qv else "rise", key)
    return Probe(f"removal_c{cs:g}_r{rs:g}{tag}", fixed, pin, pts, _t(2.5), _t(-0.9), T_CLK2, "rise" if qv else "fall", key,
                 mode="stay", stay_from=T_CLK2 - rc / 2)


def latch_recovery_probe(st: Structure, which: str, vdd: float, th: Thresholds, gs: float, rs: float, kind: str,
                         ttype: str) -> Probe:
    """A latch's clear (preset) released around the enable's closing edge T_CLK2 (the enable on from
    T_INIT), D the value the pin does not force. recovery (x = t_close - t_release): released while
    transparent, Q must follow D with at most the push-out of its release -> Q delay (the reference is the
    release edge, moving with x, as a latch's setup) and keep it after the close; removal (x = t_release -
    t_close): released after the close, Q must keep the forced value ("stay")."""
    pin, level = getattr(st, which)
    qv = 0 if which == "clear" else 1
    rg, rr = th.ramp(gs), th.ramp(rs)
    act, inact = (vdd, 0.0) if level else (0.0, vdd)
    on, off = (vdd, 0.0) if st.rising else (0.0, vdd)
    fixed = {st.clock: wave(off, [(T_INIT, rg, on), (T_CLK2, rg, off)]), **st.data_held(vdd, 1 - qv),
             **st.others_held(pin, vdd)}
    table = "fall_constraint" if level else "rise_constraint"
    key = (pin, st.clock, ttype, table, gs, rs, 0)
    moves, keeps = ("rise", "fall") if qv == 0 else ("fall", "rise")
    if kind == "recovery":
        pts = _fixed_pts([(0.0, act)]) + _edge_pts(T_CLK2, rr, act, inact, -1.0)
        return Probe(f"recovery_g{gs:g}_r{rs:g}", fixed, pin, pts, _t(2.5), _t(-1.0), T_CLK2, moves, key,
                     tref_kx=-1.0)
    pts = _fixed_pts([(0.0, act)]) + _edge_pts(T_CLK2, rr, act, inact, +1.0)
    return Probe(f"removal_g{gs:g}_r{rs:g}", fixed, pin, pts, _t(2.5), _t(-0.9), T_CLK2, keeps, key,
                 mode="stay", stay_from=T_CLK2 - rg / 2)


def nonseq_probe(st: Structure, vdd: float, th: Thresholds, rel_s: float, pin_s: float, which: str, kind: str,
                 ttype: str) -> Probe:
    """Clear and preset both active from the start (Q = the dominant one's value), the clock idle; the
    related (other) pin released at T_CLK2, the constrained pin `which` released around it.
    non_seq_setup (x = t_related - t_pin): the pin's release must come first, so Q ends at the related
    pin's forced value; non_seq_hold (x = t_pin - t_related): the pin's release must come last, Q ends at
    the pin's forced value. Where that end value is Q's starting value the probe is 'stay' (Q must not
    move), else 'delay' (Q moves, push-out measured from the release that moves it)."""
    other = "preset" if which == "clear" else "clear"
    (pin, level), (rel, rlevel) = getattr(st, which), getattr(st, other)
    forced = {"clear": 0, "preset": 1}
    qb = 1 if st.clear_preset[0] == "H" else 0
    q_end = forced[other] if kind == "setup" else forced[which]
    rp, rr = th.ramp(pin_s), th.ramp(rel_s)
    act, inact = (vdd, 0.0) if level else (0.0, vdd)
    ract, rinact = (vdd, 0.0) if rlevel else (0.0, vdd)
    sign = -1.0 if kind == "setup" else 1.0
    pts = _fixed_pts([(0.0, act)]) + _edge_pts(T_CLK2, rp, act, inact, sign)
    off = 0.0 if st.rising else vdd
    fixed = {st.clock: [(0.0, off)], rel: wave(ract, [(T_CLK2, rr, rinact)]), **st.data_held(vdd, 0)}
    table = "fall_constraint" if level else "rise_constraint"
    key = (pin, rel, ttype, table, rel_s, pin_s, 0)
    name = f"nonseq_{kind}_{pin}_r{rel_s:g}_p{pin_s:g}"
    xr = (_t(2.5), _t(-1.0)) if kind == "setup" else (_t(2.5), _t(-0.9))
    if q_end == qb:
        return Probe(name, fixed, pin, pts, xr[0], xr[1], T_CLK2, "rise" if qb else "fall", key, mode="stay",
                     stay_from=_t(1.0))
    # the move happens at the pin's own release (setup: it comes first) or at the related pin's (hold)
    return Probe(name, fixed, pin, pts, xr[0], xr[1], T_CLK2, "rise" if q_end else "fall", key,
                 tref_kx=-1.0 if kind == "setup" else 0.0)


def gate_probe(st: Structure, vdd: float, th: Thresholds, cs: float, gs: float, rise: bool, kind: str,
               ttype: str, pin: str | None = None) -> Probe:
    """Clock gate, enable pin moving around the clock's rising edge T_CLK2 (clock as a flop probe's).
    setup (x = t_clk - t_en): the new enable must take effect: rising -> the gated clock rises with at
    most the push-out; falling -> it stays low (no pulse past 50 %). hold (x = t_en - t_clk): the old
    enable must hold: rising after a low enable -> the gated clock stays low; falling after a high
    enable -> the gated clock rises (push-out) and stays high while the clock is."""
    pin = pin or st.data          # a precontrol gate's test enable: the same probe, the other enable held off
    rc, rg = th.ramp(cs), th.ramp(gs)
    a, b = (0, 1) if rise else (1, 0)
    table = "rise_constraint" if rise else "fall_constraint"
    fixed = {st.clock: ff_clock(vdd, rc, True), **{g: [(0.0, 0.0)] for g in st.data_pins if g != pin}}
    key = (pin, st.clock, ttype, table, cs, gs, 0)
    sign, xr = (-1.0, (_t(2.5), _t(-1.0))) if kind == "setup" else (1.0, (_t(2.5), _t(-0.9)))
    pts = _fixed_pts([(0.0, vdd * a)]) + _edge_pts(T_CLK2, rg, vdd * a, vdd * b, sign)
    on = b if kind == "setup" else a          # the enable level the edge must see
    name = f"gate_{kind}_{table[:4]}_c{cs:g}_g{gs:g}" + ("" if pin == st.data else f"_{pin}")
    if on:
        return Probe(name, fixed, pin, pts, xr[0], xr[1], T_CLK2, "rise", key)
    return Probe(name, fixed, pin, pts, xr[0], xr[1], T_CLK2, "fall", key, mode="stay",
                 stay_from=T_CLK2 - rc / 2)


def latch_probe(st: Structure, vdd: float, th: Thresholds, gs: float, ds: float, d_rise: bool, kind: str,
                ttype: str) -> Probe:
    """Transparent-high latch closing at T_CLK2. setup (x = t_close - t_D): D changes while transparent,
    Q must follow with at most the push-out of its D -> Q delay (the reference edge is D's, moving with
    x) and keep it. hold (x = t_D - t_close): D changes after the close, Q must keep the latched value."""
    rg, rd = th.ramp(gs), th.ramp(ds)
    on, off = (vdd, 0.0) if st.rising else (0.0, vdd)
    g = wave(off, [(T_INIT, rg, on), (T_CLK2, rg, off)])
    v_to = vdd if d_rise else 0.0
    v_from = vdd - v_to
    table = "rise_constraint" if d_rise else "fall_constraint"
    key = (st.data, st.clock, ttype, table, gs, ds, 0)
    fixed = {st.clock: g, **st.held(vdd)}
    if kind == "setup":
        pts = _fixed_pts([(0.0, v_from)]) + _edge_pts(T_CLK2, rd, v_from, v_to, -1.0)
        return Probe(f"setup_{table[:4]}_g{gs:g}_d{ds:g}", fixed, st.data, pts, _t(2.5), _t(-1.0), T_CLK2,
                     "rise" if d_rise else "fall", key, tref_kx=-1.0)
    pts = _fixed_pts([(0.0, v_from)]) + _edge_pts(T_CLK2, rd, v_from, v_to, +1.0)
    return Probe(f"hold_{table[:4]}_g{gs:g}_d{ds:g}", fixed, st.data, pts, _t(2.5), _t(-1.0), T_CLK2,
                 "fall" if d_rise else "rise", key, mode="stay", stay_from=T_INIT + rg / 2 + _t(1.5))


def search_deck(kit: Kit, cell: str, pvt: PVT, th: Thresholds, subckt: str, out: str, probes: list[Probe],
                degrade: float, title: str) -> str:
    """All probes in ONE process and ONE instance, one after the other (measured: one instance per probe
    side by side costs ~8x more, every edge of every probe shortens the common time step)."""
    pins = subckt.splitlines()[0].split()[2:]
    ins, _ = netlist_io(subckt)
    vdd = pvt.vdd
    for p in probes:
        missing = [q for q in ins if q not in p.fixed and q != p.var_pin]
        if missing:
            raise TTWError(f"{cell}: probe {p.name} leaves {missing} undriven")
    p0 = probes[0]
    src = []
    for pin in ins:
        pts = var_points(p0, p0.x_pass) if pin == p0.var_pin else p0.fixed[pin]
        src.append(f"V_{pin} {_node(pin)} 0 {pwl(pts)}")
    conn = {pin: _node(pin) for pin in ins}
    conn[out] = "q"
    inst = [instance(cell, pins, conn, "0"), f"Cq q 0 {fnum(p0.load_pf)}p"]
    tstop = max(p.tend for p in probes) + 0.05
    half = fnum(th.out_rise * vdd)
    tran = f"tran {SEARCH_TSTEP_PS:g}p {fnum(tstop * 1e-9)}"

    def set_x(i, p, xv):
        L = [f"let u{i} = {xv} + ({fnum(p.clip)} - {xv}) * ({xv} gt {fnum(p.clip)})"]
        items = []
        for n, (t0, kx, ku, v0, kvu) in enumerate(p.var_pts):
            L.append(f"let pt{i}_{n} = ({fnum(t0)} + {fnum(kx)} * {xv} + {fnum(ku)} * u{i}) * 1e-9")
            L.append(f"let pv{i}_{n} = {fnum(v0)} + {fnum(kvu)} * u{i}")
            items.append(f"$&pt{i}_{n} $&pv{i}_{n}")
        L.append(f"alter @v_{p.var_pin.lower()}[pwl] = [ " + " ".join(items) + " ]")
        return L

    # Vectors live in plots: every value that must survive a transient is computed while the current
    # plot is `const` (before the transient) or carried over in a shell variable (`set`), and the
    # transient's plot is destroyed after its measures (so memory does not grow with the rounds).
    def tt_line(i, p):
        return [f"let tt{i} = ({fnum(p.tref)} + {fnum(p.tref_kx)} * x{i}) * 1e-9 + {fnum(1 + degrade)} * dr{i}"]

    def ok_lines(i, p):
        if p.mode == "stay":
            ext, op2 = ("min", "gt") if p.qdir == "rise" else ("max", "lt")
            return [f"meas tran qa{i} {ext} v(q) from={fnum(p.stay_from * 1e-9)} to={fnum(p.tend * 1e-9)}",
                    f"let ok{i} = (qa{i} {op2} {half})", f"set ok{i} = \"$&ok{i}\""]
        op = "gt" if p.qdir == "rise" else "lt"
        if p.mode == "pass":
            return [f"meas tran qa{i} find v(q) at=$&tt{i}", f"let ok{i} = (qa{i} {op} {half})",
                    f"set ok{i} = \"$&ok{i}\""]
        return [f"meas tran qa{i} find v(q) at=$&tt{i}",
                f"meas tran qe{i} find v(q) at={fnum(p.tend * 1e-9)}",
                f"let ok{i} = (qa{i} {op} {half}) * (qe{i} {op} {half})", f"set ok{i} = \"$&ok{i}\""]

    def delay_lines(i, p, var):
        if p.mode == "stay":      # no delay: the level check, 1e-9 (1.0 ns) = held
            return ok_lines(i, p)[:-1] + [f"let dq{i} = ok{i} * 1e-9", f"set {var}{i} = \"$&dq{i}\""]
        return [f"meas tran tq{i} when v(q)={half} {p.qdir}=1 td=$&td{i}",
                f"let dq{i} = tq{i} - tr{i}", f"set {var}{i} = \"$&dq{i}\""]

    def ref_lines(i, p):     # before the transient, in const
        return [f"let tr{i} = ({fnum(p.tref)} + {fnum(p.tref_kx)} * x{i}) * 1e-9", f"let td{i} = tr{i} - 0.2e-9"]

    def margin_lines(i, p):
        """m{i}: the signed margin of the pass criterion in volts (> 0 <=> pass, exactly the decision of
        ok_lines): the distance of v(Q) from 50 % on the side it must be, the smaller of the two checks of a
        delay probe; continuous in x, so the root of m is what the search interpolates."""
        if p.mode == "stay":
            ext, sg = ("min", 1) if p.qdir == "rise" else ("max", -1)
            L = [f"meas tran qa{i} {ext} v(q) from={fnum(p.stay_from * 1e-9)} to={fnum(p.tend * 1e-9)}",
                 f"let m{i} = {sg} * (qa{i} - {half})"]
        else:
            sg = 1 if p.qdir == "rise" else -1
            L = [f"meas tran qa{i} find v(q) at=$&tt{i}", f"let m{i} = {sg} * (qa{i} - {half})"]
            if p.mode != "pass":
                L += [f"meas tran qe{i} find v(q) at={fnum(p.tend * 1e-9)}", f"let me{i} = {sg} * (qe{i} - {half})",
                      f"let m{i} = m{i} - (m{i} - me{i}) * (m{i} gt me{i})"]
        return L + [f"set m{i} = \"$&m{i}\""]

    drop = ["setplot const", "destroy all"]
    C = ["save v(q)"]
    preds = predictors(probes)
    for i, p in enumerate(probes):
        C.append(f"* ======== probe {i}: {p.name}")
        C += [f"alter @v_{pin.lower()}[pwl] = [ {_vec(pts)} ]" for pin, pts in sorted(p.fixed.items())]
        C += [f"alter cq = {fnum(p.load_pf * 1e-12)}", f"let xp{i} = {fnum(p.x_pass)}", f"let xf{i} = {fnum(p.x_fail)}"]
        if SEARCH == "bisect":
            C += _bisect_control(i, p, set_x, ref_lines, tt_line, ok_lines, delay_lines, drop, tran)
        else:
            C += _search_control(i, p, preds[i], set_x, ref_lines, tt_line, margin_lines, delay_lines, drop, tran,
                                  degrade, half)
    names = "\n".join(f"*   {i}: {p.name}  x in [{p.x_fail:g}, {p.x_pass:g}] ns, {n_rounds(p)} rounds, "
                      f"load {p.load_pf:g} pF" for i, p in enumerate(probes))
    nr = {n_rounds(p) for p in probes}
    return render("seq_search", cell=cell, title=title, corner=pvt.corner, vdd=fnum(vdd), temp=fnum(pvt.temp),
                  degrade=f"{degrade:g}", tol=f"{TOL_PS:g}", vout_pct=f"{th.out_rise * 100:g}",
                  method=(f"one at the violating end (must fail), {'/'.join(str(n) for n in sorted(nr))} rounds of "
                          f"bisection on x (final bracket <= {TOL_PS:g} ps), a final transient at the passing end (delay "
                          f"re-measured)" if SEARCH == "bisect" else
                          f"one at a first point predicted from the table's neighbours measured above (or the probe's "
                          f"guess), steps doubling away from it until the other side is met (towards the violating "
                          f"end at last the violating end itself, which must fail), then safeguarded regula falsi on "
                          f"the pass margin (at most {'/'.join(str(2 * n + 2) for n in sorted(nr))} rounds, final "
                          f"bracket <= {TOL_PS:g} ps; the delay at the answer from the transient that made it the "
                          f"passing end)"), tstep=f"{SEARCH_TSTEP_PS:g}p",
                  probes=names, models=kit.model_line(pvt.corner), subckt=subckt.strip(),
                  sources="\n".join(src), instances="\n".join(inst), control="\n".join(C))


def _bisect_control(i, p, set_x, ref_lines, tt_line, ok_lines, delay_lines, drop, tran) -> list[str]:
    """The search before issue 22's speed step (SEARCH = "bisect", kept for studies): a reference at the
    generous end, the violating end, n_rounds of bisection, a final transient at the passing end."""
    C = ["* reference at the generous end: d_ref"]
    C += [f"let x{i} = xp{i}"] + set_x(i, p, f"x{i}") + ref_lines(i, p) + [tran] + delay_lines(i, p, "dr")
    C += drop + [f"let dr{i} = $dr{i}", f"echo \"sref_{i} = $&dr{i}\""]
    C.append("* the violating end must fail")
    C += [f"let x{i} = xf{i}"] + set_x(i, p, f"x{i}") + tt_line(i, p) + [tran] + ok_lines(i, p)
    C += drop + [f"echo \"sfail_{i} = $ok{i}\""]
    nr = n_rounds(p)
    C += [f"* bisection: {nr} rounds", "let k = 0", f"while k lt {nr}"]
    B = [f"let x{i} = (xp{i} + xf{i}) / 2"] + set_x(i, p, f"x{i}") + tt_line(i, p) + [tran] + ok_lines(i, p)
    B += drop + [f"echo \"ttw round $&k probe {i} x $&x{i} ok $ok{i}\"",
                 f"if $ok{i} gt 0", f"  let xp{i} = x{i}", "else", f"  let xf{i} = x{i}", "end", "let k = k + 1"]
    C += ["  " + b for b in B] + ["end"]
    C.append("* final check at the passing end, delay re-measured")
    C += [f"let x{i} = xp{i}"] + set_x(i, p, f"x{i}") + ref_lines(i, p) + tt_line(i, p) + [tran] \
        + delay_lines(i, p, "dfin")
    C += drop + [f"echo \"sx_{i} = $&xp{i}\"", f"echo \"sxf_{i} = $&xf{i}\"", f"echo \"sdf_{i} = $dfin{i}\"",
                 f"echo \"sn_{i} = {nr + 3}\""]
    return C


def _series(p: Probe) -> tuple:
    """The table a probe belongs to: (pin, related_pin, timing_type, table, sensitising vector)."""
    return p.key[:4] + p.key[6:7]


def predictors(probes: list[Probe]) -> list[tuple[str, tuple, float]]:
    """Per probe of one deck: (kind, earlier probe indices, first step ps) for the search's first point.
    'par': x[a] + x[b] - x[c], the table's neighbours in both directions (the answer one row up moved
    by this row's step); 'vec': the same table point under the first sensitising vector (a pin of a
    several-pin next_state is measured under each); 'near': x[a], the previous point of the row (or of
    the column at a row's start); 'cold': the probe's own x_guess. Measured on the six-cell sample
    (bisection at 10 ps, 525 probes, sky130 tt): |prediction - answer| median 3.4 ps (p90 22 ps) for
    'par', 5.8 ps (p90 62 ps) for 'vec', 59-115 ps for 'near' (the first steps: PAR_STEP_PS, VEC_STEP_PS,
    NEAR_STEP_PS)."""
    pos: dict = {}
    for i, p in enumerate(probes):
        pos.setdefault(_series(p), {})[p.key[4:6]] = i
    out = []
    for i, p in enumerate(probes):
        pts = pos[_series(p)]
        cs = sorted({c for c, _ in pts})
        ds = sorted({d for _, d in pts if d is not None})
        c, d = p.key[4:6]
        ci = cs.index(c)
        di = ds.index(d) if d is not None else 0
        at = (lambda a, b: pts.get((cs[a], ds[b] if d is not None else None)))
        ref = [at(ci, di - 1) if di else None, at(ci - 1, di) if ci else None,
               at(ci - 1, di - 1) if ci and di else None]
        ok = [r is not None and r < i for r in ref]
        v0 = pos.get(p.key[:4] + (0,), {}).get(p.key[4:6]) if p.key[6] else None
        if all(ok):
            out.append(("par", tuple(ref), PAR_STEP_PS))
        elif v0 is not None and v0 < i:
            out.append(("vec", (v0,), VEC_STEP_PS))
        elif ok[0]:
            out.append(("near", (ref[0],), NEAR_STEP_PS))
        elif ok[1]:
            out.append(("near", (ref[1],), NEAR_STEP_PS))
        else:
            out.append(("cold", (), COLD_STEP_PS))
    return out


def _search_control(i, p, pred, set_x, ref_lines, tt_line, margin_lines, delay_lines, drop, tran, degrade: float,
                    half: str) -> list[str]:
    """The constraint search (SEARCH = "secant"): the same bracket, the same decision per transient and the
    same answer rule as the bisection (the passing end of a final bracket <= TOL_PS whose two ends were
    simulated), fewer transients.
      1. a reference at the generous end: d_ref (the criterion's base) and its margin m (volts, > 0 <=>
         pass: search_deck's margin_lines, the decision of the bisection's ok_lines);
      2. a first point predicted from the answers of the table's neighbours already measured in this deck
         (`predictors`), or the probe's x_guess for a table's first point; then steps of growing size
         (the first PAR / VEC / NEAR / COLD_STEP_PS, doubled each time) away from it until the other side is
         met. Towards the violating end the last step is the violating end itself (which must fail: if it
         passes, sfail = 1 and ttw.char.seq runs the probe again on a longer timeline, as before); towards
         the generous end the bracket closes on the reference's own transient;
      3. safeguarded regula falsi inside that bracket: the root of the straight line through the two
         ends' margins (Illinois: the margin of an end kept twice in a row is halved), moved SECANT_NUDGE x
         TOL_PS towards the end not updated last and kept that far inside; a bisection whenever the bracket
         is not half of what it was two rounds before; until the bracket is <= TOL_PS. (Measured on dfxtp_1
         and dfrtp_1: bisecting instead while the violating end's margin is saturated, Q not having moved,
         cost 6 % more transients.)
    The delay at the answer is the one measured in the transient that made it the passing end (the
    bisection's final transient re-ran that same deck state)."""
    tol = TOL_PS * 1e-3
    nudge = SECANT_NUDGE * tol
    kmax = 2 * n_rounds(p) + 2
    sg = 1.0 if p.x_pass > p.x_fail else -1.0            # the generous direction of x
    kind, refs, step = pred
    step = _t(step)      # a stretched timeline (slower slews) stretches the first step with it
    lo, hi = min(p.x_pass, p.x_fail) + tol, max(p.x_pass, p.x_fail) - tol
    if kind == "par":
        g = f"xp{refs[0]} + xp{refs[1]} - xp{refs[2]}"
    elif kind in ("near", "vec"):
        g = f"xp{refs[0]}"
    else:
        g = fnum(p.x_guess)

    def evaluate(x: str) -> list[str]:
        """One transient at x = the vector `x`: m{i}, dq{i} (the delay where it passes) back in const."""
        L = [f"let x{i} = {x}"] + set_x(i, p, f"x{i}") + ref_lines(i, p) + tt_line(i, p) + [tran] \
            + margin_lines(i, p)
        if p.mode == "stay":
            L += [f"let dq{i} = 1e-9", f"set dq{i} = \"$&dq{i}\""]
        else:
            L += [f"if m{i} gt 0", f"  meas tran tq{i} when v(q)={half} {p.qdir}=1 td=$&td{i}",
                  f"  let dq{i} = tq{i} - tr{i}", "else", f"  let dq{i} = 0", "end", f"set dq{i} = \"$&dq{i}\""]
        return L + drop + [f"let m{i} = $m{i}", f"let nt{i} = nt{i} + 1"]

    def passed() -> list[str]:
        return [f"let xp{i} = x{i}", f"let mp{i} = m{i}", f"let dfin{i} = $dq{i}"]

    def failed() -> list[str]:
        return [f"let xf{i} = x{i}", f"let mf{i} = m{i} - (m{i} + 1e-6) * (m{i} gt -1e-6)"]

    C = ["* reference at the generous end: d_ref and its margin", f"let nt{i} = 1"]
    C += [f"let x{i} = xp{i}"] + set_x(i, p, f"x{i}") + ref_lines(i, p) + [tran] + delay_lines(i, p, "dr")
    if p.mode != "stay":
        C += [f"let tt{i} = tr{i} + {fnum(1 + degrade)} * dq{i}"]
    C += margin_lines(i, p)
    C += drop + [f"let dr{i} = $dr{i}", f"echo \"sref_{i} = $&dr{i}\"", f"let dfin{i} = dr{i}",
                 f"let mp{i} = $m{i}", f"echo \"smp_{i} = $&mp{i}\"",
                 # a floor for the interpolation only: a generous end that fails (mp <= 0) is an error
                 # in ttw.measure.seq.search_values
                 f"let mp{i} = mp{i} + (1e-3 - mp{i}) * (mp{i} lt 1e-3)", f"let okf{i} = 0"]
    C.append(f"* first point ({kind}{' from probes ' + ', '.join(map(str, refs)) if refs else ''}), kept "
             f"{fnum(tol)} ns inside the bracket")
    C += [f"let g{i} = {g}", f"let g{i} = g{i} + ({fnum(lo)} - g{i}) * (g{i} lt {fnum(lo)})",
          f"let g{i} = g{i} + ({fnum(hi)} - g{i}) * (g{i} gt {fnum(hi)})"]
    C += evaluate(f"g{i}")
    C += [f"let dd{i} = {fnum(step * 1e-3)}", f"let sd{i} = {fnum(-sg)} * (m{i} gt 0) + {fnum(sg)} * (m{i} le 0)",
          f"if m{i} gt 0"] + ["  " + l for l in passed()] + ["else"] + ["  " + l for l in failed()] + ["end"]
    C += [f"* steps of {step:g} ps, doubled, away from the first point until the other side is met",
          "let k = 0", f"while k lt 40",
          f"  let xn{i} = x{i} + sd{i} * dd{i}",
          # towards the generous end: past it, the bracket closes on the reference
          f"  if (sd{i} eq {fnum(sg)}) * ((xn{i} - {fnum(p.x_pass)}) * {fnum(sg)} ge 0)"] + \
        ["    " + l for l in failed()] + [f"    let xp{i} = {fnum(p.x_pass)}", "    break", "  end",
          # towards the violating end: never past it
          f"  let xn{i} = xn{i} + ({fnum(p.x_fail)} - xn{i}) * ((xn{i} - {fnum(p.x_fail)}) * {fnum(sg)} lt 0)"]
    B = evaluate(f"xn{i}")
    B += [f"echo \"ttw step $&k probe {i} x $&x{i} m $&m{i} d $dq{i}\"",
          f"if sd{i} eq {fnum(sg)}",
          f"  if m{i} gt 0"] + ["    " + l for l in passed()] + ["    break", "  end"] + \
         ["  " + l for l in failed()] + \
         ["else",
          f"  if m{i} le 0"] + ["    " + l for l in failed()] + ["    break", "  end"] + \
         ["  " + l for l in passed()] + \
         [f"  if abs(x{i} - {fnum(p.x_fail)}) lt 1e-9", f"    let okf{i} = 1", "    break", "  end",
          "end", f"let dd{i} = 2 * dd{i}", "let k = k + 1"]
    C += ["  " + b for b in B] + ["end", f"echo \"sfail_{i} = $&okf{i}\""]
    C += [f"* safeguarded regula falsi: at most {kmax} rounds to a bracket <= {TOL_PS:g} ps",
          f"let w1{i} = 1e9", f"let w2{i} = 1e9", f"let last{i} = 0",
          f"let k = {kmax} * okf{i}", f"while k lt {kmax}"]
    B = [f"let w{i} = abs(xp{i} - xf{i})",
         f"if w{i} le {fnum(tol)}", "  break", "end",
         f"let lam{i} = mf{i} / (mf{i} - mp{i})",
         f"let c{i} = xf{i} + lam{i} * (xp{i} - xf{i})",
         f"let xs{i} = xp{i} + (xf{i} - xp{i}) * (last{i} gt 0)",
         f"let c{i} = c{i} + {fnum(nudge)} * (2 * (xs{i} gt c{i}) - 1) * (last{i} ne 0)",
         f"let lo{i} = xf{i} + (xp{i} - xf{i}) * (xp{i} lt xf{i}) + {fnum(nudge)}",
         f"let hi{i} = xp{i} + (xf{i} - xp{i}) * (xp{i} lt xf{i}) - {fnum(nudge)}",
         f"let c{i} = c{i} + (lo{i} - c{i}) * (c{i} lt lo{i})",
         f"let c{i} = c{i} + (hi{i} - c{i}) * (c{i} gt hi{i})",
         f"let bis{i} = w{i} gt 0.5 * w2{i}",
         f"let c{i} = c{i} + ((xp{i} + xf{i}) / 2 - c{i}) * bis{i}",
         f"let w2{i} = w1{i}", f"let w1{i} = w{i}"]
    B += evaluate(f"c{i}")
    B += [f"echo \"ttw round $&k probe {i} x $&x{i} m $&m{i} bis $&bis{i} d $dq{i}\"",
          f"if m{i} gt 0"] + ["  " + l for l in passed()] + \
         [f"  let mf{i} = mf{i} / (1 + (last{i} gt 0))", f"  let last{i} = 1",
          "else"] + ["  " + l for l in failed()] + \
         [f"  let mp{i} = mp{i} / (1 + (last{i} lt 0))", f"  let last{i} = -1",
          "end", "let k = k + 1"]
    C += ["  " + b for b in B] + ["end"]
    C += [f"let sw{i} = abs(xp{i} - xf{i}) * 1e3", f"echo \"sx_{i} = $&xp{i}\"", f"echo \"sxf_{i} = $&xf{i}\"",
          f"echo \"sdf_{i} = $&dfin{i}\"", f"echo \"sn_{i} = $&nt{i}\"", f"echo \"sw_{i} = $&sw{i}\""]
    return C


# ------------------------------------------------------------------------------------------ the plan
def kit_grid(facts: dict, pin: str, related: str, ttype: str, table: str) -> tuple[list, list, str]:
    """(index_1, index_2, template) of the kit's table for (pin, related_pin, timing_type, table)."""
    for g in (facts["pins"].get(pin) or {}).get("timing", []):
        if g["related_pin"] == related and (g["timing_type"] or "combinational") == ttype and table in g["tables"]:
            t = g["tables"][table]
            return list(t.get("index_1") or []), list(t.get("index_2") or []), t["template"]
    raise KitError(f"{facts['cell']}: the kit has no {table} grid for {related} -> {pin} {ttype}")


def _has_grid(facts, pin, related, ttype, table) -> bool:
    try:
        kit_grid(facts, pin, related, ttype, table)
        return True
    except KitError:
        return False


DEFAULT_DEGRADE_PCT = 10.0   # a kit that names no criterion (sg13g2: no violation_delay_degrade_pct in its
#                              Liberty): sky130's, stated in the report; never mixed with a declared one


def degrade_of(facts: dict) -> float:
    """violation_delay_degrade_pct of the kit's constraint groups (one value for the cell) / 100;
    DEFAULT_DEGRADE_PCT when the kit declares none at all."""
    vals = {g["degrade_pct"] for p in facts["pins"].values() for g in p.get("timing", [])
            if g.get("degrade_pct") is not None}
    if not vals:
        return DEFAULT_DEGRADE_PCT / 100
    if len(vals) != 1:
        raise KitError(f"{facts['cell']}: violation_delay_degrade_pct values {sorted(vals)} in the kit "
                       f"(one value needed: the constraint criterion)")
    return vals.pop() / 100


@dataclass
class ArcSpec:
    """One Liberty timing group we measure: its key and tables, each on the kit's grid."""
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: dict          # name -> (index_1, index_2, template)


@dataclass
class SeqPlan:
    cell: str
    pvt: PVT
    subckt: str
    ins: list
    st: Structure
    facts: dict
    degrade: float
    arcs: list = field(default_factory=list)       # [ArcSpec]
    swapped: set = field(default_factory=set)      # 2-D constraint templates whose index_1 is the
    #                                                constrained pin's slew (sg13g2), not the related pin's


def constraint_axes(pl: SeqPlan, i1, i2, tmpl) -> tuple:
    """(related-pin slews, constrained-pin slews) of a 2-D constraint table, as its template declares."""
    return (i2, i1) if tmpl in pl.swapped else (i1, i2)


def arc_specs(st: Structure, facts: dict) -> list[ArcSpec]:
    """The arcs of a structure (never the kit's list: the kit gives only their grids)."""
    e = "rising" if st.rising else "falling"
    A = []

    def add(pin, rp, ttype, sense, tables):
        A.append(ArcSpec(pin, rp, ttype, sense, {t: kit_grid(facts, pin, rp, ttype, t) for t in tables}))
    delay4 = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    both = ("rise_constraint", "fall_constraint")
    if st.kind == "icg":
        add(st.out, st.clock, "combinational", "positive_unate", delay4)
        for g in st.data_pins:          # the enable, and a precontrol gate's test enable
            add(g, st.clock, "setup_rising", None, both)
            add(g, st.clock, "hold_rising", None, both)
        # the low pulse (the latch's transparent phase) always; the high pulse (the AND passing it) where
        # the kit has a grid for it (sg13g2; sky130 dlclkp declares none)
        mpw = ("fall_constraint",) + (("rise_constraint",) if _has_grid(facts, st.clock, st.clock, "min_pulse_width",
                                                                        "rise_constraint") else ())
        add(st.clock, st.clock, "min_pulse_width", None, mpw)
    elif st.kind == "ff":
        add(st.out, st.clock, f"{e}_edge", "non_unate", delay4)
        for dp in st.data_pins:
            add(dp, st.clock, f"setup_{e}", None, both)
            add(dp, st.clock, f"hold_{e}", None, both)
        # the clock's pulse widths the kit has a grid for (sg13g2 sdfrbp_2 declares only the high one)
        mpw = tuple(t for t in both if _has_grid(facts, st.clock, st.clock, "min_pulse_width", t))
        if mpw:
            add(st.clock, st.clock, "min_pulse_width", None, mpw)
        for which in ("clear", "preset"):
            v = getattr(st, which)
            if not v:
                continue
            pin, level = v
            qd = "fall" if which == "clear" else "rise"
            sense = ("positive_unate" if which == "clear" else "negative_unate") if not level else \
                ("negative_unate" if which == "clear" else "positive_unate")
            tabs = (f"cell_{qd}", f"{qd}_transition")
            if which == st.dominant:     # its release while the other is active moves Q the other way
                od = "rise" if qd == "fall" else "fall"
                # where the kit has a grid for it (sky130 dfbbp; sg13g2 sdfbbp writes none for its preset)
                tabs += tuple(t for t in (f"cell_{od}", f"{od}_transition")
                              if _has_grid(facts, st.out, pin, which, t))
            add(st.out, pin, which, sense, tabs)
            rel = "fall_constraint" if level else "rise_constraint"
            add(pin, st.clock, f"recovery_{e}", None, (rel,))
            add(pin, st.clock, f"removal_{e}", None, (rel,))
            add(pin, pin, "min_pulse_width", None, ("rise_constraint" if level else "fall_constraint",))
        if st.dominant:
            for which, other in (("clear", "preset"), ("preset", "clear")):
                (pin, level), (rel, rlevel) = getattr(st, which), getattr(st, other)
                rel_edge = "falling" if rlevel else "rising"           # the related pin's release
                for k in ("setup", "hold"):       # where the kit has the grid (sg13g2 sdfbbp_1 has none)
                    t = "fall_constraint" if level else "rise_constraint"
                    if _has_grid(facts, pin, rel, f"non_seq_{k}_{rel_edge}", t):
                        add(pin, rel, f"non_seq_{k}_{rel_edge}", None, (t,))
    else:
        if st.clear and st.preset:
            raise TTWError(f"{facts['cell']}: a latch with both clear and preset is not supported yet (issue 20)")
        shut = "falling" if st.rising else "rising"          # the closing edge of the enable
        add(st.out, st.clock, f"{e}_edge", "non_unate", delay4)
        add(st.out, st.data, "combinational", "positive_unate", delay4)
        add(st.data, st.clock, f"setup_{shut}", None, both)
        add(st.data, st.clock, f"hold_{shut}", None, both)
        add(st.clock, st.clock, "min_pulse_width", None, ("rise_constraint" if st.rising else "fall_constraint",))
        for which in ("clear", "preset"):       # a latch's clear / preset (sky130 dlrtp / dlrbn, sg13g2 dlhr)
            v = getattr(st, which)
            if not v:
                continue
            pin, level = v
            qd, od = ("fall", "rise") if which == "clear" else ("rise", "fall")
            sense = ("positive_unate" if which == "clear" else "negative_unate") if not level else \
                ("negative_unate" if which == "clear" else "positive_unate")
            # its release while the latch is transparent moves Q back to D: the kit's cell_<od> tables of
            # the same arc, where it has their grid (sky130 yes, sg13g2 no)
            tabs = (f"cell_{qd}", f"{qd}_transition") + tuple(
                t for t in (f"cell_{od}", f"{od}_transition") if _has_grid(facts, st.out, pin, which, t))
            add(st.out, pin, which, sense, tabs)
            rel = "fall_constraint" if level else "rise_constraint"
            add(pin, st.clock, f"recovery_{shut}", None, (rel,))
            add(pin, st.clock, f"removal_{shut}", None, (rel,))
            add(pin, pin, "min_pulse_width", None, ("rise_constraint" if level else "fall_constraint",))
    if st.out_n:       # the complementary output: the same arcs, each output direction swapped
        swap = {"clear": "preset", "preset": "clear"}
        flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}
        for a in [a for a in A if a.pin == st.out]:
            tt = swap.get(a.timing_type, a.timing_type)
            names = [t.replace("rise", "@").replace("fall", "rise").replace("@", "fall") for t in a.tables] \
                if a.timing_type in swap else list(a.tables)
            add(st.out_n, a.related_pin, tt, flip[a.timing_sense], tuple(names))
    return A


def probes_of(pl: SeqPlan, th: Thresholds) -> list[Probe]:
    st, vdd, P = pl.st, pl.pvt.vdd, []
    for a in pl.arcs:
        tt = a.timing_type
        for tname, (i1, i2, tmpl) in a.tables.items():
            ax = constraint_axes(pl, i1, i2, tmpl)
            if tt.startswith(("setup_", "hold_")):
                kind = tt.split("_")[0]
                rise = tname == "rise_constraint"
                if st.kind == "ff":
                    vecs = st.sens_vectors(a.pin, kind, rise)
                    if not vecs:
                        raise TTWError(f"{pl.cell}: no sensitising vector for {a.pin} {tt} {tname}")
                    for iv, v in enumerate(vecs):
                        P += [setup_hold_probe(st, vdd, th, c, d, rise, kind, tt, a.pin, v, iv)
                              for c, d in itertools.product(*ax)]
                elif st.kind == "icg":
                    P += [gate_probe(st, vdd, th, c, d, rise, kind, tt, a.pin) for c, d in itertools.product(*ax)]
                else:
                    P += [latch_probe(st, vdd, th, c, d, rise, kind, tt) for c, d in itertools.product(*ax)]
            elif tt.startswith("non_seq_"):
                which = "clear" if st.clear and a.pin == st.clear[0] else "preset"
                kind = tt.split("_")[2]
                P += [nonseq_probe(st, vdd, th, c, r, which, kind, tt) for c, r in itertools.product(*ax)]
            elif tt.startswith(("recovery_", "removal_")):
                which = "clear" if st.clear and a.pin == st.clear[0] else "preset"
                probe = latch_recovery_probe if st.kind == "latch" else recovery_probe
                P += [probe(st, which, vdd, th, c, r, tt.split("_")[0], tt) for c, r in itertools.product(*ax)]
            elif tt == "min_pulse_width" and a.pin == st.clock:
                P += [mpw_probe(st, vdd, th, c, tname == "rise_constraint") for c in i1]
            elif tt == "min_pulse_width":
                which = "clear" if st.clear and a.pin == st.clear[0] else "preset"
                P += [async_mpw_probe(st, which, vdd, th, c) for c in i1]
    return P


def c2q_specs(pl: SeqPlan, th: Thresholds) -> list[tuple[ArcSpec, C2QStim, str]]:
    """(arc, stimulus, deck tag): one deck per arc, and a second ("_release") for the dominant pin's
    arc of a cell with both clear and preset."""
    st, vdd, out = pl.st, pl.pvt.vdd, []
    swap = {"clear": "preset", "preset": "clear"}
    for a in pl.arcs:
        neg = a.pin == st.out_n
        stims = []
        if a.timing_type.endswith("_edge"):
            stims.append((clock_stim(st, vdd, th), ""))
        elif a.timing_type == "combinational":
            stims.append((gate_stim(st, vdd) if st.kind == "icg" else data_stim(st, vdd), ""))
        elif a.timing_type in ("clear", "preset"):
            which = swap[a.timing_type] if neg else a.timing_type
            stims.append((async_stim(st, which, vdd, th), ""))
            if which == st.dominant:
                stims.append((release_stim(st, vdd, th), "_release"))
            elif st.kind == "latch" and len(a.tables) > 2:     # the release while transparent
                stims.append((latch_release_stim(st, which, vdd), "_release"))
        for stim, tag in stims:
            if neg:         # Q_N: the same events, the output moving the other way
                other = {"rise": "fall", "fall": "rise"}
                stim = C2QStim(stim.related, [(t, trig, other[q]) for t, trig, q in stim.edges], stim.fixed,
                               stim.tstop, stim.related_wave)
            out.append((a, stim, tag))
    return out


@dataclass
class SeqResult:
    """What was measured for one sequential (cell, PVT), in ns and pF.

    tables: {(pin, related_pin, timing_type): {table: values on the kit's grid}} - min_pulse_width as
      written (max(raw, full ramp)); raw_mpw: {(pin, table): [raw values per index_1]};
    caps: {input pin: capacitance, rise_capacitance, fall_capacitance};
    probes: per constraint point the search's record (bracket, push-out, ...);
    decks: {"c2q": n, "search": n, "structure": 1, "pincap": 1}, probes_per_deck, wall_s."""
    plan: SeqPlan
    tables: dict
    raw_mpw: dict
    caps: dict
    probes: list
    decks: dict
    leakage: dict | None = None

    @property
    def cell(self) -> str:
        return self.plan.cell

    @property
    def pvt(self) -> PVT:
        return self.plan.pvt


def pincap_job(kit: Kit, pl: SeqPlan, th: Thresholds) -> tuple[dict, Job]:
    """Input capacitances, each pin switching with the others held: clock inactive, asynchronous pins
    inactive, data 0."""
    st = pl.st
    hold = {st.clock: 0 if st.rising else 1, **st.init_pair()[0]}
    for v in (st.clear, st.preset):
        if v:
            hold[v[0]] = 1 - v[1]
    sides = {p: tuple((q, hold.get(q, 0)) for q in pl.ins if q != p) for p in pl.ins}
    e = "combinational" if st.kind == "icg" else ("rising" if st.rising else "falling") + "_edge"
    i1, i2, _ = kit_grid(pl.facts, st.out, st.clock, e, "cell_rise")
    deck = pincap_deck(kit, pl.cell, pl.pvt, th, sides, {st.out: min(i2)}, i1[min(2, len(i1) - 1)], pl.subckt)
    return sides, Job(f"{pl.pvt.name}__{pl.cell}__pincap", deck)


def plan(kit: Kit, cell: str, pvt: PVT, st: Structure, subckt: str, facts: dict | None = None) -> SeqPlan:
    cf = facts or libhdr.cell_facts(shipped_for(kit, pvt), cell)
    ins, _ = netlist_io(subckt)
    check_declared(cell, st, cf, ins)
    pl = SeqPlan(cell, pvt, subckt, ins, st, cf, degrade_of(cf))
    pl.arcs = arc_specs(st, cf)
    tv = {t["name"]: t for t in libhdr.header(shipped_for(kit, pvt)).get("lu_table_templates") or []}
    for a in pl.arcs:
        for tname, (i1, i2, tmpl) in a.tables.items():
            if not tname.endswith("_constraint") or not i2:
                continue
            v = (tv.get(tmpl, {}).get("variable_1"), tv.get(tmpl, {}).get("variable_2"))
            if v == ("constrained_pin_transition", "related_pin_transition"):
                pl.swapped.add(tmpl)
            elif v != ("related_pin_transition", "constrained_pin_transition"):
                raise KitError(f"{cell}: constraint template {tmpl} has variables {v} (not the two pin transitions)")
    return pl


def _decks(kit: Kit, cell: str, pvt: PVT, pl: SeqPlan, st: Structure, th: Thresholds, sub: str) -> tuple:
    """(plan, thresholds, c2q [(arc, stim, job)], search [(probes, job)], pincap sides, pincap job) of one
    (cell, PVT), rendered under the timeline in force."""
    c2q = []
    for a, stim, rtag in c2q_specs(pl, th):
        i1, i2, _ = a.tables[next(iter(a.tables))]
        for t in a.tables.values():
            if list(t[0]) != list(i1) or list(t[1]) != list(i2):
                raise KitError(f"{cell}: the kit's tables of {a.related_pin} -> {a.pin} {a.timing_type} are on "
                               f"different grids (not supported)")
        deck = c2q_deck(kit, cell, pvt, th, sub, a.pin, stim, i1, i2, a.timing_type)
        tag = ("" if a.pin == st.out else f"_{a.pin}") + rtag
        c2q.append((a, stim, Job(f"{pvt.name}__{cell}__c2q_{a.related_pin}_{a.timing_type}{tag}", deck)))
    search = _search_jobs(kit, pl, th, probes_of(pl, th), "search",
                          lambda n, nd, ch: f"part {n + 1}/{nd}: {ch[0].name} .. {ch[-1].name}")
    sides, pj = pincap_job(kit, pl, th)
    return pl, th, c2q, search, sides, pj


def _search_jobs(kit: Kit, pl: SeqPlan, th: Thresholds, probes: list[Probe], stem: str, title) -> list[tuple]:
    """[(probes, Job)]: the probes of each table (under every sensitising vector) together in one deck, in
    table order, so that each point's search starts from its neighbours' answers (`predictors`); small tables
    (pulse widths) share a deck up to PROBES_PER_DECK probes. Named <pvt>__<cell>__<stem><n>, title(n,
    nd, probes) in each deck's header; rendered under the timeline in force."""
    groups: dict = {}
    for p in probes:            # a table under all its sensitising vectors together ('vec' predictions)
        groups.setdefault(p.key[:4], []).append(p)
    chunks: list[list[Probe]] = []
    for g in groups.values():
        g = sorted(g, key=lambda p: p.key[6])        # the first vector's points first (stable: table order)
        if chunks and len(chunks[-1]) + len(g) <= PROBES_PER_DECK:
            chunks[-1] += g
        else:
            chunks.append(g)
    return [(ch, Job(f"{pl.pvt.name}__{pl.cell}__{stem}{n + 1}",
                     search_deck(kit, pl.cell, pl.pvt, th, pl.subckt, pl.st.out, ch, pl.degrade,
                                 title(n, len(chunks), ch))))
            for n, ch in enumerate(chunks)]


def _search_records(pl: SeqPlan, ch: list, job: Job, r: dict, lenient: bool = False) -> list[dict]:
    """One search deck's result per probe (ttw.measure.seq.search_values) with its key, mode and deck."""
    from ..run.runner import deck_dir
    vals = search_values(r["meas"], [(p.name, p.mode, p.x_fail) for p in ch], pl.degrade,
                         str(deck_dir() / f"{job.name}.sp"), lenient=lenient, tol_ps=TOL_PS)
    return [{**v, "key": p.key, "mode": p.mode, "deck": job.name} for p, v in zip(ch, vals)]


STRETCH_AGAIN = 2.0    # a probe whose violating end passed runs once more on a timeline this much longer


def _stretched(kit: Kit, pl: SeqPlan, th: Thresholds, keys: list, ramp: float, n_jobs, cache, dask) -> list[dict]:
    """The probes (by key) whose violating end passed, built again on a timeline STRETCH_AGAIN x longer
    (every time and bracket of the stimulus scales with it, so the violating end moves out as far) and run
    in decks of their own (`searchwide<n>`); a violating end that still passes is an error naming the deck.
    Measured: sky130 dfxtp_1 at ss_n40C_1v28, hold fall at a 5 ns data slew (an 8.3 ns ramp): with the
    data's 50 % crossing 3 ns before the clock edge the flop still captured the old value."""
    with timeline(ramp * STRETCH_AGAIN):
        decks = _search_jobs(kit, pl, th, [p for p in probes_of(pl, th) if p.key in set(keys)], "searchwide",
                             lambda n, nd, ch: f"again on a {STRETCH_AGAIN:g}x timeline, part {n + 1}/{nd}")
    res = run_jobs([j for _, j in decks], n_jobs=n_jobs, cache=cache, dask=dask,
                   label="sequential (stretched)")
    return [rec for (ch, job), r in zip(decks, res) for rec in _search_records(pl, ch, job, r)]


def characterise(kit: Kit, items: list[tuple[str, PVT, Structure]], n_jobs=None, cache=None, dask=None,
                 netlists: dict | None = None, only: set | None = None) -> list[SeqResult]:
    """Characterise sequential (cell, PVT, structure) points: all decks to the pool as one batch.
    only: {(pin, related_pin, timing_type, table)} to measure just those tables (a partial result for a
    focused check; ttw cell never passes it)."""
    import time
    t0 = time.time()
    work, jobs, ramps = [], [], {}
    for cell, pvt, st in items:
        sub = (netlists or {}).get(cell) or kit.cell_subckt(cell)
        pl = plan(kit, cell, pvt, st, sub)
        if only is not None:
            for a in pl.arcs:
                a.tables = {t: g for t, g in a.tables.items() if (a.pin, a.related_pin, a.timing_type, t) in only}
            pl.arcs = [a for a in pl.arcs if a.tables]
            if not pl.arcs:
                raise TTWError(f"{cell}: none of the tables {sorted(only)} is an arc of its structure")
        th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
        slews = [x for a in pl.arcs for t, (i1, i2, _) in a.tables.items()
                 for x in list(i1) + (list(i2) if t.endswith("_constraint") else [])]
        ramps[cell, pvt.name] = th.ramp(max(slews))
        with timeline(ramps[cell, pvt.name]):
            work.append(_decks(kit, cell, pvt, pl, st, th, sub))
        jobs += [j for *_, j in work[-1][2]] + [j for _, j in work[-1][3]] + [work[-1][5]]
    res = iter(run_jobs(jobs, n_jobs=n_jobs, cache=cache, dask=dask, label="sequential"))
    from ..run.runner import deck_dir
    out = []
    for pl, th, c2q, search, sides, pj in work:
        vdd = pl.pvt.vdd
        tables: dict = {}
        for a, stim, job in c2q:
            r = next(res)
            i1, i2, _ = a.tables[next(iter(a.tables))]
            got = c2q_tables(r["meas"], len(i1), len(i2), [e[2] for e in stim.edges], vdd, th,
                             str(deck_dir() / f"{job.name}.sp"))
            tables.setdefault((a.pin, a.related_pin, a.timing_type), {}).update(
                {t: got[t] for t in a.tables if t in got})
        for a in pl.arcs:
            lack = [t for t in a.tables if a.timing_type in ("clear", "preset", "combinational") or
                    a.timing_type.endswith("_edge")
                    if t not in tables.get((a.pin, a.related_pin, a.timing_type), {})]
            if lack:
                raise TTWError(f"{pl.cell}: {a.related_pin} -> {a.pin} {a.timing_type}: no deck measures {lack}")
        records, again = [], []
        for ch, job in search:
            for rec in _search_records(pl, ch, job, next(res), lenient=True):
                if rec.get("again"):
                    again.append(rec["key"])
                else:
                    records.append(rec)
        if again:
            records += _stretched(kit, pl, th, again, ramps[pl.cell, pl.pvt.name], n_jobs, cache, dask)
        caps = pin_caps(next(res), sides, vdd)
        raw_mpw: dict = {}
        by_key: dict = {}     # the largest over the sensitising vectors (the most restrictive)
        for rec in records:
            k = rec["key"][:6]
            by_key[k] = max(by_key.get(k, -math.inf), rec["x"])
        for a in pl.arcs:
            if a.timing_type in ("min_pulse_width",) or a.timing_type.startswith(("setup_", "hold_", "recovery_",
                                                                                     "removal_", "non_seq_")):
                tabs = {}
                for tname, (i1, i2, tmpl) in a.tables.items():
                    if a.timing_type == "min_pulse_width":
                        raw = [by_key[(a.pin, a.related_pin, a.timing_type, tname, c, None)] for c in i1]
                        raw_mpw[(a.pin, tname)] = raw
                        tabs[tname] = [[max(x, th.ramp(c))] for x, c in zip(raw, i1)]
                    else:
                        sw = tmpl in pl.swapped      # the probe keys are (related slew, constrained slew)
                        tabs[tname] = [[by_key[(a.pin, a.related_pin, a.timing_type, tname) + ((d, c) if sw else (c, d))]
                                        for d in i2] for c in i1]
                tables[(a.pin, a.related_pin, a.timing_type)] = tabs
        out.append(SeqResult(pl, tables, raw_mpw, caps, records,
                             {"structure": 1, "c2q": len(c2q), "search": len(search), "pincap": 1}))
    wall = time.time() - t0
    for r in out:
        r.decks["wall_s_batch"] = wall
    return out
