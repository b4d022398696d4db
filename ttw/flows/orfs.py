"""`python -m ttw.flows.orfs`: a design through OpenROAD-flow-scripts (Verilog to routed layout) with the
platform's Liberty replaced by ours, and the same flow on the kit's Liberty, reports side by side (issue 23).

ORFS is run as installed ($FLOW_HOME, default /opt/orfs/flow), untouched: `make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=... WORK_HOME=<run folder> LIB_FILES=<Liberty> NUM_CORES=N [VAR=VALUE ...] finish`, every
result, log and report in the run folder (under --out). LIB_FILES on make's command line overrides the
platform's own (sky130hd sets it with `=`); no corner variables are set (the platform's single-corner
mode), so ORFS reads that one file wherever it reads Liberty (synthesis, floorplan, resizer, CTS, route,
final report). The runs:
  ours   LIB_FILES = --ours (our merged Liberty of one PVT)
  kit    LIB_FILES = the kit's shipped Liberty of that PVT (--kit-lib; the file the bench compares with)
Tie cells: ORFS's synthesis maps every constant onto TIEHI/TIELO_CELL_AND_PORT (`hilomap`; then `check
-assert` fails on a tie cell that no Liberty declares: "Wire ... is used but has no driver") and its
floorplan looks the cell up in the Liberty (`repair_tie_fanout`, `get_lib_cell`). Where our Liberty has no
such cell (`ttw cell` does not characterise tie cells yet), the run is given a second Liberty written into
the run folder, tie_stub.lib: only the tie cells, their output pins and constant functions ("1" / "0")
and the area of the cell's LEF SIZE; no timing, no power, no value from any shipped Liberty. The report
says so (`--no-tie-stub` runs without it, and shows the failure).
Design: `gcd` (ORFS's own design config of the platform) or `dpath32` (tests/cases/dpath32.v, a config
and SDC written into the run folder, period --period). Flow variables for both runs alike: --var
NAME=VALUE (repeatable).

Compared (from the final report, 6_report.json, and the run's logs): worst setup / hold slack, TNS, the
clock period and whether it is met, standard-cell count and area, utilisation, power (internal, switching,
leakage, total), warnings the kit's run has not, elapsed time. Then each routed design (6_final.v, .sdc,
.spef) is timed again by OpenSTA with each library it links with (ttw/check/sta_routed.tcl): our layout
with ours and with the kit's Liberty is the same layout and parasitics under two libraries. Writes
OUT/orfs_<platform>_<design>[_<tag>].md and .json; a run that fails is an error naming its log, with the
flow's first error line.

Example:  python3 -m ttw.flows.orfs --platform sky130hd --design gcd --ours out/ours_hd/ours_tt.lib \\
            --out out/orfs
Not part of the test suite (minutes per run).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from string import Template

from ..check import design as D
from ..errors import TTWError
from ..kit import Kit

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
PLATFORM_KIT = {"sky130hd": ("sky130A", "tt_025C_1v80"), "ihp-sg13g2": ("ihp-sg13g2", "typ_1p20V_25C")}
#: the platform's TIEHI_CELL_AND_PORT / TIELO_CELL_AND_PORT (its config.mk), their constant, its cell LEF
PLATFORM_TIES = {
    "sky130hd": ([("sky130_fd_sc_hd__conb_1", "HI", "1"), ("sky130_fd_sc_hd__conb_1", "LO", "0")],
                 "lef/sky130_fd_sc_hd_merged.lef"),
    "ihp-sg13g2": ([("sg13g2_tiehi", "L_HI", "1"), ("sg13g2_tielo", "L_LO", "0")], "lef/sg13g2_stdcell.lef"),
}
OWN_DESIGNS = {"dpath32": {"verilog": ROOT / "tests" / "cases" / "dpath32.v", "top": "dpath32", "clock": "clk"}}
#: metrics read from the final report (ORFS names), in report order
METRICS = [
    ("finish__timing__setup__ws", "worst setup slack (ns)"),
    ("finish__timing__setup__tns", "setup TNS (ns)"),
    ("finish__timing__hold__ws", "worst hold slack (ns)"),
    ("finish__timing__drv__max_slew", "max slew violations"),
    ("finish__timing__drv__max_cap", "max cap violations"),
    ("finish__design__instance__count__stdcell", "std cells (taps included, fill not)"),
    ("finish__design__instance__count__class:tap_cell", "of which tap cells"),
    ("finish__design__instance__count__class:sequential_cell", "flip-flops"),
    ("finish__design__instance__count__class:timing_repair_buffer", "timing-repair buffers"),
    ("finish__design__instance__count__class:clock_buffer", "clock buffers"),
    ("finish__design__instance__area__stdcell", "std cell area (um^2)"),
    ("finish__design__core__area", "core area (um^2)"),
    ("finish__design__instance__utilization", "utilisation"),
    ("finish__power__internal__total", "internal power (W)"),
    ("finish__power__switching__total", "switching power (W)"),
    ("finish__power__leakage__total", "leakage power (W)"),
    ("finish__power__total", "total power (W)"),
]


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def design_config(platform: str, design: str, run: Path, period: float | None) -> Path:
    """The DESIGN_CONFIG of a run: ORFS's own for its designs, else one written into the run folder."""
    own = flow_home() / "designs" / platform / design / "config.mk"
    if design not in OWN_DESIGNS:
        if not own.exists():
            raise TTWError(f"ORFS has no design {design} for {platform} ({own})")
        return own
    if period is None:
        raise TTWError(f"design {design}: --period is required")
    d = OWN_DESIGNS[design]
    run.mkdir(parents=True, exist_ok=True)
    sdc = run / "constraint.sdc"
    sdc.write_text(Template((HERE / "orfs_constraint.sdc").read_text()).substitute(
        top=d["top"], clock_port=d["clock"], period=f"{period:g}", io_pct="0.2"))
    cfg = run / "config.mk"
    cfg.write_text("\n".join([
        f"# written by ttw/flows/orfs.py for {design} on {platform}",
        f"export DESIGN_NAME = {d['top']}",
        f"export DESIGN_NICKNAME = {design}",
        f"export PLATFORM = {platform}",
        f"export VERILOG_FILES = {d['verilog']}",
        f"export SDC_FILE = {sdc.resolve()}",
        "export CORE_UTILIZATION = 40",
        "export TNS_END_PERCENT = 100",
        ""]))
    return cfg


def lib_cells(lib: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', Path(lib).read_text(), re.M))


def tie_stub(platform: str, lib: Path, run: Path) -> Path | None:
    """tie_stub.lib in the run folder for the platform's tie cells missing from `lib` (None if none is)."""
    ties, lef = PLATFORM_TIES[platform]
    have = lib_cells(lib)
    missing: dict[str, list] = {}
    for cell, pin, value in ties:
        if cell not in have:
            missing.setdefault(cell, []).append((pin, value))
    if not missing:
        return None
    text = (flow_home() / "platforms" / platform / lef).read_text()
    head = Path(lib).read_text()[:20000]
    units = "\n".join(f"  {m.group(0).strip()}" for m in re.finditer(
        r"^\s*(time_unit|voltage_unit|current_unit|leakage_power_unit|pulling_resistance_unit)\s*:.*;|"
        r"^\s*capacitive_load_unit\s*\(.*\)\s*;", head, re.M))
    L = [f"/* ttw/flows/orfs.py: a stub of the tie cells {', '.join(missing)} that {Path(lib).name} lacks;",
         "   logic only: output pins and their constant functions, area = the LEF SIZE; no timing, no power */",
         "library (ttw_tie_stub) {", '  delay_model : "table_lookup";', units]
    for cell, pins in missing.items():
        m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.M | re.S)
        if not m:
            raise TTWError(f"tie cell {cell}: no SIZE in {lef}")
        L += [f'  cell ("{cell}") {{', f"    area : {float(m.group(1)) * float(m.group(2)):.6g};"]
        for pin, value in pins:
            L += [f'    pin ("{pin}") {{', "      direction : output;", f'      function : "{value}";', "    }"]
        L.append("  }")
    L.append("}")
    out = run / "tie_stub.lib"
    out.write_text("\n".join(L) + "\n")
    return out


def run_flow(platform: str, design: str, lib: Path, run: Path, cores: int = 2, variables: dict | None = None,
             period: float | None = None, timeout: float = 3600, stub: bool = True, reuse: bool = False) -> dict:
    """One ORFS run to `finish`; returns its metrics. A failure is a TTWError naming the log. With reuse, a
    run folder holding a finished run of the same command is read instead."""
    run = run.resolve()
    run.mkdir(parents=True, exist_ok=True)
    cfg = design_config(platform, design, run, period)
    libs = [Path(lib).resolve()]
    st = tie_stub(platform, lib, run) if stub else None
    if st:
        libs.append(st)
    args = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={cfg}", f"WORK_HOME={run}",
            f"LIB_FILES={' '.join(map(str, libs))}", f"NUM_CORES={cores}"]
    args += [f"{k}={v}" for k, v in (variables or {}).items()]
    args.append("finish")
    log = run / "make.log"
    done = run / "logs" / platform / design / "base" / "6_report.json"
    if reuse and done.exists() and log.exists() and log.read_text().startswith("$ " + " ".join(args) + "\n"):
        m = metrics(run, platform, design, cfg)
        m.update(wall_s=float((run / "ttw_wall_s.txt").read_text()), command=" ".join(args),
                 tie_stub=str(st) if st else None, libs=[str(x) for x in libs], reused=True)
        return m
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home()))
    t0 = time.time()
    with open(log, "w") as fh:
        fh.write("$ " + " ".join(args) + "\n")
        fh.flush()
        try:
            r = subprocess.run(args, cwd=run, env=env, stdout=fh, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise TTWError(f"ORFS {platform}/{design} on {lib}: timed out after {timeout:.0f} s ({log})") from None
    wall = time.time() - t0
    (run / "ttw_wall_s.txt").write_text(f"{wall:.1f}\n")
    if r.returncode != 0:
        text = log.read_text(errors="replace")
        first = next((ln.strip() for ln in text.splitlines() if re.search(r"\bERROR\b|\[ERROR|Error:", ln)),
                     text.strip().splitlines()[-1] if text.strip() else "no output")
        raise TTWError(f"ORFS {platform}/{design} on {lib}: exit {r.returncode}: {first} ({log})")
    m = metrics(run, platform, design, cfg)
    m["wall_s"] = wall
    m["command"] = " ".join(args)
    m["tie_stub"] = str(st) if st else None
    m["libs"] = [str(x) for x in libs]
    return m


def metrics(run: Path, platform: str, design: str, cfg: Path) -> dict:
    """The final report's metrics (6_report.json), the clock period (from the run's SDC), the run's
    Liberty warnings, and where its files are."""
    nick = design
    logs = run / "logs" / platform / nick / "base"
    rep = logs / "6_report.json"
    if not rep.exists():
        raise TTWError(f"ORFS run {run}: no {rep}")
    data = json.loads(rep.read_text())
    out = {k: data.get(k) for k, _ in METRICS}
    out["all"] = data
    sdc = run / "results" / platform / nick / "base" / "6_final.sdc"
    m = re.search(r"create_clock\s.*-period\s+([0-9.eE+-]+)", sdc.read_text()) if sdc.exists() else None
    out["period_ns"] = float(m.group(1)) if m else None
    out["period_met"] = (out["finish__timing__setup__ws"] is not None and out["finish__timing__setup__ws"] >= 0)
    warns = {}
    missing_cells: set = set()
    for f in sorted(logs.glob("*.log")):
        for ln in f.read_text(errors="replace").splitlines():
            if re.match(r"\[?WARNING", ln):
                key = re.sub(r"\s+", " ", ln.strip())[:160]
                m = re.match(r"\[WARNING STA-0122\] cell '([^']+)' not found", key)
                if m:       # a DONT_USE_CELLS name the Liberty does not hold: one line, the cells listed
                    missing_cells.add(m.group(1))
                    key = "[WARNING STA-0122] cell '<a DONT_USE_CELLS name>' not found."
                warns[key] = warns.get(key, 0) + 1
    out["warnings"] = warns
    out["dont_use_not_found"] = sorted(missing_cells)
    out["run"] = str(run)
    return out


def cross_time(platform: str, design: str, runs: dict) -> dict:
    """Each run's routed design timed by OpenSTA with each library it links with: our layout with ours and
    with the kit's, the kit's layout with the kit's (it holds cells ours lacks). Same layout and parasitics,
    another library. {"<layout> layout, <lib> Liberty": sta_routed(...)}."""
    out = {}
    top = OWN_DESIGNS[design]["top"] if design in OWN_DESIGNS else design
    for lay, lib_k in (("ours", "ours"), ("ours", "kit"), ("kit", "kit")):
        if lay not in runs or lib_k not in runs:
            continue
        res = Path(runs[lay]["run"]) / "results" / platform / design / "base"
        out[f"{lay} layout, {lib_k} Liberty"] = D.sta_routed(runs[lib_k]["libs"], res / "6_final.v", top,
                                                            res / "6_final.sdc", res / "6_final.spef")
    return out


def _fmt(v) -> str:
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def report(platform: str, design: str, runs: dict, libs: dict, variables: dict, cross: dict | None = None) -> str:
    L = [f"# ORFS {design} on {platform}: our Liberty against the kit's", "",
         "Same flow, same design config and variables, only LIB_FILES differs:", ""]
    for k, p in libs.items():
        L.append(f"- {k}: `{p}`")
    if variables:
        L.append(f"- flow variables (both runs): {' '.join(f'{k}={v}' for k, v in variables.items())}")
    L += ["", "| | " + " | ".join(runs) + " |", "|---|" + "---|" * len(runs)]
    L.append("| clock period (ns) | " + " | ".join(_fmt(r.get("period_ns")) for r in runs.values()) + " |")
    L.append("| period met | " + " | ".join(_fmt(r.get("period_met")) for r in runs.values()) + " |")
    for k, name in METRICS:
        L.append(f"| {name} | " + " | ".join(_fmt(r.get(k)) for r in runs.values()) + " |")
    L.append("| wall (s) | " + " | ".join(f"{r['wall_s']:.0f}" for r in runs.values()) + " |")
    for k, r in runs.items():
        if r.get("tie_stub"):
            L += ["", f"The {k} run was given, beside its Liberty, the tie-cell stub `{r['tie_stub']}` (logic only: "
                  "output pins, constant functions, LEF area; no timing or power): the Liberty has no tie cell."]
    if cross:
        L += ["", "The routed designs timed again by OpenSTA (ttw/check/sta_routed.tcl: 6_final.v, .sdc, .spef, "
              "propagated clock), each with the libraries it links with: the same layout and parasitics, another "
              "library (the kit's layout holds cells ours lacks):", "",
              "| | worst setup slack (ns) | setup TNS (ns) | worst hold slack (ns) | total power (W) | worst path |",
              "|---|---|---|---|---|---|"]
        for k, x in cross.items():
            L.append(f"| {k} | {x['setup']['slack']:.4f} | {x['setup']['tns']:.3f} | {x['hold']['slack']:.4f} | "
                     f"{x['power']['total']:.4g} | {x['setup']['start']} -> {x['setup']['end']} |")
        for k, x in cross.items():
            if x.get("spef_not_in_netlist"):
                L += ["", f"{k}: the SPEF names instances the netlist leaves out (physical-only masters ORFS's "
                      f"write_verilog drops, e.g. antenna diodes): {', '.join(x['spef_not_in_netlist'])}"]
    kit_w = set(runs["kit"].get("warnings", {})) if "kit" in runs else set()
    for k, r in runs.items():
        w = {t: n for t, n in r.get("warnings", {}).items() if k == "kit" or t not in kit_w}
        if k != "kit" and kit_w:
            k = f"{k} (those the kit run has not)"
        if w:
            L += ["", f"Warnings of the {k} run (distinct, count):", ""]
            L += [f"- {n} x `{t}`" for t, n in sorted(w.items(), key=lambda kv: -kv[1])[:15]]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ttw.flows.orfs", description=__doc__.split("\n\n")[0],
                                 epilog=__doc__.split("\n\n", 1)[1], formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--platform", choices=sorted(PLATFORM_KIT), default="sky130hd")
    ap.add_argument("--design", default="gcd", help="gcd (ORFS's) or dpath32 (ours) (default gcd)")
    ap.add_argument("--ours", type=Path, required=True, help="our merged Liberty")
    ap.add_argument("--kit-lib", type=Path, default=None, help="the kit's Liberty (default the kit's shipped "
                    "file of the platform's PVT: sky130hd tt_025C_1v80, ihp-sg13g2 typ_1p20V_25C)")
    ap.add_argument("--only", choices=("ours", "kit"), default=None, help="run only one of the two")
    ap.add_argument("--tag", default=None, help="a name for this Liberty of ours: its run folder and report "
                    "are <platform>_<design>_ours_<tag>, orfs_<platform>_<design>_<tag> (the kit's run is shared)")
    ap.add_argument("--reuse", action="store_true", help="a run folder that already holds a finished run "
                    "(its 6_report.json) is read, not run again")
    ap.add_argument("--period", type=float, default=None, help="clock period (ns) of dpath32")
    ap.add_argument("--var", action="append", default=[], metavar="NAME=VALUE",
                    help="an ORFS variable for both runs (repeatable)")
    ap.add_argument("--cores", type=int, default=2, help="NUM_CORES (default 2)")
    ap.add_argument("--no-tie-stub", action="store_true", help="no tie-cell stub beside a Liberty that lacks "
                    "the platform's tie cells (the flow then stops in synthesis)")
    ap.add_argument("--out", type=Path, default=Path("out/orfs"), help="output folder (default out/orfs)")
    a = ap.parse_args(argv)
    kit_name, pvt = PLATFORM_KIT[a.platform]
    kit_lib = a.kit_lib or Kit.open(kit_name).shipped_liberty(pvt)
    variables = dict(v.split("=", 1) for v in a.var)
    libs = {"ours": a.ours, "kit": kit_lib}
    if a.only:
        libs = {a.only: libs[a.only]}
    runs = {}
    for k, lib in libs.items():
        run = a.out / (f"{a.platform}_{a.design}_{k}" + (f"_{a.tag}" if a.tag and k == "ours" else ""))
        print(f"ORFS {a.platform} {a.design} with {k} ({lib}) in {run} ...", flush=True)
        runs[k] = run_flow(a.platform, a.design, Path(lib), run, a.cores, variables, a.period,
                           stub=not a.no_tie_stub, reuse=a.reuse)
        r = runs[k]
        print(f"  {k}: ws {_fmt(r['finish__timing__setup__ws'])} ns, cells "
              f"{_fmt(r['finish__design__instance__count__stdcell'])}, area "
              f"{_fmt(r['finish__design__instance__area__stdcell'])}, power {_fmt(r['finish__power__total'])} W, "
              f"{r['wall_s']:.0f} s", flush=True)
    cross = cross_time(a.platform, a.design, runs) if len(runs) == 2 else None
    if cross:
        for k, x in cross.items():
            print(f"  {k}: ws {x['setup']['slack']:.4f} ns, tns {x['setup']['tns']:.3f}, power "
                  f"{x['power']['total']:.4g} W")
    name = f"orfs_{a.platform}_{a.design}" + (f"_{a.tag}" if a.tag else "") + (f"_{a.only}" if a.only else "")
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / f"{name}.json").write_text(json.dumps(
        {"libs": {k: str(v) for k, v in libs.items()}, "variables": variables,
         "runs": {k: {kk: vv for kk, vv in r.items() if kk != "all"} for k, r in runs.items()},
         "cross": {k: {kk: vv for kk, vv in x.items() if kk != "log"} for k, x in (cross or {}).items()}}, indent=1))
    (a.out / f"{name}.md").write_text(report(a.platform, a.design, runs, {k: str(v) for k, v in libs.items()},
                                             variables, cross))
    print(f"report {a.out / (name + '.md')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TTWError as e:
        print(f"ttw.flows.orfs: error: {e}", file=sys.stderr)
        sys.exit(2)
