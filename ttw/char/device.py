"""Device fingerprints: Id-V sweeps of sky130 transistors in ngspice, fit of the document's
semi-empirical model (ttw.char.fitting), and playback of the fitted model in ngspice.

Per (device, corner) ONE ngspice deck (decks/device_iv.sp) runs all three sweeps:
  Id-Vgs at |Vds| = 50 mV, Id-Vgs at |Vds| = VDD, and an Id-Vds family (nested `dc`); the bulk has
  its own source, so the drain-bulk floor (junction leakage, GIDL, gmin) is read beside each point.
Before it, the gate capacitance of the same device (ttw.char.gatecap: the document's constant-current
ramp, three decks) gives Cinv, which the fit uses in I0 = Cinv*n*Vth*Term_V*tch/(2-tch).
The fit (fitting.fit_device) gives (Vt0, n, Kds, rpara, Term_V -> I0). The fitted model is written as
an ngspice subcircuit (fitting.playback_subckt: B-source + rd/rs, nothing of BSIM) and run through
the SAME deck; every error reported here is playback-in-ngspice against the BSIM curves.

Any (model, W, L) found in a cell netlist can be swept the same way: `netlist_fets()` reads the
transistors of a `.subckt` text (W/L as written, `w=650000u` = 0.65 um under `.option scale=1u`),
`spec_for()` builds the sweep spec, `characterise()` runs it.

Fit region (declared per device class; the same rule for the 1.8 V and the 5 V classes, with their
VDD) -- see `region_mask()`: a point (Vgs, Vds) of the BSIM sweeps is in the region when
  |Vgs| <= VDD, |Vds| in [50 mV, VDD],
  |Id| >= Icc * 10^-SUB_DECADES      (the bottom of the window where n is fitted, Icc = IT_CC x W/L),
  |Id| >= LEAK_X * |Ib|              (above the measured drain-bulk floor: the model has no leakage),
  saturation, read off BSIM          (d ln|Id| / d ln|Vds| <= SAT_RATIO on the Id-Vds family; the whole
                                     Id-Vgs curve at VDD; the 50 mV Id-Vgs curve below Vt_cc_lin only):
                                     the model leaves the ohmic law a few kT/q above Vds = 0 (its
                                     factor 1 - exp(-Vds/Vth)); BSIM's short channels hold it up to
                                     a Vdsat of about half the overdrive, where the model cannot follow.
"""
from __future__ import annotations

import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..decks import render
from ..errors import RunError, TTWError
from ..kit import CORNERS, KITS, SKY130, Kit, add_kit_argument
from ..kit.netlist import NetlistFet, netlist_fets
from ..run import manifest
from ..run.pool import jobs_arg
from . import fitting as F

PREFIX = SKY130.device_prefix
VLIN = 0.05          # V, the "low Vds" of the linear Id-Vgs sweep
VGS_LO_FRAC = 0.0    # fit region lower |Vgs| bound as a fraction of VDD (see fit_region)
SS_FLAG = 0.05       # flag |SS_model/SS_spice - 1| (same window, either Vds) above this
LEAK_X = 10.0        # fit region: |Id| >= LEAK_X * |I_bulk| (the floor the model does not have)
SAT_RATIO = 0.5      # fit region: BSIM d ln|Id| / d ln|Vds| at most this (out of the ohmic law)
GOAL_RMS = 0.10      # in-region rms goal at tt (issue 24)


@dataclass(frozen=True)
class DeviceSpec:
    model: str           # short name, e.g. nfet_01v8 (the kit name is PREFIX + model)
    polarity: str        # nmos | pmos
    w: float             # um
    l: float             # um
    vdd: float           # V
    vgs_step: float      # V, Id-Vgs sweeps
    vds_step: float      # V, Id-Vds family
    fam: tuple           # (lo, hi, step) |Vgs| of the Id-Vds family
    prefix: str = PREFIX  # the kit's prefix of transistor names (sg13g2: none)
    unit: str = ""        # W/L suffix in a deck ("" under sky130's `.option scale=1u`; sg13g2 "u")

    @property
    def kit_name(self) -> str:
        return self.prefix + self.model

    @property
    def dims(self) -> str:
        """`w=... l=...` as the kit's device subcircuit takes them."""
        return f"w={_fmt(self.w)}{self.unit} l={_fmt(self.l)}{self.unit}"

    @property
    def fam_vgs(self) -> list[float]:
        lo, hi, st = self.fam
        k = int(round((hi - lo) / st))
        return [round(lo + i * st, 9) for i in range(k + 1)]

    @property
    def tag(self) -> str:
        return f"{self.model}_w{self.w:g}_l{self.l:g}"


# the defaults: W = 1 um, smallest legal L (kit data: ttw.kit.KitSpec.devices)
DEFAULT_L = {n: d.l_min for n, d in SKY130.devices}
DEVICES = tuple(DEFAULT_L)
#: every kit's device classes by short name (the names do not collide between kits)
CLASSES = {n: (k, d) for k in KITS.values() for n, d in k.devices}


def kit_devices(kit: Kit | None) -> tuple:
    return tuple(n for n, _ in (kit.spec if kit else SKY130).devices)


def _short(model: str) -> str:
    return model[len(PREFIX):] if model.lower().startswith(PREFIX) else model


def spec_for(model: str, w: float = 1.0, l: float | None = None) -> DeviceSpec:
    """Sweep spec of any sky130 fet (model with or without the sky130_fd_pr__ prefix) or of a device
    class another kit lists (sg13_lv_nmos ...), W/L in um."""
    m = _short(model).lower()
    if m in CLASSES and CLASSES[m][0] is not SKY130:
        k, d = CLASSES[m]
        return DeviceSpec(m, d.polarity, float(w), float(d.l_min if l is None else l), d.vdd, d.vgs_step,
                          d.vds_step, tuple(d.fam), prefix=k.device_prefix, unit=k.length_unit)
    if m.startswith("nfet"):
        pol = "nmos"
    elif m.startswith("pfet"):
        pol = "pmos"
    else:
        raise TTWError(f"{model}: not a sky130 nfet/pfet model name")
    if l is None:
        if m not in DEFAULT_L:
            raise TTWError(f"{model}: no default L known; give l")
        l = DEFAULT_L[m]
    if "g5v0d10v5" in m or "g5v0d16v0" in m:
        return DeviceSpec(m, pol, float(w), float(l), 5.0, 0.025, 0.025, (1.0, 5.0, 1.0))
    return DeviceSpec(m, pol, float(w), float(l), 1.8, 0.01, 0.02, (0.6, 1.8, 0.3))


def default_specs(devices=DEVICES) -> list[DeviceSpec]:
    bad = [d for d in devices if _short(d) not in DEFAULT_L and d not in CLASSES]
    if bad:
        raise TTWError(f"unknown device(s) {', '.join(bad)}; known: {', '.join(CLASSES)}")
    return [spec_for(d) for d in devices]


# --- cell netlists -------------------------------------------------------------------------------
def spec_from_netlist(fet: NetlistFet, model: str | None = None) -> DeviceSpec:
    """Sweep spec of a netlist transistor, optionally with its model name swapped."""
    return spec_for(model or fet.model, fet.w, fet.l)


# --- decks ---------------------------------------------------------------------------------------
def _fmt(v: float) -> str:
    return f"{v:.6g}"


def fit_region(spec: DeviceSpec) -> dict:
    """The box of the region in magnitudes: |Vgs| in [VGS_LO_FRAC*VDD, VDD], |Vds| in [VLIN, VDD]
    (region_mask adds the current and saturation conditions)."""
    return {"vgs": (VGS_LO_FRAC * spec.vdd, spec.vdd), "vds": (VLIN, spec.vdd)}


def window_current(spec: DeviceSpec) -> tuple[float, float]:
    """(lo, hi) |Id| of the window where n is fitted and the SS is compared: Icc*10^-SUB_DECADES..Icc."""
    icc = IT_CC * spec.w / spec.l
    return icc * 10 ** -F.SUB_DECADES, icc


def leak_floor(sw: "Sweeps") -> float:
    """|drain-bulk current| (A) at Vgs = 0, |Vds| = VDD: the off-state floor under the channel (junction
    leakage, GIDL, gmin). Reported; the region itself tests every point against its own |Ib|."""
    return float(np.abs(sw.ib[1])[np.argmin(np.abs(sw.sat[0]))]) if sw.ib else 0.0


def saturation_mask(spec: DeviceSpec, sw: "Sweeps") -> np.ndarray:
    """Boolean over Sweeps.arrays(): the points where the BSIM curve is out of the ohmic (triode) law,
    read off the curves themselves. Id-Vds family: the log slope d ln|Id| / d ln|Vds| <= SAT_RATIO
    (1 = ohmic, 0 = flat); Id-Vgs at |Vds| = VDD: every point; Id-Vgs at |Vds| = 50 mV: the points
    below the constant-current threshold Vt_cc_lin (weak inversion, where the slope at 50 mV is the
    diffusion law's (Vds/Vth)/(exp(Vds/Vth) - 1) = 0.31 at 25 C, below SAT_RATIO)."""
    vtl = vt_constant_current(spec, sw, "lin")
    parts = [np.abs(sw.lin[0]) <= (vtl if np.isfinite(vtl) else 0.0), np.ones(len(sw.sat[0]), bool)]
    for _, vd, i in sw.fam:
        a, ii = np.abs(np.asarray(vd, float)), np.abs(np.asarray(i, float))
        with np.errstate(all="ignore"):
            el = np.gradient(np.log(np.maximum(ii, 1e-30)), np.log(np.maximum(a, 1e-6)))
        parts.append(el <= SAT_RATIO)
    return np.concatenate(parts)


def region_mask(spec: DeviceSpec, sw: "Sweeps") -> np.ndarray:
    """Boolean over Sweeps.arrays(): the declared fit region (module docstring), from the BSIM sweeps."""
    vg, vd, i = sw.arrays()
    s = 1.0 if spec.polarity == "nmos" else -1.0
    ag, ad, ai = s * vg, s * vd, s * i
    ib = np.abs(sw.arrays_ib()) if sw.ib else np.zeros_like(ai)
    r = fit_region(spec)
    lo, _ = window_current(spec)
    return ((ai > F.I_FLOOR) & (ag >= r["vgs"][0]) & (ag <= r["vgs"][1]) & (ad >= r["vds"][0])
            & (ad <= r["vds"][1]) & (ai >= lo) & (ai >= LEAK_X * ib) & saturation_mask(spec, sw))


def region_text(spec: DeviceSpec, sw: "Sweeps | None" = None) -> str:
    r = fit_region(spec)
    lo, _ = window_current(spec)
    return (f"|Vgs| <= {r['vgs'][1]:g} V, |Vds| {r['vds'][0]:g}..{r['vds'][1]:g} V, "
            f"|Id| >= max({lo:.3g} A, {LEAK_X:g} |Ib|), saturation (dln Id/dln Vds <= {SAT_RATIO:g})")


def sweep_deck(spec: DeviceSpec, corner: str, temp: float, models: str, dut: str, title: str) -> str:
    s = 1.0 if spec.polarity == "nmos" else -1.0
    lo, hi, st = spec.fam
    return render("device_iv", title=title, corner=corner, vdd=_fmt(spec.vdd), temp=_fmt(temp),
                  polarity=spec.polarity, models=models, dut=dut, vlin=_fmt(VLIN),
                  vlin_s=_fmt(s * VLIN), vdd_s=_fmt(s * spec.vdd), vgstep_s=_fmt(s * spec.vgs_step),
                  vdstep_s=_fmt(s * spec.vds_step), fam_lo_s=_fmt(s * lo), fam_hi_s=_fmt(s * hi),
                  fam_step_s=_fmt(s * st))


def bsim_deck(spec: DeviceSpec, corner: str, temp: float, kit: Kit) -> str:
    dut = f"X1 d g 0 b {spec.kit_name} {spec.dims}"
    return sweep_deck(spec, corner, temp, kit.model_line(corner), dut,
                      f"BSIM {spec.kit_name} W={spec.w:g} L={spec.l:g} um (kit models)")


def playback_name(spec: DeviceSpec, corner: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", f"pb_{spec.tag}_{corner}")


def playback_deck(spec: DeviceSpec, corner: str, temp: float, fp: F.Fingerprint) -> str:
    name = playback_name(spec, corner)
    sub = F.playback_subckt(name, fp, spec.w, temp, spec.polarity)
    return sweep_deck(spec, corner, temp, "* no kit models: playback of the fitted model only",
                      sub + f"X1 d g 0 {name}", f"playback {name} (document model, DC; no bulk)")


@dataclass
class Sweeps:
    """Signed (vgs, vds, id) arrays of the three sweeps."""
    lin: tuple
    sat: tuple
    fam: list           # [(vgs, vds_array, id_array)] one per family |Vgs|
    ib: list | None = None  # drain-bulk current arrays, one per curve in curves() order (BSIM decks)

    def curves(self):
        return [self.lin, self.sat] + list(self.fam)

    def arrays_ib(self) -> np.ndarray:
        return np.concatenate([np.asarray(x, float) for x in self.ib])

    def arrays(self):
        c = self.curves()
        vg = np.concatenate([np.broadcast_to(np.asarray(x[0], float), np.shape(x[2])) for x in c])
        vd = np.concatenate([np.broadcast_to(np.asarray(x[1], float), np.shape(x[2])) for x in c])
        i = np.concatenate([np.asarray(x[2], float) for x in c])
        return vg, vd, i


def parse_sweeps(result: dict, spec: DeviceSpec, deck_name: str) -> Sweeps:
    s = 1.0 if spec.polarity == "nmos" else -1.0
    data = result["data"]
    for f in ("idvg_lin.dat", "idvg_sat.dat", "idvd_fam.dat"):
        if f not in data:
            raise RunError(f"{deck_name}: {f} not written")

    ibs = []

    def two(rows):
        a = np.asarray(rows, float)
        if a.shape[1] >= 4:            # x, -i(vd), x, i(vb)
            ibs.append(a[:, 3])
        return a[:, 0], a[:, 1]

    vg, i = two(data["idvg_lin.dat"])
    lin = (vg, np.full_like(vg, s * VLIN), i)
    vg, i = two(data["idvg_sat.dat"])
    sat = (vg, np.full_like(vg, s * spec.vdd), i)
    vd, i = two(data["idvd_fam.dat"])
    starts = list(np.flatnonzero(np.abs(vd) < 1e-12))
    vgs_list = spec.fam_vgs
    if len(starts) != len(vgs_list) or starts[0] != 0:
        raise RunError(f"{deck_name}: idvd_fam.dat has {len(starts)} sweeps, expected {len(vgs_list)}")
    ends = starts[1:] + [len(vd)]
    fam = [(np.full(e - b, s * g), vd[b:e], i[b:e]) for g, b, e in zip(vgs_list, starts, ends)]
    ib = None
    if len(ibs) == 3:
        ib = [ibs[0], ibs[1]] + [ibs[2][b:e] for b, e in zip(starts, ends)]
    return Sweeps(lin, sat, fam, ib)


# --- results -------------------------------------------------------------------------------------
@dataclass
class DeviceResult:
    spec: DeviceSpec
    corner: str
    temp: float
    bsim: Sweeps
    fp: F.Fingerprint
    playback: Sweeps | None = None
    gatecap: object = None          # ttw.char.gatecap.GateCap (Cinv measured)
    ss_spice_lin: float = math.nan  # steepest slope of the whole BSIM curve (information)
    ss_spice_sat: float = math.nan
    ss: dict = field(default_factory=dict)   # same-window slopes (ss_window)
    err: dict = field(default_factory=dict)

    @property
    def ss_model(self) -> float:
        return F.ss_model(self.fp.n, self.temp)

    @property
    def ss_flag(self) -> bool:
        return bool(abs(self.ss["diff_lin"]) > SS_FLAG or abs(self.ss["diff_sat"]) > SS_FLAG)

    def row(self) -> dict:
        s, fp, ss, g = self.spec, self.fp, self.ss, self.gatecap
        lo, _ = window_current(s)
        return {"device": s.model, "W": s.w, "L": s.l, "corner": self.corner, "temp_C": self.temp,
                "vdd": s.vdd, "Vt0": fp.vt0, "n": fp.n, "Kds": fp.kds, "rpara": fp.rpara, "I0": fp.i0,
                "ss_model_mV_dec": self.ss_model, "ss_spice_mV_dec_lin": self.ss_spice_lin,
                "ss_spice_mV_dec_sat": self.ss_spice_sat, "fit_region": region_text(s, self.bsim),
                "rms_err_in": self.err["rms_in"], "worst_err_in": self.err["worst_in"],
                "rms_err_out": self.err["rms_out"],
                # extra columns (after the issue's)
                "worst_err_out": self.err["worst_out"], "n_in": self.err["n_in"],
                "n_out": self.err["n_out"], "fit_rms_err_in_python": fp.rms_err_in,
                # issue 24: the SS check in the window where n is fitted (same current range, same Vds)
                "ss_win_spice_lin": ss["spice_lin"], "ss_win_spice_sat": ss["spice_sat"],
                "ss_win_model_lin": ss["model_lin"], "ss_win_model_sat": ss["model_sat"],
                "ss_diff_lin": ss["diff_lin"], "ss_diff_sat": ss["diff_sat"], "ss_flag": self.ss_flag,
                "Id_on_A": float(abs(self.bsim.sat[2][-1])),
                "Vt_cc_lin": vt_constant_current(s, self.bsim),
                "Vt_cc_playback": vt_constant_current(s, self.playback),
                "polarity": s.polarity,
                # issue 18: read straight off the BSIM curves, compared by ttw diff (fit-free)
                "Vt_cc_sat": vt_constant_current(s, self.bsim, "sat"),
                "Id_off_A": float(abs(self.bsim.sat[2][np.argmin(np.abs(self.bsim.sat[0]))])),
                # issue 24: measured gate capacitance and what the fit makes of it
                "Cinv": fp.cinv, "Cinv_raw": g.cinv_raw if g is not None else math.nan,
                "C_par_fF_um": g.c_par * 1e15 if g is not None else math.nan,
                "Term_V_m_s": fp.term_v, "tch": fp.tch,
                "region_I_lo_A": lo, "leak_floor_A": leak_floor(self.bsim)}


IT_CC = 1e-7   # A x W/L: constant-current threshold criterion (Vt_cc column; level of the stage-1 n window)


def vt_constant_current(spec: DeviceSpec, sw: Sweeps, curve: str = "lin") -> float:
    """|Vgs| where |Id| = IT_CC*W/L on the Id-Vgs curve at |Vds| = 50 mV ("lin") or VDD ("sat"), log
    interpolation.

    A conventional threshold read straight off the BSIM curve, reported next to the fitted Vt0
    (which is a parameter of the document's model, not this number)."""
    c = sw.lin if curve == "lin" else sw.sat
    v, i = np.abs(c[0]), np.abs(c[2])
    target = IT_CC * spec.w / spec.l
    k = np.flatnonzero((i[:-1] < target) & (i[1:] >= target))
    if not len(k):
        return math.nan
    k = k[0]
    a, b = np.log(i[k]), np.log(i[k + 1])
    return float(v[k] + (v[k + 1] - v[k]) * (np.log(target) - a) / (b - a))


def ss_window(spec: DeviceSpec, bsim: Sweeps, pb: Sweeps, label: str = "device") -> dict:
    """Subthreshold swing (mV/decade) of the BSIM curve and of the playback curve in the SAME window
    where n is fitted (fitting.fit_n_subthreshold): the points of the Id-Vgs curve at |Vds| = 50 mV
    (lin) and at VDD (sat) whose BSIM |Id| lies in window_current(spec); a least-squares line of
    log10|Id| against |Vgs| through those points, for BSIM and for the playback at the same Vgs.
    diff = SS_model/SS_spice - 1 per Vds."""
    lo, hi = window_current(spec)
    out = {}
    for name in ("lin", "sat"):
        b, p = getattr(bsim, name), getattr(pb, name)
        v, ib, ip = np.abs(b[0]), np.abs(b[2]), np.abs(p[2])
        m = (ib > lo) & (ib < hi)
        if m.sum() < 3 or np.any(ip[m] <= 0):
            raise F.FitError(f"{label}: fewer than 3 points of the {name} Id-Vgs curve in the n window "
                             f"{lo:.3g}..{hi:.3g} A")
        out[f"spice_{name}"] = 1e3 / np.polyfit(v[m], np.log10(ib[m]), 1)[0]
        out[f"model_{name}"] = 1e3 / np.polyfit(v[m], np.log10(ip[m]), 1)[0]
        out[f"diff_{name}"] = out[f"model_{name}"] / out[f"spice_{name}"] - 1
        out[f"n_pts_{name}"] = int(m.sum())
    return out


def playback_errors(spec: DeviceSpec, bsim: Sweeps, pb: Sweeps) -> dict:
    """Relative |I_playback/I_bsim - 1| inside / outside the declared fit region (region_mask)."""
    vg, vd, ib = bsim.arrays()
    _, _, ip = pb.arrays()
    s = 1.0 if spec.polarity == "nmos" else -1.0
    ad, ai, ap = s * vd, s * ib, s * ip
    valid = (ai > F.I_FLOOR) & (ad > 0)
    inr = valid & region_mask(spec, bsim)
    out = valid & ~inr
    e = np.abs(ap / np.where(valid, ai, 1.0) - 1)

    def rms(m):
        return float(np.sqrt(np.mean(e[m] ** 2))) if m.any() else math.nan

    k = int(np.argmax(np.where(inr, e, -1)))
    return {"rms_in": rms(inr), "worst_in": float(e[inr].max()), "rms_out": rms(out),
            "worst_out": float(e[out].max()) if out.any() else math.nan,
            "n_in": int(inr.sum()), "n_out": int(out.sum()),
            "worst_at": (float(abs(vg[k])), float(abs(vd[k])), float(abs(ib[k])))}


def _label(spec: DeviceSpec, corner: str, temp: float) -> str:
    return f"{spec.kit_name} W={spec.w:g} L={spec.l:g} corner {corner} {temp:g} C"


def _fit_one(spec: DeviceSpec, corner: str, temp: float, sw: Sweeps, cinv: float) -> F.Fingerprint:
    """Staged fit: n from the subthreshold window (fitting.fit_n_subthreshold), then Vt0, Kds, rpara and
    Term_V over the region (region_mask) with n held and I0 built from the measured Cinv (F/m^2)."""
    label = _label(spec, corner, temp)
    n = F.fit_n_subthreshold([sw.lin, sw.sat], spec.w, temp, spec.polarity, IT_CC * spec.w / spec.l,
                             vt_constant_current(spec, sw), label=label)
    mask = region_mask(spec, sw)
    # 2a: log residual (every decade alike) finds the basin; 2b: the relative error the report gives,
    # started there. 2b alone has a second minimum: nfet_01v8 W=0.65 at tt went to Vt0 1.37 V, Term_V
    # 1.3e11 m/s (the whole region as subthreshold), rms 26 % vs 22.5 % from 2a (measured).
    fa = F.fit_device(sw.curves(), spec.w, temp, spec.polarity, fit_region(spec), label=label,
                      init={"n": n}, fixed={"n": n}, cinv=cinv, mask=mask, residual="log")
    fp = F.fit_device(sw.curves(), spec.w, temp, spec.polarity, fit_region(spec), label=label,
                      init={"n": n, "vt0": fa.vt0, "kds": fa.kds, "rpara": fa.rpara,
                            "lg_tv": math.log10(fa.term_v)},
                      fixed={"n": n}, cinv=cinv, mask=mask, residual="rel")
    if not fp.converged:  # fit_device raises already; belt and braces, never drop silently
        raise F.FitError(f"{label}: fit did not converge")
    return fp


def characterise(items, temp: float = 25.0, n_jobs: int | None = None, cache=None, kit: Kit | None = None,
                 dask: str | None = None, progress: bool | None = None) -> list[DeviceResult]:
    """items: list of (DeviceSpec, corner). Gate capacitance (Cinv), sweep (BSIM), fit, playback."""
    from ..run.pool import Job, run_jobs
    from . import gatecap as G

    kit = kit or Kit.sky130()
    items = list(items)
    for _, c in items:
        if c not in CORNERS:
            raise TTWError(f"unknown corner {c}; known: {' '.join(CORNERS)}")
    gcs = G.measure(items, temp, n_jobs=n_jobs, cache=cache, kit=kit, dask=dask, progress=progress)
    jobs = [Job(f"dev_{s.tag}_{c}_{temp:g}C", bsim_deck(s, c, temp, kit)) for s, c in items]
    res = run_jobs(jobs, n_jobs=n_jobs, cache=cache, dask=dask, progress=progress, label="device sweeps")
    sweeps = [parse_sweeps(r, s, j.name) for r, (s, _), j in zip(res, items, jobs)]
    fits = _parallel_fits(items, temp, sweeps, [g.cinv for g in gcs], n_jobs)
    out = []
    for (s, c), sw, fp, g in zip(items, sweeps, fits, gcs):
        out.append(DeviceResult(s, c, temp, sw, fp, gatecap=g))
    pjobs = [Job(f"pb_{s.tag}_{c}_{temp:g}C", playback_deck(s, c, temp, r.fp)) for r, (s, c) in zip(out, items)]
    pres = run_jobs(pjobs, n_jobs=n_jobs, cache=cache, dask=dask, progress=progress, label="playback")
    for r, pr, j in zip(out, pres, pjobs):
        r.playback = parse_sweeps(pr, r.spec, j.name)
        r.err = playback_errors(r.spec, r.bsim, r.playback)
        label = _label(r.spec, r.corner, r.temp)
        r.ss = ss_window(r.spec, r.bsim, r.playback, label)
        try:
            r.ss_spice_lin = F.ss_from_curve(*r.bsim.lin[::2])
            r.ss_spice_sat = F.ss_from_curve(*r.bsim.sat[::2])
        except ValueError as e:
            raise F.FitError(f"{label}: {e}") from e
    return out


def _parallel_fits(items, temp, sweeps, cinvs, n_jobs):
    """Fits in worker processes; every failure is collected and raised naming device and corner."""
    from joblib import Parallel, delayed

    def one(s, c, sw, ci):
        try:
            return _fit_one(s, c, temp, sw, ci), None
        except Exception as e:  # noqa: BLE001
            return None, f"{e}"

    args = list(zip(items, sweeps, cinvs))
    n = min(len(items), n_jobs or 1) or 1
    res = Parallel(n_jobs=n)(delayed(one)(s, c, sw, ci) for (s, c), sw, ci in args) if n > 1 \
        else [one(s, c, sw, ci) for (s, c), sw, ci in args]
    errs = [e for _, e in res if e]
    if errs:
        raise F.FitError("; ".join(errs))
    return [fp for fp, _ in res]


def to_frame(results: list[DeviceResult]):
    import pandas as pd
    return pd.DataFrame([r.row() for r in results])


def fingerprint(devices=DEVICES, corners=CORNERS, temp: float = 25.0, n_jobs: int | None = None,
                cache=None, kit: Kit | None = None, **kw):
    """DataFrame with one row per (device, corner) -- the columns of fingerprints.csv."""
    items = [(s, c) for s in default_specs(devices) for c in corners]
    return to_frame(characterise(items, temp, n_jobs, cache, kit, **kw))


def fingerprint_fet(model: str, w: float, l: float, corners=("tt",), temp: float = 25.0,
                    n_jobs: int | None = None, cache=None, kit: Kit | None = None, **kw):
    """Fingerprint one (model, W, L) -- e.g. a transistor read from a cell netlist."""
    s = spec_for(model, w, l)
    return to_frame(characterise([(s, c) for c in corners], temp, n_jobs, cache, kit, **kw))


def fingerprint_cell(cell: str, corners=("tt",), temp: float = 25.0, n_jobs: int | None = None,
                     cache=None, kit: Kit | None = None, swap: dict | None = None, **kw):
    """Fingerprints of the distinct (model, W, L) of a kit cell; swap maps model name -> model name."""
    kit = kit or Kit.sky130()
    swap = {(_short(k)).lower(): _short(v) for k, v in (swap or {}).items()}
    specs = []
    for f in netlist_fets(kit.cell_subckt(cell)):
        m = _short(f.model).lower()
        s = spec_for(swap.get(m, m), f.w, f.l)
        if s not in specs:
            specs.append(s)
    df = to_frame(characterise([(s, c) for s in specs for c in corners], temp, n_jobs, cache, kit, **kw))
    df.insert(0, "cell", cell)
    return df


# --- ordering checks -----------------------------------------------------------------------------
PFET_VT_ORDER = ("pfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt")


def ordering_checks(df) -> list[dict]:
    """Vt0: lvt < svt < hvt for the pfets (each corner); Vt0: ss > tt > ff for every device.

    Reported in the same pass/fail form: the same orderings of Vt_cc_playback (constant-current
    threshold of the fitted model, read off its ngspice playback curve) and the BSIM on-current
    ff > tt > ss (needs no fit: tells a corner problem from a fit problem)."""
    out = []
    for corner in sorted(set(df.corner)):
        d = df[df.corner == corner].set_index("device")
        if all(m in d.index for m in PFET_VT_ORDER):
            v = [float(d.loc[m, "Vt0"]) for m in PFET_VT_ORDER]
            out.append({"check": f"Vt0 pfet lvt < svt < hvt @ {corner}",
                        "values": " < ".join(f"{x:.3f}" for x in v), "ok": v[0] < v[1] < v[2]})
            v = [float(d.loc[m, "Vt_cc_playback"]) for m in PFET_VT_ORDER]
            out.append({"check": f"Vt_cc_playback pfet lvt < svt < hvt @ {corner}",
                        "values": " < ".join(f"{x:.3f}" for x in v), "ok": v[0] < v[1] < v[2]})
    for dev in dict.fromkeys(df.device):
        d = df[df.device == dev].set_index("corner")
        if all(c in d.index for c in ("ss", "tt", "ff")):
            v = [float(d.loc[c, "Vt0"]) for c in ("ss", "tt", "ff")]
            out.append({"check": f"Vt0 ss > tt > ff: {dev}", "values": " > ".join(f"{x:.3f}" for x in v),
                        "ok": v[0] > v[1] > v[2]})
            v = [float(d.loc[c, "Vt_cc_playback"]) for c in ("ss", "tt", "ff")]
            out.append({"check": f"Vt_cc_playback ss > tt > ff: {dev}",
                        "values": " > ".join(f"{x:.3f}" for x in v), "ok": v[0] > v[1] > v[2]})
            i = [float(d.loc[c, "Id_on_A"]) * 1e6 for c in ("ff", "tt", "ss")]
            out.append({"check": f"BSIM Id_on ff > tt > ss: {dev}",
                        "values": " > ".join(f"{x:.1f}uA" for x in i), "ok": i[0] > i[1] > i[2]})
    return out


# --- plots ---------------------------------------------------------------------------------------
def plot_result(r: DeviceResult, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    s = r.spec
    fig, ax = plt.subplots(1, 3, figsize=(13, 3.8))
    for k, (name, col) in enumerate((("lin", "C0"), ("sat", "C3"))):
        b, p = getattr(r.bsim, name), getattr(r.playback, name)
        vd = abs(b[1][0])
        for a in ax[:2]:
            a.plot(np.abs(b[0]), np.abs(b[2]), ".", ms=3, color=col, label=f"BSIM |Vds|={vd:g}")
            a.plot(np.abs(p[0]), np.abs(p[2]), "-", color=col, lw=1, label=f"playback |Vds|={vd:g}")
    vg_all, vd_all, i_all = r.bsim.arrays()
    m = region_mask(s, r.bsim)
    nf = len(r.bsim.lin[0]) + len(r.bsim.sat[0])
    ax[0].plot(np.abs(vg_all[:nf][m[:nf]]), np.abs(i_all[:nf][m[:nf]]), "o", ms=4, mfc="none", mec="k",
               mew=0.5, label="in fit region")
    if r.bsim.ib:
        ax[0].plot(np.abs(r.bsim.sat[0]), np.abs(r.bsim.ib[1]), ":", color="gray", lw=1,
                   label="|Ib| drain-bulk, |Vds|=VDD")
    ax[2].plot(np.abs(vd_all[nf:][m[nf:]]), np.abs(i_all[nf:][m[nf:]]) * 1e6, "o", ms=4, mfc="none",
               mec="k", mew=0.5)
    ax[0].set_yscale("log")
    ax[0].set_ylim(1e-13, None)
    ax[0].set_title(f"{s.model} {r.corner} W={s.w:g} L={s.l:g}: log |Id|-|Vgs|", fontsize=9)
    ax[1].set_title(f"linear |Id|-|Vgs|  (Vt0={r.fp.vt0:.3f} n={r.fp.n:.2f})", fontsize=9)
    for (vg, vd, ib), (_, _, ip) in zip(r.bsim.fam, r.playback.fam):
        l, = ax[2].plot(np.abs(vd), np.abs(ib) * 1e6, ".", ms=3, label=f"|Vgs|={abs(vg[0]):g}")
        ax[2].plot(np.abs(vd), np.abs(ip) * 1e6, "-", lw=1, color=l.get_color())
    ax[2].set_title(f"|Id|-|Vds|: dots BSIM (rings: in region), lines playback; rms in {r.err['rms_in']:.1%}",
                    fontsize=9)
    ax[2].set_ylabel("|Id| (uA)")
    for a in ax[:2]:
        a.set_ylabel("|Id| (A)")
        a.set_xlabel("|Vgs| (V)")
    ax[2].set_xlabel("|Vds| (V)")
    ax[0].legend(fontsize=6)
    ax[2].legend(fontsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


# --- report --------------------------------------------------------------------------------------
COMPARED = [
    ("gate capacitance", "ttw.char.gatecap: the document's method (section 2): a constant current into the "
     "gate of one device (drain, source, bulk at 0), C = I/(dVgs/dt) read back from the ramp, -VDD -> +VDD "
     "(NMOS; mirrored for PMOS); cross-check: dQ/dVgs of a voltage ramp (charge integration)",
     "Cinv = (C_plat(L2) - C_plat(L)) / (W (L2 - L)), plateau = mean C over |Vgs| in [0.8 VDD, VDD], "
     "L2 = 5 L; 3 decks per (device, corner)"),
    ("BSIM curves", "ngspice, kit models (per-corner section), the kit's device subcircuit, bulk on its "
     "own source", "Id-Vgs at |Vds|=50 mV and VDD, Id-Vds family, drain-bulk current beside each point; "
     "one deck per (device, corner)"),
    ("fit, stage 1", "fitting.fit_n_subthreshold: n from the BSIM Id-Vgs points (both Vds) with "
     f"Icc*1e-{F.SUB_DECADES:g} < |Id| < Icc, Icc = {IT_CC:g} A x W/L (Vt0 held at Vt_cc, rpara 0)",
     "the subthreshold ideality factor: the window of the SS check"),
    ("fit, stage 2", "fitting.fit_device over the region's points, n held, I0 = Cinv(measured)*n*Vth*"
     "Term_V*tch/(2-tch), tch = 0.7: least squares of ln(I_model/I_BSIM), then of I_model/I_BSIM - 1 "
     "started there (lmfit)",
     "(Vt0, Kds, rpara, Term_V); rpara solved self-consistently"),
    ("errors rms/worst", "playback subckt (B-source + rd/rs) run in ngspice through the SAME deck vs "
     "the BSIM curves", "|I_playback/I_BSIM - 1| over the region's points; outside: reported only"),
    ("SS, same window", "least-squares slope of log10|Id| vs |Vgs| over the BSIM points of the stage-1 "
     "window, BSIM curve and playback curve at the same Vgs, at 50 mV and at VDD",
     f"flag if |SS_playback/SS_BSIM - 1| > {SS_FLAG:.0%} at either Vds"),
    ("SS steepest (information)", "steepest slope of the whole BSIM log Id-Vgs (fitting.ss_from_curve)",
     "beside n*ln(10)*kT/q of the fitted n; not a check"),
    ("Vt_cc (reference only)", f"BSIM |Vgs| at |Id| = {IT_CC:g} A x W/L, |Vds| = 50 mV / VDD; playback: the "
     "same criterion on the fitted model's ngspice curve", "a conventional threshold beside Vt0"),
]


def _md_table(rows, head):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(x).replace("|", "\\|") for x in r) + " |" for r in rows]
    return "\n".join(lines)


def _pct(x) -> str:
    return f"{100 * x:.1f}%" if x == x else "-"


def fingerprint_table(df) -> str:
    rows = []
    for _, r in df.iterrows():
        rows.append((r.device, f"{r.W:g}/{r.L:g}", r.corner, f"{r.Vt0:.3f}",
                     f"{r.Vt_cc_lin:.3f} / {r.Vt_cc_playback:.3f}", f"{r.n:.2f}", f"{r.Kds:.3f}",
                     f"{r.rpara:.0f}", f"{r.Cinv * 1e3:.3f}", f"{r.Term_V_m_s:.3g}", f"{r.I0:.3g}",
                     _pct(r.rms_err_in) + (" **!**" if r.rms_err_in > GOAL_RMS else ""),
                     _pct(r.worst_err_in), _pct(r.rms_err_out), f"{int(r.n_in)}/{int(r.n_in + r.n_out)}"))
    return _md_table(rows, ["device", "W/L um", "corner", "Vt0 V", "Vt_cc V BSIM / playback", "n", "Kds",
                            "rpara ohm", "Cinv mF/m^2", "Term_V m/s", "I0 A/m", "rms in", "worst in",
                            "rms out", "points in/all"])


def ss_table(df) -> str:
    rows = []
    for _, r in df.iterrows():
        rows.append((r.device, r.corner, f"{r.ss_model_mV_dec:.1f}",
                     f"{r.ss_win_spice_lin:.1f} / {r.ss_win_model_lin:.1f} ({100 * r.ss_diff_lin:+.1f}%)",
                     f"{r.ss_win_spice_sat:.1f} / {r.ss_win_model_sat:.1f} ({100 * r.ss_diff_sat:+.1f}%)",
                     f"{100 * (r.ss_win_spice_lin / r.ss_win_spice_sat - 1):+.1f}%",
                     f"{r.ss_spice_mV_dec_lin:.0f} / {r.ss_spice_mV_dec_sat:.0f}",
                     "**flag**" if r.ss_flag else "ok"))
    return _md_table(rows, ["device", "corner", "n ln10 kT/q", "window 50 mV: BSIM / playback",
                            "window VDD: BSIM / playback", "BSIM 50 mV vs VDD", "steepest BSIM 50 mV / VDD "
                            "(info)", "check"])


def region_table(df) -> str:
    rows = []
    for _, r in df.iterrows():
        rows.append((r.device, r.corner, f"{r.vdd:g}", f"{r.region_I_lo_A:.3g}", f"{r.leak_floor_A:.3g}",
                     f"{r.Id_off_A:.3g}", f"{int(r.n_in)}", f"{int(r.n_out)}"))
    return _md_table(rows, ["device", "corner", "VDD V", "|Id| lower bound A (window)",
                            "|Ib| at Vgs=0, VDD A (floor)", "|Id| at Vgs=0, VDD A", "points in", "points out"])


def region_rule_text() -> str:
    return (
        "Declared per device class; both classes (1.8 V thin oxide: nfet_01v8, nfet_01v8_lvt, pfet_01v8, "
        "pfet_01v8_lvt, pfet_01v8_hvt; 5 V thick oxide: nfet_g5v0d10v5, pfet_g5v0d10v5) take the same rule "
        "with their own VDD. A point of the BSIM sweeps is in the region when\n\n"
        f"- |Vgs| <= VDD and {VLIN * 1e3:g} mV <= |Vds| <= VDD;\n"
        f"- |Id| >= Icc x 10^-{F.SUB_DECADES:g} (Icc = {IT_CC:g} A x W/L): the bottom of the window where n "
        "is fitted. Below it the BSIM slope is not the window's (pfet_01v8_hvt at tt: 80 mV/dec at "
        "|Vgs| = 0.3 V, 136 in the window) and the model has one n;\n"
        f"- |Id| >= {LEAK_X:g} x |Ib| at the same point, Ib the drain-bulk current ngspice reports beside it "
        "(junction leakage, GIDL, gmin): the floor of the BSIM curve, measured, which the model does not "
        "have;\n"
        f"- out of the ohmic law, read off BSIM: on the Id-Vds family d ln|Id| / d ln|Vds| <= {SAT_RATIO:g}; "
        "the Id-Vgs curve at VDD entirely; the 50 mV Id-Vgs curve below Vt_cc_lin only (weak inversion: "
        "there the diffusion law gives d ln I / d ln Vds = 0.31 at 50 mV, 25 C). The model leaves the "
        "ohmic law a few kT/q above Vds = 0 (its factor 1 - exp(-Vds/Vth)); BSIM holds it up to a Vdsat of "
        "roughly half the overdrive in these channels.\n\n"
        "Why this and not |Vds| >= |Vgs| - Vt_cc_sat (textbook saturation): with that rule the fit loses "
        "the points that pin Vt0: tt in-region rms 5.2-29.4 %, but the pfet ordering lvt < svt < hvt of "
        "Vt0 broke at 3 of 5 corners (tt: pfet_01v8 1.145 V above pfet_01v8_hvt 1.114 V) and ss > tt > ff "
        "for pfet_01v8_hvt; with a log-slope bound of 0.3 instead of 0.5 (6.8-29.9 %) it broke at 5 of 5; "
        "with 0.5 (7.5-32.5 %) every ordering holds. The whole box (every point above the floors, triode "
        "included) keeps the orderings too, at 18.6-37.8 % "
        "rms. Measured on the 35 (device, corner) pairs, this session.")


def write_report(df, path: Path, checks, title: str, extra: str = "", plots=(), gc_rows=None,
                 gc_plots=()) -> Path:
    n_flag = int(df.ss_flag.sum())
    tt = df[df.corner == "tt"]
    miss = tt[tt.rms_err_in > GOAL_RMS]
    txt = [f"# {title}", "",
           f"Devices: {', '.join(dict.fromkeys(df.device))}; corners: {', '.join(dict.fromkeys(df.corner))}; "
           f"temperature {df.temp_C.iloc[0]:g} C. Generated by `ttw device` (ttw/char/device.py, "
           "ttw/char/gatecap.py).", "",
           "## What was compared with what", "",
           _md_table(COMPARED, ["quantity", "from", "notes"]), ""]
    if gc_rows:
        from . import gatecap as G
        txt += ["## Gate capacitance (the document's method) and Cinv", "",
                "Document 000_f2b29aad7fb58ee6 section 2: an ideal current source, shorted by a switch until "
                "t = 0, charges the gate of one transistor; C(Vgs) = I / (dVgs/dt). Here the switch holds the "
                "gate at -VDD (accumulation; +VDD for a PMOS), drain, source and bulk at 0, and the ramp is "
                "read up to +VDD (strong inversion). " + G.physical_bounds_text(), "",
                "Cinv is the part of the plateau capacitance that scales with L (two lengths, same W, both by "
                "the document's method): the overlap and fringe capacitances, which the document's own "
                "model keeps apart as C_GD = C_GS = 1e-16 F per um of W, drop out. Raw C/(WL) is the "
                "single device's plateau over its drawn area; C_par = (C_plat - Cinv W L)/W, beside the "
                f"document's {G.CPAR_DOC * 1e15:g} fF/um. The document's Cinv is 0.02 F/m^2 (20 mF/m^2, "
                "another technology). Cross-check: C_v/C_i - 1 over the whole read-out range (the voltage "
                "ramp's dQ/dVgs against the constant-current ramp), and the plateau difference.", "",
                G.table(gc_rows), ""]
    txt += ["## Model, Cinv, Term_V and tch", "",
            "Model (document section 1.1): I = W*I0*ln(1+exp((Vgs-Vt)/(n*Vth)))*(1-exp(-Vds/Vth)), "
            "Vt = Vt0 - Kds*Vds, I0 = Cinv*n*Vth*Term_V*tch/(2-tch), rd = rs = rpara (self-consistent). "
            "PMOS mirrored: the same formula in |Vgs|, |Vds|; all parameters reported as magnitudes.", "",
            f"Magnitude: {F.MAGNITUDE_NOTE}", "",
            "Term_V beside the document's: the document prints Term_V as \"1,235\" (OCR of its table; the "
            f"code holds {F.TERM_V_DOC:.3g} m/s, the thermal velocity at 300 K). Fitted (tt): " +
            ", ".join(f"{r.device} {r.Term_V_m_s:.3g}" for _, r in tt.iterrows()) + " m/s. In strong "
            "inversion the model is I = W*Cinv*Term_V*tch/(2-tch)*(Vgs'-Vt): with Cinv measured, Term_V is "
            "the carrier velocity the current asks for at the internal overdrive (rpara takes the rest).", "",
            "tch is held at the document's 0.7: in the DC current Term_V and tch appear only as the product "
            "Term_V*tch/(2-tch), so no Id-V data can tell them apart (any tch with Term_V rescaled gives "
            "the same playback curves). The document's gate charge BC_GS/BC_GD uses Cinv and n, not tch.", "",
            "## Fit region", "", region_rule_text(), "",
            region_table(df), "",
            "## Fingerprints (errors: ngspice playback vs BSIM)", "",
            fingerprint_table(df), "",
            f"**!** = in-region rms above the {GOAL_RMS:.0%} goal. At tt: "
            f"{len(tt) - len(miss)} of {len(tt)} devices meet it"
            + (f"; not met: {', '.join(f'{r.device} {100 * r.rms_err_in:.1f} %' for _, r in miss.iterrows())}"
               if len(miss) else "") + ".", "",
            "## Subthreshold swing, same window", "",
            ss_table(df), "",
            f"mV/decade. {n_flag} of {len(df)} rows flagged (|SS_playback/SS_BSIM - 1| > {SS_FLAG:.0%} at "
            "50 mV or at VDD, both slopes through the same points of the window where n is fitted). The "
            "column 'BSIM 50 mV vs VDD' is how far BSIM's own window slopes differ between the two Vds: the "
            "model has one n for both (Kds moves Vt, not the slope), so where that exceeds about twice "
            f"{SS_FLAG:.0%} no n can meet the bar at both.", ""]
    if checks:
        bad = [c for c in checks if not c["ok"]]
        txt += ["## Ordering checks", "",
                f"{len(checks) - len(bad)} of {len(checks)} pass" + (f"; **{len(bad)} VIOLATED**" if bad else "."),
                "", _md_table([(c["check"], c["values"], "ok" if c["ok"] else "**VIOLATED**")
                               for c in checks], ["check", "values", "result"]), ""]
    if extra:
        txt += [extra, ""]
    if plots or gc_plots:
        txt += ["## Plots", ""] + [f"- [{Path(p).name}]({p})" for p in list(gc_plots) + list(plots)] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(txt))
    return path



# --- CLI -----------------------------------------------------------------------------------------
def add_arguments(p):
    add_kit_argument(p)
    p.add_argument("--devices", nargs="+", default=None, metavar="DEV",
                   help=f"devices (default: the kit's: sky130 {' '.join(DEVICES)}; sg13g2 "
                        f"{' '.join(kit_devices(Kit(Path('.'), 'ihp-sg13g2')))})")
    p.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS, metavar="CORNER",
                   help="corners (default: tt ff ss sf fs)")
    p.add_argument("--temp", type=float, default=25.0, help="temperature in C (default 25)")
    p.add_argument("--cell", action="append", default=[], metavar="CELL",
                   help="also fingerprint the distinct (model, W, L) of this kit cell (repeatable)")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=None, help="parallel ngspice processes")
    p.add_argument("--dask", default=None, metavar="ADDR", help="dask.distributed scheduler address")
    p.add_argument("--no-plots", action="store_true", help="skip the PNG plots")
    p.add_argument("--out", required=True, help="output folder")


def run(args) -> int:
    t0 = time.time()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    kit = Kit.open(args.kit)
    items = [(s, c) for s in default_specs(args.devices or kit_devices(kit)) for c in args.corners]
    for cell in args.cell:
        for f in netlist_fets(kit.cell_subckt(cell)):
            s = spec_for(f.model, f.w, f.l)
            items += [(s, c) for c in args.corners if (s, c) not in items]
    results = characterise(items, args.temp, args.jobs, kit=kit, dask=args.dask)
    df = to_frame(results)
    df.to_csv(out / "fingerprints.csv", index=False, float_format="%.6g")
    manifest.write_manifest(out, kit, [], [], {"command": "ttw device", "devices": sorted(set(df.device)),
                                               "corners": sorted(set(df.corner))})
    import pandas as pd
    from . import gatecap as G
    gc_rows = [r.gatecap.row() for r in results]
    pd.DataFrame(gc_rows).to_csv(out / "gatecap.csv", index=False, float_format="%.6g")
    checks = ordering_checks(df)
    plots, gc_plots = [], []
    if not args.no_plots:
        for r in results:
            plots.append(plot_result(r, out / "plots" / f"{r.spec.tag}_{r.corner}.png").relative_to(out))
        for s in dict.fromkeys(r.spec for r in results):
            gcs = [r.gatecap for r in results if r.spec == s]
            gc_plots.append(G.plot(gcs, out / "plots" / f"gatecap_{s.tag}.png").relative_to(out))
    extra = []
    by = {(r.spec, r.corner): r for r in results}
    pair = kit.spec.inv_pair
    rn, rp = by.get((spec_for(pair[0]), "tt")), by.get((spec_for(pair[1]), "tt"))
    if rn and rp:
        extra.append(vtc_text(inverter_vtc(rn, rp, kit, args.jobs)))
    wall = time.time() - t0
    write_report(df, out / "report.md", checks, "Device fingerprints",
                 extra="\n\n".join(extra + [""]) + f"Run time: {wall:.1f} s for {len(items)} (device, corner) pairs "
                       f"(gate capacitance + sweeps + fits + playback{' + plots' if plots else ''}).", plots=plots,
                 gc_rows=gc_rows, gc_plots=gc_plots)
    bad = [c for c in checks if not c["ok"]]
    print(f"ttw device: {len(df)} fingerprints -> {out / 'fingerprints.csv'}, {out / 'report.md'}; "
          f"ordering {len(checks) - len(bad)}/{len(checks)} ok; SS flags {int(df.ss_flag.sum())}; "
          f"{wall:.1f} s", file=sys.stderr)
    for c in bad:
        print(f"  ordering VIOLATED: {c['check']}: {c['values']}", file=sys.stderr)
    return 0


# --- extra: inverter DC transfer, BSIM pair vs playback pair -------------------------------------
INV_PAIR = ("nfet_01v8", "pfet_01v8_hvt")   # the pair of the hd library's inverters


def inverter_vtc(rn: DeviceResult, rp: DeviceResult, kit: Kit, n_jobs=None, cache=None) -> dict:
    """DC transfer of an inverter from the BSIM pair vs from the two playback subcircuits.

    The playback subckt is DC only (no charge model), so a delay (FO4) comparison is not meaningful;
    the DC transfer is: switching threshold VM and the worst |Vout difference|."""
    from ..run.pool import Job, run_jobs

    if rn.spec.vdd != rp.spec.vdd or rn.corner != rp.corner:
        raise TTWError("inverter_vtc: nfet and pfet must share VDD and corner")
    vdd, c, t = rn.spec.vdd, rn.corner, rn.temp
    common = dict(corner=c, vdd=_fmt(vdd), temp=_fmt(t), step=_fmt(vdd / 360))
    bsim = render("device_inv_vtc", what="BSIM", models=kit.model_line(c), subckts="",
                  xp=f"Xp out in vdd vdd {rp.spec.kit_name} {rp.spec.dims}",
                  xn=f"Xn out in 0 0 {rn.spec.kit_name} {rn.spec.dims}", **common)
    nn, pn = playback_name(rn.spec, c), playback_name(rp.spec, c)
    subs = (F.playback_subckt(nn, rn.fp, rn.spec.w, t, "nmos")
            + F.playback_subckt(pn, rp.fp, rp.spec.w, t, "pmos"))
    pb = render("device_inv_vtc", what="playback", models="* playback only", subckts=subs,
                xp=f"Xp out in vdd {pn}", xn=f"Xn out in 0 {nn}", **common)
    tag = f"{rn.spec.tag}__{rp.spec.tag}_{c}_{t:g}C"
    res = run_jobs([Job(f"vtc_bsim_{tag}", bsim), Job(f"vtc_pb_{tag}", pb)], n_jobs=n_jobs, cache=cache,
                   label="inverter")
    (vin, vb), (_, vp) = [np.asarray(r["data"]["vtc.dat"], float).T for r in res]

    def vm(v):
        d = v - vin
        k = np.flatnonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
        return float(vin[k] + (vin[k + 1] - vin[k]) * d[k] / (d[k] - d[k + 1]))

    return {"pair": f"{rn.spec.model} W={rn.spec.w:g}/L={rn.spec.l:g} + {rp.spec.model} "
                    f"W={rp.spec.w:g}/L={rp.spec.l:g}", "corner": c, "vm_bsim": vm(vb), "vm_playback": vm(vp),
            "max_dvout": float(np.max(np.abs(vp - vb))), "vin": vin, "vout_bsim": vb, "vout_playback": vp}


def vtc_text(v: dict) -> str:
    return ("## Extra: inverter DC transfer (BSIM pair vs playback pair)\n\n"
            f"{v['pair']}, corner {v['corner']}: switching threshold VM = {v['vm_bsim']:.3f} V (BSIM) vs "
            f"{v['vm_playback']:.3f} V (playback), difference {1e3 * (v['vm_playback'] - v['vm_bsim']):+.0f} mV; "
            f"worst |Vout difference| over the sweep {v['max_dvout']:.3f} V. FO4 delay was NOT compared: the "
            "playback subcircuit is DC only (the document's gate charges BC_GS/BC_GD are not fitted), so "
            "a delay from it would measure the missing capacitance, not the fit.")
