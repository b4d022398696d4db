"""Writing the typed model (ttw.liberty.model) as a Liberty file.

Only present tables are written, with one rule from OpenSTA (it warns "missing rise_transition" /
"missing cell_rise" otherwise): a cell_rise needs a rise_transition and vice versa (same for fall). For
a three_state_disable arc a missing transition table is written as a scalar 0, as the kit does;
read_library then returns it as Table("scalar", values=0.0). Every table carries its own template and
index_1 / index_2. A NaN or inf anywhere is an error naming the file, cell, arc and table.

The header is written by the project from header facts (ttw.kit.libhdr.header of the shipped file): units,
thresholds, derate and template names come from the kit; nom_*, operating_conditions,
default_operating_conditions and voltage_map come from the library's operating point. No shipped table
is ever copied.
"""
from __future__ import annotations

import math
import os
from pathlib import Path
from typing import Any, Iterable

from ..errors import TTWError
from ..kit import Kit, atomic_write_text, libhdr
from ..kit.pvt import PVT, shipped_for
from ..kit.units import cap_scale, energy_scale, power_scale, time_scale
from ..char.comb import CellResult
from .builder import build_cell
from .model import POWER_TABLES, Cell, InternalPower, Library, OperatingPoint, Table, TimingArc, _var_scale

NUM = "%.8g"          # 8 significant digits: ps-level values in ns keep far more than 4 digits


# --- formatting -----------------------------------------------------------------------------------------
def num(x: float) -> str:
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"non-finite number {x}")
    s = NUM % x
    return "0" if s in ("-0", "0") else s


def q(s: Any) -> str:
    return '"' + str(s).replace('"', '\\"') + '"'


def _row(xs: Iterable[float], scale: float) -> str:
    return q(", ".join(num(x * scale) for x in xs))


class _W:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def __call__(self, s: str):
        self.lines.append("  " * self.depth + s)

    def open(self, s: str):
        self(s + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self("}")


def _templates(header: dict, cells: list[Cell]) -> list[dict]:
    """The header's lu_table_templates, plus a delay template for any name the tables use that it lacks."""
    out = list(header.get("lu_table_templates") or [])
    have = {t["name"] for t in out} | {"scalar"}
    for c in cells:
        for _, _, tab in c.tables():
            name, i1, i2 = tab.template, tab.index_1, tab.index_2
            if name and name not in have:
                t = {"name": name, "variable_1": "input_net_transition",
                     "index_1": [float(i + 1) for i in range(len(i1 or []))]}
                if i2:
                    t["variable_2"] = "total_output_net_capacitance"
                    t["index_2"] = [float(i + 1) for i in range(len(i2))]
                out.append(t)
                have.add(name)
    return out


def power_template_name(tab: Table) -> str:
    """The template of a power table: its own, or (a cell the kit does not ship) one named by its shape."""
    return tab.template or (f"ttw_power_{len(tab.index_1)}x{len(tab.index_2)}" if tab.index_2
                            else f"ttw_power_{len(tab.index_1)}")


def _power_templates(header: dict, cells: list[Cell]) -> list[dict]:
    """The header's power_lut_templates, plus one for any name the power tables use that it lacks
    (variables: input_transition_time, and total_output_net_capacitance for an output group)."""
    out = list(header.get("power_lut_templates") or [])
    have = {t["name"] for t in out} | {"scalar"}
    for c in cells:
        for ip in c.internal_power:
            for tab in ip.tables.values():
                name = power_template_name(tab)
                if tab.scalar or name in have:
                    continue
                t = {"name": name, "variable_1": "input_transition_time",
                     "index_1": [float(i + 1) for i in range(len(tab.index_1))]}
                if tab.index_2:
                    t["variable_2"] = "total_output_net_capacitance"
                    t["index_2"] = [float(i + 1) for i in range(len(tab.index_2))]
                out.append(t)
                have.add(name)
    return out


# --- writer ---------------------------------------------------------------------------------------------
def library_text(lib: Library, *, time_unit: str | None = None, capacitive_load_unit=None,
                 comment: str | None = None) -> str:
    """The Liberty text of `write_library` (see there)."""
    lib_name, header, cells, pvt = lib.name, lib.header, lib.cells, lib.pvt
    for k in ("name", "process", "voltage", "temperature"):
        if getattr(pvt, k) is None:
            raise TTWError(f"library {lib_name}: operating point lacks '{k}'")
    h_ts = time_scale(header.get("time_unit") or "1ns")       # ns per header time unit
    time_unit = time_unit or header.get("time_unit") or "1ns"
    cap_unit = tuple(capacitive_load_unit or header.get("capacitive_load_unit") or (1.0, "pf"))
    ts = 1.0 / time_scale(time_unit)        # file units per ns
    cs = 1.0 / cap_scale(cap_unit)          # file units per pF
    V = float(pvt.voltage)
    es = 1.0 / energy_scale(header.get("voltage_unit") or "1V", cap_unit)   # file units per pJ
    split = header.get("switching_power_split_model")
    has_power = any(c.internal_power for c in cells)
    w = _W()
    if comment:
        w("/* " + comment.replace("*/", "* /") + " */")
    w.open(f"library ({q(lib_name)})")
    if split is not None and has_power:
        # the kit's user attribute: our tables follow its convention (ttw.char.power.RULE_SPLIT)
        w("define (switching_power_split_model, library, string);")
    w(f"technology ({q(header.get('technology') or 'cmos')});")
    w(f"delay_model : {q(header.get('delay_model') or 'table_lookup')};")
    if header.get("bus_naming_style"):
        w(f"bus_naming_style : {q(header['bus_naming_style'])};")
    w(f"time_unit : {q(time_unit)};")
    for k, d in (("voltage_unit", "1V"), ("current_unit", "1mA"), ("leakage_power_unit", "1nW"),
                 ("pulling_resistance_unit", "1kohm")):
        w(f"{k} : {q(header.get(k) or d)};")
    w(f"capacitive_load_unit ({num(cap_unit[0])}, {cap_unit[1]});")
    for k in libhdr.THRESHOLD_ATTRS:
        if header.get(k) is None:
            raise TTWError(f"library {lib_name}: header lacks {k}")
        w(f"{k} : {num(header[k])};")
    w(f"slew_derate_from_library : {num(header.get('slew_derate_from_library') or 1.0)};")
    if split is not None and has_power:
        w(f"switching_power_split_model : {q(split)};")
    w(f"nom_process : {num(pvt.process)};")
    w(f"nom_temperature : {num(pvt.temperature)};")
    w(f"nom_voltage : {num(V)};")
    if header.get("in_place_swap_mode"):
        w(f"in_place_swap_mode : {q(header['in_place_swap_mode'])};")
    if header.get("default_max_transition") is not None:
        w(f"default_max_transition : {num(header['default_max_transition'] * h_ts * ts)};")
    for k in ("default_fanout_load", "default_input_pin_cap", "default_output_pin_cap",
              "default_inout_pin_cap", "default_cell_leakage_power",
              "default_leakage_power_density"):
        if header.get(k) is not None:
            # the pin-cap defaults are 0 in the kit; scaled as capacitances all the same
            s = cs * cap_scale(header.get("capacitive_load_unit") or (1.0, "pf")) \
                if k.endswith("_pin_cap") else 1.0
            w(f"{k} : {num(header[k] * s)};")
    w.open(f"operating_conditions ({q(pvt.name)})")
    w(f"process : {num(pvt.process)};")
    w(f"voltage : {num(V)};")
    w(f"temperature : {num(pvt.temperature)};")
    tree = next((o.get("tree_type") for o in header.get("operating_conditions") or []
                 if o.get("tree_type")), "balanced_tree")
    w(f"tree_type : {q(tree)};")
    w.close()
    w(f"default_operating_conditions : {q(pvt.name)};")
    vmap = header.get("voltage_map")
    if vmap is None:  # a header that does not say; [] = the kit has none (sg13g2: no pg_pins either)
        vmap = [("VPWR", V), ("VGND", 0.0), ("VPB", V), ("VNB", 0.0)]
    for name, v in vmap:
        w(f"voltage_map ({q(name)}, {num(V if float(v) != 0.0 else 0.0)});")
    for t in _templates(header, cells):
        _write_template(w, "lu_table_template", t)
    if has_power:
        for t in _power_templates(header, cells):
            _write_template(w, "power_lut_template", t)
    for c in cells:
        _write_cell(w, c, ts, cs, header, es)
    w.close()
    return "\n".join(w.lines) + "\n"


def _write_template(w: _W, group: str, t: dict) -> None:
    w.open(f"{group} ({q(t['name'])})")
    for k in ("variable_1", "variable_2", "variable_3"):
        if t.get(k):
            w(f"{k} : {q(t[k])};")
    for k in ("index_1", "index_2", "index_3"):
        if t.get(k):
            # template indices are placeholders in the kit ("1, 2, ..."); written unscaled
            w(f"{k} ({_row(t[k], 1.0)});")
    w.close()


def _write_cell(w: _W, c: Cell, ts: float, cs: float, header: dict, es: float = 1.0) -> None:
    name = c.name
    if not name:
        raise TTWError("cell without a name")
    w.open(f"cell ({q(name)})")
    for note in c.notes:
        w("/* " + note.replace("*/", "* /") + " */")
    if c.area is not None:
        w(f"area : {num(c.area)};")
    if c.clock_gating_integrated_cell:
        w(f"clock_gating_integrated_cell : {q(c.clock_gating_integrated_cell)};")
    power = ground = None
    if c.cell_leakage_power is not None or c.leakage:
        _write_leakage(w, c, 1.0 / power_scale(header.get("leakage_power_unit") or "1nW"))
    for pg in c.pg_pins:
        w.open(f"pg_pin ({q(pg.name)})")
        for k in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection"):
            if getattr(pg, k):
                w(f"{k} : {q(getattr(pg, k))};")
        w.close()
        if pg.pg_type == "primary_power" and power is None:
            power = pg.name
        if pg.pg_type == "primary_ground" and ground is None:
            ground = pg.name
    for sq in c.sequential:
        _write_sequential(w, name, sq, c)
    for ins, internal, table in c.statetable:
        w.open(f"statetable ({q(ins)}, {q(internal)})")
        w(f"table : {q(table)};")
        w.close()
    pins = c.pins
    for a in c.arcs:
        if a.pin not in pins:
            raise TTWError(f"cell {name}: arc {a.related_pin}->{a.pin} names pin "
                           f"'{a.pin}' that is not in pins ({' '.join(pins)})")
        if a.related_pin not in pins:
            raise TTWError(f"cell {name}: arc to {a.pin} has related_pin "
                           f"'{a.related_pin}' that is not in pins ({' '.join(pins)})")
    pg_names = {pg.name for pg in c.pg_pins}
    for ip in c.internal_power:
        if ip.pin not in pins or (ip.related_pin is not None and ip.related_pin not in pins):
            raise TTWError(f"cell {name}: {ip.label()} names a pin not in pins ({' '.join(pins)})")
        if ip.related_pg_pin and pg_names and ip.related_pg_pin not in pg_names:
            raise TTWError(f"cell {name}: {ip.label()} names pg pin '{ip.related_pg_pin}' that is not among "
                           f"its pg_pins ({' '.join(sorted(pg_names))})")
    order = sorted(pins, key=lambda p: (pins[p].direction != "input", ))
    for pin in order:
        p = pins[pin]
        w.open(f"pin ({q(pin)})")
        if p.direction not in ("input", "output", "inout", "internal"):
            raise TTWError(f"cell {name} pin {pin}: direction '{p.direction}'")
        w(f"direction : {p.direction};")
        if p.clock is not None:
            w(f"clock : {'true' if p.clock else 'false'};")
        if p.clock_gate:
            if p.clock_gate not in ("clock", "enable", "out"):
                raise TTWError(f"cell {name} pin {pin}: clock_gate '{p.clock_gate}' (clock, enable or out)")
            w(f"clock_gate_{p.clock_gate}_pin : true;")
        if p.internal_node:
            w(f"internal_node : {q(p.internal_node)};")
        if p.state_function:
            w(f"state_function : {q(p.state_function)};")
        for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            if getattr(p, k) is not None:
                w(f"{k} : {num(getattr(p, k) * cs)};")
        if p.max_transition is not None:
            w(f"max_transition : {num(p.max_transition * ts)};")
        for k in ("function", "three_state"):
            if getattr(p, k):
                w(f"{k} : {q(getattr(p, k))};")
        rp = p.related_power_pin or power
        rg = p.related_ground_pin or ground
        if rp:
            w(f"related_power_pin : {q(rp)};")
        if rg:
            w(f"related_ground_pin : {q(rg)};")
        for a in c.arcs:
            if a.pin == pin:
                _write_arc(w, name, a, ts, cs, header)
        for ip in c.internal_power:
            if ip.pin == pin:
                _write_power(w, name, ip, ts, cs, es, header, bool(pg_names))
        w.close()
    w.close()


def _write_sequential(w: _W, cell: str, sq, c: Cell) -> None:
    """An ff / latch group: its two state variables and its attributes (function strings)."""
    if sq.kind not in ("ff", "latch"):
        raise TTWError(f"cell {cell}: sequential group kind '{sq.kind}' (ff or latch)")
    need = ("clocked_on", "next_state") if sq.kind == "ff" else ("enable", "data_in")
    lack = [k for k in need if not getattr(sq, k)]
    if lack:
        raise TTWError(f"cell {cell}: {sq.kind} group lacks {', '.join(lack)}")
    w.open(f"{sq.kind} ({q(sq.var1)}, {q(sq.var2)})")
    for k, v in sq.attrs().items():
        w(f"{k} : {q(v)};")
    w.close()


def _write_leakage(w: _W, c: Cell, ps: float) -> None:
    """cell_leakage_power, then per state one leakage_power group per power pg pin (ps: file units
    per nW)."""
    names = {pg.name for pg in c.pg_pins}
    if c.cell_leakage_power is not None:
        w(f"cell_leakage_power : {num(c.cell_leakage_power * ps)};")
    for s in c.leakage:
        for pg, p in s.power.items():
            if names and pg not in names:
                raise TTWError(f"cell {c.name}: leakage_power when {s.when} names pg pin '{pg}' "
                               f"that is not among its pg_pins ({' '.join(sorted(names))})")
            if not math.isfinite(p):
                raise TTWError(f"cell {c.name}: leakage_power when {s.when} on {pg} is {p}")
            w.open("leakage_power ()")
            if s.when:
                w(f"when : {q(s.when)};")
            if names:   # a kit without pg_pins (sg13g2) writes the group as its own files do
                w(f"related_pg_pin : {q(pg)};")
            w(f"value : {num(p * ps)};")
            w.close()


def _write_arc(w: _W, cell: str, a: TimingArc, ts: float, cs: float, header: dict) -> None:
    where = f"cell {cell} arc {a.related_pin}->{a.pin} ({a.timing_type})"
    tmpl_vars = {t["name"]: t for t in header.get("lu_table_templates") or []}
    w.open("timing ()")
    if a.comment:
        w("/* " + a.comment.replace("*/", "* /").replace("\n", "\n" + "  " * w.depth + "   ") + " */")
    w(f"related_pin : {q(a.related_pin)};")
    for k in ("timing_sense", "timing_type", "when", "sdf_cond"):
        if getattr(a, k):
            w(f"{k} : {q(getattr(a, k))};")
    tables = {k: v for k, v in a.tables.items() if v is not None}
    if not tables:
        raise TTWError(f"{where}: no tables")
    for edge in ("rise", "fall"):
        d, t = f"cell_{edge}", f"{edge}_transition"
        if a.timing_type == "three_state_disable" and d in tables and t not in tables:
            tables[t] = Table("scalar", values=0.0)   # as the kit writes it: the output goes to Z
        if (d in tables) != (t in tables):
            have, lack = (d, t) if d in tables else (t, d)
            raise TTWError(f"{where}: has {have} but no {lack} (OpenSTA warns 'missing {lack}')")
    for tname in libhdr.TABLES:
        if tname not in tables:
            continue
        tab = tables[tname]
        tab.check_finite(f"{where} table {tname}")
        if tab.scalar:
            w.open(f"{tname} (\"scalar\")")
            w(f"values ({q(num(tab.values * ts))});")
            w.close()
            continue
        vals, tmpl, i1, i2 = tab.values, tab.template, tab.index_1, tab.index_2
        t = tmpl_vars.get(tmpl, {})
        s1 = _var_scale(t.get("variable_1", "input_net_transition"), ts, cs)
        s2 = _var_scale(t.get("variable_2", "total_output_net_capacitance"), ts, cs)
        shape = (len(vals), {len(r) for r in vals})
        want_cols = len(i2) if i2 else 1
        if len(vals) != len(i1) or shape[1] != {want_cols}:
            raise TTWError(f"{where}: table {tname} is {len(vals)}x{sorted(shape[1])}, grid is "
                           f"{len(i1)}x{len(i2)}")
        w.open(f"{tname} ({q(tmpl)})")
        w(f"index_1 ({_row(i1, s1)});")
        if i2:
            w(f"index_2 ({_row(i2, s2)});")
        if i2:
            body = ", \\\n".join(("  " * (w.depth + 1)) + _row(r, ts) for r in vals).lstrip()
            w(f"values ({body});")
        else:
            w(f"values ({_row([r[0] for r in vals], ts)});")
        w.close()
    w.close()


def _write_power(w: _W, cell: str, ip: InternalPower, ts: float, cs: float, es: float, header: dict,
                 has_pg: bool) -> None:
    """One internal_power group; es: file energy units per pJ."""
    where = f"cell {cell} {ip.label()}"
    tmpl_vars = {t["name"]: t for t in header.get("power_lut_templates") or []}
    tables = {k: v for k, v in ip.tables.items() if v is not None}
    if not tables:
        raise TTWError(f"{where}: no tables")
    w.open("internal_power ()")
    if ip.related_pin:
        w(f"related_pin : {q(ip.related_pin)};")
    if ip.when:
        w(f"when : {q(ip.when)};")
    if ip.related_pg_pin and has_pg:
        w(f"related_pg_pin : {q(ip.related_pg_pin)};")
    for tname in POWER_TABLES:
        if tname not in tables:
            continue
        tab = tables[tname]
        tab.check_finite(f"{where} table {tname}")
        if tab.scalar:
            w.open(f"{tname} (\"scalar\")")
            w(f"values ({q(num(tab.values * es))});")
            w.close()
            continue
        vals, i1, i2 = tab.values, tab.index_1, tab.index_2
        tmpl = power_template_name(tab)
        t = tmpl_vars.get(tmpl, {})
        s1 = _var_scale(t.get("variable_1", "input_transition_time"), ts, cs)
        s2 = _var_scale(t.get("variable_2", "total_output_net_capacitance"), ts, cs)
        want_cols = len(i2) if i2 else 1
        if len(vals) != len(i1) or {len(r) for r in vals} != {want_cols}:
            raise TTWError(f"{where}: table {tname} is {len(vals)}x{sorted({len(r) for r in vals})}, grid is "
                           f"{len(i1)}x{len(i2)}")
        w.open(f"{tname} ({q(tmpl)})")
        w(f"index_1 ({_row(i1, s1)});")
        if i2:
            w(f"index_2 ({_row(i2, s2)});")
            body = ", \\\n".join(("  " * (w.depth + 1)) + _row(r, es) for r in vals).lstrip()
            w(f"values ({body});")
        else:
            w(f"values ({_row([r[0] for r in vals], es)});")
        w.close()
    w.close()


def write_library(path: str | os.PathLike, lib: Library, *, time_unit: str | None = None,
                  capacitive_load_unit=None, comment: str | None = None) -> Path:
    """Write `lib` (ns / pF / nW in the model) to `path`, atomically.

    time_unit / capacitive_load_unit: units of the file (default: the header's), e.g. "1ps", (1, "ff");
    values are converted from ns / pF. A non-finite value is an error naming the file, cell, arc, table.
    """
    path = Path(path)
    try:
        text = library_text(lib, time_unit=time_unit, capacitive_load_unit=capacitive_load_unit,
                            comment=comment)
    except TTWError as e:
        raise TTWError(f"{path}: {e}") from None
    atomic_write_text(path, text)
    return path


def lib_path(out: Path, pvt: str, cell: str) -> Path:
    return Path(out) / "lib" / pvt / f"{cell}.lib"


def write_cells(kit: Kit, results: list[CellResult], out: Path, comment: str | None = None) -> list[Path]:
    """One Liberty file per characterised (cell, PVT) at OUT/lib/<pvt>/<cell>.lib, built from the
    characterisation results (ttw.liberty.builder), the header facts from the kit's shipped file of that
    PVT (ttw.kit.pvt.shipped_for)."""
    paths = []
    for c in map(build_cell, results):
        pvt = PVT.parse(c.pvt)
        hdr = libhdr.header(shipped_for(kit, pvt))
        p = lib_path(out, pvt.name, c.name)
        write_library(p, Library(f"ttw_{c.name}_{pvt.name}", hdr,
                                 OperatingPoint(pvt.name, 1.0, pvt.vdd, pvt.temp), [c]), comment=comment)
        paths.append(p)
    return paths
