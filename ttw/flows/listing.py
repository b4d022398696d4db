"""`ttw list cells|pvts|devices [--kit KIT]`: what a kit offers, as the bench names it.

cells: the cells of the kit's shipped Liberty at its reference PVT (header facts, parsed once into the
facts cache); pvts: the PVTs the kit ships a Liberty file for (the names `--pvt` takes); devices: the
transistors `ttw device` fingerprints, with their polarity, default L and sweep supply.
"""
from __future__ import annotations

from ..kit import Kit, add_kit_argument, libhdr


def add_arguments(p) -> None:
    p.description = __doc__.split("\n\n")[0]
    p.add_argument("what", choices=("cells", "pvts", "devices"))
    add_kit_argument(p)
    p.add_argument("--pdk-root", default=None, help="PDK_ROOT (default $PDK_ROOT or /opt/pdk)")


def run(args) -> int:
    kit = Kit.open(args.kit, args.pdk_root)
    if args.what == "cells":
        for c in libhdr.cells(kit.shipped_liberty(kit.ref_pvt)):
            print(c)
    elif args.what == "pvts":
        for p in kit.shipped_pvts():
            print(p + ("   (reference)" if p == kit.ref_pvt else ""))
    else:
        for name, d in kit.spec.devices:
            print(f"{name:18s} {d.polarity}  L {d.l_min:g} um  VDD {d.vdd:g} V")
    return 0
