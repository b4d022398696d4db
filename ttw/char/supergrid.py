"""Superset index grids (issue 19): tables that are right between their points.

The kit's 7x7 grids are too coarse for a bilinear table in places (clkinv_8: up to -32 % between points
on a 5 ps cell_fall; sg13g2: its first load interval 0.001 -> 0.187 pF). Here each table keeps every
point of the kit's grid (so the comparison with the kit stays point for point) and gains the midpoints
of the intervals where a bilinear table would miss:

1. The arc is simulated on the fine grid: the kit's slews and loads plus the midpoint of every interval
   (geometric mean of its ends), i.e. (2n-1) x (2m-1) points, in the same decks as the kit grid (one
   transient per slew, one instance per load).
2. Per table, starting from the kit's rows and columns, the fine point where the table of the points
   kept so far misses the simulated value by the most (relative error) is taken in (its row and / or
   column), until every fine point is within TOL (1 %) or every fine point is kept.

Cap: one level of midpoints (each kit interval split at most once): the decks cost ~3.4x the kit grid's
(169 instead of 49 points for 7x7) and a second level would cost ~12x. Where the cap is reached a table
is still > TOL somewhere inside a refined cell; the off-grid check (ttw.check.compare) measures that.
"""
from __future__ import annotations

import math

import numpy as np

TOL = 0.01


def midpoints(values) -> list[float]:
    """The midpoint of each interval: geometric mean (the kit's axes are geometric), arithmetic at 0."""
    return [math.sqrt(a * b) if a > 0 and b > 0 else (a + b) / 2 for a, b in zip(values[:-1], values[1:])]


def fine_axis(values) -> list[float]:
    """The kit's points with every interval's midpoint between them: kit points at the even positions."""
    out = []
    for a, m in zip(values, midpoints(values) + [None]):
        out.append(float(a))
        if m is not None:
            out.append(float(m))
    return out


def _bilinear(x1, x2, v, r, c):
    """Values at every fine point of the table kept on rows r / columns c (bilinear, OpenSTA's way)."""
    x1, x2, v = np.asarray(x1, float), np.asarray(x2, float), np.asarray(v, float)
    r, c = sorted(r), sorted(c)
    out = np.empty_like(v)
    for i, x in enumerate(x1):
        a = max(0, min(np.searchsorted(x1[r], x, side="right") - 1, len(r) - 2))
        d1 = (x - x1[r[a]]) / (x1[r[a + 1]] - x1[r[a]])
        for j, y in enumerate(x2):
            b = max(0, min(np.searchsorted(x2[c], y, side="right") - 1, len(c) - 2))
            d2 = (y - x2[c[b]]) / (x2[c[b + 1]] - x2[c[b]])
            v00, v10 = v[r[a], c[b]], v[r[a + 1], c[b]]
            v01, v11 = v[r[a], c[b + 1]], v[r[a + 1], c[b + 1]]
            out[i, j] = (1 - d1) * (1 - d2) * v00 + d1 * (1 - d2) * v10 + d1 * d2 * v11 + (1 - d1) * d2 * v01
    return out


def select(x1: list, x2: list, values, tol: float = TOL) -> tuple[list[int], list[int]]:
    """(rows, columns) of the fine grid x1 x x2 to keep for one table: the kit's (even positions) plus
    what the worst-point rule above adds. `values` is the table on the whole fine grid."""
    v = np.asarray(values, float)
    rows, cols = set(range(0, len(x1), 2)), set(range(0, len(x2), 2))
    if len(x1) < 3 and len(x2) < 3:
        return sorted(rows), sorted(cols)
    while True:
        est = _bilinear(x1, x2, v, rows, cols)
        with np.errstate(divide="ignore", invalid="ignore"):
            err = np.where(v != 0, np.abs(est / v - 1), np.where(est == 0, 0.0, np.inf))
        i, j = np.unravel_index(np.argmax(err), err.shape)
        if err[i, j] <= tol:
            break
        if i in rows and j in cols:      # cannot happen: a kept point interpolates exactly
            break
        rows.add(int(i))
        cols.add(int(j))
    return sorted(rows), sorted(cols)
