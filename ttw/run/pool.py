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
import time
from contextlib import nullcontext
from dataclasses import dataclass
from pathlib import Path

from joblib import Parallel, delayed, parallel_config

from .cache import Cache, run_key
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


@dataclass
class PoolStats:
    hits: int = 0
    runs: int = 0
    discarded: int = 0
    analysis_time: float = 0.0
    wall: float = 0.0


LAST_STATS = PoolStats()


def _work(job: Job, key: str, cache_root: str, out_dir: str):
    os.environ["TTW_OUT"] = out_dir
    try:
        value = run_deck(job.deck, job.name)
    except TTWError as e:
        return key, None, str(e)
    Cache(Path(cache_root)).put(key, value, deck=job.name)  # never reached for a failed run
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


def default_jobs() -> int:
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def run_jobs(jobs: list[Job], n_jobs: int | None = None, cache: Cache | None = None,
             dask: str | None = None, progress: bool | None = None, label: str = "ngspice") -> list[dict]:
    """Results in the order of `jobs`. Raises RunError listing every failed deck."""
    global LAST_STATS
    t0 = time.time()
    cache = cache or Cache()
    stats = PoolStats()
    keys = [run_key(j.deck, spiceinit_for(j.deck)) for j in jobs]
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
    if todo:
        n = n_jobs or default_jobs()
        tty = sys.stderr.isatty()
        show = (tty or len(todo) >= 20) if progress is None else progress
        step = 1 if tty else max(1, len(todo) // 10)
        out_dir = os.path.abspath(os.environ.get("TTW_OUT", "out"))
        if dask:
            from dask.distributed import Client
            client = Client(dask)
            ctx = parallel_config(backend="dask")
        else:
            client = None
            ctx = parallel_config(backend="loky", n_jobs=n) if n > 1 else nullcontext()
        total = len(todo)
        # longest first, so that no long deck starts last and runs alone (the pool's tail)
        todo = dict(sorted(todo.items(), key=lambda kv: -deck_cost(kv[1].deck)))
        last = time.time()   # a progress line at least every 30 s, and every 10 % of the runs
        with ctx:
            par = Parallel(n_jobs=None if dask else n, return_as="generator_unordered")
            gen = par(delayed(_work)(j, k, str(cache.root), out_dir) for k, j in todo.items())
            for i, (k, v, err) in enumerate(gen, 1):
                if err:
                    errors.append(err)
                else:
                    results[k] = v
                    stats.runs += 1
                if show and (i == total or i % step == 0 or time.time() - last > 30):
                    last = time.time()
                    el = time.time() - t0
                    eta = el / i * (total - i)
                    print(f"\r[{label}] {i}/{total} runs, {stats.hits} cached, "
                          f"{len(errors)} failed, {el:.0f}s elapsed, ~{eta:.0f}s left",
                          end="\n" if (i == total or not tty) else "", file=sys.stderr, flush=True)
        if client is not None:
            client.close()
    for k in set(keys):
        if k in results:
            stats.analysis_time += results[k].get("analysis_time", 0.0)
    stats.wall = time.time() - t0
    LAST_STATS = stats
    if errors:
        more = f" (and {len(errors) - 1} more: " + "; ".join(errors[1:4]) + ")" if len(errors) > 1 else ""
        raise RunError(errors[0] + more)
    return [results[k] if j.part is None else split_part(results[k], j.part) for j, k in zip(jobs, keys)]


def split_part(res: dict, part: int) -> dict:
    """The results of part `part` of a several-part deck (measures named <name>_s<part>, as
    cell.arc_deck_multi writes them), named as a one-part deck names them."""
    suf = f"_s{part}"
    meas = {k[:-len(suf)]: v for k, v in res["meas"].items() if k.endswith(suf)}
    return {"meas": meas, "data": {}, "analysis_time": 0.0, "part": part}
