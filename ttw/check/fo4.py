"""FO4 chains timed by OpenSTA on our Liberty against the ngspice chain (ttw.char.fo4)."""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from pathlib import Path

from ..char.fo4 import CHAIN_SLEW_NS, chain_topology
from ..errors import TTWError

STA_SCRIPT = Path(__file__).resolve().parent / "fo4_sta.tcl"
_ARC = re.compile(r"^A ([v^]) -> Y ([v^])\s*$", re.M)


def chain_verilog(cell: str, top: str = "fo4_chain") -> str:
    topo = chain_topology()
    nets = sorted({n for _, a, y in topo for n in (a, y)} - {"in"})
    lines = [f"// FO4 chain of {cell} (ttw.char.fo4.chain_topology; same instances as the SPICE chain)",
             f"module {top} (in);", "  input in;", f"  wire {', '.join(nets)};"]
    lines += [f"  {cell} u_{n} (.A({a}), .Y({y}));" for n, a, y in topo]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def parse_dcalc(log: str) -> dict:
    """{'drv'|'dut': {'rise'|'fall' (output edge): {'delay', 'slew', 'in_slew', 'load'}}} in ns / pF."""
    out: dict = {}
    for part in log.split("ttw_arc ")[1:]:
        who, body = part.split("\n", 1)
        arcs = {}
        heads = list(_ARC.finditer(body))
        for i, h in enumerate(heads):
            seg = body[h.end(): heads[i + 1].start() if i + 1 < len(heads) else len(body)]
            edge = "rise" if h.group(2) == "^" else "fall"
            d = re.search(r"^Delay = ([-0-9.eE+]+)", seg, re.M)
            s = re.search(r"^Slew = ([-0-9.eE+]+)", seg, re.M)
            ins = re.search(r"input_net_transition = ([-0-9.eE+]+)", seg)
            ld = re.search(r"total_output_net_capacitance = ([-0-9.eE+]+)", seg)
            if not (d and s and ins and ld):
                raise TTWError(f"OpenSTA report_dcalc for {who.strip()} {h.group(0)}: unparsed:\n{seg[:400]}")
            arcs[edge] = {"delay": float(d.group(1)), "slew": float(s.group(1)),
                          "in_slew": float(ins.group(1)), "load": float(ld.group(1))}
        out[who.strip()] = arcs
    return out


def sta_chain(libs: list[str | os.PathLike], cell: str, slew_ns: float = CHAIN_SLEW_NS,
              timeout: float = 120) -> dict:
    """Table-predicted delays of the chain's driver and DUT (parse_dcalc), from OpenSTA."""
    files = [str(Path(p).resolve()) for p in libs]
    with tempfile.TemporaryDirectory(prefix="ttw_fo4_sta_") as tmp:
        v = Path(tmp) / "chain.v"
        v.write_text(chain_verilog(cell))
        env = dict(os.environ, TTW_LIBERTY_FILES=":".join(files), TTW_VERILOG=str(v), TTW_TOP="fo4_chain",
                   TTW_SLEW_NS=f"{slew_ns:g}")
        try:
            r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               timeout=timeout, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise TTWError("sta (OpenSTA) not found on PATH") from None
    log = r.stdout
    for line in log.splitlines():
        l2 = line
        for f in files:
            l2 = l2.replace(f, "")
        if re.search(r"warning|error", l2, re.I):
            raise TTWError(f"OpenSTA FO4 chain of {cell} ({', '.join(files)}): {line.strip()}")
    if r.returncode != 0 or "ttw_done" not in log.splitlines():
        raise TTWError(f"OpenSTA FO4 chain of {cell}: exit {r.returncode}: {log.strip()[-300:]}")
    return parse_dcalc(log)


def sta_vs_spice(sta: dict, row: dict) -> dict:
    """STA / SPICE - 1 of the DUT delay per output edge and of the FO4 (mean) delay."""
    d = sta["dut"]
    out = {"sta_d50r": d["rise"]["delay"], "sta_d50f": d["fall"]["delay"],
           "sta_in_slew_r": d["rise"]["in_slew"], "sta_in_slew_f": d["fall"]["in_slew"],
           "sta_load_pf": d["rise"]["load"]}
    out["sta_fo4_50"] = (out["sta_d50r"] + out["sta_d50f"]) / 2
    out["err_r"] = out["sta_d50r"] / row["d50r"] - 1
    out["err_f"] = out["sta_d50f"] / row["d50f"] - 1
    out["err_fo4"] = out["sta_fo4_50"] / row["fo4_50"] - 1
    return out
