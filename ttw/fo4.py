"""FO4 chains of four device flavours (issue #5), their Liberty cells, and STA against SPICE.

    python3 -m ttw.fo4 [--flavours svt lvt hvt 5v] [--pvt tt_025C_1v80 ...] [--out out] [-j 4]

1. Inverters. ttw/decks/fo4_inv.sp holds one inverter subcircuit per flavour (ttw_inv_<flavour>, pins
   as the kit's inv cells: A VGND VNB VPB VPWR Y) with its sizing and why. `inv_subckt` extracts one.
2. Chain. ttw/decks/fo4_chain.sp: ramp -> driver -> DUT -> 4 copies -> 4 copies each (the driver is
   loaded like the DUT). Measured on the DUT: 50 % -> 50 % (Liberty) and 50 % -> 90 % of the output
   swing (the reference's XfromY(VOUT, 0.9*VDD)); FO4 = mean of the rising and falling output edge.
3. Liberty. Each flavour inverter is characterised like an hd cell: ttw.cell.characterise with
   netlists={cell: subckt} and facts={cell: inv_facts(...)} (the kit's inv_1 grids and pg_pins, our
   estimated area), written with ttw.cell.write_cells to OUT/lib/<pvt>/ttw_inv_<flavour>.lib.
4. STA. The same chain as a Verilog netlist (chain_verilog) timed by OpenSTA (ttw/checks/fo4_sta.tcl,
   report_dcalc on the DUT arc, input port slew = the SPICE ramp's): table-predicted FO4 delay vs the
   measured one, error = STA / SPICE - 1 per edge.
5. Plot: FO4 delay against VDD, one panel per flavour, one line per corner (the reference's
   Plot XY(FO4t, VDDs)).
"""
from __future__ import annotations

import copy
import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import libhdr
from .cell import PVT, Thresholds, characterise, shipped_for, write_cells
from .decks import pwl, render, template
from .errors import RunError, TTWError
from .kit import KITS, SKY130, SUPPLIES, Kit
from .pool import Job, run_jobs

#: every kit's flavours (kit data, ttw.kit.KitSpec.fo4); the names do not collide between kits
_KIT_OF = {f: k for k in KITS.values() for f, _, _ in k.fo4}
FLAVOURS = tuple(f for f, _, _ in SKY130.fo4)          # sky130: svt lvt hvt 5v
#: supply domain of each flavour: the 1.8 V devices or the 5 V (g5v0d10v5) ones
DOMAIN = {"svt": "1v8", "lvt": "1v8", "hvt": "1v8", "5v": "5v"}
#: area (um^2) written into Liberty: an ESTIMATE (no layout exists). svt / hvt: the inv_1 footprint
#: (same devices' W and L); lvt: inv_1 plus one 0.46 um site for the 0.35 um pfet gate; 5 V: thick-oxide
#: spacing, 0.5 um gates and the hvl-like 4.07 um row height, taken as ~3 hd inv_1 footprints.
#: sg13g2 lv / hv: see ttw/kit.py.
AREA_ESTIMATE = {f: a for k in KITS.values() for f, _, a in k.fo4}
SUPPLY_RANGE = {f: r for k in KITS.values() for f, r, _ in k.fo4}
GRID_CELL = SKY130.fo4_grid_cell   # the kit cell whose index grids and pg_pins the flavours reuse
CHAIN_SLEW_NS = 0.01                   # input ramp of the chain (20-80 %): the grid's smallest slew
HOLD_NS = 6.0                          # time each input level is held (settling is checked)
TSTEP_PS = 1.0


def cell_name(flavour: str) -> str:
    if flavour not in _KIT_OF:
        raise TTWError(f"unknown flavour '{flavour}' (known: {' '.join(_KIT_OF)})")
    return f"ttw_inv_{flavour}"


def kit_flavours(kit: Kit) -> tuple:
    return tuple(f for f, _, _ in kit.spec.fo4)


def inv_subckt(flavour: str) -> str:
    """The `.subckt ttw_inv_<flavour> ... .ends` text of ttw/decks/<the flavour's kit fo4_template>.sp."""
    name = cell_name(flavour)
    tname = _KIT_OF[flavour].fo4_template
    text = template(tname).template
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not m:
        raise TTWError(f"{name} not found in ttw/decks/{tname}.sp")
    return m.group(0) + "\n"


def inv_facts(kit: Kit, flavour: str) -> dict:
    """A cell_facts-like dict for ttw_inv_<flavour>: pins A / Y, the kit inv_1's pg_pins and index
    grids (header facts only, no table values), AREA_ESTIMATE."""
    if _KIT_OF[flavour].name != kit.name:
        raise TTWError(f"flavour {flavour} belongs to kit {_KIT_OF[flavour].name}, not {kit.name}")
    base = libhdr.cell_facts(kit.shipped_liberty(kit.ref_pvt), kit.spec.fo4_grid_cell)
    y = copy.deepcopy(base["pins"]["Y"])
    for t in y["timing"]:
        for tab in t["tables"].values():
            tab.pop("values", None)
    a = copy.deepcopy(base["pins"]["A"])
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        a[k] = None
    return {"cell": cell_name(flavour), "area": AREA_ESTIMATE[flavour],
            "pg_pins": copy.deepcopy(base["pg_pins"]), "pins": {"A": a, "Y": y}}


def netlists_and_facts(kit: Kit, flavours) -> tuple[dict, dict]:
    return ({cell_name(f): inv_subckt(f) for f in flavours},
            {cell_name(f): inv_facts(kit, f) for f in flavours})


def flavour_of(cell: str) -> str | None:
    return cell[len("ttw_inv_"):] if cell.startswith("ttw_inv_") else None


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
STA_SCRIPT = Path(__file__).resolve().parent / "checks" / "fo4_sta.tcl"
_ARC = re.compile(r"^A ([v^]) -> Y ([v^])\s*$", re.M)


def chain_verilog(cell: str, top: str = "fo4_chain") -> str:
    topo = chain_topology()
    nets = sorted({n for _, a, y in topo for n in (a, y)} - {"in"})
    lines = [f"// FO4 chain of {cell} (ttw.fo4.chain_topology; same instances as the SPICE chain)",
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


# --------------------------------------------------------------------------------------------- plot
def plot_fo4(rows: list[dict], path: Path, keys=("fo4_50", "fo4_90"), title: str | None = None) -> Path:
    """FO4 delay against VDD: one column per flavour, one row per crossing (50 %, 90 %), one line per
    corner at 25 C (the reference's Plot XY(FO4t, VDDs))."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fls = [f for f in FLAVOURS if any(r["flavour"] == f for r in rows)]
    fig, axes = plt.subplots(len(keys), len(fls), figsize=(2.5 * len(fls) + 0.6, 2.3 * len(keys) + 0.4),
                             squeeze=False)
    for row_axes, key in zip(axes, keys):
        for ax, f in zip(row_axes, fls):
            for corner in ("ff", "fs", "tt", "sf", "ss"):
                pts = sorted((r["vdd"], r[key] * 1e3) for r in rows
                             if r["flavour"] == f and r["corner"] == corner and r["temp"] == 25)
                if pts:
                    ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=2.5, lw=1, label=corner)
            ax.set_title(f"{cell_name(f)}, {'50 %' if key == 'fo4_50' else '90 %'}", fontsize=8)
            ax.tick_params(labelsize=7)
            ax.grid(alpha=0.3)
        row_axes[0].set_ylabel("FO4 delay (ps)", fontsize=8)
    for ax in axes[-1]:
        ax.set_xlabel("VDD (V)", fontsize=8)
    axes[0][0].legend(fontsize=6)
    fig.suptitle(title or "FO4 delay vs VDD at 25 C (rows: 50 % / 90 % output crossing)", fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=60)
    plt.close(fig)
    return path


# --------------------------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    p.add_argument("--kit", default="sky130A", help="kit: sky130A (default: flavours svt lvt hvt 5v) or "
                   "ihp-sg13g2 (alias sg13g2: flavours lv hv)")
    p.add_argument("--flavours", nargs="+", default=None, choices=list(_KIT_OF),
                   help="default: the kit's flavours")
    p.add_argument("--pvt", nargs="+", default=None, metavar="PVT",
                   help="PVT points (kit naming); a 5 V flavour point needs a 5 V supply, e.g. tt_025C_5v00")
    p.add_argument("--out", default="out", type=Path, help="output folder (Liberty in OUT/lib/<pvt>/)")
    p.add_argument("--no-sta", action="store_true", help="chains only: no Liberty, no STA")
    p.add_argument("-j", "--jobs", type=int, default=None, help="ngspice processes (default: cores)")
    p.add_argument("--pdk-root", default=None)


def _domain_ok(f: str, p: PVT) -> bool:
    lo, hi = SUPPLY_RANGE[f]
    return lo < p.vdd <= hi


def run(args) -> int:
    kit = Kit.open(args.kit, args.pdk_root)
    args.flavours = args.flavours or list(kit_flavours(kit))
    pvts = [PVT.parse(s) for s in (args.pvt or [kit.ref_pvt])]
    points = [(f, p) for p in pvts for f in args.flavours if _domain_ok(f, p)]
    if not points:
        raise TTWError("no (flavour, PVT) point: each flavour has its supply range (ttw.kit KitSpec.fo4: "
                       "sky130 1.8 V flavours need VDD <= 2.5 V, the 5 V one more)")
    rows = measure_chains(kit, points, n_jobs=args.jobs)
    if not args.no_sta:
        by_pvt: dict = {}
        for f, p in points:
            by_pvt.setdefault(p.name, []).append(f)
        for pname, fls in by_pvt.items():
            res = characterise_flavours(kit, fls, [PVT.parse(pname)], n_jobs=args.jobs)
            for c, path in zip(res, write_cells(kit, res, args.out)):
                row = next(r for r in rows if r["pvt"] == pname and cell_name(r["flavour"]) == c["cell"])
                row.update(sta_vs_spice(sta_chain([path], c["cell"]), row))
                row["lib"] = str(path)
    print(f"{'pvt':14s} {'cell':12s} {'FO4 50%':>9s} {'FO4 90%':>9s}  (ps)" +
          ("" if args.no_sta else f" {'STA 50%':>9s} {'err':>7s}"))
    for r in rows:
        s = f"{r['pvt']:14s} {cell_name(r['flavour']):12s} {r['fo4_50'] * 1e3:9.2f} {r['fo4_90'] * 1e3:9.2f}"
        if "sta_fo4_50" in r:
            s += f" {r['sta_fo4_50'] * 1e3:9.2f} {100 * r['err_fo4']:+6.2f}%"
        print(s)
    return 0


if __name__ == "__main__":  # same as `ttw fo4`: one entry point, one error handling
    import sys

    from .cli import main
    sys.exit(main(["fo4", *sys.argv[1:]]))
