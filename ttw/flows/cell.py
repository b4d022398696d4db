"""`ttw cell`: characterise cells at PVTs and write one Liberty file per (cell, PVT).

A cell goes where the kit's interface facts send it (ttw.flows.library.route, as `ttw library`): a
physical-only or constant cell to ttw.char.static, a cell the kit declares combinational to ttw.char.comb
(function, arcs, tables on superset grids, pin caps, leakage, internal power of ttw.char.power; its
function is derived by simulation and checked against the kit's), a cell with a state group first to the
structure deck (ttw.char.seq.derive_structures, one transient) and then to ttw.char.seq (ff / latch group,
clock-to-output, setup / hold / recovery / removal, min_pulse_width, pin caps). A cell the kit's Liberty
does not have for the PVT goes by the structure deck alone. Optionally ttw.char.extract (extracted
netlists), then ttw.liberty (the builder and writer).
(The structure deck ran for every cell before: on a large three-state output, e.g. sky130 einvn_8, the
100 k pull to mid-supply is not settled within its 3 ns step, 0.65 x VDD, and the cell was refused.)"""
from __future__ import annotations

import time
from pathlib import Path

from ..char import seq
from ..char.comb import characterise
from ..char.power import seq_power_for
from ..char.seqleak import seq_leakage
from ..char.static import characterise_static
from ..errors import TTWError
from ..kit import Kit, add_kit_argument
from ..kit.pvt import PVT
from ..liberty import build_cell, write_cells
from ..run import manifest
from ..run.pool import check_writable, jobs_arg


def add_arguments(p) -> None:
    add_kit_argument(p)
    p.add_argument("--cells", nargs="+", default=None, metavar="CELL",
                   help="kit cell names (default: the kit's sample: sky130 the seven first-release cells; "
                        "sg13g2 their nearest counterparts)")
    p.add_argument("--pvt", nargs="+", default=None, metavar="PVT",
                   help="PVT points named as the kit names them, e.g. tt_025C_1v80 ss_100C_1v60, "
                        "typ_1p20V_25C slow_1p08V_125C (default: the kit's typical point)")
    p.add_argument("--out", default="out", type=Path, help="output folder (Liberty in OUT/lib/<pvt>/)")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=None, help="ngspice processes (default: cores)")
    p.add_argument("--dask", metavar="SCHEDULER", help="run through joblib's Dask backend on this "
                   "dask.distributed scheduler (e.g. tcp://host:8786)")
    p.add_argument("--pdk-root", default=None, help="PDK_ROOT (default $PDK_ROOT or /opt/pdk)")
    p.add_argument("--grid", choices=("superset", "kit"), default="superset",
                   help="superset (default): every table keeps the kit's index points plus the interval "
                        "midpoints (up to three levels deep, only where a cell still misses) a bilinear table "
                        "needs to be within 1 %% of ngspice between its points (ttw.char.supergrid); kit: the "
                        "kit's grid only")
    p.add_argument("--netlist", choices=("kit", "extracted"), default="kit",
                   help="kit netlists (plain), or Magic-extracted from the layout with device geometry "
                        "and parasitic capacitance, LVS-checked against the kit netlist (ttw.char.extract)")
    p.add_argument("--no-power", action="store_true",
                   help="leave out internal_power (its decks, ttw.char.power, run in the same batch as the "
                        "timing decks; the kit's own power grids, the kit's switching-power convention)")


def _route(kit: Kit, pvt: PVT, cell: str) -> str | None:
    """static | sequential | combinational by the kit's facts; None: the kit's Liberty has no such cell."""
    from .library import route
    try:
        return route(kit, pvt, cell)
    except TTWError:
        return None


def run(args) -> int:
    kit = Kit.open(args.kit, args.pdk_root)
    check_writable(Path(args.out) / "lib", "output folder")     # before any simulation
    t0 = time.time()
    args.cells = args.cells or list(kit.spec.sample_cells)
    pvts = [PVT.parse(s) for s in (args.pvt or [kit.ref_pvt])]
    nets = None
    if args.netlist == "extracted":
        from ..char.extract import extracted_netlists
        nets = extracted_netlists(kit, args.cells)
    manifest.reset()
    points = [(c, p) for p in pvts for c in args.cells]
    routes = {(c, p.name): _route(kit, p, c) for c, p in points}
    walk = [(c, p) for c, p in points if routes[(c, p.name)] in ("sequential", None)]
    structs = seq.derive_structures(kit, walk, nets, n_jobs=args.jobs, dask=args.dask) if walk else {}
    static_pts = [(c, p) for c, p in points if routes[(c, p.name)] == "static"]
    comb_pts = [(c, p) for c, p in points if routes[(c, p.name)] == "combinational"
                or (routes[(c, p.name)] is None and structs[(c, p.name)] is None)]
    seq_pts = [(c, p, structs[(c, p.name)]) for c, p in walk if structs[(c, p.name)] is not None]
    for c, p in walk:
        if routes[(c, p.name)] == "sequential" and structs[(c, p.name)] is None:
            raise TTWError(f"{c} at {p.name}: the kit declares a state group but the structure deck found "
                           f"the outputs combinational")
    res = characterise(kit, [], [], n_jobs=args.jobs, dask=args.dask, netlists=nets, points=comb_pts,
                       superset=args.grid == "superset", power=not args.no_power) if comb_pts else []
    if static_pts:
        res += characterise_static(kit, static_pts, netlists=nets, n_jobs=args.jobs, dask=args.dask)
    sres = seq.characterise(kit, seq_pts, n_jobs=args.jobs, dask=args.dask, netlists=nets) if seq_pts else []
    if sres:                           # flip-flops' and latches' leakage per state (ttw.char.seqleak)
        seq_leakage(kit, sres, n_jobs=args.jobs, dask=args.dask)
    if sres and not args.no_power:     # flip-flops' internal power (ttw.char.power.seq_power_for)
        seq_power_for(kit, sres, n_jobs=args.jobs, dask=args.dask)
    res += sres
    order = {(c, p.name): k for k, (c, p) in enumerate(points)}
    res.sort(key=lambda r: order[(r.cell, r.pvt.name)])
    paths = write_cells(kit, res, args.out, comment=manifest.liberty_comment(kit))
    man = manifest.write_manifest(args.out, kit, [p.name for p in pvts], args.cells,
                                  {"netlist": args.netlist, "grid": args.grid, "power": not args.no_power,
                                   "command": "ttw cell"})
    for r, p in zip(res, paths):
        c = build_cell(r)
        what = f"{r.kind:>9s} (no arcs)" if not hasattr(r, "plan") else \
            f"{len(r.plan.stims):3d} vectors" if hasattr(r.plan, "stims") else \
            f"{r.plan.st.kind:>5s} {len(r.probes):3d} constraint points"
        print(f"{r.pvt.name:14s} {r.cell:28s} {what} {len(c.arcs):3d} arcs {len(c.internal_power):3d} "
              f"internal_power -> {p}")
    print(f"{len(paths)} Liberty files in {time.time() - t0:.0f} s; provenance in {man}")
    return 0
