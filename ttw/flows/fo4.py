"""`ttw fo4`: FO4 chains per device flavour (ttw.char.fo4), their Liberty cells, OpenSTA on that Liberty
against the chain (ttw.check.fo4), and the FO4-vs-VDD plot."""
from __future__ import annotations

from pathlib import Path

from ..char.fo4 import characterise_flavours, measure_chains
from ..char.flavours import _KIT_OF, FLAVOURS, cell_name, domain_ok, kit_flavours
from ..check.fo4 import sta_chain, sta_vs_spice
from ..errors import TTWError
from ..kit import Kit
from ..kit.pvt import PVT
from ..liberty import write_cells
from ..run.pool import jobs_arg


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


def add_arguments(p) -> None:
    p.add_argument("--kit", default="sky130A", help="kit: sky130A (default: flavours svt lvt hvt 5v) or "
                   "ihp-sg13g2 (alias sg13g2: flavours lv hv)")
    p.add_argument("--flavours", nargs="+", default=None, choices=list(_KIT_OF),
                   help="default: the kit's flavours")
    p.add_argument("--pvt", nargs="+", default=None, metavar="PVT",
                   help="PVT points (kit naming); a 5 V flavour point needs a 5 V supply, e.g. tt_025C_5v00")
    p.add_argument("--out", default="out", type=Path, help="output folder (Liberty in OUT/lib/<pvt>/)")
    p.add_argument("--no-sta", action="store_true", help="chains only: no Liberty, no STA")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=None, help="ngspice processes (default: cores)")
    p.add_argument("--pdk-root", default=None)


def run(args) -> int:
    kit = Kit.open(args.kit, args.pdk_root)
    args.flavours = args.flavours or list(kit_flavours(kit))
    pvts = [PVT.parse(s) for s in (args.pvt or [kit.ref_pvt])]
    points = [(f, p) for p in pvts for f in args.flavours if domain_ok(f, p)]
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
                row = next(r for r in rows if r["pvt"] == pname and cell_name(r["flavour"]) == c.cell)
                row.update(sta_vs_spice(sta_chain([path], c.cell), row))
                row["lib"] = str(path)
    print(f"{'pvt':14s} {'cell':12s} {'FO4 50%':>9s} {'FO4 90%':>9s}  (ps)" +
          ("" if args.no_sta else f" {'STA 50%':>9s} {'err':>7s}"))
    for r in rows:
        s = f"{r['pvt']:14s} {cell_name(r['flavour']):12s} {r['fo4_50'] * 1e3:9.2f} {r['fo4_90'] * 1e3:9.2f}"
        if "sta_fo4_50" in r:
            s += f" {r['sta_fo4_50'] * 1e3:9.2f} {100 * r['err_fo4']:+6.2f}%"
        print(s)
    return 0
