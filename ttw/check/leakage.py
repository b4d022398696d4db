"""Leakage per input state against the kit's leakage_power groups of the same state (ours / kit)."""
from __future__ import annotations

import math

import numpy as np

from ..char.leakage import state_total
from ..errors import TTWError
from ..kit import Kit, libhdr
from ..kit.logic import eval_function
from ..kit.units import power_scale


def kit_comparison(kit: Kit, rows: list[dict]) -> list[dict]:
    """Per (pvt, cell, state) our total vs the shipped Liberty's leakage_power value of the same `when`
    (same PVT name; cells the kit ships only). ratio = ours / kit."""
    out = []
    for r in rows:
        try:
            ship = kit.shipped_liberty(r["pvt"])
        except Exception:   # noqa: BLE001 - not a shipped PVT: nothing to compare with
            continue
        if r["cell"] not in libhdr.cells(ship):
            continue
        ref = libhdr.reference_leakage(ship, r["cell"])
        if not ref:
            continue
        ps = power_scale(libhdr.header(ship).get("leakage_power_unit") or "1nW")
        for s in r["leakage"]["states"]:
            match = [x for x in ref["states"] if x["when"] and eval_function(x["when"], s["vector"])]
            if len(match) != 1:
                raise TTWError(f"{ship}: cell {r['cell']}: {len(match)} leakage_power groups hold in "
                               f"state {s['when']} (expected 1)")
            kv = sum(match[0]["power"].values()) * ps
            out.append({"pvt": r["pvt"], "cell": r["cell"], "when": s["when"], "ours_nw": state_total(s),
                        "vpwr_nw": s["pg_power"].get("VPWR", 0.0), "vpb_nw": s["pg_power"].get("VPB", 0.0),
                        "kit_nw": kv, "ratio": state_total(s) / kv if kv > 0 else math.nan,
                        "kit_cell_leakage_nw": None if ref["cell_leakage_power"] is None
                        else ref["cell_leakage_power"] * ps,
                        "ours_cell_leakage_nw": r["leakage"]["cell_leakage_power"]})
    return out


def ratio_summary(cmp: list[dict]) -> list[dict]:
    """Per (pvt, cell): median ratio and the worst (largest |log ratio|) with its state."""
    groups: dict = {}
    for c in cmp:
        groups.setdefault((c["pvt"], c["cell"]), []).append(c)
    out = []
    for (pvt, cell), g in groups.items():
        r = np.array([x["ratio"] for x in g])
        w = g[int(np.nanargmax(np.abs(np.log(r))))]
        out.append({"pvt": pvt, "cell": cell, "states": len(g), "median": float(np.nanmedian(r)),
                    "worst": w["ratio"], "worst_when": w["when"], "min": float(np.nanmin(r)),
                    "max": float(np.nanmax(r)),
                    "cell_ratio": g[0]["ours_cell_leakage_nw"] / g[0]["kit_cell_leakage_nw"]
                    if g[0]["kit_cell_leakage_nw"] else math.nan})
    return out
