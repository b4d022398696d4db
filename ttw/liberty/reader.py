"""Reading Liberty files (ours or any) into the model, values in ns, pF and nW."""
from __future__ import annotations

import os
from pathlib import Path

from ..errors import TTWError
from ..kit import libhdr
from ..kit.units import cap_scale, energy_scale, power_scale, time_scale
from .model import (Cell, InternalPower, LeakageState, Library, OperatingPoint, PgPin, Pin, Sequential, Table,
                    TimingArc, _var_scale)


def _normalise_header(h: dict) -> tuple[dict, float, float]:
    ts = time_scale(h.get("time_unit") or "1ns")
    cs = cap_scale(h.get("capacitive_load_unit") or (1.0, "pf"))
    n = dict(h)
    n["source_time_unit"] = h.get("time_unit")
    n["source_capacitive_load_unit"] = h.get("capacitive_load_unit")
    n["time_unit"] = "1ns"
    n["capacitive_load_unit"] = (1.0, "pf")
    if n.get("default_max_transition") is not None:
        n["default_max_transition"] *= ts
    for k in ("default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap"):
        if n.get(k) is not None:
            n[k] *= cs
    return n, ts, cs


def _scale2(vals, s):
    return [[x * s for x in r] for r in vals]


def cell_to_model(facts: dict, ref: list[dict], header: dict, ts: float, cs: float) -> Cell:
    """One cell of a parsed file (libhdr facts + reference tables) -> Cell, values scaled to ns / pF."""
    tmpl = {t["name"]: t for t in header.get("lu_table_templates") or []}
    cell = Cell(facts["cell"], area=facts.get("area"),
                pg_pins=[PgPin(**{k: v for k, v in pg.items()}) for pg in facts.get("pg_pins", [])])
    for pin, p in facts["pins"].items():
        cap = {k: None if p.get(k) is None else p[k] * cs
               for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")}
        cell.pins[pin] = Pin(pin, p.get("direction"), **cap, function=p.get("function"),
                             three_state=p.get("three_state"),
                             max_transition=None if p.get("max_transition") is None else p["max_transition"] * ts,
                             related_power_pin=p.get("related_power_pin") or None,
                             related_ground_pin=p.get("related_ground_pin") or None,
                             clock=_bool(p.get("clock")),
                             clock_gate=next((r for r in ("clock", "enable", "out")
                                              if _bool(p.get(f"clock_gate_{r}_pin"))), None),
                             state_function=p.get("state_function"), internal_node=p.get("internal_node"))
    cell.clock_gating_integrated_cell = facts.get("clock_gating_integrated_cell")
    cell.statetable = [(t["args"][0], t["args"][1], t["table"]) for t in facts.get("statetable") or []]
    for g in facts.get("sequential") or []:
        names = list(g.get("names") or []) + ["IQ", "IQN"]
        cell.sequential.append(Sequential(g["kind"], names[0], names[1],
                                          **{k: v for k, v in g.items() if k not in ("kind", "names")}))
    i = 0
    for pin, p in facts["pins"].items():
        for t in p["timing"]:
            r = ref[i]
            i += 1
            arc = TimingArc(pin, t.get("related_pin"), t.get("timing_type"), t.get("timing_sense"),
                            t.get("when"), t.get("sdf_cond"))
            for tname, tab in r["tables"].items():
                vals = tab.get("values") or [[0.0]]
                if tab["template"] == "scalar" or (not tab.get("index_1") and len(vals) == 1
                                                   and len(vals[0]) == 1):
                    arc.tables[tname] = Table("scalar", [], [], vals[0][0] * ts)
                    continue
                tv = tmpl.get(tab["template"], {})
                s1 = _var_scale(tv.get("variable_1", "input_net_transition"), ts, cs)
                s2 = _var_scale(tv.get("variable_2", "total_output_net_capacitance"), ts, cs)
                i1 = [x * s1 for x in tab.get("index_1") or []]
                i2 = [x * s2 for x in tab.get("index_2") or []]
                if not i2 and len(vals) == 1 and len(i1) > 1:   # 1-D table: one row of values
                    vals = [[x] for x in vals[0]]
                arc.tables[tname] = Table(tab["template"], i1, i2, _scale2(vals, ts))
            cell.arcs.append(arc)
    return cell


def _bool(v) -> bool | None:
    if v is None:
        return None
    if isinstance(v, bool):
        return v
    return str(v).strip().strip('"').lower() == "true"


def read_library(path: str | os.PathLike) -> Library:
    """Parse a Liberty file (ours or any) into a Library, in ns and pF.

    Values are converted from the file's own time_unit and capacitive_load_unit; the returned header
    says time_unit "1ns", capacitive_load_unit (1.0, "pf") and keeps the file's units as
    source_time_unit / source_capacitive_load_unit. Leakage (cell_leakage_power, leakage_power groups)
    is returned in nW, internal power (Cell.internal_power) in pJ; the header's leakage_power_unit stays the file's. Every cell's `source` is the
    path. Not cached (use ttw.kit.libhdr for shipped files).
    """
    path = Path(path)
    lib = libhdr.parse_file(path)
    h, ts, cs = _normalise_header(libhdr.header_from_group(lib))
    cells = []
    ps = power_scale(h.get("leakage_power_unit") or "1nW")
    for g in lib.get_groups("cell"):
        f, r = libhdr.cell_from_group(g)
        c = cell_to_model(f, r, h, ts, cs)
        c.source = str(path)
        for arc, name, tab in c.tables():
            try:
                tab.check_finite(f"cell {c.name} arc {arc.label()} table {name}")
            except TTWError as e:
                raise TTWError(f"{path}: {e}") from None
        lk = libhdr.leakage_from_group(g)
        if lk:
            c.cell_leakage_power, c.leakage = scale_leakage(lk, ps)
        c.internal_power = power_to_model(libhdr.power_from_group(g), h, ts, cs)
        cells.append(c)
    return Library(libhdr._name(lib) or path.stem, h, pvt_of(h), cells)


def power_to_model(groups: list[dict], header: dict, ts: float, cs: float) -> list[InternalPower]:
    """libhdr.power_from_group dicts (file units) -> InternalPower groups in pJ, indices in ns / pF.
    header: the normalised header (its power_lut_templates say which variable each index holds;
    source_capacitive_load_unit and voltage_unit give the energy unit)."""
    es = energy_scale(header.get("voltage_unit") or "1V",
                      header.get("source_capacitive_load_unit") or header.get("capacitive_load_unit") or (1.0, "pf"))
    tmpl = {t["name"]: t for t in header.get("power_lut_templates") or []}
    out = []
    for g in groups:
        ip = InternalPower(g["pin"], g.get("related_pin"), g.get("when"), g.get("related_pg_pin"))
        for tname, tab in g["tables"].items():
            vals = tab.get("values") or [[0.0]]
            if tab["template"] == "scalar" or (not tab.get("index_1") and len(vals) == 1 and len(vals[0]) == 1):
                ip.tables[tname] = Table("scalar", [], [], vals[0][0] * es)
                continue
            tv = tmpl.get(tab["template"], {})
            s1 = _var_scale(tv.get("variable_1", "input_transition_time"), ts, cs)
            s2 = _var_scale(tv.get("variable_2", "total_output_net_capacitance"), ts, cs)
            i1 = [x * s1 for x in tab.get("index_1") or []]
            i2 = [x * s2 for x in tab.get("index_2") or []]
            if not i2 and len(vals) == 1 and len(i1) > 1:    # 1-D table: one row of values
                vals = [[x] for x in vals[0]]
            ip.tables[tname] = Table(tab["template"], i1, i2, _scale2(vals, es))
        out.append(ip)
    return out


def scale_leakage(lk: dict, ps: float) -> tuple[float | None, list[LeakageState]]:
    """leakage_from_group values (file units) -> (cell_leakage_power, states) in nW (ps: nW per file unit)."""
    clp = None if lk.get("cell_leakage_power") is None else lk["cell_leakage_power"] * ps
    return clp, [LeakageState(s["when"], {k: v * ps for k, v in s["power"].items()}) for s in lk.get("states") or []]


def pvt_of(header: dict) -> OperatingPoint:
    """The PVT of a library header: its default operating conditions."""
    name = header.get("default_operating_conditions")
    for o in header.get("operating_conditions") or []:
        if o["name"] == name or name is None:
            return OperatingPoint(o["name"], o.get("process"), o.get("voltage"), o.get("temperature"))
    return OperatingPoint(name or "nominal", header.get("nom_process"), header.get("nom_voltage"),
                          header.get("nom_temperature"))
