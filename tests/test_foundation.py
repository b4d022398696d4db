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


@pytest.mark.parametrize("name", ["sky130A", "ihp-sg13g2"])
def test_cache_key_is_path_free(name, tmp_path, monkeypatch):
    """Issue 18: the key holds file contents, not paths. The same kit bytes at another PDK_ROOT and the
    cache moved to another folder give the same key (0 decks run); one changed byte in an included model
    file gives another key."""
    from ttw.char.comb import function_deck
    from ttw.kit.pvt import PVT
    from ttw.run import pool
    from ttw.run.runner import spiceinit_for
    from ttw.watch.fault import copy_kit
    kit = Kit.open(name)
    cell = f"{kit.library}__inv_1" if name == "sky130A" else "sg13g2_inv_1"
    pvt = PVT.parse(kit.ref_pvt)
    monkeypatch.setenv("TTW_CACHE", str(tmp_path / "cache_a"))
    deck_a = function_deck(kit, cell, pvt)[0]
    key_a = run_key(deck_a, spiceinit_for(deck_a))
    first = run_jobs([Job("pathfree_a", deck_a)], n_jobs=1, cache=Cache(tmp_path / "cache_a" / "results"))
    assert pool.LAST_STATS.runs == 1
    # the kit copied to another PDK_ROOT, the cache folder moved: another deck text, the same key, a hit
    copy = copy_kit(kit, tmp_path / "pdk2")   # as a user copies a kit (ttw.watch.fault)
    (tmp_path / "cache_a").rename(tmp_path / "cache_b")
    monkeypatch.setenv("TTW_CACHE", str(tmp_path / "cache_b"))
    deck_b = function_deck(copy, cell, pvt)[0]
    assert deck_b != deck_a and str(tmp_path / "cache_b") in deck_b
    assert run_key(deck_b, spiceinit_for(deck_b)) == key_a
    again = run_jobs([Job("pathfree_b", deck_b)], n_jobs=1, cache=Cache(tmp_path / "cache_b" / "results"))
    assert pool.LAST_STATS.runs == 0 and pool.LAST_STATS.hits == 1 and again == first
    # one byte of one included model file changed in the copy: another key
    from pathlib import Path
    inc = sorted(f for f in included_files(deck_b, Path(".")) if str(tmp_path / "pdk2") in str(f))
    victim = next(f for f in inc if f.stat().st_size > 1000)
    text = victim.read_text()
    victim.write_text(text[:-2] + ("x" if text[-2] != "x" else "y") + text[-1])
    assert run_key(deck_b, spiceinit_for(deck_b)) != key_a


def test_unreadable_cache_entry_is_discarded_with_a_warning(kit, tmp_cache, capsys):
    """Random bytes in an entry (not even text): one warning line naming it, the deck runs again."""
    deck = inv_deck(kit.model_line("tt"), load="7f")
    first = run_jobs([Job("garbage", deck)], n_jobs=1, cache=tmp_cache)[0]
    path = tmp_cache.path(run_key(deck, SPICEINIT))
    path.write_bytes(os.urandom(512) + b"\xff\xfe")
    again = run_jobs([Job("garbage", deck)], n_jobs=1, cache=tmp_cache)[0]
    err = capsys.readouterr().err
    assert f"cache entry {path} is unreadable or corrupt" in err
    from ttw.run import pool
    assert pool.LAST_STATS.runs == 1 and again["meas"] == first["meas"]


def test_ctrl_c_one_line_and_progress(tmp_path):
    """Issue 18: a run says at once how many decks it will run and how many are cached, and Ctrl-C gives
    one line ("interrupted: N of M decks ... cached; rerun to resume"), exit 130, no traceback."""
    import shutil
    import signal
    import subprocess
    import sys
    from pathlib import Path
    from ttw.kit import cache_root
    cache = tmp_path / "cache"
    if (cache_root() / "liberty").is_dir():      # parsed header facts, where an earlier test left them:
        shutil.copytree(cache_root() / "liberty", cache / "liberty")   # no whole-file parse here
    # (a clean CI clone may run this first: the cold start reads the header and the cell from pieces)
    env = dict(os.environ, TTW_CACHE=str(cache), TTW_OUT=str(tmp_path / "out"),
               PYTHONPATH=str(Path(__file__).resolve().parents[1]))
    p = subprocess.Popen([sys.executable, "-m", "ttw", "cell", "--cells", "sky130_fd_sc_hd__nor3_2", "--out",
                          str(tmp_path / "o"), "-j", "2"], env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                         text=True)
    lines, t0 = [], time.time()
    while time.time() - t0 < 120:
        line = p.stderr.readline()
        lines.append(line)
        if line.startswith("[timing]"):
            break
    assert any(l.startswith("[timing]") and "cached" in l and "to run" in l for l in lines), lines
    p.send_signal(signal.SIGINT)
    out, err = p.communicate(timeout=60)
    err = "".join(lines) + err
    assert p.returncode == 130, err
    assert "Traceback" not in err
    assert [l for l in err.splitlines() if "interrupted:" in l and "rerun to resume" in l], err
    time.sleep(0.5)
    left = subprocess.run(["pgrep", "-f", str(tmp_path / "out" / "decks")], capture_output=True, text=True).stdout
    assert not left.strip(), f"ngspice still running after Ctrl-C: {left}"


def test_bad_output_folder_and_disk_full(tmp_path, monkeypatch, capsys):
    """Issue 18: an output folder that cannot be written is one line naming it, before any simulation;
    a full disk while writing is one line naming the file and leaves no temporary file behind."""
    import errno
    import subprocess
    import sys
    from pathlib import Path
    from ttw.kit import atomic_write_text
    blocker = tmp_path / "a_file"
    blocker.write_text("not a folder")
    t0 = time.time()
    r = subprocess.run([sys.executable, "-m", "ttw", "cell", "--cells", "sky130_fd_sc_hd__clkinv_8", "--out",
                        str(blocker / "out")], capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parents[1])))
    assert r.returncode == 1 and "Traceback" not in r.stderr
    assert f"output folder {blocker / 'out' / 'lib'} is not writable" in r.stderr
    assert "[function]" not in r.stderr and time.time() - t0 < 30      # nothing was simulated

    real_open = open

    def full(path, mode="r", *a, **k):
        f = real_open(path, mode, *a, **k)
        if "w" in mode:
            def write(_):
                raise OSError(errno.ENOSPC, "No space left on device")
            f.write = write
        return f
    monkeypatch.setattr("builtins.open", full)
    target = tmp_path / "lib" / "x.lib"
    with pytest.raises(KitError, match=f"cannot write {target}: No space left on device"):
        atomic_write_text(target, "library (x) {}\n")
    monkeypatch.undo()
    assert not list((tmp_path / "lib").iterdir())                     # no .tmp left behind


def test_pvt_not_shipped_says_which_header(kit, capsys):
    from ttw.kit.pvt import PVT, shipped_for
    p = shipped_for(kit, PVT.make("tt", 25, 1.25))
    assert p.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    err = capsys.readouterr().err
    assert "tt_025C_1v25 is not a shipped PVT of sky130A: thresholds, units and index grids from " \
           "sky130_fd_sc_hd__tt_025C_1v80.lib" in err
    shipped_for(kit, PVT.make("tt", 25, 1.25))
    assert capsys.readouterr().err == ""                               # said once per process


def test_jobs_below_one_is_an_error():
    import subprocess
    import sys
    from pathlib import Path
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parents[1]))
    for j in ("0", "-1"):
        r = subprocess.run([sys.executable, "-m", "ttw", "cell", "-j", j], capture_output=True, text=True, env=env)
        assert r.returncode == 2 and f"-j {j}: needs at least 1 ngspice process" in r.stderr


def test_spice_options_are_an_input(kit, tmp_cache):
    """Issue 18: --spice-option / --max-step enter the deck text (so the cache key): a run with
    reltol=1e-6 and a 1 ps cap is another key and another (measured) value than the default deck, and
    with no option the rendered deck is exactly the template's."""
    from ttw.decks import SpiceOptions, apply_options, set_options
    base = inv_deck(kit.model_line("tt"), load="11f")
    assert apply_options(base) == base
    try:
        set_options(SpiceOptions((("reltol", "1e-6"), ("method", "gear")), "0.5p"))
        tuned = inv_deck(kit.model_line("tt"), load="11f")
    finally:
        set_options(SpiceOptions())
    assert ".option reltol=1e-6\n.option method=gear\n.end" in tuned and ".tran 0.5p 2n" in tuned
    assert run_key(tuned, SPICEINIT) != run_key(base, SPICEINIT)
    a, b = run_jobs([Job("opt_base", base), Job("opt_tuned", tuned)], n_jobs=2, cache=tmp_cache)
    assert a["meas"]["tpd_hl"] != b["meas"]["tpd_hl"]
    assert abs(a["meas"]["tpd_hl"] / b["meas"]["tpd_hl"] - 1) < 0.05     # the same circuit, finer numerics


def test_version_and_list():
    """Issue 18: `ttw --version` names ttw, its commit and ngspice; `ttw list` names what a kit offers."""
    import subprocess
    import sys
    from pathlib import Path
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parents[1]))
    v = subprocess.run([sys.executable, "-m", "ttw", "--version"], capture_output=True, text=True, env=env)
    assert v.returncode == 0 and v.stdout.startswith("ttw ") and "ngspice-45" in v.stdout
    p = subprocess.run([sys.executable, "-m", "ttw", "list", "pvts", "--kit", "sg13g2"], capture_output=True,
                       text=True, env=env)
    assert "typ_1p20V_25C   (reference)" in p.stdout and len(p.stdout.splitlines()) == 6
    d = subprocess.run([sys.executable, "-m", "ttw", "list", "devices"], capture_output=True, text=True, env=env)
    assert d.stdout.splitlines()[0].split()[0] == "nfet_01v8" and len(d.stdout.splitlines()) == 7
    c = subprocess.run([sys.executable, "-m", "ttw", "list", "cells"], capture_output=True, text=True, env=env)
    assert "sky130_fd_sc_hd__dfxtp_1" in c.stdout.split() and len(c.stdout.split()) > 400


def test_list_into_closed_pipe():
    """`ttw list cells | head -1`: the reader goes away early; ttw says nothing on stderr (no traceback)."""
    import subprocess
    import sys
    from pathlib import Path
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parents[1]))
    # the read end is closed before ttw has started (it takes ~1 s to import), so its first write meets a
    # pipe without a reader, the case `| head` produces whenever head exits first
    p = subprocess.Popen([sys.executable, "-m", "ttw", "list", "cells"], stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, env=env)
    p.stdout.close()
    err = p.stderr.read().decode()
    rc = p.wait()
    assert "Traceback" not in err and "BrokenPipe" not in err, err
    assert rc == 141, rc

def test_dask_cluster_liberty_byte_identical(tmp_path):
    """Issue 22: `ttw library --dask` on a dask.distributed cluster started as the README says (`dask
    scheduler` + `dask worker`, loopback here) writes the same Liberty bytes (each cell's file and the
    merged library) as the local pool, each run from its own empty cache (every deck simulated twice).
    Cold cost: clkinv_1 on the kit grid and the tie cell conb_1 (~5 s each side on 2 cores) plus the
    cluster's start (~5 s)."""
    import os
    import subprocess
    import sys
    import time
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    env = dict(os.environ, PYTHONPATH=str(root))       # the workers import this tree's ttw
    sched_file = tmp_path / "scheduler.json"
    procs = [subprocess.Popen(["dask", "scheduler", "--host", "127.0.0.1", "--port", "0", "--no-dashboard",
                               "--scheduler-file", str(sched_file)], env=env, cwd=root,
                              stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)]
    try:
        for _ in range(300):
            if sched_file.exists() and sched_file.stat().st_size:
                break
            time.sleep(0.1)
        address = json.loads(sched_file.read_text())["address"]
        procs.append(subprocess.Popen(["dask", "worker", address, "--nworkers", "2", "--nthreads", "1",
                                       "--host", "127.0.0.1", "--no-dashboard"], env=env, cwd=root,
                                      stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL))
        libs = {}
        for how, extra in (("local", ["-j", "2"]), ("dask", ["--dask", address])):
            run_env = dict(env, TTW_CACHE=str(tmp_path / f"cache_{how}"), TTW_OUT=str(tmp_path / f"out_{how}"))
            out = subprocess.run([sys.executable, "-m", "ttw", "library", "--cells", "sky130_fd_sc_hd__clkinv_1",
                                  "sky130_fd_sc_hd__conb_1", "--no-power", "--no-compare",
                                  "--out", str(tmp_path / f"out_{how}"), *extra],
                                 env=run_env, cwd=root, capture_output=True, text=True, timeout=600)
            assert out.returncode == 0, out.stderr[-2000:]
            assert "0 cached" in out.stderr                 # cold: every deck ran on this side
            libs[how] = sorted((tmp_path / f"out_{how}" / "lib").rglob("*.lib"))
        assert [p.name for p in libs["local"]] == [p.name for p in libs["dask"]] and libs["local"]
        for a, b in zip(libs["local"], libs["dask"]):
            assert a.read_bytes() == b.read_bytes(), a.name
    finally:
        for p in reversed(procs):
            p.terminate()
            try:
                p.wait(timeout=20)
            except subprocess.TimeoutExpired:
                p.kill()
