"""Characterisation results (ttw.char.comb.CellResult) -> the Liberty model (ttw.liberty.model).

What Liberty makes of the measured vectors: per (pin, related_pin, timing_type, timing_sense) one
default arc holding the worst case (pointwise largest) over its sensitising vectors, plus one
conditional arc (when / sdf_cond) per vector when there are several (combinational arcs only; a
three-state arc's vectors give its rise and fall halves). Pins: inputs with the measured capacitances;
outputs with the derived function / three_state and max_capacitance = the largest load of their grids.
Leakage: cell_leakage_power and one LeakageState per input state. Superset grids (the plan's
kit_grids set): each table keeps the kit's points plus the midpoints ttw.char.supergrid selects, on its own
grid (CellResult.superset, every point simulated: ttw.char.comb.refine_grids).
Internal power (when characterised, ttw.char.power): per (pin, related_pin) one when-less group holding
the MEAN over its sensitising vectors (each vector's energy per output toggle, equally likely): OpenSTA
(power/Power.cc findOutputInternalPower) applies a when-less group to every toggle of the output through
that pin, so the mean is the expected energy per toggle. Conditional groups (one per vector) only where
the kit's own groups of that pin pair carry `when` (sg13g2); the sky130 kit writes one when-less group per
pin pair (three-state enables aside), and OpenSTA weighs a when-less group beside `when` groups as one
more group of the same pin (installed 3.1: equal weights; newer: Boolean-difference duty, the when-less
one the full duty), so that structure would count it twice. Measured (reports/power_tt.md, section F): the
add4 end-to-end check reads -5.6 % with the mean, +28.1 % with the pointwise largest alone (the timing
arcs' rule, which matched the kit's when-less sky130 tables best: its tables are the highest-energy
vector's; the kit's own tables on the same adder read +37.7 %). A three-state vector (enable / disable) is
its own group with its `when`, as the kit writes them. Input pins: one when-less group (the held vector of the
largest energy: the kit's rule), or, where the kit's own input groups carry `when`, one group per held
vector with its `when` (OpenSTA sums input groups weighted by their when's duty: a when-less group
beside them would count twice).

Sequential cells (ttw.char.seq.SeqResult): the ff / latch group from the structure found by simulation
(state variables IQ / IQN, the output's function "IQ"), `clock : true` on the clock / enable pin, the
clock-to-output, clear / preset and latch D -> Q arcs, and the constraint groups (setup / hold /
recovery / removal with rise_constraint / fall_constraint on the kit's related x constrained grids,
min_pulse_width on its related-pin grid). min_pulse_width is written as max(raw, full ramp of the
pulse's edges), the kit's convention, with the raw values in a comment of the group (MPW_NOTE).
"""
from __future__ import annotations

import numpy as np

from ..char import supergrid, tristate
from ..char.comb import CellResult
from ..char.seq import SeqResult
from ..char.static import StaticResult
from ..errors import TTWError
from .model import Cell, InternalPower, LeakageState, PgPin, Pin, Sequential, Table, TimingArc

MPW_NOTE = ("min_pulse_width: written max(raw, ramp) with ramp = slew*derate/(hi-lo), the full ramp time of "
            "the pulse's edges; this is the kit's convention (its 0.5 and 1.5 ns columns equal the ramp). "
            "Raw width found by bisection (50 % to 50 %, Q must switch with <= {pct:g} % push-out), ns: {raw}")


def combine(stim_tables: list[dict]) -> dict:
    """Pointwise worst (largest) value of each table over several sensitising vectors."""
    out = {}
    for t in stim_tables:
        for name, tab in t.items():
            out[name] = tab if name not in out else np.maximum(out[name], tab)
    return out


def build_arcs(r: CellResult) -> list[TimingArc]:
    pl = r.plan
    groups: dict = {}
    for st in pl.stims:
        n = len(pl.grids[(st.pin, st.related_pin)][1])
        split = (st.pin, st.related_pin) in pl.fall_loads
        for (ttype, sense, table), tab in r.tables[st].items():
            if split:   # loads of the rise grid, then of the fall grid (ttw.char.comb.timing_jobs)
                tab = [row[n:] if "fall" in table else row[:n] for row in tab]
            groups.setdefault((st.pin, st.related_pin, ttype, sense), {}).setdefault(st, {})[table] = tab
    arcs = []
    for (pin, rp, ttype, sense), by_stim in groups.items():
        i1, i2, tmpl = pl.grids[(pin, rp)]
        fall_i2 = pl.fall_loads.get((pin, rp))
        k1, k2, _ = (pl.kit_grids or pl.grids)[(pin, rp)]
        kf = (pl.kit_fall_loads if pl.kit_grids else pl.fall_loads).get((pin, rp))

        def tables(tabs: dict, st=None) -> dict[str, Table]:
            out = {}
            for k, v in tabs.items():
                fall = fall_i2 is not None and "fall" in k
                x2 = list(fall_i2 if fall else i2)
                if r.superset is not None:      # refined beyond level 1 (ttw.char.comb.refine_grids)
                    out[k] = grid_table(tmpl, *r.superset[(pin, rp, (ttype, sense, k), st)], k1, kf if fall else k2)
                elif pl.kit_grids:
                    out[k] = superset_table(tmpl, list(i1), x2, np.asarray(v, float), k1, kf if fall else k2)
                else:
                    out[k] = Table(tmpl, list(i1), x2, np.asarray(v).tolist())
            return out

        arcs.append(TimingArc(pin, rp, ttype, sense, None, None, tables(combine(list(by_stim.values())))))
        if ttype == "combinational" and len(by_stim) > 1:
            for st, tabs in by_stim.items():
                arcs.append(TimingArc(pin, rp, ttype, sense, st.when, st.sdf_cond, tables(tabs, st)))
    return arcs


def grid_table(kit_template: str, x1: list, x2: list, values, kit1, kit2) -> Table:
    """A table on its own superset grid (every point simulated): the kit's template when the grid is the
    kit's, else ttw_delay_<rows>x<cols> (a delay template of that size)."""
    same = len(x1) == len(kit1) and len(x2) == len(kit2)
    name = kit_template if same else f"ttw_delay_{len(x1)}x{len(x2)}"
    return Table(name, list(x1), list(x2), np.asarray(values, float).tolist())


def superset_table(kit_template: str, x1: list, x2: list, v, kit1=None, kit2=None) -> Table:
    """One table simulated on the superset grid x1 x x2 (the kit's axes kit1 / kit2 and the midpoints
    ttw.char.supergrid simulated; default: the level-1 fine grid, kit points at even positions), kept on
    the kit's points plus the midpoints its bilinear reading needs (ttw.char.supergrid.select). The
    template is named for what it is: the kit's template when the kit's grid sufficed, else
    ttw_delay_<rows>x<cols> (a delay template of that size)."""
    rows, cols = supergrid.select(x1, x2, v, kit1=kit1, kit2=kit2)
    n1 = len(kit1) if kit1 is not None else (len(x1) + 1) // 2
    n2 = len(kit2) if kit2 is not None else (len(x2) + 1) // 2
    if len(rows) == n1 and len(cols) == n2:
        name = kit_template
    else:
        name = f"ttw_delay_{len(rows)}x{len(cols)}"
    return Table(name, [x1[i] for i in rows], [x2[j] for j in cols], v[np.ix_(rows, cols)].tolist())


def build_power(r: CellResult) -> list[InternalPower]:
    """InternalPower groups of a characterised cell (empty when characterise ran without power)."""
    pr = r.power
    if pr is None:
        return []
    out: list[InternalPower] = []
    pairs: dict = {}
    for o in pr.outputs:
        pairs.setdefault((o["stim"].pin, o["stim"].related_pin), []).append(o)

    def tables(o: dict, vals: dict) -> dict[str, Table]:
        return {t: Table(o["template"], list(o["slews"]), list(o["fall_loads"] if t == "fall_power" else o["loads"]),
                         np.asarray(v).tolist()) for t, v in vals.items()}

    for (pin, rp), os_ in pairs.items():
        comb = [o for o in os_ if not o["stim"].tristate]
        if comb:
            grids = {(tuple(o["slews"]), tuple(o["loads"]), tuple(o["fall_loads"])) for o in comb}
            if len(grids) > 1:
                raise TTWError(f"{r.cell} {rp}->{pin}: internal power vectors on different grids")
            names = [t for t in ("rise_power", "fall_power") if all(t in o for o in comb)]
            mean = {t: np.mean([np.asarray(o[t]) for o in comb], axis=0) for t in names}
            out.append(InternalPower(pin, rp, None, pr.related_pg_pin, tables(comb[0], mean)))
            if len(comb) > 1 and (pin, rp) in pr.out_when_pairs:
                out += [InternalPower(pin, rp, o["stim"].when, pr.related_pg_pin,
                                      tables(o, {t: o[t] for t in names})) for o in comb]
        for o in os_:
            if o["stim"].tristate:
                out.append(InternalPower(pin, rp, o["stim"].when, pr.related_pg_pin,
                                         tables(o, {t: o[t] for t in ("rise_power", "fall_power") if t in o})))

    def in_tables(d: dict) -> dict[str, Table]:
        return {t: Table(d["template"], list(d["slews"]), [], [[v] for v in d[t]])
                for t in ("rise_power", "fall_power")}

    for pin, (_, _, _, vec) in pr.pin_energy.items():
        if pin in pr.in_when_pins:
            out += [InternalPower(pin, None, d["vec"].when, pr.related_pg_pin, in_tables(d))
                    for d in pr.inputs if d["vec"].related_pin == pin]
        else:
            d = next(d for d in pr.inputs if d["vec"] == vec)
            out.append(InternalPower(pin, None, None, pr.related_pg_pin, in_tables(d)))
    return out


def build_seq_cell(r: SeqResult) -> Cell:
    pl = r.plan
    st = pl.st
    pins = {p: Pin(p, "input", **r.caps[p], clock=True if p == st.clock else None) for p in pl.ins}
    arcs, maxload = [], {st.out: 0.0, st.out_n: 0.0}
    for a in pl.arcs:
        vals = r.tables[(a.pin, a.related_pin, a.timing_type)]
        tabs = {}
        for t, (i1, i2, tmpl) in a.tables.items():
            tabs[t] = Table(tmpl, list(i1), list(i2), np.asarray(vals[t], float).tolist())
            if a.pin in (st.out, st.out_n):
                maxload[a.pin] = max(maxload[a.pin], max(i2))
        note = None
        if a.timing_type == "min_pulse_width":
            note = MPW_NOTE.format(pct=100 * pl.degrade, raw="; ".join(
                f"{t} " + " ".join(f"{x:.4f}" for x in r.raw_mpw[(a.pin, t)]) for t in a.tables))
        arcs.append(TimingArc(a.pin, a.related_pin, a.timing_type, a.timing_sense, None, None, tabs, note))
    if st.kind == "icg":      # a clock gate: a statetable, as the kits declare theirs (no ff / latch group)
        g = st.gating()
        pins[st.clock].clock_gate = "clock"
        pins[st.data].clock_gate = "enable"
        pins[st.out] = Pin(st.out, "output", max_capacitance=maxload[st.out], clock_gate="out",
                           state_function=g["state_function"])
        node = g["statetable"][1]
        pins[node] = Pin(node, "internal", internal_node=node)
        return Cell(pl.cell, area=pl.facts["area"], pg_pins=[PgPin(**pg) for pg in pl.facts["pg_pins"]], pins=pins,
                    arcs=arcs, clock_gating_integrated_cell=g["type"], statetable=[g["statetable"]], pvt=pl.pvt.name)
    pins[st.out] = Pin(st.out, "output", function="IQ", max_capacitance=maxload[st.out])
    if st.out_n:
        pins[st.out_n] = Pin(st.out_n, "output", function="IQN", max_capacitance=maxload[st.out_n])
    lk = r.leakage or {}      # ttw.char.seqleak: per input vector and Q
    return Cell(pl.cell, area=pl.facts["area"], pg_pins=[PgPin(**pg) for pg in pl.facts["pg_pins"]], pins=pins,
                arcs=arcs, sequential=[Sequential(st.kind, "IQ", "IQN", **st.expressions())], pvt=pl.pvt.name,
                internal_power=build_seq_power(getattr(r, "power", None)),
                cell_leakage_power=lk.get("cell_leakage_power"),
                leakage=[LeakageState(s["when"], dict(s["power"])) for s in lk.get("states") or []])


def build_seq_power(pw) -> list[InternalPower]:
    """A flip-flop's internal_power groups from ttw.char.power.seq_power_for's (tables, plan): Q <- clock
    (rise_power / fall_power by clock transition x Q load), the clock pin's own group (the data level
    of the larger mean |rise| + |fall|, when-less, as the kit's input groups) and the data pin's (the clock
    held high: the kit's, measured; ttw.char.power.seq_assemble). None: no groups."""
    if not pw:
        return []
    out, sp = pw
    qt, pt = sp.templates
    c2q = InternalPower(sp.q, sp.clk, None, sp.related_pg_pin,
                        {t: Table(qt, list(sp.slews), list(sp.loads), np.asarray(out["c2q"][t]).tolist())
                         for t in ("rise_power", "fall_power")})
    pin = out["pin"][out["pin_when_less"]]
    clk = InternalPower(sp.clk, None, None, sp.related_pg_pin,
                        {t: Table(pt, list(sp.pin_slews), [], [[v] for v in pin[t]]) for t in ("rise_power", "fall_power")})
    groups = [c2q, clk]
    if out.get("data"):
        d = out["data"][out["data_when_less"]]
        groups.append(InternalPower(sp.data, None, None, sp.related_pg_pin,
                                    {t: Table(sp.d_template, list(sp.d_slews), [], [[v] for v in d[t]])
                                     for t in ("rise_power", "fall_power")}))
    return groups


def build_static_cell(r: StaticResult) -> Cell:
    """A physical-only or constant cell (ttw.char.static): the kit's area and pg_pins, its pins with their
    directions, the measured input / inout capacitances, a constant output's function, leakage; no arcs."""
    pins = {}
    for p, d in r.pins.items():
        if d == "output":
            pins[p] = Pin(p, "output", function=r.functions[p]["function"])
        else:
            pins[p] = Pin(p, d, **r.caps.get(p, {}))
    lk = r.leakage or {}
    note = ("ttw: a physical-only cell (no output): area and pg_pins as the kit's interface, pin capacitance "
            "and leakage measured" if r.kind == "physical" else
            "ttw: a constant cell: each output's level at the DC operating point (function), leakage measured")
    return Cell(r.cell, area=r.facts["area"], pg_pins=[PgPin(**pg) for pg in r.facts["pg_pins"]], pins=pins,
                notes=[note], cell_leakage_power=lk.get("cell_leakage_power"),
                leakage=[LeakageState(s["when"] or None, dict(s["power"])) for s in lk.get("states") or []],
                pvt=r.pvt.name)


def build_cell(r: CellResult | SeqResult | StaticResult) -> Cell:
    if isinstance(r, SeqResult):
        return build_seq_cell(r)
    if isinstance(r, StaticResult):
        return build_static_cell(r)
    pl = r.plan
    pins = {p: Pin(p, "input", **r.caps[p]) for p in pl.ins}
    for o in pl.outs:
        i2max = max(max(list(g[1]) + pl.fall_loads.get((pin, rp), [])) for (pin, rp), g in pl.grids.items()
                    if pin == o)
        pins[o] = Pin(o, "output", function=pl.functions[o]["function"],
                      three_state=pl.functions[o]["three_state"], max_capacitance=i2max)
    lk = r.leakage or {}
    arcs = build_arcs(r)
    notes = [tristate.RULE_NOTE] if any(a.timing_type == "three_state_disable" for a in arcs) else []
    return Cell(pl.cell, area=pl.facts["area"], pg_pins=[PgPin(**pg) for pg in pl.facts["pg_pins"]], pins=pins,
                arcs=arcs, notes=notes, cell_leakage_power=lk.get("cell_leakage_power"),
                leakage=[LeakageState(s["when"], dict(s["power"])) for s in lk.get("states") or []],
                internal_power=build_power(r), pvt=pl.pvt.name)
