"""`python -m ttw.flows.design`: a real design on our library against the kit's (issue 23): Yosys synthesis
onto each library, OpenSTA timing of the same netlist with both, side by side.

Given a merged Liberty of ours (`--ours`, e.g. from `ttw cell` + `python -m ttw.liberty merge`) and the
kit's shipped Liberty of the same PVT (`--kit-lib`, default the kit's own file), it
  1. synthesises the design (default tests/cases/dpath32.v, a 32-bit datapath of ~3000 cells) with Yosys
     (ttw/check/yosys_design.tcl: `synth -flatten`, `dfflibmap -liberty`, `abc -liberty` with
     ttw/check/abc_design.script: delay-oriented mapping to the clock period, buffering, sizing) onto ours
     and, separately, onto the kit's Liberty (both with the same `--dont-use` patterns);
  2. times with OpenSTA (ttw/check/sta_slacks.tcl; ideal clock of `--period`, inputs at 0 with a 50 ps
     transition, outputs required at 0 with 5 fF, no wires):
       A  the netlist mapped to ours, timed with ours;
       B  the same netlist timed with the kit's Liberty (and A's worst path timed again with it, stage
          by stage: which cells' arcs make the difference);
       C  the netlist mapped to the kit, timed with the kit's Liberty (what the kit alone gives);
       D  with `--candidate LIB`: the netlist of A timed with a candidate of ours (e.g. one arc shifted by
          `ttw fault`): how far the worst slack moves, on which stage;
  3. writes OUT/report.md (what was compared with what, cells, area, worst slack and arrival, the minimum
     period = period - worst slack, hold, report_power at default activity, the endpoint-slack
     distributions side by side and their per-endpoint differences, the worst path stage by stage),
     OUT/summary.json and OUT/slacks.png (endpoint-slack histograms).

Every figure comes from the two Liberty files given and the tools; nothing is characterised here.
Example (sky130A, our merged tt library):
  python3 -m ttw.flows.design --kit sky130A --ours out/ours_hd/ours_tt.lib --period 8 --out out/design/hd
"""
from __future__ import annotations

import argparse
import json
import statistics
import sys
import time
from pathlib import Path

from ..check import design as D
from ..errors import TTWError
from ..kit import Kit

ROOT = Path(__file__).resolve().parents[2]
#: a stage delay or endpoint slack counts as moved beyond this (ns): ttw diff's time floor (0.1 ps); a
#: Liberty file re-written by `ttw fault` moves untouched values by ~1 fs (printed digits)
MOVE_NS = 1e-4
CASE = ROOT / "tests" / "cases" / "dpath32.v"
#: per kit: cell-name patterns neither synthesis may use, the cell driving ABC's inputs (both libraries
#: must hold it). sky130: lpflow cells are for multi-power domains (abc would pick them), as ORFS says.
KIT_DEFAULTS = {
    "sky130A": {"dont_use": ["*lpflow*", "*probe*"], "driver": "sky130_fd_sc_hd__buf_1"},
    "ihp-sg13g2": {"dont_use": ["*sighold*", "*lgcp*"], "driver": "sg13g2_buf_1"},
}


def _stages(points: list, edges: dict | None = None) -> list[dict]:
    """Stage delays of a path from its points [(pin, arrival, cell)]: the start (clock-to-output of the
    launching flop, or the input's arrival), then one stage per instance (input pin -> output pin), with
    the output's edge (rise | fall) where `edges` gives it."""
    edges = edges or {}
    out = [{"inst": points[0][0].rsplit("/", 1)[0], "cell": points[0][2], "arc": points[0][0],
            "delay": points[0][1], "edge": edges.get(points[0][0])}]
    for (p_in, a_in, c_in), (p_out, a_out, c_out) in zip(points[1::2], points[2::2]):
        inst = p_in.rsplit("/", 1)[0]
        if p_out.rsplit("/", 1)[0] != inst:
            raise TTWError(f"path points {p_in} -> {p_out}: not one instance")
        out.append({"inst": inst, "cell": c_in, "arc": f"{p_in.rsplit('/', 1)[-1]}->{p_out.rsplit('/', 1)[-1]}",
                    "delay": a_out - a_in, "edge": edges.get(p_out)})
    return out


def _q(xs, f):
    xs = sorted(xs)
    k = min(len(xs) - 1, max(0, round(f * (len(xs) - 1))))
    return xs[k]


def _dist(xs) -> dict:
    return {"n": len(xs), "min": min(xs), "p05": _q(xs, 0.05), "median": statistics.median(xs),
            "p95": _q(xs, 0.95), "max": max(xs), "mean": statistics.fmean(xs)}


def kit_errors(csv_path: Path) -> dict:
    """{(cell, pin, related_pin, table): (signed median, median |err|)} of a `ttw compare-kit` CSV (default
    arcs: its rows)."""
    import csv
    out = {}
    with open(csv_path) as fh:
        for r in csv.DictReader(fh):
            try:
                out[(r["cell"], r["pin"], r["related_pin"], r["table"])] = (
                    float(r["median_signed_rel_err"]), float(r["median_rel_err"]), r["timing_type"])
            except (KeyError, ValueError):
                continue
    if not out:
        raise TTWError(f"{csv_path}: no rows of a ttw compare-kit CSV")
    return out


def _kit_error(errs: dict, stage: dict):
    """The compare-kit figures of the table a path stage used (cell_rise / cell_fall of its arc)."""
    if not stage.get("edge"):
        return None
    table = f"cell_{stage['edge']}"
    if "->" in stage["arc"]:
        rel, pin = stage["arc"].split("->")
        return errs.get((stage["cell"], pin, rel, table))
    pin = stage["arc"].rsplit("/", 1)[-1]          # the launching flop: its clock-to-output arc
    hits = [v for (c, p, r, t), v in errs.items() if c == stage["cell"] and p == pin and t == table
            and v[2] in ("rising_edge", "falling_edge")]
    return hits[0] if len(hits) == 1 else None


def compare(ours: Path, kit_lib: Path, out: Path, verilog: Path, top: str, clock: str, period: float,
            dont_use, driver: str, candidate: Path | None = None, kit_error_csv: Path | None = None) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    for f in (ours, kit_lib, verilog) + ((candidate,) if candidate else ()):
        if not Path(f).exists():
            raise TTWError(f"not found: {f}")
    res: dict = {"ours": str(ours), "kit": str(kit_lib), "candidate": str(candidate) if candidate else None,
                 "design": str(verilog), "top": top, "period_ns": period, "dont_use": list(dont_use),
                 "driver": driver}
    area_o, area_k = D.areas(ours), D.areas(kit_lib)
    t0 = time.time()
    m_o, m_k = out / f"{top}_ours.v", out / f"{top}_kit.v"
    cnt_o = D.synth(ours, verilog, top, m_o, period * 1e3, driver, dont_use=dont_use)
    cnt_k = D.synth(kit_lib, verilog, top, m_k, period * 1e3, driver, dont_use=dont_use)
    res["synth_s"] = time.time() - t0
    res["cells"] = {"ours": cnt_o, "kit": cnt_k}
    res["area"] = {"ours_netlist_ours_lib": D.area_of(cnt_o, area_o, "ours"),
                   "ours_netlist_kit_lib": D.area_of(cnt_o, area_k, "kit on our netlist"),
                   "kit_netlist_kit_lib": D.area_of(cnt_k, area_k, "kit")}
    t0 = time.time()
    a = D.sta_slacks(ours, m_o, top, clock, period)
    # A's worst path, every point with its edge: timed again with each other library on the same edges
    through = [(p, a["edges"].get(p)) for p, _, _ in a["points"]]
    b = D.sta_slacks(kit_lib, m_o, top, clock, period, through=through, workdir=out)
    c = D.sta_slacks(kit_lib, m_k, top, clock, period)
    d = D.sta_slacks(candidate, m_o, top, clock, period, through=through, workdir=out) if candidate else None
    res["sta_s"] = time.time() - t0
    runs = {"A": a, "B": b, "C": c} | ({"D": d} if d else {})
    for k, r in runs.items():
        (out / f"sta_{k}.log").write_text(r["log"])
    res["runs"] = {k: {"setup": r["setup"], "hold": r["hold"], "min_period": period - r["setup"]["slack"],
                       "power": r["power"], "endpoints": _dist(list(r["endpoints"].values())),
                       "unconstrained": len(r["unconstrained"])} for k, r in runs.items()}
    common = sorted(set(a["endpoints"]) & set(b["endpoints"]))
    diff = [b["endpoints"][p] - a["endpoints"][p] for p in common]
    res["endpoint_diff_B_minus_A"] = _dist(diff)
    res["endpoint_diff_B_minus_A"]["worst"] = sorted(
        ((b["endpoints"][p] - a["endpoints"][p], p) for p in common), key=lambda x: -abs(x[0]))[:5]
    sa, sb = _stages(a["points"], a["edges"]), _stages(b["through"]["points"])
    if [x["arc"] for x in sa] != [y["arc"] for y in sb]:
        raise TTWError("the kit's timing of A's worst path went through other pins")
    res["path"] = [dict(x, kit=y["delay"]) for x, y in zip(sa, sb)]
    if kit_error_csv:
        errs = kit_errors(kit_error_csv)
        res["kit_error_csv"] = str(kit_error_csv)
        for st in res["path"]:
            e = _kit_error(errs, st)
            st["table_signed_median"] = e[0] if e else None
    res["path_kit_slack"], res["path_kit_arrival"] = b["through"]["slack"], b["through"]["arrival"]
    by_cell: dict = {}
    for s in res["path"]:
        e = by_cell.setdefault(s["cell"], {"n": 0, "ours": 0.0, "kit": 0.0})
        e["n"] += 1
        e["ours"] += s["delay"]
        e["kit"] += s["kit"]
    res["path_by_cell"] = by_cell
    # the input pin capacitances of the path's cells, ours against the kit's (the loads every stage sees)
    pc_o, pc_k = D.pin_caps(ours, set(by_cell)), D.pin_caps(kit_lib, set(by_cell))
    for c, e in by_cell.items():
        r_ = [pc_o[k] / pc_k[k] - 1 for k in pc_o if k[0] == c and k in pc_k and pc_k[k] > 0]
        e["pin_cap_median"] = statistics.median(r_) if r_ else None
    if d:
        sd = _stages(d["through"]["points"])
        res["candidate_path"] = [dict(x, cand=y["delay"]) for x, y in zip(sa, sd)]
        res["candidate_moved"] = [dict(x, cand=y["delay"]) for x, y in zip(sa, sd)
                                  if abs(y["delay"] - x["delay"]) > MOVE_NS]
        common_d = sorted(set(a["endpoints"]) & set(d["endpoints"]))
        moved = [(d["endpoints"][p] - a["endpoints"][p], p) for p in common_d
                 if abs(d["endpoints"][p] - a["endpoints"][p]) > MOVE_NS]
        res["candidate_endpoints_moved"] = len(moved)
        res["candidate_worst_moves"] = sorted(moved, key=lambda x: -abs(x[0]))[:5]
    (out / "summary.json").write_text(json.dumps(res, indent=1))
    _plot(out / "slacks.png", {k: list(r["endpoints"].values()) for k, r in runs.items()}, diff, period)
    (out / "report.md").write_text(report(res))
    return res


LABELS = {"A": "our netlist, our Liberty", "B": "our netlist, kit's Liberty",
          "C": "kit's netlist, kit's Liberty", "D": "our netlist, candidate Liberty"}


def _plot(path: Path, slacks: dict, diff: list, period: float) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(11, 4))
    lo = min(min(v) for v in slacks.values())
    hi = max(max(v) for v in slacks.values())
    bins = [lo + (hi - lo) * k / 40 for k in range(41)]
    for k, v in slacks.items():
        ax.hist(v, bins=bins, histtype="step", label=f"{k}: {LABELS[k]}", linewidth=1.5)
    ax.set_xlabel(f"endpoint setup slack (ns), period {period:g} ns")
    ax.set_ylabel("endpoints")
    ax.legend(fontsize=8)
    bx.hist([1e3 * x for x in diff], bins=40)
    bx.set_xlabel("slack B - A per endpoint (ps): kit's Liberty minus ours, same netlist")
    bx.set_ylabel("endpoints")
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def _short(cell: str) -> str:
    return cell.split("__")[-1] if "__" in cell else cell


def report(res: dict) -> str:
    P = res["period_ns"]
    r = res["runs"]
    L = [f"# {res['top']}: our Liberty against the kit's, synthesis and OpenSTA", "",
         f"- design: `{res['design']}` (top `{res['top']}`), clock period {P:g} ns (ideal clock; inputs at 0 "
         "with 50 ps, outputs required at 0 with 5 fF; no wires)",
         f"- ours: `{res['ours']}`", f"- kit: `{res['kit']}`"]
    if res["candidate"]:
        L.append(f"- candidate: `{res['candidate']}`")
    L += [f"- synthesis: yosys `synth -flatten`, `dfflibmap -liberty`, `abc -liberty` (abc_design.script, -D "
          f"{1e3 * P:g} ps, driver {res['driver']}), dont_use {' '.join(res['dont_use'])}", "",
          "| | netlist | Liberty | cells | area (um^2) | worst setup slack (ns) | worst arrival (ns) | "
          "min period (ns) | worst hold slack (ns) | power (mW, default activity) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    n_o, n_k = sum(res["cells"]["ours"].values()), sum(res["cells"]["kit"].values())
    rows = [("A", "ours", "ours", n_o, res["area"]["ours_netlist_ours_lib"]),
            ("B", "ours", "kit", n_o, res["area"]["ours_netlist_kit_lib"]),
            ("C", "kit", "kit", n_k, res["area"]["kit_netlist_kit_lib"])]
    if "D" in r:
        rows.append(("D", "ours", "candidate", n_o, res["area"]["ours_netlist_ours_lib"]))
    for k, net, lib, n, area in rows:
        x = r[k]
        L.append(f"| {k} | {net} | {lib} | {n} | {area:.1f} | {x['setup']['slack']:.4f} | "
                 f"{x['setup']['arrival']:.4f} | {x['min_period']:.4f} | {x['hold']['slack']:.4f} | "
                 f"{1e3 * x['power']['total']:.4f} |")
    L += ["", "Worst paths (start -> end): " + "; ".join(
        f"{k} {r[k]['setup']['start']} -> {r[k]['setup']['end']}" for k, *_ in rows), ""]
    L += ["## Endpoint setup slacks (ns)", "",
          "| | endpoints | min | 5 % | median | 95 % | max | unconstrained |", "|---|---|---|---|---|---|---|---|"]
    for k, *_ in rows:
        e = r[k]["endpoints"]
        L.append(f"| {k} {LABELS[k]} | {e['n']} | {e['min']:.4f} | {e['p05']:.4f} | {e['median']:.4f} | "
                 f"{e['p95']:.4f} | {e['max']:.4f} | {r[k]['unconstrained']} |")
    e = res["endpoint_diff_B_minus_A"]
    L += ["", f"Same netlist, per endpoint, slack with the kit's Liberty minus slack with ours (B - A, ps): "
          f"median {1e3 * e['median']:+.1f}, mean {1e3 * e['mean']:+.1f}, 5 % {1e3 * e['p05']:+.1f}, 95 % "
          f"{1e3 * e['p95']:+.1f}, min {1e3 * e['min']:+.1f}, max {1e3 * e['max']:+.1f} over {e['n']} endpoints "
          "(positive: ours is slower). Largest: " + ", ".join(f"{p} {1e3 * v:+.1f}" for v, p in e["worst"]),
          "", "![endpoint slacks](slacks.png)", ""]
    L += ["## A's worst path, stage by stage, with ours and with the kit's Liberty", "",
          f"Same netlist, same path (forced through the same pins on the same edges); slack A {r['A']['setup']['slack']:.4f} ns, "
          f"with the kit's {res['path_kit_slack']:.4f} ns.", "",
          "| stage | cell | arc | output edge | ours (ps) | kit (ps) | ours - kit (ps) | ours / kit - 1 | "
          "that table vs the kit's, signed median (compare-kit) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for s in res["path"]:
        rel = f"{100 * (s['delay'] / s['kit'] - 1):+.1f} %" if s["kit"] else "-"
        ke = s.get("table_signed_median")
        ke = f"{100 * ke:+.1f} %" if ke is not None else "-"
        L.append(f"| {s['inst']} | {_short(s['cell'])} | {s['arc']} | {s['edge'] or '-'} | {1e3 * s['delay']:.1f} | "
                 f"{1e3 * s['kit']:.1f} | "
                 f"{1e3 * (s['delay'] - s['kit']):+.1f} | {rel} | {ke} |")
    L += ["", "By cell along that path (each stage's load is the input pins it drives: their capacitance is "
          "ours or the kit's too):", "",
          "| cell | stages | ours (ps) | kit (ps) | ours - kit (ps) | input pin capacitance, ours / kit - 1 (median of pins) |",
          "|---|---|---|---|---|---|"]
    for c, v in sorted(res["path_by_cell"].items(), key=lambda kv: -abs(kv[1]["ours"] - kv[1]["kit"])):
        pc = v.get("pin_cap_median")
        L.append(f"| {_short(c)} | {v['n']} | {1e3 * v['ours']:.1f} | {1e3 * v['kit']:.1f} | "
                 f"{1e3 * (v['ours'] - v['kit']):+.1f} | {f'{100 * pc:+.1f} %' if pc is not None else '-'} |")
    if "D" in r:
        L += ["", "## Candidate (D) against ours (A), same netlist", "",
              f"Worst setup slack {r['A']['setup']['slack']:.4f} -> {r['D']['setup']['slack']:.4f} ns "
              f"({1e3 * (r['D']['setup']['slack'] - r['A']['setup']['slack']):+.2f} ps); endpoints whose slack "
              f"moved by more than {1e3 * MOVE_NS:g} ps: {res['candidate_endpoints_moved']}; largest: "
              + ", ".join(f"{p} {1e3 * v:+.2f} ps" for v, p in res["candidate_worst_moves"]), "",
              f"Stages of A's worst path whose delay moved by more than {1e3 * MOVE_NS:g} ps:", "",
              "| stage | cell | arc | ours (ps) | candidate (ps) | change |", "|---|---|---|---|---|---|"]
        for s in res["candidate_moved"]:
            L.append(f"| {s['inst']} | {_short(s['cell'])} | {s['arc']} | {1e3 * s['delay']:.2f} | "
                     f"{1e3 * s['cand']:.2f} | {100 * (s['cand'] / s['delay'] - 1):+.2f} % |")
    L += ["", "## Cells used", "", "| cell | ours | kit |", "|---|---|---|"]
    for c in sorted(set(res["cells"]["ours"]) | set(res["cells"]["kit"])):
        L.append(f"| {_short(c)} | {res['cells']['ours'].get(c, '')} | {res['cells']['kit'].get(c, '')} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ttw.flows.design", description=__doc__.split("\n\n")[0],
                                 epilog=__doc__.split("\n\n", 1)[1], formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--kit", default="sky130A", help="sky130A or ihp-sg13g2 (default sky130A)")
    ap.add_argument("--ours", type=Path, required=True, help="our merged Liberty (one PVT)")
    ap.add_argument("--kit-lib", type=Path, default=None,
                    help="the kit's Liberty (default the kit's shipped file of --pvt)")
    ap.add_argument("--pvt", default=None, help="PVT of both files (default the kit's typical point)")
    ap.add_argument("--candidate", type=Path, default=None,
                    help="a candidate Liberty of ours: our netlist timed with it too (regression at design level)")
    ap.add_argument("--verilog", type=Path, default=CASE, help=f"design (default {CASE.relative_to(ROOT)})")
    ap.add_argument("--top", default="dpath32", help="top module (default dpath32)")
    ap.add_argument("--clock", default="clk", help="clock port (default clk)")
    ap.add_argument("--period", type=float, required=True, help="clock period, ns (also ABC's delay target)")
    ap.add_argument("--dont-use", nargs="*", default=None,
                    help="cell-name patterns neither synthesis may use (default per kit: "
                         + "; ".join(f"{k}: {' '.join(v['dont_use'])}" for k, v in KIT_DEFAULTS.items()) + ")")
    ap.add_argument("--driver", default=None, help="cell driving ABC's inputs (default per kit: "
                    + "; ".join(f"{k}: {v['driver']}" for k, v in KIT_DEFAULTS.items()) + ")")
    ap.add_argument("--kit-error", type=Path, default=None, metavar="CSV",
                    help="a `ttw compare-kit` CSV of our cells: the worst-path table gets each stage's table's "
                         "signed median error against the kit's (the per-cell error that explains the stage)")
    ap.add_argument("--out", type=Path, default=None, help="output folder (default out/design/<kit>/<top>)")
    a = ap.parse_args(argv)
    kit = Kit.open(a.kit)
    dflt = KIT_DEFAULTS[kit.name]
    kit_lib = a.kit_lib or kit.shipped_liberty(a.pvt or kit.ref_pvt)
    out = a.out or Path("out/design") / kit.name / a.top
    t0 = time.time()
    res = compare(a.ours, kit_lib, out, a.verilog, a.top, a.clock, a.period,
                  dflt["dont_use"] if a.dont_use is None else a.dont_use, a.driver or dflt["driver"], a.candidate,
                  a.kit_error)
    r = res["runs"]
    for k in r:
        print(f"{k} ({LABELS[k]}): worst setup slack {r[k]['setup']['slack']:.4f} ns, min period "
              f"{r[k]['min_period']:.4f} ns, hold {r[k]['hold']['slack']:.4f} ns")
    print(f"cells ours {sum(res['cells']['ours'].values())}, kit {sum(res['cells']['kit'].values())}; "
          f"wall {time.time() - t0:.0f} s; report {out / 'report.md'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TTWError as e:
        print(f"ttw.flows.design: error: {e}", file=sys.stderr)
        sys.exit(2)
