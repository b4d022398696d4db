"""Diff and planted faults (issue #6) on a small sample: clkinv_8 + nor3_2 at tt_025C_1v80.

Every fault must be caught by a flagged delta on the right arcs and cells (never by an error), and a
clean rerun -- in a fresh, empty result cache, i.e. ngspice again -- must flag nothing.
Cold (empty ~/.cache/ttw): ~3-4 min on 2 cores; warm: the Liberty faults and the diffs take seconds,
the fresh-cache rerun ~20-40 s.
"""
import copy
import shutil

import numpy as np
import pytest

from ttw import cli
from ttw.watch.diff import CAP_TOL, FP_TOL, TIME_TOL, Tol, compare, compare_models, load
from ttw.watch.fault import FAULTS, SAMPLE_CELLS, length_netlist, lvt_netlist, make_baseline, make_fault

PVT = "tt_025C_1v80"
INV, NOR = SAMPLE_CELLS
JOBS = 2


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    return make_baseline(SAMPLE_CELLS, [PVT], tmp_path_factory.mktemp("diff") / "base", n_jobs=JOBS)


@pytest.fixture(scope="module")
def faulty(baseline, tmp_path_factory):
    """make(name, **kw) -> (fault.json info, DiffResult against the baseline); memoised."""
    done = {}

    def make(name, **kw):
        key = (name, tuple(sorted(kw.items())))
        if key not in done:
            out = tmp_path_factory.mktemp(name) / "cand"
            info = make_fault(name, baseline, out, n_jobs=JOBS, **kw)
            done[key] = (info, compare(baseline, out))
        return done[key]
    return make


def all_arcs(baseline, cell=None):
    r = load(baseline)
    return {(c, a.related_pin, a.pin) for (_, c), m in r.libs.items() for a in m.arcs
            if cell in (None, c)}


# ----------------------------------------------------------------------------------------- the rule
def test_tolerance_rule_and_defaults():
    t = Tol(0.005, 0.5)
    assert t.limit(10.0) == 0.5 and t.limit(1000.0) == pytest.approx(5.0)
    # the stated defaults (do not loosen them to make a run pass)
    assert (TIME_TOL.rel, TIME_TOL.abs) == (0.001, 0.1)          # 0.1 %, 0.1 ps (reason: diff.py docstring)
    assert (CAP_TOL.rel, CAP_TOL.abs) == (0.005, 0.01)           # 0.5 %, 0.01 fF
    assert FP_TOL["Vt0"].abs == 2.0                                # mV


def test_identical_and_categorical(baseline):
    r = load(baseline)
    assert compare(baseline, baseline).n_flagged == 0
    cand = {k: copy.deepcopy(v) for k, v in r.libs.items()}
    c = cand[(PVT, NOR)]
    c.arcs.pop()                                      # a missing arc
    c.pins["Y"].function = "(!A&!B)"                  # a changed function
    res = compare_models(r.libs, cand)
    f = res.flagged
    assert set(f.cell) == {NOR}
    assert set(f.table) == {"arc", "function"} and (f.kind == "categorical").all()


def test_netlist_edits(kit):
    sub = kit.cell_subckt(NOR)
    lv = lvt_netlist(sub)
    assert lv.count("nfet_01v8_lvt ") == sub.count("nfet_01v8 ") and "pfet_01v8_hvt" in lv
    ln, inst, gate = length_netlist(sub)
    assert (inst, gate) == ("X0", "B")
    assert "l=300000u" in ln.splitlines()[1] and ln.splitlines()[2:] == sub.splitlines()[2:]


# ----------------------------------------------------------------------------------------- reruns
def test_clean_rerun_fresh_cache_is_bit_identical(baseline, tmp_path):
    """Rerun noise: ngspice again (private empty cache) for one cell -> identical files, zero flags."""
    sub = tmp_path / "base_inv"
    (sub / "lib" / PVT).mkdir(parents=True)
    shutil.copy2(baseline / "lib" / PVT / f"{INV}.lib", sub / "lib" / PVT)
    import pandas as pd
    fp = pd.read_csv(baseline / "fingerprints.csv")
    fp[fp.cell == INV].to_csv(sub / "fingerprints.csv", index=False, float_format="%.6g")
    out = tmp_path / "rerun"
    make_fault("clean", sub, out, n_jobs=JOBS, fresh_cache=True)
    from ttw.run import pool
    assert pool.LAST_STATS.runs > 0 and pool.LAST_STATS.hits == 0     # really simulated again
    assert (out / "lib" / PVT / f"{INV}.lib").read_bytes() == (sub / "lib" / PVT / f"{INV}.lib").read_bytes()
    assert (out / "fingerprints.csv").read_bytes() == (sub / "fingerprints.csv").read_bytes()
    res = compare(sub, out)
    assert res.n_flagged == 0 and len(res.points) > 200
    assert (res.points.abs_delta == 0).all()


def test_clean_rerun_no_flags(faulty, gate):
    info, res = faulty("clean")
    _gate_row(gate, 'clean rerun', res, clean=True)
    assert res.n_flagged == 0


def _gate_row(gate, label, res, clean=False):
    """A summary row; the asserts below decide pass/fail on the right arcs, this shows the count."""
    n = res.n_flagged
    gate(label, f"{n} points flagged", "0" if clean else "> 0, right arcs", (n == 0) == clean)


# ----------------------------------------------------------------------------------------- faults
def test_fault1_ss_under_tt_label(baseline, faulty, gate):
    info, res = faulty("tt-is-ss")
    _gate_row(gate, 'fault 1 ss under tt label', res, clean=False)
    assert res.flagged_cells() == {INV, NOR}
    assert res.flagged_arcs() == all_arcs(baseline)                   # every arc of every cell
    d = res.points[res.points.table.isin(["cell_rise", "cell_fall"])]
    assert np.median(d.abs_delta) > 0                                   # slower
    vt = res.flagged[res.flagged.table == "Vt0"]
    assert len(vt) == 4 and (vt.abs_delta > 20).all()                   # every device: Vt0 up (mV)


def test_fault2_lvt_in_one_cell(baseline, faulty, gate):
    info, res = faulty("lvt", cell=NOR)
    _gate_row(gate, 'fault 2 lvt nfet in nor3_2', res, clean=False)
    assert res.flagged_cells() == {NOR}                                  # clkinv_8 not flagged
    assert res.flagged_arcs() >= all_arcs(baseline, NOR)
    f = res.flagged
    assert set(f[f.table == "cell_fall"].related_pin) == {"A", "B", "C"}
    vt = f[(f.table == "Vt0")]
    assert len(vt) == 1 and vt.iloc[0].pin == "nfet_01v8" and vt.iloc[0].abs_delta < -20
    assert "nfet_01v8 -> nfet_01v8_lvt" in set(f[f.table == "device"].change)


def test_fault3_copied_card_cache_misses(baseline, faulty, gate):
    info, res = faulty("card")
    _gate_row(gate, 'fault 3 copied model card', res, clean=False)
    assert info["deck_unchanged"] and info["key_changed"]             # same deck text, another key
    assert res.flagged_cells() == {INV, NOR}
    assert res.flagged_arcs() == all_arcs(baseline)
    vt = res.flagged[res.flagged.table == "Vt0"]
    # ff card: every device's Vt0 flagged (tolerance 2 mV) and down. Magnitudes with the staged fit
    # (session 2): -78.7 mV (both pfet_01v8_hvt), -34.5 / -18.6 mV (the two nfets); the bound here was
    # -20 mV for the one-stage fit, now 5x the tolerance, below the smallest measured shift.
    assert len(vt) == 4 and (vt.abs_delta < -10).all()


def test_fault4_rise_fall_swapped(faulty, gate):
    info, res = faulty("swap-rise-fall")
    _gate_row(gate, 'fault 4 rise/fall swapped', res, clean=False)
    a = info["arcs"][0]
    f = res.flagged
    assert res.flagged_arcs() == {(a["cell"], a["related_pin"], a["pin"])}
    assert set(f.table) == {"cell_rise", "cell_fall"}
    assert set(f.when.dropna()) == ({a["when"]} if a["when"] else set())


def test_fault5_unit_off_by_1000(faulty, gate):
    info, res = faulty("unit", cell=NOR)
    _gate_row(gate, 'fault 5 time unit x1000', res, clean=False)
    assert info["time_unit"] == ["1ns", "1ps"]
    f = res.flagged
    assert res.flagged_cells() == {NOR}
    t = res.points[(res.points.cell == NOR) & res.points.table.isin(
        ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])]
    big = t[t.base.abs() > 1.0]                                         # above 1 ps: all flagged
    assert big.flagged.all()
    # the unit is said first: the header fact, and the slew axis read 1000x smaller is a changed grid
    assert {"source_time_unit"} <= set(f[f.kind == "header"].table)
    assert (f.kind == "grid").any() and f[f.kind == "grid"].table.str.endswith(".grid").all()
    assert not f.table.str.contains("capacitance").any()               # caps untouched


def test_fault6_wrong_timing_sense(faulty, gate):
    info, res = faulty("sense", cell=NOR)
    _gate_row(gate, 'fault 6 wrong timing_sense', res, clean=False)
    a = info["arcs"][0]
    f = res.flagged
    assert len(f) == 1 and f.iloc[0].table == "timing_sense" and f.iloc[0].kind == "categorical"
    assert (f.iloc[0].cell, f.iloc[0].related_pin, f.iloc[0].pin) == (NOR, a["related_pin"], a["pin"])
    assert f.iloc[0].change == f"{a['timing_sense']} -> {a['new_timing_sense']}"


def test_fault7_length_doubled(faulty, gate):
    info, res = faulty("length", cell=NOR)          # X0: nfet, gate B, L 0.15 -> 0.30 um
    _gate_row(gate, 'fault 7 L doubled in nor3_2', res)
    assert (info["inst"], info["gate"]) == ("X0", "B")
    f = res.flagged
    assert res.flagged_cells() == {NOR}
    assert (NOR, "B", "Y") in res.flagged_arcs()
    assert f[f.table == "cell_fall"].related_pin.unique().tolist() == ["B"]
    assert set(f[f.arc.str.startswith("pin")].pin) == {"B"}


# ----------------------------------------------------------------------------------------- sensitivity
def test_sensitivity_delay_one_percent(faulty):
    info, res = faulty("sens-delay", scale=1.01)
    a = info["arcs"][0]
    assert res.flagged_arcs() == {(a["cell"], a["related_pin"], a["pin"])}
    assert set(res.flagged.table) == {"cell_rise"}
    _, res2 = faulty("sens-delay", scale=1.0005)     # 0.05 %: below the 0.1 % bound, not flagged
    assert res2.n_flagged == 0


def test_sensitivity_vt0_5mv(faulty):
    info, res = faulty("sens-vt0", shift_mv=5.0)
    f = res.flagged
    curve = {"Vt_cc_lin", "Vt_cc_sat", "Id_on_A", "Id_off_A"}    # read off the BSIM curves (issue 18)
    assert set(f.table) <= {"Vt0"} | curve and len(set(f.arc)) == 1          # one fingerprint row
    assert f[f.table == "Vt0"].abs_delta.iloc[0] > 4
    assert f[f.table == "Vt_cc_lin"].abs_delta.iloc[0] == pytest.approx(5.0, abs=0.5)
    info1, res1 = faulty("sens-vt0", shift_mv=1.0)  # 1 mV: below Vt0's 2 mV bound, on the curve thresholds
    f1 = res1.flagged
    assert "Vt0" not in set(f1.table) and {"Vt_cc_lin", "Vt_cc_sat"} <= set(f1.table) <= curve


# ----------------------------------------------------------------------------------------- CLI
def test_cli(baseline, faulty, tmp_path, capsys):
    with pytest.raises(SystemExit):
        cli.main(["fault", "--help"])
    helptext = capsys.readouterr().out
    assert all(name in helptext for name in FAULTS)
    out = tmp_path / "swap"
    assert cli.main(["fault", "4", str(baseline), str(out)]) == 0
    assert cli.main(["diff", str(baseline), str(out), "--out", str(tmp_path / "d")]) == 1
    for f in ("report.txt", "flagged.csv", "points.csv", "overview.png"):
        assert (tmp_path / "d" / f).is_file()
    assert list((tmp_path / "d").glob("hist_*.png"))
    import pandas as pd
    flagged = pd.read_csv(tmp_path / "d" / "flagged.csv")
    assert len(flagged) and flagged.flagged.all()
    assert cli.main(["diff", str(baseline), str(baseline), "--out", str(tmp_path / "d0")]) == 0
    assert "nothing flagged" in (tmp_path / "d0" / "report.txt").read_text()


@pytest.fixture(scope="module")
def nor_baseline(tmp_path_factory):
    return make_baseline([NOR], [PVT], tmp_path_factory.mktemp("vth") / "base", n_jobs=JOBS)


@pytest.mark.parametrize("mv", [1.0, 2.0])
def test_vth_card_shift_flagged(nor_baseline, tmp_path, mv, gate):
    """Issue 18: a kit copy at another PDK_ROOT with the nfet_01v8 card's delvto moved by +1 / +2 mV is
    flagged on the nfet_01v8 fingerprint rows (the curve thresholds Vt_cc lin and sat, read off BSIM) and
    on nor3_2's fall tables (its nfets pull down); the pfet rows are not flagged. The manifest names
    the one model file that changed."""
    out = tmp_path / "cand"
    make_fault("kit-vth", nor_baseline, out, n_jobs=JOBS, shift_mv=mv)
    res = compare(nor_baseline, out)
    f = res.flagged
    fp = f[f.kind == "fingerprint"]
    assert set(fp.pin) == {"nfet_01v8"}, set(fp.pin)
    assert {"Vt_cc_lin", "Vt_cc_sat"} <= set(fp.table)
    vt = fp[fp.table == "Vt_cc_lin"]
    assert ((vt.abs_delta > 0.8 * mv) & (vt.abs_delta < 1.2 * mv)).all(), vt.abs_delta.tolist()
    tim = f[f.kind == "table"]
    assert set(tim.cell) == {NOR}
    assert {"cell_fall", "fall_transition"} & set(tim.table)
    fall = tim[tim.table.str.contains("fall")]
    assert len(fall) > len(tim) / 2 and (fall.abs_delta > 0).mean() > 0.9    # slower pull-down
    changed = [c for c in res.changes if c.startswith("file changed")]
    assert len(changed) == 1 and "models_fet.spice" in changed[0], res.changes
    gate(f"kit copy, nfet_01v8 delvto +{mv:g} mV", f"{len(vt)} Vt_cc rows, {len(tim)} table points",
         "fingerprint + nor3_2 fall", True)


def test_header_only_temperature_change_flagged(baseline, tmp_path):
    """Issue 18: a Liberty whose only change is the temperature of its header (nom_temperature and the
    operating_conditions) is flagged on that header fact; the values compare equal; exit status 1."""
    import subprocess
    import sys
    from ttw.watch.fault import copy_result
    out = tmp_path / "cand"
    copy_result(baseline, out)
    f = sorted((out / "lib").glob("*/*.lib"))[0]
    text = f.read_text()
    new = text.replace("nom_temperature : 25;", "nom_temperature : 85;").replace("temperature : 25;",
                                                                                "temperature : 85;")
    assert new != text
    f.write_text(new)
    res = compare(baseline, out)
    h = res.flagged[res.flagged.kind == "header"]
    assert {"nom_temperature", "operating_conditions"} <= set(h.table), set(h.table)
    assert set(res.flagged.kind) == {"header"}
    r = subprocess.run([sys.executable, "-m", "ttw", "diff", str(baseline), str(out), "--no-plots"],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "header facts that differ" in r.stdout and "nom_temperature: 25.0 -> 85.0" in r.stdout
    r = subprocess.run([sys.executable, "-m", "ttw", "diff", str(baseline), str(tmp_path / "nothing")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "not a result folder" in r.stderr


def test_cinv_tolerance():
    """Issue 24: the fingerprint's measured Cinv is compared at 0.1 % (reason in ttw/watch/diff.py: the
    decks' numerics move it < 3e-7, a 1 % toxe change -0.98 %): +0.2 % is flagged, +0.05 % is not."""
    import pandas as pd
    base = pd.DataFrame([{"device": "nfet_01v8", "W": 1.0, "L": 0.15, "corner": "tt", "temp_C": 25.0,
                          "polarity": "nmos", "Cinv": 0.0077654}])
    assert FP_TOL["Cinv"] == Tol(0.001, 0.0)
    for rel, flagged in ((0.002, True), (0.0005, False), (-0.002, True)):
        cand = base.copy()
        cand["Cinv"] *= 1 + rel
        f = compare_models({}, {}, base, cand).flagged
        assert (len(f[f.table == "Cinv"]) == 1) is flagged, (rel, f)


def test_refingerprint_device_rows(tmp_path):
    """Issue 18: fingerprints written by `ttw device` (no cell column) re-run under a fault kit without
    the KeyError 'cell' the fault command used to crash on."""
    import pandas as pd
    from ttw.char import device as D
    from ttw.kit import Kit
    from ttw.watch.fault import refingerprint
    fb = D.to_frame(D.characterise([(D.spec_for("nfet_01v8"), "tt")], 25.0, 1, None, Kit.sky130(), progress=False))
    assert "cell" not in fb
    again = refingerprint(Kit.sky130(), fb, n_jobs=1)
    pd.testing.assert_series_equal(again.Vt_cc_lin, fb.Vt_cc_lin)
