import math
import subprocess

import numpy as np
import pytest

from ttw.char import fitting as F

TRUE = dict(vt0=0.45, n=1.35, kds=0.06, rpara=300.0, term_v=8e4)
VDD, T = 1.8, 27.0


def synth_curves(p, polarity="nmos"):
    s = 1.0 if polarity == "nmos" else -1.0
    vg = np.linspace(0, VDD, 73)
    curves = []
    for vd in (0.05, VDD):
        vds = np.full_like(vg, vd)
        curves.append((s * vg, s * vds, F.model_current(s * vg, s * vds, p, 1.0, T, polarity)))
    vd = np.linspace(0, VDD, 37)
    for vgv in (0.9, 1.35, 1.8):
        vgs = np.full_like(vd, vgv)
        curves.append((s * vgs, s * vd, F.model_current(s * vgs, s * vd, p, 1.0, T, polarity)))
    return curves


def test_vth_and_i0():
    assert abs(F.vth(26.85) - 0.025852) < 1e-5
    # document reference values: 0.02*1*Vth*1.23e5*0.7/1.3 at 300 K
    i0 = F.i0_factor(0.02, 1.0, F.vth(26.85), 1.23e5, 0.7)
    assert abs(i0 - 0.02 * 0.025852 * 1.23e5 * 0.7 / 1.3) / i0 < 1e-4


def test_self_consistent_rpara():
    p = dict(TRUE)
    vgs, vds = np.array([1.8, 1.2, 0.3]), np.array([1.8, 0.1, 1.0])
    i = F.model_current(vgs, vds, p, 1.0, T)
    p0 = dict(p, rpara=0.0)
    i_int = F.model_current(vgs - i * p["rpara"], vds - 2 * i * p["rpara"], p0, 1.0, T)
    assert np.max(np.abs(i_int / i - 1)) < 1e-9
    assert np.all(i < F.model_current(vgs, vds, p0, 1.0, T))


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_fit_recovers_parameters(polarity):
    curves = synth_curves(TRUE, polarity)
    fp = F.fit_device(curves, 1.0, T, polarity, dict(vgs=(0, VDD), vds=(0.05, VDD)),
                      label=f"synthetic {polarity}")
    assert abs(fp.vt0 - TRUE["vt0"]) < 2e-3
    assert abs(fp.n / TRUE["n"] - 1) < 0.01
    assert abs(fp.kds / TRUE["kds"] - 1) < 0.05
    assert abs(fp.rpara / TRUE["rpara"] - 1) < 0.10
    assert fp.converged and fp.worst_err_in < 1e-3


def test_fit_error_names_label():
    curves = [(np.array([0.1, 0.2]), np.array([0.05, 0.05]), np.array([1e-9, 2e-9]))]
    with pytest.raises(F.FitError, match="nfet_01v8 tt"):
        F.fit_device(curves, 1.0, T, "nmos", None, label="nfet_01v8 tt")


def test_ss_model():
    assert abs(F.ss_model(1.0, 26.85) - 59.53) < 0.05
    assert abs(F.ss_model(1.5, 26.85) / F.ss_model(1.0, 26.85) - 1.5) < 1e-12


def test_ss_from_curve_exponential():
    vg = np.linspace(0, 1.0, 51)
    i = 1e-15 * 10 ** (vg / 0.075)                  # 75 mV/dec, starts below the noise floor
    assert abs(F.ss_from_curve(vg, i) - 75.0) < 0.1
    i_sat = i / (1 + i / 1e-6)                       # saturating: steepest part still 75
    assert abs(F.ss_from_curve(vg, i_sat) - 75.0) < 0.5


def test_ss_from_model_curve():
    vg = np.linspace(0, 0.9, 91)
    i = F.model_current(vg, 0.05, TRUE, 1.0, T)
    ss = F.ss_from_curve(vg, i)
    assert abs(ss / F.ss_model(TRUE["n"], T) - 1) < 0.01


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_playback_matches_python(tmp_path, polarity):
    s = 1.0 if polarity == "nmos" else -1.0
    fp = F.Fingerprint(vt0=0.45, n=1.35, kds=0.06, rpara=300.0,
                       i0=F.i0_factor(F.CINV_DOC, 1.35, F.vth(T), 8e4, F.TCH_DOC),
                       term_v=8e4, cinv=F.CINV_DOC, tch=F.TCH_DOC, converged=True,
                       rms_err_in=0, worst_err_in=0, rms_err_out=0, fit_region="")
    vdd = s * VDD
    deck = f"""playback test
{F.playback_subckt('fp_dev', fp, 1.0, T, polarity)}
vd d 0 {vdd}
vg g 0 0
x1 d g 0 fp_dev
.options temp={T} reltol=1e-6 abstol=1e-16
.control
set wr_singlescale
set wr_vecnames
dc vg 0 {vdd} {s * 0.02}
wrdata {tmp_path}/out.txt -i(vd)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", str(tmp_path / "deck.sp")], check=True,
                   capture_output=True, timeout=60)
    data = np.loadtxt(tmp_path / "out.txt", skiprows=1)
    vg, i_sp = data[:, 0], data[:, 1]        # -i(vd) = current into the drain
    i_py = F.model_current(vg, vdd, dict(vt0=0.45, n=1.35, kds=0.06, rpara=300.0, i0=fp.i0),
                           1.0, T, polarity)
    m = np.abs(i_py) > 1e-13
    assert m.sum() > 50
    assert np.max(np.abs(i_sp[m] / i_py[m] - 1)) < 1e-3


def test_fit_with_measured_cinv_recovers_term_v():
    """I0 = Cinv*n*Vth*Term_V*tch/(2-tch) with a given (measured) Cinv: Term_V comes back in m/s."""
    p = dict(TRUE, cinv=0.0078, tch=F.TCH_DOC)
    curves = synth_curves(p)
    fp = F.fit_device(curves, 1.0, T, "nmos", dict(vgs=(0, VDD), vds=(0.05, VDD)), label="cinv",
                      cinv=0.0078, residual="rel")
    assert fp.cinv == 0.0078 and fp.tch == F.TCH_DOC
    assert abs(fp.term_v / TRUE["term_v"] - 1) < 0.01
    assert abs(fp.i0 / F.i0_factor(0.0078, fp.n, F.vth(T), fp.term_v, F.TCH_DOC) - 1) < 1e-12
