"""Merging single-cell libraries of one PVT into one library."""
from __future__ import annotations

import os
from pathlib import Path

from ..errors import TTWError
from ..kit import libhdr
from .model import Cell, Library
from .reader import pvt_of, read_library
from .writer import write_library


#: Header attributes that must agree between libraries that are merged.
MERGE_KEYS = (libhdr.UNIT_ATTRS + ("capacitive_load_unit",) + libhdr.THRESHOLD_ATTRS
              + ("slew_derate_from_library",) + libhdr.NOM_ATTRS + ("default_operating_conditions",
                                                                     "operating_conditions"))


def _merge_view(h: dict) -> dict:
    v = {k: h.get(k) for k in MERGE_KEYS}
    v["time_unit"] = h.get("source_time_unit", h.get("time_unit"))
    v["capacitive_load_unit"] = h.get("source_capacitive_load_unit", h.get("capacitive_load_unit"))
    return v


def merge(paths: list[str | os.PathLike], out_path: str | os.PathLike,
          lib_name: str | None = None) -> Path:
    """Merge (single-cell) libraries of one PVT into one library at out_path.

    The header comes from the first file; every other file must agree with it in units, thresholds,
    derate and PVT (else a one-line TTWError naming the file). A cell present twice is an error.
    lib_name defaults to out_path's stem. Units of the output are the first file's.
    """
    if not paths:
        raise TTWError(f"merge into {out_path}: no input files")
    first_h = None
    first_view = None
    cells: list[Cell] = []
    seen: dict[str, Path] = {}
    for p in map(Path, paths):
        lib = read_library(p)
        h = lib.header
        view = _merge_view(h)
        if first_h is None:
            first_h, first_view = h, view
        else:
            for k in MERGE_KEYS:
                if view[k] != first_view[k]:
                    raise TTWError(f"merge: {p} disagrees with {paths[0]} in {k}: "
                                   f"{view[k]!r} vs {first_view[k]!r}")
        for c in lib.cells:
            if c.name in seen:
                raise TTWError(f"merge: cell {c.name} is in both {seen[c.name]} and {p}")
            seen[c.name] = p
            cells.append(c)
    out_path = Path(out_path)
    return write_library(out_path, Library(lib_name or out_path.stem, first_h, pvt_of(first_h), cells),
                         time_unit=first_h["source_time_unit"],
                         capacitive_load_unit=first_h["source_capacitive_load_unit"])
