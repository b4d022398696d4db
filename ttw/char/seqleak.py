"""Leakage of flip-flops and latches per state: the input vector and the stored value (issue 22).

A storage loop has more than one DC operating point, so the combinational leakage deck (ttw.char.leakage:
one `op` per input vector) cannot choose the stored value. Each state is therefore reached the way a
circuit reaches it and then solved at DC from there:

  deck A (ttw/decks/seq_leak_set.sp, one transient per state): the asynchronous pins inactive, the data
    pins at levels whose next_state is Q whatever the present state (Structure.init_levels), the clock's
    active edge (a flip-flop) or the enable transparent (a latch) captures Q; then the clock goes to the
    state's level (a flip-flop: only its inactive edge can follow), the data pins to the state's levels
    (nothing captures them now), the asynchronous pins last; every node of the cell is read at the end;
  deck B (ttw/decks/cell_leak.sp, one DC operating point per state): the state's input vector, every node
    of the cell `.nodeset` at its deck-A value, the options and the per-pg-pin sources of the
    combinational leakage deck; its Q must be the state's Q (else the state was not reached: an error
    naming both decks).

States: every input vector with Q = 0 and Q = 1 where that is consistent: an active clear forces Q = 0, an
active preset Q = 1 (both active: the clear_preset value), a transparent latch holds its data function.
`when` is the input vector and Q in the kit's form ("CLK&D&!Q"); cell_leakage_power is the mean over the
states (each equiprobable, the rule of ttw.char.leakage). Clock gates (kind icg) have no state of their
own a pin shows: not done here (their Liberty has no leakage groups; the library report says so).
"""
from __future__ import annotations

import itertools

from ..decks import pwl, render
from ..errors import RunError, TTWError
from ..kit import Kit
from ..kit.netlist import instance, netlist_io
from ..kit.pvt import PVT
from ..run.pool import Job, run_jobs
from .leakage import RULE, leakage_deck, leakage_model, when_of

RAMP_NS = 0.05         # input edges of deck A
STEP_NS = 1.5          # between its phases
SETTLE_NS = 3.0        # after the last phase, before the nodes are read
TMAX_PS = 300.0        # deck A reads settled levels only (the DC deck gives the currents)


def _levels_ok(st, vec: dict, q: int) -> bool:
    """Whether (input levels, Q) is a state the cell can hold."""
    clr = st.clear and vec.get(st.clear[0]) == st.clear[1]
    pre = st.preset and vec.get(st.preset[0]) == st.preset[1]
    if clr and pre:
        return st.clear_preset is not None and q == (1 if st.clear_preset[0] == "H" else 0)
    if clr:
        return q == 0
    if pre:
        return q == 1
    if st.kind == "latch" and vec[st.clock] == (1 if st.rising else 0):
        return st.next_value({p: vec[p] for p in st.data_pins}, q) == q and \
            st.next_value({p: vec[p] for p in st.data_pins}, 1 - q) == q
    return True


def states_of(st, ins: list[str]) -> list[tuple[tuple, int]]:
    """(input vector in `ins` order, Q) of every state the cell can hold."""
    if st.kind == "icg":
        raise TTWError(f"{st.out}: a clock gate: no per-state leakage (ttw.char.seqleak)")
    out = []
    for v in itertools.product((0, 1), repeat=len(ins)):
        vec = dict(zip(ins, v))
        out += [(v, q) for q in (0, 1) if _levels_ok(st, vec, q)]
    return out


def internal_nets(subckt: str) -> list[str]:
    """The subcircuit's nets that are not its pins (device terminals only, sorted)."""
    lines = subckt.strip().splitlines()
    ports = set(lines[0].split()[2:])
    nets = set()
    for line in lines[1:]:
        t = line.split()
        if t and t[0][:1] in "Xx" and len(t) > 5:
            nets.update(n for n in t[1:5] if "=" not in n)
        elif t and t[0][:1] in "CcRr" and len(t) > 3:
            nets.update(t[1:3])
    return sorted(n for n in nets if n not in ports and n not in ("0",))


def _is_q(v_frac: float | None, q: int) -> bool:
    """Whether a level (x VDD) reads as Q = q (the structure deck's 10 / 90 % bands)."""
    return v_frac is not None and (v_frac > 0.9 if q else v_frac < 0.1)


def set_deck(kit: Kit, cell: str, pvt: PVT, subckt: str, st, ins: list[str], outs: list[str], vec: tuple,
             q: int) -> tuple[str, list[str]]:
    """Deck A of one state: (deck text, the nodes it reads, in the order of its nv_<k> results)."""
    vdd = pvt.vdd
    target = dict(zip(ins, vec))
    asyncs = {a[0] for a in (st.clear, st.preset) if a}
    init = st.init_levels(q)
    active = 1 if st.rising else 0
    level = {p: target[p] for p in ins}          # what each pin is held at from t = 0 unless staged below
    for a in (st.clear, st.preset):
        if a:
            level[a[0]] = 1 - a[1]                  # inactive
    for p, x in init.items():
        level[p] = x
    level[st.clock] = 1 - active if st.kind == "ff" else active
    story = []
    waves = {p: [(0.0, level[p] * vdd)] for p in ins}

    def move(p: str, x: int, t: float) -> None:
        if level[p] != x:
            waves[p] += [(t, level[p] * vdd), (t + RAMP_NS, x * vdd)]
            level[p] = x

    t = STEP_NS
    if st.kind == "ff":
        move(st.clock, active, t)
        story.append(f"{st.clock}'s active edge at {t:g} ns captures Q = {q}")
        t += STEP_NS
        move(st.clock, target[st.clock], t)
    else:
        story.append(f"{st.clock} transparent from 0 with the data giving Q = {q}")
        move(st.clock, target[st.clock], t)
    t += STEP_NS
    for p in st.data_pins + [p for p in ins if p not in st.data_pins and p != st.clock and p not in asyncs]:
        move(p, target[p], t)
    t += STEP_NS
    for p in sorted(asyncs):
        move(p, target[p], t)
    tstop = t + SETTLE_NS
    nodes = internal_nets(subckt)
    pins = subckt.strip().splitlines()[0].split()[2:]
    conn = {p: f"n_{p.lower()}" for p in ins}
    conn.update({o: f"y_{o.lower()}" for o in outs})
    reads, names = [], []
    for k, n in enumerate([f"x0.{n}" for n in nodes] + [f"y_{o.lower()}" for o in outs]):
        reads += [f"let nv{k} = v({n})[length(time) - 1]", f'echo "nv_{k} = $&nv{k}"']
        names.append(n)
    deck = render("seq_leak_set", cell=cell, when=_when(ins, vec, st, q), q=str(q), story="; ".join(story),
                  corner=pvt.corner, vdd=f"{vdd:.6g}", temp=f"{pvt.temp:g}", models=kit.model_line(pvt.corner),
                  subckt=subckt.strip(),
                  sources="\n".join(f"V_{p} n_{p.lower()} 0 {pwl([(t * 1e-9, v) for t, v in w])}"
                                     for p, w in waves.items()),
                  instance=instance(cell, pins, conn, "0"), tstop=f"{tstop:g}n", tmax=f"{TMAX_PS:g}p",
                  reads="\n".join(reads))
    return deck, names


def _when(ins, vec, st, q) -> str:
    return when_of(ins, vec) + ("&" if ins else "") + (st.out if q else f"!{st.out}")


def dc_deck(kit: Kit, cell: str, pvt: PVT, subckt: str, ins: list[str], vec: tuple, nodeset: dict,
            outs: list[str]) -> tuple[str, tuple]:
    """Deck B of one state: the combinational leakage deck (ttw.char.leakage.leakage_deck) for this one
    vector, every node `.nodeset` at its deck-A value, and the outputs read after the operating point."""
    by_out = {f"y_{o.lower()}": f"nc_{o}" for o in outs}       # the leakage deck's open outputs
    reads = [f"let q{k} = v(nc_{o})" for k, o in enumerate(outs)] + \
        [f'echo "vq_{k} = $&q{k}"' for k in range(len(outs))]
    deck, ins2, vecs, pgs, primary = leakage_deck(kit, cell, pvt, subckt, ins, vecs=[vec],
                                                  nodeset={by_out.get(n, n): v for n, v in nodeset.items()},
                                                  reads=reads)
    return deck, (ins2, vecs, pgs, primary)


def measure(kit: Kit, items: list[tuple], n_jobs=None, cache=None, dask=None) -> dict:
    """items: (cell, PVT, Structure, subckt text). Returns {(cell, PVT name): leakage model, or the reason
    it is not measured (a str: clock gates)}. A state the decks do not reach is an error naming them."""
    out, plan = {}, []
    for cell, pvt, st, sub in items:
        if st.kind == "icg":
            out[(cell, pvt.name)] = "clock gate: no per-state leakage (ttw.char.seqleak)"
            continue
        ins, outs = netlist_io(sub)
        for vec, q in states_of(st, ins):
            deck, names = set_deck(kit, cell, pvt, sub, st, ins, outs, vec, q)
            tag = "".join(map(str, vec)) + f"q{q}"
            plan.append((cell, pvt, st, sub, ins, outs, vec, q, names,
                         Job(f"{pvt.name}__{cell}__leakset_{tag}", deck)))
    if not plan:
        return out
    res_a = run_jobs([p[-1] for p in plan], n_jobs=n_jobs, cache=cache, dask=dask, label="leakage set (seq)")
    jobs_b, metas = [], []
    for (cell, pvt, st, sub, ins, outs, vec, q, names, ja), ra in zip(plan, res_a):
        vals = {n: ra["meas"].get(f"nv_{k}") for k, n in enumerate(names)}
        miss = [n for n, v in vals.items() if v is None]
        if miss:
            raise RunError(f"{ja.name}: node values {miss[:4]} not reported")
        oq = vals[f"y_{st.out.lower()}"] / pvt.vdd
        if not _is_q(oq, q):
            raise RunError(f"{ja.name}: Q reads {oq:.2f} x VDD at the end of the set deck, the state has Q = {q}")
        deck, meta = dc_deck(kit, cell, pvt, sub, ins, vec, vals, outs)
        jobs_b.append(Job(ja.name.replace("__leakset_", "__leakdc_"), deck))
        metas.append(meta)
    res_b = run_jobs(jobs_b, n_jobs=n_jobs, cache=cache, dask=dask, label="leakage (seq)")
    per: dict = {}
    for (cell, pvt, st, sub, ins, outs, vec, q, names, ja), jb, rb, meta in zip(plan, jobs_b, res_b, metas):
        oq = rb["meas"].get(f"vq_{outs.index(st.out)}")
        if not _is_q(None if oq is None else oq / pvt.vdd, q):
            raise RunError(f"{jb.name}: the DC operating point's Q is {oq} V, not the state's Q = {q} set by "
                           f"{ja.name}")
        s = leakage_model(rb, meta, pvt.vdd, jb.name)["states"][0]
        s["when"] = _when(ins, vec, st, q)
        s["vector"] = dict(s["vector"], **{st.out: q})
        per.setdefault((cell, pvt.name), []).append(s)
    for key, states in per.items():
        tot = [sum(s["power"].values()) for s in states]
        out[key] = {"rule": RULE + " (flip-flops and latches: input vector x Q)",
                    "cell_leakage_power": sum(tot) / len(tot), "states": states}
    return out


def seq_leakage(kit: Kit, results: list, n_jobs=None, cache=None, dask=None) -> dict:
    """Attach `leakage` to every sequential result (ttw.char.seq.SeqResult) but clock gates, on the
    netlist it was characterised with (plan.subckt); returns {cell: reason} of those not done."""
    got = measure(kit, [(r.cell, r.pvt, r.plan.st, r.plan.subckt) for r in results], n_jobs=n_jobs,
                  cache=cache, dask=dask)
    skipped = {}
    for r in results:
        v = got.get((r.cell, r.pvt.name))
        if isinstance(v, dict):
            r.leakage = v
        else:
            skipped[r.cell] = v or "not measured"
    return skipped
