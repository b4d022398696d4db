"""The FO4 flavour inverters (one per device flavour of a kit, ttw/decks/<kit fo4_template>.sp): names, netlists, supply domains, the kit grids and pg_pins they reuse, an estimated area."""
from __future__ import annotations

import copy
import re

from ..decks import template
from ..errors import TTWError
from ..kit import KITS, SKY130, Kit, libhdr
from ..kit.pvt import PVT

#: every kit's flavours (kit data, ttw.kit.KitSpec.fo4); the names do not collide between kits
_KIT_OF = {f: k for k in KITS.values() for f, _, _ in k.fo4}
FLAVOURS = tuple(f for f, _, _ in SKY130.fo4)          # sky130: svt lvt hvt 5v
#: supply domain of each flavour: the 1.8 V devices or the 5 V (g5v0d10v5) ones
DOMAIN = {"svt": "1v8", "lvt": "1v8", "hvt": "1v8", "5v": "5v"}

#: area (um^2) written into Liberty: an ESTIMATE (no layout exists). svt / hvt: the inv_1 footprint
#: (same devices' W and L); lvt: inv_1 plus one 0.46 um site for the 0.35 um pfet gate; 5 V: thick-oxide
#: spacing, 0.5 um gates and the hvl-like 4.07 um row height, taken as ~3 hd inv_1 footprints.
#: sg13g2 lv / hv: see ttw/kit/spec.py.
AREA_ESTIMATE = {f: a for k in KITS.values() for f, _, a in k.fo4}
SUPPLY_RANGE = {f: r for k in KITS.values() for f, r, _ in k.fo4}
GRID_CELL = SKY130.fo4_grid_cell   # the kit cell whose index grids and pg_pins the flavours reuse


def cell_name(flavour: str) -> str:
    if flavour not in _KIT_OF:
        raise TTWError(f"unknown flavour '{flavour}' (known: {' '.join(_KIT_OF)})")
    return f"ttw_inv_{flavour}"


def kit_flavours(kit: Kit) -> tuple:
    return tuple(f for f, _, _ in kit.spec.fo4)


def inv_subckt(flavour: str) -> str:
    """The `.subckt ttw_inv_<flavour> ... .ends` text of ttw/decks/<the flavour's kit fo4_template>.sp."""
    name = cell_name(flavour)
    tname = _KIT_OF[flavour].fo4_template
    text = template(tname).template
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not m:
        raise TTWError(f"{name} not found in ttw/decks/{tname}.sp")
    return m.group(0) + "\n"


def inv_facts(kit: Kit, flavour: str) -> dict:
    """A cell_facts-like dict for ttw_inv_<flavour>: pins A / Y, the kit inv_1's pg_pins and index
    grids (header facts only, no table values), AREA_ESTIMATE."""
    if _KIT_OF[flavour].name != kit.name:
        raise TTWError(f"flavour {flavour} belongs to kit {_KIT_OF[flavour].name}, not {kit.name}")
    base = libhdr.cell_facts(kit.shipped_liberty(kit.ref_pvt), kit.spec.fo4_grid_cell)
    y = copy.deepcopy(base["pins"]["Y"])
    for t in y["timing"]:
        for tab in t["tables"].values():
            tab.pop("values", None)
    a = copy.deepcopy(base["pins"]["A"])
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        a[k] = None
    return {"cell": cell_name(flavour), "area": AREA_ESTIMATE[flavour],
            "pg_pins": copy.deepcopy(base["pg_pins"]), "pins": {"A": a, "Y": y}}


def netlists_and_facts(kit: Kit, flavours) -> tuple[dict, dict]:
    return ({cell_name(f): inv_subckt(f) for f in flavours},
            {cell_name(f): inv_facts(kit, f) for f in flavours})


def flavour_of(cell: str) -> str | None:
    return cell[len("ttw_inv_"):] if cell.startswith("ttw_inv_") else None


def domain_ok(f: str, p: PVT) -> bool:
    lo, hi = SUPPLY_RANGE[f]
    return lo < p.vdd <= hi
