"""Provenance of a run: what every result folder records in manifest.json, and the digest each Liberty
file carries in its first comment line.

The pool adds to RECORD as it goes: decks run / served from the cache / failed, wall and summed ngspice
time, and every file the decks pulled in (the digest of its path-free content, as the cache key holds
it). A command then writes manifest.json beside its results:

    ttw (version, git commit), ngspice (version), kit, files {name: sha256}, spice_options, pvts, cells,
    decks {run, cached, failed}, wall_s, ngspice_s, provenance_sha256

File names are relative to the kit root ($PDK_ROOT/<kit>/...) or to the cache folder ($TTW_CACHE/...):
no machine's path. provenance_sha256 digests what determines the values (ttw, ngspice, kit, files,
options) and not the counts or times; `ttw diff` compares manifests first.
"""
from __future__ import annotations

import hashlib
import json
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit, atomic_write_text, cache_root


@dataclass
class Record:
    run: int = 0
    cached: int = 0
    failed: int = 0
    ngspice_s: float = 0.0
    files: dict = field(default_factory=dict)     # Path -> digest
    t0: float = field(default_factory=time.time)


RECORD = Record()


def reset() -> Record:
    global RECORD
    RECORD = Record()
    return RECORD


def _name(p: Path, kit: Kit | None) -> str:
    p = Path(p)
    for root, tag in ((kit.pdk_root.resolve() if kit else None, "$PDK_ROOT"), (cache_root().resolve(), "$TTW_CACHE")):
        if root is not None:
            try:
                return f"{tag}/{p.relative_to(root)}"
            except ValueError:
                pass
    return str(p)


def _commit() -> str:
    here = Path(__file__).resolve().parent
    try:
        return subprocess.run(["git", "-C", str(here), "describe", "--always", "--dirty"], capture_output=True,
                              text=True, timeout=10).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        return ""


def provenance(kit: Kit | None) -> dict:
    """What determines the values of this run (no counts, no times), and its digest."""
    from importlib.metadata import PackageNotFoundError, version
    from ..decks import current_options
    from .cache import ngspice_version
    try:
        v = version("ttw")
    except PackageNotFoundError:
        v = "(not installed)"
    d = {"ttw": v, "commit": _commit(), "ngspice": ngspice_version(), "kit": kit.name if kit else None,
         "files": {_name(p, kit): h for p, h in sorted(RECORD.files.items())},
         "spice_options": current_options().as_dict()}
    d["provenance_sha256"] = hashlib.sha256(json.dumps(d, sort_keys=True).encode()).hexdigest()
    return d


def liberty_comment(kit: Kit | None) -> str:
    p = provenance(kit)
    return (f"ttw provenance {p['provenance_sha256'][:16]}: ttw {p['ttw']} {p['commit']}, {p['ngspice'][:40]}, "
            f"kit {p['kit']}; manifest.json of the result folder lists every model file and option")


def write_manifest(folder: Path, kit: Kit | None, pvts=(), cells=(), extra: dict | None = None) -> Path:
    d = provenance(kit)
    d.update(pvts=sorted({str(p) for p in pvts}), cells=sorted(set(cells)),
             decks={"run": RECORD.run, "cached": RECORD.cached, "failed": RECORD.failed},
             wall_s=round(time.time() - RECORD.t0, 1), ngspice_s=round(RECORD.ngspice_s, 1), **(extra or {}))
    path = Path(folder) / "manifest.json"
    atomic_write_text(path, json.dumps(d, indent=1, sort_keys=True) + "\n")
    return path
