"""The kits as data: KitSpec per kit (models, supplies, devices, names), where its files lie (Kit), its cell
netlists (netlist), PVT names and thresholds (pvt), the shipped Liberty header facts and reference tables
(libhdr), Liberty units (units) and function strings (logic). Everything later in the pipeline imports
from here; this package imports nothing of the bench but ttw.errors."""
from .spec import (ALIASES, CORNERS, KITS, RUNTIME_TAG, SG13G2, SKY130, SUPPLIES, DeviceClass, Kit,  # noqa: F401
                   KitSpec, add_kit_argument, atomic_write_text, cache_root, kit_spec, runtime_of,
                   spec_of_device)
