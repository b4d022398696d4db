"""Energy per addition against VDD of the fa_2 ripple adder (issue 10). CI runs a few VDDs at tt only
(the full five-corner sweep is `ttw energy`, reported in reports/energy.md)."""
import pytest

from ttw.char import energy as E
from ttw.errors import TTWError

CI_VDDS = [1.8, 0.5, 0.35, 0.3, 0.25, 0.15]


@pytest.fixture(scope="module")
def tt_rows(kit):
    ad = E.read_adder(E.NETLIST, kit)
    return ad, {r["vdd"]: r for r in E.sweep(kit, ad, "tt", 25, CI_VDDS, n_jobs=2)}


def test_netlists_read(kit, tmp_path):
    ad = E.read_adder(E.NETLIST, kit)
    assert ad.width == 4 and [c for c, _, _ in ad.cells] == ["sky130_fd_sc_hd__fa_2"] * 4
    g = E.read_adder(E.NETLIST.parent / "ripple4_gates.v", kit)
    assert g.width == 4 and len(g.cells) == 20
    bad = tmp_path / "bad.v"
    bad.write_text(E.NETLIST.read_text().replace(".CIN(c1)", ".CI(c1)"))
    with pytest.raises(TTWError, match=r"bad\.v: instance fa1: pin CI not on sky130_fd_sc_hd__fa_2"):
        E.read_adder(bad, kit)


def test_sum_correct_wherever_an_energy_is_reported(tt_rows, gate):
    """Every VDD that reports an energy had every sum bit and cout on the correct side of VDD/2 at the
    end of each of the 8 additions (sampled in the same transient the energy is integrated from)."""
    ad, rows = tt_rows
    reported = [v for v, r in rows.items() if r.get("e_op") is not None]
    worst = min(rows[v]["margin"] for v in reported)
    gate("energy: sums correct where E reported (tt)", f"{len(reported)} VDDs, margin {worst:.3f}",
         "margin > 0", worst > 0)
    assert set(reported) == {1.8, 0.5, 0.35, 0.3, 0.25}
    for v in reported:
        r = rows[v]
        assert r["status"] == "ok" and r["margin"] > 0, (v, r["status"])
        assert r["e_dyn"] > 0 and r["e_leak"] > 0
        assert r["tp90"] > r["tp50"] > 0
    # switching energy falls with VDD; the leakage share grows as VDD falls (tprop grows ~10x / 100 mV)
    e = [rows[v]["e_dyn"] for v in (1.8, 0.5, 0.35, 0.3, 0.25)]
    assert e == sorted(e, reverse=True)
    share = [rows[v]["e_leak"] / rows[v]["e_op"] for v in (1.8, 0.5, 0.35, 0.3, 0.25)]
    assert share == sorted(share)


def test_failed_point_has_no_energy(tt_rows):
    """At 0.15 V cout does not reach 90 % of VDD (measured: it settles at ~86 %): reported as failed,
    with the levels, and no energy."""
    ad, rows = tt_rows
    r = rows[0.15]
    assert r["status"].startswith("step 1 failed") and "levels at the end" in r["status"]
    assert r.get("e_op") is None and r.get("tp90") is None
    assert E.csv_row(r)["e_op_fJ"] == ""


def test_logic_check_catches_a_short_hold(kit, tt_rows):
    """The sum check can fail: at 1.8 V with each addition held 0.2 x tprop the ripple has not finished,
    and the point is reported as a wrong sum, without an energy."""
    ad, _ = tt_rows
    r = E.sweep(kit, ad, "tt", 25, [1.8], hold_factors=(0.2,), n_jobs=2)[0]
    assert r["status"].startswith("wrong sum") and r.get("e_op") is None


def test_minimum_is_bracketed_and_fitted(tt_rows, gate):
    """The parabola in ln(E) through the three points around the lowest sample has its vertex inside
    them, at or below the lowest sample's energy."""
    ad, rows = tt_rows
    fm = E.fit_minimum(list(rows.values()), npts=3)
    gate("energy: minimum-energy VDD at tt (3-pt fit)", f"{fm['vdd_min']:.3f} V {fm['e_min'] * 1e15:.2f} fJ",
         "bracketed", fm["fit_lo"] < fm["vdd_min"] < fm["fit_hi"])
    assert fm["fit_lo"] < fm["vdd_min"] < fm["fit_hi"]
    assert fm["e_min"] <= fm["sample_e"] * (1 + 1e-9)
