"""Superset grids (ttw.char.supergrid, issue 19): the selection and the refinement beyond one level of
midpoints, on analytic tables (no ngspice: the 'simulation' is a function evaluated at the points)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from ttw.char import supergrid as G

K1 = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
K2 = [0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154]


def _run(f, k1=K1, k2=K2, deepest=G.MAX_LEVEL):
    """Level 1, then the Refiner's rounds as ttw.char.comb.refine_grids drives them, on f(s, c).
    Returns the written grid (index_1, index_2, values), the refiner and the points simulated."""
    x1, x2 = G.fine_axis(k1), G.fine_axis(k2)
    sim = {(s, c) for s in x1 for c in x2}
    r = G.Refiner(x1, x2, [[f(s, c) for c in x2] for s in x1], k1, k2, deepest=deepest)
    for _ in range(2 * deepest + 2):
        sim |= r.requests()
        if not r.regions:
            break
        r.step(lambda s, c: f(s, c) if (s, c) in sim else pytest.fail(f"{(s, c)} not simulated"))
    assert not (r.requests() - sim)
    i1, i2, v = r.table(f)
    return i1, i2, np.asarray(v), r, sim


def _bilin(i1, i2, v, s, l):
    from ttw.check.compare import table_value
    return table_value(i1, i2, np.asarray(v).tolist(), s, l)


def _third_points(i1, i2):
    """A third into every cell on a log scale: points no level of midpoints ever simulates."""
    return [(a * (b / a) ** (1 / 3), p * (q / p) ** (1 / 3))
            for a, b in zip(i1[:-1], i1[1:]) for p, q in zip(i2[:-1], i2[1:])]


def test_kit_axes_equal_even_positions():
    """With the kit's axes given, the level-1 selection is the one of the even positions (as before)."""
    x1, x2 = G.fine_axis(K1), G.fine_axis(K2)
    v = np.array([[0.02 + 0.3 * s + 2.0 * c + 0.05 * math.sqrt(s * c) / (c + 0.01) for c in x2] for s in x1])
    assert G.select(x1, x2, v) == G.select(x1, x2, v, kit1=K1, kit2=K2)


def test_bilinear_table_needs_nothing():
    f = lambda s, c: 0.01 + 0.2 * s + 3.0 * c + 5.0 * s * c
    i1, i2, v, r, sim = _run(f)
    assert i1 == K1 and i2 == K2 and not r.regions     # the kit's grid suffices
    assert len(sim) == 13 * 13                          # level 1 only


def test_refines_only_where_it_misses():
    """A delay that comes down to 2 ps at the largest slews and smallest loads (the output moves before
    the input's 50 % crossing): refined there, beyond the first level, at far fewer points than a whole
    second level; every kit point kept; within TOL at every point it simulated and close between."""
    f = lambda s, c: 0.0115 - 0.006 * s ** 1.5 + 2.0 * c + 0.03 * math.sqrt(c)
    i1, i2, v, r, sim = _run(f)
    assert set(K1) <= set(i1) and set(K2) <= set(i2)
    lv = G.levels(K1)
    deep = [s for s in i1 if G._level_of(lv, s) >= 2]
    assert deep and min(deep) > K1[3]                   # deeper than level 1, at large slews only
    assert 13 * 13 < len(sim) < 25 * 25 / 2
    for s, c in sim:                                    # every simulated point within TOL of the table
        assert abs(_bilin(i1, i2, v, s, c) / f(s, c) - 1) <= G.TOL + 1e-12, (s, c)
    worst = max(abs(_bilin(i1, i2, v, s, c) / f(s, c) - 1) for s, c in _third_points(i1, i2))
    assert worst < 0.02


def test_level_cap():
    """A kink (|x|) never becomes bilinear: refinement stops at the deepest level, it does not run away,
    and the cells left are counted."""
    f = lambda s, c: 0.0005 + abs(c - 0.003) + 0.001 * s
    i1, i2, v, r, sim = _run(f, deepest=3)
    lv = G.levels(K2, 3)
    assert max(G._level_of(lv, c) for c, in {(c,) for _, c in sim}) == 3
    assert r.capped > 0 and not r.regions


def test_rows_are_whole():
    """An inserted row or column is simulated at every point of the table (no value is interpolated)."""
    f = lambda s, c: 0.0115 - 0.006 * s ** 1.5 + 2.0 * c + 0.03 * math.sqrt(c)
    i1, i2, v, r, sim = _run(f)
    assert {(s, c) for s in i1 for c in i2} <= sim
