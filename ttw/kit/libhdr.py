"""Facts read from a shipped Liberty file: header, per-cell interface, and (separately) reference tables.

Rule of the bench: timing tables are NEVER copied from a shipped Liberty file into what we write.
From a shipped file we take only
  * header facts (units, thresholds, derate, operating conditions, voltage map, table templates),
  * per-cell interface facts (area, pg_pins, pins, timing-arc keys and the *index grids* of the tables),
and, for the comparison against our own characterisation only,
  * reference tables (`reference_tables`) - reference for error measurement, never written out.

The shipped tt file is 12 MB and liberty-parser needs ~7 s for it, so a file is parsed once and everything
extracted from it is cached as JSON in `cache_root()/liberty/<sha256-of-file>.json` (written atomically;
the one parse also fills the power and leakage entries). Before that cache exists, `header`,
`cell_facts`, `reference_tables`, `reference_power` / `power_grids` and `reference_leakage` read only
what they need: the text before the first cell group (the header) or one cell's group, cut out of the
file by `_chunks` and parsed alone by the same parser with the same extraction (a cold `ttw cell` of one
cell parses ~30 kB instead of 12 MB; tests/test_liberty.py checks the pieces equal the whole-file facts).
Values are as in the file (sky130: ns, pF); `header()["time_unit"]` etc. say which.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import sys
import threading
from functools import lru_cache
from pathlib import Path
from typing import Any

from ..errors import KitError, TTWError
from .spec import atomic_write_text, cache_root

CACHE_VERSION = 4          # 2: entries carry the sha256 of their data; 3: ff / latch groups, pin clock,
                           # violation_delay_degrade_pct (its own file name, so a version-2 reader
                           # sharing the cache keeps its entries); 4: clock-gating facts (statetable,
                           # state_function, clock_gate_* pins)

#: Table groups of a timing group that we describe (grids) and measure against (values).
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
#: Other table groups of a timing group that are recorded too (constraints of sequential cells).
OTHER_TABLES = ("rise_constraint", "fall_constraint", "retaining_rise", "retaining_fall")
TABLES = DELAY_TABLES + OTHER_TABLES

#: Library-level simple attributes kept in the header (when present).
UNIT_ATTRS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
              "pulling_resistance_unit")
THRESHOLD_ATTRS = tuple(f"{k}_{e}" for k in ("input_threshold_pct", "output_threshold_pct",
                                             "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                        for e in ("rise", "fall"))
NOM_ATTRS = ("nom_process", "nom_temperature", "nom_voltage")
#: Attributes a valid library needs or that tools expect; `default_max_transition` is a time value.
LIB_ATTRS = ("delay_model", "bus_naming_style", "in_place_swap_mode", "default_max_transition",
             "default_fanout_load", "default_input_pin_cap", "default_output_pin_cap",
             "default_inout_pin_cap", "default_cell_leakage_power", "default_leakage_power_density",
             "revision")
#: Table groups of an internal_power group (energy per event, voltage_unit^2 x capacitive_load_unit).
POWER_TABLES = ("rise_power", "fall_power")
PIN_ATTRS = ("direction", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
             "max_capacitance", "function", "three_state", "related_power_pin", "related_ground_pin", "clock")
#: attributes of a cell's ff / latch group (its two arguments are the internal state variables)
SEQ_ATTRS = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2",
             "enable", "data_in")
#: clock-gating attributes of a pin (an integrated clock gate: the kit declares its state by a statetable)
GATING_PIN_ATTRS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin", "state_function",
                    "internal_node")
PG_ATTRS = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")
TIMING_ATTRS = ("related_pin", "timing_sense", "timing_type", "when", "sdf_cond")


# --- conversion of liberty-parser values to plain JSON values ---------------------------------------
def plain(v: Any) -> Any:
    """EscapedString -> str, lists element-wise, numbers as float, everything else str()."""
    if v is None:
        return None
    if isinstance(v, bool):
        return v
    if isinstance(v, (int, float)):
        return float(v)
    if isinstance(v, list):
        return [plain(x) for x in v]
    if hasattr(v, "value") and type(v).__name__ == "EscapedString":
        return str(v.value)
    return str(v)


def floats(v: Any) -> list[float]:
    """An index/values attribute (list of quoted, comma-separated strings) -> flat list of floats."""
    out: list[float] = []
    for s in (v if isinstance(v, list) else [v]):
        s = plain(s)
        if isinstance(s, float):
            out.append(s)
            continue
        out.extend(float(x) for x in re.split(r"[,\s]+", s.strip()) if x)
    return out


def rows(v: Any) -> list[list[float]]:
    """A `values(...)` attribute -> 2D list (one row per quoted string)."""
    return [floats(s) for s in (v if isinstance(v, list) else [v])]


def _name(g) -> str:
    return str(plain(g.args[0])) if g.args else ""


def _attr(g, key: str) -> Any:
    vals = g.get_attributes(key)
    return plain(vals[0]) if vals else None


# --- extraction from a parsed library group ---------------------------------------------------------
def header_from_group(lib) -> dict:
    """Header facts of a parsed `library` group, values as in the file."""
    h: dict[str, Any] = {"library": _name(lib)}
    for k in UNIT_ATTRS + THRESHOLD_ATTRS + ("slew_derate_from_library",) + NOM_ATTRS + LIB_ATTRS \
            + ("default_operating_conditions",):
        h[k] = _attr(lib, k)
    clu = _attr(lib, "capacitive_load_unit")
    h["capacitive_load_unit"] = (float(clu[0]), str(clu[1])) if clu else None
    tech = _attr(lib, "technology")
    h["technology"] = (tech[0] if isinstance(tech, list) else tech) if tech else None
    h["operating_conditions"] = [
        {"name": _name(g), **{k: _attr(g, k) for k in ("process", "voltage", "temperature",
                                                          "tree_type")}}
        for g in lib.get_groups("operating_conditions")]
    h["voltage_map"] = [(str(v[0]), float(v[1])) for v in map(plain, lib.get_attributes("voltage_map"))]
    h["lu_table_templates"] = _templates(lib, "lu_table_template")
    h["power_lut_templates"] = _templates(lib, "power_lut_template")
    h["switching_power_split_model"] = _attr(lib, "switching_power_split_model")
    return h


def _templates(lib, group: str) -> list[dict]:
    """The library's template groups of one kind (lu_table_template, power_lut_template)."""
    out = []
    for g in lib.get_groups(group):
        t = {"name": _name(g)}
        for k in ("variable_1", "variable_2", "variable_3"):
            if _attr(g, k) is not None:
                t[k] = _attr(g, k)
        for k in ("index_1", "index_2", "index_3"):
            if g.get_attributes(k):
                t[k] = floats(g.get_attributes(k)[0])
        out.append(t)
    return out


def _table_groups(timing):
    return [g for g in timing.groups if g.group_name in TABLES]


def _table_grid(g) -> dict:
    d = {"template": _name(g)}
    for k in ("index_1", "index_2"):
        if g.get_attributes(k):
            d[k] = floats(g.get_attributes(k)[0])
    return d


def cell_from_group(cell) -> tuple[dict, list[dict]]:
    """(interface facts, reference tables) of a parsed `cell` group, values as in the file."""
    facts: dict[str, Any] = {"cell": _name(cell), "area": _attr(cell, "area"), "pg_pins": [],
                             "pins": {}}
    ref: list[dict] = []
    for g in cell.get_groups("pg_pin"):
        pg = {"name": _name(g)}
        pg.update({k: _attr(g, k) for k in PG_ATTRS if _attr(g, k) is not None})
        facts["pg_pins"].append(pg)
    facts["sequential"] = []
    for kind in ("ff", "latch"):
        for g in cell.get_groups(kind):
            names = [str(plain(a)) for a in g.args]
            facts["sequential"].append({"kind": kind, "names": names,
                                        **{k: _attr(g, k) for k in SEQ_ATTRS if _attr(g, k) is not None}})
    facts["statetable"] = [{"args": [str(plain(a)) for a in g.args], "table": _attr(g, "table")}
                           for g in cell.get_groups("statetable")]
    facts["clock_gating_integrated_cell"] = _attr(cell, "clock_gating_integrated_cell")
    pins = list(cell.get_groups("pin"))
    for bus in cell.get_groups("bus"):
        pins += bus.get_groups("pin")
    for p in pins:
        pin = _name(p)
        d: dict[str, Any] = {k: _attr(p, k) for k in PIN_ATTRS + GATING_PIN_ATTRS}
        d["timing"] = []
        for t in p.get_groups("timing"):
            key = {k: _attr(t, k) for k in TIMING_ATTRS}
            deg = _attr(t, "violation_delay_degrade_pct")
            d["timing"].append({**key, "degrade_pct": None if deg is None else float(deg), "tables": {g.group_name: _table_grid(g)
                                                  for g in _table_groups(t)}})
            r = {"pin": pin, **{k: key[k] for k in ("related_pin", "timing_type", "timing_sense",
                                                    "when")}, "tables": {}}
            for g in _table_groups(t):
                tab = _table_grid(g)
                vals = g.get_attributes("values")
                tab["values"] = rows(vals[0]) if vals else None
                r["tables"][g.group_name] = tab
            ref.append(r)
        facts["pins"][pin] = d
    return facts, ref


def leakage_from_group(cell) -> dict | None:
    """cell_leakage_power and the leakage_power groups of a parsed `cell` group, values as in the file
    (its leakage_power_unit): {"cell_leakage_power": float|None, "states": [{"when": str|None,
    "power": {related_pg_pin or "": value}}]} (groups of one `when` merged, in file order); None if
    the cell has neither."""
    clp = _attr(cell, "cell_leakage_power")
    states: dict = {}
    for g in cell.get_groups("leakage_power"):
        v = _attr(g, "value")
        if v is None:
            raise TTWError(f"cell {_name(cell)}: leakage_power group without value")
        s = states.setdefault(_attr(g, "when"), {"when": _attr(g, "when"), "power": {}})
        s["power"][_attr(g, "related_pg_pin") or ""] = float(v)
    if clp is None and not states:
        return None
    return {"cell_leakage_power": None if clp is None else float(clp), "states": list(states.values())}


def power_from_group(cell) -> list[dict]:
    """Every internal_power group of a parsed `cell` group, values as in the file (energy in
    voltage_unit^2 x capacitive_load_unit): [{pin, direction, related_pin, when, related_pg_pin,
    tables: {rise_power|fall_power: {template, index_1, index_2?, values}}}], in file order. An output
    pin's group names its related_pin; an input pin's group (the pin's own internal energy) has none."""
    out = []
    pins = list(cell.get_groups("pin"))
    for bus in cell.get_groups("bus"):
        pins += bus.get_groups("pin")
    for p in pins:
        for g in p.get_groups("internal_power"):
            d = {"pin": _name(p), "direction": _attr(p, "direction"), "related_pin": _attr(g, "related_pin"),
                 "when": _attr(g, "when"), "related_pg_pin": _attr(g, "related_pg_pin"), "tables": {}}
            for tg in g.groups:
                if tg.group_name in POWER_TABLES:
                    tab = _table_grid(tg)
                    vals = tg.get_attributes("values")
                    tab["values"] = rows(vals[0]) if vals else None
                    d["tables"][tg.group_name] = tab
            out.append(d)
    return out


# --- the cached, parsed-once view of a file -----------------------------------------------------------
_mem: dict[tuple, dict] = {}
_lock = threading.Lock()


def file_sha256(path: Path) -> str:
    """sha256 of a file's bytes, memoised on its stat (a 12 MB Liberty takes ~30 ms to hash)."""
    path = Path(path)
    st = path.stat()
    return _sha256_of(str(path.resolve()), st.st_size, st.st_mtime_ns)


@lru_cache(maxsize=256)
def _sha256_of(path: str, size: int, mtime_ns: int) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def cache_file(path: str | os.PathLike) -> Path:
    return cache_root() / "liberty" / f"{file_sha256(Path(path))}.v{CACHE_VERSION}.json"


def parse_file(path: str | os.PathLike):
    """Parse a Liberty file with liberty-parser; a parse failure becomes a one-line TTWError."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.exists():
        raise KitError(f"Liberty file not found: {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as e:  # liberty-parser raises lark errors of many kinds
        msg = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        raise TTWError(f"{path}: Liberty parse error: {msg}") from None


def facts(path: str | os.PathLike) -> dict:
    """Everything extracted from one file: {"header", "cells": {name: facts}, "reference": {name: [...]}}.

    Parsed once per file content; the JSON cache key is the file's sha256.
    """
    path = Path(path).resolve()
    if not path.exists():
        raise KitError(f"Liberty file not found: {path}")
    st = path.stat()
    key = (str(path), st.st_size, st.st_mtime_ns)
    with _lock:
        if key in _mem:
            return _mem[key]
        cf = cache_file(path)
        data = None
        if cf.exists():
            try:
                entry = json.loads(cf.read_bytes().decode())
                if entry.get("version") == CACHE_VERSION:     # an older layout is simply parsed again
                    data = entry["data"]
                    if entry.get("sha256") != _checksum(data):
                        raise ValueError("checksum")
            except (OSError, ValueError, KeyError, TypeError, AttributeError):
                print(f"ttw: Liberty facts cache {cf} is unreadable or corrupt: discarded, {path.name} "
                      f"is parsed again", file=sys.stderr, flush=True)
                data = None
        if data is None:
            lib = parse_file(path)
            data = {"file": str(path), "header": header_from_group(lib), "cells": {}, "reference": {}}
            for c in lib.get_groups("cell"):
                f, r = cell_from_group(c)
                data["cells"][f["cell"]] = f
                data["reference"][f["cell"]] = r
            atomic_write_text(cf, json.dumps({"version": CACHE_VERSION, "sha256": _checksum(data), "data": data},
                                             separators=(",", ":")))
            _fill_side_entries(path, lib)        # the same parse: no second read of the file later
        _fix_tuples(data["header"])
        _mem[key] = data
        return data


def _checksum(data) -> str:
    return hashlib.sha256(json.dumps(data, sort_keys=True, separators=(",", ":")).encode()).hexdigest()


def _fix_tuples(h: dict) -> None:
    if h.get("capacitive_load_unit") is not None:
        h["capacitive_load_unit"] = tuple(h["capacitive_load_unit"])
    h["voltage_map"] = [tuple(v) for v in h.get("voltage_map", [])]


def _copy(x):
    return json.loads(json.dumps(x))


# --- reading only what is needed: the header or one cell's group, cut out of the file -------------------
_CELL_START = re.compile(rb'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)[ \t]*\{', re.M)
_chunk_mem: dict[tuple, tuple] = {}
_group_mem: dict[tuple, Any] = {}


def _stat_key(path: Path) -> tuple:
    st = path.stat()
    return (str(path), st.st_size, st.st_mtime_ns)


def _chunks(path: Path) -> tuple[bytes, int, dict]:
    """(file bytes, end of the header = start of the first cell group, {cell: (start, end)}): every
    `cell (NAME) {` at the start of a line opens a cell group that runs to the next one (the last to the
    end of the file, the library's closing brace with it)."""
    key = _stat_key(path)
    with _lock:
        if key not in _chunk_mem:
            raw = path.read_bytes()
            starts = [(m.group(1).decode(), m.start()) for m in _CELL_START.finditer(raw)]
            cells = {name: (a, starts[i + 1][1] if i + 1 < len(starts) else len(raw))
                     for i, (name, a) in enumerate(starts)}
            _chunk_mem[key] = (raw, starts[0][1] if starts else len(raw), cells)
        return _chunk_mem[key]


def _chunk_group(path: Path, cell: str | None):
    """The parsed `library` group of the header alone (cell None) or the parsed `cell` group of one cell,
    parsed by liberty-parser from that piece of the file only; None if the piece cannot be cut out or
    does not parse to exactly that group (the caller then reads the whole file)."""
    from liberty.parser import parse_liberty
    key = (_stat_key(path), cell)
    if key in _group_mem:
        return _group_mem[key]
    raw, hdr_end, cells = _chunks(path)
    if cell is None:
        text = raw[:hdr_end] + b"\n}\n"
    elif cell in cells:
        a, b = cells[cell]
        piece = raw[a:b]
        text = b"library (ttw_piece) {\n" + piece + (b"" if b == len(raw) else b"\n}\n")
    else:
        return None
    try:
        lib = parse_liberty(text.decode())
    except Exception:                      # lark errors of many kinds: read the whole file instead
        return None
    if cell is not None:
        groups = lib.get_groups("cell")
        if len(groups) != 1 or _name(groups[0]) != cell:
            return None
        lib = groups[0]
    _group_mem[key] = lib
    return lib


def _cached_facts(path: Path) -> dict | None:
    """The whole-file facts when they are in memory or in the cache folder (no parse), else None."""
    try:
        key = _stat_key(path)
    except OSError:
        return None
    if key in _mem:
        return _mem[key]
    if not cache_file(path).exists():
        return None
    return facts(path)


# --- public API ---------------------------------------------------------------------------------------
def header(path: str | os.PathLike) -> dict:
    """Header facts of a Liberty file (values as in the file).

    Keys: library, time_unit, capacitive_load_unit (value, unit), voltage_unit, current_unit,
    leakage_power_unit, pulling_resistance_unit, {input,output}_threshold_pct_{rise,fall},
    slew_{lower,upper}_threshold_pct_{rise,fall}, slew_derate_from_library, nom_process,
    nom_temperature, nom_voltage, default_operating_conditions, operating_conditions [{name, process,
    voltage, temperature, tree_type}], voltage_map [(name, volts)], lu_table_templates [{name,
    variable_1, variable_2, index_1, index_2}], technology, delay_model, bus_naming_style,
    in_place_swap_mode, default_max_transition, default_fanout_load, default_*_pin_cap, ...
    """
    p = Path(path).resolve()
    data = _cached_facts(p)
    lib = None if data is not None else _chunk_group(p, None)
    if lib is not None:
        h = _copy(header_from_group(lib))
    else:
        h = _copy(facts(p)["header"])
    _fix_tuples(h)
    h.update(power_header(p))     # its own cache entry (facts entries of older versions lack it)
    return h


def _cell(path, cell: str, part: str):
    p = Path(path).resolve()
    if p.exists() and _cached_facts(p) is None:
        g = _chunk_group(p, cell)
        if g is not None:
            return _copy(cell_from_group(g)[0 if part == "cells" else 1])
    data = facts(path)
    if cell not in data["cells"]:
        raise KitError(f"cell {cell} not found in {Path(path)}")
    return _copy(data[part][cell])


def cell_facts(path: str | os.PathLike, cell: str) -> dict:
    """Interface facts of one cell: area, pg_pins, per pin its attributes and timing groups.

    pins[pin]["timing"] = [{related_pin, timing_sense, timing_type, when, sdf_cond,
                            tables: {table: {template, index_1, index_2}}}] - index grids ONLY.
    A "scalar" template has no index. Raises KitError if the cell is not in the file.
    """
    return _cell(path, cell, "cells")


def reference_tables(path: str | os.PathLike, cell: str) -> list[dict]:
    """Reference for error measurement, never written out.

    Per timing group: {pin, related_pin, timing_type, timing_sense, when,
                       tables: {table: {template, index_1, index_2, values (2D list)}}}.
    Nothing returned here may be passed to ttw.liberty.write_library.
    """
    return _cell(path, cell, "reference")


_leak_mem: dict[str, dict] = {}


def _leak_entry(cf: Path, lib) -> dict:
    data = {_name(c): leakage_from_group(c) for c in lib.get_groups("cell")}
    atomic_write_text(cf, json.dumps(data, separators=(",", ":")))
    return data


def _power_entry(cf: Path, lib) -> dict:
    data = {"templates": _templates(lib, "power_lut_template"), "split": _attr(lib, "switching_power_split_model"),
            "cells": {_name(c): power_from_group(c) for c in lib.get_groups("cell")}}
    atomic_write_text(cf, json.dumps({"sha256": _checksum(data), "data": data}, separators=(",", ":")))
    return data


def _fill_side_entries(path: Path, lib) -> None:
    """Write the power and leakage entries of a file from a parse made for the facts entry."""
    sha = file_sha256(path)
    for suffix, make in (("power", _power_entry), ("leakage", _leak_entry)):
        cf = cache_root() / "liberty" / f"{sha}.{suffix}.json"
        if not cf.exists():
            make(cf, lib)


def reference_leakage(path: str | os.PathLike, cell: str) -> dict | None:
    """A shipped file's leakage of one cell (leakage_from_group; values in the file's
    leakage_power_unit). Reference for error measurement, never written out. Parsed once per file
    content into its own JSON cache entry (<sha256>.leakage.json next to the facts entry, so that the
    facts cache of other versions of this module stays valid)."""
    path = Path(path).resolve()
    sha = file_sha256(path)
    if sha not in _leak_mem and not (cache_root() / "liberty" / f"{sha}.leakage.json").exists():
        g = _chunk_group(path, cell)
        if g is not None:
            return _copy(leakage_from_group(g))
    with _lock:
        if sha not in _leak_mem:
            cf = cache_root() / "liberty" / f"{sha}.leakage.json"
            data = None
            if cf.exists():
                try:
                    data = json.loads(cf.read_text())
                except (OSError, ValueError):
                    data = None
            if data is None:
                data = _leak_entry(cf, parse_file(path))
            _leak_mem[sha] = data
        data = _leak_mem[sha]
    if cell not in data:
        raise KitError(f"cell {cell} not found in {path}")
    return _copy(data[cell])


_power_mem: dict[str, dict] = {}


def _power_data(path: str | os.PathLike) -> dict:
    """{"templates": [power_lut_template], "split": switching_power_split_model, "cells": {cell:
    power_from_group}} of a file, parsed once per file content into its own JSON cache entry
    (<sha256>.power.json beside the facts entry, so that the facts cache of other versions of this module
    stays valid)."""
    path = Path(path).resolve()
    if not path.exists():
        raise KitError(f"Liberty file not found: {path}")
    sha = file_sha256(path)
    with _lock:
        if sha not in _power_mem:
            cf = cache_root() / "liberty" / f"{sha}.power.json"
            data = None
            if cf.exists():
                try:
                    entry = json.loads(cf.read_text())
                    data = entry["data"]
                    if entry.get("sha256") != _checksum(data):
                        raise ValueError("checksum")
                except (OSError, ValueError, KeyError, TypeError):
                    print(f"ttw: Liberty power cache {cf} is unreadable or corrupt: discarded, {path.name} "
                          f"is parsed again", file=sys.stderr, flush=True)
                    data = None
            if data is None:
                data = _power_entry(cf, parse_file(path))
            _power_mem[sha] = data
        return _power_mem[sha]


def _power_cached(path: Path) -> bool:
    """The power entry of a file is in memory or in the cache folder (no parse needed)."""
    if not path.exists():
        return False
    sha = file_sha256(path)
    return sha in _power_mem or (cache_root() / "liberty" / f"{sha}.power.json").exists()


def power_header(path: str | os.PathLike) -> dict:
    """Power header facts of a file: {"power_lut_templates": [...], "switching_power_split_model": str|None}."""
    p = Path(path).resolve()
    if not _power_cached(p):
        lib = _chunk_group(p, None)
        if lib is not None:
            return _copy({"power_lut_templates": _templates(lib, "power_lut_template"),
                          "switching_power_split_model": _attr(lib, "switching_power_split_model")})
    d = _power_data(path)
    return {"power_lut_templates": _copy(d["templates"]), "switching_power_split_model": d["split"]}


def power_grids(path: str | os.PathLike, cell: str) -> list[dict]:
    """The kit's internal_power groups of a cell WITHOUT values: keys (pin, direction, related_pin, when,
    related_pg_pin) and each table's template and index grids (header facts: where to simulate)."""
    groups = reference_power(path, cell)
    for g in groups:
        for t in g["tables"].values():
            t.pop("values", None)
    return groups


def reference_power(path: str | os.PathLike, cell: str) -> list[dict]:
    """A shipped file's internal_power groups of one cell (power_from_group; values in the file's
    units). Reference for error measurement, never written out."""
    p = Path(path).resolve()
    if p.exists() and not _power_cached(p):
        g = _chunk_group(p, cell)
        if g is not None:
            return _copy(power_from_group(g))
    d = _power_data(path)
    if cell not in d["cells"]:
        raise KitError(f"cell {cell} not found in {Path(path)}")
    return _copy(d["cells"][cell])


def cells(path: str | os.PathLike) -> list[str]:
    """Names of the cells of a file, in file order."""
    return list(facts(path)["cells"])
