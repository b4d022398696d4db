"""Result cache: a folder of small JSON files, one per run, named by the run's key.

Why a folder and not SQLite: every entry is written once by one process through a temporary file and
an atomic rename, so any number of processes (a joblib pool, Dask workers on a shared filesystem) can
write at once without a lock and a reader never sees half an entry. SQLite would need its own locking
and does not behave on network filesystems.

Key = sha256 over (rendered deck text, `ngspice --version`, the .spiceinit the runner writes), with every
path made content: each `.include` / `.lib` path in the deck (and, recursively, in the files it pulls in)
is replaced by the sha256 of that file's own path-free text, and the runtime line's PDK_ROOT is dropped.
So the key holds file contents and no path: the same kit bytes at another PDK_ROOT, or the cache moved to
another folder (the per-corner model files live in it), give the same keys; one changed byte in any
included file gives another key.
Each entry stores a checksum of its own value; a corrupt or truncated entry is detected, discarded and
the run happens again. Values are measured numbers only, never waveforms.
"""
from __future__ import annotations

import hashlib
import json
import re
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

from ..kit import atomic_write_text, cache_root

_INC = re.compile(r"^\s*\.(include|inc|lib)\s+(['\"]?)([^'\"\s]+)\2", re.I | re.M)


@lru_cache(maxsize=None)
def ngspice_version() -> str:
    out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    return " ".join(l.strip("* ").strip() for l in out.splitlines() if l.strip("* ").strip())


def _includes_in(text: str, base: Path) -> list[Path]:
    out = []
    for m in _INC.finditer(text):
        p = Path(m.group(3))
        out.append((p if p.is_absolute() else base / p).resolve())
    return out


def _stamp(p: Path) -> tuple:
    st = p.stat()
    return (st.st_mtime_ns, st.st_size, st.st_ino)


_RUNTIME = re.compile(r"^(\* ttw runtime: \S+)[ \t]+\S.*$", re.M)


def path_free(text: str) -> str:
    """`text` with every `.include` / `.lib` path replaced by `<file>` and the runtime line's PDK_ROOT
    dropped: what is left of a deck (or model file) once its paths are taken out."""
    text = _INC.sub(lambda m: m.group(0).replace(m.group(2) + m.group(3) + m.group(2), "<file>"), text)
    return _RUNTIME.sub(r"\1", text)


@lru_cache(maxsize=4096)
def _file_info(path: str, stamp: tuple) -> tuple[str, tuple[Path, ...]]:
    """(sha256 of the file's own path-free content, the files it includes directly); memoised on the
    file's stat, so each model file is read once. A binary file (OSDI) digests as its bytes."""
    raw = Path(path).read_bytes()
    try:
        text = raw.decode()
    except UnicodeDecodeError:
        return hashlib.sha256(raw).hexdigest(), ()
    return (hashlib.sha256(path_free(text).encode()).hexdigest(),
            tuple(_includes_in(text, Path(path).parent)))


def _walk(text: str, base: Path) -> list[tuple[Path, str]]:
    """(file, own digest) of every file a text pulls in, recursively, in include order (depth first,
    each file once). A missing file is left out: ngspice fails on it and the run is never cached."""
    seen: dict[Path, str] = {}

    def visit(paths):
        for p in paths:
            if p in seen or not p.is_file():
                continue
            digest, inner = _file_info(str(p), _stamp(p))
            seen[p] = digest
            visit(inner)
    visit(_includes_in(text, base))
    return list(seen.items())


def deck_files(text: str, base: Path = Path(".")) -> dict:
    """{file: digest of its path-free content} of every file a deck pulls in (for the manifest)."""
    return dict(_walk(text, base))


def included_files(text: str, base: Path) -> list[Path]:
    """Every file a deck pulls in, recursively (a .lib file counts whole: safe, never stale)."""
    return sorted(p for p, _ in _walk(text, base))


def run_key(deck_text: str, spiceinit: str, base: Path = Path(".")) -> str:
    """The run's key: path-free deck and .spiceinit text, ngspice's version, and the path-free content
    of every file the deck pulls in, in include order (so: the structure and the bytes, no path)."""
    h = hashlib.sha256()
    for part in (path_free(deck_text), ngspice_version(), path_free(spiceinit)):
        h.update(part.encode())
        h.update(b"\0")
    for _, digest in _walk(deck_text, base):
        h.update(f"{digest}\0".encode())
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
            raw = p.read_bytes()
        except FileNotFoundError:
            return None
        try:
            entry = json.loads(raw.decode())
            ok = entry["key"] == key and entry["sha256"] == _checksum(entry["value"])
        except (ValueError, KeyError, TypeError):   # UnicodeDecodeError is a ValueError
            ok = False
        if not ok:  # corrupt, truncated or not even text: discard, the caller re-runs
            print(f"ttw: cache entry {p} is unreadable or corrupt: discarded, the deck runs again",
                  file=sys.stderr, flush=True)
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
