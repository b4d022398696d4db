"""The whole-library run's cost from its own records (issue 22): per `ttw library` run (its
library/<pvt>/summary.json) the wall time, the ngspice CPU of every deck it looked up (the cache entries'
own user + sys times, whichever run made them), the analysis floor on N cores (CPU / N: no scheduling
could beat it) and wall / floor, and per pool stage its decks and CPU share. Given two runs, the ratios
second / first. Prints; writes nothing. Usage:

    python3 bench/bench_library.py OUT/library/tt_025C_1v80/summary.json [OTHER/summary.json] [--cores 8]
    python3 bench/bench_library.py --cache $TTW_CACHE --match tt_025C_1v80__sky130   (CPU by deck kind)
"""
from __future__ import annotations

import argparse
import collections
import json
import re
from pathlib import Path


def _kind(name: str) -> str:
    for k, pat in (("structure", "__structure"), ("search (setup / hold / recovery / removal / pulse width)",
                   "__search"), ("clock-to-output", "__c2q_"), ("function", "__func"), ("pin capacitance", "__pincap"),
                   ("leakage (flip-flops: set, DC)", "__leak"), ("leakage", "__leak"), ("three-state disable", "disable"),
                   ("internal power", "__pw")):
        if pat in name:
            if k.startswith("leakage (") and not ("leakset" in name or "leakdc" in name):
                continue
            return k
    return "timing (combinational arcs)" if re.search(r"__s[0-9.]+-[0-9.]+", name) else "other"


def by_kind(cache: Path, match: str) -> None:
    agg = collections.defaultdict(lambda: [0, 0.0])
    for f in (cache / "results").rglob("*.json"):
        try:
            d = json.loads(f.read_text())
        except (OSError, ValueError):
            continue
        if match not in d.get("deck", ""):
            continue
        a = agg[_kind(d["deck"])]
        a[0] += 1
        a[1] += d.get("value", {}).get("cpu_time", 0.0)
    tot = sum(c for _, c in agg.values()) or 1e-9
    print(f"cache {cache}, decks matching {match!r}: {sum(n for n, _ in agg.values())} decks, {tot:.0f} s ngspice CPU")
    for k, (n, c) in sorted(agg.items(), key=lambda kv: -kv[1][1]):
        print(f"  {k:58s} {n:6d} decks {c:9.0f} s {100 * c / tot:5.1f} %  {c / max(n, 1):6.2f} s/deck")


def one(path: Path, cores: int) -> dict:
    s = json.loads(path.read_text())
    st = s["stats"]
    floor = st["cpu_s_all"] / cores
    print(f"{path}: {s['kit']} {s['pvt']}: {s['written']} of {s['asked']} cells written; {st['command']}")
    print(f"  wall {st['wall_s']:.0f} s with {st['jobs']} worker(s); decks looked up {st['decks_all']} "
          f"(run {st['run']}, cached {st['cached']}); ngspice CPU of every deck {st['cpu_s_all']:.0f} s "
          f"({st['cpu_s_all'] / 3600:.2f} core-hours), of the decks this run ran {st['cpu_s_run']:.0f} s")
    print(f"  analysis floor on {cores} cores {floor:.0f} s ({floor / 60:.1f} min); wall / floor "
          f"{st['wall_s'] / floor:.2f} (meaningful for a cold run only)")
    for k, (n, c) in sorted((st.get("cpu_by_stage") or {}).items(), key=lambda kv: -kv[1][1]):
        print(f"    {k:28s} {n:6d} decks {c:9.0f} s {100 * c / max(st['cpu_s_all'], 1e-9):5.1f} %")
    return s


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("summary", nargs="*", type=Path)
    ap.add_argument("--cores", type=int, default=8)
    ap.add_argument("--cache", type=Path)
    ap.add_argument("--match", default="__")
    a = ap.parse_args()
    runs = [one(p, a.cores) for p in a.summary]
    if len(runs) == 2:
        s0, s1 = (r["stats"] for r in runs)
        print(f"second / first: ngspice CPU {s1['cpu_s_all'] / s0['cpu_s_all']:.3f}, decks "
              f"{s1['decks_all'] / s0['decks_all']:.3f}, wall {s1['wall_s'] / s0['wall_s']:.3f}")
    if a.cache:
        by_kind(a.cache, a.match)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
