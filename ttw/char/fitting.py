"""Device fingerprint: the semi-empirical SUB_NMOS / SUB_PMOS model, its fit and playback.

Model (shared/references/000_f2b29aad7fb58ee6.txt, section 1.1, lines 21-27):

    Vth = k*T/q
    Vt  = Vt0 - Kds*Vds
    I0  = Cinv * n * Vth * Term_V * (tch / (2 - tch))          [A/m of width]
    I   = W * I0 * ln(1 + exp((Vgs - Vt)/(n*Vth))) * (1 - exp(-Vds/Vth))

evaluated at the *internal* terminals: series resistors rd = rs = rpara sit between the
external drain/source and the channel (same file, lines 31-33), so with the current I
    Vgs' = Vgs - I*rpara,   Vds' = Vds - 2*I*rpara,
which `model_current` solves self-consistently (vectorised bisection).

Conventions
- W is in um (sky130 style); the document's W is in m, so the code uses W*1e-6.
- PMOS: the document only says the PMOS is "equivalent" (Vt0p = -0.35, 002_... line 5).
  We work with MAGNITUDES: every parameter (vt0 included) is positive, the PMOS current
  is I_p(Vgs, Vds) = -I_n(-Vgs, -Vds), i.e. the NMOS formula in Vsg, Vsd.
  `model_current` takes the real signed Vgs/Vds and returns the signed drain current
  (flowing into the drain terminal: >0 for NMOS, <0 for PMOS). Fit regions are given
  in magnitudes (|Vgs|, |Vds|) for both polarities.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .. import errors as _errors

K_B = 1.380649e-23
Q_E = 1.602176634e-19

# document reference values (000_... lines 57-87, 002_... line 5)
CINV_DOC = 0.02      # F/m^2
TCH_DOC = 0.7        # a.u.
TERM_V_DOC = 1.23e5  # m/s

I_FLOOR = 1e-13      # A: below this a simulated current is treated as numerical noise

MAGNITUDE_NOTE = (
    "Cinv is the device's own, measured (ttw.char.gatecap: the document's constant-current gate "
    "ramp, strong-inversion plateau at two lengths); tch is held at the document's 0.7 (the DC "
    "current depends on Term_V and tch only through Term_V*tch/(2-tch): the data cannot tell them "
    "apart); Term_V is fitted (as log10(Term_V)) and reported in m/s. "
    "i0 = Cinv*n*Vth*Term_V*tch/(2-tch) is reported in A/m of width."
)


class FitError(_errors.FitError, RuntimeError):
    """ttw.errors.FitError (a TTWError, so `ttw` prints it as a one-line error) and a RuntimeError."""


@dataclass
class Fingerprint:
    vt0: float          # V (magnitude for PMOS)
    n: float
    kds: float          # V/V
    rpara: float        # ohm, each of drain and source, for the given W
    i0: float           # A/m
    term_v: float       # m/s
    cinv: float         # F/m^2
    tch: float
    converged: bool
    rms_err_in: float   # relative |Imodel/Imeas - 1|, in the fit region
    worst_err_in: float
    rms_err_out: float  # same, over measured points outside the region (nan if none)
    fit_region: str


def vth(temp_c: float) -> float:
    """Thermal voltage kT/q in V."""
    return K_B * (temp_c + 273.15) / Q_E


def i0_factor(cinv, n, vth, term_v, tch):
    """I0 = Cinv*n*Vth*Term_V*(tch/(2-tch)) -- 000_f2b29aad7fb58ee6.txt line 25 ('.param I0=')."""
    return cinv * n * vth * term_v * (tch / (2.0 - tch))


def _p(p, key):
    v = p[key]
    return float(getattr(v, "value", v))


def _channel(vgs, vds, vt0, n, kds, i0w, vt_):
    """Intrinsic channel current (no rpara), NMOS orientation."""
    x = (vgs - (vt0 - kds * vds)) / (n * vt_)
    return i0w * np.logaddexp(0.0, x) * (1.0 - np.exp(np.minimum(-vds / vt_, 700.0)))


def model_current(vgs, vds, p, w, temp_c, polarity="nmos"):
    """Drain current (A) of the model with self-consistent rpara.

    p: mapping (dict or lmfit Parameters) with vt0, n, kds, rpara and either term_v
    (Cinv, tch default to the document values, overridable via cinv/tch) or i0 (A/m).
    """
    sgn = 1.0 if polarity == "nmos" else -1.0
    vgs = sgn * np.asarray(vgs, float)
    vds = sgn * np.asarray(vds, float)
    vgs, vds = np.broadcast_arrays(vgs, vds)
    vt_ = vth(temp_c)
    vt0, n, kds, r = (_p(p, k) for k in ("vt0", "n", "kds", "rpara"))
    if "i0" in p:
        i0 = _p(p, "i0")
    else:
        cinv = _p(p, "cinv") if "cinv" in p else CINV_DOC
        tch = _p(p, "tch") if "tch" in p else TCH_DOC
        i0 = i0_factor(cinv, n, vt_, _p(p, "term_v"), tch)
    i0w = i0 * w * 1e-6
    g0 = _channel(vgs, vds, vt0, n, kds, i0w, vt_)
    if r <= 0:
        return sgn * g0
    # root of h(I) = I - g(Vgs - I r, Vds - 2 I r); h is increasing, root between 0 and g0
    lo, hi = np.minimum(0.0, g0), np.maximum(0.0, g0)
    for _ in range(64):
        mid = 0.5 * (lo + hi)
        h = mid - _channel(vgs - mid * r, vds - 2 * mid * r, vt0, n, kds, i0w, vt_)
        pos = h > 0
        hi = np.where(pos, mid, hi)
        lo = np.where(pos, lo, mid)
    return sgn * 0.5 * (lo + hi)


def ss_model(n, temp_c):
    """Model subthreshold swing n*ln(10)*kT/q in mV/decade."""
    return n * math.log(10.0) * vth(temp_c) * 1e3


def ss_from_curve(vgs, id_):
    """Steepest (minimum) subthreshold swing of a measured Id-Vgs curve, mV/decade.

    Uses |Vgs|, |Id|; points with |Id| < I_FLOOR (1e-13 A, the simulator noise floor) are
    ignored. Slope d(log10 I)/dVgs by central finite differences (np.gradient) smoothed by
    a 3-point moving average; the minimum of 1000/slope over rising points is returned.
    """
    v, i = np.abs(np.asarray(vgs, float)), np.abs(np.asarray(id_, float))
    o = np.argsort(v)
    v, i = v[o], i[o]
    keep = i > I_FLOOR
    v, i = v[keep], i[keep]
    if len(v) < 3:
        raise ValueError("ss_from_curve: fewer than 3 points above the noise floor")
    s = np.gradient(np.log10(i), v)
    s = np.convolve(s, np.ones(3) / 3, mode="valid") if len(s) >= 5 else s
    s = s[s > 0]
    if not len(s):
        raise ValueError("ss_from_curve: curve never rises")
    return 1e3 / s.max()


def _rel_err(r):
    return np.abs(np.expm1(r))


def fit_device(curves, w, temp_c, polarity="nmos", region=None, label="device", init=None, fixed=None,
               cinv=CINV_DOC, tch=TCH_DOC, mask=None, residual="log"):
    """Fit vt0, n, kds, rpara, Term_V to measured (vgs, vds, id) arrays, log-relative residual.

    I0 = Cinv*n*Vth*Term_V*tch/(2-tch) with the given Cinv (F/m^2, the measured one) and tch.
    mask: optional boolean array over the concatenated points: the fit region as a per-point rule
    (ttw.char.device.region_mask); it replaces `region`.
    residual: "log" (ln(I_model/I), every decade weighted alike) or "rel" (I_model/I - 1, the figure
    the in-region rms reports).

    region: dict(vgs=(lo, hi), vds=(lo, hi)) in magnitudes; None -> all points.
    Raises FitError (naming `label`) if the fit does not converge.
    """
    import lmfit

    vgs = np.concatenate([np.atleast_1d(np.asarray(c[0], float)) for c in curves])
    vds = np.concatenate([np.broadcast_to(np.asarray(c[1], float), np.shape(c[0])) for c in curves])
    idm = np.concatenate([np.atleast_1d(np.asarray(c[2], float)) for c in curves])
    sgn = 1.0 if polarity == "nmos" else -1.0
    ag, ad, ai = sgn * vgs, sgn * vds, sgn * idm
    region = region or {}
    glo, ghi = region.get("vgs", (-np.inf, np.inf))
    dlo, dhi = region.get("vds", (-np.inf, np.inf))
    valid = (ai > I_FLOOR) & (ad > 0)
    inr = valid & (ag >= glo) & (ag <= ghi) & (ad >= dlo) & (ad <= dhi)
    region_s = f"|vgs| {glo:g}..{ghi:g} V, |vds| {dlo:g}..{dhi:g} V"
    if mask is not None:
        inr = valid & np.asarray(mask, bool)
        region_s = "per-point region rule"
    out = valid & ~inr
    if inr.sum() < 6:
        raise FitError(f"{label}: only {inr.sum()} usable points in region {region_s}")

    vt_ = vth(temp_c)
    init = dict(init or {})
    pars = lmfit.Parameters()
    pars.add("vt0", value=init.get("vt0", 0.4), min=-0.5, max=1.5)
    pars.add("n", value=init.get("n", 1.3), min=0.8, max=4.0)
    pars.add("kds", value=init.get("kds", 0.05), min=-0.2, max=0.5)
    pars.add("rpara", value=init.get("rpara", 100.0), min=0.0, max=1e5)
    # magnitude guess: match the largest in-region current with the other guesses
    k = np.argmax(np.where(inr, ai, -1))
    p_unit = {"vt0": pars["vt0"].value, "n": pars["n"].value, "kds": pars["kds"].value,
              "rpara": 0.0, "term_v": 1.0, "cinv": cinv, "tch": tch}
    i_unit = float(model_current(ag[k], ad[k], p_unit, w, temp_c))
    lg0 = math.log10(max(ai[k], 1e-30) / max(i_unit, 1e-300))
    pars.add("lg_tv", value=init.get("lg_tv", lg0), min=lg0 - 8, max=lg0 + 8)
    for k, v in (fixed or {}).items():   # held parameters (staged extraction)
        pars[k].set(value=v, vary=False)

    def pdict(pp):
        d = {k: pp[k].value for k in ("vt0", "n", "kds", "rpara")}
        d["term_v"] = 10 ** pp["lg_tv"].value
        d["cinv"], d["tch"] = cinv, tch
        return d

    def resid(pp, m):
        im = model_current(ag[m], ad[m], pdict(pp), w, temp_c)
        return np.log(np.maximum(im, 1e-300) / ai[m])

    def objective(pp, m):
        r = resid(pp, m)
        return r if residual == "log" else np.expm1(r)

    try:
        res = lmfit.minimize(objective, pars, args=(inr,), method="leastsq",
                             max_nfev=4000)
    except Exception as e:  # noqa: BLE001
        raise FitError(f"{label}: fit failed ({e})") from e
    r_in = resid(res.params, inr)
    ok = bool(res.success and np.all(np.isfinite(r_in)))
    if not ok:
        raise FitError(f"{label}: fit did not converge in region {region_s}: {res.message}")
    d = pdict(res.params)
    e_in = _rel_err(r_in)
    e_out = _rel_err(resid(res.params, out)) if out.any() else np.array([np.nan])
    return Fingerprint(
        vt0=d["vt0"], n=d["n"], kds=d["kds"], rpara=d["rpara"],
        i0=i0_factor(cinv, d["n"], vt_, d["term_v"], tch), term_v=d["term_v"],
        cinv=cinv, tch=tch, converged=ok,
        rms_err_in=float(np.sqrt(np.mean(e_in ** 2))), worst_err_in=float(e_in.max()),
        rms_err_out=float(np.sqrt(np.mean(e_out ** 2))), fit_region=region_s)


SUB_DECADES = 3.0   # stage-1 window: |Id| from Icc*10^-3 up to Icc (Icc = the constant-current level)


def fit_n_subthreshold(curves, w, temp_c, polarity, i_cc, vt_cc, label="device"):
    """Stage 1 of the staged extraction: the ideality factor n from the subthreshold points only.

    Points of the given Id-Vgs curves with Icc*10^-SUB_DECADES < |Id| < Icc are fitted with Vt0 held
    at vt_cc (in subthreshold only the slope is identifiable: Vt0 and Term_V are one factor there) and
    rpara = 0 (I*rpara < 1 mV at these currents); n, Kds and Term_V vary. Returns n.

    Why staged: fitted over the whole region at once, n also shapes the moderate/strong-inversion
    knee of ln(1+exp(x)), so it traded against Vt0 (n up to the bound 4) and Vt0 stopped being an
    ordered signature (3 of 31 ordering checks violated, measured session 1). Holding n at its
    subthreshold value makes Vt0 the threshold again (0 violations, measured; reports/device_tt.md)."""
    sub = []
    for vg, vd, i in curves:
        vg = np.atleast_1d(np.asarray(vg, float))
        i = np.atleast_1d(np.asarray(i, float))
        vd = np.broadcast_to(np.asarray(vd, float), i.shape)
        m = (np.abs(i) < i_cc) & (np.abs(i) > i_cc * 10 ** -SUB_DECADES)
        sub.append((vg[m], vd[m], i[m]))
    if not np.isfinite(vt_cc):
        raise FitError(f"{label}: the Id-Vgs curve never reaches {i_cc:.3g} A (no threshold to hold)")
    fp = fit_device(sub, w, temp_c, polarity, None, label=f"{label} (subthreshold n)",
                    init={"vt0": vt_cc}, fixed={"vt0": vt_cc, "rpara": 0.0})
    return fp.n


def playback_subckt(name, fp, w, temp_c, polarity="nmos"):
    """ngspice subcircuit (ports d g s) replaying the fingerprint, document form, DC only.

    rd/rs = rpara to internal nodes di/si; B-source with ln(1+exp(x)) written as
    max(x,0) + ln(1+exp(-abs(x))) so large x never overflows; the Vds factor's exponent is clamped
    at Vds >= -20*Vth (reverse bias only: Newton trial points there overflowed exp() and ngspice
    reported a singular matrix; solutions with Vds >= 0 are unchanged). PMOS: same formula in
    V(si,gi), V(si,di) with the current flowing si -> di.
    """
    vt_ = vth(temp_c)
    r = max(fp.rpara, 1e-3)
    if polarity == "nmos":
        vg, vd, src = "V(gi,si)", "V(di,si)", "di si"
    else:
        vg, vd, src = "V(si,gi)", "V(si,di)", "si di"
    x = f"(({vg})-(vt0-kds*{vd}))/(n*vth)"
    return f"""* playback of fingerprint {name} ({polarity}, T={temp_c:g} C); {MAGNITUDE_NOTE.split(';')[0]}
.subckt {name} d g s
.param vt0={fp.vt0:.9g} n={fp.n:.9g} kds={fp.kds:.9g} vth={vt_:.9g}
.param w={w * 1e-6:.9g} i0={fp.i0:.9g}
rd d di {r:.9g}
rs s si {r:.9g}
rg g gi 1e-3
bch {src} I={{w*i0*(max({x},0)+ln(1+exp(-abs({x}))))*(1-exp(-max({vd},-20*vth)/vth))}}
.ends {name}
"""
