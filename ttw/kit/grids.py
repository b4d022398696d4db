"""The kit's index grids of an arc, from the shipped Liberty's cell facts (ttw.kit.libhdr.cell_facts)."""
from __future__ import annotations

from ..errors import KitError


def _grid_group(facts: dict, pin: str, related: str) -> tuple[dict, dict]:
    groups = facts["pins"].get(pin, {}).get("timing", [])
    for g in [g for g in groups if g["related_pin"] == related] + groups:
        t = g["tables"].get("cell_rise") or g["tables"].get("cell_fall")
        if t and t.get("index_2"):
            return g, t
    raise KitError(f"{facts['cell']} pin {pin}: no index grid in the shipped Liberty")


def grid_for(facts: dict, pin: str, related: str) -> tuple[list, list, str]:
    """The kit's index grids for an arc (header facts): slews (ns) and loads (pF) of its cell_rise
    table (of cell_fall when it has no cell_rise)."""
    _, t = _grid_group(facts, pin, related)
    return t["index_1"], t["index_2"], t["template"]


def fall_grid(facts: dict, pin: str, related: str) -> list | None:
    """The loads of the arc's fall tables (cell_fall, fall_transition) when the kit gives them another
    grid than its rise tables, else None. sg13g2's three-state cells (ebufn, einvn) do: the fall
    tables' loads are the rise tables' plus a few fF (the output pin's own capacitance, per edge).
    The slews (index_1) must agree, and each transition table must share its delay table's grid."""
    g, t = _grid_group(facts, pin, related)
    tabs = g["tables"]
    where = f"{facts['cell']} {g['related_pin']} -> {pin}"
    for d, tr in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        for name in (d, tr):
            o = tabs.get(name)
            if o and o.get("index_2") and list(o["index_1"]) != list(t["index_1"]):
                raise KitError(f"{where}: the kit's {name} slews differ from the arc's (not supported)")
        a, b = tabs.get(d), tabs.get(tr)
        if a and b and a.get("index_2") and b.get("index_2") and list(a["index_2"]) != list(b["index_2"]):
            raise KitError(f"{where}: the kit's {d} and {tr} loads differ (not supported)")
    r, f = tabs.get("cell_rise"), tabs.get("cell_fall")
    if r and f and r.get("index_2") and f.get("index_2") and list(f["index_2"]) != list(r["index_2"]):
        if len(f["index_2"]) != len(r["index_2"]):
            raise KitError(f"{where}: the kit's rise and fall load grids differ in size (not supported)")
        return list(f["index_2"])
    return None
