"""The constraint search (issue 22, speed): the safeguarded regula falsi with predicted first points
(ttw.char.seq._search_control, SEARCH = "secant") against the bisection it replaced (SEARCH = "bisect",
15 transients a point), on the same decks otherwise: sky130 dfxtp_1 (plain netlist) at tt, its setup_rising
rise_constraint table (3 x 3: one first point from the probe's guess, four from a neighbour, four from
both) and its CLK min_pulse_width high pulses (3). Both answers are the passing end of a final bracket
<= TOL_PS around the same boundary, so they must agree within TOL_PS at every point; the transient counts
are printed (the benchmark, bench/bench_search.py, prints the ratios on a six-cell sample)."""
import pytest

from ttw.char import seq
from ttw.kit import libhdr
from ttw.kit.pvt import PVT, Thresholds, shipped_for
from ttw.run.pool import run_jobs

TT = PVT.parse("tt_025C_1v80")
DFF = "sky130_fd_sc_hd__dfxtp_1"
TABLES = {("D", "CLK", "setup_rising", "rise_constraint"), ("CLK", "CLK", "min_pulse_width", "rise_constraint")}


def _search(kit, st, mode):
    old = seq.SEARCH
    seq.SEARCH = mode
    try:
        pl = seq.plan(kit, DFF, TT, st, kit.cell_subckt(DFF))
        th = Thresholds.from_header(libhdr.header(shipped_for(kit, TT)))
        probes = [p for p in seq.probes_of(pl, th) if p.key[:4] in TABLES]
        decks = seq._search_jobs(kit, pl, th, probes, f"search_{mode}_", lambda n, nd, ch: mode)
    finally:
        seq.SEARCH = old
    res = run_jobs([j for _, j in decks], n_jobs=2, label=f"search ({mode})")
    return {rec["key"]: rec for (ch, job), r in zip(decks, res) for rec in seq._search_records(pl, ch, job, r)}


def test_secant_search_agrees_with_bisection(kit):
    st = seq.derive_structures(kit, [(DFF, TT)], n_jobs=2)[(DFF, TT.name)]
    bis, sec = _search(kit, st, "bisect"), _search(kit, st, "secant")
    assert set(bis) == set(sec) and len(sec) == 12
    worst = 0.0
    for k in sorted(bis, key=str):
        d = abs(sec[k]["x"] - bis[k]["x"]) * 1e3
        worst = max(worst, d)
        print(f"{k[2]} {k[3]} {k[4]} {k[5]}: bisect {bis[k]['x'] * 1e3:8.2f} ps ({bis[k]['transients']} transients), "
              f"secant {sec[k]['x'] * 1e3:8.2f} ps ({sec[k]['transients']}), |diff| {d:.2f} ps, "
              f"bracket {sec[k]['bracket_ps']:.2f} ps")
        assert sec[k]["bracket_ps"] <= seq.TOL_PS
        assert d <= seq.TOL_PS, f"{k}: the two searches disagree by {d:.2f} ps"
    nb, ns = sum(r["transients"] for r in bis.values()), sum(r["transients"] for r in sec.values())
    print(f"transients: bisection {nb}, secant {ns} ({nb / ns:.2f}x); worst |diff| {worst:.2f} ps")
