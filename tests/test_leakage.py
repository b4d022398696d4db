"""Leakage per input state (issue 11): measured against the kit's leakage_power and against the stack
effect of the reference documents; Liberty with leakage read by OpenSTA, report_power; diff tolerance.

Bounds are measured (tt_025C_1v80, 25 C; reports/leakage.md):
  * per-state ratio ours / kit, nor3_2 and clkinv_8: 0.134 .. 41.6 (median of the 10 states 1.03). The
    spread is the hvt pfets' gate-induced drain leakage, which our model cards carry and the kit's values
    do not (report, "Why ours and the kit differ"); bound: every state within a factor 100, the
    median within a factor 2.
  * stacking factor X (channel currents) of the svt two-stacks: nmos 4.4 -> 15.4, pmos 2.25 -> 106 from
    0.1 V to 1.8 V; o311ai_1's three-high nfet stack 8.6 -> 56. Bound (the documents' claim): X > 1 at
    every VDD and X(1.8 V) > 2 X(0.1 V).
  * Vx: the fingerprint's exact series solution over the simulated Vx at 1.8 V: 1.85 (nmos), 1.31 (pmos).
    The document's model has no body effect (section 2.1.4 of the second document) and its Kds is fitted
    over the whole Id-V range, so it over-predicts; bound 1 < model / simulated < 3.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from ttw.kit.pvt import PVT
from ttw.char.comb import characterise
from ttw.liberty import write_cells
from ttw.check import sta_power, sta_read
from ttw.watch.diff import LEAK_TOL, compare_models
from ttw.check.leakage import kit_comparison
from ttw.char.leakage import cell_stacks, flavour_stacks, run_leakage, state_total
from ttw.flows.leakage import tiny_netlist
from ttw.liberty import Cell, LeakageState, merge, read_library

TT = PVT.parse("tt_025C_1v80")
INV = "sky130_fd_sc_hd__clkinv_8"
NOR = "sky130_fd_sc_hd__nor3_2"
O311 = "sky130_fd_sc_hd__o311ai_1"


@pytest.fixture(scope="module")
def leak(kit):
    return run_leakage(kit, [(INV, TT), (NOR, TT)], n_jobs=2)


def test_states_against_kit(kit, leak, gate):
    cmp = kit_comparison(kit, leak)
    assert len(cmp) == 2 + 8                      # every state matched to exactly one kit `when`
    r = np.array([c["ratio"] for c in cmp])
    med, worst = float(np.median(r)), float(r[np.argmax(np.abs(np.log(r)))])
    for c in cmp:
        print(f"{c['cell']} {c['when']}: ours {c['ours_nw'] * 1e3:.4g} pW (VPB {c['vpb_nw'] * 1e3:.3g}) "
              f"kit {c['kit_nw'] * 1e3:.4g} pW ratio {c['ratio']:.3g}")
    ok = gate("leakage per state vs kit (nor3_2, clkinv_8)", f"median {med:.2f} worst {worst:.3g}",
              "x2 / x100", 0.5 < med < 2 and np.all((r > 0.01) & (r < 100)))
    assert ok
    for r_ in leak:   # the averaging rule: the mean over the equiprobable states
        lk = r_["leakage"]
        assert math.isclose(lk["cell_leakage_power"], np.mean([state_total(s) for s in lk["states"]]))
        assert all(state_total(s) > 0 for s in lk["states"])


def test_stacking_factor_grows_with_vdd(kit, gate):
    rows = flavour_stacks(kit, ["svt"], ["tt"], n_jobs=2) + cell_stacks(kit, [O311], ["tt"], n_jobs=2)
    curves = {}
    for r in rows:
        curves.setdefault((r["what"], r["polarity"]), []).append(r)
    checked = 0
    for key, g in curves.items():
        g.sort(key=lambda r: r["vdd"])
        x = [r["x"] for r in g]
        if not all(math.isfinite(v) for v in x):     # o311ai_1's pfet stack: below the ammeter floor
            assert all(r["x_lower"] > 1 or math.isfinite(r["x"]) for r in g)
            continue
        print(key, f"X {x[0]:.3g} @ {g[0]['vdd']:.2f} V -> {x[-1]:.3g} @ {g[-1]['vdd']:.2f} V")
        assert min(x) > 1 and x[-1] > 2 * x[0], key
        checked += 1
        if key[0] == "flavour svt":
            top = g[-1]
            ratio = top["vx_model"] / top["vx"]
            print(key, f"Vx sim {top['vx'] * 1e3:.1f} mV model {top['vx_model'] * 1e3:.1f} mV "
                  f"closed form {top['vx_closed'] * 1e3:.1f} mV")
            assert 1 < ratio < 3, key
            assert all(b["vx"] > a["vx"] for a, b in zip(g, g[1:]))   # Vx grows with VDD
    assert checked == 3
    gate("stacking factor X > 1, grows with VDD", f"{checked} curves", "X(1.8)>2X(0.1)", True)


def test_liberty_leakage_sta_report_power(kit, gate, tmp_path):
    res = characterise(kit, [INV, NOR], [TT], n_jobs=2)
    paths = write_cells(kit, res, tmp_path)
    lib = merge(paths, tmp_path / "lib" / "tt.lib")
    back = read_library(lib).cells
    for c, b in zip(res, back):      # written and read back: the same values (8 digits)
        assert len(b.leakage) == len(c.leakage["states"])
        assert math.isclose(b.cell_leakage_power, c.leakage["cell_leakage_power"], rel_tol=1e-7)
        for s, t in zip(c.leakage["states"], b.leakage):
            assert s["when"] == t.when and set(t.power) == {"VPWR"}
            assert math.isclose(t.power["VPWR"], state_total(s), rel_tol=1e-7, abs_tol=1e-12)
    sta_read([lib, *paths])                         # raises on any warning
    io = {c.name: (c.inputs(), c.outputs()) for c in back}
    v = tmp_path / "tiny.v"
    v.write_text(tiny_netlist(io))
    rep = sta_power(lib, v, "ttw_leak")
    got = rep["total"]["leakage"]
    want = sum(c.leakage["cell_leakage_power"] for c in res) * 1e-9
    ok = gate("OpenSTA report_power leakage", f"{got:.4g} W", "= sum of means", got > 0
              and abs(got / want - 1) < 1e-3)
    assert ok, (got, want)


def test_diff_flags_leakage_with_its_own_tolerance(leak):
    def cell(r, rel):
        lk = r["leakage"]
        return Cell(r["cell"], cell_leakage_power=lk["cell_leakage_power"],
                    leakage=[LeakageState(s["when"], {g: v * (1 + rel) for g, v in s["power"].items()})
                             for s in lk["states"]])
    base = {(TT.name, r["cell"]): cell(r, 0.0) for r in leak}

    def shifted(rel):
        return {(TT.name, r["cell"]): cell(r, rel) for r in leak}

    same = compare_models(base, shifted(0.0))
    assert same.n_flagged == 0 and len(same.points) == 2 + 10
    small = compare_models(base, shifted(LEAK_TOL.rel / 2))
    big = compare_models(base, shifted(LEAK_TOL.rel * 3))
    # every state is above the 0.002 pW floor only where rel * value exceeds it; count those
    above = sum(1 for r in leak for s in r["leakage"]["states"]
                if abs(state_total(s)) * 1e3 * LEAK_TOL.rel * 3 > LEAK_TOL.abs)
    assert small.n_flagged == 0
    assert big.n_flagged == above > 0
