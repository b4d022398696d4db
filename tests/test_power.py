"""Internal power (issue 21) on a small CI sample: sky130 inv_1 + nand2_1 at tt_025C_1v80 on the kit's
plain netlists, and sg13g2_nand2_1 at typ_1p20V_25C (power decks only).

Why this sample: inv_1 (an input pin with no held state: nothing subtracted) and nand2_1 (two arcs, input
pins with held states, the related pin's energy subtracted) cover both cases of the sky130 rule; their
decks are short (largest load 0.17 pF: ~9 s of ngspice on 2 cores for all power decks). Plain netlists:
both pass the bar without extraction (measured 3.4-8.5 % medians; extracted 1.0-3.8 %, reports/power_tt.md),
so CI needs no Magic run. sg13g2_nand2_1: the smallest cell whose per-edge split misses the bar (unmet.toml).

Bounds are measured (reports/power_tt.md): per output table median |err| vs the kit <= 25 % (the issue's
bar); input-pin tables 17.2-21.3 % here, held to the same 25 %; OpenSTA's report_power equal to the power
computed from our tables by its own rules within 1e-5 (float digits); the diff's power tolerance flags a
table x2 and nothing in a fresh-cache rerun of the power decks (bit-identical).
"""
from __future__ import annotations

import shutil

import numpy as np
import pytest

from ttw.char import power as P
from ttw.char.comb import CellResult, characterise, plan_cells
from ttw.check import compare as C
from ttw.check import sta_read, yosys_read
from ttw.check.power import expected_power, one_level_netlist, sta_power_activity
from ttw.kit import Kit, libhdr
from ttw.kit.pvt import PVT, Thresholds, shipped_for
from ttw.liberty import Cell, build_cell, merge, read_library, write_cells
from ttw.liberty.builder import build_power
from ttw.run.cache import Cache
from ttw.run.pool import run_jobs
from ttw.watch.diff import POWER_TOL, compare, compare_models
from ttw.watch.fault import make_fault

TT = PVT.parse("tt_025C_1v80")
INV, NAND = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"
EBUF = "sky130_fd_sc_hd__ebufn_4"
TYP = PVT.parse("typ_1p20V_25C")
IHP_NAND = "sg13g2_nand2_1"
JOBS = 2


@pytest.fixture(scope="module")
def res(kit):
    return characterise(kit, [INV, NAND], [TT], n_jobs=JOBS, power=True)


@pytest.fixture(scope="module")
def out(kit, res, tmp_path_factory):
    d = tmp_path_factory.mktemp("power") / "base"
    write_cells(kit, res, d)
    return d


@pytest.fixture(scope="module")
def cmp(kit, out):
    return C.compare_kit(kit, out, TT.name)


def test_kit_convention_load_slope(kit):
    """The kit's own tables (no simulation): with switching_power_split_model "true" rise_power grows and
    fall_power falls by C V^2/2 across the load axis (mean over the slew rows of the change from the
    smallest to the largest load, against dC V^2/2). Measured 0.98-1.00 on inv_1, nand2_1."""
    ship = kit.shipped_liberty(TT.name)
    assert libhdr.header(ship)["switching_power_split_model"] == "true"
    n = 0
    for cell in (INV, NAND):
        for g in libhdr.reference_power(ship, cell):
            if not g["related_pin"]:
                continue
            r, f = (np.asarray(g["tables"][t]["values"]) for t in ("rise_power", "fall_power"))
            loads = g["tables"]["rise_power"]["index_2"]
            dcv = (loads[-1] - loads[0]) * TT.vdd ** 2 / 2
            sr, sf = np.mean(r[:, -1] - r[:, 0]) / dcv, np.mean(f[:, -1] - f[:, 0]) / dcv
            print(cell, g["related_pin"], f"rise slope {sr:.3f}, fall slope {sf:.3f} x dC V^2/2")
            assert 0.97 < sr < 1.01 and -1.01 < sf < -0.97
            n += 1
    assert n == 3


def test_power_grid_is_the_power_tables_own(kit):
    """ebufn_4: the kit's power load axis is the delay axis minus Z's own capacitance; the decks run on
    the power axis (function deck only, no transient)."""
    pl = plan_cells(kit, [EBUF], [TT], n_jobs=JOBS)[0]
    ship = shipped_for(kit, TT)
    pp = P.power_jobs(kit, pl, Thresholds.from_header(libhdr.header(ship)), libhdr.header(ship), ship)
    kit_loads = {(g["related_pin"], g["when"]): g["tables"]["rise_power"]["index_2"]
                 for g in libhdr.power_grids(ship, EBUF) if g["related_pin"]}
    assert len(pp.out) == 3
    for st, slews, loads, tmpl, *_ in pp.out:
        delay = pl.grids[(st.pin, st.related_pin)][1]
        want = kit_loads.get((st.related_pin, st.when)) or kit_loads[(st.related_pin, None)]
        assert loads == want and tmpl == "power_outputs_1"
        assert abs((delay[0] - loads[0]) - 0.005204) < 1e-6          # Z's capacitance : 0.005204
    assert pp.rule == P.RULE_SPLIT and pp.related_pg_pin == "VPWR"
    assert [v.related_pin for v in pp.held] == ["A"]                   # TE_B never holds Z


def test_output_tables_against_kit(cmp, gate):
    rows = [r for r in cmp["power"] if r["kind"] == "output" and r["table"] in ("rise_power", "fall_power")]
    assert len(rows) == 6 and not cmp["power_missing"]
    meds = [r["median_rel_err"] for r in rows]
    for r in rows:
        print(f"{r['cell']} {r['related_pin']}->{r['pin']} {r['table']}: median {100 * r['median_rel_err']:.1f} %,"
              f" worst {100 * r['worst_rel_err']:+.0f} %, {r['n_abs_points']} points < 1 fJ")
    ok = gate("internal power vs kit, output tables (inv_1, nand2_1)", f"worst median {100 * max(meds):.1f} %",
              "<= 25 %", all(r["pass"] for r in rows))
    assert ok


def test_input_pin_tables_against_kit(cmp, gate):
    rows = [r for r in cmp["power"] if r["kind"] == "input"]
    assert {(r["pin"], r["table"]) for r in rows} == {(p, t) for p in "AB" for t in ("rise_power", "fall_power")}
    meds = [r["median_rel_err"] for r in rows]
    ok = gate("internal power vs kit, input pins (nand2_1)", f"worst median {100 * max(meds):.1f} %", "<= 25 %",
              max(meds) <= C.KIT_BAR)
    assert ok


def test_written_read_back_and_tools(kit, res, out, tmp_path):
    """Written and read back: the same energies (8 digits) and grids; OpenSTA and Yosys read every file
    and the merged library with zero warnings."""
    paths = sorted((out / "lib" / TT.name).glob("*.lib"))
    for r in res:
        c = build_cell(r)
        back = read_library(out / "lib" / TT.name / f"{r.cell}.lib").cells[0]
        assert len(back.internal_power) == len(c.internal_power) > 0
        bk = {b.key(): b for b in back.internal_power}
        for a in c.internal_power:
            b = bk[a.key()]
            assert b.related_pg_pin == "VPWR"
            for t in ("rise_power", "fall_power"):
                for x, y in zip(a.tables[t].grid(), b.tables[t].grid()):
                    np.testing.assert_allclose(y, x, rtol=1e-7)
                np.testing.assert_allclose(b.tables[t].values, a.tables[t].values, rtol=1e-7, atol=1e-12)
    lib = merge(paths, tmp_path / "tt.lib")
    sta_read([lib, *paths])
    for p in [lib, *paths]:
        yosys_read(p)
    text = lib.read_text()
    assert 'switching_power_split_model : "true"' in text and "power_lut_template" in text


def test_sta_report_power_internal(kit, out, tmp_path, gate):
    """report_power of a one-level netlist: internal power non-zero and equal to what OpenSTA's rules give
    from our tables (an off-grid slew and load: interpolation, pJ -> W, duties, weights)."""
    lib = merge(sorted((out / "lib" / TT.name).glob("*.lib")), tmp_path / "tt.lib")
    cells = read_library(lib).cells
    v = tmp_path / "p.v"
    v.write_text(one_level_netlist(cells))
    slew, load, dens = 0.1, 0.01, 0.2
    rep = sta_power_activity(lib, v, "ttw_power", slew, load, dens)
    worst = 0.0
    for k, c in enumerate(cells):
        got, want = rep["instances"][f"u{k}"], expected_power(c, slew, load, dens, TT.vdd)
        print(c.name, got, want)
        assert got["internal"] > 0
        worst = max(worst, abs(got["internal"] / want["internal"] - 1), abs(got["switching"] / want["switching"] - 1))
    ok = gate("OpenSTA report_power internal = tables", f"{rep['total']['internal']:.3g} W, {worst:.1e}",
              "<= 1e-5", worst <= 1e-5)
    assert ok


def test_diff_power_tolerance_and_fault(out, tmp_path):
    same = compare(out, out)
    pw = same.points[same.points.kind == "power"]
    assert same.n_flagged == 0 and len(pw) == 2 * 49 * 3 + 4 * 7       # 3 output groups, 2 input groups
    info = make_fault("power-x2", out, tmp_path / "x2")
    res = compare(out, tmp_path / "x2")
    f = res.flagged
    (arc,) = info["arcs"]
    assert set(f.table) == {"rise_power"} and set(f.cell) == {arc["cell"]}
    assert set(zip(f.related_pin, f.pin)) == {(arc["related_pin"], arc["pin"])}
    n_big = sum(1 for x in pw[(pw.cell == arc["cell"]) & (pw.table == "rise_power")
                              & (pw.related_pin == arc["related_pin"])].base if abs(x) > POWER_TOL.abs)
    assert len(f) == n_big > 0
    # below the tolerance: a 0.4 % scale is not flagged
    b = {("tt", c.name): c for c in read_library(sorted((out / "lib" / TT.name).glob("*.lib"))[0]).cells}
    c2 = {k: Cell(c.name, internal_power=[type(ip)(ip.pin, ip.related_pin, ip.when, ip.related_pg_pin,
                                                   {t: type(tab)(tab.template, tab.index_1, tab.index_2,
                                                                 [[x * 1.004 for x in r] for r in tab.values])
                                                    for t, tab in ip.tables.items()})
                                          for ip in c.internal_power]) for k, c in b.items()}
    c1 = {k: Cell(c.name, internal_power=c.internal_power) for k, c in b.items()}
    assert compare_models(c1, c2).n_flagged == 0


def test_power_decks_rerun_bit_identical(kit, res, tmp_path):
    """The power decks of nand2_1 run again in an empty cache: every energy bit-identical (the diff's
    tolerance is not there for rerun noise)."""
    pl = next(r.plan for r in res if r.cell == NAND)
    ship = shipped_for(kit, TT)
    h = libhdr.header(ship)
    pp = P.power_jobs(kit, pl, Thresholds.from_header(h), h, ship)
    again = P.assemble(pl, pp, run_jobs(P.jobs_of(pp), n_jobs=JOBS, cache=Cache(tmp_path / "cache")))
    first = next(r.power for r in res if r.cell == NAND)
    for a, b in zip(first.outputs, again.outputs):
        assert a["rise_power"] == b["rise_power"] and a["fall_power"] == b["fall_power"]
    for a, b in zip(first.inputs, again.inputs):
        assert a["rise_power"] == b["rise_power"] and a["fall_power"] == b["fall_power"]


# ----------------------------------------------------------------------------------------- sg13g2
@pytest.fixture(scope="module")
def ihp_power():
    """sg13g2_nand2_1's power decks only (no timing decks): ours vs the kit's, compare_power rows."""
    ihp = Kit.sg13g2()
    pl = plan_cells(ihp, [IHP_NAND], [TYP], n_jobs=JOBS)[0]
    ship = shipped_for(ihp, TYP)
    h = libhdr.header(ship)
    pp = P.power_jobs(ihp, pl, Thresholds.from_header(h), h, ship)
    pr = P.assemble(pl, pp, run_jobs(P.jobs_of(pp), n_jobs=JOBS))
    ours = Cell(IHP_NAND, internal_power=build_power(CellResult(pl, {}, {}, {}, pr)))
    return pp, C.compare_power(ours, C.kit_cell(ihp, TYP.name, IHP_NAND))["rows"]


def test_sg13g2_average_against_kit(ihp_power, gate):
    """(rise+fall)/2, all that OpenSTA uses per output toggle: within the bar (prototype 5.5-12.6 %)."""
    pp, rows = ihp_power
    assert pp.rule == P.RULE_MEAN and pp.related_pg_pin is None
    avg = [r for r in rows if r["table"] == "(rise+fall)/2"]
    assert len(avg) == 2
    m = max(r["median_rel_err"] for r in avg)
    ok = gate("sg13g2 nand2_1 internal power (rise+fall)/2 vs kit", f"worst median {100 * m:.1f} %", "<= 25 %",
              m <= C.KIT_BAR)
    assert ok


def test_sg13g2_per_edge_against_kit(ihp_power, gate):
    """The per-edge tables against the bar: missed (unmet.toml sg13g2-power-split): the kit's split of an
    event's energy between rise and fall is not recovered."""
    _, rows = ihp_power
    edge = [r for r in rows if r["kind"] == "output" and r["table"] in ("rise_power", "fall_power")]
    assert len(edge) == 4
    for r in edge:
        print(f"{r['related_pin']}->{r['pin']} {r['table']}: median {100 * r['median_rel_err']:.1f} %")
    m = max(r["median_rel_err"] for r in edge)
    gate("sg13g2 nand2_1 internal power per edge vs kit", f"worst median {100 * m:.1f} %", "<= 25 %",
         m <= C.KIT_BAR, unmet="sg13g2-power-split")
    assert m <= C.KIT_BAR


def test_energy_unit_follows_the_header(out, tmp_path):
    """Energy is voltage_unit^2 x capacitive_load_unit: a file written in fF holds 1000x the pJ numbers,
    and reads back to the same pJ."""
    from ttw.liberty import write_library
    src = out / "lib" / TT.name / f"{NAND}.lib"
    lib = read_library(src)
    p = write_library(tmp_path / "ff.lib", lib, capacitive_load_unit=(1.0, "ff"))
    a = {ip.key(): ip for ip in lib.cells[0].internal_power}
    back = read_library(p).cells[0]
    for ip in back.internal_power:
        for t, tab in ip.tables.items():
            np.testing.assert_allclose(tab.values, a[ip.key()].tables[t].values, rtol=1e-7, atol=1e-12)
    g = next(ip for ip in lib.cells[0].internal_power if ip.related_pin == "A")
    first = g.tables["rise_power"].values[0][0]
    import re
    m = re.search(r'related_pin : "A";.*?rise_power \("power_outputs_1"\) \{.*?values \("([-0-9.e]+)', p.read_text(), re.S)
    assert float(m.group(1)) == pytest.approx(first * 1e3, rel=1e-7)
    sta_read([p])


def test_multi_output_cell_fa_2(kit, gate):
    """fa_2 (two outputs switching on one input event), the A -> COUT vectors only (2 decks, ~40 s on 2
    cores): per-edge tables against the bar. Missed (unmet.toml power-multi-output)."""
    cell = "sky130_fd_sc_hd__fa_2"
    pl = plan_cells(kit, [cell], [TT], n_jobs=JOBS)[0]
    pl.stims = [st for st in pl.stims if st.related_pin == "A" and st.pin == "COUT"]
    ship = shipped_for(kit, TT)
    h = libhdr.header(ship)
    pp = P.power_jobs(kit, pl, Thresholds.from_header(h), h, ship)
    pr = P.assemble(pl, pp, run_jobs(P.jobs_of(pp), n_jobs=JOBS))
    ours = Cell(cell, internal_power=build_power(CellResult(pl, {}, {}, {}, pr)))
    rows = [r for r in C.compare_power(ours, C.kit_cell(kit, TT.name, cell))["rows"] if r["when"] is None]
    for r in rows:
        print(f"A->COUT {r['table']}: median {100 * r['median_rel_err']:.1f} %, signed "
              f"{100 * r['median_signed_rel_err']:+.1f} %")
    edge = [r for r in rows if r["pass"] is not None]
    assert len(edge) == 2
    m = max(r["median_rel_err"] for r in edge)
    gate("fa_2 A->COUT internal power per edge vs kit", f"worst median {100 * m:.1f} %", "<= 25 %",
         m <= C.KIT_BAR, unmet="power-multi-output")
    assert m <= C.KIT_BAR


def test_groups_follow_the_kit_structure(kit):
    """The sky130 kit writes one when-less internal_power group per (pin, related pin) (three-state enables
    aside), never `when` groups beside it; OpenSTA weighs a when-less group beside `when` ones as one more
    group, so that structure would count it twice. Ours for fa_2 A -> COUT (two sensitising vectors; the
    decks of test_multi_output_cell_fa_2, no extra run): one when-less group holding the mean of the
    vectors' tables (reports/power_tt.md, section F)."""
    cell = "sky130_fd_sc_hd__fa_2"
    pl = plan_cells(kit, [cell], [TT], n_jobs=JOBS)[0]
    pl.stims = [st for st in pl.stims if st.related_pin == "A" and st.pin == "COUT"]
    ship = shipped_for(kit, TT)
    h = libhdr.header(ship)
    pp = P.power_jobs(kit, pl, Thresholds.from_header(h), h, ship)
    pr = P.assemble(pl, pp, run_jobs(P.jobs_of(pp), n_jobs=JOBS))
    assert len(pr.outputs) == 2 and not pp.out_when_pairs
    kit_groups = [(g["pin"], g["related_pin"], g["when"]) for g in libhdr.power_grids(ship, cell)
                  if g["pin"] == "COUT" and g["related_pin"] == "A"]
    groups = build_power(CellResult(pl, {}, {}, {}, pr))
    ours = [(g.pin, g.related_pin, g.when) for g in groups if g.related_pin == "A"]
    assert ours == kit_groups == [("COUT", "A", None)]
    g = next(g for g in groups if g.related_pin == "A")
    for t in ("rise_power", "fall_power"):
        mean = np.mean([np.asarray(o[t]) for o in pr.outputs], axis=0)
        np.testing.assert_allclose(g.tables[t].values, mean, rtol=1e-12)
        assert np.max(np.abs(np.asarray(pr.outputs[0][t]) - pr.outputs[1][t])) > 1e-4   # the vectors differ


def test_when_less_mean_rule_o311ai_1(kit, gate):
    """unmet.toml power-when-less-mean: sky130 o311ai_1 (Magic-extracted, as reports/power_tt.md's section A)
    B1->Y and C1->Y fall_power vs the kit, median |ours - kit| / |kit| per table. Our when-less group is the
    mean over the sensitising vectors (the expected energy per toggle, which keeps the end-to-end power
    within its bar); the kit's is its highest-energy vector. Every other o311ai_1 output table is held to
    the same bar here (they pass: 2.5-16.5 %)."""
    from ttw.char.extract import extracted_netlists
    from ttw.watch import unmet
    cell = "sky130_fd_sc_hd__o311ai_1"
    res = characterise(kit, [cell], [TT], n_jobs=JOBS, power=True, netlists=extracted_netlists(kit, [cell]))
    import tempfile
    from pathlib import Path
    d = Path(tempfile.mkdtemp(prefix="ttw_o311_")) / "o"
    write_cells(kit, res, d)
    rows = [r for r in C.compare_kit(kit, d, TT.name)["power"]
            if r["kind"] == "output" and r["table"] in ("rise_power", "fall_power")]
    assert len(rows) == 10
    known = {(i[1], i[2]) for i in unmet.items("power-when-less-mean") if i[0] == cell}
    others = [r for r in rows if (r["related_pin"], r["table"]) not in known]
    assert all(r["pass"] for r in others), [(r["related_pin"], r["table"], r["median_rel_err"]) for r in others]
    misses = [r for r in rows if (r["related_pin"], r["table"]) in known]
    ok = all(r["pass"] for r in misses)
    gate("o311ai_1 B1/C1 fall_power vs kit (mean rule)",
         f"worst median {100 * max(r['median_rel_err'] for r in misses):.1f} %", "<= 25 %", ok,
         unmet="power-when-less-mean")
    assert ok
