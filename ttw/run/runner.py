"""Run one rendered deck in ngspice (batch mode) and return its measured numbers.

A deck is the text that runs and the text that is hashed. It is written to out/decks/<name>.sp so that
an error can name it. ngspice runs in a private temporary folder holding the runner's .spiceinit
(kit compatibility mode, one OpenMP thread per process), or, for a deck that names a kit with its own
set-up (IHP sg13g2: OSDI loads), a copy of the kit's .spiceinit and PDK_ROOT / PDK in the environment; files that the deck writes there with
`wrdata NAME.dat ...` come back as number tables (small sweeps, never transient waveforms).

Any failed `.measure`, "timestep too small", non-convergence, missing model or subcircuit, or non-zero
exit raises RunError naming the deck file and ngspice's message. Nothing is ever substituted.
"""
from __future__ import annotations

import math
import os
import re
import resource
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path

from ..errors import RunError

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


@lru_cache(maxsize=16)
def _kit_runtime(root: str, name: str) -> tuple[str, tuple]:
    from ..kit import Kit, kit_spec
    k = Kit(Path(root), name, kit_spec(name).library)
    return k.spiceinit_text(), tuple(sorted(k.env().items()))


def runtime_for(deck_text: str) -> tuple[str, dict]:
    """(.spiceinit text, extra environment) a deck runs with: the runner's own (SPICEINIT) unless the
    deck names a kit with its own set-up (kit.Kit.runtime_line, e.g. IHP's OSDI loads)."""
    from ..kit import runtime_of
    k = runtime_of(deck_text)
    if k is None or not k.spec.spiceinit:
        return SPICEINIT, {}
    init, env = _kit_runtime(str(k.pdk_root), k.name)
    return init, dict(env)


def spiceinit_for(deck_text: str) -> str:
    return runtime_for(deck_text)[0]

_MEAS_DECL = re.compile(r"^\s*\.meas(?:ure)?\s+(?:tran|dc|ac|op)\s+(\S+)", re.I | re.M)
_CTRL_MEAS = re.compile(r"^\s*meas(?:ure)?\s+(?:tran|dc|ac|op)\s+(\S+)", re.I | re.M)
# a result a .control script computes itself (the sequential constraint searches) and prints as
# `echo "NAME = $&vec"`: expected like a measure, and missing it is the same error
_ECHO_RES = re.compile(r'^\s*echo\s+"([A-Za-z_]\w*) = ', re.M)
_MEAS_OUT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s+=\s+([-+0-9.eEnaiNAIf]+)", re.M)
_FATAL = [
    (re.compile(r"timestep too small", re.I), "timestep too small"),
    (re.compile(r"no convergence|iteration limit reached|gmin stepping failed|"
                r"source stepping failed|singular matrix", re.I), "non-convergence"),
    (re.compile(r"could not find a valid modelname|unknown subckt|unknown model|"
                r"no such file|could not find include file|can't find model", re.I), "missing model/file"),
    (re.compile(r"\bmeasure\b.*\bfailed\b|^Error: measure", re.I | re.M), "failed .measure"),
    (re.compile(r"^\s*Error\b.*$", re.I | re.M), "ngspice error"),
]
_ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
# a .control deck with several transients reports `rusage trantime` after each: cumulative per process
_TRANTIME = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.M)


def deck_dir() -> Path:
    return Path(os.environ.get("TTW_OUT", "out")) / "decks"


def expected_measures(deck_text: str) -> list[str]:
    return [n.lower() for n in _MEAS_DECL.findall(deck_text) + _CTRL_MEAS.findall(deck_text)
            + _ECHO_RES.findall(deck_text)]


def parse_output(log: str) -> dict[str, float]:
    out = {}
    for name, val in _MEAS_OUT.findall(log):
        try:
            out[name.lower()] = float(val)
        except ValueError:
            continue
    return out


def _first_fatal(log: str) -> str | None:
    for rx, kind in _FATAL:
        m = rx.search(log)
        if m:
            line = log[log.rfind("\n", 0, m.start()) + 1: log.find("\n", m.end()) if "\n" in log[m.end():] else None]
            return f"{kind}: {line.strip()[:200]}"
    return None


def _read_dat(path: Path) -> list[list[float]]:
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if parts:
            rows.append([float(x) for x in parts])
    return rows


def run_deck(deck_text: str, name: str, timeout: float = 900) -> dict:
    """Run one deck; return {"meas": {...}, "data": {file: rows}, "analysis_time": s}."""
    dd = deck_dir()
    deck_path = (dd / f"{name}.sp").resolve()
    try:
        dd.mkdir(parents=True, exist_ok=True)
        deck_path.write_text(deck_text)
    except OSError as e:
        raise RunError(f"{deck_path}: cannot write the deck: {e.strerror or e}") from None
    with tempfile.TemporaryDirectory(prefix="ttw_ng_") as tmp:
        init, env_add = runtime_for(deck_text)
        Path(tmp, ".spiceinit").write_text(init)
        env = dict(os.environ, OMP_NUM_THREADS="1", **env_add)
        ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            p = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=tmp, capture_output=True,
                               text=True, timeout=timeout, env=env)
        except subprocess.TimeoutExpired:
            raise RunError(f"{deck_path}: ngspice did not finish within {timeout:.0f} s") from None
        log = p.stdout + "\n" + p.stderr
        Path(str(deck_path)[:-3] + ".log").write_text(log)
        fatal = _first_fatal(log)
        if fatal:
            raise RunError(f"{deck_path}: {fatal}")
        if p.returncode != 0:
            tail = [l for l in log.splitlines() if l.strip()][-1:] or ["(no output)"]
            raise RunError(f"{deck_path}: ngspice exit {p.returncode}: {tail[0][:200]}")
        wanted = expected_measures(deck_text)
        got = parse_output(p.stdout)
        meas = {m: got[m] for m in wanted if m in got}
        missing = [m for m in wanted if m not in got]
        if missing:
            raise RunError(f"{deck_path}: failed .measure: {', '.join(missing)} not reported")
        bad = [f"{m} = {v}" for m, v in meas.items() if not math.isfinite(v)]
        if bad:
            raise RunError(f"{deck_path}: non-finite .measure: {', '.join(bad[:3])}")
        data = {f.name: _read_dat(f) for f in sorted(Path(tmp).glob("*.dat"))}
        for fname, rows in data.items():
            if not rows:
                raise RunError(f"{deck_path}: {fname} written empty")
        at = sum(float(x) for x in _ANALYSIS.findall(log))
        tt = [float(x) for x in _TRANTIME.findall(log)]
        ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        # analysis_time is ngspice's own clock (wall time: it grows when the process waits for a core);
        # cpu_time the process's user + system time (what the benchmark's scaling figures divide by)
        cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
        return {"meas": meas, "data": data, "analysis_time": at if at or not tt else max(tt),
                "cpu_time": round(cpu, 4)}
