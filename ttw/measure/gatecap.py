"""Gate capacitance C(Vgs) from a transient: the constant-current ramp (first document's method) and the
voltage ramp (charge integration). Pure numpy on the rows a deck wrote; nothing here runs ngspice.

Voltages are given signed as the deck ran them and `s` (+1 NMOS, -1 PMOS) turns them into the
"inversion-positive" axis u = s*Vgs: u = -VDD is accumulation, u = +VDD strong inversion, for both
polarities. Capacitances are returned in F, positive.
"""
from __future__ import annotations

import numpy as np

from ..errors import RunError


def grid(vdd: float, step: float, margin: float) -> np.ndarray:
    """u points from -VDD + margin to +VDD (inclusive), `step` apart (the ramp's first `margin` volts
    hold the switch opening / the PWL corner and are not read)."""
    k = int(round((2 * vdd - margin) / step))
    return vdd - step * np.arange(k, -1, -1)


def _monotone(x: np.ndarray, what: str) -> None:
    if np.any(np.diff(x) <= 0):
        raise RunError(f"{what}: the gate ramp is not strictly monotone in the read-out range")


def c_current_ramp(rows, s: float, ig: float, t_open: float, u: np.ndarray, deck: str) -> np.ndarray:
    """C(u) = |Ig| / (du/dt) from `wrdata` rows (t, v(g)) of decks/device_gatecap_i.sp.

    t(u) is interpolated on the grid u (the ramp is strictly monotone: a constant current into a
    positive capacitance), then C = |Ig| * dt/du by central differences on the grid."""
    a = np.asarray(rows, float)
    t, v = a[:, 0], s * a[:, 1]
    m = t > t_open
    t, v = t[m], v[m]
    if v.max() < u[-1]:
        raise RunError(f"{deck}: the gate ramp ended at {s * v.max():.4g} V, short of {s * u[-1]:.4g} V")
    k = np.flatnonzero(v >= u[-1])[0] + 1
    lo = np.flatnonzero(v <= u[0])
    j = lo[-1] if len(lo) else 0
    t, v = t[j:k + 1], v[j:k + 1]
    _monotone(v, deck)
    tu = np.interp(u, v, t)
    return abs(ig) / np.gradient(u, tu, edge_order=2)


def c_voltage_ramp(rows, s: float, t0: float, u: np.ndarray, deck: str) -> tuple[np.ndarray, np.ndarray]:
    """(C(u), Q(u)) from `wrdata` rows (t, v(g), t, i(Vg)) of decks/device_gatecap_v.sp.

    Q(t) = -integral i(Vg) dt (trapezoid over ngspice's own time points; the source delivers the gate
    charge, so its current is negative), read on the grid u and differentiated: C = dQ/du."""
    a = np.asarray(rows, float)
    t, v, i = a[:, 0], s * a[:, 1], a[:, 3]
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))]) * -s
    m = t >= t0
    t, v, q = t[m], v[m], q[m]
    if v.max() < u[-1] - 1e-9:
        raise RunError(f"{deck}: the voltage ramp ended at {s * v.max():.4g} V, short of {s * u[-1]:.4g} V")
    _monotone(v, deck)
    qu = np.interp(u, v, q)
    return np.gradient(qu, u, edge_order=2), qu - qu[0]


def plateau(u: np.ndarray, c: np.ndarray, lo: float, hi: float) -> float:
    """Mean of C over lo <= u <= hi (the strong-inversion plateau window)."""
    m = (u >= lo - 1e-12) & (u <= hi + 1e-12)
    return float(np.mean(c[m]))
