"""FO4 chains of a kit's device flavours (issue #5) and their Liberty cells; the STA side is
ttw.check.fo4, the command `ttw fo4` is ttw.flows.fo4.

1. Inverters. ttw/decks/fo4_inv.sp holds one inverter subcircuit per flavour (ttw_inv_<flavour>, pins
   as the kit's inv cells: A VGND VNB VPB VPWR Y) with its sizing and why. `inv_subckt` (ttw.char.flavours) extracts one.
2. Chain. ttw/decks/fo4_chain.sp: ramp -> driver -> DUT -> 4 copies -> 4 copies each (the driver is
   loaded like the DUT). Measured on the DUT: 50 % -> 50 % (Liberty) and 50 % -> 90 % of the output
   swing (the reference's XfromY(VOUT, 0.9*VDD)); FO4 = mean of the rising and falling output edge.
3. Liberty. Each flavour inverter is characterised like an hd cell: ttw.char.comb.characterise with
   netlists={cell: subckt} and facts={cell: inv_facts(...)} (the kit's inv_1 grids and pg_pins, our
   estimated area), written with ttw.liberty.write_cells to OUT/lib/<pvt>/ttw_inv_<flavour>.lib.
4. STA. The same chain as a Verilog netlist (chain_verilog) timed by OpenSTA (ttw/check/fo4_sta.tcl,
   report_dcalc on the DUT arc, input port slew = the SPICE ramp's): table-predicted FO4 delay vs the
   measured one, error = STA / SPICE - 1 per edge.
5. Plot: FO4 delay against VDD, one panel per flavour, one line per corner (the reference's
   Plot XY(FO4t, VDDs)).
"""
from __future__ import annotations

from ..decks import pwl, render
from ..errors import RunError
from ..kit import SUPPLIES, Kit, libhdr
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..run.pool import Job, run_jobs
from .comb import characterise
from .flavours import (AREA_ESTIMATE, DOMAIN, FLAVOURS, GRID_CELL, SUPPLY_RANGE, cell_name,  # noqa: F401
                       domain_ok, flavour_of, inv_facts, inv_subckt, kit_flavours, netlists_and_facts)

CHAIN_SLEW_NS = 0.01                   # input ramp of the chain (20-80 %): the grid's smallest slew
HOLD_NS = 6.0                          # time each input level is held (settling is checked)
TSTEP_PS = 1.0


# --------------------------------------------------------------------------------------------- chain
def _inst(cell: str, name: str, a: str, y: str, pins=("A", "VGND", "VNB", "VPB", "VPWR", "Y")) -> str:
    # pins in the subcircuit's order (sky130: A VGND VNB VPB VPWR Y; sg13g2: Y A VDD VSS)
    conn = dict(SUPPLIES, A=a, Y=y)
    return f"X{name} " + " ".join(conn[p] for p in pins) + f" {cell}"


def chain_topology() -> list[tuple[str, str, str]]:
    """(instance, input net, output net) of the chain; the same list builds the SPICE and the Verilog."""
    out = [("drv", "in", "a"), ("dut", "a", "y")]
    out += [(f"d{k}", "a", f"nd{k}") for k in range(3)]                 # the driver's other 3 loads
    out += [(f"d{k}_{j}", f"nd{k}", f"nd{k}_{j}") for k in range(3) for j in range(4)]
    out += [(f"l{k}", "y", f"nl{k}") for k in range(4)]                 # the DUT's 4 loads
    out += [(f"l{k}_{j}", f"nl{k}", f"nl{k}_{j}") for k in range(4) for j in range(4)]
    return out


def chain_deck(kit: Kit, flavour: str, pvt: PVT, slew_ns: float = CHAIN_SLEW_NS,
               hold_ns: float = HOLD_NS, th: Thresholds | None = None) -> str:
    cell = cell_name(flavour)
    th = th or Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
    v = pvt.vdd
    ramp = th.ramp(slew_ns)
    t1 = 0.1
    t2 = t1 + ramp + hold_ns
    tstop = t2 + ramp + hold_ns
    src = pwl([(0, 0), (t1 * 1e-9, 0), ((t1 + ramp) * 1e-9, v), (t2 * 1e-9, v), ((t2 + ramp) * 1e-9, 0)])
    pins = tuple(inv_subckt(flavour).split("\n", 1)[0].split()[2:])
    inst = "\n".join(_inst(cell, n, a, y, pins) for n, a, y in chain_topology())
    return render("fo4_chain", cell=cell, slew_ns=f"{slew_ns:g}", corner=pvt.corner, vdd=v, temp=pvt.temp,
                  models=kit.model_line(pvt.corner), subckt=inv_subckt(flavour).strip(), pwl=src,
                  instances=inst, tstep=f"{TSTEP_PS:g}p", tstop=f"{tstop:.6g}n",
                  v50=f"{0.5 * v:.6g}", v90=f"{0.9 * v:.6g}", v10=f"{0.1 * v:.6g}",
                  v20=f"{th.slew_lo * v:.6g}", v80=f"{th.slew_hi * v:.6g}",
                  t_hi=f"{t2 - 0.01:.6g}n", t_lo=f"{tstop - 0.01:.6g}n")


def chain_values(res: dict, vdd: float, deck: str) -> dict:
    """ns values of one chain run; settling checked."""
    m = res["meas"]
    if abs(m["lev_hi"] - vdd) > 0.05 * vdd or abs(m["lev_lo"]) > 0.05 * vdd:
        raise RunError(f"{deck}: DUT output did not settle ({m['lev_hi']:.3f} V / {m['lev_lo']:.3f} V)")
    ns = {k: m[k] * 1e9 for k in ("d50r", "d50f", "d90r", "d90f", "sina_r", "sina_f", "sy_r", "sy_f")}
    ns["fo4_50"] = (ns["d50r"] + ns["d50f"]) / 2
    ns["fo4_90"] = (ns["d90r"] + ns["d90f"]) / 2
    return ns


def measure_chains(kit: Kit, points: list[tuple[str, PVT]], n_jobs=None, cache=None, dask=None) -> list[dict]:
    """[(flavour, PVT)] -> rows {flavour, pvt, corner, temp, vdd, fo4_50, fo4_90, d50r, ...} (ns)."""
    jobs = [Job(f"{p.name}__{cell_name(f)}__fo4", chain_deck(kit, f, p)) for f, p in points]
    res = run_jobs(jobs, n_jobs=n_jobs, cache=cache, dask=dask, label="fo4 chains")
    return [dict(flavour=f, pvt=p.name, corner=p.corner, temp=p.temp, vdd=p.vdd,
                 **chain_values(r, p.vdd, j.name)) for (f, p), r, j in zip(points, res, jobs)]


# --------------------------------------------------------------------------------------------- Liberty
def characterise_flavours(kit: Kit, flavours, pvts: list[PVT], n_jobs=None, cache=None, dask=None) -> list[dict]:
    nl, facts = netlists_and_facts(kit, flavours)
    return characterise(kit, list(nl), pvts, n_jobs=n_jobs, cache=cache, dask=dask, netlists=nl, facts=facts)


# --------------------------------------------------------------------------------------------- STA


# --------------------------------------------------------------------------------------------- plot


# --------------------------------------------------------------------------------------------- CLI
