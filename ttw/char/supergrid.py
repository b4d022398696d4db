"""Superset index grids (issue 19): tables that are right between their points.

The kit's 7x7 grids are too coarse for a bilinear table in places (clkinv_8: up to -32 % between points
on a 5 ps cell_fall; sg13g2: its first load interval 0.001 -> 0.187 pF). Here each table keeps every
point of the kit's grid (so the comparison with the kit stays point for point) and gains the points a
bilinear table needs between them. A point's level: the kit's points are level 0, the midpoint (geometric
mean: the kit's axes are geometric) of two neighbours of level <= k is level k + 1.

1. Level 1: the arc is simulated on the fine grid: the kit's slews and loads plus every interval's
   midpoint, i.e. (2n-1) x (2m-1) points, in the same decks as the kit grid (one transient per slew, one
   instance per load).
2. Per table (`select`), starting from the kit's rows and columns, the simulated point where the table of
   the points kept so far misses the simulated value by the most (relative error) is taken in (its row
   and / or column), until every simulated point is within TOL (1 %) or every point is kept.
3. Levels 2, 3, ... (`Refiner`, driven by ttw.char.comb.refine_grids): the cells of the table that are
   still expected to miss are checked at their own midpoints (the centre and the four edge midpoints,
   simulated); a cell whose bilinear value misses a check by more than TOL takes in that midpoint row
   and / or column, and its halves are checked at the next level. "Expected to miss": a bilinear table's
   error falls with the square of the interval, so the halves of a cell that missed by e should miss by
   ~e / 4; they are checked only where e > SHRINK x TOL (level 2: inside the kit cells whose level-1
   midpoints missed by more than 4 %). An inserted row or column is simulated at every point of the
   table (a new slew at every load, a new load at every slew of it): no value is ever interpolated into
   a table.

Cap: MAX_LEVEL = 3 levels of midpoints (a kit interval is split at most into 8). Why, measured
(reports/accuracy_tt.md, reports/sg13g2.md): with three levels every table of the seven sky130 cells at
tt and of the sg13g2 sample at typ is within 2.3 % off-grid except two near-zero delays (sky130 clkinv_8
A->Y and nor3_2 C->Y cell_fall at the largest slews, where the output starts to fall before the input's
50 % crossing). There the timing decks' 30 ps max step reproduces a delay to a few tenths of a ps only
(the grid cell around the worst point re-simulated at a 2 ps step: nor3_2's corners move by 0.34-0.41 ps,
while the 2 ps corners interpolate the 2 ps point within 1.1 %), so a finer grid cannot bring those
relative errors under 5 %: four levels (a first version that also took in whole rows where a column
would do) grew clkinv_8's cell_fall to 28 x 43 points for 4.6x the arc's level-1 ngspice time and read
+46 % on -0.35 ps. The three levels cost the seven sky130 cells at tt 352 decks more than level 1
(+29 % ngspice time in the same run); the largest table is 23 x 33. A cell that would need a midpoint
beyond the cap is counted (`Refiner.capped`, one warning line per cell); the off-grid check
(ttw.check.compare, at a third into each interval: never a point simulated here) measures every table
between its points.
"""
from __future__ import annotations

import math

import numpy as np

TOL = 0.01
#: the deepest level of midpoints (level 1: the kit intervals' midpoints; level k splits a kit interval
#: into 2**k)
MAX_LEVEL = 3
#: a bilinear table's error falls with the square of the interval: halving a cell that missed by e leaves
#: halves expected to miss by ~e / 4. They are checked (their midpoints simulated) only when that is still
#: above TOL, i.e. where the cell missed by more than SHRINK x TOL
SHRINK = 4.0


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


def _positions(axis, points) -> list[int]:
    """Positions in `axis` of the values `points` (each must be there, to a relative 1e-9)."""
    ax = np.asarray(axis, float)
    out = []
    for p in points:
        k = int(np.argmin(np.abs(ax - p)))
        if not math.isclose(ax[k], p, rel_tol=1e-9, abs_tol=1e-15):
            raise ValueError(f"grid point {p} is not on the simulated axis")
        out.append(k)
    return out


def _cell_index(x, kept, vals):
    """Per value in vals: the index a of the kept interval [kept[a], kept[a+1]] OpenSTA reads it from."""
    k = x[kept]
    a = np.searchsorted(k, vals, side="right") - 1
    return np.clip(a, 0, len(kept) - 2)


def _bilinear(x1, x2, v, r, c):
    """Values at every simulated point of the table kept on rows r / columns c (bilinear, OpenSTA's way)."""
    x1, x2, v = np.asarray(x1, float), np.asarray(x2, float), np.asarray(v, float)
    r, c = np.asarray(sorted(r)), np.asarray(sorted(c))
    if len(r) < 2 or len(c) < 2:       # a one-point axis: nothing to interpolate along it
        rr = r if len(r) >= 2 else np.array([r[0], r[0]])
        cc = c if len(c) >= 2 else np.array([c[0], c[0]])
    else:
        rr, cc = r, c
    a = _cell_index(x1, rr, x1) if len(r) >= 2 else np.zeros(len(x1), int)
    b = _cell_index(x2, cc, x2) if len(c) >= 2 else np.zeros(len(x2), int)
    r0, r1, c0, c1 = rr[a], rr[a + 1], cc[b], cc[b + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        d1 = np.where(r1 != r0, (x1 - x1[r0]) / (x1[r1] - x1[r0]), 0.0)[:, None]
        d2 = np.where(c1 != c0, (x2 - x2[c0]) / (x2[c1] - x2[c0]), 0.0)[None, :]
    v00, v10 = v[np.ix_(r0, c0)], v[np.ix_(r1, c0)]
    v01, v11 = v[np.ix_(r0, c1)], v[np.ix_(r1, c1)]
    return (1 - d1) * (1 - d2) * v00 + d1 * (1 - d2) * v10 + d1 * d2 * v11 + (1 - d1) * d2 * v01


def _rel_err(est, v):
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(v != 0, np.abs(est / v - 1), np.where(est == 0, 0.0, np.inf))


def select(x1: list, x2: list, values, tol: float = TOL, kit1=None, kit2=None) -> tuple[list[int], list[int]]:
    """(rows, columns) of the simulated grid x1 x x2 to keep for one table: the kit's (kit1 / kit2: the
    kit's axis values; default the even positions, the level-1 fine grid) plus what the worst-point rule
    above adds. `values` is the table at every point of x1 x x2."""
    v = np.asarray(values, float)
    rows = set(_positions(x1, kit1)) if kit1 is not None else set(range(0, len(x1), 2))
    cols = set(_positions(x2, kit2)) if kit2 is not None else set(range(0, len(x2), 2))
    if len(x1) < 3 and len(x2) < 3:
        return sorted(rows), sorted(cols)
    while True:
        err = _rel_err(_bilinear(x1, x2, v, rows, cols), v)
        i, j = np.unravel_index(np.argmax(err), err.shape)
        if err[i, j] <= tol:
            break
        if i in rows and j in cols:      # cannot happen: a kept point interpolates exactly
            break
        rows.add(int(i))
        cols.add(int(j))
    return sorted(rows), sorted(cols)


def levels(kit_axis, deepest: int = MAX_LEVEL) -> dict[float, int]:
    """{value: level} of every point of the midpoint hierarchy of a kit axis down to `deepest` (kit
    points level 0, the midpoints of level-k intervals level k + 1)."""
    out = {float(x): 0 for x in kit_axis}
    ax = [float(x) for x in kit_axis]
    for k in range(1, deepest + 1):
        ax = fine_axis(ax)
        for x in ax[1::2]:
            out.setdefault(x, k)
    return out


def _level_of(lv: dict, x: float) -> int:
    for y, k in lv.items():
        if math.isclose(x, y, rel_tol=1e-9, abs_tol=1e-15):
            return k
    raise ValueError(f"{x} is not a point of the midpoint hierarchy")


def _gm(a: float, b: float) -> float:
    return midpoints([a, b])[0]


def _insertion(xs, ys, v, tol: float) -> tuple[bool, bool]:
    """(row, column): what one cell (its corners and midpoint checks, xs x ys) takes in. Nothing when
    every check is within tol; else the midpoint column alone or the midpoint row alone when that
    brings every check within tol (the one with the smaller miss first: a whole row or column costs
    decks at every point of the table), else both."""
    def miss(r, c):
        return _rel_err(_bilinear(xs, ys, v, r, c), v).max()
    full_r, full_c = list(range(len(xs))), list(range(len(ys)))
    ends_r, ends_c = [0, len(xs) - 1], [0, len(ys) - 1]
    if miss(ends_r, ends_c) <= tol:
        return False, False
    opts = []
    if len(ys) == 3:
        opts.append((miss(ends_r, full_c), (False, True)))
    if len(xs) == 3:
        opts.append((miss(full_r, ends_c), (True, False)))
    for m, what in sorted(opts, key=lambda o: o[0]):
        if m <= tol:
            return what
    return len(xs) == 3, len(ys) == 3


class Refiner:
    """The grid of one table, refined level by level (levels 2, 3, ...: see the module's docstring).

    Built from the level-1 fine grid (x1 x x2, complete, kit points among them) with `select`. Then, in
    rounds driven by the caller (ttw.char.comb.refine_grids): `requests()` names the (slew, load) points
    it needs (every point of its grid R x C: an inserted row or column is simulated at every point of
    the table; and the midpoint checks of the cells it still has to check), the caller simulates the
    ones it lacks, and `step(get)` reads them: each cell under check whose bilinear value misses one of
    its checks by more than `tol` takes in the midpoint row or column it needs, or both (`_insertion`
    on the cell's 3 x 3 points) and its parts are checked at the next level; a cell within `tol` is done.
    Only cells inside a cell that missed at the level before are checked (at level 2: inside the kit
    cells whose level-1 midpoints missed). A midpoint beyond level `deepest` is not simulated: such a
    cell is counted in `capped`."""

    def __init__(self, x1, x2, values, kit1, kit2, tol: float = TOL, deepest: int = MAX_LEVEL):
        v = np.asarray(values, float)
        rows, cols = select(x1, x2, v, tol, kit1, kit2)
        self.R, self.C = [float(x1[i]) for i in rows], [float(x2[j]) for j in cols]
        self.tol, self.deepest = tol, deepest
        self.lv1, self.lv2 = levels(kit1, deepest), levels(kit2, deepest)
        self.level = 1
        self.capped = 0
        p1, p2 = _positions(x1, kit1), _positions(x2, kit2)
        self.regions = []
        for a, b in zip(p1[:-1], p1[1:]):
            for c, d in zip(p2[:-1], p2[1:]):
                sub = v[a:b + 1, c:d + 1]
                err = _rel_err(_bilinear(x1[a:b + 1], x2[c:d + 1], sub, [0, b - a], [0, d - c]), sub)
                if err.max() > SHRINK * tol:
                    self.regions.append((float(x1[a]), float(x1[b]), float(x2[c]), float(x2[d])))

    def cells(self) -> list[tuple]:
        """(s0, s1, c0, c1) of every cell of the grid inside a region still under check."""
        out = set()
        for a, b, c, d in self.regions:
            rs = [r for r in self.R if a <= r <= b]
            cs = [x for x in self.C if c <= x <= d]
            out.update((r0, r1, c0, c1) for r0, r1 in zip(rs[:-1], rs[1:]) for c0, c1 in zip(cs[:-1], cs[1:]))
        return sorted(out)

    def _mids(self, cell) -> tuple:
        """The cell's slew and load midpoints (None beyond the deepest level)."""
        r0, r1, c0, c1 = cell
        qs = _gm(r0, r1) if max(_level_of(self.lv1, r0), _level_of(self.lv1, r1)) < self.deepest else None
        qc = _gm(c0, c1) if max(_level_of(self.lv2, c0), _level_of(self.lv2, c1)) < self.deepest else None
        return qs, qc

    def requests(self) -> set[tuple[float, float]]:
        """Every point of the grid, and the midpoint checks of the cells under check."""
        out = {(r, c) for r in self.R for c in self.C}
        for cell in self.cells():
            r0, r1, c0, c1 = cell
            qs, qc = self._mids(cell)
            xs = [r0, r1] + ([qs] if qs is not None else [])
            ys = [c0, c1] + ([qc] if qc is not None else [])
            out.update((s, c) for s in xs for c in ys)
        return out

    def step(self, get) -> None:
        """Judge the cells under check on their midpoints (get(slew, load) -> value of every requested
        point); insert what they need; the cells that missed are checked again, one level deeper."""
        rows, cols, regions = set(), set(), []
        for cell in self.cells():
            r0, r1, c0, c1 = cell
            qs, qc = self._mids(cell)
            if qs is None or qc is None:     # one direction (or both) at the deepest level: unchecked there
                self.capped += 1
            if qs is None and qc is None:
                continue
            xs = [r0, qs, r1] if qs is not None else [r0, r1]
            ys = [c0, qc, c1] if qc is not None else [c0, c1]
            v = np.asarray([[get(s, c) for c in ys] for s in xs], float)
            row, col = _insertion(xs, ys, v, self.tol)
            if row:
                rows.add(qs)
            if col:
                cols.add(qc)
            e = _rel_err(_bilinear(xs, ys, v, [0, len(xs) - 1], [0, len(ys) - 1]), v).max()
            if e > SHRINK * self.tol:      # its halves are expected to miss too: check them
                regions.append(cell)
        self.R = sorted(set(self.R) | rows)
        self.C = sorted(set(self.C) | cols)
        self.regions = regions
        self.level += 1

    def table(self, get) -> tuple[list, list, list]:
        """(index_1, index_2, values) of the grid as it stands (every point simulated)."""
        return list(self.R), list(self.C), [[get(s, c) for c in self.C] for s in self.R]
