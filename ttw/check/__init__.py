"""Load checks of written Liberty files with OpenSTA (`sta`) and yosys.

sta_read(paths) / yosys_read(path) run ttw/check/sta_read.tcl / yosys_read.tcl and return the log.
They raise ttw.errors.TTWError if a tool prints any line containing "warning" or "error"
(case-insensitive), if it exits non-zero, or if it does not reach the end of the script; the message
names the file at fault and quotes the first offending line.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import Iterable

from ..errors import TTWError

HERE = Path(__file__).resolve().parent
STA_SCRIPT = HERE / "sta_read.tcl"
YOSYS_SCRIPT = HERE / "yosys_read.tcl"
_BAD = re.compile(r"warning|error", re.I)


def _tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise TTWError(f"{name} not found on PATH")
    return exe


def _strip(line: str, files: list[str]) -> str:
    """The line without the file names (a path may itself contain 'error')."""
    for f in files:
        line = line.replace(f, "")
    return line


def _run(cmd: list[str], env_add: dict, timeout: float) -> tuple[int, str]:
    env = dict(os.environ, **env_add)
    try:
        r = subprocess.run(cmd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise TTWError(f"{cmd[0]} timed out after {timeout:.0f} s: {' '.join(cmd)}") from None
    return r.returncode, r.stdout


def sta_read(paths: str | os.PathLike | Iterable[str | os.PathLike], timeout: float = 300) -> str:
    """Read the Liberty file(s) in OpenSTA; return its log, raise TTWError on any warning/error."""
    if isinstance(paths, (str, os.PathLike)):
        paths = [paths]
    files = [str(Path(p).resolve()) for p in paths]
    for f in files:
        if not Path(f).exists():
            raise TTWError(f"Liberty file not found: {f}")
        if ":" in f or "\n" in f:
            raise TTWError(f"sta_read: path contains ':' or a newline: {f}")
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                   {"TTW_LIBERTY_FILES": ":".join(files)}, timeout)
    current = files[0] if files else "?"
    for line in log.splitlines():
        if line.startswith("ttw_read: "):
            current = line[len("ttw_read: "):]
            continue
        if _BAD.search(_strip(line, files)):
            raise TTWError(f"OpenSTA on {current}: {line.strip()}")
    if rc != 0 or "ttw_done" not in log.splitlines():
        tail = log.strip().splitlines()[-1] if log.strip() else "no output"
        raise TTWError(f"OpenSTA on {current}: exit code {rc}: {tail}")
    return log


def yosys_read(path: str | os.PathLike, timeout: float = 300) -> str:
    """`read_liberty -lib` the file in yosys; return its log, raise TTWError on any warning/error."""
    f = str(Path(path).resolve())
    if not Path(f).exists():
        raise TTWError(f"Liberty file not found: {f}")
    rc, log = _run([_tool("yosys"), "-Q", "-c", str(YOSYS_SCRIPT)],
                   {"TTW_LIBERTY_FILE": f, "TMPDIR": "/tmp"}, timeout)
    for line in log.splitlines():
        if _BAD.search(_strip(line, [f])):
            raise TTWError(f"yosys on {f}: {line.strip()}")
    if rc != 0 or not re.search(r"^ttw_done\s*$", log, re.M):
        tail = log.strip().splitlines()[-1] if log.strip() else "no output"
        raise TTWError(f"yosys on {f}: exit code {rc}: {tail}")
    return log


# ABC prints this for every purely combinational network it is given (its sequential-sweep step
# has nothing to do); it says nothing about the mapping. The only line accepted, matched whole.
_ABC_BENIGN = re.compile(r'^ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$')


def _clean(log: str, files: list[str], what: str, benign=()) -> None:
    """Any warning or error line of the log is an error naming `what`; ABC's line above and the `benign`
    patterns (compiled regexes, matched against the whole stripped line) are the only ones accepted."""
    for line in log.splitlines():
        if _ABC_BENIGN.match(line.strip()) or any(b.match(line.strip()) for b in benign):
            continue
        if _BAD.search(_strip(line, files)):
            raise TTWError(f"{what}: {line.strip()}")
    if not re.search(r"^ttw_done\s*$", log, re.M):
        tail = log.strip().splitlines()[-1] if log.strip() else "no output"
        raise TTWError(f"{what}: did not finish: {tail}")


def yosys_synth(liberty, verilog, top: str, mapped, timeout: float = 600) -> dict:
    """Map `verilog` onto the Liberty's cells only (abc -liberty, tristates via tbuf_map.v).

    Returns {cell type: count}; raises TTWError on any warning, or if a cell outside the library is used.
    """
    lib, v, m = (str(Path(p).resolve()) for p in (liberty, verilog, mapped))
    rc, log = _run([_tool("yosys"), "-Q", "-c", str(HERE / "yosys_synth.tcl")],
                   {"TTW_LIBERTY_FILE": lib, "TTW_VERILOG": v, "TTW_TOP": top, "TTW_MAPPED": m,
                    "TTW_TBUF_MAP": str(HERE / "tbuf_map.v"), "TMPDIR": "/tmp"}, timeout)
    _clean(log, [lib, v, m], f"yosys mapping {v} with {lib}")
    return _used_cells(lib, v, m)


def yosys_synth_seq(liberty, verilog, top: str, mapped, timeout: float = 600) -> dict:
    """Map a sequential `verilog` onto the Liberty's cells only (dfflibmap -liberty for the flip-flops,
    abc -liberty for the logic; ttw/check/yosys_synth_seq.tcl). Returns {cell type: count}; raises
    TTWError on any warning (ABC's "network is combinational" note aside) or a cell outside the library."""
    lib, v, m = (str(Path(p).resolve()) for p in (liberty, verilog, mapped))
    rc, log = _run([_tool("yosys"), "-Q", "-c", str(HERE / "yosys_synth_seq.tcl")],
                   {"TTW_LIBERTY_FILE": lib, "TTW_VERILOG": v, "TTW_TOP": top, "TTW_MAPPED": m, "TMPDIR": "/tmp"},
                   timeout)
    _clean(log, [lib, v, m], f"yosys mapping {v} with {lib}")
    return _used_cells(lib, v, m)


def _used_cells(lib: str, v: str, m: str) -> dict:
    """{cell type: count} of the mapped netlist m, every one a cell of the Liberty lib (else an error)."""
    lib_cells = set(re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', Path(lib).read_text(), re.M))
    used: dict[str, int] = {}
    # write_verilog puts each instance as "  CELL NAME (" on a line of its own
    for cell in re.findall(r"^\s*([A-Za-z_\\$][^\s(]*)\s+[^\s(]+\s*\(\s*$", Path(m).read_text(), re.M):
        if cell != "module":
            used[cell] = used.get(cell, 0) + 1
    foreign = sorted(set(used) - lib_cells)
    if foreign:
        raise TTWError(f"yosys mapping {v}: cells outside {lib}: {', '.join(foreign)}")
    if not used:
        raise TTWError(f"yosys mapping {v}: no cells in the mapped netlist {m}")
    return used


def sta_clocked(liberty, verilog, top: str, clock: str, period_ns: float, slew_ns: float = 0.05,
                load_pf: float = 0.005, timeout: float = 300) -> dict:
    """Time a mapped sequential netlist (ttw/check/sta_seq.tcl): {"setup": (slack ns, start, end),
    "hold": (...), "library_setup_ns": the setup check's library setup time (positive = before the
    clock edge), "endpoint_slew_ns" / "endpoint_edge" (rise | fall) of the data at the setup endpoint,
    "report": text}. Any warning fails."""
    lib, v = (str(Path(p).resolve()) for p in (liberty, verilog))
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(HERE / "sta_seq.tcl")],
                   {"TTW_LIBERTY_FILE": lib, "TTW_VERILOG": v, "TTW_TOP": top, "TTW_CLOCK": clock,
                    "TTW_PERIOD": str(period_ns), "TTW_SLEW": str(slew_ns), "TTW_LOAD": str(load_pf)}, timeout)
    _clean(log, [lib, v], f"OpenSTA timing {v} with {lib}")
    out: dict = {"report": log}
    for kind in ("setup", "hold"):
        m = re.search(rf"^ttw_{kind} (\S+) (\S+) (\S+)", log, re.M)
        if not m:
            raise TTWError(f"OpenSTA timing {v}: no {kind} path line")
        out[kind] = (float(m.group(1)), m.group(2), m.group(3))
    m = re.search(r"^\s*(-?[0-9.]+)\s+[-0-9.]*\s*library setup time", log, re.M)
    if not m:
        raise TTWError(f"OpenSTA timing {v}: no 'library setup time' in the setup report")
    out["library_setup_ns"] = -float(m.group(1))        # the report subtracts it from the required time
    end = re.escape(out["setup"][2])
    m = re.search(rf"^\s*([0-9.]+)\s+\S+\s+\S+\s+([v^])\s+{end}\s", log, re.M)
    if not m:
        raise TTWError(f"OpenSTA timing {v}: no slew of the setup endpoint {out['setup'][2]}")
    out["endpoint_slew_ns"], out["endpoint_edge"] = float(m.group(1)), "rise" if m.group(2) == "^" else "fall"
    return out


def sta_design(liberty, verilog, top: str, slew_ns: float = 0.05, load_pf: float = 0.005,
               timeout: float = 300) -> tuple[float, str]:
    """Time a mapped netlist; return (worst arrival ns, endpoint). Any warning fails."""
    lib, v = (str(Path(p).resolve()) for p in (liberty, verilog))
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(HERE / "sta_design.tcl")],
                   {"TTW_LIBERTY_FILE": lib, "TTW_VERILOG": v, "TTW_TOP": top,
                    "TTW_SLEW": str(slew_ns), "TTW_LOAD": str(load_pf)}, timeout)
    _clean(log, [lib, v], f"OpenSTA timing {v} with {lib}")
    m = re.search(r"^ttw_worst (\S+) (\S+)", log, re.M)
    return float(m.group(1)), m.group(2)


def sta_power(liberty, verilog, top: str, timeout: float = 300) -> dict:
    """report_power of a netlist (ttw/check/sta_power.tcl): {"total": {internal, switching, leakage,
    total} in W, "instances": {name: leakage W}}. Any warning fails."""
    libs = [liberty] if isinstance(liberty, (str, os.PathLike)) else list(liberty)
    files = [str(Path(p).resolve()) for p in libs]
    v = str(Path(verilog).resolve())
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(HERE / "sta_power.tcl")],
                   {"TTW_LIBERTY_FILES": ":".join(files), "TTW_VERILOG": v, "TTW_TOP": top}, timeout)
    _clean(log, files + [v], f"OpenSTA report_power {v} with {', '.join(files)}")
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if not m:
        raise TTWError(f"OpenSTA report_power {v}: no Total line: {log.strip()[-300:]}")
    out = {"total": dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups()))),
           "instances": {}}
    for m in re.finditer(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M):
        try:
            out["instances"][m.group(5)] = float(m.group(3))
        except ValueError:
            continue
    return out
