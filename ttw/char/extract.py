"""Layout-extracted cell netlists (issue #9): Magic extraction, netgen LVS, characterisation, comparison.

The kit's cell netlists carry no diffusion geometry (ad as pd ps default to 0 in the models, so no
junction capacitance) and no wiring, which makes their delays come out fast against the shipped
tables. Here each cell is extracted from the kit's own layout (libs.ref/sky130_fd_sc_hd/mag/<cell>.mag)
by Magic with ttw/char/tcl/extract.tcl: device geometry and parasitic capacitances (coupling and to
substrate; no resistances, see reports/extracted_tt.md for why), into a run-time folder
cache_root()/extracted/<cell>-<key>/, key = sha256 of the layout file, the Tcl script, Magic's tech file
and Magic's version - never into the repository.

The raw ext2spice subcircuit is made a drop-in replacement for kit.cell_subckt(cell):
  * the `.subckt` line is rewritten in the kit's port order (the port *set* must be equal);
  * devices stay `X... sky130_fd_pr__nfet_01v8 ... w=0.42 l=0.15` in microns: the kit models set
    `.option scale=1.0u`, so plain numbers are microns (area: square microns) for ngspice, as the kit's
    own `w=420000u` (= 0.42) is; every device's (model, W, L) multiset is checked numerically against
    the kit netlist;
  * netgen LVS (the kit's sky130A_setup.tcl plus `ignore class c`, ttw/char/tcl/lvs_setup.tcl) proves the
    simulated netlist is the kit's circuit: devices, nets and pins matched. Any mismatch raises
    ExtractError naming the cell.

`extracted_netlists(kit, cells)` -> {cell: subckt text} feeds ttw.char.comb.characterise(netlists=...).
`python -m ttw.flows.extract` runs everything and writes the comparison report.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from ..errors import TTWError
from ..kit import Kit, atomic_write_text, cache_root
from ..kit.netlist import spice_number

TCL_DIR = Path(__file__).resolve().parent / "tcl"
EXTRACT_TCL = TCL_DIR / "extract.tcl"
LVS_SETUP_TCL = TCL_DIR / "lvs_setup.tcl"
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
        text = (f"* {cell} extracted by ttw.char.extract from {kit.rel(layout_file(kit, cell))}\n"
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
    ttw.char.comb.characterise(netlists=...). Raises ExtractError naming the first cell that fails."""
    return {c: extract_path_text(kit, c) for c in cells}


def extract_path_text(kit: Kit, cell: str) -> str:
    text = extract_cell(kit, cell).read_text()
    # only the .subckt ... .ends block (characterise reads the pins from the first line)
    m = re.search(r"^\.subckt\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    return m.group(0) + "\n"


# ------------------------------------------------------------------------------------------ comparison


# ------------------------------------------------------------------------------------------ CLI
