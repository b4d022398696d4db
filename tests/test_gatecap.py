"""Gate capacitance by the first document's method (issue 24): constant current into the gate, C = I /
(dVgs/dt); cross-check by charge integration of a voltage ramp; Cinv from two lengths."""
import re

import numpy as np
import pytest

from ttw.char import device as D
from ttw.char import gatecap as G
from ttw.errors import RunError
from ttw.measure import gatecap as M

EPS0 = 8.8541878128e-12


def test_current_ramp_of_a_known_capacitor():
    """A capacitor C(u) = 1 fF + 0.5 fF*tanh(u) charged by 1 uA: t(u) = integral C du / I, read back."""
    u = np.linspace(-1.8, 1.8, 4001)
    c = 1e-15 + 0.5e-15 * np.tanh(u)
    t = np.concatenate([[0.0], np.cumsum(0.5 * (c[1:] + c[:-1]) * np.diff(u))]) / 1e-6 + 20e-12
    rows = np.c_[np.r_[0.0, t], np.r_[-1.8, u]]          # held at -1.8 V before the switch opens
    g = M.grid(1.8, 0.01, 0.036)
    got = M.c_current_ramp(rows, 1.0, 1e-6, 19e-12, g, "synthetic")
    assert np.max(np.abs(got / (1e-15 + 0.5e-15 * np.tanh(g)) - 1)) < 1e-4
    # the same ramp as a PMOS runs it (mirrored voltages, negative current): the same C
    rows_p = np.c_[rows[:, 0], -rows[:, 1]]
    assert np.allclose(M.c_current_ramp(rows_p, -1.0, -1e-6, 19e-12, g, "synthetic p"), got)
    with pytest.raises(RunError, match="synthetic short"):
        M.c_current_ramp(rows[: len(rows) // 2], 1.0, 1e-6, 19e-12, g, "synthetic short")


def test_voltage_ramp_of_a_known_capacitor():
    t = np.linspace(0, 10e-9, 5001)
    u = -1.8 + 3.6 * t / 10e-9
    c = 1e-15 + 0.5e-15 * np.tanh(u)
    i = -c * 3.6 / 10e-9                                   # the source delivers the charge: i(Vg) < 0
    g = M.grid(1.8, 0.01, 0.036)
    cv, q = M.c_voltage_ramp(np.c_[t, u, t, i], 1.0, 0.0, g, "synthetic")
    assert np.max(np.abs(cv / (1e-15 + 0.5e-15 * np.tanh(g)) - 1)) < 1e-4
    assert q[0] == 0 and q[-1] > 0


def _toxe(kit, model: str) -> float:
    """The first toxe of the kit's subckt `model` (read where the kit lies, for a physical bound)."""
    text = (kit.root / "libs.tech/combined/continuous/models_fet.spice").read_text()
    m = re.search(rf"^\.subckt\s+sky130_fd_pr__{model}\s.*?^\.ends", text, re.M | re.S)
    return float(re.search(r"toxe\s*=\s*([0-9.eE+-]+)", m.group(0)).group(1))


def test_gatecap_nfet_01v8(tmp_cache, kit, gate):
    """One device, cold cache, the three decks: C(Vgs) from accumulation to strong inversion; the
    constant-current ramp and the voltage ramp agree; Cinv sits below the oxide's eps*3.9/toxe (the
    inversion layer and poly depletion add series capacitance) and above 85 % of it."""
    s = D.spec_for("nfet_01v8")
    g = G.measure([(s, "tt")], n_jobs=2, cache=tmp_cache, kit=kit, progress=False)[0]
    r = g.row()
    cox = 3.9 * EPS0 / _toxe(kit, "nfet_01v8")
    # the C-V shape: accumulation and inversion plateaus above the depletion minimum
    assert r["C_min_fF"] < 0.7 * r["C_acc_fF"] and r["C_min_fF"] < 0.7 * r["C_plateau_fF"]
    assert 0.0 < r["Vgs_at_C_min"] < 0.6
    assert 0.85 * cox < g.cinv < cox, (g.cinv, cox)
    assert g.cinv < g.cinv_raw                      # the single device's plateau holds the overlap too
    assert 0.1 < r["C_par_fF_um"] < 1.0
    x = g.xcheck
    gate("gate cap: I-ramp vs V-ramp, nfet_01v8 tt", f"rms {100 * x['rms']:.2f} %, plateau "
         f"{100 * x['plateau']:+.3f} %", "rms <= 0.5 %", x["rms"] <= 0.005)
    assert x["rms"] <= 0.005 and abs(x["plateau"]) <= 0.001 and x["worst"] <= 0.01
