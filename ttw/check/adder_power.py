"""End-to-end power (issue 21): OpenSTA report_power of a mapped adder against the transistor-level
ngspice run of the same netlist and the same input vector sequence; and energy per addition from STA
beside `ttw energy`'s transistor-level figure.

    python -m ttw.check.adder_power --pvt tt_025C_1v80 --period 2 [--energy [NETLIST ...]]
                                    [--cells and2_1 ...] [--liberty-dir DIR] [--grid kit|superset]
                                    [--out out/e2e] [-j 2]

0. Liberty. Our cells (CELLS, plus --cells) characterised with internal power at the PVT into
   OUT/char_<grid>/lib/<pvt>/ where missing (or --liberty-dir), merged into one library.
1. Mapping. `tests/cases/add4.v` (a + b + cin -> {cout, s}, 4 bits; the function of ttw energy's
   ripple4_fa) is mapped by Yosys (ttw.check.yosys_synth: abc -liberty) onto that library's cells only.
2. Sequence. The vectors of `tests/cases/add4_vectors.txt` (one "a b cin" per line, the first the initial
   state), each held `period` ns. Window: from the first change to period x (vectors - 1) after it.
3. ngspice (the reference; ttw/decks/power_e2e.sp). The mapped netlist from the kit's cell netlists, as
   `ttw energy` builds its decks (ttw.char.energy): every primary input driven by an hd inv_1 on a separate
   supply (same VDD) from an ideal PWL ramp (20-80 % = RAMP_SLEW_NS), every output loaded by an hd inv_1
   on that supply. Counted: the adder's own supply (all its cells' VPWR and VPB) over the window, so its
   cells' internal energy, the charge of its internal nets and outputs (the load inverters' gates among
   them) and its leakage; not counted: the drivers' and loads' supply (the charge of the adder's input
   pins comes from the drivers). Average power = VDD x charge / window. Every output is checked at the
   end of every vector. The deck's .control block also counts each net's crossings of VDD/2 and its time
   above it (a SAIF of the ngspice run's own activity).
4. Activities, each read by OpenSTA for the same sequence and window:
   - "timed" (the judged one): a VCD from iverilog of the mapped netlist with Verilog models written from
     our Liberty's `function`s (a specify path per input pin) and the SDF that OpenSTA writes from our
     Liberty for this netlist (simple_sdf: what iverilog reads), so glitches appear where delays make them;
   - "zero-delay": the same models with no SDF (no glitch: one transition per logic change);
   - "spice-activity": the SAIF of the ngspice run (separates the tables from the activity).
5. OpenSTA (sta_power_vcd.tcl). set_driving_cell inv_1 (our Liberty; input transition RAMP_SLEW_NS) on
   every input, set_load = our inv_1's A capacitance on every output, a virtual clock (read_vcd wants one),
   read_vcd / read_saif, then report_power: internal + switching + leakage of the adder's instances
   (OpenSTA has no instance for the driver, so the input nets' switching power is not in its total, as it
   is not in ngspice's).
6. --energy: energy_per_addition() per structural netlist (ttw energy's eight additions at this VDD).
Figures: reports/power_tt.md (section D), reports/energy.md.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from ..errors import TTWError
from ..kit import Kit
from ..kit.pvt import PVT
from ..liberty.reader import read_library
from ..run.pool import Job, jobs_arg, run_jobs
from . import HERE, _clean, _run, _tool, yosys_synth

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
DESIGN = CASES / "add4.v"
VECTORS = CASES / "add4_vectors.txt"
DRIVER = "sky130_fd_sc_hd__inv_1"     # ttw.char.energy's input driver and output load
KINDS = ("timed", "zero-delay", "spice-activity")   # the activity sources, in the order reported
RAMP_SLEW_NS = 0.06                   # 20-80 % of the ideal PWL ramp into each driver (full swing 0.1 ns)


# --------------------------------------------------------------------------------------------- inputs
def read_vectors(path: Path, width: int = 4) -> list[tuple[int, int, int]]:
    """(a, b, cin) per line ('#' comments); the first line is the initial state."""
    out = []
    for k, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            a, b, c = (int(x, 0) for x in line.split())
        except ValueError:
            raise TTWError(f"{path}:{k}: want 'a b cin' (integers), got '{line}'") from None
        if not (0 <= a < 2 ** width and 0 <= b < 2 ** width and c in (0, 1)):
            raise TTWError(f"{path}:{k}: a, b must be {width}-bit and cin 0 or 1: '{line}'")
        out.append((a, b, c))
    if len(out) < 2:
        raise TTWError(f"{path}: fewer than two vectors")
    return out


# --------------------------------------------------------------------------------------------- Verilog
def _vexpr(func: str, cell: str) -> str:
    """A Liberty function string as a Verilog expression (! ' * + juxtaposition)."""
    if not re.fullmatch(r"[\w\s!'*&+|^()]+", func):
        raise TTWError(f"{cell}: function '{func}' has characters the Verilog model writer does not know")
    f = re.sub(r"(\w+|\))\s*'", r"(!\1)", func)
    f = re.sub(r"(\w|\))\s+(?=[\w(!])", r"\1 & ", f.strip())
    return f.replace("!", "~").replace("*", "&").replace("+", "|")


def verilog_models(liberty: Path) -> str:
    """One module per cell of our Liberty: its outputs as continuous assignments of the `function`,
    one specify path (in => out) per input and output, so that SDF IOPATH delays annotate it."""
    lib = read_library(liberty)
    L = [f"// ttw.check.adder_power: models from the functions of {Path(liberty).name}", "`timescale 1ps/1ps"]
    for c in lib.cells:
        ins, outs = c.inputs(), c.outputs()
        L.append(f"module {c.name} ({', '.join(ins + outs)});")
        L += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
        for o in outs:
            f = c.pins[o].function
            if not f or c.pins[o].three_state:
                raise TTWError(f"{c.name} {o}: the model writer handles combinational outputs only")
            L.append(f"  assign {o} = {_vexpr(f, c.name)};")
        L.append("  specify")
        L += [f"    ({i} => {o}) = (0, 0);" for o in outs for i in ins]
        L += ["  endspecify", "endmodule"]
    return "\n".join(L) + "\n"


def testbench(top: str, vectors, period_ps: int, vcd: Path, sdf: Path | None, width: int = 4) -> str:
    """Apply vectors[0] at 0, dump from t0 = period, vector k (k >= 1) at t0 + (k - 1) x period, end at
    t0 + (len - 1) x period (a tb-level marker toggles there, so the VCD's last time is the window's end)."""
    t0 = period_ps
    L = ["`timescale 1ps/1ps", "module ttw_tb;", f"  reg [{width - 1}:0] a, b;", "  reg cin, mark;",
         f"  wire [{width - 1}:0] s;", "  wire cout;",
         f"  {top} dut (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));", "  initial begin"]
    if sdf:
        L.append(f'    $sdf_annotate("{sdf}", dut);')
    a, b, c = vectors[0]
    L += [f"    a = {a}; b = {b}; cin = {c}; mark = 0;", f"    #{t0};",
          f'    $dumpfile("{vcd}");', "    $dumpvars(0, ttw_tb);"]
    for k, (a, b, c) in enumerate(vectors[1:]):
        L.append(f"    {'#0' if k == 0 else f'#{period_ps}'} a = {a}; b = {b}; cin = {c};")
    L += [f"    #{period_ps} mark = 1;", "    #0 $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def simulate(models: str, mapped: Path, tb: str, work: Path) -> Path:
    """iverilog -gspecify + vvp; returns the VCD. Any warning of either is an error."""
    work = work.resolve()
    mapped = Path(mapped).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "models.v").write_text(models)
    (work / "tb.v").write_text(tb)
    exe = work / "tb.vvp"
    for cmd in ([_tool("iverilog"), "-gspecify", "-o", str(exe), str(work / "tb.v"), str(mapped), str(work / "models.v")],
                [_tool("vvp"), "-n", str(exe)]):
        r = subprocess.run(cmd, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
        bad = [ln for ln in r.stdout.splitlines() if re.search(r"warning|error", ln, re.I)]
        if r.returncode or bad:
            raise TTWError(f"{Path(cmd[0]).name} on {mapped}: {(bad or r.stdout.splitlines() or ['exit ' + str(r.returncode)])[0]}")
    m = re.search(r'\$dumpfile\("([^"]+)"\)', tb)
    return Path(m.group(1))


def simple_sdf(sdf: Path) -> Path:
    """The SDF as iverilog's reader takes it: per instance and (input, output) one unconditional IOPATH
    holding the largest rise and the largest fall delay over OpenSTA's entries (its COND ones among them:
    iverilog rejects COND and two-colon triples), in ps with TIMESCALE 1ps (iverilog 13 read 0.121 with
    TIMESCALE 1ns as 0 in the models' 1 ps unit); no INTERCONNECT (iverilog cannot annotate one
    from a top-level port; in these netlists, with no wire parasitics, the only non-zero ones are the
    input drivers' delays, one per input port, within a few ps of each other: a common shift)."""
    text = Path(sdf).read_text()
    ts = re.search(r"\(TIMESCALE\s*(\d+)\s*(ns|ps)\)", text)
    if not ts:
        raise TTWError(f"{sdf}: no TIMESCALE in ns or ps")
    to_ps = int(ts.group(1)) * (1000 if ts.group(2) == "ns" else 1)
    cells = []
    for m in re.finditer(r'\(CELLTYPE "([^"]+)"\)\s*\(INSTANCE ([^)\s]+)\)(.*?)(?=\(CELL\b|\Z)', text, re.S):
        paths: dict[tuple[str, str], list[float]] = {}
        for p in re.finditer(r"\(IOPATH (\S+) (\S+) \((-?[\d.]+)::(-?[\d.]+)\) \((-?[\d.]+)::(-?[\d.]+)\)\)", m.group(3)):
            d = paths.setdefault((p.group(1), p.group(2)), [float("-inf")] * 2)
            d[0] = max(d[0], float(p.group(4)) * to_ps)
            d[1] = max(d[1], float(p.group(6)) * to_ps)
        if paths:
            cells.append(f' (CELL\n  (CELLTYPE "{m.group(1)}")\n  (INSTANCE {m.group(2)})\n  (DELAY\n   (ABSOLUTE\n'
                         + "".join(f"    (IOPATH {i} {o} ({r:.3f}) ({f:.3f}))\n" for (i, o), (r, f) in paths.items())
                         + "   )\n  )\n )\n")
    if not cells:
        raise TTWError(f"{sdf}: no IOPATH entries")
    out = Path(sdf).with_suffix(".iverilog.sdf")
    out.write_text('(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "ttw")\n (DIVIDER /)\n'
                   " (TIMESCALE 1ps)\n" + "".join(cells) + ")\n")
    return out


# --------------------------------------------------------------------------------------------- OpenSTA
def sta_run(liberty: Path, mapped: Path, top: str, load_pf: float, period_ns: float, vcd: Path | None,
            sdf_out: Path | None = None, slew_ns: float = RAMP_SLEW_NS, timeout: float = 300) -> dict:
    """ttw/check/sta_power_vcd.tcl: report_power with the VCD's activities (or, with vcd None, only write
    the SDF). {"total": {internal, switching, leakage, total} W, "annotated": pins}. Any warning fails."""
    lib, v = str(Path(liberty).resolve()), str(Path(mapped).resolve())
    env = {"TTW_LIBERTY_FILE": lib, "TTW_VERILOG": v, "TTW_TOP": top, "TTW_DRIVER": DRIVER,
           "TTW_SLEW": repr(slew_ns), "TTW_LOAD": repr(load_pf), "TTW_PERIOD": repr(period_ns),
           "TTW_VCD": str(vcd or ""), "TTW_SCOPE": "ttw_tb/dut", "TTW_SDF": str(sdf_out or "")}
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(HERE / "sta_power_vcd.tcl")], env, timeout)
    _clean(log, [lib, v, str(vcd or ""), str(sdf_out or "")], f"OpenSTA report_power {v}")
    out: dict = {"log": log}
    if vcd:
        m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
        if not m:
            raise TTWError(f"OpenSTA report_power {v}: no Total line: {log.strip()[-300:]}")
        out["total"] = dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups())))
        m = re.search(r"Annotated (\d+) pin activities", log)
        out["annotated"] = int(m.group(1)) if m else None
    return out


# --------------------------------------------------------------------------------------------- ngspice
def spice_deck(kit: Kit, mapped: Path, pvt: PVT, vectors, period_s: float,
               slew_ns: float = RAMP_SLEW_NS) -> tuple[str, float, float]:
    """ttw/decks/power_e2e.sp for the mapped netlist under the sequence (the circuit of ttw energy's decks).
    Returns (deck, t0, window) in s."""
    from ..char import energy as E
    from ..decks import render
    ad = E.read_adder(mapped, kit)
    ramp = slew_ns * 1e-9 / 0.6
    t0 = period_s
    edges = [t0 + k * period_s for k in range(len(vectors) - 1)]
    window = period_s * (len(vectors) - 1)
    src = E._pwl_sources(ad, list(vectors), edges, ramp, pvt.vdd)
    meas = [f".measure tran q_vdd integ i(vvdd) from={t0:.6g} to={t0 + window:.6g}"]
    for k in range(1, len(vectors)):
        ts = t0 + k * period_s
        meas += [f".measure tran l{k - 1}_{o} find v({o}) at={ts:.6g}" for o in ad.outputs]
    act = []
    for net in nets_of(ad):
        act += [f"let h = v({net}) gt {pvt.vdd / 2:.6g}", "let tc = mean(abs(h[1,$&n] - h[0,$&n2]) * w) * n",
                "let t1 = mean(h[0,$&n2] * dt * w) * n", f'echo "tc_{net} = $&tc"', f'echo "t1_{net} = $&t1"']
    tmax = min(period_s / 100, 10e-12)
    deck = render("power_e2e", what=f"{len(vectors) - 1} vectors of {period_s:.4g} s", accuracy=f"reltol "
                  f"{E.RELTOL:g}, max step {tmax:.3g} s", tstep=f"{tmax:.4g}", tstop=f"{t0 + window + period_s / 10:.6g}",
                  tmax=f"{tmax:.4g}", t0=f"{t0:.6g}", t1=f"{t0 + window:.6g}", measures="\n".join(meas),
                  activity="\n".join(act), **E._circuit(kit, ad, src), **E._base(kit, pvt.corner, pvt.temp, pvt.vdd))
    return deck, t0, window


def nets_of(ad) -> list[str]:
    """Every net of the design (SPICE names: a_0 for a[0]), in first-use order."""
    seen: dict[str, None] = {}
    for _, _, conn in ad.cells:
        for net in conn.values():
            seen.setdefault(net, None)
    return list(seen)


def spice_power(kit: Kit, mapped: Path, pvt: PVT, vectors, period_s: float, n_jobs: int = 2) -> dict:
    """{"power" W, "energy" J, "window" s, "margin", "activity": {net: (toggles, time high s)}}."""
    from ..char import energy as E
    ad = E.read_adder(mapped, kit)
    deck, t0, window = spice_deck(kit, mapped, pvt, vectors, period_s)
    res = run_jobs([Job(f"e2e_power__{ad.top}__{pvt.name}__{period_s * 1e12:.0f}ps", deck)], n_jobs=n_jobs,
                   label="e2e power")[0]
    wrong, margin = E.logic_check(res, ad, pvt.vdd, adds=list(vectors[1:]))
    if wrong:
        raise TTWError(f"ngspice e2e deck of {mapped.name} at {pvt.name}: wrong outputs {' '.join(wrong[:4])}")
    q = -res["meas"]["q_vdd"]
    m = res["meas"]
    act = {n: (m[f"tc_{n}".lower()], m[f"t1_{n}".lower()]) for n in nets_of(ad)}
    return {"power": q * pvt.vdd / window, "energy": q * pvt.vdd, "window": window, "margin": margin,
            "activity": act}


def write_saif(mapped: Path, kit: Kit, activity: dict, window_s: float, path: Path,
               scope=("ttw_tb", "dut")) -> Path:
    """SAIF of the ngspice run's activity: per cell instance, each pin's net (T0, T1, TC; TIMESCALE 1 ps)."""
    from ..char import energy as E
    ad = E.read_adder(mapped, kit)
    dur = round(window_s * 1e12)
    L = ["(SAIFILE", '(SAIFVERSION "2.0")', '(DIRECTION "backward")', '(DESIGN "ttw")', '(VENDOR "ttw")',
         '(PROGRAM_NAME "ttw.check.adder_power")', '(VERSION "1")', "(DIVIDER / )", "(TIMESCALE 1 ps)",
         f"(DURATION {dur})"]
    L += [f"(INSTANCE {s}" for s in scope]
    for _, inst, conn in ad.cells:
        L += [f"(INSTANCE {inst}", "(NET"]
        for pin, net in conn.items():
            tc, t1 = activity[net]
            t1p = min(round(t1 * 1e12), dur)
            L.append(f"({pin} (T0 {dur - t1p}) (T1 {t1p}) (TX 0) (TC {round(tc)}) (IG 0))")
        L += [")", ")"]
    L += [")"] * len(scope) + [")"]
    path.write_text("\n".join(L) + "\n")
    return path


# --------------------------------------------------------------------------------------------- flow
#: the cells the end-to-end check characterises: Yosys maps add4 onto maj3_1 + xnor2_1 when the library
#: holds these (ABC also wants a NAND2 and a buffer: "Could not match both phases", status B); inv_1 is
#: the driver / load model; and2_1, or2_1, xor2_1 for ripple4_gates.v (ttw energy's variant)
CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1",
         "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__maj3_1"]


def characterise_cells(kit: Kit, cells: list[str], pvt: PVT, out_root: Path, n_jobs: int = 2,
                       superset: bool = True) -> Path:
    """Liberty (superset grids unless told, internal power: what `ttw cell` writes for a combinational cell) of the
    cells missing from OUT_ROOT/lib/<pvt>/, through ttw.char.comb.characterise as the corner x VDD matrix
    calls it (without `ttw cell`'s structure deck: at 1.2 V that deck read xnor2_1's Y at 0.90 VDD at a
    sample, a settle time not scaled to the supply). Returns the folder."""
    from ..char.comb import characterise
    from ..liberty import write_cells
    d = Path(out_root) / "lib" / pvt.name
    todo = [c for c in cells if not (d / f"{c}.lib").exists()]
    if todo:
        res = characterise(kit, [], [], n_jobs=n_jobs, points=[(c, pvt) for c in todo], superset=superset,
                           power=True)
        write_cells(kit, res, out_root)
    return d


def merged_liberty(lib_dir: Path, out: Path, name: str) -> Path:
    from ..liberty.merge import merge
    files = sorted(Path(lib_dir).glob("*.lib"))
    if not files:
        raise TTWError(f"{lib_dir}: no Liberty files")
    return merge(files, out, name)


def load_of(lib: Path) -> float:
    """Our inv_1's A capacitance (pF): the output load model (ttw energy loads every output with an inv_1)."""
    drv = next((c for c in read_library(lib).cells if c.name == DRIVER), None)
    if drv is None or drv.pins["A"].capacitance is None:
        raise TTWError(f"{lib}: needs {DRIVER} with its A capacitance (the output load model)")
    return drv.pins["A"].capacitance


def sta_activities(lib: Path, netlist: Path, top: str, vectors, period_ns: float, slew_ns: float, out: Path,
                   tag: str) -> dict:
    """OpenSTA report_power of `netlist` under the sequence with the activities of the "timed" and
    "zero-delay" VCDs (module docstring, 4-5). {"load_pf", "timed": {...}, "zero-delay": {...}}."""
    load = load_of(lib)
    period_ps = int(round(period_ns * 1000))
    sdf = out / f"{tag}.sdf"
    sta_run(lib, netlist, top, load, period_ns, None, sdf_out=sdf, slew_ns=slew_ns)
    sdf = simple_sdf(sdf)
    models = verilog_models(lib)
    res: dict = {"load_pf": load}
    for kind, s in (("timed", sdf), ("zero-delay", None)):
        vcd = out / f"{tag}_{kind}.vcd"
        simulate(models, netlist, testbench(top, vectors, period_ps, vcd, s), out / f"sim_{tag}_{kind}")
        res[kind] = sta_run(lib, netlist, top, load, period_ns, vcd, slew_ns=slew_ns)
    return res


def run_e2e(kit: Kit, lib_dir: Path, pvt: PVT, period_ns: float, out: Path, design: Path = DESIGN,
            top: str = "add4", vectors_file: Path = VECTORS, n_jobs: int = 2) -> dict:
    """Map, simulate, report_power (three activity sources) and the ngspice reference (module docstring)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    lib = merged_liberty(lib_dir, out / f"ttw_e2e_{pvt.name}.lib", f"ttw_e2e_{pvt.name}")
    mapped = out / f"{top}_mapped.v"
    used = yosys_synth(lib, design, top, mapped)
    vectors = read_vectors(vectors_file)
    res = {"pvt": pvt.name, "vdd": pvt.vdd, "period_ns": period_ns, "vectors": len(vectors) - 1, "cells": used,
           "liberty": str(lib), "mapped": str(mapped)}
    res.update(sta_activities(lib, mapped, top, vectors, period_ns, RAMP_SLEW_NS, out, f"{top}_{pvt.name}"))
    t = time.time()
    res["spice"] = spice_power(kit, mapped, pvt, vectors, period_ns * 1e-9, n_jobs)
    res["spice_wall_s"] = time.time() - t
    saif = write_saif(mapped, kit, res["spice"]["activity"], res["spice"]["window"], out / f"{top}_{pvt.name}_spice.saif")
    res["spice-activity"] = sta_run(lib, mapped, top, res["load_pf"], period_ns, saif)
    for kind in KINDS:
        res[kind]["err"] = res[kind]["total"]["total"] / res["spice"]["power"] - 1
    return res


def energy_per_addition(kit: Kit, lib: Path, netlist: Path, pvt: PVT, out: Path, n_jobs: int = 2) -> dict:
    """Energy per addition from STA (our Liberty) beside `ttw energy`'s transistor-level figure for the same
    netlist at the same supply: ttw.char.energy.sweep at pvt.vdd gives tprop, the hold (2 x tprop) and E_op
    over its eight additions (INIT, then ADDS); OpenSTA's total power under the same sequence (each vector
    held `hold`, inputs as ttw energy drives them: an inv_1 whose ideal input ramp lasts hold / 100, so a
    20-80 % slew of 0.6 x hold / 100) times the hold is the energy per addition."""
    from ..char import energy as E
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    ad = E.read_adder(netlist, kit)
    rows = E.sweep(kit, ad, pvt.corner, pvt.temp, [pvt.vdd], n_jobs=n_jobs)
    r = rows[0]
    if r["status"] != "ok":
        raise TTWError(f"ttw energy on {netlist} at {pvt.name}: {r['status']}")
    hold_ns = r["hold"] * 1e9
    vectors = [E.INIT, *E.ADDS]
    sta = sta_activities(lib, netlist, ad.top, vectors, hold_ns, 0.6 * hold_ns / 100, out, f"{ad.top}_{pvt.name}_energy")
    res = {"netlist": str(netlist), "top": ad.top, "pvt": pvt.name, "vdd": pvt.vdd, "hold_ns": hold_ns,
           "tp90_ns": r["tp90"] * 1e9, "e_op_spice": r["e_op"], "e_leak_spice": r["e_leak"], **sta}
    for kind in ("timed", "zero-delay"):
        res[kind]["e_op"] = res[kind]["total"]["total"] * r["hold"]
        res[kind]["err"] = res[kind]["e_op"] / r["e_op"] - 1
    return res


def summary(r: dict) -> str:
    sp = r["spice"]["power"]
    cells = ", ".join(f"{k.replace('sky130_fd_sc_hd__', '')} x{v}" for k, v in sorted(r["cells"].items()))
    L = [f"{r['pvt']} (VDD {r['vdd']:g} V), {r['vectors']} vectors x {r['period_ns']:g} ns, "
         f"cells {cells}, "
         f"output load {r['load_pf'] * 1e3:.3f} fF",
         f"  ngspice  adder supply {sp * 1e6:.4f} uW  ({r['spice']['energy'] * 1e15:.2f} fJ over "
         f"{r['spice']['window'] * 1e9:g} ns; logic margin {r['spice']['margin']:.3f})"]
    for kind in KINDS:
        t = r[kind]["total"]
        L.append(f"  OpenSTA {kind:14s} internal {t['internal'] * 1e6:.4f} switching {t['switching'] * 1e6:.4f} "
                 f"leakage {t['leakage'] * 1e9:.4f} nW total {t['total'] * 1e6:.4f} uW: {100 * r[kind]['err']:+.2f} % "
                 f"({r[kind]['annotated']} pins annotated)")
    return "\n".join(L)


def energy_summary(r: dict) -> str:
    L = [f"{Path(r['netlist']).name} at {r['pvt']}: hold {r['hold_ns']:.4g} ns (2 x tprop {r['tp90_ns']:.4g} ns), "
         f"ttw energy E_op {r['e_op_spice'] * 1e15:.2f} fJ (leakage {r['e_leak_spice'] * 1e15:.3f} fJ)"]
    for kind in ("timed", "zero-delay"):
        t = r[kind]["total"]
        L.append(f"  STA {kind:10s} E/add {r[kind]['e_op'] * 1e15:.2f} fJ ({100 * r[kind]['err']:+.2f} %): internal "
                 f"{t['internal'] * r['hold_ns'] * 1e6:.2f} switching {t['switching'] * r['hold_ns'] * 1e6:.2f} "
                 f"leakage {t['leakage'] * r['hold_ns'] * 1e6:.4f} fJ")
    return "\n".join(L)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m ttw.check.adder_power", description=__doc__.split("\n\n")[0])
    p.add_argument("--liberty-dir", type=Path, default=None,
                   help="our single-cell Liberty files of the PVT (default: characterise CELLS, and the --cells, "
                        "into OUT/char_<grid>/lib/<pvt>/ where missing)")
    p.add_argument("--cells", nargs="*", default=[], help="more cells to characterise (e.g. and2_1 or2_1 for "
                   "ripple4_gates.v)")
    p.add_argument("--pvt", required=True)
    p.add_argument("--period", type=float, default=None, help="ns per vector of the end-to-end check")
    p.add_argument("--energy", nargs="*", type=Path, default=None, metavar="NETLIST",
                   help="energy per addition (STA beside ttw energy) of these structural netlists; with no "
                        "name, the end-to-end check's mapped netlist")
    p.add_argument("--out", type=Path, default=Path("out/e2e"))
    p.add_argument("--grid", choices=("kit", "superset"), default="kit",
                   help="index grids of the cells characterised here (default kit: as the corner x VDD matrix "
                        "and the CI test; the power tables are on the kit's power grids either way)")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=2)
    a = p.parse_args(argv)
    kit, pvt, out = Kit.sky130(), PVT.parse(a.pvt), (a.out / a.pvt).resolve()
    if a.liberty_dir is None:
        a.liberty_dir = characterise_cells(kit, CELLS + [c if c.startswith("sky130") else f"sky130_fd_sc_hd__{c}"
                                                         for c in a.cells], pvt, a.out / f"char_{a.grid}", a.jobs,
                                          superset=a.grid == "superset")
    if a.period is not None:
        r = run_e2e(kit, a.liberty_dir, pvt, a.period, out, n_jobs=a.jobs)
        print(summary(r), flush=True)
    if a.energy is not None:
        lib = merged_liberty(a.liberty_dir, out / f"ttw_e2e_{pvt.name}.lib", f"ttw_e2e_{pvt.name}")
        for nl in a.energy or [out / "add4_mapped.v"]:
            print(energy_summary(energy_per_addition(kit, lib, nl, pvt, out, n_jobs=a.jobs)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
