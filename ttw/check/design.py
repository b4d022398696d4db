"""A design on a Liberty: Yosys synthesis onto its cells and OpenSTA timing of the mapped netlist with
one or another Liberty (issue 23, "our library in real designs"; the command is ttw/flows/design.py).

- synth(liberty, verilog, top, mapped, delay_ps, dont_use): ttw/check/yosys_design.tcl (`synth -flatten`,
  `dfflibmap -liberty`, `abc -liberty -D`), returns {cell: count}; a cell outside the Liberty is an error.
- sta_slacks(liberties, verilog, top, clock, period_ns, through=None): ttw/check/sta_slacks.tcl, returns
  the worst setup / hold paths, the points of the worst setup path, every endpoint's setup slack, the
  report_power totals and (with `through`) the same path timed again.
- sta_routed(liberties, verilog, top, sdc, spef): an ORFS run's routed design timed with other Liberty
  files (ttw/check/sta_routed.tcl): the same layout and parasitics, another library.
- areas(liberty), pin_caps(liberty): {cell: area}, {(cell, input pin): capacitance} read from the Liberty
  text (the kit's 12 MB file is not parsed whole).

Any tool warning or error fails (ABC's two notes that say nothing of the mapping aside).
"""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

from ..errors import TTWError
from . import HERE, _clean, _run, _tool, _used_cells

YOSYS_SCRIPT = HERE / "yosys_design.tcl"
STA_SCRIPT = HERE / "sta_slacks.tcl"
ABC_SCRIPT = HERE / "abc_design.script"

# ABC notes that say nothing about the mapping: a combinational network has nothing for its sequential
# sweep; multi-output cells (fa, ha) are left out of ABC's library (they are not mapped by abc at all).
_BENIGN = (re.compile(r'^ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$'),
           re.compile(r'^ABC: Warning: Detected \d+ multi-output cells? \(for example, "[\w$]+"\)\.$'))


def _check(log: str, files: list[str], what: str, benign=()) -> None:
    """ttw.check._clean with the notes above (and the caller's) accepted."""
    _clean(log, files, what, _BENIGN[1:] + tuple(benign))


def synth(liberty, verilog, top: str, mapped, delay_ps: float, driver: str, load_pf: float = 0.005,
          dont_use=(), timeout: float = 1200) -> dict:
    """Map `verilog` onto the Liberty's cells (yosys_design.tcl, abc_design.script; ABC's inputs driven by
    the cell `driver` of the Liberty, its outputs loaded with load_pf); {cell: count}. The yosys log is
    written beside the mapped netlist (NAME.yosys.log), the ABC script and constraints too (NAME.abc.*)."""
    lib, v, m = (str(Path(p).resolve()) for p in (liberty, verilog, mapped))
    constr = Path(m).with_suffix(".abc.constr")
    # ABC's set_load is in the Liberty's capacitance unit (pF in both kits' and in ours)
    constr.write_text(f"set_driving_cell {driver}\nset_load {load_pf:g}\n")
    # yosys replaces {D} only in its own scripts: the template's {D} is filled in here
    script = Path(m).with_suffix(".abc.script")
    script.write_text(ABC_SCRIPT.read_text().replace("{D}", f"{delay_ps:g}"))
    rc, log = _run([_tool("yosys"), "-Q", "-c", str(YOSYS_SCRIPT)],
                   {"TTW_LIBERTY_FILE": lib, "TTW_VERILOG": v, "TTW_TOP": top, "TTW_MAPPED": m,
                    "TTW_DELAY_PS": f"{delay_ps:g}", "TTW_DONT_USE": " ".join(dont_use),
                    "TTW_ABC_SCRIPT": str(script), "TTW_ABC_CONSTR": str(constr), "TMPDIR": "/tmp"},
                   timeout)
    Path(m).with_suffix(".yosys.log").write_text(log)
    _check(log, [lib, v, m], f"yosys mapping {v} with {lib}")
    if rc != 0:
        raise TTWError(f"yosys mapping {v} with {lib}: exit code {rc}")
    return _used_cells(lib, v, m)


def _points(log: str, tag: str) -> list[tuple[str, float, str]]:
    return [(m.group(1), float(m.group(2)), m.group(3))
            for m in re.finditer(rf"^{tag} (\S+) (\S+) (\S+)$", log, re.M)]


def sta_slacks(liberties, verilog, top: str, clock: str, period_ns: float, slew_ns: float = 0.05,
               load_pf: float = 0.005, through: list | None = None, workdir=None,
               timeout: float = 900) -> dict:
    """Time the mapped netlist (sta_slacks.tcl). Returns {"setup": {slack, arrival, required, start, end},
    "hold": {slack, start, end}, "points": [(pin, arrival, cell)], "edges": {pin: rise | fall} of that path, "endpoints": {pin: slack} (constrained
    ones), "unconstrained": [pins], "power": {internal, switching, leakage, total} W, "through":
    {slack, arrival, points} if `through` was given: the points of a path, each a pin name or (pin, edge)
    with edge rise | fall | None, "log"}."""
    libs = [liberties] if isinstance(liberties, (str, os.PathLike)) else list(liberties)
    files = [str(Path(p).resolve()) for p in libs]
    v = str(Path(verilog).resolve())
    env = {"TTW_LIBERTY_FILES": ":".join(files), "TTW_VERILOG": v, "TTW_TOP": top, "TTW_CLOCK": clock,
           "TTW_PERIOD": f"{period_ns:g}", "TTW_SLEW": f"{slew_ns:g}", "TTW_LOAD": f"{load_pf:g}",
           "TTW_THROUGH": ""}
    if through:
        tf = Path(workdir or Path(v).parent) / (Path(v).stem + ".through.txt")
        tf.write_text("".join((p if isinstance(p, str) else " ".join(x for x in p if x)) + "\n" for p in through))
        env["TTW_THROUGH"] = str(tf.resolve())
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env, timeout)
    what = f"OpenSTA timing {v} with {', '.join(files)}"
    _check(log, files + [v], what)
    out: dict = {"log": log}
    m = re.search(r"^ttw_setup (\S+) (\S+) (\S+) (\S+)$", log, re.M)
    if not m:
        raise TTWError(f"{what}: no setup path line")
    out["setup"] = dict(slack=float(m.group(1)), arrival=float(m.group(2)),
                        required=float(m.group(1)) + float(m.group(2)), start=m.group(3), end=m.group(4))
    m = re.search(r"^ttw_hold (\S+) (\S+) (\S+)$", log, re.M)
    out["hold"] = dict(slack=float(m.group(1)), start=m.group(2), end=m.group(3))
    out["points"] = _points(log, "ttw_point")
    # the edge at each pin of the worst path, from its report_checks ("incr arrival ^|v pin (cell)")
    out["edges"] = {m.group(2): "rise" if m.group(1) == "^" else "fall"
                    for m in re.finditer(r"^\s*-?[0-9.]+\s+-?[0-9.]+\s+([\^v])\s+(\S+)\s+\(", log, re.M)}
    eps = {}
    unc = []
    for m in re.finditer(r"^ttw_endpoint (\S+) (\S+)$", log, re.M):
        s = float(m.group(2))
        if math.isinf(s) or abs(s) > 1e20:
            unc.append(m.group(1))
        else:
            eps[m.group(1)] = s
    if not eps:
        raise TTWError(f"{what}: no constrained endpoint")
    out["endpoints"], out["unconstrained"] = eps, unc
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if not m:
        raise TTWError(f"{what}: no report_power Total line")
    out["power"] = dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups())))
    if through:
        m = re.search(r"^ttw_through (\S+) (\S+)$", log, re.M)
        if not m:
            raise TTWError(f"{what}: the given path was not timed")
        out["through"] = dict(slack=float(m.group(1)), arrival=float(m.group(2)),
                              points=_points(log, "ttw_tpoint"))
    return out


def sta_routed(liberties, verilog, top: str, sdc, spef, timeout: float = 900) -> dict:
    """A routed design (ORFS's 6_final.v / .sdc / .spef) timed with the given Liberty file(s)
    (sta_routed.tcl): {"setup": {slack, start, end, tns}, "hold": {slack}, "power": {...}, "log"}. Any tool
    warning or error fails."""
    libs = [liberties] if isinstance(liberties, (str, os.PathLike)) else list(liberties)
    files = [str(Path(p).resolve()) for p in libs]
    v, c, s = (str(Path(p).resolve()) for p in (verilog, sdc, spef))
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(HERE / "sta_routed.tcl")],
                   {"TTW_LIBERTY_FILES": ":".join(files), "TTW_VERILOG": v, "TTW_TOP": top, "TTW_SDC": c,
                    "TTW_SPEF": s}, timeout)
    what = f"OpenSTA timing the routed {v} with {', '.join(files)}"
    # a SPEF connection to an instance the netlist leaves out: ORFS writes 6_final.v without the
    # physical-only masters (`find_physical_only_masters`: antenna diodes such as sky130 diode_2 among
    # them, whichever Liberty is read); the net's parasitics are read, that pin is not there. Listed.
    spef_nf = re.compile(rf"^Warning \d+: {re.escape(s)} line \d+, (?:net|instance) ([^\s:]+)(?::\S+)? not found\.$")
    _check(log, files + [v, c], what, benign=(spef_nf,))
    m = re.search(r"^ttw_setup (\S+) (\S+) (\S+) (\S+)$", log, re.M)
    h = re.search(r"^ttw_hold (\S+)$", log, re.M)
    p = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if not (m and h and p):
        raise TTWError(f"{what}: no setup / hold / power line")
    return {"setup": dict(slack=float(m.group(1)), start=m.group(2), end=m.group(3), tns=float(m.group(4))),
            "hold": dict(slack=float(h.group(1))),
            "spef_not_in_netlist": sorted({x.group(1) for x in map(spef_nf.match, map(str.strip, log.splitlines()))
                                           if x}),
            "power": dict(zip(("internal", "switching", "leakage", "total"), map(float, p.groups()))), "log": log}


def areas(liberty) -> dict:
    """{cell name: area} of a Liberty file, from its text (the first `area` of each cell group)."""
    text = Path(liberty).read_text()
    out = {}
    parts = re.split(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", text, flags=re.M)
    for name, body in zip(parts[1::2], parts[2::2]):
        m = re.search(r"^\s*area\s*:\s*([-+0-9.eE]+)\s*;", body, re.M)
        if m:
            out[name] = float(m.group(1))
    return out


def pin_caps(liberty, cells=None) -> dict:
    """{(cell, pin): capacitance} of the input pins of a Liberty file (of `cells` only, if given), from its
    text: each pin group's own `capacitance` attribute."""
    text = Path(liberty).read_text()
    out = {}
    parts = re.split(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", text, flags=re.M)
    for name, body in zip(parts[1::2], parts[2::2]):
        if cells is not None and name not in cells:
            continue
        for m in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\}", body, re.S):
            attrs = m.group(2)
            if not re.search(r"direction\s*:\s*\"?input\"?\s*;", attrs):
                continue
            c = re.search(r"^\s*capacitance\s*:\s*([-+0-9.eE]+)\s*;", attrs, re.M)
            if c:
                out[(name, m.group(1))] = float(c.group(1))
    return out


def area_of(counts: dict, liberty_areas: dict, what: str) -> float:
    missing = sorted(c for c in counts if c not in liberty_areas)
    if missing:
        raise TTWError(f"{what}: no area for {', '.join(missing)}")
    return sum(n * liberty_areas[c] for c, n in counts.items())
