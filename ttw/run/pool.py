"""Job pool: joblib (loky) on this machine, or joblib's Dask backend on a dask.distributed cluster.

A job is (name, deck text). The parent looks each job up in the cache first and dispatches only the
misses; a worker runs ngspice and writes its own result into the cache at once, so an interrupted run
resumes where it stopped. Failures are collected while the other jobs finish (their results are kept),
then reported together as one RunError naming every failed deck.
"""
from __future__ import annotations

import os
import re
import sys
import threading
import time
from contextlib import nullcontext
from dataclasses import dataclass
from pathlib import Path

from joblib import Parallel, delayed, parallel_config

from . import manifest
from .cache import Cache, deck_files, run_key
from ..kit.netlist import spice_number
from ..errors import RunError, TTWError
from .runner import run_deck, spiceinit_for


@dataclass(frozen=True)
class Job:
    """`part` picks one slew's results out of a several-slew deck (cell.arc_deck_multi); jobs that
    differ only in `part` share one run and one cache entry."""
    name: str
    deck: str
    part: int | None = None
    timeout: float = 900.0       # s of ngspice wall time before the deck is an error naming it


@dataclass
class PoolStats:
    label: str = ""
    hits: int = 0
    runs: int = 0
    discarded: int = 0
    analysis_time: float = 0.0
    cpu_time: float = 0.0          # ngspice user + system time of the decks this call ran (not cached ones)
    cpu_all: float = 0.0           # the same summed over every deck of the call, cached ones as their entry says
    wall: float = 0.0


LAST_STATS = PoolStats()
#: decks that failed in this process, by key: a deck asked for again in the same process (ttw library's
#: halving of a failed batch) gives its error at once instead of running again; never written to the cache
FAILED: dict[str, str] = {}
#: the stats of every run_jobs call of this process, in order (the benchmark reads the stages from it)
HISTORY: list[PoolStats] = []


def _work(job: Job, key: str, cache_root: str, out_dir: str):
    os.environ["TTW_OUT"] = out_dir
    try:
        value = run_deck(job.deck, job.name, timeout=job.timeout)
        Cache(Path(cache_root)).put(key, value, deck=job.name)  # never reached for a failed run
    except TTWError as e:
        return key, None, str(e)
    return key, value, None


_TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.I | re.M)
def deck_cost(deck: str) -> float:
    """Rough cost of a deck for scheduling only: (sum over transients of tstop / max step) x the
    number of subcircuit instances. Never used for results."""
    steps = 0.0
    for a, b in _TRAN.findall(deck):
        try:
            steps += spice_number(b) / max(spice_number(a), 1e-15)
        except ValueError:
            steps += 1000.0
    inst = sum(1 for line in deck.splitlines() if line[:1] in "Xx")
    return (steps or 1.0) * max(inst, 1)


def jobs_arg(s: str) -> int:
    """argparse type of `-j N`: a whole number of ngspice processes, at least 1 (0 or -1 do not mean
    "all cores" here: leave -j out for that)."""
    import argparse
    try:
        n = int(s)
    except ValueError:
        raise argparse.ArgumentTypeError(f"-j {s}: not a whole number") from None
    if n < 1:
        raise argparse.ArgumentTypeError(f"-j {n}: needs at least 1 ngspice process (leave -j out for one "
                                         f"per core)")
    return n


def default_jobs() -> int:
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


#: the batch running now (for the one-line Ctrl-C message of ttw.cli): decks cached / in the batch
PROGRESS = {"cached": 0, "total": 0}


def kill_descendants() -> None:
    """SIGKILL every process below this one (the pool's workers and their ngspice runs)."""
    import signal

    def children(pid: int) -> list[int]:
        out = []
        for task in Path(f"/proc/{pid}/task").glob("*"):
            try:
                out += [int(x) for x in (task / "children").read_text().split()]
            except OSError:
                pass
        return out
    todo, seen = children(os.getpid()), []
    while todo:
        pid = todo.pop()
        seen.append(pid)
        todo += children(pid)
    for pid in reversed(seen):
        try:
            os.kill(pid, signal.SIGKILL)
        except OSError:
            pass


def check_writable(folder: Path, what: str) -> None:
    """An error naming the folder before any simulation when it cannot be written (read-only, full,
    not a folder)."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f".ttw_probe_{os.getpid()}"
        probe.write_bytes(b"ok")
        probe.unlink()
    except OSError as e:
        raise TTWError(f"{what} {folder} is not writable: {e.strerror or e}") from None


def _say(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def run_jobs(jobs: list[Job], n_jobs: int | None = None, cache: Cache | None = None,
             dask: str | None = None, progress: bool | None = None, label: str = "ngspice",
             partial: bool = False):
    """Results in the order of `jobs`. Raises RunError listing every failed deck; partial=True returns
    (results with None where a deck failed, {index in jobs: error line}) instead (a caller that has
    another form of those decks to try: ttw.char.comb's fixed-hold fallback).

    Progress (stderr; progress=False silences it): at once a line with the decks to run and those
    served from the cache, then a line at least every 10 s (terminal or not) and at every 10 % of the
    runs, then a closing line: decks run / cached / failed, wall time and summed ngspice time."""
    global LAST_STATS
    RECORD = manifest.RECORD
    t0 = time.time()
    cache = cache or Cache()
    stats = PoolStats(label)
    keys = [run_key(j.deck, spiceinit_for(j.deck)) for j in jobs]
    for j in {j.deck: j for j in jobs}.values():           # provenance: every file the decks pull in
        RECORD.files.update(deck_files(j.deck))
    results: dict[str, dict] = {}
    todo: dict[str, Job] = {}
    for j, k in zip(jobs, keys):
        if k in results or k in todo:
            continue
        v = cache.get(k)
        if v is None:
            todo[k] = j
        else:
            results[k] = v
            stats.hits += 1
    stats.discarded = cache.discarded
    errors = []
    err_by_key: dict[str, str] = {}
    for k in [k for k in todo if k in FAILED]:       # failed before in this process: the same error
        del todo[k]
        errors.append(FAILED[k])
        err_by_key[k] = FAILED[k]
    show = progress is not False
    n = n_jobs or default_jobs()
    PROGRESS.update(cached=stats.hits, total=stats.hits + len(todo))
    if show and (todo or len(jobs) >= 20):
        _say(f"[{label}] {stats.hits + len(todo)} decks: {stats.hits} cached, {len(todo)} to run"
             + (f" on {'the Dask cluster ' + dask if dask else f'{n} worker(s)'}" if todo else ""))
    if todo:
        out_dir = os.path.abspath(os.environ.get("TTW_OUT", "out"))
        check_writable(cache.root, "result cache folder")
        check_writable(Path(out_dir) / "decks", "deck folder")
        if dask:
            from dask.distributed import Client
            client = Client(dask)
            ctx = parallel_config(backend="dask")
        else:
            client = None
            ctx = parallel_config(backend="loky", n_jobs=n) if n > 1 else nullcontext()
        total = len(todo)
        step = max(1, total // 10)
        # longest first, so that no long deck starts last and runs alone (the pool's tail)
        todo = dict(sorted(todo.items(), key=lambda kv: -deck_cost(kv[1].deck)))
        done = [0]

        def line() -> str:
            el = time.time() - t0
            eta = f", ~{el / done[0] * (total - done[0]):.0f} s left" if done[0] else ""
            return (f"[{label}] {done[0]}/{total} runs, {stats.hits} cached, {len(errors)} failed, "
                    f"{el:.0f} s elapsed{eta}")

        stop = threading.Event()

        def heartbeat():                     # a line at least every 10 s, even while one deck runs long
            while not stop.wait(10.0):
                _say(line())
        beat = threading.Thread(target=heartbeat, daemon=True) if show else None
        if beat:
            beat.start()
        try:
            with ctx:
                par = Parallel(n_jobs=None if dask else n, return_as="generator_unordered")
                gen = par(delayed(_work)(j, k, str(cache.root), out_dir) for k, j in todo.items())
                for i, (k, v, err) in enumerate(gen, 1):
                    done[0] = i
                    if err:
                        errors.append(err)
                        err_by_key[k] = FAILED[k] = err
                    else:
                        results[k] = v
                        stats.runs += 1
                        stats.cpu_time += v.get("cpu_time", 0.0)
                        PROGRESS["cached"] += 1
                    if show and i % step == 0 and i < total:
                        _say(line())
        except KeyboardInterrupt:
            # Ctrl-C: the workers' ngspice processes go at once (what finished is cached already)
            kill_descendants()
            raise
        finally:
            stop.set()
            if client is not None:
                client.close()
    for k in set(keys):
        if k in results:
            stats.analysis_time += results[k].get("analysis_time", 0.0)
            stats.cpu_all += results[k].get("cpu_time", 0.0)
    stats.wall = time.time() - t0
    LAST_STATS = stats
    HISTORY.append(stats)
    RECORD.run += stats.runs
    RECORD.cached += stats.hits
    RECORD.failed += len(errors)
    RECORD.ngspice_s += sum(results[k].get("analysis_time", 0.0) for k in todo if k in results)
    if show and (todo or len(jobs) >= 20):
        _say(f"[{label}] done: {stats.runs} run, {stats.hits} cached, {len(errors)} failed; wall "
             f"{stats.wall:.1f} s, ngspice {stats.analysis_time:.1f} s")
    if errors and not partial:
        more = f" (and {len(errors) - 1} more: " + "; ".join(errors[1:4]) + ")" if len(errors) > 1 else ""
        raise RunError(errors[0] + more)
    out = [None if k not in results else results[k] if j.part is None else split_part(results[k], j.part)
           for j, k in zip(jobs, keys)]
    if partial:
        return out, {i: err_by_key[k] for i, k in enumerate(keys) if k in err_by_key}
    return out


def split_part(res: dict, part: int) -> dict:
    """The results of part `part` of a several-part deck (measures named <name>_s<part>, as
    cell.arc_deck_multi writes them), named as a one-part deck names them."""
    suf = f"_s{part}"
    meas = {k[:-len(suf)]: v for k, v in res["meas"].items() if k.endswith(suf)}
    return {"meas": meas, "data": {}, "analysis_time": 0.0, "part": part}
