"""Accuracy of written Liberty (issue #4): tables against the kit's shipped tables, and off-grid checks.

    ttw compare-kit DIR [--pvt tt_025C_1v80] [--out REPORTDIR] [--offgrid] [-j N]

1. Kit comparison. Every table of every arc in DIR/lib/<pvt>/*.lib is set beside the table of the
   shipped sky130_fd_sc_hd__<pvt>.lib with the same (pin, related_pin, timing_type, timing_sense, when).
   Our conditional arcs (when / sdf_cond) have no counterpart in the kit and are listed as such, not as
   errors. The index grids must be identical (they came from the kit); a differing grid is an error.
   Per point: relative error ours/kit - 1. Points where the kit's |value| < ABS_BELOW_NS (5 ps) are
   compared in absolute error (ps) instead and are EXCLUDED from the relative median/worst (counted in
   n_abs_points, worst shown in worst_abs_err_ps). Scalar tables (the zero transitions of a
   three_state_disable arc) are compared in absolute error only.
   Bar: median |relative error| <= 25 % per table (tt, 25 C, 1.80 V).
   Input pin capacitances (capacitance, rise_capacitance, fall_capacitance) are compared too.
   Sequential cells: the constraint tables (setup / hold / recovery / removal rise_constraint and
   fall_constraint, min_pulse_width) are compared the same way. min_pulse_width: a point where the kit's
   value is the full ramp time of the pulse's edges (slew*derate/(hi-lo), the kit's floor convention)
   and ours is written at that same floor (our raw width is below it) is not a measurement on either
   side: it is listed (n_floor_points) and left out of the judged median; a point where our raw width
   exceeds the floor is judged like any other.

2. Off-grid check (--offgrid, or `offgrid_check`). For every default arc, points the grid never saw
   (inside the written table's intervals at OFFGRID_AT of each on a log scale: OFFGRID_SLEWS slews x one
   load per load interval; never a point of the superset grids' midpoint hierarchy) are
   simulated directly (cell.timing_jobs with `points`, the same decks as the characterisation, the
   default arc being the worst over its vectors as in cell.combine) and compared with OpenSTA's
   bilinear interpolation (`table_value`, a port of Table::findValue / findValueIndex) of the table as
   written. Bar: worst |relative error| <= 5 % over all points; no absolute floor.

Outputs in REPORTDIR (default DIR/compare/<pvt>): <name>.csv, <name>_offgrid.csv, <name>.md,
<name>_hist.png, <name>_offgrid.png, with <name> = --name (default accuracy_<pvt>).
"""
from __future__ import annotations

import csv
import math
import time
from pathlib import Path

import numpy as np

from ..char import tristate
from ..char import comb as _comb
from ..char.comb import arc_deck, characterise, plan_cells, timing_jobs, values_of
from ..char.supergrid import midpoints
from ..errors import TTWError
from ..kit import Kit, add_kit_argument, libhdr
from ..kit.netlist import spice_number
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..char.power import same_when
from ..liberty import Cell, InternalPower, Pin, read_library, write_cells
from ..liberty.reader import _normalise_header, cell_to_model, power_to_model
from ..run.cache import ngspice_version
from ..run.pool import Job, jobs_arg, run_jobs
from ..run.runner import SPICEINIT

ABS_BELOW_NS = 0.005      # kit |value| below this (5 ps): absolute, not relative, error
POWER_ABS_BELOW_PJ = 1e-3  # kit |energy| below 1 fJ: absolute error (fJ). Internal energy crosses zero
#                            (fall_power at small loads, input rise_power), where a relative error explodes
KIT_BAR = 0.25            # median |rel err| per table
OFFGRID_BAR = 0.05        # worst |rel err| per point, off-grid vs interpolated table
OFFGRID_SLEWS = 3         # slew intervals per arc (spread: first, middle, last); every load interval
#: where inside each interval the off-grid check of written tables samples (log scale): a third, never on
#: the superset grids' midpoint hierarchy (1/2, 1/4, 3/4, ...), whose points the refinement itself checked
OFFGRID_AT = 1 / 3
TABLES = libhdr.DELAY_TABLES
#: the constraint tables of sequential cells, compared by compare_cell as well
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
KEY = ("pin", "related_pin", "timing_type", "timing_sense", "when")
CSV_COLS = ("cell", "pin", "related_pin", "timing_type", "timing_sense", "table", "median_rel_err",
            "worst_rel_err", "worst_at_slew", "worst_at_load", "n_abs_points", "worst_abs_err_ps",
            "n_rel_points", "median_signed_rel_err", "pass")


# --------------------------------------------------------------------------------------------- OpenSTA
def axis_index(values, x: float) -> int:
    """OpenSTA findValueIndex: lower index of the grid cell used for x (edge cell outside the grid)."""
    n = len(values)
    if n <= 1 or x <= values[0]:
        return 0
    if x >= values[-1]:
        return n - 2
    lo, hi = -1, n
    while hi - lo > 1:
        mid = (hi + lo) >> 1
        if x >= values[mid]:
            lo = mid
        else:
            hi = mid
    return lo


def table_value(index_1, index_2, values, x1: float, x2: float) -> float:
    """OpenSTA Table::findValue for an order-2 table (order 0 for a scalar): bilinear within the grid
    cell holding (x1, x2); outside the grid, linear extrapolation from the edge cell."""
    if isinstance(values, (int, float)):
        return float(values)
    n1, n2 = len(index_1), len(index_2)
    if n1 == 1 and n2 == 1:
        return values[0][0]
    if n1 == 1:
        j = axis_index(index_2, x2)
        d2 = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
        return (1 - d2) * values[0][j] + d2 * values[0][j + 1]
    if n2 == 1:
        i = axis_index(index_1, x1)
        d1 = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
        return (1 - d1) * values[i][0] + d1 * values[i + 1][0]
    i, j = axis_index(index_1, x1), axis_index(index_2, x2)
    d1 = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    d2 = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - d1) * (1 - d2) * values[i][j] + d1 * (1 - d2) * values[i + 1][j]
            + d1 * d2 * values[i + 1][j + 1] + (1 - d1) * d2 * values[i][j + 1])


# --------------------------------------------------------------------------------------------- loading
def our_cells(dir_: Path, pvt: str, cells: list[str] | None = None) -> list[Cell]:
    folder = Path(dir_) / "lib" / pvt
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise TTWError(f"no Liberty files in {folder}")
    out = []
    for f in files:
        for c in read_library(f).cells:
            if cells is None or c.name in cells:
                out.append(c)
    if cells:
        missing = sorted(set(cells) - {c.name for c in out})
        if missing:
            raise TTWError(f"cells {missing} not found in {folder}")
    return out


def kit_cell(kit: Kit, pvt: str, cell: str) -> Cell:
    """The shipped cell as a Cell in ns / pF / pJ (reference tables: for measurement only)."""
    path = kit.shipped_liberty(pvt)
    h, ts, cs = _normalise_header(libhdr.header(path))
    c = cell_to_model(libhdr.cell_facts(path, cell), libhdr.reference_tables(path, cell), h, ts, cs)
    c.internal_power = power_to_model(libhdr.reference_power(path, cell), h, ts, cs)
    return c


def _subset(ours, kit) -> list[int] | None:
    """Positions in `ours` of every point of `kit` (both sorted), or None if one is missing."""
    out = []
    for k in kit:
        i = next((i for i, o in enumerate(ours) if math.isclose(o, k, rel_tol=1e-6, abs_tol=1e-12)), None)
        if i is None:
            return None
        out.append(i)
    return out


def _same(x, y) -> bool:
    return len(x) == len(y) and all(math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12) for a, b in zip(x, y))


# --------------------------------------------------------------------------------------------- kit compare
def compare_table(ours, kit, i1, i2) -> dict:
    """Point errors of one table: rel (kit |v| >= 5 ps) and abs in ps (kit |v| < 5 ps). NaN points (left
    out by the caller) count in neither."""
    o = np.atleast_2d(np.asarray(ours, float))
    k = np.atleast_2d(np.asarray(kit, float))
    valid = np.isfinite(o) & np.isfinite(k)
    small = valid & (np.abs(np.where(valid, k, 1.0)) < ABS_BELOW_NS)
    big = valid & ~small
    rel = np.where(big, o / np.where(big, k, 1.0) - 1, np.nan)
    ab = np.where(small, (o - k) * 1e3, np.nan)
    r = {"n_rel_points": int(big.sum()), "n_abs_points": int(small.sum()),
         "median_rel_err": float("nan"), "median_signed_rel_err": float("nan"),
         "worst_rel_err": float("nan"), "worst_at_slew": None, "worst_at_load": None,
         "worst_abs_err_ps": float("nan"), "rel_points": rel[big].tolist()}
    if r["n_rel_points"]:
        r["median_rel_err"] = float(np.nanmedian(np.abs(rel)))
        r["median_signed_rel_err"] = float(np.nanmedian(rel))
        i, j = np.unravel_index(np.nanargmax(np.abs(rel)), rel.shape)
        r["worst_rel_err"] = float(rel[i, j])
        r["worst_at_slew"] = i1[i] if i1 else None
        r["worst_at_load"] = i2[j] if i2 else None
    if r["n_abs_points"]:
        i, j = np.unravel_index(np.nanargmax(np.abs(ab)), ab.shape)
        r["worst_abs_err_ps"] = float(ab[i, j])
    return r


def disable_facts(ours, kit, loads) -> dict:
    """Load dependence of a three_state_disable table, ours vs the kit (median over slews of the value at
    the largest load minus that at the smallest), and the absolute error (ps): the medians and the worst."""
    o, k = np.asarray(ours, float), np.asarray(kit, float)
    d = (o - k) * 1e3
    w = np.unravel_index(np.argmax(np.abs(d)), d.shape)
    return {"ours_load_span_ps": float(np.median(o[:, -1] - o[:, 0]) * 1e3),
            "kit_load_span_ps": float(np.median(k[:, -1] - k[:, 0]) * 1e3),
            "median_abs_err_ps": float(np.median(np.abs(d))), "worst_abs_err_ps": float(d[w]),
            "worst_at_slew": float(w[0])}


def _floor_points(ot, kt, ramp) -> np.ndarray:
    """min_pulse_width points where the kit's and our written values both equal the full ramp."""
    r = np.asarray([[ramp(x)] for x in ot.index_1], float)
    o, k = np.asarray(ot.values, float), np.asarray(kt.values, float)
    # the kit side at 2 %: sg13g2's kit writes its floor as 1.65 x slew where the full ramp of its header
    # (slew / 0.6) is 1.667 x slew (measured on lgcp_1 / dfrbp_1 / dlhq_1: 1.0 % below at every floor point);
    # at rtol 1e-4 those points were judged as a 1.0 % "agreement" of two floors, hiding the one measured point
    return np.isclose(o, r, rtol=1e-5, atol=1e-9) & np.isclose(k, r, rtol=0.02, atol=1e-6)


def compare_cell(ours: Cell, kit: Cell, ramp=None) -> dict:
    """ramp: slew (ns) -> full ramp time (ns) (Thresholds.ramp of the kit's header), for the
    min_pulse_width floor points; without it every point is judged."""
    """{"rows": per table, "no_kit": conditional arcs without kit counterpart, "missing": kit arcs we
    lack, "unmatched": our default arcs without kit counterpart, "pincaps": rows}."""
    cell = ours.name
    def _key(a):            # a timing group without timing_type is combinational (Liberty's default; sg13g2 lgcp)
        k = a.key()
        return k[:2] + (k[2] or "combinational",) + k[3:]
    kit_by = {}
    for a in kit.arcs:
        kit_by.setdefault(_key(a), []).append(a)
    rows, no_kit, unmatched, seen = [], [], [], set()
    for a in ours.arcs:
        key = _key(a)
        cand = kit_by.get(key)
        if not cand:
            (no_kit if a.when else unmatched).append(dict(zip(KEY, key)))
            continue
        if len(cand) > 1:
            raise TTWError(f"{cell}: kit has {len(cand)} timing groups for {key}")
        k = cand[0]
        seen.add(key)
        for t in TABLES + CONSTRAINT_TABLES:
            if t not in a.tables and t not in k.tables:
                continue
            base = {"cell": cell, **dict(zip(KEY, key)), "table": t}
            if (t in a.tables) != (t in k.tables):
                raise TTWError(f"{cell} {key}: table {t} only in " + ("ours" if t in a.tables else "the kit"))
            ot, kt = a.tables[t], k.tables[t]
            ov, kv = ot.values, kt.values
            if ot.scalar and not kt.scalar and t.endswith("_transition") \
                    and a.timing_type == "three_state_disable":
                # ours: the scalar zero (the output goes to Z: no transition to measure); sg13g2's
                # kit writes a table there. Listed, not judged.
                rows.append({**base, "scalar": True, "n_abs_points": 0, "n_rel_points": 0, "rel_points": [],
                             "median_rel_err": float("nan"), "worst_rel_err": float("nan"),
                             "median_signed_rel_err": float("nan"), "worst_abs_err_ps": float("nan"),
                             "pass": None, "note": "kit table, ours scalar 0 (not compared)"})
                continue
            if ot.scalar or kt.scalar:
                if not (ot.scalar and kt.scalar):
                    raise TTWError(f"{cell} {key} {t}: scalar in one file, table in the other")
                r = compare_table([[ov]], [[kv]], [], [])
                r["scalar"] = True
                r["n_abs_points"], r["n_rel_points"] = 1, 0
                r["worst_abs_err_ps"] = (ov - kv) * 1e3
                r["median_rel_err"] = r["worst_rel_err"] = float("nan")
                r["rel_points"] = []
                rows.append({**base, **r, "pass": None})
                continue
            (o1, o2), (k1, k2) = ot.grid(), kt.grid()
            if not (_same(o1, k1) and _same(o2, k2)):
                # a superset grid (ttw.char.supergrid): compared point for point on the kit's points
                r1, r2 = _subset(o1, k1), _subset(o2, k2)
                if r1 is None or r2 is None:
                    raise TTWError(f"{cell} {key} {t}: index grid differs from the kit's and is no superset "
                                   f"of it (ours {o1} x {o2}, kit {k1} x {k2})")
                ov = [[ov[i][j] for j in r2] for i in r1] if r2 else [[ov[i][0]] for i in r1]
                o1, o2 = k1, k2
            floor = np.zeros(np.shape(np.atleast_2d(ov)), bool)
            if a.timing_type == "min_pulse_width" and ramp is not None:
                floor = _floor_points(ot, kt, ramp)
            r = compare_table(np.where(floor, np.nan, ov), kv, o1, o2)
            if floor.any():
                r["n_floor_points"] = int(floor.sum())
                r["note"] = f"{int(floor.sum())} point(s) at the kit's slew/0.6 floor on both sides: not judged"
            dv = np.abs(np.where(floor, np.nan, np.asarray(ov, float)) - np.asarray(kv, float)) * 1e3
            r["median_abs_err_ps"] = float(np.nanmedian(dv)) if np.isfinite(dv).any() else float("nan")
            r["worst_abs_all_ps"] = float(np.nanmax(dv)) if np.isfinite(dv).any() else float("nan")
            if a.timing_type == "three_state_disable":
                r["disable"] = disable_facts(ov, kv, o2)
            ok = None if not r["n_rel_points"] else bool(r["median_rel_err"] <= KIT_BAR)
            rows.append({**base, **r, "pass": ok})
    missing = [dict(zip(KEY, k)) for k in kit_by if k not in seen]
    pincaps = []
    for p, d in ours.pins.items():
        kp = kit.pins.get(p) or Pin(p, "")
        if d.direction != "input" and kp.direction != "input":
            if kp.capacitance is not None:
                pincaps.append({"cell": cell, "pin": p, "attr": "capacitance", "ours": d.capacitance,
                                "kit": kp.capacitance, "rel_err": None,
                                "note": "output pin: not characterised by ttw"})
            continue
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            o, k = getattr(d, attr), getattr(kp, attr)
            pincaps.append({"cell": cell, "pin": p, "attr": attr, "ours": o, "kit": k,
                            "rel_err": (o / k - 1) if (o is not None and k) else None, "note": ""})
    return {"rows": rows, "no_kit": [dict(cell=cell, **x) for x in no_kit],
            "unmatched": [dict(cell=cell, **x) for x in unmatched],
            "missing": [dict(cell=cell, **x) for x in missing], "pincaps": pincaps}


def compare_power_table(ours, kit, i1, i2) -> dict:
    """Point errors of one energy table (pJ): rel (ours - kit) / |kit| where |kit| >= 1 fJ, abs in fJ below."""
    o = np.atleast_2d(np.asarray(ours, float))
    k = np.atleast_2d(np.asarray(kit, float))
    small = np.abs(k) < POWER_ABS_BELOW_PJ
    rel = np.where(small, np.nan, (o - k) / np.where(small, 1.0, np.abs(k)))
    ab = np.where(small, (o - k) * 1e3, np.nan)
    r = {"n_rel_points": int((~small).sum()), "n_abs_points": int(small.sum()),
         "median_rel_err": float("nan"), "median_signed_rel_err": float("nan"), "worst_rel_err": float("nan"),
         "worst_at_slew": None, "worst_at_load": None, "worst_abs_err_fj": float("nan"),
         "median_abs_err_fj": float(np.median(np.abs(o - k)) * 1e3), "rel_points": rel[~small].tolist()}
    if r["n_rel_points"]:
        r["median_rel_err"] = float(np.nanmedian(np.abs(rel)))
        r["median_signed_rel_err"] = float(np.nanmedian(rel))
        i, j = np.unravel_index(np.nanargmax(np.abs(rel)), rel.shape)
        r["worst_rel_err"] = float(rel[i, j])
        r["worst_at_slew"] = i1[i] if i1 else None
        r["worst_at_load"] = i2[j] if i2 else None
    if r["n_abs_points"]:
        i, j = np.unravel_index(np.nanargmax(np.abs(ab)), ab.shape)
        r["worst_abs_err_fj"] = float(ab[i, j])
    return r


def _match_power(ours: InternalPower, kit: list[InternalPower]) -> InternalPower | None:
    cand = [g for g in kit if g.pin == ours.pin and g.related_pin == ours.related_pin
            and same_when(g.when, ours.when)]
    return cand[0] if cand else None


def compare_power(ours: Cell, kit: Cell) -> dict:
    """Internal power against the kit, group by group (pin, related_pin, `when` equal as a function).

    rows: per table; kind "output" (an output pin's group: judged against KIT_BAR on rise_power and
      fall_power; "(rise+fall)/2" is reported beside them, not judged here: it is what OpenSTA uses per
      output toggle) or "input" (the input pin's own energy: reported separately, not judged);
    no_kit: our groups without a kit counterpart (conditional groups the kit lacks); missing: kit groups
      we lack. The index grids must be the kit's (an error otherwise: they came from the kit)."""
    rows, no_kit, seen = [], [], set()
    for g in ours.internal_power:
        k = _match_power(g, kit.internal_power)
        base = {"cell": ours.name, "pin": g.pin, "related_pin": g.related_pin, "when": g.when,
                "kind": "output" if g.related_pin else "input"}
        if k is None:
            no_kit.append(base)
            continue
        seen.add(id(k))
        pair = {}
        for t in ("rise_power", "fall_power"):
            ot, kt = g.tables.get(t), k.tables.get(t)
            if ot is None or kt is None or kt.scalar or ot.scalar:
                if ot is not None or kt is not None:
                    rows.append({**base, "table": t, "pass": None, "n_rel_points": 0, "n_abs_points": 0,
                                 "median_rel_err": float("nan"), "rel_points": [],
                                 "note": f"ours {'scalar' if ot is not None and ot.scalar else ot is not None}, "
                                         f"kit {'scalar' if kt is not None and kt.scalar else kt is not None}"})
                continue
            (o1, o2), (k1, k2) = ot.grid(), kt.grid()
            if not (_same(o1, k1) and _same(o2, k2)):
                raise TTWError(f"{ours.name} {g.label()} {t}: index grid differs from the kit's "
                               f"(ours {o1} x {o2}, kit {k1} x {k2})")
            r = compare_power_table(ot.values, kt.values, o1, o2)
            ok = None
            if base["kind"] == "output" and r["n_rel_points"]:
                ok = bool(r["median_rel_err"] <= KIT_BAR)
            rows.append({**base, "table": t, **r, "pass": ok})
            pair[t] = (np.asarray(ot.values, float), np.asarray(kt.values, float), o1, o2)
        if len(pair) == 2 and base["kind"] == "output":
            (orr, krr, o1, o2), (off, kff, _, _) = pair["rise_power"], pair["fall_power"]
            r = compare_power_table((orr + off) / 2, (krr + kff) / 2, o1, o2)
            rows.append({**base, "table": "(rise+fall)/2", **r, "pass": None})
    missing = [{"cell": ours.name, "pin": k.pin, "related_pin": k.related_pin, "when": k.when}
               for k in kit.internal_power if id(k) not in seen]
    return {"rows": rows, "no_kit": no_kit, "missing": missing}


def compare_kit(kit: Kit, dir_: Path, pvt: str = "tt_025C_1v80", cells: list[str] | None = None) -> dict:
    res = {"rows": [], "no_kit": [], "unmatched": [], "missing": [], "pincaps": [], "files": [],
           "power": [], "power_no_kit": [], "power_missing": []}
    ramp = Thresholds.from_header(libhdr.header(kit.shipped_liberty(pvt))).ramp
    for c in our_cells(dir_, pvt, cells):
        kc = kit_cell(kit, pvt, c.name)
        r = compare_cell(c, kc, ramp)
        for k in ("rows", "no_kit", "unmatched", "missing", "pincaps"):
            res[k] += r[k]
        if c.internal_power:
            p = compare_power(c, kc)
            res["power"] += p["rows"]
            res["power_no_kit"] += p["no_kit"]
            res["power_missing"] += p["missing"]
        res["files"].append(c.source)
    return res


def kit_passes(res: dict) -> bool:
    return (all(r["pass"] is not False for r in res["rows"] + res.get("power", [])) and not res["missing"]
            and not res["unmatched"])


def power_md(res: dict, pvt: str) -> list[str]:
    """The internal-power section of a report (per table: median / worst / where; input pins apart)."""
    rows = res.get("power") or []
    if not rows:
        return []
    L = ["", f"## Internal power against the kit ({pvt})", "",
         "Per point (ours - kit) / |kit| where the kit's |energy| >= 1 fJ; below 1 fJ (tables cross zero) the "
         "absolute error in fJ, left out of the relative median. Bar on the output-switching tables "
         f"(rise_power, fall_power): median |err| <= {KIT_BAR:.0%}. (rise+fall)/2 (what OpenSTA uses per output "
         "toggle) and the input pins' own tables are reported, not judged.", "",
         "| cell | group | when | table | median \\|err\\| | signed | worst | at slew ns / load pF | n abs | worst abs fJ | bar |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for kind in ("output", "input"):
        for r in [r for r in rows if r["kind"] == kind]:
            grp = f"{r['related_pin']}->{r['pin']}" if r["related_pin"] else f"{r['pin']} (input)"
            at = "" if r.get("worst_at_slew") is None else (
                f"{r['worst_at_slew']:.4g}" + (f" / {r['worst_at_load']:.4g}" if r.get("worst_at_load") is not None else ""))
            verdict = "n/a" if r["pass"] is None else ("pass" if r["pass"] else "**FAIL**")
            L.append(f"| {_short(r['cell'])} | {grp} | {r['when'] or '-'} | {r['table']} | "
                     f"{_f(r['median_rel_err'] * 100 if r['n_rel_points'] else None, '{:.1f} %')} | "
                     f"{_f(r.get('median_signed_rel_err', float('nan')) * 100 if r['n_rel_points'] else None, '{:+.1f} %')} | "
                     f"{_f(r.get('worst_rel_err', float('nan')) * 100 if r['n_rel_points'] else None, '{:+.0f} %')} | {at} | "
                     f"{r['n_abs_points']} | {_f(r.get('worst_abs_err_fj'), '{:+.2f}')} | {verdict}{(' ' + r['note']) if r.get('note') else ''} |")
    judged = [r for r in rows if r["pass"] is not None]
    for what, sel in (("output-switching tables", judged),
                      ("(rise+fall)/2", [r for r in rows if r["table"] == "(rise+fall)/2" and r["n_rel_points"]]),
                      ("input-pin tables", [r for r in rows if r["kind"] == "input" and r["n_rel_points"]])):
        if sel:
            m = [r["median_rel_err"] for r in sel]
            L.append("")
            L.append(f"{what}: {len(sel)} tables, median of medians {100 * np.median(m):.1f} %, largest "
                     f"{100 * max(m):.1f} %" + (f"; {sum(r['pass'] for r in sel)}/{len(sel)} within the bar"
                                                 if sel is judged else "") + ".")
    if res.get("power_no_kit"):
        L += ["", "Our groups without a kit counterpart (conditional groups the kit does not write): "
              + ", ".join(f"{_short(m['cell'])} {m['related_pin'] or ''}->{m['pin']} when {m['when']}"
                          for m in res["power_no_kit"]) + "."]
    if res.get("power_missing"):
        L += ["", "Kit groups we do not write: " + ", ".join(
            f"{_short(m['cell'])} {(m['related_pin'] or '') + '->' if m['related_pin'] else ''}{m['pin']}"
            f"{' when ' + m['when'] if m['when'] else ''}" for m in res["power_missing"]) + "."]
    return L


# --------------------------------------------------------------------------------------------- off-grid
def inner_points(values, at: float = 0.5) -> list[float]:
    """One point inside each interval of an axis, at the fraction `at` of it on a log scale (the axes are
    geometric; linear where an end is 0): 0.5 is the geometric midpoint."""
    if at == 0.5:
        return midpoints(values)
    return [a * (b / a) ** at if a > 0 and b > 0 else a + at * (b - a) for a, b in zip(values[:-1], values[1:])]


def offgrid_points(i1, i2, n_slews: int = OFFGRID_SLEWS, at: float = 0.5) -> list[tuple[float, list[float]]]:
    """Deterministic points the grid never saw: n_slews slews inside the grid's slew intervals, spread
    over the grid (first, ..., last interval) x one load inside every load interval, each at the
    fraction `at` of its interval (inner_points; 0.5: the midpoints)."""
    sm, lm = inner_points(i1, at), inner_points(i2, at)
    idx = sorted({int(round(x)) for x in np.linspace(0, len(sm) - 1, min(n_slews, len(sm)))})
    return [(sm[i], lm) for i in idx]


def table_points(cell: Cell, n_slews: int = OFFGRID_SLEWS, at: float = OFFGRID_AT) -> dict:
    """{(pin, related_pin): [(slew, [loads])]}: the off-grid points of every table of the cell's default
    arcs, on each table's own grid (superset grids differ per table), merged per input slew. At
    OFFGRID_AT of each interval: never a point the superset grids simulated (those are the midpoints of
    the midpoint hierarchy, ttw.char.supergrid), so the check is not the refinement's own test again."""
    out: dict = {}
    for a in cell.arcs:
        if a.when:
            continue
        per_slew = out.setdefault((a.pin, a.related_pin), {})
        for tab in a.tables.values():
            if tab.scalar or len(tab.index_1) < 2 or len(tab.index_2) < 2:
                continue
            for s, loads in offgrid_points(tab.index_1, tab.index_2, n_slews, at):
                per_slew.setdefault(s, set()).update(loads)
    return {pr: [(s, sorted(ls)) for s, ls in sorted(d.items())] for pr, d in out.items()}


def offgrid_direct(kit: Kit, cells: list[str], pvt: str = "tt_025C_1v80", n_jobs=None, cache=None,
                   n_slews: int = OFFGRID_SLEWS, plans=None, points: dict | None = None) -> dict:
    """{cell: {(pin, rp, ttype, sense, table): {(slew, load): ns}}}: default-arc values simulated at the
    off-grid points (worst over the arc's vectors, as the builder combines them). points: {cell:
    table_points(...)} (the written tables' own grids); default: the kit grid's midpoints."""
    p = PVT.parse(pvt)
    plans = plans or plan_cells(kit, cells, [p], n_jobs=n_jobs, cache=cache)
    th = Thresholds.from_header(libhdr.header(shipped_for(kit, p)))
    work = []
    for pl in plans:
        pts = (points or {}).get(pl.cell) or \
            {pr: offgrid_points(g[0], g[1], n_slews) for pr, g in (pl.kit_grids or pl.grids).items()}
        work.append((pl, timing_jobs(kit, pl, th, points=pts)))
    jobs = [j for _, tj in work for *_, j in tj]
    results = iter(run_jobs(jobs, n_jobs=n_jobs, cache=cache, label="off-grid"))
    out = {}
    for pl, tj in work:
        d = out.setdefault(pl.cell, {})
        for (st, s, loads, job), res in zip(tj, [next(results) for _ in tj]):
            vals = values_of(st, loads, job, res, pl.pvt.vdd, th)
            for (ttype, sense, table), row in vals.items():
                tab = d.setdefault((st.pin, st.related_pin, ttype, sense, table), {})
                for c, v in zip(loads, row):
                    tab[(s, c)] = max(v, tab.get((s, c), -math.inf))
    return out


def offgrid_compare(ours: list[Cell], direct: dict) -> tuple[list[dict], list[dict]]:
    """(per-table rows with the worst point, all points) of interpolated-table vs direct values."""
    rows, points = [], []
    for c in ours:
        dcell = direct.get(c.name)
        if dcell is None:
            continue
        for a in c.arcs:
            if a.when:
                continue
            for t, tab in a.tables.items():
                if tab.scalar:
                    continue
                vals = tab.values
                key = (a.pin, a.related_pin, a.timing_type, a.timing_sense, t)
                if key not in dcell:
                    raise TTWError(f"{c.name}: no off-grid simulation for {key}")
                i1, i2 = tab.grid()
                pts = []
                for (s, load), v in sorted(dcell[key].items()):
                    ip = table_value(i1, i2, vals, s, load)
                    p = {"cell": c.name, "pin": key[0], "related_pin": key[1], "timing_type": key[2],
                         "timing_sense": key[3], "table": t, "slew": s, "load": load,
                         "direct_ns": v, "table_ns": ip, "rel_err": ip / v - 1, "abs_err_ps": (ip - v) * 1e3}
                    pts.append(p)
                w = max(pts, key=lambda p: abs(p["rel_err"]))
                rows.append({**{k: w[k] for k in ("cell", "pin", "related_pin", "timing_type",
                                                 "timing_sense", "table")},
                             "n_points": len(pts), "worst_rel_err": w["rel_err"],
                             "worst_abs_err_ps": w["abs_err_ps"], "worst_at_slew": w["slew"],
                             "worst_at_load": w["load"], "direct_ns": w["direct_ns"], "table_ns": w["table_ns"],
                             "median_abs_rel_err": float(np.median([abs(p["rel_err"]) for p in pts])),
                             "pass": abs(w["rel_err"]) <= OFFGRID_BAR})
                points += pts
    return rows, points


def offgrid_check(kit: Kit, dir_: Path, pvt: str = "tt_025C_1v80", cells: list[str] | None = None,
                  n_jobs=None, cache=None, n_slews: int = OFFGRID_SLEWS,
                  at: float = OFFGRID_AT) -> tuple[list[dict], list[dict]]:
    ours = our_cells(dir_, pvt, cells)
    direct = offgrid_direct(kit, [c.name for c in ours], pvt, n_jobs, cache, n_slews,
                            points={c.name: table_points(c, n_slews, at) for c in ours})
    return offgrid_compare(ours, direct)


# --------------------------------------------------------------------------------------------- output
def _short(cell: str) -> str:
    return cell.replace("sky130_fd_sc_hd__", "").replace("sg13g2_", "")


def _f(x, fmt="{:.4g}") -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return ""
    return fmt.format(x)


def write_csv(path: Path, rows: list[dict], cols) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(cols), extrasaction="ignore")
        w.writeheader()
        for r in rows:
            w.writerow({k: (r.get(k) if not isinstance(r.get(k), float) or not math.isnan(r.get(k))
                            else "") for k in cols})


def plot_hist(path: Path, rows: list[dict], key: str, title: str, bar: float | None = None,
              clip: float = 0.6) -> None:
    """One histogram per table type (errors in %), stacked by cell; values beyond +-clip are drawn in
    the outermost bins (the count clipped is given in each panel's title)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 2, figsize=(9, 6.2))
    cells = sorted({r["cell"] for r in rows})
    lim = 100 * clip
    for ax, t in zip(axes.flat, TABLES):
        data = [[100 * x for r in rows if r["cell"] == c and r["table"] == t for x in
                 (r[key] if isinstance(r[key], list) else [r[key]])] for c in cells]
        n_out = sum(abs(x) > lim for d in data for x in d)
        data = [list(np.clip(d, -lim, lim)) for d in data]
        if any(data):
            ax.hist(data, bins=np.linspace(-lim, lim, 49), stacked=True, label=[_short(c) for c in cells])
        if bar is not None:
            for b in (-bar, bar):
                ax.axvline(100 * b, color="k", ls="--", lw=0.8)
        ax.set_title(f"{t}" + (f" ({n_out} points beyond +-{lim:g} %, drawn at the edge)" if n_out else ""),
                     fontsize=8)
        ax.set_xlabel("error %", fontsize=8)
        ax.tick_params(labelsize=7)
    axes.flat[0].legend(fontsize=6)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=70)
    plt.close(fig)


def _th_text(h: dict) -> str:
    return (f"input {h['input_threshold_pct_rise']:g}/{h['input_threshold_pct_fall']:g} %, output "
            f"{h['output_threshold_pct_rise']:g}/{h['output_threshold_pct_fall']:g} % (rise/fall), slew "
            f"{h['slew_lower_threshold_pct_rise']:g}-{h['slew_upper_threshold_pct_rise']:g} % of VDD, "
            f"slew_derate_from_library {h.get('slew_derate_from_library') or 1:g}")


def decomposition_md(orows: list[dict], dec: list[dict]) -> list[str]:
    """Per failing off-grid table: worst error at 30 ps / fine max step and the step error itself."""
    L = ["", f"### Why: failing off-grid tables re-simulated with a {DECOMPOSE_STEP_PS:g} ps max step", "",
         f"Grid AND off-grid points re-run with a {DECOMPOSE_STEP_PS:g} ps max step (the characterisation uses 30 ps). "
         "'worst, fine' is then the pure bilinear-interpolation error of the grid for this cell; "
         "'step error' is the worst |direct(30 ps)/direct(fine) - 1| over the table's off-grid points.", "",
         "| cell | arc | type | table | worst, 30 ps (this run) | worst, fine | at slew / load | value ps | step error |",
         "|---|---|---|---|---|---|---|---|---|"]
    summary = []
    for r in orows:
        if r["pass"]:
            continue
        v = [d for d in dec if all(d[k] == r[k] for k in ("cell", "pin", "related_pin", "timing_type", "table"))]
        if not v:
            continue
        a = max(v, key=lambda d: abs(d["err_30ps"]))
        b = max(v, key=lambda d: abs(d["err_fine"]))
        st = max(abs(d["step_err_direct"]) for d in v)
        L.append(f"| {_short(r['cell'])} | {r['related_pin']}->{r['pin']} | {r['timing_type']} | {r['table']} | "
                 f"{100 * a['err_30ps']:+.2f} % | {100 * b['err_fine']:+.2f} % | {b['slew']:.4g} / {b['load']:.4g} | "
                 f"{1e3 * b['direct_fine']:.2f} | {100 * st:.2f} % |")
        summary.append((r, b, abs(b["err_fine"]) > OFFGRID_BAR))
    grid = [x for x in summary if x[2]]
    step = [x for x in summary if not x[2]]
    slews = sorted({round(b["slew"], 4) for _, b, _ in grid})
    L += ["", f"{len(grid)} of {len(summary)} failing tables still miss the bar with the fine step: their "
          "error is the bilinear-interpolation error of the kit's grid for this cell (the table values at "
          "the grid points are right; the cell's delay / transition is curved between them), worst at "
          f"slew midpoint(s) {', '.join(f'{x:g} ns' for x in slews)} (cf. the grid's slew intervals); by table: "
          + ", ".join(f"{t} {sum(r['table'] == t for r, _, _ in grid)}" for t in TABLES) + ". "
          f"{len(step)} table(s) pass with the fine step: a 30 ps time-step effect"
          + (" (" + "; ".join(f"{_short(r['cell'])} {r['related_pin']}->{r['pin']} {r['timing_type']} {r['table']} "
                              f"{100 * r['worst_rel_err']:+.2f} % -> {100 * b['err_fine']:+.2f} %" for r, b, _ in step)
             + ")" if step else "") + "."]
    return L


def verdict_lines(res: dict, og: tuple | None) -> list[str]:
    judged = [r for r in res["rows"] if r["pass"] is not None]
    bad = [r for r in judged if not r["pass"]]
    L = [f"- Kit comparison, bar median |ours/kit - 1| <= {KIT_BAR:.0%} per table: "
         f"**{len(judged) - len(bad)}/{len(judged)} tables pass**" + (
             "; misses: " + "; ".join(f"{_short(r['cell'])} {r['related_pin']}->{r['pin']} {r['timing_type']} "
                                      f"{r['table']} {100 * r['median_rel_err']:.1f} % (over by "
                                      f"{100 * (r['median_rel_err'] - KIT_BAR):.1f} points)" for r in bad)
             if bad else "") + "."]
    if res["missing"] or res["unmatched"]:
        L.append(f"- Arcs without counterpart: {len(res['missing'])} kit arcs missing in ours, "
                 f"{len(res['unmatched'])} of our default arcs not in the kit (errors).")
    if og:
        rows = og[0]
        badg = [r for r in rows if not r["pass"]]
        w = max(rows, key=lambda r: abs(r["worst_rel_err"])) if rows else None
        L.append(f"- Off-grid, bar worst |table/direct - 1| <= {OFFGRID_BAR:.0%}: **{len(rows) - len(badg)}/"
                 f"{len(rows)} tables pass**" + (f"; worst {100 * w['worst_rel_err']:+.2f} % "
                 f"({_short(w['cell'])} {w['related_pin']}->{w['pin']} {w['table']}, a "
                 f"{1e3 * w['direct_ns']:.1f} ps value)" if w else "") + ".")
    return L


def report_md(kit: Kit, pvt: str, dir_: Path, res: dict, og: tuple | None, name: str,
              times: dict, out: Path, dc: dict | None = None, command: str | None = None) -> str:
    init = kit.spiceinit_text()
    init = (f"a copy of the kit's {kit.spec.spiceinit} (OSDI loads) + num_threads=1, PDK_ROOT/PDK set"
            if init else SPICEINIT.strip().replace(chr(10), '; '))
    corner = PVT.parse(pvt).corner
    sections = ", ".join(f"`{sec.format(corner=corner)}` of `{Path(f).name}`" for f, sec in kit.spec.model_libs)
    h = libhdr.header(kit.shipped_liberty(pvt))
    rows = [r for r in res["rows"] if not r.get("scalar")]
    judged = [r for r in rows if r["pass"] is not None]
    npass = sum(r["pass"] for r in judged)
    allrel = [x for r in rows for x in r["rel_points"]]
    L = [f"# Accuracy against the kit, {pvt} (issue #4)", "",
         f"Generated by `{command or f'ttw compare-kit {dir_} --pvt {pvt}'}` (ttw/check/compare.py).", "",
         "## Verdict", ""] + verdict_lines(res, og) + ["", "## What was compared with what", "",
         "| | ours | kit |", "|---|---|---|",
         f"| tables | `{dir_}/lib/{pvt}/*.lib` written by `ttw cell` | `{kit.shipped_liberty(pvt)}` |",
         f"| netlist | the kit's plain spice netlist `{kit.cell_netlist_file}` (no parasitics) | "
         "the kit's own characterisation (extracted layout, other simulator) |",
         f"| simulator | {ngspice_version().split(' : ')[0]} (batch, .spiceinit: {init}) | - |",
         f"| corner | {pvt}: model section(s) {sections} | same PVT |",
         f"| thresholds | {_th_text(h)} (header facts of the shipped file) | same |", "",
         f"Arcs matched on (pin, related_pin, timing_type, timing_sense, when). Index grids: every "
         "compared table holds the kit's own points (identical, or a superset of them: ttw.char.supergrid), "
         "compared on the kit's points. Per point: relative error ours/kit - 1. Points where the "
         f"kit's |value| < {ABS_BELOW_NS * 1e3:g} ps are compared in ABSOLUTE error (ps) instead and are "
         "excluded from the relative median and worst (n_abs, worst abs). Scalar tables (the zero "
         "transitions of three_state_disable arcs) are compared in absolute error only and not judged. "
         f"Bar: median |relative error| <= {KIT_BAR:.0%} per table.", "",
         f"Tables: {len(judged)} judged, **{npass} pass, {len(judged) - npass} fail**. Overall median "
         f"|relative error| over all {len(allrel)} relative points of all tables: "
         f"**{100 * float(np.median(np.abs(allrel))) if allrel else float('nan'):.1f} %** "
         f"(signed median {100 * float(np.median(allrel)) if allrel else float('nan'):+.1f} %).", "",
         f"![kit errors]({name}_hist.png)", "",
         "## Per table (default arcs)", "",
         "| cell | arc | type / sense | table | median \\|err\\| | signed median | worst | at slew ns / load pF | n abs | worst abs ps | bar |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res["rows"]:
        verdict = "n/a" if r["pass"] is None else ("pass" if r["pass"] else "**FAIL**")
        at = "" if r.get("worst_at_slew") is None else f"{r['worst_at_slew']:.4g}" + \
            ("" if r.get("worst_at_load") is None else f" / {r['worst_at_load']:.4g}")   # 1-D: min_pulse_width
        L.append(f"| {_short(r['cell'])} | {r['related_pin']}->{r['pin']} | {r['timing_type']} / "
                 f"{r['timing_sense']} | {r['table']}{' (scalar)' if r.get('scalar') else ''} | "
                 f"{_f(r['median_rel_err'] * 100 if r['n_rel_points'] else None, '{:.1f} %')} | "
                 f"{_f(r['median_signed_rel_err'] * 100 if r['n_rel_points'] else None, '{:+.1f} %')} | "
                 f"{_f(r['worst_rel_err'] * 100 if r['n_rel_points'] else None, '{:+.1f} %')} | {at} | "
                 f"{r['n_abs_points']} | {_f(r['worst_abs_err_ps'], '{:+.2f}')} | {verdict} |")
    L += ["", "Per table type (all cells):", "", "| table | n tables | median of medians | worst median | pass |",
          "|---|---|---|---|---|"]
    for t in TABLES:
        rr = [r for r in judged if r["table"] == t]
        if rr:
            m = [r["median_rel_err"] for r in rr]
            L.append(f"| {t} | {len(rr)} | {100 * np.median(m):.1f} % | {100 * max(m):.1f} % | "
                     f"{sum(r['pass'] for r in rr)}/{len(rr)} |")
    dis = [r for r in res["rows"] if r.get("disable")]
    if dis:
        L += ["", "### three_state_disable (ttw.char.tristate: enable pin through "
              f"{tristate.DRIVE_OHM / 1e3:g} kOhm, output clamped at the opposite rail, "
              f"|I(out)| falls through {100 * tristate.FRACTION:g} % of its enabled value)", "",
              "The kit's disable tables hardly depend on the load, and ours do not at all (measured once per "
              "slew). Median over slews of (value at the largest load - value at the smallest), and the "
              "absolute error:", "",
              "| cell | arc | table | ours span ps | kit span ps | median \\|err\\| ps | worst err ps |",
              "|---|---|---|---|---|---|---|"]
        for r in dis:
            d = r["disable"]
            L.append(f"| {_short(r['cell'])} | {r['related_pin']}->{r['pin']} | {r['table']} | "
                     f"{d['ours_load_span_ps']:.1f} | {d['kit_load_span_ps']:.1f} | {d['median_abs_err_ps']:.1f} | "
                     f"{d['worst_abs_err_ps']:+.1f} |")
    if res["missing"] or res["unmatched"]:
        L += ["", "## Arcs without a counterpart (errors)", ""]
        L += [f"- kit arc not in ours: {_short(m['cell'])} {m}" for m in res["missing"]]
        L += [f"- our default arc not in the kit: {_short(m['cell'])} {m}" for m in res["unmatched"]]
    L += ["", "## Conditional arcs: no kit counterpart (not errors)", "",
          f"{len(res['no_kit'])} conditional arcs (when / sdf_cond) that the kit lacks:", ""]
    by: dict = {}
    for m in res["no_kit"]:
        by.setdefault((m["cell"], m["related_pin"], m["pin"]), []).append(m["when"])
    L += [f"- {_short(c)} {rp}->{p}: " + ", ".join(sorted(set(w))) for (c, rp, p), w in by.items()]
    L += ["", "## Input pin capacitance", "", "| cell | pin | attribute | ours pF | kit pF | ours/kit - 1 |",
          "|---|---|---|---|---|---|"]
    for r in res["pincaps"]:
        L.append(f"| {_short(r['cell'])} | {r['pin']} | {r['attr']} | {_f(r['ours'], '{:.5f}')} | "
                 f"{_f(r['kit'], '{:.5f}')} | {_f(r['rel_err'] * 100 if r['rel_err'] is not None else None, '{:+.1f} %')}"
                 f"{' ' + r['note'] if r['note'] else ''} |")
    pc = [r["rel_err"] for r in res["pincaps"] if r["rel_err"] is not None and r["attr"] == "capacitance"]
    if pc:
        L += ["", f"capacitance: median ours/kit - 1 = {100 * np.median(pc):+.1f} %, range "
              f"{100 * min(pc):+.1f} % .. {100 * max(pc):+.1f} % over {len(pc)} input pins."]
    if og:
        orows, opts = og[:2]
        worst = max(opts, key=lambda p: abs(p["rel_err"])) if opts else None
        nfail = sum(not r["pass"] for r in orows)
        L += ["", "## Off-grid check (interpolated table vs direct ngspice)", "",
              f"Per default arc, on each written table's own grid (superset grids differ per table): "
              f"{OFFGRID_SLEWS} input slews (inside the first, a middle and the last slew interval) x one load "
              f"inside every load interval, each at {OFFGRID_AT:.3g} of its interval on a log scale (never a point "
              "the superset grids simulated: those are the intervals' midpoints, halves, quarters, ...), "
              f"{len(opts) // max(1, len(orows))} points per table on average, simulated directly with the same "
              "decks (ttw.char.comb.timing_jobs with points; worst over the arc's vectors) and compared "
              "with the written table interpolated as OpenSTA does (Table::findValue: bilinear in the grid "
              "cell; linear extrapolation from the edge cell outside). Error = table/direct - 1. "
              f"Bar: worst |error| <= {OFFGRID_BAR:.0%} over all points, relative, no absolute floor.", "",
              f"{len(opts)} points in {len(orows)} tables: **{len(orows) - nfail} tables pass, {nfail} fail**; "
              + (f"worst {100 * worst['rel_err']:+.2f} % ({_short(worst['cell'])} {worst['related_pin']}->"
                 f"{worst['pin']} {worst['timing_type']} {worst['table']} at slew {worst['slew']:.4g} ns, "
                 f"load {worst['load']:.4g} pF: table {1e3 * worst['table_ns']:.2f} ps, direct "
                 f"{1e3 * worst['direct_ns']:.2f} ps)." if worst else ""), "",
              f"![off-grid errors]({name}_offgrid.png)", "",
              "| cell | arc | type | table | worst | at slew ns / load pF | table / direct ps | median \\|err\\| | bar |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in orows:
            L.append(f"| {_short(r['cell'])} | {r['related_pin']}->{r['pin']} | {r['timing_type']} | "
                     f"{r['table']} | {100 * r['worst_rel_err']:+.2f} % | {r['worst_at_slew']:.4g} / "
                     f"{r['worst_at_load']:.4g} | {1e3 * r['table_ns']:.2f} / {1e3 * r['direct_ns']:.2f} | "
                     f"{100 * r['median_abs_rel_err']:.2f} % | {'pass' if r['pass'] else '**FAIL**'} |")
        L += ["", "Worst per cell:", "", "| cell | worst off-grid error | where |", "|---|---|---|"]
        for c in sorted({r["cell"] for r in orows}):
            w = max((r for r in orows if r["cell"] == c), key=lambda r: abs(r["worst_rel_err"]))
            L.append(f"| {_short(c)} | {100 * w['worst_rel_err']:+.2f} % | {w['related_pin']}->{w['pin']} "
                     f"{w['timing_type']} {w['table']} @ {w['worst_at_slew']:.4g} ns / {w['worst_at_load']:.4g} pF |")
        if len(og) > 2:
            L += decomposition_md(orows, og[2])
    L += power_md(res, pvt)
    if dc:
        L += diffusion_md(dc)
    L += ["", "## Files and run time", "",
          f"- per-table CSV: `{out / (name + '.csv')}`" + (f"; off-grid points: `{out / (name + '_offgrid.csv')}`" if og else ""),
          "- " + ", ".join(f"{k} {v:.1f} s" for k, v in times.items()), ""]
    return "\n".join(L)


# --------------------------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    p.add_argument("dir", type=Path, help="output folder of `ttw cell` (Liberty in DIR/lib/<pvt>/)")
    add_kit_argument(p)
    p.add_argument("--pvt", default=None, help="PVT (kit naming), default the kit's typical point "
                   "(tt_025C_1v80, typ_1p20V_25C)")
    p.add_argument("--out", type=Path, default=None, help="report folder (default DIR/compare/<pvt>)")
    p.add_argument("--name", default=None, help="base name of the report files (default accuracy_<pvt>)")
    p.add_argument("--cells", nargs="+", default=None, metavar="CELL", help="only these cells")
    p.add_argument("--offgrid", action="store_true", help="also run the off-grid check in ngspice")
    p.add_argument("--decompose", action="store_true", help="with --offgrid: re-simulate the cells of "
                   "failing off-grid tables (grid and points) with a fine (DECOMPOSE_STEP_PS) max step, to split the error "
                   "into bilinear-interpolation and time-step parts")
    p.add_argument("--diffusion-check", nargs="+", default=None, metavar="CELL",
                   help="experiment: characterise these cells with junction areas added to the netlist "
                   "(compare.diffusion_netlist) into REPORTDIR/diffusion and report the medians beside "
                   "the plain netlist's")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=None, help="ngspice processes for --offgrid")
    p.add_argument("--pdk-root", default=None, help="PDK_ROOT (default $PDK_ROOT or /opt/pdk)")


def run(args) -> int:
    kit = Kit.open(args.kit, args.pdk_root)
    args.pvt = args.pvt or kit.ref_pvt
    out = args.out or Path(args.dir) / "compare" / args.pvt
    name = args.name or f"accuracy_{args.pvt}"
    out.mkdir(parents=True, exist_ok=True)
    times = {}
    t0 = time.time()
    res = compare_kit(kit, args.dir, args.pvt, args.cells)
    times["kit comparison"] = time.time() - t0
    write_csv(out / f"{name}.csv", res["rows"], CSV_COLS)
    plot_hist(out / f"{name}_hist.png", [r for r in res["rows"] if not r.get("scalar")], "rel_points",
              f"ours / kit - 1 per table point ({args.pvt}; kit |v| >= 5 ps)")
    og = None
    if args.offgrid:
        t1 = time.time()
        og = offgrid_check(kit, args.dir, args.pvt, args.cells, n_jobs=args.jobs)
        times["off-grid check (ngspice)"] = time.time() - t1
        write_csv(out / f"{name}_offgrid.csv", og[1], list(og[1][0]) if og[1] else ["cell"])
        bad = {(r["cell"], r["pin"], r["related_pin"]) for r in og[0] if not r["pass"]}
        if args.decompose and bad:
            t2 = time.time()
            og = og + (decompose_offgrid(kit, sorted({b[0] for b in bad}), args.pvt, n_jobs=args.jobs,
                                         pairs=bad),)
            times[f"off-grid decomposition ({DECOMPOSE_STEP_PS:g} ps step)"] = time.time() - t2
        plot_hist(out / f"{name}_offgrid.png", og[1], "rel_err",
                  f"off-grid: interpolated table / direct ngspice - 1 ({args.pvt})", OFFGRID_BAR,
                  clip=0.15)
    dc = None
    if args.diffusion_check:
        t3 = time.time()
        dc = diffusion_check(kit, args.diffusion_check, args.pvt, out / "diffusion", res, n_jobs=args.jobs)
        times["diffusion experiment"] = time.time() - t3
    import shlex
    import sys
    cmd = "ttw compare-kit " + " ".join(shlex.quote(a) for a in sys.argv[2:]) if len(sys.argv) > 2 \
        and sys.argv[1] == "compare-kit" else None
    md = report_md(kit, args.pvt, args.dir, res, og, name, times, out, dc=dc, command=cmd)
    (out / f"{name}.md").write_text(md)
    judged = [r for r in res["rows"] if r["pass"] is not None]
    npass = sum(r["pass"] for r in judged)
    for r in judged:
        print(f"{_short(r['cell']):12s} {r['related_pin']:>5s}->{r['pin']:4s} {r['timing_type']:20s} "
              f"{(r['timing_sense'] or '-')[:3]:3s} "
              f"{r['table']:16s} median {100 * r['median_rel_err']:6.1f} %  worst {100 * r['worst_rel_err']:+7.1f} %"
              f"  {'pass' if r['pass'] else 'FAIL'}")
    print(f"kit: {npass}/{len(judged)} tables within median {KIT_BAR:.0%}; "
          f"{len(res['no_kit'])} conditional arcs without kit counterpart")
    pj = [r for r in res.get("power", []) if r["pass"] is not None]
    for r in res.get("power", []):
        if r["n_rel_points"]:
            grp = f"{r['related_pin']}->{r['pin']}" if r["related_pin"] else f"{r['pin']} input"
            print(f"{_short(r['cell']):12s} {grp:>11s} {r['when'] or '-':10s} {r['table']:14s} median "
                  f"{100 * r['median_rel_err']:6.1f} %  worst {100 * r['worst_rel_err']:+7.1f} %"
                  f"  {'' if r['pass'] is None else ('pass' if r['pass'] else 'FAIL')}")
    if pj:
        print(f"internal power: {sum(r['pass'] for r in pj)}/{len(pj)} output tables within median {KIT_BAR:.0%}")
    ok = kit_passes(res)
    if og:
        bad = [r for r in og[0] if not r["pass"]]
        w = max(og[1], key=lambda p: abs(p["rel_err"]))
        print(f"off-grid: {len(og[0]) - len(bad)}/{len(og[0])} tables within {OFFGRID_BAR:.0%}; worst "
              f"{100 * w['rel_err']:+.2f} % ({_short(w['cell'])} {w['related_pin']}->{w['pin']} {w['table']})")
        ok = ok and not bad
    print(f"report: {out / (name + '.md')}")
    return 0 if ok else 1


# --------------------------------------------------------------------------------------------- investigation
def _jobs_with_step(kit: Kit, pl, th, points: dict, tstep_ps: float, tag: str) -> list[tuple]:
    """As cell.timing_jobs(points=...), with the deck's max time step set (cell.arc_deck tstep_ps)."""
    out = []
    for st in pl.stims:
        for s, loads in points[(st.pin, st.related_pin)]:
            deck = arc_deck(kit, pl.cell, st, s, loads, pl.pvt, th, pl.subckt, tstep_ps=tstep_ps)
            # part 0: the DC-start and settle-stop decks name their measures as slew 0 of a several-slew
            # deck (arc_deck_multi); the fixed form's single deck names them plainly
            out.append((st, s, list(loads), Job(f"{pl.pvt.name}__{pl.cell}__{st.tag}__s{s:.5g}_{tag}", deck,
                                                None if _comb.HOLD == "fixed" else 0)))
    return out


DECOMPOSE_STEP_PS = 2.0   # 1 ps ends in "timestep too small" for some mux2i_1 / o311ai_1 decks


def decompose_offgrid(kit: Kit, cells: list[str], pvt: str = "tt_025C_1v80",
                      tstep_ps: float = DECOMPOSE_STEP_PS, n_jobs=None, cache=None,
                      n_slews: int = OFFGRID_SLEWS, pairs: set | None = None) -> list[dict]:
    """Split the off-grid error into interpolation (curvature) and simulation-step parts.

    Both the grid and the off-grid points are re-simulated with a max step of `tstep_ps` (the
    characterisation uses 30 ps). Per off-grid point returns: err_fine = interp(fine table)/fine direct
    - 1 (pure bilinear error of the grid), and step errors of the 30 ps runs at the off-grid point."""
    p = PVT.parse(pvt)
    plans = plan_cells(kit, cells, [p], n_jobs=n_jobs, cache=cache)
    if pairs is not None:   # only (cell, pin, related_pin) in pairs
        for pl in plans:
            pl.stims = [st for st in pl.stims if (pl.cell, st.pin, st.related_pin) in pairs]
            pl.grids = {pr: g for pr, g in pl.grids.items() if (pl.cell,) + pr in pairs}
        plans = [pl for pl in plans if pl.stims]
    th = Thresholds.from_header(libhdr.header(shipped_for(kit, p)))
    sets = {}
    for name, step, pts_of in (("grid_fine", tstep_ps, lambda g: [(s, list(g[1])) for s in g[0]]),
                               ("off_fine", tstep_ps, lambda g: offgrid_points(g[0], g[1], n_slews)),
                               ("grid", 30.0, lambda g: [(s, list(g[1])) for s in g[0]]),
                               ("off", 30.0, lambda g: offgrid_points(g[0], g[1], n_slews))):
        work = [(pl, _jobs_with_step(kit, pl, th, {pr: pts_of(g) for pr, g in pl.grids.items()}, step,
                                     f"st{step:g}")) for pl in plans]
        res = iter(run_jobs([j for _, tj in work for *_, j in tj], n_jobs=n_jobs, cache=cache, label=name))
        d: dict = {}
        for pl, tj in work:
            for (st, s, loads, job), r in zip(tj, [next(res) for _ in tj]):
                for (tt, sense, table), row in values_of(st, loads, job, r, pl.pvt.vdd, th).items():
                    tab = d.setdefault((pl.cell, st.pin, st.related_pin, tt, sense, table), {})
                    for c, v in zip(loads, row):
                        tab[(s, c)] = max(v, tab.get((s, c), -math.inf))
        sets[name] = d
    out = []
    grids = {(pl.cell,) + pr: g for pl in plans for pr, g in pl.grids.items()}
    for key, offf in sets["off_fine"].items():
        i1, i2, _ = grids[key[:3]]
        gf, gc = sets["grid_fine"][key], sets["grid"][key]
        tf = [[gf[(s, c)] for c in i2] for s in i1]
        tc = [[gc[(s, c)] for c in i2] for s in i1]
        for (s, c), vf in sorted(offf.items()):
            vc = sets["off"][key][(s, c)]
            out.append({"cell": key[0], "pin": key[1], "related_pin": key[2], "timing_type": key[3],
                        "timing_sense": key[4], "table": key[5], "slew": s, "load": c,
                        "direct_30ps": vc, "direct_fine": vf,
                        "table_30ps": table_value(i1, i2, tc, s, c), "table_fine": table_value(i1, i2, tf, s, c),
                        "err_30ps": table_value(i1, i2, tc, s, c) / vc - 1,
                        "err_fine": table_value(i1, i2, tf, s, c) / vf - 1,
                        "step_err_direct": vc / vf - 1})
    return out


DIFFUSION_EXT_UM = 0.29   # assumed source/drain diffusion extension (experiment only, not a kit fact)


def diffusion_netlist(subckt: str, ext_um: float = DIFFUSION_EXT_UM) -> str:
    """The kit's plain netlist gives no ad/as/pd/ps, so the models' defaults (0) leave out every
    junction capacitance. Experiment: add ad = as = w*ext, pd = ps = 2*(w+ext) to each transistor
    (w in the netlist's scaled units, um under the models' `.option scale=1u`)."""
    import re
    out = []
    for line in subckt.splitlines():
        m = re.search(r"\bw=(\S+)", line)
        if line[:1] in "Xx" and m and not re.search(r"\bad=", line, re.I):
            w = spice_number(m.group(1))
            line += (f" ad={w * ext_um:.6g} as={w * ext_um:.6g} pd={2 * (w + ext_um):.6g}"
                     f" ps={2 * (w + ext_um):.6g}")
        out.append(line)
    return "\n".join(out) + "\n"


def diffusion_check(kit: Kit, cells: list[str], pvt: str, out: Path, plain: dict, n_jobs=None,
                    cache=None) -> dict:
    """Characterise `cells` with diffusion_netlist, write to OUT/lib/<pvt>, compare with the kit and
    set the per-table medians beside those of the plain netlist (`plain`: compare_kit result)."""
    nl = {c: diffusion_netlist(kit.cell_subckt(c)) for c in cells}
    res = characterise(kit, cells, [PVT.parse(pvt)], n_jobs=n_jobs, cache=cache, netlists=nl)
    write_cells(kit, res, out)
    d = compare_kit(kit, out, pvt, cells)
    key = lambda r: (r["cell"], r["pin"], r["related_pin"], r["timing_type"], r["timing_sense"], r["table"])
    base = {key(r): r for r in plain["rows"]}
    rows = [{**{k: r[k] for k in ("cell", "pin", "related_pin", "timing_type", "timing_sense", "table")},
             "plain": base[key(r)]["median_rel_err"], "plain_signed": base[key(r)]["median_signed_rel_err"],
             "diff": r["median_rel_err"], "diff_signed": r["median_signed_rel_err"]}
            for r in d["rows"] if r["n_rel_points"] and key(r) in base]
    pk = lambda r: (r["cell"], r["pin"], r["attr"])
    pb = {pk(r): r for r in plain["pincaps"]}
    caps = [{"cell": r["cell"], "pin": r["pin"], "plain": pb[pk(r)]["rel_err"], "diff": r["rel_err"]}
            for r in d["pincaps"] if r["attr"] == "capacitance" and r["rel_err"] is not None and pk(r) in pb]
    return {"rows": rows, "pincaps": caps, "out": str(out)}


def diffusion_md(dc: dict) -> list[str]:
    L = ["", "## Why ours is faster than the kit: junction capacitance (measured experiment)", "",
         "The kit's plain netlist gives its transistors no ad / as / pd / ps, and the sky130 model "
         "subcircuits default them to 0: our simulations carry no source/drain junction capacitance "
         f"(and no wiring capacitance). Experiment: the same cells characterised with ad = as = w x "
         f"{DIFFUSION_EXT_UM:g} um, pd = ps = 2 (w + {DIFFUSION_EXT_UM:g} um) added to every transistor "
         "(an assumed diffusion extension, not a kit fact; tables in `" + dc["out"] + "`). Not used "
         "for the bar above.", "",
         "| cell | arc | type / sense | table | median \\|err\\| plain | with diffusion | signed plain | signed with diffusion |",
         "|---|---|---|---|---|---|---|---|"]
    for r in dc["rows"]:
        L.append(f"| {_short(r['cell'])} | {r['related_pin']}->{r['pin']} | {r['timing_type']} / {r['timing_sense']} | "
                 f"{r['table']} | {100 * r['plain']:.1f} % | {100 * r['diff']:.1f} % | "
                 f"{100 * r['plain_signed']:+.1f} % | {100 * r['diff_signed']:+.1f} % |")
    if dc["rows"]:
        L += ["", f"Median over these tables: {100 * np.median([r['plain'] for r in dc['rows']]):.1f} % plain -> "
              f"{100 * np.median([r['diff'] for r in dc['rows']]):.1f} % with diffusion."]
    if dc["pincaps"]:
        L += ["", "Input capacitance ours/kit - 1, plain -> with diffusion: " + ", ".join(
            f"{_short(r['cell'])} {r['pin']} {100 * r['plain']:+.1f} % -> {100 * r['diff']:+.1f} %"
            for r in dc["pincaps"]) + " (gate capacitance does not depend on the junctions: the "
            "remaining input-capacitance deficit is not explained by this experiment; wiring "
            "capacitance of the layout is a candidate, not measured here)."]
    return L
