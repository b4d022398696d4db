"""Device fingerprints: Id-V sweeps of sky130 transistors in ngspice, fit of the document's
semi-empirical model (ttw.char.fitting), and playback of the fitted model in ngspice.

Per (device, corner) ONE ngspice deck (decks/device_iv.sp) runs all three sweeps:
  Id-Vgs at |Vds| = 50 mV, Id-Vgs at |Vds| = VDD, and an Id-Vds family (nested `dc`).
The fit (fitting.fit_device) gives (Vt0, n, Kds, rpara, I0). The fitted model is written as an
ngspice subcircuit (fitting.playback_subckt: B-source + rd/rs, nothing of BSIM) and run through the
SAME deck; every error reported here is playback-in-ngspice against the BSIM curves.

Any (model, W, L) found in a cell netlist can be swept the same way: `netlist_fets()` reads the
transistors of a `.subckt` text (W/L as written, `w=650000u` = 0.65 um under `.option scale=1u`),
`spec_for()` builds the sweep spec, `characterise()` runs it.

Fit region (declared, per device class, scaled by VDD) -- see `fit_region()`:
  |Vgs| in [VGS_LO_FRAC*VDD, VDD], |Vds| in [50 mV, VDD], and only points with |Id| > I_FLOOR.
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
SS_FLAG = 0.05       # flag |SS_model/SS_spice - 1| above this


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
    """Declared fit region in magnitudes: |Vgs| in [VGS_LO_FRAC*VDD, VDD], |Vds| in [VLIN, VDD]."""
    return {"vgs": (VGS_LO_FRAC * spec.vdd, spec.vdd), "vds": (VLIN, spec.vdd)}


def region_text(spec: DeviceSpec) -> str:
    r = fit_region(spec)
    return (f"|Vgs| {r['vgs'][0]:g}..{r['vgs'][1]:g} V, |Vds| {r['vds'][0]:g}..{r['vds'][1]:g} V, "
            f"|Id| > {F.I_FLOOR:g} A")


def sweep_deck(spec: DeviceSpec, corner: str, temp: float, models: str, dut: str, title: str) -> str:
    s = 1.0 if spec.polarity == "nmos" else -1.0
    lo, hi, st = spec.fam
    return render("device_iv", title=title, corner=corner, vdd=_fmt(spec.vdd), temp=_fmt(temp),
                  polarity=spec.polarity, models=models, dut=dut, vlin=_fmt(VLIN),
                  vlin_s=_fmt(s * VLIN), vdd_s=_fmt(s * spec.vdd), vgstep_s=_fmt(s * spec.vgs_step),
                  vdstep_s=_fmt(s * spec.vds_step), fam_lo_s=_fmt(s * lo), fam_hi_s=_fmt(s * hi),
                  fam_step_s=_fmt(s * st))


def bsim_deck(spec: DeviceSpec, corner: str, temp: float, kit: Kit) -> str:
    dut = f"X1 d g 0 0 {spec.kit_name} {spec.dims}"
    return sweep_deck(spec, corner, temp, kit.model_line(corner), dut,
                      f"BSIM {spec.kit_name} W={spec.w:g} L={spec.l:g} um (kit models)")


def playback_name(spec: DeviceSpec, corner: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", f"pb_{spec.tag}_{corner}")


def playback_deck(spec: DeviceSpec, corner: str, temp: float, fp: F.Fingerprint) -> str:
    name = playback_name(spec, corner)
    sub = F.playback_subckt(name, fp, spec.w, temp, spec.polarity)
    return sweep_deck(spec, corner, temp, "* no kit models: playback of the fitted model only",
                      sub + f"X1 d g 0 {name}", f"playback {name} (document model, DC)")


@dataclass
class Sweeps:
    """Signed (vgs, vds, id) arrays of the three sweeps."""
    lin: tuple
    sat: tuple
    fam: list           # [(vgs, vds_array, id_array)] one per family |Vgs|

    def curves(self):
        return [self.lin, self.sat] + list(self.fam)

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

    def two(rows):
        a = np.asarray(rows, float)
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
    return Sweeps(lin, sat, fam)


# --- results -------------------------------------------------------------------------------------
@dataclass
class DeviceResult:
    spec: DeviceSpec
    corner: str
    temp: float
    bsim: Sweeps
    fp: F.Fingerprint
    playback: Sweeps | None = None
    ss_spice_lin: float = math.nan
    ss_spice_sat: float = math.nan
    err: dict = field(default_factory=dict)

    @property
    def ss_model(self) -> float:
        return F.ss_model(self.fp.n, self.temp)

    def row(self) -> dict:
        s, fp = self.spec, self.fp
        ss_sp = self.ss_spice_lin
        return {"device": s.model, "W": s.w, "L": s.l, "corner": self.corner, "temp_C": self.temp,
                "vdd": s.vdd, "Vt0": fp.vt0, "n": fp.n, "Kds": fp.kds, "rpara": fp.rpara, "I0": fp.i0,
                "ss_model_mV_dec": self.ss_model, "ss_spice_mV_dec_lin": self.ss_spice_lin,
                "ss_spice_mV_dec_sat": self.ss_spice_sat, "fit_region": region_text(s),
                "rms_err_in": self.err["rms_in"], "worst_err_in": self.err["worst_in"],
                "rms_err_out": self.err["rms_out"],
                # extra columns (after the issue's)
                "worst_err_out": self.err["worst_out"], "n_in": self.err["n_in"],
                "n_out": self.err["n_out"], "fit_rms_err_in_python": fp.rms_err_in,
                "ss_diff_lin": self.ss_model / ss_sp - 1,
                "ss_flag": bool(abs(self.ss_model / ss_sp - 1) > SS_FLAG
                                or abs(self.ss_model / self.ss_spice_sat - 1) > SS_FLAG),
                "Id_on_A": float(abs(self.bsim.sat[2][-1])),
                "Vt_cc_lin": vt_constant_current(s, self.bsim),
                "Vt_cc_playback": vt_constant_current(s, self.playback),
                "polarity": s.polarity,
                # issue 18: read straight off the BSIM curves, compared by ttw diff (fit-free)
                "Vt_cc_sat": vt_constant_current(s, self.bsim, "sat"),
                "Id_off_A": float(abs(self.bsim.sat[2][np.argmin(np.abs(self.bsim.sat[0]))]))}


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


def playback_errors(spec: DeviceSpec, bsim: Sweeps, pb: Sweeps) -> dict:
    """Relative |I_playback/I_bsim - 1| inside / outside the declared fit region."""
    vg, vd, ib = bsim.arrays()
    _, _, ip = pb.arrays()
    s = 1.0 if spec.polarity == "nmos" else -1.0
    ag, ad, ai, ap = s * vg, s * vd, s * ib, s * ip
    r = fit_region(spec)
    valid = (ai > F.I_FLOOR) & (ad > 0)
    inr = valid & (ag >= r["vgs"][0]) & (ag <= r["vgs"][1]) & (ad >= r["vds"][0]) & (ad <= r["vds"][1])
    out = valid & ~inr
    e = np.abs(ap / np.where(valid, ai, 1.0) - 1)

    def rms(m):
        return float(np.sqrt(np.mean(e[m] ** 2))) if m.any() else math.nan

    return {"rms_in": rms(inr), "worst_in": float(e[inr].max()), "rms_out": rms(out),
            "worst_out": float(e[out].max()) if out.any() else math.nan,
            "n_in": int(inr.sum()), "n_out": int(out.sum())}


def _fit_one(spec: DeviceSpec, corner: str, temp: float, sw: Sweeps) -> F.Fingerprint:
    label = f"{spec.kit_name} W={spec.w:g} L={spec.l:g} corner {corner} {temp:g} C"
    # staged extraction (fitting.fit_n_subthreshold): n from subthreshold, then Vt0, Kds, rpara, Term_V
    n = F.fit_n_subthreshold([sw.lin, sw.sat], spec.w, temp, spec.polarity, IT_CC * spec.w / spec.l,
                             vt_constant_current(spec, sw), label=label)
    fp = F.fit_device(sw.curves(), spec.w, temp, spec.polarity, fit_region(spec), label=label,
                      init={"n": n}, fixed={"n": n})
    if not fp.converged:  # fit_device raises already; belt and braces, never drop silently
        raise F.FitError(f"{label}: fit did not converge")
    return fp


def characterise(items, temp: float = 25.0, n_jobs: int | None = None, cache=None, kit: Kit | None = None,
                 dask: str | None = None, progress: bool | None = None) -> list[DeviceResult]:
    """items: list of (DeviceSpec, corner). Sweep (BSIM), fit, playback; one DeviceResult each."""
    from ..run.pool import Job, run_jobs

    kit = kit or Kit.sky130()
    items = list(items)
    for _, c in items:
        if c not in CORNERS:
            raise TTWError(f"unknown corner {c}; known: {' '.join(CORNERS)}")
    jobs = [Job(f"dev_{s.tag}_{c}_{temp:g}C", bsim_deck(s, c, temp, kit)) for s, c in items]
    res = run_jobs(jobs, n_jobs=n_jobs, cache=cache, dask=dask, progress=progress, label="device sweeps")
    sweeps = [parse_sweeps(r, s, j.name) for r, (s, _), j in zip(res, items, jobs)]
    fits = _parallel_fits(items, temp, sweeps, n_jobs)
    out = []
    for (s, c), sw, fp in zip(items, sweeps, fits):
        out.append(DeviceResult(s, c, temp, sw, fp))
    pjobs = [Job(f"pb_{s.tag}_{c}_{temp:g}C", playback_deck(s, c, temp, r.fp)) for r, (s, c) in zip(out, items)]
    pres = run_jobs(pjobs, n_jobs=n_jobs, cache=cache, dask=dask, progress=progress, label="playback")
    for r, pr, j in zip(out, pres, pjobs):
        r.playback = parse_sweeps(pr, r.spec, j.name)
        r.err = playback_errors(r.spec, r.bsim, r.playback)
        try:
            r.ss_spice_lin = F.ss_from_curve(*r.bsim.lin[::2])
            r.ss_spice_sat = F.ss_from_curve(*r.bsim.sat[::2])
        except ValueError as e:
            raise F.FitError(f"{r.spec.kit_name} W={r.spec.w:g} L={r.spec.l:g} corner {r.corner}: {e}") from e
    return out


def _parallel_fits(items, temp, sweeps, n_jobs):
    """Fits in worker processes; every failure is collected and raised naming device and corner."""
    from joblib import Parallel, delayed

    def one(s, c, sw):
        try:
            return _fit_one(s, c, temp, sw), None
        except Exception as e:  # noqa: BLE001
            return None, f"{e}"

    n = min(len(items), n_jobs or 1) or 1
    res = Parallel(n_jobs=n)(delayed(one)(s, c, sw) for (s, c), sw in zip(items, sweeps)) if n > 1 \
        else [one(s, c, sw) for (s, c), sw in zip(items, sweeps)]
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
    ax[0].set_yscale("log")
    ax[0].set_ylim(1e-13, None)
    ax[0].set_title(f"{s.model} {r.corner} W={s.w:g} L={s.l:g}: log |Id|-|Vgs|", fontsize=9)
    ax[1].set_title(f"linear |Id|-|Vgs|  (Vt0={r.fp.vt0:.3f} n={r.fp.n:.2f})", fontsize=9)
    for (vg, vd, ib), (_, _, ip) in zip(r.bsim.fam, r.playback.fam):
        l, = ax[2].plot(np.abs(vd), np.abs(ib) * 1e6, ".", ms=3, label=f"|Vgs|={abs(vg[0]):g}")
        ax[2].plot(np.abs(vd), np.abs(ip) * 1e6, "-", lw=1, color=l.get_color())
    ax[2].set_title(f"|Id|-|Vds|: dots BSIM, lines playback; rms in {r.err['rms_in']:.0%}",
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
    ("BSIM curves", "ngspice, kit models (`.include` per-corner section), sky130_fd_pr__* subcircuit",
     "Id-Vgs at |Vds|=50 mV and VDD, Id-Vds family; one deck per (device, corner)"),
    ("fit, stage 1", "fitting.fit_n_subthreshold: n from the BSIM Id-Vgs points (both Vds) with "
     f"Icc*1e-{F.SUB_DECADES:g} < |Id| < Icc, Icc = {IT_CC:g} A x W/L (Vt0 held at Vt_cc, rpara 0)",
     "the subthreshold ideality factor, where n means something"),
    ("fit, stage 2", "fitting.fit_device: log-relative least squares (lmfit) on all BSIM points in the "
     "region, n held", "(Vt0, Kds, rpara, Term_V); rpara solved self-consistently"),
    ("errors rms/worst", "playback subckt (B-source + rd/rs) run in ngspice through the SAME deck vs "
     "the BSIM curves", "|I_playback/I_BSIM - 1| over points in / outside the region, |Id| > 1e-13 A"),
    ("SS model", "n*ln(10)*kT/q from the fitted n", "mV/decade"),
    ("SS spice", "steepest slope of the BSIM log Id-Vgs (fitting.ss_from_curve) at 50 mV and at VDD",
     f"flag if |SS_model/SS_spice - 1| > {SS_FLAG:.0%} at either Vds"),
    ("Vt_cc_lin (reference only)", f"BSIM |Vgs| at |Id| = {IT_CC:g} A x W/L, |Vds| = 50 mV",
     "a conventional threshold, to set beside the model parameter Vt0"),
    ("Vt_cc_playback", "the same criterion read off the playback curve (fitted model in ngspice)",
     "the conventional threshold of the fitted model, beside its Vt0"),
]


def _md_table(rows, head):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(x).replace("|", "\\|") for x in r) + " |" for r in rows]
    return "\n".join(lines)


def fingerprint_table(df) -> str:
    rows = []
    for _, r in df.iterrows():
        flag = " **!**" if r.ss_flag else ""
        rows.append((r.device, f"{r.W:g}/{r.L:g}", r.corner, f"{r.Vt0:.3f}",
                     f"{r.Vt_cc_lin:.3f} / {r.Vt_cc_playback:.3f}",
                     f"{r.n:.2f}", f"{r.Kds:.3f}", f"{r.rpara:.0f}", f"{r.I0:.3g}",
                     f"{r.ss_model_mV_dec:.0f}", f"{r.ss_spice_mV_dec_lin:.0f} / {r.ss_spice_mV_dec_sat:.0f}"
                     + flag, f"{r.rms_err_in:.0%}", f"{r.worst_err_in:.0%}",
                     f"{r.rms_err_out:.0%}" if r.rms_err_out == r.rms_err_out else "-"))
    return _md_table(rows, ["device", "W/L um", "corner", "Vt0 V", "Vt_cc V", "n", "Kds", "rpara ohm",
                            "I0 A/m", "SS model", "SS spice lin / sat", "rms in", "worst in", "rms out"])


def write_report(df, path: Path, checks, title: str, extra: str = "", plots=()) -> Path:
    regions = sorted(set(zip(df.vdd, df.fit_region)))
    n_flag = int(df.ss_flag.sum())
    txt = [f"# {title}", "",
           f"Devices: {', '.join(dict.fromkeys(df.device))}; corners: {', '.join(dict.fromkeys(df.corner))}; "
           f"temperature {df.temp_C.iloc[0]:g} C. Generated by `ttw device` (ttw/char/device.py).", "",
           "## What was compared with what", "",
           _md_table(COMPARED, ["quantity", "from", "notes"]), "",
           "## Model and fit region", "",
           "Model (document 000_f2b29aad7fb58ee6 section 1.1): I = W*I0*ln(1+exp((Vgs-Vt)/(n*Vth)))*"
           "(1-exp(-Vds/Vth)), Vt = Vt0 - Kds*Vds, rd = rs = rpara (self-consistent). PMOS mirrored: "
           "the same formula in |Vgs|, |Vds|; all parameters reported as magnitudes.", "",
           f"Magnitude: {F.MAGNITUDE_NOTE}", "",
           "Declared fit region (same rule for every class, scaled by VDD): " +
           "; ".join(f"VDD={v:g} V: {r}" for v, r in regions) +
           ". The whole subthreshold range is inside the region. Extraction is staged: n first from "
           f"the subthreshold window (|Id| within {F.SUB_DECADES:g} decades below the constant-current "
           "level), then Vt0, Kds, rpara and Term_V over the whole region with n held. Fitted all at "
           "once (session 1), n also shaped the above-threshold knee, traded against Vt0 (up to the "
           "bound n = 4 for pfet_01v8_lvt) and 3 of 31 Vt0 orderings were violated; staged, none is. "
           "The price, measured on the 35 pairs: median in-region rms 40 % (was 31 %), largest worst "
           "point 10.5x (was 8.0x). Outside the region are only the points with "
           f"|Vds| < {VLIN * 1e3:g} mV (from the Id-Vds family); their error is reported, not fitted.", "",
           "Honest reading: the document's model has no separate linear/saturation regime (above a few "
           "kT/q of Vds the only Vds dependence is Kds and the rpara drop), so against BSIM it is a "
           "signature, not a physical extraction. Vt0 lands well above the conventional threshold "
           "(Vt_cc), rpara absorbs the linear-region current drop, one n cannot follow the BSIM "
           "subthreshold slope, which changes along the curve (pfet_01v8: ~92 mV/dec at |Vgs| < 0.1 V, "
           "~160 mV/dec at 0.4-0.6 V; the SS spice column is the steepest point, hence most SS flags), "
           "and the worst in-region error is large. At tt it sits on the |Vds| = 50 mV curve: near threshold for the nfets, and at "
           "the lowest currents (|Vgs| < 0.3 V, where BSIM leakage flattens the curve and the model "
           "has no leakage term) for most pfets; see the plots. Use the numbers to detect CHANGES of "
           "a device (regression), not as device physics.", "",
           "## Fingerprints (errors: ngspice playback vs BSIM)", "",
           fingerprint_table(df), "",
           "Vt_cc columns: BSIM / playback.", "",
           f"SS columns in mV/decade; **!** = model SS differs from the spice SS by more than "
           f"{SS_FLAG:.0%} at 50 mV or at VDD ({n_flag} of {len(df)} rows flagged).", ""]
    if checks:
        bad = [c for c in checks if not c["ok"]]
        txt += ["## Ordering checks", "",
                f"{len(checks) - len(bad)} of {len(checks)} pass" + (f"; **{len(bad)} VIOLATED**" if bad else "."),
                "", _md_table([(c["check"], c["values"], "ok" if c["ok"] else "**VIOLATED**")
                               for c in checks], ["check", "values", "result"]), ""]
        if any(not c["ok"] and c["check"].startswith("Vt0") for c in bad):
            txt += ["Vt0 violations are flagged, not hidden. Where the Vt_cc_playback and BSIM Id_on "
                    "orderings of the same devices pass, the kit corners are in order and the violation is "
                    "the fit: the model's Vt0 trades off against n (see n of the rows involved).", ""]
    if extra:
        txt += [extra, ""]
    if plots:
        txt += ["## Plots", ""] + [f"- [{Path(p).name}]({p})" for p in plots] + [""]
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
    checks = ordering_checks(df)
    plots = []
    if not args.no_plots:
        for r in results:
            plots.append(plot_result(r, out / "plots" / f"{r.spec.tag}_{r.corner}.png").relative_to(out))
    extra = []
    by = {(r.spec, r.corner): r for r in results}
    pair = kit.spec.inv_pair
    rn, rp = by.get((spec_for(pair[0]), "tt")), by.get((spec_for(pair[1]), "tt"))
    if rn and rp:
        extra.append(vtc_text(inverter_vtc(rn, rp, kit, args.jobs)))
    wall = time.time() - t0
    write_report(df, out / "report.md", checks, "Device fingerprints",
                 extra="\n\n".join(extra + [""]) + f"Run time: {wall:.1f} s for {len(items)} (device, corner) pairs "
                       f"(sweeps + fits + playback{' + plots' if plots else ''}).", plots=plots)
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
