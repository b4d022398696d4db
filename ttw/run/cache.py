"""Result cache: a folder of small JSON files, one per run, named by the run's key.

Why a folder and not SQLite: every entry is written once by one process through a temporary file and
an atomic rename, so any number of processes (a joblib pool, Dask workers on a shared filesystem) can
write at once without a lock and a reader never sees half an entry. SQLite would need its own locking
and does not behave on network filesystems.

Key = sha256 over (rendered deck text, `ngspice --version`, the .spiceinit the runner writes, and the
bytes of every file the deck pulls in, resolved recursively through .include and .lib).
Each entry stores a checksum of its own value; a corrupt or truncated entry is detected, discarded and
the run happens again. Values are measured numbers only, never waveforms.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

from ..kit import atomic_write_text, cache_root

_INC = re.compile(r"^\s*\.(include|inc|lib)\s+(['\"]?)([^'\"\s]+)\2", re.I | re.M)


@lru_cache(maxsize=None)
def ngspice_version() -> str:
    out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    return " ".join(l.strip("* ").strip() for l in out.splitlines() if l.strip("* ").strip())


@lru_cache(maxsize=4096)
def _file_digest(path: str, stamp: tuple) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def file_digest(path: Path) -> str:
    return _file_digest(str(path), _stamp(path))


def _includes_in(text: str, base: Path) -> list[Path]:
    out = []
    for m in _INC.finditer(text):
        p = Path(m.group(3))
        out.append((p if p.is_absolute() else base / p).resolve())
    return out


@lru_cache(maxsize=4096)
def _file_includes(path: str, stamp: tuple) -> tuple[Path, ...]:
    """The files one file pulls in directly (memoised on the file's stat: models are scanned once)."""
    p = Path(path)
    return tuple(_includes_in(p.read_text(errors="replace"), p.parent))


def _stamp(p: Path) -> tuple:
    st = p.stat()
    return (st.st_mtime_ns, st.st_size, st.st_ino)


def included_files(text: str, base: Path) -> list[Path]:
    """Every file a deck pulls in, recursively (a .lib file counts whole: safe, never stale)."""
    seen: dict[Path, None] = {}
    stack = [p for p in _includes_in(text, base)]
    while stack:
        p = stack.pop()
        if p in seen or not p.is_file():
            continue
        seen[p] = None
        stack.extend(_file_includes(str(p), _stamp(p)))
    return sorted(seen)


def run_key(deck_text: str, spiceinit: str, base: Path = Path(".")) -> str:
    h = hashlib.sha256()
    for part in (deck_text, ngspice_version(), spiceinit):
        h.update(part.encode())
        h.update(b"\0")
    for p in included_files(deck_text, base):
        h.update(f"{p}\0{file_digest(p)}\0".encode())
    return h.hexdigest()


def _checksum(value) -> str:
    return hashlib.sha256(json.dumps(value, sort_keys=True).encode()).hexdigest()


class Cache:
    def __init__(self, root: Path | None = None):
        self.root = Path(root) if root else cache_root() / "results"
        self.discarded = 0

    def path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str):
        p = self.path(key)
        try:
            raw = p.read_text()
        except FileNotFoundError:
            return None
        try:
            entry = json.loads(raw)
            ok = entry["key"] == key and entry["sha256"] == _checksum(entry["value"])
        except (ValueError, KeyError, TypeError):
            ok = False
        if not ok:  # corrupt or truncated: discard, the caller re-runs
            self.discarded += 1
            try:
                p.unlink()
            except FileNotFoundError:
                pass
            return None
        return entry["value"]

    def put(self, key: str, value, deck: str = "") -> None:
        entry = {"key": key, "deck": deck, "sha256": _checksum(value), "value": value}
        atomic_write_text(self.path(key), json.dumps(entry, sort_keys=True))
