"""Gate capacitance C(Vgs) of a single device, measured as the first document measures it, and Cinv.

Document 000_f2b29aad7fb58ee6, section 2 ("Capacita di gate"): an ideal DC current source, shorted by
an ideal switch until t = 0, then forced into the gate of one NMOS; the gate charges, and since the
current is constant C(Vgs) = I / (dVgs/dt): "differentiating the input voltage, taking its reciprocal
and multiplying by the input current". Here (decks/device_gatecap_i.sp) the switch holds the gate at
-VDD (accumulation; +VDD for a PMOS) until it opens, drain = source = bulk = 0, and the ramp is read
back up to +VDD (strong inversion; -VDD for a PMOS). Cross-check (decks/device_gatecap_v.sp): a linear
voltage ramp over the same range, C = dQ/dVgs with Q the integral of the source's current.

Cinv per unit area (F/m^2) is taken from the strong-inversion plateau (mean C over |Vgs| in
[PLATEAU_LO*VDD, VDD]) at TWO gate lengths, L and L2 = L2_FACTOR*L, same W, both by the document's
method:  Cinv = (C_plat(L2) - C_plat(L)) / (W*(L2 - L)).  The difference takes out what does not
scale with L (gate-drain / gate-source overlap and fringe: the document's own model keeps them apart
as C_GD = C_GS = 1e-16 F per um of W, the Cinv term is Cinv*W*L). The single-device figure
C_plat(L)/(W*L) is reported beside it ("raw"), and the parasitic per um of width,
C_par = (C_plat(L) - Cinv*W*L)/W, beside the document's 2e-16 F/um.

The ramp rate does not matter to a quasi-static charge model (BSIM4 / PSP here, nqsmod off): the
current is set so that the ramp takes about RAMP_S, from a rough capacitance estimate; the read-out
is the ramp itself, not the estimate.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from ..decks import render
from ..errors import TTWError
from ..kit import Kit
from ..measure import gatecap as M

RAMP_S = 10e-9           # s, about how long the ramp from -VDD to +VDD lasts
T_OPEN = 20e-12          # s, the holding switch opens here (1 ps edge)
STEPS = 2000             # max time step = RAMP_S / STEPS
L2_FACTOR = 5.0          # the second gate length of the Cinv difference
PLATEAU_LO = 0.8         # plateau window |Vgs| in [PLATEAU_LO*VDD, VDD]
GRID_PTS = 180           # read-out points per VDD (10 mV at 1.8 V)
MARGIN_FRAC = 0.02       # the first 2 % of VDD after the start (switch opening, PWL corner) are not read
C_EST = 0.01             # F/m^2, only to size the current (measured sky130 thin oxide ~0.008)
CPAR_EST = 0.5e-15       # F per um of W, ditto
CPAR_DOC = 2e-16         # F per um of W: the document's C_GD + C_GS (1e-16 F/um each)


def _fmt(v: float) -> str:
    return f"{v:.6g}"


def _tag(spec, l: float) -> str:
    return re.sub(r"[^A-Za-z0-9_.]", "_", f"{spec.model}_w{spec.w:g}_l{l:g}")


def _dut(spec, l: float) -> str:
    return f"X1 0 g 0 0 {spec.kit_name} w={_fmt(spec.w)}{spec.unit} l={_fmt(l)}{spec.unit}"


def current_for(spec, l: float) -> float:
    """Gate current (A, magnitude) that ramps an estimated C from -VDD to +VDD in about RAMP_S."""
    c = C_EST * spec.w * l * 1e-12 + CPAR_EST * spec.w
    return c * 2 * spec.vdd / RAMP_S


def current_deck(spec, corner: str, temp: float, kit: Kit, l: float) -> str:
    s = 1.0 if spec.polarity == "nmos" else -1.0
    ig = current_for(spec, l)
    vend = spec.vdd
    return render("device_gatecap_i", title=f"{spec.kit_name} W={spec.w:g} L={l:g} um",
                  corner=corner, temp=_fmt(temp), polarity=spec.polarity, models=kit.model_line(corner),
                  dut=_dut(spec, l), v0=_fmt(-s * spec.vdd), t_open=_fmt(T_OPEN), t_open2=_fmt(T_OPEN + 1e-12),
                  ig=_fmt(s * ig), vend=_fmt(s * vend), vclamp=_fmt(s * (vend + 0.15)),
                  clamp_ctl="g 0" if s > 0 else "0 g", clamp_vt=_fmt(vend + 0.1),
                  tstep=_fmt(RAMP_S / STEPS), tstop=_fmt(T_OPEN + 3 * RAMP_S), tmax=_fmt(RAMP_S / STEPS))


def voltage_deck(spec, corner: str, temp: float, kit: Kit, l: float) -> str:
    s = 1.0 if spec.polarity == "nmos" else -1.0
    return render("device_gatecap_v", title=f"{spec.kit_name} W={spec.w:g} L={l:g} um",
                  corner=corner, temp=_fmt(temp), polarity=spec.polarity, models=kit.model_line(corner),
                  dut=_dut(spec, l), v0=_fmt(-s * spec.vdd), v1=_fmt(s * spec.vdd), t0=_fmt(T_OPEN),
                  t1=_fmt(T_OPEN + RAMP_S), tramp=_fmt(RAMP_S), tstep=_fmt(RAMP_S / STEPS),
                  tmax=_fmt(RAMP_S / STEPS))


def jobs_for(spec, corner: str, temp: float, kit: Kit) -> list:
    """Three decks: constant current at L and at L2, voltage ramp at L."""
    from ..run.pool import Job
    l2 = L2_FACTOR * spec.l
    return [Job(f"gc_i_{_tag(spec, spec.l)}_{corner}_{temp:g}C", current_deck(spec, corner, temp, kit, spec.l)),
            Job(f"gc_i_{_tag(spec, l2)}_{corner}_{temp:g}C", current_deck(spec, corner, temp, kit, l2)),
            Job(f"gc_v_{_tag(spec, spec.l)}_{corner}_{temp:g}C", voltage_deck(spec, corner, temp, kit, spec.l))]


@dataclass
class GateCap:
    spec: object                 # ttw.char.device.DeviceSpec
    corner: str
    temp: float
    l2: float                    # um
    u: np.ndarray                # inversion-positive Vgs axis (s*Vgs), V
    c_i: np.ndarray              # F, constant current, L
    c_i2: np.ndarray             # F, constant current, L2
    c_v: np.ndarray              # F, voltage ramp (charge integration), L

    @property
    def vgs(self) -> np.ndarray:
        return self.u if self.spec.polarity == "nmos" else -self.u

    def _plat(self, c) -> float:
        return M.plateau(self.u, c, PLATEAU_LO * self.spec.vdd, self.spec.vdd)

    @property
    def c_plateau(self) -> float:
        return self._plat(self.c_i)

    @property
    def cinv(self) -> float:
        """F/m^2: (C_plat(L2) - C_plat(L)) / (W (L2 - L))."""
        s = self.spec
        return (self._plat(self.c_i2) - self.c_plateau) / (s.w * (self.l2 - s.l) * 1e-12)

    @property
    def cinv_raw(self) -> float:
        """F/m^2: C_plat(L) / (W L), the single device's plateau per drawn gate area."""
        return self.c_plateau / (self.spec.w * self.spec.l * 1e-12)

    @property
    def c_par(self) -> float:
        """F per um of W: what of C_plat(L) does not scale with L."""
        s = self.spec
        return (self.c_plateau - self.cinv * s.w * s.l * 1e-12) / s.w

    @property
    def xcheck(self) -> dict:
        """Constant current vs voltage ramp over the read-out range: rms / worst of C_v/C_i - 1, and the
        plateau difference."""
        e = self.c_v / self.c_i - 1
        return {"rms": float(np.sqrt(np.mean(e ** 2))), "worst": float(np.max(np.abs(e))),
                "plateau": self._plat(self.c_v) / self.c_plateau - 1}

    def row(self) -> dict:
        s, x = self.spec, self.xcheck
        k = int(np.argmin(self.c_i))
        return {"device": s.model, "W": s.w, "L": s.l, "L2": self.l2, "corner": self.corner,
                "temp_C": self.temp, "vdd": s.vdd, "Cinv_F_m2": self.cinv, "Cinv_raw_F_m2": self.cinv_raw,
                "C_plateau_fF": self.c_plateau * 1e15, "C_plateau_L2_fF": self._plat(self.c_i2) * 1e15,
                "C_par_fF_um": self.c_par * 1e15, "C_acc_fF": float(self.c_i[0]) * 1e15,
                "C_min_fF": float(self.c_i[k]) * 1e15, "Vgs_at_C_min": float(self.vgs[k]),
                "xcheck_rms": x["rms"], "xcheck_worst": x["worst"], "xcheck_plateau": x["plateau"]}


def assemble(spec, corner: str, temp: float, results: list, names: list) -> GateCap:
    s = 1.0 if spec.polarity == "nmos" else -1.0
    u = M.grid(spec.vdd, spec.vdd / GRID_PTS, MARGIN_FRAC * spec.vdd)
    ri, ri2, rv = results
    for r, f, n in zip(results, ("gate_i.dat", "gate_i.dat", "gate_v.dat"), names):
        if f not in r["data"]:
            raise TTWError(f"{n}: {f} not written")
    l2 = L2_FACTOR * spec.l
    c_i = M.c_current_ramp(ri["data"]["gate_i.dat"], s, current_for(spec, spec.l), T_OPEN, u, names[0])
    c_i2 = M.c_current_ramp(ri2["data"]["gate_i.dat"], s, current_for(spec, l2), T_OPEN, u, names[1])
    c_v, _ = M.c_voltage_ramp(rv["data"]["gate_v.dat"], s, T_OPEN, u, names[2])
    for c, n in ((c_i, names[0]), (c_i2, names[1]), (c_v, names[2])):
        if not np.all(np.isfinite(c)) or np.any(c <= 0):
            raise TTWError(f"{n}: non-positive or non-finite gate capacitance read back")
    return GateCap(spec, corner, temp, l2, u, c_i, c_i2, c_v)


def measure(items, temp: float = 25.0, n_jobs=None, cache=None, kit: Kit | None = None, dask=None,
            progress=None) -> list[GateCap]:
    """items: [(DeviceSpec, corner)] -> one GateCap each (3 decks per item, one batch)."""
    from ..run.pool import run_jobs
    kit = kit or Kit.sky130()
    items = list(items)
    per = [jobs_for(s, c, temp, kit) for s, c in items]
    flat = [j for js in per for j in js]
    res = run_jobs(flat, n_jobs=n_jobs, cache=cache, dask=dask, progress=progress, label="gate capacitance")
    out = []
    for k, ((s, c), js) in enumerate(zip(items, per)):
        out.append(assemble(s, c, temp, res[3 * k:3 * k + 3], [j.name for j in js]))
    return out


# --- report pieces -------------------------------------------------------------------------------
def table(rows) -> str:
    """Markdown table of GateCap rows (dicts)."""
    head = ["device", "W/L (L2) um", "corner", "Cinv F/m^2", "raw C/(WL) F/m^2", "C plateau fF",
            "C_par fF/um", "C acc fF", "C min fF @ Vgs", "I-ramp vs V-ramp rms / worst / plateau"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        lines.append("| " + " | ".join([
            r["device"], f"{r['W']:g}/{r['L']:g} ({r['L2']:g})", r["corner"], f"{r['Cinv_F_m2']:.4g}",
            f"{r['Cinv_raw_F_m2']:.4g}", f"{r['C_plateau_fF']:.3f}", f"{r['C_par_fF_um']:.3f}",
            f"{r['C_acc_fF']:.3f}", f"{r['C_min_fF']:.3f} @ {r['Vgs_at_C_min']:+.2f} V",
            f"{100 * r['xcheck_rms']:.2f} % / {100 * r['xcheck_worst']:.2f} % / {100 * r['xcheck_plateau']:+.3f} %"])
            + " |")
    return "\n".join(lines)


def plot(gc: list, path) -> object:
    """One PNG per device: C(Vgs) at every corner given (constant current, solid; voltage ramp, dots),
    and the L2 curve scaled by L/L2 (dashed) at the first corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from pathlib import Path

    s = gc[0].spec
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for g in gc:
        l, = ax.plot(g.vgs, g.c_i * 1e15, "-", lw=1.2, label=f"{g.corner}: constant current (Cinv "
                     f"{g.cinv * 1e3:.2f} mF/m^2)")
        ax.plot(g.vgs[::6], g.c_v[::6] * 1e15, ".", ms=3, color=l.get_color())
    g = gc[0]
    ax.plot(g.vgs, g.c_i2 * 1e15 * s.l / g.l2, "--", lw=0.8, color="k",
            label=f"{g.corner}: L2={g.l2:g} um, x L/L2")
    ax.set_xlabel("Vgs (V)")
    ax.set_ylabel("C gate (fF)")
    ax.set_title(f"{s.kit_name} W={s.w:g} L={s.l:g} um: C(Vgs)\nlines: I / (dVgs/dt); dots: dQ/dVgs "
                 "of a voltage ramp", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def physical_bounds_text() -> str:
    return (f"Cinv from the plateau |Vgs| in [{PLATEAU_LO:g}*VDD, VDD] at L and L2 = {L2_FACTOR:g}*L; "
            f"current sized for a ~{RAMP_S * 1e9:g} ns ramp, max step {RAMP_S / STEPS * 1e12:g} ps, "
            f"reltol 1e-6; read-out grid VDD/{GRID_PTS} from -VDD+{MARGIN_FRAC:g}*VDD (accumulation) to "
            "+VDD (strong inversion), signs mirrored for a PMOS.")

