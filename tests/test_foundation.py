"""Foundation: kit discovery, fast model loading, runner errors, cache and pool."""
import json
import multiprocessing as mp
import os
import time

import pytest

from ttw.run.cache import Cache, included_files, run_key
from ttw.decks import pwl, render
from ttw.errors import KitError, RunError
from ttw.kit import Kit
from ttw.run.pool import Job, run_jobs
from ttw.run.runner import SPICEINIT, run_deck

VDD = 1.8


def inv_deck(models: str, load="10f", extra="") -> str:
    d = render("inv_delay", corner="tt", vdd=VDD, temp=25, models=models, wp=1, wn=0.65,
               pwl=pwl([(0, 0), (1e-10, 0), (2e-10, VDD), (1e-9, VDD), (1.1e-9, 0)]), load=load,
               tstep="1p", tstop="2n", v50=VDD / 2, v20=0.2 * VDD, v80=0.8 * VDD)
    return d.replace(".end\n", extra + ".end\n")


def test_missing_section_and_root_named(kit, tmp_path):
    with pytest.raises(KitError, match=r"section 'xx' not found in .*sky130\.lib\.spice"):
        kit.corner_models("xx")
    with pytest.raises(KitError, match=str(tmp_path / "nokit")):
        Kit.sky130(tmp_path / "nokit")
    with pytest.raises(KitError, match="cell sky130_fd_sc_hd__nosuch not found"):
        kit.cell_subckt("sky130_fd_sc_hd__nosuch")


def test_fast_models_bit_identical(kit, tmp_cache):
    """Point 2: the per-corner file gives exactly the delay of `.lib combined tt`."""
    fast = run_deck(inv_deck(kit.model_line("tt", fast=True)), "bitid_fast")["meas"]
    full = run_deck(inv_deck(kit.model_line("tt", fast=False)), "bitid_full")["meas"]
    assert fast["tpd_hl"] > 1e-12 and fast["tpd_lh"] > 1e-12
    assert fast == full  # exact equality of every measured number


def test_failed_measure_names_deck_and_is_not_cached(kit, tmp_cache):
    bad = inv_deck(kit.model_line("tt"), extra=".measure tran never trig v(a) val=5 rise=1 "
                                             "targ v(y) val=0.9 fall=1\n")
    with pytest.raises(RunError, match=r"bad_meas\.sp: failed \.measure"):
        run_jobs([Job("bad_meas", bad)], n_jobs=1, cache=tmp_cache)
    assert tmp_cache.get(run_key(bad, SPICEINIT)) is None
    assert not list(tmp_cache.root.rglob("*.json"))


def test_missing_model_and_timestep_errors(kit, tmp_cache):
    nomodel = inv_deck(kit.model_line("tt")).replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nosuch ")
    with pytest.raises(RunError, match=r"nomodel\.sp: "):
        run_deck(nomodel, "nomodel")
    # tolerances no step can meet, one iteration per step: ngspice gives up with "Timestep too small"
    tiny = inv_deck(kit.model_line("tt"), extra=".option itl4=1 reltol=1e-14 abstol=1e-30 vntol=1e-30 "
                                                "chgtol=1e-30\n")
    with pytest.raises(RunError, match=r"tiny\.sp: timestep too small"):
        run_deck(tiny, "tiny", timeout=120)


def test_cache_hit_and_warm_speed(kit, tmp_cache):
    jobs = [Job(f"hit{i}", inv_deck(kit.model_line("tt"), load=f"{5 + 5 * i}f")) for i in range(4)]
    t0 = time.time()
    cold = run_jobs(jobs, n_jobs=2, cache=tmp_cache)
    t_cold = time.time() - t0
    t0 = time.time()
    warm = run_jobs(jobs, n_jobs=2, cache=tmp_cache)
    t_warm = time.time() - t0
    from ttw.run import pool
    assert pool.LAST_STATS.hits == 4 and pool.LAST_STATS.runs == 0
    assert warm == cold  # served from the cache: identical, analysis_time included
    assert [r["meas"]["tpd_hl"] for r in cold] == sorted(r["meas"]["tpd_hl"] for r in cold)
    print(f"cold {t_cold:.2f}s warm {t_warm:.3f}s speedup {t_cold / t_warm:.0f}x")


def test_copied_model_card_misses_cache(kit, tmp_cache, tmp_path):
    """Mission fault 3: the deck text stays, an included file gets another card: miss, new value."""
    card = tmp_path / "card.spice"
    card.write_text(f".include {kit.corner_models('tt')}\n")
    deck = inv_deck(f".include {card}")
    assert card.resolve() in included_files(deck, tmp_path)
    assert kit.corner_models("tt") in included_files(deck, tmp_path)
    before = run_jobs([Job("card", deck)], n_jobs=1, cache=tmp_cache)[0]["meas"]
    card.write_text(f".include {kit.corner_models('ss')}\n")  # another card copied over, deck unchanged
    from ttw.run import pool
    after = run_jobs([Job("card", deck)], n_jobs=1, cache=tmp_cache)[0]["meas"]
    assert pool.LAST_STATS.hits == 0 and pool.LAST_STATS.runs == 1
    assert after["tpd_hl"] > before["tpd_hl"] * 1.05  # ss is slower than tt


def test_corrupt_entry_detected_and_rerun(kit, tmp_cache):
    deck = inv_deck(kit.model_line("tt"))
    first = run_jobs([Job("corrupt", deck)], n_jobs=1, cache=tmp_cache)[0]
    path = tmp_cache.path(run_key(deck, SPICEINIT))
    raw = path.read_text()
    path.write_text(raw[: len(raw) // 2])  # truncated
    again = run_jobs([Job("corrupt", deck)], n_jobs=1, cache=tmp_cache)
    from ttw.run import pool
    assert pool.LAST_STATS.discarded == 1 and pool.LAST_STATS.runs == 1
    assert again[0]["meas"] == first["meas"] and again[0]["data"] == first["data"]
    entry = json.loads(path.read_text())  # rewritten whole
    entry["value"]["meas"]["tpd_hl"] *= 2  # a value edited without its checksum
    path.write_text(json.dumps(entry))
    assert Cache(tmp_cache.root).get(run_key(deck, SPICEINIT)) is None


def _writer(args):
    root, out, decks = args
    os.environ["TTW_OUT"] = out
    return [r["meas"] for r in run_jobs([Job(n, d) for n, d in decks], n_jobs=1, cache=Cache(root))]


def test_concurrent_writers_lose_nothing(kit, tmp_cache, tmp_path):
    decks = [(f"conc{i}", inv_deck(kit.model_line("tt"), load=f"{3 + i}f")) for i in range(6)]
    args = (str(tmp_cache.root), str(tmp_path / "out"), decks)
    with mp.get_context("spawn").Pool(2) as p:
        a, b = p.map(_writer, [args, (args[0], args[1], decks[::-1])])
    assert a == b[::-1]
    entries = list(tmp_cache.root.rglob("*.json"))
    assert len(entries) == 6
    fresh = Cache(tmp_cache.root)
    assert all(fresh.get(run_key(d, SPICEINIT)) is not None for _, d in decks)
    assert fresh.discarded == 0


def test_dask_backend_matches_local_pool(kit, tmp_cache, tmp_path):
    from dask.distributed import LocalCluster
    decks = [Job(f"dask{i}", inv_deck(kit.model_line("tt"), load=f"{2 + 4 * i}f")) for i in range(3)]
    local = run_jobs(decks, n_jobs=2, cache=tmp_cache)
    with LocalCluster(n_workers=2, threads_per_worker=1, host="127.0.0.1", dashboard_address=None,
                      processes=True) as cluster:
        remote = run_jobs(decks, cache=Cache(tmp_path / "cache_dask"), dask=cluster.scheduler_address)
    from ttw.run import pool
    assert pool.LAST_STATS.runs == 3
    assert [r["meas"] for r in remote] == [r["meas"] for r in local]


def test_cli_help_lists_every_command():
    import subprocess
    import sys
    from ttw.cli import COMMANDS
    out = subprocess.run([sys.executable, "-m", "ttw", "--help"], capture_output=True, text=True)
    assert out.returncode == 0
    for name in COMMANDS:
        assert name in out.stdout
        sub = subprocess.run([sys.executable, "-m", "ttw", name, "--help"], capture_output=True, text=True)
        assert sub.returncode == 0 and "usage: ttw " + name in sub.stdout, (name, sub.stderr[-300:])
