"""`ttw leakage`: leakage per input state of cells and flavour inverters (ttw.char.leakage) against the kit
(ttw.check.leakage), transistor stacks (Vx, stacking factor X vs VDD), plots, report, OpenSTA report_power."""
from __future__ import annotations

import math
import time
from pathlib import Path

import numpy as np

from ..char import fo4
from ..char.comb import DEFAULT_CELLS, characterise
from ..char.leakage import (CELL_STACKS, FLOOR, RULE, cell_stacks, flavour_stacks, gidl_check, run_leakage,
                            state_total)
from ..check import sta_power, sta_read
from ..check.leakage import kit_comparison, ratio_summary
from ..errors import TTWError
from ..kit import CORNERS, Kit, libhdr
from ..kit.pvt import PVT
from ..liberty import merge, write_cells
from ..run.pool import jobs_arg


# --------------------------------------------------------------------------------------------- plots
def _short_cell(c: str) -> str:
    return c.replace("sky130_fd_sc_hd__", "")


def plot_states(rows: list[dict], cmp: list[dict], pvt: str, path: Path) -> Path:
    """Leakage per input state, one bar chart per cell (log scale): ours (VPWR and VPB parts stacked
    as markers on the total) and the kit's value where it ships the cell."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker  # noqa: F401
    rs = [r for r in rows if r["pvt"] == pvt]
    kitv = {(c["cell"], c["when"]): c["kit_nw"] for c in cmp if c["pvt"] == pvt}
    ncol = 3
    nrow = math.ceil(len(rs) / ncol)
    fig, axs = plt.subplots(nrow, ncol, figsize=(4.2 * ncol, 2.5 * nrow), squeeze=False)
    for ax, r in zip(axs.flat, rs):
        st = r["leakage"]["states"]
        x = np.arange(len(st))
        tot = np.array([state_total(s) for s in st]) * 1e3
        vpb = np.array([s["pg_power"].get("VPB", 0.0) for s in st]) * 1e3
        kv = np.array([kitv.get((r["cell"], s["when"]), np.nan) for s in st]) * 1e3
        has_kit = np.isfinite(kv).any()
        wdt = 0.4 if has_kit else 0.7
        ax.bar(x - (wdt / 2 if has_kit else 0), tot, wdt, color="tab:blue", label="ours (VPWR+VPB)")
        ax.plot(x - (wdt / 2 if has_kit else 0), np.where(vpb > 0, vpb, np.nan), "v", color="navy", ms=3,
                label="ours: VPB part")
        if has_kit:
            ax.bar(x + wdt / 2, kv, wdt, color="tab:orange", label="kit")
        ax.set_yscale("log")
        ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        ax.set_xticks(x, [s["when"].replace("&", "") for s in st], rotation=90, fontsize=5 if len(st) > 8 else 6)
        ax.set_title(f"{_short_cell(r['cell'])}: mean {r['leakage']['cell_leakage_power'] * 1e3:.3g} pW",
                     fontsize=8)
        ax.set_ylabel("pW", fontsize=7)
        ax.tick_params(axis="y", labelsize=6)
    for ax in list(axs.flat)[len(rs):]:
        ax.axis("off")
    handles = {}
    for ax in axs.flat:
        for h, lab in zip(*ax.get_legend_handles_labels()):
            handles.setdefault(lab, h)
    fig.legend(list(handles.values()), list(handles), fontsize=7, loc="lower right")
    fig.suptitle(f"leakage per input state at {pvt} (log scale; state = inputs that are 1, '!' = 0)", fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=60)
    plt.close(fig)
    return path


def plot_x(srows: list[dict], path: Path, key="flavour") -> Path:
    """Stacking factor X against VDD, one panel per flavour (or cell stack): nmos / pmos at each corner
    (tt thick), the fingerprint's X dashed (tt); a lower bound (open markers) where the stack current
    is below the ammeter floor."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker  # noqa: F401
    whats = list(dict.fromkeys(r["what"] for r in srows))
    fig, axs = plt.subplots(1, len(whats), figsize=(3.0 * len(whats) + 0.4, 2.9), squeeze=False)
    colors = {"nmos": "tab:blue", "pmos": "tab:red"}
    for ax, w in zip(axs[0], whats):
        g = [r for r in srows if r["what"] == w]
        for pol in ("nmos", "pmos"):
            for corner in dict.fromkeys(r["corner"] for r in g):
                pts = sorted((r["vdd"], r["x"], r["x_lower"], r["x_model"]) for r in g
                             if r["polarity"] == pol and r["corner"] == corner)
                if not pts:
                    continue
                v = np.array([p[0] for p in pts])
                tt = corner == "tt"
                ax.plot(v, [p[1] for p in pts], "-", color=colors[pol], lw=1.6 if tt else 0.5,
                        alpha=1 if tt else 0.5, label=f"{pol} sim" if tt else None)
                lb = np.array([p[2] for p in pts])
                if np.isfinite(lb).any():
                    ax.plot(v, lb, "^", mfc="none", color=colors[pol], ms=3, lw=0, alpha=1 if tt else 0.4,
                            label=f"{pol} sim: X > (stack below floor)" if tt else None)
                if tt:
                    ax.plot(v, [p[3] for p in pts], "--", color=colors[pol], lw=1, label=f"{pol} fingerprint")
        ax.set_yscale("log")
        ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        ax.set_title(w, fontsize=8)
        ax.set_xlabel("VDD (V)", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.grid(alpha=0.3)
    axs[0][0].set_ylabel("X = I(single off) / I(stack)", fontsize=7)
    axs[0][0].legend(fontsize=5)
    fig.suptitle("stacking factor X vs VDD at 25 C (thick: tt; thin: ff ss sf fs; dashed: document model "
                 "with the fitted fingerprint, tt)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=60)
    plt.close(fig)
    return path


def plot_vx(srows: list[dict], path: Path) -> Path:
    """Vx against VDD at tt: simulated, the document's closed form (two-stacks) and the exact model
    solution, per flavour / cell stack and polarity (the document's 'Vx simulated / calculated')."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker  # noqa: F401
    whats = list(dict.fromkeys(r["what"] for r in srows))
    fig, axs = plt.subplots(1, len(whats), figsize=(3.0 * len(whats) + 0.4, 2.9), squeeze=False)
    colors = {"nmos": "tab:blue", "pmos": "tab:red"}
    for ax, w in zip(axs[0], whats):
        g = sorted((r for r in srows if r["what"] == w and r["corner"] == "tt"), key=lambda r: r["vdd"])
        for pol in ("nmos", "pmos"):
            h = [r for r in g if r["polarity"] == pol]
            if not h:
                continue
            v = [r["vdd"] for r in h]
            ax.plot(v, [1e3 * r["vx"] for r in h], "-", color=colors[pol], lw=1.5, label=f"{pol} Vx simulated")
            ax.plot(v, [1e3 * r["vx_model"] for r in h], "--", color=colors[pol], lw=1, label=f"{pol} Vx model (exact)")
            if "vx_closed" in h[0]:
                ax.plot(v, [1e3 * r["vx_closed"] for r in h], ":", color=colors[pol], lw=1,
                        label=f"{pol} Vx = Kds VDD/(1+2Kds)")
            if math.isfinite(h[0].get("vx2", math.nan)):
                ax.plot(v, [1e3 * r["vx2"] for r in h], "-", color="k", lw=0.8, label=f"{pol} 2nd node simulated")
                ax.plot(v, [1e3 * r["vx2_model"] for r in h], "--", color="k", lw=0.8, label=f"{pol} 2nd node model")
        ax.set_title(w, fontsize=8)
        ax.set_xlabel("VDD (V)", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.grid(alpha=0.3)
    axs[0][0].set_ylabel("|Vx| from the rail (mV)", fontsize=7)
    for ax in axs[0]:
        ax.legend(fontsize=4.5)
    fig.suptitle("intermediate node voltage vs VDD, tt 25 C: simulated vs computed from the fingerprint "
                 "(n, Kds, Vt0)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=60)
    plt.close(fig)
    return path


# --------------------------------------------------------------------------------------------- STA
def tiny_netlist(cells: dict[str, tuple[list, list]], top: str = "ttw_leak") -> str:
    """One instance of each cell, every input from its own top-level input port, every output to its own
    output port. cells: {cell: (inputs, outputs)}."""
    ports, body = [], []
    for k, (c, (ins, outs)) in enumerate(cells.items()):
        conn = [f".{p}(i{k}_{p})" for p in ins] + [f".{p}(o{k}_{p})" for p in outs]
        ports += [("input", f"i{k}_{p}") for p in ins] + [("output", f"o{k}_{p}") for p in outs]
        body.append(f"  {c} u{k} ({', '.join(conn)});")
    head = [f"module {top} ({', '.join(n for _, n in ports)});"] + [f"  {d} {n};" for d, n in ports]
    return "\n".join(["// ttw.flows.leakage.tiny_netlist: one instance per characterised cell"] + head + body
                     + ["endmodule"]) + "\n"


def sta_check(kit: Kit, cells: list[str], flavours, out: Path, n_jobs=None) -> dict:
    """Characterise (timing + leakage, cached) `cells` and flavour inverters at tt_025C_1v80, merge into
    one Liberty, read it in OpenSTA (no warning allowed) and report_power a one-instance-per-cell
    netlist. Returns {"lib", "verilog", "sta_leakage_w", "expected_w", "per_instance": {...}}."""
    tt = PVT.parse("tt_025C_1v80")
    res = characterise(kit, cells, [tt], n_jobs=n_jobs) if cells else []
    if flavours:
        res += fo4.characterise_flavours(kit, [f for f in flavours if fo4.DOMAIN[f] == "1v8"], [tt], n_jobs=n_jobs)
    paths = write_cells(kit, res, out)
    lib = Path(out) / "lib" / f"{tt.name}.lib"
    merge(paths, lib, f"ttw_leakage_{tt.name}")
    sta_read([lib])
    io = {r.cell: (r.plan.ins, r.plan.outs) for r in res}
    v = Path(out) / "ttw_leak.v"
    v.write_text(tiny_netlist(io))
    rep = sta_power(lib, v, "ttw_leak")
    expected = sum(r.leakage["cell_leakage_power"] for r in res) * 1e-9
    return {"lib": lib, "verilog": v, "sta_leakage_w": rep["total"]["leakage"], "expected_w": expected,
            "per_instance": rep["instances"], "cells": [r.cell for r in res],
            "mean_nw": {r.cell: r.leakage["cell_leakage_power"] for r in res}}


# --------------------------------------------------------------------------------------------- report
def _write_csv(path: Path, rows: list[dict]) -> None:
    import pandas as pd
    path.parent.mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows).to_csv(path, index=False, float_format="%.6g")


def _fmt(x, f="{:.3g}") -> str:
    return "-" if x is None or (isinstance(x, float) and not math.isfinite(x)) else f.format(x)


def _xs(r: dict) -> str:
    if math.isfinite(r["x"]):
        return f"{r['x']:.3g}"
    return f"> {r['x_lower']:.3g}" if math.isfinite(r["x_lower"]) else "below floor"


def why_text(kit: Kit, cmp: list[dict], gidl: list[dict], rows: list[dict]) -> list[str]:
    """The measured reasons where ours and the kit differ (tt)."""
    tt = [c for c in cmp if c["pvt"] == "tt_025C_1v80"]
    if not tt:
        return []
    L = ["## Why ours and the kit differ", ""]
    hi = [c for c in tt if c["ratio"] > 2]
    lo = [c for c in tt if c["ratio"] < 0.5]
    hi_vpb = [c for c in hi if c["vpb_nw"] > 0.5 * c["ours_nw"]]
    L.append(f"* **Ours above the kit** (ratio > 2): {len(hi)} of {len(tt)} tt states; in {len(hi_vpb)} of them "
             "more than half of our power is drawn through VPB, the n-well. That is the off pfets' "
             "gate-induced drain leakage (GIDL, section 2.3.3 of the second document), not the channel: "
             "one pfet_01v8_hvt with its drain at 0 V and source and well at 1.8 V (`gidl_check`) draws "
             + ", ".join(f"{g['i_well'] * 1e12:.2f} pA at Vg = {g['vg']:.1f} V" for g in gidl if g["vg"] >= 1.59)
             + " from the well, growing with the gate voltage at a fixed drain-well bias (a junction "
             "current would not), while its channel carries "
             + next((f"{g['i_source'] * 1e15:.1f} fA" for g in gidl if abs(g["vg"] - 1.8) < 1e-6), "-")
             + " at Vg = VDD. So every state that leaves an off hvt pfet with its gate at VDD and its drain "
             "at 0 V carries ~1.5 pA per um of pfet in our numbers. The kit's values do not carry it: e.g. "
             "nor3_2 `A&B&C` (three off pfets in series, Y = 0, C's two pfets with drain at 0 V): kit "
             + next((f"{c['kit_nw'] * 1e3:.3g} pW, ours {c['ours_nw'] * 1e3:.3g} pW (VPWR part "
                     f"{c['vpwr_nw'] * 1e3:.2g} pW)" for c in tt
                     if c["cell"].endswith("nor3_2") and c["when"] == "A&B&C"), "-")
             + ". The kit file does not say which model release or which currents it summed; a model "
             "without (or with a smaller) pfet GIDL term fits this pattern.")
    ref = None
    try:
        ship = kit.shipped_liberty("tt_025C_1v80")
        ref = libhdr.reference_leakage(ship, "sky130_fd_sc_hd__inv_1")
    except TTWError:
        pass
    o0 = next((c for c in tt if c["cell"].endswith("o311ai_1") and c["when"] == "!A1&!A2&!A3&!B1&!C1"), None)
    inv0 = next((s for s in (ref or {}).get("states", []) if s["when"] == "!A"), None)
    ours_inv = next((s for r in rows if r["cell"] == "ttw_inv_hvt" and r["pvt"] == "tt_025C_1v80"
                     for s in r["leakage"]["states"] if s["when"] == "!A"), None)
    txt = (f"* **Ours below the kit** (ratio < 0.5): {len(lo)} of {len(tt)} tt states ("
           + ", ".join(f"{_short_cell(c['cell'])} `{c['when']}` {c['ratio']:.2g}" for c in
                       sorted(lo, key=lambda c: c["ratio"])[:6]) + (" ..." if len(lo) > 6 else "") + ").")
    if o0 and inv0:
        kinv = sum(inv0["power"].values())
        txt += (f" The worst is o311ai_1 with every input 0: all pfets on, Y = 1, three off nfet levels in "
                f"series. The kit gives it {o0['kit_nw'] * 1e3:.3g} pW, {o0['kit_nw'] / kinv:.3g} x its own "
                f"inv_1 `!A` ({kinv * 1e3:.3g} pW: one off nfet of the same W, L at |Vds| = VDD): a three-high "
                "off stack leaking more than one off device contradicts the stack effect (section 3.1) and "
                "our own stacks (X > 1 at every VDD, below). Ours: "
                f"{o0['ours_nw'] * 1e3:.3g} pW" + (f" vs {state_total(ours_inv) * 1e3:.3g} pW for the single "
                                                   "off nfet of ttw_inv_hvt" if ours_inv else "") + ".")
    L.append(txt)
    hot = {(c["cell"], c["when"]): c for c in cmp if c["pvt"] == "tt_100C_1v80"}
    pairs = [(c, hot[(c["cell"], c["when"])]) for c in tt if (c["cell"], c["when"]) in hot]
    if pairs:
        L.append("* **Temperature tells the two mechanisms apart** (tt_025C_1v80 -> tt_100C_1v80, the kit "
                 "ships both; growth = P(100 C) / P(25 C) per state, medians):")
        L += ["", "| our states | n | growth ours | growth kit | ours / kit at 25 C | at 100 C |", "|---|---|---|---|---|---|"]
        for lab, sel in (("VPB share < 50 % (nfet channel)", lambda c: c["vpb_nw"] < 0.5 * c["ours_nw"]),
                         ("VPB share >= 50 % (pfet GIDL)", lambda c: c["vpb_nw"] >= 0.5 * c["ours_nw"])):
            g = [(a, b) for a, b in pairs if sel(a)]
            if g:
                L.append(f"| {lab} | {len(g)} | {np.median([b['ours_nw'] / a['ours_nw'] for a, b in g]):.3g} | "
                         f"{np.median([b['kit_nw'] / a['kit_nw'] for a, b in g]):.3g} | "
                         f"{np.median([a['ratio'] for a, _ in g]):.3g} | {np.median([b['ratio'] for _, b in g]):.3g} |")
        L += ["", "  Where our leakage is an nfet's subthreshold channel, ours and the kit's grow alike with "
              "temperature (subthreshold: exponential in Vt / (n kT/q), Vt falling with T, section 2.1.1) and "
              "agree within ~2x at both temperatures. Where ours is the pfets' GIDL (weak in T), the kit's "
              "value grows like a subthreshold current: the kit's hvt pfet leaks through its channel far "
              "more than the current model cards' (ours: the channel part above), so at 100 C (and ss / ff "
              "100 C, table below) the kit is 10-1000x above us in those states. The likely reading: the kit "
              "was characterised with model cards whose hvt pfet leaks much more through its channel "
              "(the kit file does not say which release; we cannot check it). Nothing in our decks (gmin, abstol, "
              "which pins are summed) changes that (measured once by hand: the same decks with the default gmin move the nor3_2 states further from the kit, up to 91x).", ""]
    near = [c for c in tt if 0.5 <= c["ratio"] <= 2]
    ex = min((c for c in near if c["vpb_nw"] < 0.5 * c["ours_nw"]), key=lambda c: abs(math.log(c["ratio"])),
             default=None)
    L.append(f"* Within a factor 2: {len(near)} of {len(tt)} tt states"
             + (f", e.g. {_short_cell(ex['cell'])} `{ex['when']}` (ratio {ex['ratio']:.3g}, VPB share "
                f"{abs(ex['vpb_nw']) / ex['ours_nw'] * 100:.0f} %)" if ex else "")
             + ": mostly states whose leakage is the subthreshold current of off devices at |Vds| = VDD.")
    return L + [""]


def write_report(path: Path, rows, cmp, summ, frows, crows, sta, pngs, times, pvts, why=()) -> Path:
    """The short text report (markdown): what was compared with what, errors (median, worst, where)."""
    L = ["# Leakage per input state and transistor stacks (issue 11)", ""]
    L += ["Everything here is this project's own ngspice runs (kit models, `Kit.model_line`), except the "
          "column *kit*, read from the shipped Liberty as the reference. Produced by `ttw leakage` "
          f"({', '.join(f'{k} {v:.0f} s' for k, v in times.items())} wall).", ""]
    L += ["## Method", "",
          "* **Per state**: `ttw/decks/cell_leak.sp`, one DC operating point per (cell, PVT), one instance "
          "per input vector, each on its own VPWR / VPB / VGND / VNB sources and its own input sources; "
          "outputs open. P(state) = VDD x (I(VPWR) + I(VPB) + I(inputs at 1)) (VGND, VNB and inputs at "
          "0 V carry no power; the inputs' gate current is ~0 in the sky130 cards, 0.23 fW of clkinv_8's "
          "0.58 pW `A` state, and 0.14 nA into sg13g2_inv_8 in the PSP cards). Kirchhoff is checked per "
          "state (sum of every pin's current within 1 % + 1 fA). `gmin=1e-18` (the default 1e-12 S "
          "alone would put 1.8 pA across every junction, more than a whole off inverter), "
          "`abstol=1e-15 reltol=1e-6` (reasons measured in the deck).",
          "* **Liberty** (`ttw cell` writes it; `ttw/liberty/writer.py`): per state one `leakage_power` group, "
          "`when` in the kit's form (`!A&!B&C`), `related_pg_pin : \"VPWR\"`, value = P(VPWR) + P(VPB) "
          "(VPB is VPWR's related_bias_pin, tied to it by the well taps). `cell_leakage_power` = "
          f"**{RULE}** (the kit's rule too: its nor3_2 value is the plain mean of its 8 states). "
          "Why one group per state, not one per pg pin: OpenSTA 3.1 sums leakage per primary power pin "
          "and ignores a group related to the n-well pin VPB (measured: clkinv_8 reported 0.34 pW instead "
          "of 16.6 pW with separate VPB groups), while VPB is most of every hd cell's leakage (below). "
          "The per-pin split is in `states.csv` and the bar chart.",
          "* **Stacks** (`ttw/decks/stack_sweep.sp`, VDD swept 0.1 V to the domain's VDD as the first "
          "document does): per FO4 flavour a single off device (|Vds| = VDD, gate off) beside a two-stack "
          "of the same device (fo4_inv.sp W / L), both polarities; nor3_2's three-high pfet stack and "
          "o311ai_1's three-high nfet and pfet stacks inside the cell, all-off state beside the one-off "
          "states, the stack's rail-side devices moved onto an ammeter. X = I(single off) / I(stack) "
          "with the channel current at the rail (the document's Ids; for cells: mean over the one-off "
          "states). Vx computed from the fingerprint (`ttw.char.device` fit at the same corner, 25 C, the "
          "device's own W / L): the document's closed form Vx = Kds VDD / (1 + 2 Kds) (its approximation "
          "3.1b) and the model's exact series solution (`model_stack`).", ""]
    tt = [s for s in summ if s["pvt"] == "tt_025C_1v80"]
    if tt:
        L += ["## Per-state leakage against the kit (tt_025C_1v80)", "",
              "ratio = ours / kit, state by state (the kit's `when` matched by evaluating it on our vector).", "",
              "| cell | states | median ratio | worst ratio (state) | range | cell_leakage_power ours / kit |",
              "|---|---|---|---|---|---|"]
        for s in tt:
            L.append(f"| {_short_cell(s['cell'])} | {s['states']} | {s['median']:.3g} | {s['worst']:.3g} "
                     f"(`{s['worst_when']}`) | {s['min']:.3g} .. {s['max']:.3g} | {s['cell_ratio']:.3g} |")
        allr = np.array([c["ratio"] for c in cmp if c["pvt"] == "tt_025C_1v80"])
        L += ["", f"All {len(allr)} tt states: median ratio {np.median(allr):.3g}, worst "
              f"{allr[np.argmax(np.abs(np.log(allr)))]:.3g}, {np.mean((allr > 0.5) & (allr < 2)) * 100:.0f} % "
              f"within a factor 2, {np.mean((allr > 0.2) & (allr < 5)) * 100:.0f} % within a factor 5.", ""]
        vpb = [c["vpb_nw"] / c["ours_nw"] for c in cmp if c["pvt"] == "tt_025C_1v80" and c["ours_nw"] > 0]
        L += [f"Share of VPB in our per-state totals at tt: median {np.median(vpb) * 100:.0f} %, "
              f"max {np.max(vpb) * 100:.0f} %.", ""]
    L += list(why)
    others = [s for s in summ if s["pvt"] != "tt_025C_1v80"]
    if others:
        L += ["## The other shipped PVTs", "", "| pvt | cells | median of the per-cell medians | worst ratio (cell, state) |",
              "|---|---|---|---|"]
        for pv in dict.fromkeys(s["pvt"] for s in others):
            g = [s for s in others if s["pvt"] == pv]
            w = max(g, key=lambda s: abs(math.log(s["worst"])))
            L.append(f"| {pv} | {len(g)} | {np.median([s['median'] for s in g]):.3g} | {w['worst']:.3g} "
                     f"({_short_cell(w['cell'])}, `{w['worst_when']}`) |")
        L.append("")
    L += ["## Every PVT: cell_leakage_power (pW, mean over states)", "",
          f"{len(rows)} (cell, PVT) points over {len(pvts)} PVTs; all in `states.csv`.", ""]
    cells = list(dict.fromkeys(r["cell"] for r in rows))
    pv_list = list(dict.fromkeys(r["pvt"] for r in rows))
    val = {(r["cell"], r["pvt"]): r["leakage"]["cell_leakage_power"] * 1e3 for r in rows}
    L += ["| pvt | " + " | ".join(_short_cell(c) for c in cells) + " |", "|---|" + "---|" * len(cells)]
    for pv in pv_list:
        L.append(f"| {pv} | " + " | ".join(_fmt(val.get((c, pv))) for c in cells) + " |")
    L.append("")
    if sta:
        rel = sta["sta_leakage_w"] / sta["expected_w"] - 1
        L += ["## OpenSTA", "",
              f"`{sta['lib']}` ({len(sta['cells'])} cells, tt_025C_1v80, timing + leakage) read by OpenSTA "
              "with no warning; `report_power` of a netlist with one instance of each cell "
              f"(`ttw.flows.leakage.tiny_netlist`, no activity set): leakage **{sta['sta_leakage_w']:.4g} W**, "
              f"against the sum of our cell_leakage_power {sta['expected_w']:.4g} W ({rel * 100:+.2g} %: "
              "OpenSTA weighs each `when` by 1/2 per input, i.e. the same mean).", ""]
    if frows or crows:
        L += ["## Stacks", ""]
    if frows:
        L += ["Flavours, tt 25 C, at the highest and the lowest VDD of the sweep (X from the channel "
              "currents; X supply = from the supply-side currents, drain-to-well junction included):", "",
              "| flavour | pol | VDD | X sim | X supply | X model | Vx sim mV | Vx closed form mV | Vx model mV | n | Kds |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for f in dict.fromkeys(r["flavour"] for r in frows):
            for pol in ("nmos", "pmos"):
                g = sorted((r for r in frows if r["flavour"] == f and r["polarity"] == pol and r["corner"] == "tt"),
                           key=lambda r: r["vdd"])
                for r in (g[0], g[-1]):
                    xs = _xs(r)
                    L.append(f"| {f} | {pol} | {r['vdd']:.2f} | {xs} | {r['x_supply']:.3g} | {r['x_model']:.3g} | "
                             f"{r['vx'] * 1e3:.1f} | {r['vx_closed'] * 1e3:.1f} | {r['vx_model'] * 1e3:.1f} | "
                             f"{r['n']:.2f} | {r['kds']:.3f} |")
        L.append("")
        ok = [(f, pol, c) for f in dict.fromkeys(r["flavour"] for r in frows) for pol in ("nmos", "pmos")
              for c in dict.fromkeys(r["corner"] for r in frows)]
        grow = 0
        for f, pol, c in ok:
            g = sorted((r for r in frows if (r["flavour"], r["polarity"], r["corner"]) == (f, pol, c)),
                       key=lambda r: r["vdd"])
            x = [r["x"] for r in g if math.isfinite(r["x"])]
            grow += bool(len(x) >= 2 and x[-1] > x[0] and min(x) > 1)
        vx_err = [r["vx_model"] / r["vx"] - 1 for r in frows if r["corner"] == "tt" and r["vx"] > 1e-3]
        L += [f"X > 1 and larger at the top of the sweep than at 0.1 V in {grow} of {len(ok)} (flavour, "
              f"polarity, corner) curves. Vx model / simulated - 1 (tt, points with Vx > 1 mV): median "
              f"{np.median(vx_err) * 100:+.0f} %, range {min(vx_err) * 100:+.0f} .. {max(vx_err) * 100:+.0f} %.", ""]
    if crows:
        L += ["Cells, tt 25 C (X = mean one-off / all-off current of the stack; '>' = the all-off stack "
              f"current is below the ammeter floor {FLOOR:g} A, bound from the floor):", "",
              "| stack | VDD | I all off A | I one off A (mean) | X sim | X model | Vx1 sim / model mV | Vx2 sim / model mV |",
              "|---|---|---|---|---|---|---|---|"]
        for w in dict.fromkeys(r["what"] for r in crows):
            g = sorted((r for r in crows if r["what"] == w and r["corner"] == "tt"), key=lambda r: r["vdd"])
            for r in (g[0], g[len(g) // 2], g[-1]):
                xs = _xs(r)
                L.append(f"| {w} | {r['vdd']:.2f} | {r['i_stack']:.3g} | {r['i_single']:.3g} | {xs} | "
                         f"{r['x_model']:.3g} | {r['vx'] * 1e3:.2f} / {r['vx_model'] * 1e3:.2f} | "
                         f"{_fmt(r['vx2'] * 1e3, '{:.2f}')} / {_fmt(r['vx2_model'] * 1e3, '{:.2f}')} |")
        L.append("")
    L += ["## Reproduce", "", "    ttw leakage --matrix --sta -j 3 --out out/leakage   # this report, CSVs, PNGs",
          "    ttw cell --cells ... --pvt ...                     # Liberty with leakage_power (any PVT)",
          "    python3 -m pytest tests/test_leakage.py", "",
          "CSV files next to the report (out/leakage): states.csv (every state, every pg pin's current "
          "and power, every PVT), kit_states.csv / kit_summary.csv, stacks_flavours.csv / "
          "stacks_cells.csv (every VDD and corner).", ""]
    L += ["## Plots", ""] + [f"![{p.stem}]({p.name})" for p in pngs] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


# --------------------------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    p.description = ("Leakage power per input state of cells and FO4 flavour inverters (DC operating "
                     "point per state, every pg pin), compared with the kit's leakage_power; transistor "
                     "stacks: Vx and the stacking factor X against VDD, simulated and from the fitted "
                     "fingerprint. `ttw cell` writes the same leakage into its Liberty.")
    p.add_argument("--cells", nargs="+", default=DEFAULT_CELLS, metavar="CELL")
    p.add_argument("--flavours", nargs="+", default=list(fo4.FLAVOURS), choices=fo4.FLAVOURS)
    p.add_argument("--pvt", nargs="+", default=["tt_025C_1v80"], metavar="PVT",
                   help="PVT points (kit naming); 5 V flavour points need a 5 V supply")
    p.add_argument("--matrix", action="store_true",
                   help="every (cell, PVT) point of ttw/matrix.toml (corners x VDDs plus the kit's PVTs) "
                        "instead of --pvt")
    p.add_argument("--stack-corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    p.add_argument("--no-stacks", action="store_true", help="per-state leakage only")
    p.add_argument("--sta", action="store_true", help="also characterise the cells at tt (timing + leakage, "
                   "cached), read the merged Liberty in OpenSTA and report_power a one-instance-per-cell netlist")
    p.add_argument("--out", default=Path("out/leakage"), type=Path,
                   help="CSV, PNG and report.md go here (Liberty of --sta in OUT/lib/)")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=None, help="ngspice processes (default: cores)")
    p.add_argument("--pdk-root", default=None)


def run(args) -> int:
    kit = Kit.sky130(args.pdk_root)
    times = {}
    t0 = time.time()
    nl, _ = fo4.netlists_and_facts(kit, args.flavours)
    if args.matrix:
        from .matrix import DEFAULT_CONFIG, build, load_config
        m = build(kit, load_config(DEFAULT_CONFIG, kit), cells=args.cells, flavours=args.flavours)
        points = [(c, p) for c, p in m.points]
    else:
        pvts = [PVT.parse(s) for s in args.pvt]
        points = [(c, p) for p in pvts for c in args.cells if p.vdd < 2.5]
        points += [(fo4.cell_name(f), p) for p in pvts for f in args.flavours
                   if (p.vdd > 2.5) == (fo4.DOMAIN[f] == "5v")]
    if not points:
        raise TTWError("no (cell, PVT) point: hd cells and 1.8 V flavours need VDD < 2.5 V, the 5 V one more")
    rows = run_leakage(kit, points, netlists=nl, n_jobs=args.jobs)
    cmp = kit_comparison(kit, rows)
    summ = ratio_summary(cmp)
    times["per-state leakage"] = time.time() - t0
    out = Path(args.out)
    _write_csv(out / "states.csv", [
        {"pvt": r["pvt"], "cell": r["cell"], "when": s["when"], "total_nw": state_total(s),
         **{f"P_{g}_nw": v for g, v in s["pg_power"].items()}, **{f"I_{g}_A": v for g, v in s["current"].items()},
         "cell_leakage_power_nw": r["leakage"]["cell_leakage_power"]}
        for r in rows for s in r["leakage"]["states"]])
    if cmp:
        _write_csv(out / "kit_states.csv", cmp)
        _write_csv(out / "kit_summary.csv", summ)
    frows, crows = [], []
    if not args.no_stacks:
        t1 = time.time()
        frows = flavour_stacks(kit, args.flavours, args.stack_corners, n_jobs=args.jobs)
        crows = cell_stacks(kit, [c for c in args.cells if c in CELL_STACKS], args.stack_corners, n_jobs=args.jobs)
        _write_csv(out / "stacks_flavours.csv", frows)
        _write_csv(out / "stacks_cells.csv", crows)
        times["stacks"] = time.time() - t1
    sta = None
    if args.sta:
        t1 = time.time()
        sta = sta_check(kit, args.cells, args.flavours, out, n_jobs=args.jobs)
        times["OpenSTA check (characterisation incl.)"] = time.time() - t1
    pngs = []
    pv0 = "tt_025C_1v80" if any(r["pvt"] == "tt_025C_1v80" for r in rows) else rows[0]["pvt"]
    pngs.append(plot_states(rows, cmp, pv0, out / "leakage_states.png"))
    if frows:
        pngs.append(plot_x(frows, out / "leakage_x_flavours.png"))
        pngs.append(plot_vx(frows, out / "leakage_vx_flavours.png"))
    if crows:
        pngs.append(plot_x(crows, out / "leakage_x_cells.png"))
        pngs.append(plot_vx(crows, out / "leakage_vx_cells.png"))
    times["total"] = time.time() - t0
    why = why_text(kit, cmp, gidl_check(kit), rows)
    rep = write_report(out / "report.md", rows, cmp, summ, frows, crows, sta, pngs, times,
                       sorted({p.name for _, p in points}), why)
    for s in summ:
        if s["pvt"] == pv0:
            print(f"{s['pvt']:14s} {_short_cell(s['cell']):12s} ours/kit median {s['median']:7.3g}  worst "
                  f"{s['worst']:7.3g} ({s['worst_when']})")
    if sta:
        print(f"OpenSTA report_power leakage {sta['sta_leakage_w']:.4g} W (sum of cell_leakage_power "
              f"{sta['expected_w']:.4g} W)")
    print(f"{len(rows)} (cell, PVT) points, {len(frows) + len(crows)} stack rows -> {rep} "
          f"({times['total']:.0f} s)")
    return 0
