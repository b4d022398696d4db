"""Internal power through OpenSTA: report_power of a small netlist against the same power computed from our
Liberty tables by OpenSTA's own rules (power/Power.cc), so that a wrong unit, sign, grid or group shows.

The netlist (`one_level_netlist`): one instance per cell, every input from its own input port, every output
to its own output port, so that every input slew is the set_input_transition and every load the set_load
(no delay calculation to replicate). Activity: every input port density d (transitions per ns), duty 0.5.

Expected, per instance (OpenSTA 3.x, findInputInternalPower / findOutputInternalPower / evalActivity):
  input pin p:   sum over its groups of (rise(S) + fall(S)) / 2 x duty x d      (duty 1 without `when`)
  output pin o:  density(o) = sum over inputs i of P(df/dx_i) x d (the Boolean difference, inputs
                 independent at duty 0.5); each group g related to pin r weighs w_g = P(df/dr) / (sum of
                 P(df/dr') over the groups); internal = sum_g w_g x (rise(S, L) + fall(S, L)) / 2 x density(o)
  switching:     0.5 x L x V^2 x density(o)
with the tables interpolated as OpenSTA does (ttw.check.compare.table_value). Energies pJ, powers W.
"""
from __future__ import annotations

import itertools
import os
import re
from pathlib import Path

import numpy as np

from ..errors import TTWError
from ..kit.logic import eval_function
from ..liberty import Cell, Table
from . import HERE, _clean, _run, _tool
from .compare import table_value


def one_level_netlist(cells: list[Cell], top: str = "ttw_power") -> str:
    ports, body = [], []
    for k, c in enumerate(cells):
        conn = [f".{p}(i{k}_{p})" for p in c.inputs()] + [f".{p}(o{k}_{p})" for p in c.outputs()]
        ports += [("input", f"i{k}_{p}") for p in c.inputs()] + [("output", f"o{k}_{p}") for p in c.outputs()]
        body.append(f"  {c.name} u{k} ({', '.join(conn)});")
    head = [f"module {top} ({', '.join(n for _, n in ports)});"] + [f"  {d} {n};" for d, n in ports]
    return "\n".join(["// ttw.check.power.one_level_netlist: one instance per cell, ports on every pin"]
                     + head + body + ["endmodule"]) + "\n"


def sta_power_activity(liberty, verilog, top: str, slew_ns: float, load_pf: float, density_per_ns: float,
                       timeout: float = 300) -> dict:
    """{"total": {internal, switching, leakage, total}, "instances": {name: {...}}} in W. Any warning fails."""
    libs = [liberty] if isinstance(liberty, (str, os.PathLike)) else list(liberty)
    files = [str(Path(p).resolve()) for p in libs]
    v = str(Path(verilog).resolve())
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(HERE / "sta_power_activity.tcl")],
                   {"TTW_LIBERTY_FILES": ":".join(files), "TTW_VERILOG": v, "TTW_TOP": top,
                    "TTW_SLEW": repr(slew_ns), "TTW_LOAD": repr(load_pf), "TTW_DENSITY": repr(density_per_ns)},
                   timeout)
    _clean(log, files + [v], f"OpenSTA report_power {v}")
    keys = ("internal", "switching", "leakage", "total")
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if not m:
        raise TTWError(f"OpenSTA report_power {v}: no Total line: {log.strip()[-300:]}")
    out = {"total": dict(zip(keys, map(float, m.groups()))), "instances": {}, "log": log}
    for m in re.finditer(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M):
        try:
            out["instances"][m.group(5)] = dict(zip(keys, map(float, m.groups()[:4])))
        except ValueError:
            continue
    return out


def _diff_duty(func: str, ins: list[str], pin: str) -> float:
    """P(f(pin=0) != f(pin=1)) over the other inputs, each 1 with probability 1/2."""
    others = [p for p in ins if p != pin]
    n = 0
    for v in itertools.product((0, 1), repeat=len(others)):
        a = dict(zip(others, v))
        n += eval_function(func, dict(a, **{pin: 0})) != eval_function(func, dict(a, **{pin: 1}))
    return n / 2 ** len(others)


def _duty(when: str, ins: list[str]) -> float:
    vs = list(itertools.product((0, 1), repeat=len(ins)))
    return sum(bool(eval_function(when, dict(zip(ins, v)))) for v in vs) / len(vs)


def _value(t: Table, slew: float, load: float) -> float:
    if t.scalar:
        return float(t.values)
    if not t.index_2:
        return float(np.interp(slew, t.index_1, [r[0] for r in t.values]))   # slews inside the grid
    return table_value(t.index_1, t.index_2, t.values, slew, load)


def expected_power(c: Cell, slew_ns: float, load_pf: float, density_per_ns: float, vdd: float) -> dict:
    """{"internal", "switching"} in W of one instance of the one-level netlist (module docstring)."""
    ins = c.inputs()
    d = density_per_ns * 1e9                         # transitions per s
    internal = switching = 0.0
    for ip in c.internal_power:
        if ip.related_pin is None:                   # the input pin's own groups
            e = np.mean([_value(t, slew_ns, 0.0) for t in ip.tables.values()])
            internal += e * 1e-12 * (_duty(ip.when, ins) if ip.when else 1.0) * d
    for o in c.outputs():
        f = c.pins[o].function
        if not f or c.pins[o].three_state:
            raise TTWError(f"{c.name} {o}: expected_power handles combinational outputs only")
        dens = sum(_diff_duty(f, ins, p) for p in ins) * d
        switching += 0.5 * load_pf * 1e-12 * vdd ** 2 * dens
        groups = [ip for ip in c.internal_power if ip.pin == o and ip.related_pin]
        duty = [_diff_duty(f, ins, ip.related_pin) for ip in groups]
        for ip, w in zip(groups, duty):
            e = np.mean([_value(t, slew_ns, load_pf) for t in ip.tables.values()])
            internal += (w / sum(duty)) * e * 1e-12 * dens
    return {"internal": internal, "switching": switching}
