"""Layout-extracted cell netlists (issue #9): Magic extraction, netgen LVS, characterisation, comparison.

The kit's cell netlists carry no diffusion geometry (ad as pd ps default to 0 in the models, so no
junction capacitance) and no wiring, which makes their delays come out fast against the shipped
tables. Here each cell is extracted from the kit's own layout (libs.ref/sky130_fd_sc_hd/mag/<cell>.mag)
by Magic with ttw/tcl/extract.tcl: device geometry and parasitic capacitances (coupling and to
substrate; no resistances, see reports/extracted_tt.md for why), into a run-time folder
cache_root()/extracted/<cell>-<key>/, key = sha256 of the layout file, the Tcl script, Magic's tech file
and Magic's version - never into the repository.

The raw ext2spice subcircuit is made a drop-in replacement for kit.cell_subckt(cell):
  * the `.subckt` line is rewritten in the kit's port order (the port *set* must be equal);
  * devices stay `X... sky130_fd_pr__nfet_01v8 ... w=0.42 l=0.15` in microns: the kit models set
    `.option scale=1.0u`, so plain numbers are microns (area: square microns) for ngspice, as the kit's
    own `w=420000u` (= 0.42) is; every device's (model, W, L) multiset is checked numerically against
    the kit netlist;
  * netgen LVS (the kit's sky130A_setup.tcl plus `ignore class c`, ttw/tcl/lvs_setup.tcl) proves the
    simulated netlist is the kit's circuit: devices, nets and pins matched. Any mismatch raises
    ExtractError naming the cell.

`extracted_netlists(kit, cells)` -> {cell: subckt text} feeds ttw.cell.characterise(netlists=...).
`python -m ttw.extract` runs everything and writes the comparison report.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

import numpy as np

from .decks import spice_number  # noqa: F401  (re-exported: tests import it from here)
from .errors import TTWError
from .kit import Kit, atomic_write_text, cache_root

TCL_DIR = Path(__file__).resolve().parent / "tcl"
EXTRACT_TCL = TCL_DIR / "extract.tcl"
LVS_SETUP_TCL = TCL_DIR / "lvs_setup.tcl"
#: points whose kit value is below this (ns) are compared in absolute, not relative, error
ABS_BELOW_NS = 0.005
REF_PVT = "tt_025C_1v80"


class ExtractError(TTWError):
    """Extraction or LVS of a cell failed; the message names the cell."""


# ------------------------------------------------------------------------------------------ helpers

def _lines(subckt: str) -> list[str]:
    """Lines with '+' continuations joined, comments and blanks dropped."""
    out: list[str] = []
    for raw in subckt.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def devices(subckt: str) -> list[dict]:
    """X lines of a subcircuit: name, nets (d g s b), model, params {name: float}."""
    out = []
    for l in _lines(subckt):
        t = l.split()
        if t[0][0] not in "Xx":
            continue
        pos = [x for x in t[1:] if "=" not in x]
        params = {k.lower(): spice_number(v) for k, v in (x.split("=", 1) for x in t[1:] if "=" in x)}
        out.append({"name": t[0], "nets": pos[:-1], "model": pos[-1], "params": params})
    return out


def device_signature(subckt: str) -> Counter:
    """Multiset of (model, W um, L um), W/L rounded to 1 nm."""
    return Counter((d["model"], round(d["params"]["w"], 3), round(d["params"]["l"], 3))
                   for d in devices(subckt))


def _sha(*parts: bytes) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(hashlib.sha256(p).digest())
    return h.hexdigest()


def _tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise ExtractError(f"{name} not found on PATH")
    return exe


def magic_version() -> str:
    r = subprocess.run([_tool("magic"), "--version"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, timeout=60, stdin=subprocess.DEVNULL)
    return r.stdout.strip()


# ------------------------------------------------------------------------------------------ layout
def layout_file(kit: Kit, cell: str) -> Path:
    p = kit.root / f"libs.ref/{kit.library}/mag/{cell}.mag"
    if not p.exists():
        raise ExtractError(f"{cell}: layout not found: {p}")
    return p


def magicrc(kit: Kit) -> Path:
    p = kit.root / "libs.tech/magic/sky130A.magicrc"
    if not p.exists():
        raise ExtractError(f"Magic rc file not found: {p}")
    return p


def netgen_setup(kit: Kit) -> Path:
    p = kit.root / "libs.tech/netgen/sky130A_setup.tcl"
    if not p.exists():
        raise ExtractError(f"netgen setup file not found: {p}")
    return p


def extract_key(kit: Kit, cell: str) -> str:
    tech = kit.root / "libs.tech/magic/sky130A.tech"
    return _sha(layout_file(kit, cell).read_bytes(), EXTRACT_TCL.read_bytes(),
                tech.read_bytes() if tech.exists() else b"", magicrc(kit).read_bytes(),
                magic_version().encode(), cell.encode())[:16]


def extract_dir(kit: Kit, cell: str) -> Path:
    return cache_root() / "extracted" / f"{cell}-{extract_key(kit, cell)}"


def _env(kit: Kit, **add) -> dict:
    return dict(os.environ, PDK_ROOT=str(kit.pdk_root), **add)


def run_magic(kit: Kit, cell: str, folder: Path, timeout: float = 300) -> str:
    """Run extract.tcl for one cell into `folder`; returns the raw ext2spice text."""
    folder.mkdir(parents=True, exist_ok=True)
    cmd = [_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), str(EXTRACT_TCL)]
    try:
        r = subprocess.run(cmd, cwd=folder, env=_env(kit, TTW_EXTRACT_LAYOUT=str(layout_file(kit, cell)),
                                                     TTW_EXTRACT_DIR=str(folder)),
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{cell}: magic timed out after {timeout:.0f} s") from None
    (folder / "magic.log").write_text(r.stdout)
    out = folder / f"{cell}.ext2spice.spice"
    if "ttw_extract_done" not in r.stdout.splitlines() or not out.exists():
        bad = [l for l in r.stdout.splitlines() if re.search(r"error|ttw_extract_error", l, re.I)]
        raise ExtractError(f"{cell}: magic extraction failed (exit {r.returncode}): "
                           f"{(bad or r.stdout.strip().splitlines()[-1:] or ['no output'])[0]} "
                           f"(log {folder / 'magic.log'})")
    return out.read_text()


def to_kit_ports(raw: str, kit_subckt: str, cell: str) -> str:
    """The extracted subcircuit with the kit's port order and a header saying what it is."""
    lines = _lines(raw)
    head = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")]
    ends = [i for i, l in enumerate(lines) if l.lower().startswith(".ends")]
    if len(head) != 1 or len(ends) != 1:
        raise ExtractError(f"{cell}: extracted netlist has {len(head)} .subckt blocks, expected one")
    h = lines[head[0]].split()
    if h[1] != cell:
        raise ExtractError(f"{cell}: extracted subcircuit is named {h[1]}")
    ports, kit_ports = h[2:], kit_subckt.splitlines()[0].split()[2:]
    if sorted(ports) != sorted(kit_ports):
        raise ExtractError(f"{cell}: extracted ports {ports} differ from the kit's {kit_ports}")
    body = lines[head[0] + 1:ends[0]]
    for l in body:
        if l[0] not in "XxCc":
            raise ExtractError(f"{cell}: unexpected element in the extracted netlist: {l}")
    return "\n".join([f".subckt {cell} {' '.join(kit_ports)}", *body, ".ends"]) + "\n"


def check_devices(kit: Kit, cell: str, ext: str) -> None:
    """Every (model, W, L) of the kit netlist, numerically, in the extracted one (and no other)."""
    a, b = device_signature(ext), device_signature(kit.cell_subckt(cell))
    if a != b:
        raise ExtractError(f"{cell}: extracted devices differ from the kit netlist: only extracted "
                           f"{dict(a - b)}, only kit {dict(b - a)}")
    for d in devices(ext):
        missing = [k for k in ("ad", "as", "pd", "ps") if d["params"].get(k, 0) <= 0]
        if missing:
            raise ExtractError(f"{cell}: extracted device {d['name']} has no {'/'.join(missing)}")


# ------------------------------------------------------------------------------------------ LVS
def lvs(kit: Kit, cell: str, netlist: Path, folder: Path | None = None, timeout: float = 300) -> dict:
    """netgen LVS of `netlist` (circuit 1) against the kit's subcircuit (circuit 2).

    Returns {cell, match, pins, devices, nets, log}. Raises ExtractError naming the cell on any
    mismatch (devices, nets, properties or pins)."""
    folder = Path(folder or netlist.parent)
    ref = folder / f"{cell}.kit.spice"
    atomic_write_text(ref, kit.cell_subckt(cell))
    out, js = folder / "lvs.out", folder / "lvs.json"
    for p in (out, js):
        p.unlink(missing_ok=True)
    cmd = [_tool("netgen"), "-batch", "lvs", f"{netlist} {cell}", f"{ref} {cell}", str(LVS_SETUP_TCL),
           str(out), "-json"]
    try:
        r = subprocess.run(cmd, cwd=folder, env=_env(kit, TTW_NETGEN_SETUP=str(netgen_setup(kit))),
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{cell}: netgen timed out after {timeout:.0f} s") from None
    (folder / "netgen.log").write_text(r.stdout)
    if not out.exists() or not js.exists():
        raise ExtractError(f"{cell}: LVS did not run (netgen exit {r.returncode}, log {folder / 'netgen.log'})")
    report = out.read_text()
    final = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    top = json.loads(js.read_text())[-1]
    pins1, pins2 = top.get("pins", [[], []])
    problems = []
    if not final or "match uniquely" not in final[-1] and final[-1].strip() != "Circuits match correctly.":
        problems.append(f"netgen: {final[-1] if final else 'no final result'}")
    if "Property errors were found" in report or re.search(r"\*\*\*\s*MISMATCH", report):
        problems.append("device/property mismatch")
    if top.get("badnets") or top.get("badelements"):
        problems.append(f"{len(top.get('badnets', []))} bad nets, {len(top.get('badelements', []))} bad devices")
    if "**Mismatch**" in report or pins1 != pins2 or sorted(pins1) != sorted(kit.cell_pins(cell)):
        problems.append(f"pins {pins1} vs {pins2}")
    if problems:
        raise ExtractError(f"{cell}: LVS of {netlist} against the kit netlist failed: "
                           f"{'; '.join(problems)} (report {out})")
    return {"cell": cell, "match": final[-1].strip(), "pins": pins1,
            "devices": top.get("devices"), "nets": top.get("nets"), "log": str(out)}


# ------------------------------------------------------------------------------------------ API
def extract_cell(kit: Kit, cell: str, check: bool = True) -> Path:
    """The extracted, port-ordered, LVS-clean netlist file of one cell (cached by content key)."""
    final = extract_dir(kit, cell)
    path = final / f"{cell}.spice"
    if path.exists() and (final / "lvs.ok").exists():
        return path
    tmp = final.with_name(f".{final.name}.{os.getpid()}.{os.urandom(4).hex()}")
    try:
        raw = run_magic(kit, cell, tmp)
        kit_sub = kit.cell_subckt(cell)
        text = (f"* {cell} extracted by ttw.extract from {layout_file(kit, cell)}\n"
                f"* Magic {magic_version()}, {EXTRACT_TCL.name}: ad/as/pd/ps + parasitic C (fF), no R;\n"
                f"* W/L/PD/PS in um, AD/AS in um^2 (the models' .option scale=1.0u); kit port order\n"
                + to_kit_ports(raw, kit_sub, cell))
        atomic_write_text(tmp / f"{cell}.spice", text)
        if check:
            check_devices(kit, cell, text)
            res = lvs(kit, cell, tmp / f"{cell}.spice", tmp)
            atomic_write_text(tmp / "lvs.ok", json.dumps(res, indent=1) + "\n")
        final.parent.mkdir(parents=True, exist_ok=True)
        if final.exists():
            shutil.rmtree(final)
        os.replace(tmp, final)
    finally:
        if tmp.exists():
            shutil.rmtree(tmp, ignore_errors=True)
    return path


def lvs_status(kit: Kit, cell: str) -> dict:
    """The LVS result recorded next to the cell's extracted netlist (extracting it if needed)."""
    extract_cell(kit, cell)
    return json.loads((extract_dir(kit, cell) / "lvs.ok").read_text())


def extracted_netlists(kit: Kit, cells: list[str]) -> dict[str, str]:
    """{cell: extracted subckt text}, each LVS-checked against the kit netlist; for
    ttw.cell.characterise(netlists=...). Raises ExtractError naming the first cell that fails."""
    return {c: extract_path_text(kit, c) for c in cells}


def extract_path_text(kit: Kit, cell: str) -> str:
    text = extract_cell(kit, cell).read_text()
    # only the .subckt ... .ends block (characterise reads the pins from the first line)
    m = re.search(r"^\.subckt\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    return m.group(0) + "\n"


# ------------------------------------------------------------------------------------------ comparison
def table_errors(ours: dict, kit_tab: dict, abs_below: float = ABS_BELOW_NS) -> dict:
    """Per table: {median, worst (signed |rel| max), n_rel, max_abs_small (ns), n_small}."""
    k = np.asarray(kit_tab["values"], float)
    o = np.asarray(ours, float)
    if o.shape != k.shape:
        raise TTWError(f"table shapes differ: ours {o.shape}, kit {k.shape}")
    big = np.abs(k) >= abs_below
    rel = (o[big] - k[big]) / k[big]
    i = int(np.argmax(np.abs(rel))) if rel.size else 0
    return {"median": float(np.median(np.abs(rel))) if rel.size else float("nan"),
            "worst": float(rel[i]) if rel.size else float("nan"),
            "mean_signed": float(np.mean(rel)) if rel.size else float("nan"),
            "n_rel": int(rel.size),
            "max_abs_small": float(np.max(np.abs(o[~big] - k[~big]))) if (~big).any() else 0.0,
            "n_small": int((~big).sum())}


def compare_cell(kit: Kit, result: dict, pvt: str = REF_PVT) -> list[dict]:
    """Our default arcs (when None) against the shipped tables of the same arc key."""
    from . import libhdr
    ref = {(g["pin"], g["related_pin"], g["timing_type"], g["timing_sense"]): g
           for g in libhdr.reference_tables(kit.shipped_liberty(pvt), result["cell"]) if not g.get("when")}
    rows = []
    for a in result["arcs"]:
        if a.get("when"):
            continue
        key = (a["pin"], a["related_pin"], a["timing_type"], a["timing_sense"])
        g = ref.get(key)
        if g is None:
            raise TTWError(f"{result['cell']}: arc {key} not in the shipped Liberty")
        for name, vals in sorted(a["tables"].items()):
            kt = g["tables"].get(name)
            if kt is None:
                continue
            if not (np.allclose(kt["index_1"], a["index_1"]) and np.allclose(kt["index_2"], a["index_2"])):
                raise TTWError(f"{result['cell']} {key} {name}: index grids differ from the kit's")
            rows.append({"cell": result["cell"], "pin": a["pin"], "related_pin": a["related_pin"],
                         "timing_type": a["timing_type"], "timing_sense": a["timing_sense"], "table": name,
                         **table_errors(vals, kt)})
    return rows


def pin_caps(kit: Kit, result: dict, pvt: str = REF_PVT) -> list[dict]:
    from . import libhdr
    facts = libhdr.cell_facts(kit.shipped_liberty(pvt), result["cell"])["pins"]
    out = []
    for p, d in result["pins"].items():
        if d["direction"] != "input":
            continue
        out.append({"cell": result["cell"], "pin": p, "ours": d["capacitance"],
                    "kit": float(facts[p]["capacitance"]),
                    "rel": d["capacitance"] / float(facts[p]["capacitance"]) - 1})
    return out


def _short(cell: str) -> str:
    return cell.replace("sky130_fd_sc_hd__", "")


def _pct(x: float) -> str:
    return "n/a" if x != x else f"{100 * x:+.1f}" if x < 0 else f"{100 * x:.1f}"


def report_text(plain_rows, ext_rows, plain_caps, ext_caps, lvs_rows, times: dict) -> str:
    key = lambda r: (r["cell"], r["pin"], r["related_pin"], r["timing_type"], r["timing_sense"], r["table"])
    pr = {key(r): r for r in plain_rows}
    L = ["# Extracted vs plain kit netlists against the shipped tt tables (issue #9)", "",
         f"PVT {REF_PVT}; the same pipeline (`ttw.cell.characterise`), grids and thresholds for both; only",
         "the netlist differs. *plain* = `kit.cell_subckt(cell)` (no diffusion geometry, no wiring);",
         "*extracted* = Magic extraction of the kit layout (`ttw/tcl/extract.tcl`): device ad/as/pd/ps and",
         "parasitic capacitances (coupling + to substrate), no resistances, LVS-clean against the kit netlist.",
         "Error = (ours - kit) / kit per table point; `med` = median |rel err|, `worst` = signed largest",
         f"|rel err|. Points with kit |value| < {ABS_BELOW_NS * 1e3:g} ps are left out of the relative error and",
         "reported as absolute error (`abs<5ps`, ps) instead. Default arcs (no `when`) only.",
         "Generated by `python -m ttw.extract`.", ""]
    # summary per table name
    L += ["## Summary: median over all arcs of the per-table median |rel err|", "",
          "| table | plain | extracted | plain, median signed mean | extracted, median signed mean |",
          "|---|---:|---:|---:|---:|"]
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        pm = [r["median"] for r in plain_rows if r["table"] == t]
        em = [r["median"] for r in ext_rows if r["table"] == t]
        ps = [r["mean_signed"] for r in plain_rows if r["table"] == t]
        es = [r["mean_signed"] for r in ext_rows if r["table"] == t]
        L.append(f"| {t} | {_pct(np.median(pm))} % | {_pct(np.median(em))} % | {_pct(np.median(ps))} % "
                 f"| {_pct(np.median(es))} % |")
    n_bar = sum(r["median"] <= 0.10 for r in ext_rows)
    L += ["", f"Extracted tables with median |rel err| <= 10 %: {n_bar} of {len(ext_rows)} "
          f"(plain: {sum(r['median'] <= 0.10 for r in plain_rows)} of {len(plain_rows)}).", ""]
    # per cell
    L += ["## Per cell: median and worst over the cell's tables", "",
          "| cell | tables | plain med (max of medians) | extracted med (max of medians) | plain worst | extracted worst |",
          "|---|---:|---:|---:|---:|---:|"]
    for c in dict.fromkeys(r["cell"] for r in ext_rows):
        e = [r for r in ext_rows if r["cell"] == c]
        p = [pr[key(r)] for r in e if key(r) in pr]
        wp = max((r["worst"] for r in p), key=abs) if p else float("nan")
        we = max((r["worst"] for r in e), key=abs)
        L.append(f"| {_short(c)} | {len(e)} | {_pct(np.median([r['median'] for r in p]))} % "
                 f"({_pct(max(r['median'] for r in p))} %) | {_pct(np.median([r['median'] for r in e]))} % "
                 f"({_pct(max(r['median'] for r in e))} %) | {_pct(wp)} % | {_pct(we)} % |")
    # per table
    L += ["", "## Per table, side by side", "",
          "| cell | arc | table | plain med | plain worst | extracted med | extracted worst | abs<5ps plain / extr. (n) |",
          "|---|---|---|---:|---:|---:|---:|---:|"]
    for r in ext_rows:
        p = pr.get(key(r))
        arc = f"{r['related_pin']}->{r['pin']} {r['timing_type'].replace('combinational', 'comb')} " \
              f"{r['timing_sense'].replace('_unate', '')}"
        small = "" if not r["n_small"] else \
            f"{(p['max_abs_small'] * 1e3 if p else float('nan')):.1f} / {r['max_abs_small'] * 1e3:.1f} ({r['n_small']})"
        L.append(f"| {_short(r['cell'])} | {arc} | {r['table']} | {_pct(p['median']) if p else 'n/a'} % | "
                 f"{_pct(p['worst']) if p else 'n/a'} % | {_pct(r['median'])} % | {_pct(r['worst'])} % | {small} |")
    # pin caps
    pc = {(r["cell"], r["pin"]): r for r in plain_caps}
    L += ["", "## Input pin capacitance (fF) against the kit's `capacitance`", "",
          "| cell | pin | kit | plain | plain err | extracted | extracted err |", "|---|---|---:|---:|---:|---:|---:|"]
    for r in ext_caps:
        p = pc.get((r["cell"], r["pin"]))
        L.append(f"| {_short(r['cell'])} | {r['pin']} | {r['kit'] * 1e3:.3f} | "
                 f"{p['ours'] * 1e3 if p else float('nan'):.3f} | {_pct(p['rel']) if p else 'n/a'} % | "
                 f"{r['ours'] * 1e3:.3f} | {_pct(r['rel'])} % |")
    L += ["", f"Median |pin cap err|: plain {_pct(np.median([abs(r['rel']) for r in plain_caps]))} %, "
          f"extracted {_pct(np.median([abs(r['rel']) for r in ext_caps]))} %.", ""]
    L += ["## LVS (netgen, kit sky130A_setup.tcl + `ignore class c`)", "",
          "| cell | result | devices (after parallel merge) extracted / kit | nets | pins |", "|---|---|---|---|---|"]
    for r in lvs_rows:
        dev = r.get("devices") or [[], []]
        fmt = lambda d: ", ".join(f"{n.replace('sky130_fd_pr__', '')}x{k}" for n, k in d)
        L.append(f"| {_short(r['cell'])} | {r['match']} | {fmt(dev[0])} / {fmt(dev[1])} | "
                 f"{r['nets'][0]} / {r['nets'][1]} | {' '.join(r['pins'])} |")
    L += ["", "## Run times (this machine, 8 cores shared)", ""] + [f"- {k}: {v}" for k, v in times.items()]
    L += ["", NOTES]
    return "\n".join(L)


NOTES = """## Notes

- **Cold extraction**: Magic + netgen for the seven cells take ~3 s in all (measured with an empty
  `TTW_CACHE`); results are kept in `cache_root()/extracted/<cell>-<key>/` (`<cell>.spice`,
  `<cell>.ext2spice.spice`, `<cell>.ext`, `lvs.out`, `lvs.json`, `lvs.ok`, logs).
- **Units**: ext2spice writes `w=0.42 l=0.15 ad=0.0588 pd=0.7` (scale off in the kit's magicrc): microns
  and square microns as plain numbers, which the models' `.option scale=1.0u` turns into metres. The kit
  netlist's `w=420000u` is the same 0.42; the (model, W, L) multiset of every cell is checked equal
  numerically (`check_devices`) and netgen checks W/L per device class (1 % tolerance).
- **Resistances: not used.** Measured on clkinv_8 with a full `extresist` RC network (225 resistors,
  195 capacitors): per-table medians 2.5 / 2.1 / 7.0 / 5.8 % (cell_fall / cell_rise / fall_tr. / rise_tr.),
  but worst points +190 % / +16 % / +35 % / +30 %, pin capacitance +19.6 % (C only: +9.2 %), and ~5x
  the ngspice time (164 s vs 31 s, one process). The pin-capacitance jump shows why: with `extresist`
  Magic keeps the lumped net-to-substrate capacitors *and* adds the distributed node capacitors (input A:
  5.0 fF of parasitics against 2.9 fF without R), i.e. capacitance counted twice, so the better medians
  are not trustworthy. An RC netlist also no longer has the pins on transistor terminals (they go through
  resistors), which `ttw.cell.netlist_io` needs to tell inputs from outputs. C-only meets the bar.
- **clkinv_8** stays ~9 % fast after extraction although its input capacitance is now 9 % *above* the
  kit's; the RC experiment above moves it to 2-7 %, but with capacitance counted twice, so how much of
  the remainder is wire/contact resistance is not established. The other cells now come out slightly
  *slow* on average (cell_rise signed mean ~+6 %).
- **Cold run times**: the extracted characterisation of the seven cells is 419 ngspice runs, 306 s at
  `-j 4` on this (shared) machine; the times listed above are from the last run, which may hit the cache.
- **ebufn_4 three_state_disable** is as far off for both netlists (medians 45-47 % / 20-33 %): a
  difference of measuring convention (10 %-of-VDD move against a 10 kOhm pull) with the kit's, not of the
  netlist.
"""


# ------------------------------------------------------------------------------------------ CLI
def main(argv: list[str] | None = None) -> int:
    from .cell import DEFAULT_CELLS, PVT, characterise, write_cells
    from .checks import sta_read
    ap = argparse.ArgumentParser(prog="python -m ttw.extract", description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="+", default=DEFAULT_CELLS)
    ap.add_argument("--out", default="out/extracted", type=Path, help="Liberty of the extracted netlists")
    ap.add_argument("--report", default=None, type=Path, help="markdown report (e.g. reports/extracted_tt.md)")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    ap.add_argument("--lvs-only", action="store_true")
    ap.add_argument("--pdk-root", default=None)
    a = ap.parse_args(argv)
    kit = Kit.sky130(a.pdk_root)
    times = {}
    try:
        t0 = time.time()
        nets = extracted_netlists(kit, a.cells)
        times["extraction + LVS (cached after the first run)"] = f"{time.time() - t0:.1f} s for {len(a.cells)} cells"
        lvs_rows = [lvs_status(kit, c) for c in a.cells]
        for r in lvs_rows:
            print(f"LVS {r['cell']:28s} {r['match']}  pins {' '.join(r['pins'])}")
        if a.lvs_only:
            return 0
        tt = [PVT.parse(REF_PVT)]
        t0 = time.time()
        plain = characterise(kit, a.cells, tt, n_jobs=a.jobs)
        times["plain characterisation (ngspice cache hits when already run)"] = f"{time.time() - t0:.0f} s"
        t0 = time.time()
        ext = characterise(kit, a.cells, tt, n_jobs=a.jobs, netlists=nets)
        times[f"extracted characterisation, -j {a.jobs}"] = f"{time.time() - t0:.0f} s"
        paths = write_cells(kit, ext, a.out)
        t0 = time.time()
        sta_read(paths)
        times["OpenSTA read of the extracted Liberty"] = f"{time.time() - t0:.1f} s, no warnings"
        print(f"OpenSTA: {len(paths)} extracted Liberty files load with no warnings ({a.out}/lib/{REF_PVT}/)")
        prow = [r for c in plain for r in compare_cell(kit, c)]
        erow = [r for c in ext for r in compare_cell(kit, c)]
        text = report_text(prow, erow, [r for c in plain for r in pin_caps(kit, c)],
                           [r for c in ext for r in pin_caps(kit, c)], lvs_rows, times)
        if a.report:
            atomic_write_text(a.report, text)
            print(f"report -> {a.report}")
        else:
            print(text)
    except TTWError as e:
        print(f"ttw.extract: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
