"""Characterisation results (ttw.char.comb.CellResult) -> the Liberty model (ttw.liberty.model).

What Liberty makes of the measured vectors: per (pin, related_pin, timing_type, timing_sense) one
default arc holding the worst case (pointwise largest) over its sensitising vectors, plus one
conditional arc (when / sdf_cond) per vector when there are several (combinational arcs only; a
three-state arc's vectors give its rise and fall halves). Pins: inputs with the measured capacitances;
outputs with the derived function / three_state and max_capacitance = the largest load of their grids.
Leakage: cell_leakage_power and one LeakageState per input state.

Sequential cells (ttw.char.seq.SeqResult): the ff / latch group from the structure found by simulation
(state variables IQ / IQN, the output's function "IQ"), `clock : true` on the clock / enable pin, the
clock-to-output, clear / preset and latch D -> Q arcs, and the constraint groups (setup / hold /
recovery / removal with rise_constraint / fall_constraint on the kit's related x constrained grids,
min_pulse_width on its related-pin grid). min_pulse_width is written as max(raw, full ramp of the
pulse's edges), the kit's convention, with the raw values in a comment of the group (MPW_NOTE).
"""
from __future__ import annotations

import numpy as np

from ..char.comb import CellResult
from ..char.seq import SeqResult
from .model import Cell, LeakageState, PgPin, Pin, Sequential, Table, TimingArc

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

        def tables(tabs: dict) -> dict[str, Table]:
            return {k: Table(tmpl, list(i1), list(fall_i2 if fall_i2 is not None and "fall" in k else i2),
                             np.asarray(v).tolist()) for k, v in tabs.items()}

        arcs.append(TimingArc(pin, rp, ttype, sense, None, None, tables(combine(list(by_stim.values())))))
        if ttype == "combinational" and len(by_stim) > 1:
            for st, tabs in by_stim.items():
                arcs.append(TimingArc(pin, rp, ttype, sense, st.when, st.sdf_cond, tables(tabs)))
    return arcs


def build_seq_cell(r: SeqResult) -> Cell:
    pl = r.plan
    st = pl.st
    pins = {p: Pin(p, "input", **r.caps[p], clock=True if p == st.clock else None) for p in pl.ins}
    arcs, maxload = [], 0.0
    for a in pl.arcs:
        vals = r.tables[(a.pin, a.related_pin, a.timing_type)]
        tabs = {}
        for t, (i1, i2, tmpl) in a.tables.items():
            tabs[t] = Table(tmpl, list(i1), list(i2), np.asarray(vals[t], float).tolist())
            if a.pin == st.out:
                maxload = max(maxload, max(i2))
        note = None
        if a.timing_type == "min_pulse_width":
            note = MPW_NOTE.format(pct=100 * pl.degrade, raw="; ".join(
                f"{t} " + " ".join(f"{x:.4f}" for x in r.raw_mpw[(a.pin, t)]) for t in a.tables))
        arcs.append(TimingArc(a.pin, a.related_pin, a.timing_type, a.timing_sense, None, None, tabs, note))
    pins[st.out] = Pin(st.out, "output", function="IQ", max_capacitance=maxload)
    return Cell(pl.cell, area=pl.facts["area"], pg_pins=[PgPin(**pg) for pg in pl.facts["pg_pins"]], pins=pins,
                arcs=arcs, sequential=[Sequential(st.kind, "IQ", "IQN", **st.expressions())], pvt=pl.pvt.name)


def build_cell(r: CellResult | SeqResult) -> Cell:
    if isinstance(r, SeqResult):
        return build_seq_cell(r)
    pl = r.plan
    pins = {p: Pin(p, "input", **r.caps[p]) for p in pl.ins}
    for o in pl.outs:
        i2max = max(max(list(g[1]) + pl.fall_loads.get((pin, rp), [])) for (pin, rp), g in pl.grids.items()
                    if pin == o)
        pins[o] = Pin(o, "output", function=pl.functions[o]["function"],
                      three_state=pl.functions[o]["three_state"], max_capacitance=i2max)
    lk = r.leakage or {}
    return Cell(pl.cell, area=pl.facts["area"], pg_pins=[PgPin(**pg) for pg in pl.facts["pg_pins"]], pins=pins,
                arcs=build_arcs(r), cell_leakage_power=lk.get("cell_leakage_power"),
                leakage=[LeakageState(s["when"], dict(s["power"])) for s in lk.get("states") or []],
                pvt=pl.pvt.name)
