"""Diff of two result folders: baseline vs candidate, value by value, with flags.

A result folder is what `ttw cell --out DIR` writes (DIR/lib/<pvt>/<cell>.lib) plus, if present,
DIR/fingerprints.csv (`ttw device --out DIR`, or the cell-tagged fingerprints of `ttw fault`).
Every Liberty file is read with ttw.liberty.read_library, which converts its values from the file's
own time_unit / capacitive_load_unit to ns / pF; the report shows ps and fF.

What is compared
  arcs    keyed by (cell, related_pin, pin, timing_type, timing_sense, when); every point of every
          table (cell_rise, cell_fall, rise_transition, fall_transition) and the index_1 / index_2 grid.
  pins    capacitance, rise_capacitance, fall_capacitance, max_capacitance; direction, function,
          three_state, clock (categorical).
  ff / latch  each group's kind, state variables and attributes (clocked_on, next_state, clear,
          preset, enable, data_in, ...) as strings (categorical); the constraint tables of sequential
          arcs (rise_constraint, fall_constraint of setup / hold / recovery / removal /
          min_pulse_width) point by point like the delay tables.
  leakage cell_leakage_power and every leakage_power value, keyed by (when, related_pg_pin), in pW;
          a state present on one side only is a categorical change.
  power   every internal_power group, keyed by (cell, pin, related_pin, when): each point of rise_power
          and fall_power in fJ, and the grids; a group present on one side only is categorical.
  devices fingerprints.csv: Vt0 (compared in mV), n, Kds, rpara, the BSIM curve figures and Cinv, per device row (a cell-tagged row
          is keyed by (cell, polarity, W, L, corner, temp) so that a model swap in a cell shows as a
          Vt0 delta plus a categorical device change on the same row).
Categorical changes (timing_sense, timing_type, when, function, direction, a missing or extra arc,
pin, table, cell file or fingerprint row) are always flagged, on their arc.

Tolerance (a point is flagged when |cand - base| > max(abs floor, rel * |base|)):
  time  0.1 % with a 0.1 ps floor        capacitance  0.5 % with a 0.01 fF floor
  Vt0   2 mV                             n, Kds 1 %;  rpara 2 % with a 1 ohm floor
  Vt_cc (lin, sat) 0.3 mV                Id_on 0.1 %;  Id_off 1 % with a 1e-6 nA floor
  Cinv  0.1 % (below)
  leakage 1 % with a 0.002 pW floor (below)
  internal power 0.5 % with a POWER_TOL.abs fJ floor (below)
Why: two identical runs are bit-identical (measured: 0 of every point differs, fresh caches, see
reports/diff_fault2.md; the cache key holds every input, so a rerun on one machine cannot move a
digit), so the bound is not there to absorb rerun noise; it sits above the last digits that could move
with an ngspice build or platform (the decks run at reltol 3e-5, Liberty is written with 8 digits:
~1e-5 relative, 30x below 0.1 %) and below the smallest model change the watch must see: a +1 mV
nfet_01v8 threshold (a kit copy with the card edited) moves nor3_2 / clkinv_8 cell_fall by a median
+0.17 % (up to 1.5 ps) and the curve thresholds Vt_cc by +1.005 mV, Id_on by -0.13 % (measured
2026-12-16, tests/test_diff.py::test_vth_card_shift_flagged). Until then the time bound was 0.5 % /
0.5 ps, which let the 1 mV change through. The fitted Vt0 moves only +0.49 mV per +1 mV (the fit
spreads the shift over Kds and rpara), so it keeps its 2 mV bound and the curve thresholds, read off the
BSIM curves with no fit in between, carry the 1 mV goal. The floors keep sub-0.1 ps / 0.01 fF changes
of near-zero values from being flagged on relative terms alone. Leakage has its own bound because it is exponential in the threshold: a 1 mV Vt shift moves a
subthreshold current by exp(1 mV / (n kT/q)) - 1 = 2.6 % (n = 1.5, 25 C), so 1 % catches it; the leakage
decks' own numerics move values by at most 0.03 % (reltol 1e-6 vs 1e-3, decks/cell_leak.sp). The floor
is the decks' abstol (1e-15 A) times 1.8 V = 0.0018 pW: below it the digits are the solver's.
Cinv (the gate capacitance per area of ttw.char.gatecap, F/m^2) is flagged above 0.1 %: the gate-ramp
decks' numerics move it by at most 2.7e-7 relative (reltol 1e-5 and 1e-7 against the template's 1e-6, and
the time step halved; 7 devices at tt and ss, measured 2026-12-17), a kit copy with nfet_01v8's toxe
raised by 1 % moves it by -0.98 % (flagged ten times over), a +1 mV delvto by -0.004 % (not flagged:
Cinv watches the oxide, the curve thresholds watch Vth).
Internal power: two runs are bit-identical here too (measured: inv_1 + nand2_1 at tt, a fresh cache, 0 of
322 power points differ), and the relative bound is the timing tables' 0.5 %. The tables cross zero
(fall_power at small loads, input rise_power), so they need an absolute floor, and it is the measured
accuracy of the energies themselves: each is a supply energy of up to C V^2 minus C V^2/2, so the solver's
error on the supply energy lands whole on a small difference. Measured on the same 322 points
(reports/power_tt.md): reltol 1e-5 instead of 3e-5 moved them by at most 0.43 fJ (median 0.014 fJ), a
5 ps max step instead of 30 ps by at most 0.49 fJ; the floor is 0.5 fJ. A power table scaled by 2 moves
each point by its own value: flagged wherever |value| > 0.5 fJ (every point but the zero crossings).
Do not loosen these to make a run pass.

Outputs (DIR = --out, default CANDIDATE/diff): report.txt (ranked by the largest delta relative to
its tolerance), flagged.csv (every flagged point), points.csv (every compared point), overview.png
(per cell), hist_<cell>.png (relative deltas per arc, for every flagged cell). Exit status 1 when anything is
flagged, else 0.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import TTWError
from ..check.compare import table_value
from ..liberty import Cell, TimingArc, read_library


@dataclass(frozen=True)
class Tol:
    rel: float       # fraction of |baseline|
    abs: float       # floor, in the display unit

    def limit(self, base: float) -> float:
        return max(self.abs, self.rel * abs(base))

    def text(self, unit: str) -> str:
        parts = ([f"{self.rel * 100:g} %"] if self.rel else []) + ([f"{self.abs:g} {unit}"] if self.abs else [])
        return " with a floor of ".join(parts) if len(parts) == 2 else parts[0]


TIME_TOL = Tol(0.001, 0.1)      # ps (reason in the module docstring)
CAP_TOL = Tol(0.005, 0.01)      # fF
FP_TOL = {"Vt0": Tol(0.0, 2.0), "n": Tol(0.01, 0.0), "Kds": Tol(0.01, 0.0), "rpara": Tol(0.02, 1.0),
          # read off the BSIM curves, no fit in between (issue 18): reason in the module docstring
          "Vt_cc_lin": Tol(0.0, 0.3), "Vt_cc_sat": Tol(0.0, 0.3), "Id_on_A": Tol(0.001, 0.0),
          "Id_off_A": Tol(0.01, 1e-6),
          # measured gate capacitance per area (issue 24): reason in the module docstring
          "Cinv": Tol(0.001, 0.0)}
FP_SCALE = {"Vt0": 1e3, "n": 1.0, "Kds": 1.0, "rpara": 1.0, "Vt_cc_lin": 1e3, "Vt_cc_sat": 1e3,
            "Id_on_A": 1e6, "Id_off_A": 1e9, "Cinv": 1e3}     # CSV unit -> display unit
FP_UNIT = {"Vt0": "mV", "n": "1", "Kds": "fit", "rpara": "ohm", "Vt_cc_lin": "mV", "Vt_cc_sat": "mV",
           "Id_on_A": "uA", "Id_off_A": "nA", "Cinv": "mF/m^2"}
LEAK_TOL = Tol(0.01, 0.002)     # pW (reason in the module docstring)
POWER_TOL = Tol(0.005, 0.5)     # fJ (reason in the module docstring: measured solver / step accuracy)
FJ = 1e3                        # pJ -> fJ
PS, FF, PW = 1e3, 1e3, 1e3      # ns -> ps, pF -> fF, nW -> pW
TABLE_ORDER = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PIN_CAPS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")
PIN_CATS = ("direction", "function", "three_state", "clock")
COLUMNS = ["pvt", "cell", "arc", "related_pin", "pin", "timing_type", "timing_sense", "when", "table",
           "i", "j", "index_1", "index_2", "base", "cand", "abs_delta", "rel_delta", "unit", "limit",
           "flagged", "kind", "change"]


# --------------------------------------------------------------------------------------------- loading
@dataclass
class ResultFolder:
    path: Path
    libs: dict          # (pvt, cell) -> ttw.liberty.Cell (ns / pF)
    fingerprints: object  # pandas DataFrame or None
    headers: dict = None  # (pvt, cell) -> (library name, header facts) of the file holding the cell
    manifest: dict = None  # manifest.json (ttw.run.manifest), or None


def load(path) -> ResultFolder:
    path = Path(path)
    lib = path / "lib"
    if not lib.is_dir():
        raise TTWError(f"{path}: not a result folder (no lib/<pvt>/<cell>.lib under it)")
    libs, headers = {}, {}
    for f in sorted(lib.glob("*/*.lib")):
        L = read_library(f)
        for c in L.cells:
            libs[(f.parent.name, c.name)] = c
            headers[(f.parent.name, c.name)] = (L.name, L.header)
    fp = None
    if (path / "fingerprints.csv").is_file():
        import pandas as pd
        fp = pd.read_csv(path / "fingerprints.csv")
    man = None
    if (path / "manifest.json").is_file():
        import json
        try:
            man = json.loads((path / "manifest.json").read_text())
        except ValueError as e:
            raise TTWError(f"{path / 'manifest.json'}: not JSON: {e}") from None
    return ResultFolder(path, libs, fp, headers, man)


# --------------------------------------------------------------------------------------------- what changed
#: header facts compared between the two files of a cell (units first: a unit change is no value change)
HEADER_FACTS = ("time_unit", "source_time_unit", "source_capacitive_load_unit", "voltage_unit",
                "current_unit", "leakage_power_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
                "default_operating_conditions", "operating_conditions")


def header_changes(b: ResultFolder, c: ResultFolder) -> list[tuple]:
    """(pvt, cell, fact, base, cand) of every header fact (and the library name) that differs."""
    out = []
    for key in sorted(set(b.headers or {}) & set(c.headers or {})):
        (nb, hb), (nc, hc) = b.headers[key], c.headers[key]
        if nb != nc:
            out.append((*key, "library", nb, nc))
        for k in HEADER_FACTS:
            vb, vc = hb.get(k), hc.get(k)
            if k == "operating_conditions":
                vb = [{kk: o.get(kk) for kk in ("name", "process", "voltage", "temperature")} for o in vb or []]
                vc = [{kk: o.get(kk) for kk in ("name", "process", "voltage", "temperature")} for o in vc or []]
            if vb != vc:
                out.append((*key, k, vb, vc))
    return out


def manifest_changes(mb: dict | None, mc: dict | None) -> list[str]:
    """What differs in the provenance of the two runs: ngspice, ttw, kit, options, PVTs, model files."""
    if mb is None and mc is None:
        return ["no manifest.json on either side: provenance unknown"]
    if mb is None or mc is None:
        return [f"manifest.json only in the {'candidate' if mb is None else 'baseline'}"]
    out = []
    for k in ("ngspice", "ttw", "commit", "kit", "spice_options", "pvts"):
        if mb.get(k) != mc.get(k):
            out.append(f"{k}: {mb.get(k)} -> {mc.get(k)}")
    fb, fc = mb.get("files") or {}, mc.get("files") or {}
    for f in sorted(set(fb) | set(fc)):
        if fb.get(f) != fc.get(f):
            what = "added" if f not in fb else "removed" if f not in fc else "changed"
            out.append(f"file {what}: {f}" + (f" ({fb[f][:12]} -> {fc[f][:12]})" if what == "changed" else ""))
    return out or ["provenance identical (ttw, ngspice, kit files, options, PVTs)"]


# --------------------------------------------------------------------------------------------- points
def arc_key(a: TimingArc) -> tuple:
    return (a.related_pin, a.pin, a.timing_type, a.timing_sense, a.when)


def arc_label(a: TimingArc) -> str:
    s = f"{a.related_pin}->{a.pin} {a.timing_type or '-'} {a.timing_sense or '-'}"
    return s + (f" when {a.when}" if a.when else "")


class _Collector:
    def __init__(self):
        self.rows: list[dict] = []

    def numeric(self, ctx: dict, table: str, base: float, cand: float, tol: Tol, unit: str,
                i=None, j=None, x1=None, x2=None, kind="table"):
        d = cand - base
        if math.isnan(base) and math.isnan(cand):
            d = 0.0
        lim = tol.limit(base) if not math.isnan(base) else tol.abs
        rel = d / abs(base) if base else (0.0 if d == 0 else math.copysign(math.inf, d))
        self.rows.append(dict(ctx, table=table, i=i, j=j, index_1=x1, index_2=x2, base=base, cand=cand,
                              abs_delta=d, rel_delta=rel, unit=unit, limit=lim,
                              flagged=bool(not (abs(d) <= lim)), kind=kind, change=""))

    def categorical(self, ctx: dict, table: str, base, cand, kind="categorical"):
        self.rows.append(dict(ctx, table=table, i=None, j=None, index_1=None, index_2=None,
                              base=math.nan, cand=math.nan, abs_delta=math.nan, rel_delta=math.nan,
                              unit="", limit=math.nan, flagged=True, kind=kind,
                              change=f"{base} -> {cand}"))


def _ctx(pvt, cell, a: TimingArc | None = None, arc: str | None = None, pin=None) -> dict:
    if a is None:
        return {"pvt": pvt, "cell": cell, "arc": arc or "", "related_pin": None, "pin": pin,
                "timing_type": None, "timing_sense": None, "when": None}
    return {"pvt": pvt, "cell": cell, "arc": arc or arc_label(a), "related_pin": a.related_pin, "pin": a.pin,
            "timing_type": a.timing_type, "timing_sense": a.timing_sense, "when": a.when}


def _axis(xs, scale) -> str:
    return "[" + " ".join(f"{x * scale:.4g}" for x in xs) + "]"


def compare_table(col: _Collector, ctx: dict, t: str, ab: TimingArc, ac: TimingArc) -> None:
    tb, tc = ab.tables.get(t), ac.tables.get(t)
    if tb is None or tc is None:
        col.categorical(ctx, t, "present" if tb is not None else "missing",
                        "present" if tc is not None else "missing")
        return
    if tb.scalar or tc.scalar:
        if not (tb.scalar and tc.scalar):
            col.categorical(ctx, t, "scalar" if tb.scalar else "table", "scalar" if tc.scalar else "table")
            return
        col.numeric(ctx, t, tb.values * PS, tc.values * PS, TIME_TOL, "ps")
        return
    b, c = np.asarray(tb.values, float), np.asarray(tc.values, float)
    ib1, ib2 = tb.grid()
    ic1, ic2 = tc.grid()
    same = len(ib1) == len(ic1) and len(ib2) == len(ic2) and \
        all(abs(x - y) * PS <= TIME_TOL.limit(x * PS) for x, y in zip(ib1, ic1)) and \
        all(abs(x - y) * FF <= CAP_TOL.limit(x * FF) for x, y in zip(ib2, ic2))
    if not same:
        # another grid: said as such, and the candidate interpolated (bilinear, as OpenSTA reads a
        # table) onto the baseline's points, so that values at the same slew and load are compared
        col.categorical(ctx, f"{t}.grid", f"{len(ib1)}x{len(ib2)} {_axis(ib1, PS)} x {_axis(ib2, FF)}",
                        f"{len(ic1)}x{len(ic2)} {_axis(ic1, PS)} x {_axis(ic2, FF)}", kind="grid")
        c = np.array([[table_value(ic1, ic2, tc.values, x, y) for y in (ib2 or [0.0])] for x in ib1])
        for i in range(b.shape[0]):
            for j in range(b.shape[1]):
                col.numeric(ctx, t, b[i, j] * PS, c[i, j] * PS, TIME_TOL, "ps", i=i, j=j,
                            x1=ib1[i] if i < len(ib1) else None, x2=ib2[j] if j < len(ib2) else None,
                            kind="table (candidate interpolated)")
        return
    for k, (x, y) in enumerate(zip(ib1, ic1)):      # slews (ns)
        col.numeric(ctx, f"{t}.index_1", x * PS, y * PS, TIME_TOL, "ps", i=k, kind="index")
    for k, (x, y) in enumerate(zip(ib2, ic2)):      # loads (pF)
        col.numeric(ctx, f"{t}.index_2", x * FF, y * FF, CAP_TOL, "fF", j=k, kind="index")
    for i in range(b.shape[0]):
        for j in range(b.shape[1]):
            col.numeric(ctx, t, b[i, j] * PS, c[i, j] * PS, TIME_TOL, "ps", i=i, j=j,
                        x1=ib1[i] if i < len(ib1) else None, x2=ib2[j] if j < len(ib2) else None)


def match_arcs(base: list[TimingArc], cand: list[TimingArc]) -> tuple[list, list, list]:
    """(pairs, missing, extra). Exact key first, then (related_pin, pin, timing_type, when), then
    (related_pin, pin, when), then (related_pin, pin): a changed sense / type / when pairs up with its
    arc and is flagged there, not as one missing and one extra arc."""
    lb, lc = list(base), list(cand)
    pairs = []
    keys = (arc_key,
            lambda a: (a.related_pin, a.pin, a.timing_type, a.when),
            lambda a: (a.related_pin, a.pin, a.when),
            lambda a: (a.related_pin, a.pin))
    for key in keys:
        rest_c = []
        pool: dict = {}
        for a in lc:
            pool.setdefault(key(a), []).append(a)
        used = set()
        rest_b = []
        for a in lb:
            lst = pool.get(key(a))
            if lst:
                m = lst.pop(0)
                used.add(id(m))
                pairs.append((a, m))
            else:
                rest_b.append(a)
        rest_c = [a for a in lc if id(a) not in used]
        lb, lc = rest_b, rest_c
    return pairs, lb, lc


def compare_cell(col: _Collector, pvt: str, cell: str, b: Cell, c: Cell) -> None:
    pins = sorted(set(b.pins) | set(c.pins))
    for p in pins:
        ctx = _ctx(pvt, cell, arc=f"pin {p}", pin=p)
        pb, pc = b.pins.get(p), c.pins.get(p)
        if pb is None or pc is None:
            col.categorical(ctx, "pin", "present" if pb else "missing", "present" if pc else "missing")
            continue
        for k in PIN_CATS:
            if (getattr(pb, k) or None) != (getattr(pc, k) or None):
                col.categorical(ctx, k, getattr(pb, k), getattr(pc, k))
        for k in PIN_CAPS:
            xb, xc = getattr(pb, k), getattr(pc, k)
            if xb is None and xc is None:
                continue
            if xb is None or xc is None:
                col.categorical(ctx, k, xb, xc)
                continue
            col.numeric(ctx, k, xb * FF, xc * FF, CAP_TOL, "fF", kind="pin")
    compare_leakage(col, pvt, cell, b, c)
    compare_power(col, pvt, cell, b, c)
    sb, sc = [_seq_view(x) for x in b.sequential], [_seq_view(x) for x in c.sequential]
    for k in range(max(len(sb), len(sc))):
        xb, xc = (sb[k] if k < len(sb) else None), (sc[k] if k < len(sc) else None)
        if xb != xc:
            col.categorical(_ctx(pvt, cell, arc=f"{(xb or xc)[0]} group"), "sequential", xb, xc)
    pairs, missing, extra = match_arcs(b.arcs, c.arcs)
    for ab, ac in pairs:
        ctx = _ctx(pvt, cell, ab)
        for k in ("timing_type", "timing_sense", "when"):
            if getattr(ab, k) != getattr(ac, k):
                col.categorical(ctx, k, getattr(ab, k), getattr(ac, k))
        for t in [t for t in TABLE_ORDER if t in ab.tables or t in ac.tables] + \
                 sorted(t for t in set(ab.tables) | set(ac.tables) if t not in TABLE_ORDER):
            compare_table(col, ctx, t, ab, ac)
    for a in missing:
        col.categorical(_ctx(pvt, cell, a), "arc", "present", "missing")
    for a in extra:
        col.categorical(_ctx(pvt, cell, a), "arc", "missing", "present")


def _seq_view(s) -> tuple:
    return (s.kind, s.var1, s.var2, tuple(sorted(s.attrs().items())))


def _has_leakage(c: Cell) -> bool:
    return c.cell_leakage_power is not None or bool(c.leakage)


def compare_leakage(col: _Collector, pvt: str, cell: str, b: Cell, c: Cell) -> None:
    """cell_leakage_power and each leakage_power value ((when, related_pg_pin) key), pW, LEAK_TOL."""
    hb, hc = _has_leakage(b), _has_leakage(c)
    if not hb and not hc:
        return
    ctx = _ctx(pvt, cell, arc="leakage")
    if not hb or not hc:
        col.categorical(ctx, "leakage", "present" if hb else "missing", "present" if hc else "missing")
        return
    xb, xc = b.cell_leakage_power, c.cell_leakage_power
    if xb is None or xc is None:
        if (xb is None) != (xc is None):
            col.categorical(ctx, "cell_leakage_power", xb, xc)
    else:
        col.numeric(ctx, "cell_leakage_power", xb * PW, xc * PW, LEAK_TOL, "pW", kind="leakage")

    def flat(cell: Cell):
        return {(s.when, pg): v for s in cell.leakage for pg, v in s.power.items()}
    fb, fc = flat(b), flat(c)
    for key in list(fb) + [k for k in fc if k not in fb]:
        when, pg = key
        cx = dict(ctx, arc=f"leakage when {when or '-'} ({pg or 'no pg pin'})", when=when, pin=pg or None)
        if key not in fb or key not in fc:
            col.categorical(cx, "leakage_power", "present" if key in fb else "missing",
                            "present" if key in fc else "missing")
            continue
        col.numeric(cx, "leakage_power", fb[key] * PW, fc[key] * PW, LEAK_TOL, "pW", kind="leakage")


def compare_power(col: _Collector, pvt: str, cell: str, b: Cell, c: Cell) -> None:
    """internal_power groups keyed by (pin, related_pin, when): every rise_power / fall_power point in fJ
    (POWER_TOL) and the grids (slews TIME_TOL, loads CAP_TOL)."""
    kb = {ip.key(): ip for ip in b.internal_power}
    kc = {ip.key(): ip for ip in c.internal_power}
    for key in list(kb) + [k for k in kc if k not in kb]:
        pin, rp, when = key
        ip = kb.get(key) or kc[key]
        ctx = {"pvt": pvt, "cell": cell, "arc": ip.label(), "related_pin": rp, "pin": pin,
               "timing_type": "internal_power", "timing_sense": None, "when": when}
        if key not in kb or key not in kc:
            col.categorical(ctx, "internal_power", "present" if key in kb else "missing",
                            "present" if key in kc else "missing")
            continue
        gb, gc = kb[key], kc[key]
        for t in sorted(set(gb.tables) | set(gc.tables)):
            tb, tc = gb.tables.get(t), gc.tables.get(t)
            if tb is None or tc is None:
                col.categorical(ctx, t, "present" if tb is not None else "missing",
                                "present" if tc is not None else "missing")
                continue
            if tb.scalar or tc.scalar:
                if not (tb.scalar and tc.scalar):
                    col.categorical(ctx, t, "scalar" if tb.scalar else "table", "scalar" if tc.scalar else "table")
                else:
                    col.numeric(ctx, t, tb.values * FJ, tc.values * FJ, POWER_TOL, "fJ", kind="power")
                continue
            vb, vc = np.asarray(tb.values, float), np.asarray(tc.values, float)
            (b1, b2), (c1, c2) = tb.grid(), tc.grid()
            if vb.shape != vc.shape or len(b1) != len(c1) or len(b2) != len(c2):
                col.categorical(ctx, t, "x".join(map(str, vb.shape)), "x".join(map(str, vc.shape)))
                continue
            for k, (x, y) in enumerate(zip(b1, c1)):
                col.numeric(ctx, f"{t}.index_1", x * PS, y * PS, TIME_TOL, "ps", i=k, kind="index")
            for k, (x, y) in enumerate(zip(b2, c2)):
                col.numeric(ctx, f"{t}.index_2", x * FF, y * FF, CAP_TOL, "fF", j=k, kind="index")
            for i in range(vb.shape[0]):
                for j in range(vb.shape[1]):
                    col.numeric(ctx, t, vb[i, j] * FJ, vc[i, j] * FJ, POWER_TOL, "fJ", i=i, j=j,
                                x1=b1[i] if i < len(b1) else None, x2=b2[j] if j < len(b2) else None,
                                kind="power")


# --------------------------------------------------------------------------------------------- devices
def _fp_key(r) -> tuple:
    cell = r.get("cell")
    if isinstance(cell, str) and cell:
        return (cell, r.get("polarity"), float(r["W"]), float(r["L"]), r["corner"], float(r["temp_C"]))
    return ("", r["device"], float(r["W"]), float(r["L"]), r["corner"], float(r["temp_C"]))


def _fp_label(key: tuple, dev: str) -> str:
    cell, what, w, l, corner, temp = key
    return f"fingerprint {dev if cell else what} W={w:g} L={l:g} {corner} {temp:g}C"


def compare_fingerprints(col: _Collector, fb, fc) -> None:
    """Fingerprint rows (DataFrames of fingerprints.csv) compared on every FP_TOL column present."""
    if fb is None and fc is None:
        return
    if fb is None or fc is None:
        col.categorical(_ctx("", "(devices)", arc="fingerprints.csv"), "file",
                        "present" if fb is not None else "missing", "present" if fc is not None else "missing")
        return
    rb = {_fp_key(r): r for r in fb.to_dict("records")}
    rc = {_fp_key(r): r for r in fc.to_dict("records")}
    for key in list(rb) + [k for k in rc if k not in rb]:
        b, c = rb.get(key), rc.get(key)
        r = b or c
        ctx = _ctx("fingerprints", key[0] or "(devices)", arc=_fp_label(key, r["device"]))
        ctx["pin"] = r["device"]
        if b is None or c is None:
            col.categorical(ctx, "fingerprint", "present" if b else "missing", "present" if c else "missing")
            continue
        if b["device"] != c["device"]:
            col.categorical(ctx, "device", b["device"], c["device"])
        for k, tol in FP_TOL.items():
            if k not in b or k not in c:        # an older fingerprints.csv without the curve columns
                continue
            s = FP_SCALE[k]
            col.numeric(ctx, k, float(b[k]) * s, float(c[k]) * s, tol, FP_UNIT[k], kind="fingerprint")


# --------------------------------------------------------------------------------------------- compare
@dataclass
class DiffResult:
    points: object          # DataFrame, one row per compared point / categorical finding
    baseline: Path | None = None
    candidate: Path | None = None
    changes: list = None    # what changed in the provenance (manifest_changes), said first

    @property
    def flagged(self):
        return self.points[self.points.flagged]

    @property
    def n_flagged(self) -> int:
        return int(self.points.flagged.sum())

    def flagged_cells(self) -> set:
        return set(self.flagged.cell)

    def flagged_arcs(self) -> set:
        """(cell, related_pin, pin) of every flagged timing point / categorical arc finding."""
        f = self.flagged
        f = f[f.related_pin.notna()]
        return set(zip(f.cell, f.related_pin, f.pin))


def compare_models(base: dict, cand: dict, fb=None, fc=None) -> DiffResult:
    """base / cand: {(pvt, cell): cell data model}; fb / fc: fingerprint DataFrames or None."""
    import pandas as pd
    col = _Collector()
    for key in sorted(set(base) | set(cand)):
        pvt, cell = key
        if key not in base or key not in cand:
            col.categorical(_ctx(pvt, cell, arc="(cell file)"), "cell",
                            "present" if key in base else "missing", "present" if key in cand else "missing")
            continue
        compare_cell(col, pvt, cell, base[key], cand[key])
    compare_fingerprints(col, fb, fc)
    return DiffResult(pd.DataFrame(col.rows, columns=COLUMNS))


def compare(baseline, candidate) -> DiffResult:
    """Both folders: provenance first (manifest.json), then the header facts of every file, then every
    value. A changed header fact is a flagged categorical finding on the cell ("header" kind)."""
    import pandas as pd
    b, c = load(baseline), load(candidate)
    r = compare_models(b.libs, c.libs, b.fingerprints, c.fingerprints)
    col = _Collector()
    for pvt, cell, k, vb, vc in header_changes(b, c):
        col.categorical(_ctx(pvt, cell, arc="(library header)"), k, vb, vc, kind="header")
    if col.rows:
        r.points = pd.concat([pd.DataFrame(col.rows, columns=COLUMNS), r.points], ignore_index=True)
    r.baseline, r.candidate = b.path, c.path
    r.changes = manifest_changes(b.manifest, c.manifest)
    return r


# --------------------------------------------------------------------------------------------- report
def _severity(df):
    """|delta| / limit per row; categorical findings rank first (inf)."""
    s = (df.abs_delta.abs() / df.limit).astype(float)
    return s.where(~df.kind.isin(["categorical", "header", "grid"]), math.inf).fillna(0.0)


def arc_summary(res: DiffResult):
    """One row per (pvt, cell, arc, table) with at least one flag, ranked by the largest delta."""
    import pandas as pd
    f = res.flagged.copy()
    if f.empty:
        return pd.DataFrame(columns=["pvt", "cell", "arc", "table", "n_flagged", "n_points", "severity",
                                     "worst"])
    f["severity"] = _severity(f)
    pts = res.points.groupby(["pvt", "cell", "arc", "table"], dropna=False).size()
    out = []
    for (pvt, cell, arc, table), g in f.groupby(["pvt", "cell", "arc", "table"], dropna=False, sort=False):
        w = g.loc[g.severity.idxmax()]
        if w.kind in ("categorical", "header", "grid"):
            worst = f"{table}: {w.change}"
        else:
            at = "" if pd.isna(w.i) and pd.isna(w.j) else \
                f" at [{'' if pd.isna(w.i) else int(w.i)},{'' if pd.isna(w.j) else int(w.j)}]"
            worst = (f"{w.base:.4g} -> {w.cand:.4g} {w.unit}{at}: {w.abs_delta:+.4g} {w.unit} "
                     f"({w.rel_delta * 100:+.3g} %), limit {w.limit:.3g} {w.unit}")
        out.append({"pvt": pvt, "cell": cell, "arc": arc, "table": table, "n_flagged": len(g),
                    "n_points": int(pts.get((pvt, cell, arc, table), len(g))),
                    "severity": float(w.severity), "worst": worst})
    return pd.DataFrame(out).sort_values("severity", ascending=False, kind="stable")


def table_shifts(res: DiffResult, summ) -> list[str]:
    """Per flagged timing table: the median signed shift and the worst point, then one line per input
    slew (median signed shift of that row, and its flagged count)."""
    p = res.points
    out = []
    for r in summ.itertuples():
        g = p[(p.pvt == r.pvt) & (p.cell == r.cell) & (p.arc == r.arc) & (p.table == r.table)
              & p.kind.isin(["table", "table (candidate interpolated)"])]
        if g.empty:
            continue
        rel = g.rel_delta.replace([math.inf, -math.inf], np.nan)
        w = g.loc[g.abs_delta.abs().idxmax()]
        out.append(f"{r.cell.replace('sky130_fd_sc_hd__', '')} {r.pvt} {r.arc} {r.table}: median shift "
                   f"{np.nanmedian(rel) * 100:+.3f} % ({np.median(g.abs_delta):+.3f} ps), worst "
                   f"{w.abs_delta:+.3f} ps at slew {w.index_1:.4g} ns, load {w.index_2:.4g} pF")
        for x1, s in g.groupby("index_1", sort=True):
            sr = s.rel_delta.replace([math.inf, -math.inf], np.nan)
            out.append(f"    slew {x1:<8.4g} ns: median {np.nanmedian(sr) * 100:+.3f} %, "
                       f"{int(s.flagged.sum())}/{len(s)} flagged")
    return ([""] + ["per flagged table (median signed shift, worst point, per input slew):"] + out) if out else []


def tolerance_text() -> str:
    fp = ", ".join(f"{k} {t.text(FP_UNIT[k])}" for k, t in FP_TOL.items())
    return (f"tolerance: time {TIME_TOL.text('ps')}, capacitance {CAP_TOL.text('fF')}, "
            f"leakage {LEAK_TOL.text('pW')}; internal power {POWER_TOL.text('fJ')}; "
            f"fingerprints {fp}; a point is flagged when |delta| > max(floor, rel*|baseline|)")


def report_text(res: DiffResult, top: int = 25) -> str:
    p = res.points
    summ = arc_summary(res)
    lines = [f"ttw diff: baseline {res.baseline}  candidate {res.candidate}", "what changed (manifest):"]
    lines += [f"  {x}" for x in (res.changes or ["(not compared)"])]
    hdr = p[p.kind == "header"]
    if len(hdr):
        lines.append("header facts that differ (flagged):")
        lines += [f"  {r.pvt} {r.cell}: {r.table}: {r.change}" for r in hdr.itertuples()]
    grids = p[p.kind == "grid"]
    if len(grids):
        lines.append("index grids that differ (the candidate is interpolated onto the baseline's points):")
        lines += [f"  {r.pvt} {r.cell} {r.arc} {r.table}: {r.change}" for r in grids.itertuples()]
    lines.append(tolerance_text())
    cells = sorted(set(zip(p.pvt, p.cell)))
    num = p[p.kind != "categorical"]
    nfp = int((num.kind == "fingerprint").sum())
    nlib = len({k for k in cells if k[0] != "fingerprints"})
    worst_rel = float(num.rel_delta.abs().replace(math.inf, np.nan).max()) if len(num) else 0.0
    lines.append(f"compared {len(num) - nfp} Liberty values of {nlib} (pvt, cell) files and {nfp} "
                 f"fingerprint values; "
                 f"{res.n_flagged} flagged on {len(summ)} (arc, table) pairs in "
                 f"{len(res.flagged_cells())} cells; largest |relative delta| {worst_rel * 100:.4g} %")
    if summ.empty:
        lines.append("nothing flagged")
        return "\n".join(lines) + "\n"
    lines.append("")
    lines.append(f"{'rank':>4}  {'cell':30s} {'arc':44s} {'table':22s} {'flagged':>9}  worst point")
    for k, r in enumerate(summ.head(top).itertuples(), 1):
        cell = r.cell.replace("sky130_fd_sc_hd__", "")
        lines.append(f"{k:4d}  {cell + ' ' + (r.pvt or ''):30s} {r.arc:44s} {r.table:22s} "
                     f"{r.n_flagged:4d}/{r.n_points:<4d}  {r.worst}")
    if len(summ) > top:
        lines.append(f"... and {len(summ) - top} more (arc, table) pairs in flagged.csv")
    lines += table_shifts(res, summ.head(top))
    unflagged = sorted({c for _, c in cells} - res.flagged_cells())
    lines.append("")
    lines.append("not flagged: " + (" ".join(unflagged) if unflagged else "(none)"))
    return "\n".join(lines) + "\n"


def plot(res: DiffResult, out: Path, cells=None) -> list[Path]:
    """overview.png (per cell: flagged count and largest |relative delta|) and, per flagged cell (or
    the given cells), hist_<cell>.png: a histogram of the relative deltas of each arc (every PVT,
    pins and fingerprint rows included), red when the arc has a flag."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import pandas as pd
    p = res.points
    num = p[p.kind != "categorical"]
    paths = []
    cells_all = sorted(set(p.cell))
    fig, ax = plt.subplots(figsize=(max(5, 1.1 * len(cells_all) + 2), 3.6))
    worst, nflag = [], []
    for cell in cells_all:
        g = num[num.cell == cell]
        worst.append(float(g.rel_delta.abs().replace(math.inf, np.nan).max() * 100) if len(g) else 0.0)
        nflag.append(int(p[p.cell == cell].flagged.sum()))
    x = np.arange(len(cells_all))
    bars = ax.bar(x, np.maximum(np.nan_to_num(worst), 1e-4), color=["tab:red" if n else "tab:green" for n in nflag])
    ax.set_yscale("log")
    ax.axhline(TIME_TOL.rel * 100, ls="--", c="k", lw=0.8, label=f"rel. tolerance {TIME_TOL.rel * 100:g} %")
    for b, n in zip(bars, nflag):
        ax.annotate(f"{n} flagged", (b.get_x() + b.get_width() / 2, b.get_height()), ha="center",
                    va="bottom", fontsize=7)
    ax.set_xticks(x, [c.replace("sky130_fd_sc_hd__", "") for c in cells_all], fontsize=7)
    ax.set_ylabel("largest |relative delta| (%)")
    ax.set_title("ttw diff overview per cell (0 shown at 1e-4)", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    paths.append(out / "overview.png")
    fig.savefig(paths[-1], dpi=90)
    plt.close(fig)
    for cell in (cells if cells is not None else sorted(res.flagged_cells())):
        paths += _cell_plots(p[p.cell == cell], cell, out)
    return paths


def _quantity(table: str, kind: str) -> tuple[str, float]:
    """(panel name, relative tolerance of that quantity) of a compared row."""
    if kind == "fingerprint":
        return "fingerprint " + table, FP_TOL[table].rel if table in FP_TOL else 0.0
    if kind == "leakage":
        return "leakage", LEAK_TOL.rel
    if kind == "pin":
        return "pin capacitance", CAP_TOL.rel
    return table.split(".")[0], TIME_TOL.rel


def _cell_plots(g, cell: str, out: Path) -> list[Path]:
    """hist_<cell>.png: one panel per table type (cell_rise, cell_fall, ..., pin capacitance, leakage,
    fingerprint quantities) of the relative deltas, the quantity's own relative tolerance dashed and the
    exactly-zero deltas as their own bar at 0; map_<cell>.png: per arc with flags, the (slew, load)
    points of its tables, flagged ones red."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    num = g[~g.kind.isin(["categorical", "header", "grid", "index"])].copy()
    if num.empty:
        return []
    num["panel"], num["tol"] = zip(*[_quantity(tb, k) for tb, k in zip(num.table, num.kind)])
    panels = list(dict.fromkeys(num.panel))
    ncol = min(3, len(panels))
    nrow = math.ceil(len(panels) / ncol)
    fig, axs = plt.subplots(nrow, ncol, figsize=(3.4 * ncol, 2.4 * nrow), squeeze=False)
    for ax, name in zip(axs.flat, panels):
        a = num[num.panel == name]
        rel = a.rel_delta.replace([math.inf, -math.inf], np.nan).dropna() * 100
        zero = int((a.abs_delta == 0).sum())
        nz = rel[a.abs_delta.loc[rel.index] != 0]
        if len(nz):
            m = max(float(nz.abs().max()), 1e-3) * 1.05
            edges = np.unique(np.concatenate([-np.logspace(-4, np.log10(m), 12)[::-1], np.logspace(-4, np.log10(m), 12)]))
            ax.hist(nz.clip(-m, m), bins=edges, color="tab:red" if a.flagged.any() else "tab:blue")
            ax.set_xscale("symlog", linthresh=1e-3)
        tol = float(a.tol.iloc[0]) * 100
        if zero:
            ax.bar([0.0], [zero], width=max(tol, 1e-3) * 0.08, color="tab:green", label=f"{zero} exactly 0")
            ax.legend(fontsize=6)
        for s in (-1, 1):
            if tol:
                ax.axvline(s * tol, ls="--", c="k", lw=0.7)
        ax.set_title(f"{name}: {int(a.flagged.sum())}/{len(a)} flagged (tol {tol:g} %)", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.set_xlabel("relative delta (%)", fontsize=6)
    for ax in list(axs.flat)[len(panels):]:
        ax.axis("off")
    fig.suptitle(f"{cell}: relative deltas per table type", fontsize=8)
    fig.tight_layout()
    name = cell.replace("(", "").replace(")", "")
    paths = [out / f"hist_{name}.png"]
    fig.savefig(paths[-1], dpi=75)
    plt.close(fig)
    tab = num[num.kind.str.startswith("table") & num.index_1.notna() & num.index_2.notna()]
    arcs = [a for a in dict.fromkeys(zip(tab.pvt.fillna(""), tab.arc))
            if tab[(tab.pvt.fillna("") == a[0]) & (tab.arc == a[1])].flagged.any()]
    if arcs:
        n = len(arcs)
        ncol = min(3, n)
        fig, axs = plt.subplots(math.ceil(n / ncol), ncol, figsize=(3.4 * ncol, 2.6 * math.ceil(n / ncol)),
                                squeeze=False)
        for ax, (pvt, arc) in zip(axs.flat, arcs):
            a = tab[(tab.pvt.fillna("") == pvt) & (tab.arc == arc)]
            for tb, mk in zip(TABLE_ORDER, "o^sv"):
                s = a[a.table == tb]
                ax.scatter(s.index_1, s.index_2 * 1e3, c=np.where(s.flagged, "tab:red", "lightgray"), marker=mk,
                           s=14, label=tb)
            ax.set_xscale("log")
            ax.set_yscale("log")
            ax.set_xlabel("input slew (ns)", fontsize=6)
            ax.set_ylabel("load (fF)", fontsize=6)
            ax.set_title(f"{arc[:44]} {pvt}\n{int(a.flagged.sum())}/{len(a)} flagged (red)", fontsize=6.5)
            ax.tick_params(labelsize=6)
            ax.legend(fontsize=5)
        for ax in list(axs.flat)[n:]:
            ax.axis("off")
        fig.suptitle(f"{cell}: flagged (slew, load) points per arc", fontsize=8)
        fig.tight_layout()
        paths.append(out / f"map_{name}.png")
        fig.savefig(paths[-1], dpi=75)
        plt.close(fig)
    return paths


def write_outputs(res: DiffResult, out: Path, plots: bool = True) -> dict:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    text = report_text(res)
    (out / "report.txt").write_text(text)
    res.flagged.to_csv(out / "flagged.csv", index=False, float_format="%.8g")
    res.points.to_csv(out / "points.csv", index=False, float_format="%.8g")
    pngs = plot(res, out) if plots else []
    return {"report": out / "report.txt", "flagged": out / "flagged.csv", "pngs": pngs, "text": text}


# --------------------------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    p.add_argument("baseline", type=Path, help="baseline result folder (DIR/lib/<pvt>/<cell>.lib, "
                   "DIR/fingerprints.csv)")
    p.add_argument("candidate", type=Path, help="candidate result folder")
    p.add_argument("--out", type=Path, default=None,
                   help="where report.txt, flagged.csv, points.csv and the PNGs go (default CANDIDATE/diff)")
    p.add_argument("--no-plots", action="store_true", help="skip the PNG histograms")
    p.epilog = tolerance_text() + ". Exit status 0 clean, 1 flagged, 2 error."


def run(args) -> int:
    """Exit 0 when nothing is flagged, 1 when something is, 2 on an error (unreadable folder or file)."""
    try:
        res = compare(args.baseline, args.candidate)
    except TTWError as e:
        print(f"ttw diff: error: {e}", file=sys.stderr)
        return 2
    o = write_outputs(res, args.out or (args.candidate / "diff"), plots=not args.no_plots)
    sys.stdout.write(o["text"])
    print(f"-> {o['report']}, {o['flagged']}" + (f", {len(o['pngs'])} PNG" if o["pngs"] else ""))
    return 1 if res.n_flagged else 0
