"""Integrated source charges -> capacitances (pF)."""
from __future__ import annotations


def pin_caps(res: dict, sides: dict, vdd: float) -> dict:
    out = {}
    for p in sides:
        cr = -res["meas"][f"qr_{p.lower()}"] / vdd * 1e12  # the source delivers charge: i(V) < 0
        cf = res["meas"][f"qf_{p.lower()}"] / vdd * 1e12
        out[p] = {"rise_capacitance": cr, "fall_capacitance": cf, "capacitance": (cr + cf) / 2}
    return out
