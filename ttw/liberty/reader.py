"""Reading Liberty files (ours or any) into the model, values in ns, pF and nW."""
from __future__ import annotations

import os
from pathlib import Path

from ..kit import libhdr
from ..kit.units import cap_scale, power_scale, time_scale
from .model import _var_scale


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


def cell_to_model(facts: dict, ref: list[dict], header: dict, ts: float, cs: float) -> dict:
    """One cell of a parsed file (libhdr facts + tables) -> data model, values scaled to ns/pF."""
    tmpl = {t["name"]: t for t in header.get("lu_table_templates") or []}
    cell = {"cell": facts["cell"], "area": facts.get("area"), "pg_pins": facts.get("pg_pins", []),
            "pins": {}, "arcs": []}
    for pin, p in facts["pins"].items():
        d = {"direction": p.get("direction")}
        for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            d[k] = None if p.get(k) is None else p[k] * cs
        d["function"] = p.get("function")
        d["three_state"] = p.get("three_state")
        if p.get("max_transition") is not None:
            d["max_transition"] = p["max_transition"] * ts
        for k in ("related_power_pin", "related_ground_pin"):
            if p.get(k):
                d[k] = p[k]
        cell["pins"][pin] = d
    i = 0
    for pin, p in facts["pins"].items():
        for t in p["timing"]:
            r = ref[i]
            i += 1
            arc = {"pin": pin, **{k: t.get(k) for k in libhdr.TIMING_ATTRS}, "template": None,
                   "index_1": [], "index_2": [], "tables": {}}
            for tname, tab in r["tables"].items():
                vals = tab.get("values") or [[0.0]]
                if tab["template"] == "scalar" or (not tab.get("index_1") and len(vals) == 1
                                                   and len(vals[0]) == 1):
                    arc["tables"][tname] = vals[0][0] * ts
                    continue
                tv = tmpl.get(tab["template"], {})
                s1 = _var_scale(tv.get("variable_1", "input_net_transition"), ts, cs)
                s2 = _var_scale(tv.get("variable_2", "total_output_net_capacitance"), ts, cs)
                i1 = [x * s1 for x in tab.get("index_1") or []]
                i2 = [x * s2 for x in tab.get("index_2") or []]
                if not i2 and len(vals) == 1 and len(i1) > 1:   # 1-D table: one row of values
                    vals = [[x] for x in vals[0]]
                if arc["template"] is None:
                    arc.update(template=tab["template"], index_1=i1, index_2=i2)
                elif (tab["template"], i1, i2) != (arc["template"], arc["index_1"], arc["index_2"]):
                    arc.setdefault("table_index", {})[tname] = {
                        "template": tab["template"], "index_1": i1, "index_2": i2}
                arc["tables"][tname] = _scale2(vals, ts)
            cell["arcs"].append(arc)
    return cell


def read_library(path: str | os.PathLike) -> tuple[dict, list[dict]]:
    """Parse a Liberty file (ours or any) into (header, cells) of the data model, in ns and pF.

    Values are converted from the file's own time_unit and capacitive_load_unit; the returned header
    says time_unit "1ns", capacitive_load_unit (1.0, "pf") and keeps the file's units as
    source_time_unit / source_capacitive_load_unit. A cell's "leakage" (cell_leakage_power,
    leakage_power groups) is returned in nW; the header's leakage_power_unit stays the file's.
    Not cached (use ttw.kit.libhdr for shipped files).
    """
    path = Path(path)
    lib = libhdr.parse_file(path)
    h, ts, cs = _normalise_header(libhdr.header_from_group(lib))
    cells = []
    ps = power_scale(h.get("leakage_power_unit") or "1nW")
    for g in lib.get_groups("cell"):
        f, r = libhdr.cell_from_group(g)
        cells.append(cell_to_model(f, r, h, ts, cs))
        lk = libhdr.leakage_from_group(g)
        if lk:
            cells[-1]["leakage"] = scale_leakage(lk, ps)
    return h, cells


def scale_leakage(lk: dict, ps: float) -> dict:
    """leakage_from_group values (file units) -> nW (ps: nW per file unit)."""
    return {"cell_leakage_power": None if lk.get("cell_leakage_power") is None
            else lk["cell_leakage_power"] * ps,
            "states": [{"when": s["when"], "power": {k: v * ps for k, v in s["power"].items()}}
                       for s in lk.get("states") or []]}


def pvt_of(header: dict) -> dict:
    """The PVT of a library header: its default operating conditions."""
    name = header.get("default_operating_conditions")
    for o in header.get("operating_conditions") or []:
        if o["name"] == name or name is None:
            return {"name": o["name"], "process": o.get("process"), "voltage": o.get("voltage"),
                    "temperature": o.get("temperature")}
    return {"name": name or "nominal", "process": header.get("nom_process"),
            "voltage": header.get("nom_voltage"), "temperature": header.get("nom_temperature")}
