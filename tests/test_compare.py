"""Accuracy against the kit and off-grid interpolation (issue #4), on clkinv_8 and ebufn_4 at tt.

The characterisation and the off-grid runs use the default result cache (~/.cache/ttw), so a rerun
takes seconds. Bars are the issue's: median |ours/kit - 1| <= 25 % per table; worst |table(OpenSTA
bilinear)/direct - 1| <= 5 % off-grid. Measured misses are NOT hidden by a wider bar: they are rows of
the one unmet list (unmet.toml at the root), whose `items` are the tables a row covers; each row's test
is made a strict xfail from that list, so a fix shows up as an XPASS (see reports/accuracy_tt.md for the
measurements behind each).
"""
from __future__ import annotations

import math
import os

import pytest

from ttw.check import compare as C
from ttw.watch import unmet
from ttw.kit.pvt import PVT
from ttw.char.comb import characterise
from ttw.liberty import build_cell, write_cells

CELLS = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__ebufn_4"]
PVT_NAME = "tt_025C_1v80"

# the known misses are rows of unmet.toml (offgrid-clkinv8): its items. ebufn_4's disable tables meet the
# kit bar since the current-based disable rule (ttw.char.tristate; every three-state cell: test_tristate.py)
KNOWN_OFFGRID_MISSES = {tuple(i) for i in unmet.items("offgrid-clkinv8")}


# --------------------------------------------------------------------------------------------- unit
def test_bilinear_exact_on_bilinear_function():
    i1 = [0.01, 0.03, 0.1, 0.5]
    i2 = [0.001, 0.004, 0.02]
    f = lambda x, y: 3.0 + 2.0 * x - 5.0 * y + 7.0 * x * y   # bilinear: interpolation is exact
    vals = [[f(x, y) for y in i2] for x in i1]
    for x, y in [(0.02, 0.002), (0.05, 0.01), (0.4, 0.015), (0.03, 0.004), (0.01, 0.02), (0.5, 0.001)]:
        assert C.table_value(i1, i2, vals, x, y) == pytest.approx(f(x, y), rel=1e-12, abs=1e-12)


def test_bilinear_uses_the_grid_cell_only():
    # a non-bilinear function: the value inside a cell depends only on that cell's four corners
    i1, i2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    vals = [[x * x + y * y for y in i2] for x in i1]
    x, y = 3.0, 15.0                                   # cell (2..4) x (10..20)
    d1, d2 = (x - 2) / 2, (y - 10) / 10
    want = ((1 - d1) * (1 - d2) * vals[1][0] + d1 * (1 - d2) * vals[2][0]
            + d1 * d2 * vals[2][1] + (1 - d1) * d2 * vals[1][1])
    assert C.table_value(i1, i2, vals, x, y) == pytest.approx(want, rel=1e-14)


def test_extrapolation_from_edge_cell():
    i1, i2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    vals = [[x * x + y * y for y in i2] for x in i1]
    # beyond the high end of both axes: the last cell (2..4) x (20..40), extended linearly
    x, y = 6.0, 50.0
    d1, d2 = (x - 2) / 2, (y - 20) / 20
    want = ((1 - d1) * (1 - d2) * vals[1][1] + d1 * (1 - d2) * vals[2][1]
            + d1 * d2 * vals[2][2] + (1 - d1) * d2 * vals[1][2])
    assert C.table_value(i1, i2, vals, x, y) == pytest.approx(want, rel=1e-14)
    # below the low end: the first cell, negative fractions
    x, y = 0.5, 5.0
    d1, d2 = (x - 1) / 1, (y - 10) / 10
    want = ((1 - d1) * (1 - d2) * vals[0][0] + d1 * (1 - d2) * vals[1][0]
            + d1 * d2 * vals[1][1] + (1 - d1) * d2 * vals[0][1])
    assert C.table_value(i1, i2, vals, x, y) == pytest.approx(want, rel=1e-14)
    # a linear function is continued exactly outside the grid
    lin = [[1 + 2 * x + 3 * y for y in i2] for x in i1]
    assert C.table_value(i1, i2, lin, 10.0, -5.0) == pytest.approx(1 + 20 - 15)


def test_axis_index_matches_opensta():
    ax = [1.0, 2.0, 4.0, 8.0]
    assert [C.axis_index(ax, v) for v in (0.5, 1.0, 1.5, 2.0, 3.9, 4.0, 7.9, 8.0, 20.0)] == \
        [0, 0, 0, 1, 1, 2, 2, 2, 2]
    assert C.axis_index([5.0], 7.0) == 0


def test_table_value_degenerate_axes():
    assert C.table_value([1.0], [1.0, 3.0], [[2.0, 6.0]], 9.0, 2.0) == pytest.approx(4.0)
    assert C.table_value([1.0, 3.0], [1.0], [[2.0], [6.0]], 2.0, 9.0) == pytest.approx(4.0)
    assert C.table_value([], [], 0.25, 1.0, 1.0) == 0.25


def test_offgrid_points_are_off_grid():
    i1 = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    i2 = [0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154]
    pts = C.offgrid_points(i1, i2)
    assert sum(len(l) for _, l in pts) >= 10
    for s, loads in pts:
        assert i1[0] < s < i1[-1] and all(not math.isclose(s, g) for g in i1)
        for c in loads:
            assert i2[0] < c < i2[-1] and all(not math.isclose(c, g) for g in i2)
    assert pts == C.offgrid_points(i1, i2)      # deterministic


def test_compare_table_abs_rule():
    r = C.compare_table([[0.0030, 0.110]], [[0.0020, 0.100]], [0.1], [0.001, 0.01])
    assert r["n_abs_points"] == 1 and r["n_rel_points"] == 1
    assert r["worst_abs_err_ps"] == pytest.approx(1.0)
    assert r["median_rel_err"] == pytest.approx(0.1)
    assert r["worst_at_load"] == 0.01


# --------------------------------------------------------------------------------------------- sample
@pytest.fixture(scope="module")
def sample(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp("cmp")
    old = os.environ.get("TTW_OUT")
    os.environ["TTW_OUT"] = str(out / "run")
    try:
        res = characterise(kit, CELLS, [PVT.parse(PVT_NAME)], superset=True)
        write_cells(kit, res, out)
        kitres = C.compare_kit(kit, out, PVT_NAME)
        og_rows, og_points = C.offgrid_check(kit, out, PVT_NAME)
    finally:
        if old is None:
            os.environ.pop("TTW_OUT", None)
        else:
            os.environ["TTW_OUT"] = old
    return kitres, og_rows, og_points, out


def _key(r):
    return (r["cell"], r["related_pin"], r["timing_type"], r["table"])


def test_kit_arcs_all_matched(sample):
    kitres, *_ = sample
    assert not kitres["missing"] and not kitres["unmatched"]
    assert {r["cell"] for r in kitres["rows"]} == set(CELLS)


def test_kit_median_per_table(sample, gate):
    kitres, *_ = sample
    judged = [r for r in kitres["rows"] if r["pass"] is not None]
    assert len(judged) == 14
    over = [r for r in judged if r["median_rel_err"] > C.KIT_BAR]
    gate("kit median |err| per table (sample)",
         f"{len(judged) - len(over)}/{len(judged)} ok, max {100 * max(r['median_rel_err'] for r in judged):.1f} %",
         f"<= {C.KIT_BAR:.0%}", not over)
    bad = {_key(r): round(100 * r["median_rel_err"], 1) for r in judged
           if r["median_rel_err"] > C.KIT_BAR}
    assert not bad, f"tables over the {C.KIT_BAR:.0%} median bar: {bad}"


def test_pincaps_compared(sample):
    kitres, *_ = sample
    caps = [r for r in kitres["pincaps"] if r["rel_err"] is not None]
    assert {(r["cell"], r["pin"]) for r in caps} == {(CELLS[0], "A"), (CELLS[1], "A"), (CELLS[1], "TE_B")}


def test_offgrid_points_per_arc(sample):
    _, rows, points, _ = sample
    assert all(r["n_points"] >= 10 for r in rows)
    assert len(rows) == 14


def test_offgrid_worst(sample, gate):
    _, rows, *_ = sample
    over = [r for r in rows if abs(r["worst_rel_err"]) > C.OFFGRID_BAR]
    gate("off-grid worst |err| (sample)",
         f"{len(rows) - len(over)}/{len(rows)} ok, max {100 * max(abs(r['worst_rel_err']) for r in rows):.1f} %",
         f"<= {C.OFFGRID_BAR:.0%}", not over, unmet="offgrid-clkinv8" if over else "")
    bad = {_key(r): round(100 * r["worst_rel_err"], 2) for r in rows
           if abs(r["worst_rel_err"]) > C.OFFGRID_BAR and _key(r) not in KNOWN_OFFGRID_MISSES}
    assert not bad, f"off-grid tables over the {C.OFFGRID_BAR:.0%} bar: {bad}"


def test_offgrid_worst_known_misses(sample):
    """unmet.toml offgrid-clkinv8: the row's tables against the 5 % off-grid bar."""
    _, rows, *_ = sample
    for r in rows:
        if _key(r) in KNOWN_OFFGRID_MISSES:
            assert abs(r["worst_rel_err"]) <= C.OFFGRID_BAR, (_key(r), r["worst_rel_err"])


def test_superset_grid_levels(sample, kit):
    """Issue 19: every written table holds every point of the kit's grid (the kit comparison stays point for
    point), and clkinv_8's, whose kit cells miss by more than 4 % at their level-1 midpoints, hold points of
    the second level (ttw.char.supergrid.Refiner), each a simulated point (the file has no other kind)."""
    from ttw.char import supergrid as G
    *_, out = sample
    deep = 0
    for cell in C.our_cells(out, PVT_NAME):
        kc = C.kit_cell(kit, PVT_NAME, cell.name)
        kgrid = {t: tab.grid() for a in kc.arcs for t, tab in a.tables.items() if not tab.scalar}
        for a in cell.arcs:
            for t, tab in a.tables.items():
                if tab.scalar:
                    continue
                k1, k2 = next(g for tt, g in kgrid.items() if tt == t or ("fall" in tt) == ("fall" in t))
                i1, i2 = tab.grid()
                for k, ours in ((k1, i1), (k2, i2)):
                    assert all(any(math.isclose(x, y, rel_tol=1e-6) for y in ours) for x in k), (cell.name, t)
                if cell.name == CELLS[0]:      # levels of the written slews (8 digits)
                    lv = G.levels(k1)
                    deep += any(min((k for y, k in lv.items() if math.isclose(x, y, rel_tol=1e-5)), default=0) >= 2
                                for x in i1)
    assert deep > 0


def test_points_path_reproduces_grid(sample, kit):
    """Given a grid row as `points`, the direct path (timing_jobs(points=...) + edge_values) gives the
    characterised default table's values exactly (same decks)."""
    from ttw.kit.pvt import Thresholds, shipped_for
    from ttw.char.comb import plan_cells, timing_jobs, values_of
    from ttw.kit import libhdr
    from ttw.run.pool import run_jobs
    pvt = PVT.parse(PVT_NAME)
    pl = plan_cells(kit, [CELLS[0]], [pvt])[0]
    th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
    (pin, rp), (i1, i2, _) = next(iter(pl.grids.items()))
    tj = timing_jobs(kit, pl, th, points={(pin, rp): [(i1[2], list(i2))]})
    vals = values_of(tj[0][0], i2, tj[0][3], run_jobs([j for *_, j in tj])[0], pvt.vdd, th)
    res = build_cell(characterise(kit, [CELLS[0]], [pvt])[0])
    arc = next(a for a in res.arcs if a.when is None)
    for t in C.TABLES:
        assert vals[("combinational", "negative_unate", t)] == pytest.approx(arc.tables[t].values[2], rel=1e-12)


def test_grid_mismatch_is_an_error_and_conditional_arcs_are_not():
    from dataclasses import replace
    from ttw.errors import TTWError
    from ttw.liberty import Cell, Pin, Table, TimingArc
    tab = Table("t", [0.01, 0.1], [0.001, 0.01], [[0.1, 0.2], [0.3, 0.4]])
    arc = TimingArc("Y", "A", "combinational", "negative_unate", None, None,
                    {"cell_rise": tab, "rise_transition": tab})
    cond = replace(arc, when="B", sdf_cond="B == 1'b1")
    pins = {"A": Pin("A", "input", 0.002, 0.002, 0.002), "Y": Pin("Y", "output")}
    kit = Cell("x", pins=pins, arcs=[arc])
    r = C.compare_cell(Cell("x", pins=pins, arcs=[arc, cond]), kit)
    assert len(r["no_kit"]) == 1 and not r["missing"] and not r["unmatched"]
    assert all(x["median_rel_err"] == 0.0 and x["pass"] for x in r["rows"])
    bad = replace(arc, tables={k: replace(v, index_2=[0.001, 0.02]) for k, v in arc.tables.items()})
    with pytest.raises(TTWError, match="index grid differs"):
        C.compare_cell(Cell("x", pins=pins, arcs=[bad]), kit)


SS_PVT = "ss_100C_1v60"


def test_kit_median_ss(tmp_path, kit, gate):
    """The 25 % median bar is claimed at every shipped PVT, not only tt: clkinv_8 (plain kit netlist) at
    ss_100C_1v60 against the kit's ss table of the same PVT. Unmet today (unmet.toml: kit-median-ss)."""
    res = characterise(kit, [CELLS[0]], [PVT.parse(SS_PVT)])
    write_cells(kit, res, tmp_path)
    judged = [r for r in C.compare_kit(kit, tmp_path, SS_PVT)["rows"] if r["pass"] is not None]
    assert len(judged) == 4
    worst = max(judged, key=lambda r: r["median_rel_err"])
    gate(f"kit median |err| per table, clkinv_8 {SS_PVT}", f"max {100 * worst['median_rel_err']:.1f} % "
         f"({worst['table']})", f"<= {C.KIT_BAR:.0%}", worst["median_rel_err"] <= C.KIT_BAR, unmet="kit-median-ss")
    assert worst["median_rel_err"] <= C.KIT_BAR, {r["table"]: round(100 * r["median_rel_err"], 1) for r in judged}
