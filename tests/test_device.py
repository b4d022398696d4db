"""Device fingerprints (issue #3): sweeps in ngspice, fit, playback in ngspice, cell-netlist swap.

Runs tt for the seven devices (through the CLI entry point) and the nor3_2 nfet swap; the full
35 (device, corner) set is run by hand with `ttw device --out DIR` (see reports/device_tt.md).
"""
import argparse
import math

import numpy as np
import pandas as pd
import pytest

from ttw.char import device as D
from ttw.char import fitting as F
from ttw.kit.netlist import spice_number

ISSUE_COLUMNS = ["device", "W", "L", "corner", "temp_C", "vdd", "Vt0", "n", "Kds", "rpara", "I0",
                 "ss_model_mV_dec", "ss_spice_mV_dec_lin", "ss_spice_mV_dec_sat", "fit_region",
                 "rms_err_in", "worst_err_in", "rms_err_out"]


@pytest.fixture(scope="module")
def env(tmp_path_factory):
    root = tmp_path_factory.mktemp("device")
    mp = pytest.MonkeyPatch()
    mp.setenv("TTW_OUT", str(root / "out"))
    mp.setenv("TTW_CACHE", str(root / "cache"))
    yield root
    mp.undo()


@pytest.fixture(scope="module")
def tt_run(env):
    """`ttw device --corners tt --out DIR` for the seven devices."""
    p = argparse.ArgumentParser()
    D.add_arguments(p)
    out = env / "tt"
    args = p.parse_args(["--corners", "tt", "-j", "2", "--out", str(out)])
    assert D.run(args) == 0
    return out, pd.read_csv(out / "fingerprints.csv")


def test_spice_numbers_and_netlist_fets(kit):
    assert spice_number("650000u") == pytest.approx(0.65)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("150000u") == pytest.approx(0.15)
    fets = D.netlist_fets(kit.cell_subckt("sky130_fd_sc_hd__nor3_2"))
    assert len(fets) == 12
    x0 = fets[0]
    assert (x0.inst, x0.model, x0.w, x0.l) == ("X0", "sky130_fd_pr__nfet_01v8", pytest.approx(0.65),
                                               pytest.approx(0.15))
    assert {f.model for f in fets} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    s = D.spec_from_netlist(x0, "sky130_fd_pr__nfet_01v8_lvt")
    assert (s.model, s.polarity, s.w, s.l, s.vdd) == ("nfet_01v8_lvt", "nmos", 0.65, 0.15, 1.8)
    assert D.spec_for("pfet_g5v0d10v5").vdd == 5.0 and D.spec_for("pfet_01v8_lvt").l == 0.35


def test_fit_failure_names_device_and_corner():
    s = D.spec_for("nfet_01v8")
    vg = np.linspace(0, 1.8, 10)
    dead = D.Sweeps((vg, np.full(10, .05), np.zeros(10)), (vg, np.full(10, 1.8), np.zeros(10)), [])
    with pytest.raises(F.FitError, match=r"sky130_fd_pr__nfet_01v8 W=1 L=0\.15 corner ss"):
        D._fit_one(s, "ss", 25.0, dead, 0.0078)


def test_tt_outputs(tt_run):
    out, df = tt_run
    assert list(df.columns[:len(ISSUE_COLUMNS)]) == ISSUE_COLUMNS
    assert list(df.device) == list(D.DEVICES) and set(df.corner) == {"tt"}
    num = df[ISSUE_COLUMNS[4:14] + ["rms_err_in", "worst_err_in", "rms_err_out"]]
    assert np.isfinite(num.to_numpy(float)).all()
    assert (df.n > 0.8).all() and (df.rpara >= 0).all() and (df.I0 > 0).all()
    # every curve really came from ngspice: decks and logs of both kinds exist for each device
    decks = {p.name for p in (out.parent / "out" / "decks").glob("*.sp")}
    for s in D.default_specs():
        assert f"dev_{s.tag}_tt_25C.sp" in decks and f"pb_{s.tag}_tt_25C.sp" in decks
    text = (out / "report.md").read_text()
    assert "What was compared with what" in text and "Ordering checks" in text
    assert "Fit region" in text and "Term_V is fitted" in text and "Gate capacitance" in text
    assert len(list((out / "plots").glob("*_tt.png"))) == 7
    assert len(list((out / "plots").glob("gatecap_*.png"))) == 7


def test_playback_is_the_fitted_formula(tt_run, gate):
    """The ngspice playback errors and the in-Python fit errors are the same formula on the same
    points: they must agree closely (this would catch a playback subckt that is not the model)."""
    _, df = tt_run
    gate("device playback vs BSIM, tt (7 dev)",
         f"rms {100 * df.rms_err_in.median():.0f} %, worst {100 * df.worst_err_in.max():.0f} %",
         "playback = fitted formula, rms within 2 %", bool(np.allclose(df.rms_err_in, df.fit_rms_err_in_python,
                                                                       rtol=0.02, atol=2e-3)))
    assert np.allclose(df.rms_err_in, df.fit_rms_err_in_python, rtol=0.02, atol=2e-3)


def test_tt_physics(tt_run):
    _, df = tt_run
    d = df.set_index("device")
    # pfet threshold flavours at tt: fitted Vt0 and the BSIM constant-current threshold
    assert d.Vt0["pfet_01v8_lvt"] < d.Vt0["pfet_01v8"] < d.Vt0["pfet_01v8_hvt"]
    assert d.Vt_cc_lin["pfet_01v8_lvt"] < d.Vt_cc_lin["pfet_01v8"] < d.Vt_cc_lin["pfet_01v8_hvt"]
    assert d.Vt0["nfet_01v8_lvt"] < d.Vt0["nfet_01v8"]
    # SS: model column is n*ln10*kT/q; spice SS is at least the 60 mV/dec room-temperature limit
    assert np.allclose(df.ss_model_mV_dec, df.n * math.log(10) * F.vth(25.0) * 1e3)
    assert (df.ss_spice_mV_dec_lin > 59.0).all() and (df.ss_spice_mV_dec_sat > 59.0).all()
    # 5 V devices deliver their on-current at VDD = 5 V
    assert (d.vdd[["nfet_g5v0d10v5", "pfet_g5v0d10v5"]] == 5.0).all()


def test_ss_model_vs_spice(tt_run, gate):
    """The fitted model's subthreshold swing agrees with the ngspice curve's within D.SS_FLAG for every
    device at tt, both read in the same window where n is fitted (same points, 50 mV and VDD): a
    least-squares slope of log10|Id| through the BSIM points and through the playback at the same Vgs.
    Unmet today (unmet.toml: ss-slope): see the row's reason."""
    _, df = tt_run
    # the window slopes are the model's n where the model is exponential: within 8 % of n ln10 kT/q
    assert np.allclose(df.ss_win_model_lin, df.ss_model_mV_dec, rtol=0.08)
    assert np.allclose(df.ss_diff_lin, df.ss_win_model_lin / df.ss_win_spice_lin - 1, atol=1e-5)  # CSV: 6 digits
    assert list(df.ss_flag) == list((df.ss_diff_lin.abs() > D.SS_FLAG) | (df.ss_diff_sat.abs() > D.SS_FLAG))
    flagged = df[df.ss_flag]
    gate("device SS model vs ngspice, tt (7 dev)", f"{len(flagged)}/{len(df)} flagged", f"<= {D.SS_FLAG:.0%}",
         flagged.empty, unmet="ss-slope")
    assert flagged.empty, f"SS model vs spice over {D.SS_FLAG:.0%}: {list(flagged.device)}"


def test_in_region_rms_tt(tt_run, gate):
    """Issue 24's goal: the ngspice playback of the fitted model within D.GOAL_RMS (10 %) rms of the BSIM
    curves over the declared fit region, every device at tt. Unmet today (unmet.toml: device-rms-tt)."""
    _, df = tt_run
    miss = df[df.rms_err_in > D.GOAL_RMS]
    gate("device in-region rms, tt (7 dev)", f"{len(df) - len(miss)}/{len(df)} <= 10 %, max "
         f"{100 * df.rms_err_in.max():.1f} %", f"<= {D.GOAL_RMS:.0%}", miss.empty, unmet="device-rms-tt")
    assert miss.empty, dict(zip(miss.device, miss.rms_err_in.round(3)))


def test_fit_uses_measured_cinv(tt_run):
    """I0 is built as the document builds it from the MEASURED Cinv (gatecap.csv of the same run), n,
    Vth, Term_V and tch = 0.7; Cinv is the gate capacitance per area, not the document's 0.02 F/m^2."""
    out, df = tt_run
    gc = pd.read_csv(out / "gatecap.csv").set_index("device")
    for r in df.itertuples():
        assert r.Cinv == pytest.approx(gc.loc[r.device, "Cinv_F_m2"], rel=1e-5)
        assert r.tch == F.TCH_DOC
        assert r.I0 == pytest.approx(F.i0_factor(r.Cinv, r.n, F.vth(25.0), r.Term_V_m_s, r.tch), rel=1e-4)
    assert (df.Cinv < 0.5 * F.CINV_DOC).all()
    # every fitted row lands in the region; the region leaves points out (triode, floors)
    assert (df.n_in > 100).all() and (df.n_out > 0).all()


def test_nor3_nfet_swap_moves_vt0(env, kit):
    """A nor3_2 nfet (as written in the netlist) swapped to nfet_01v8_lvt: Vt0 drops by roughly
    the nfet_01v8 -> nfet_01v8_lvt difference at the default W = 1 um."""
    cell = "sky130_fd_sc_hd__nor3_2"
    base = D.fingerprint_cell(cell, n_jobs=2).set_index("device")
    swapped = D.fingerprint_cell(cell, n_jobs=2, swap={"nfet_01v8": "nfet_01v8_lvt"}).set_index("device")
    assert "nfet_01v8_lvt" in swapped.index and "nfet_01v8" not in swapped.index
    assert base.loc["nfet_01v8", "W"] == pytest.approx(0.65)
    d_cell = base.loc["nfet_01v8", "Vt0"] - swapped.loc["nfet_01v8_lvt", "Vt0"]
    ref = D.fingerprint(["nfet_01v8", "nfet_01v8_lvt"], ["tt"], 25.0, 2).set_index("device")
    d_ref = ref.loc["nfet_01v8", "Vt0"] - ref.loc["nfet_01v8_lvt", "Vt0"]
    print(f"dVt0 at W=0.65: {d_cell * 1e3:.1f} mV, at W=1: {d_ref * 1e3:.1f} mV")
    assert d_cell > 0.03                              # a real drop, far above fit noise
    assert abs(d_cell / d_ref - 1) < 0.5              # "roughly" the device-level difference
    # the pfets were not touched: identical fingerprint
    pd.testing.assert_series_equal(base.loc["pfet_01v8_hvt"], swapped.loc["pfet_01v8_hvt"])


def test_orderings_all_35(env):
    """All seven devices at tt ff ss sf fs: the issue's ordering checks on the fitted Vt0 (pfets
    lvt < svt < hvt at every corner; ss > tt > ff for every device), plus the stage-1 n of each fit
    staying inside its bounds (n at a bound would mean the subthreshold window had no slope)."""
    df = D.fingerprint(n_jobs=2)
    assert len(df) == 35
    checks = D.ordering_checks(df)
    bad = [c for c in checks if not c["ok"]]
    assert not bad, bad
    assert ((df.n > 0.81) & (df.n < 3.99)).all()
