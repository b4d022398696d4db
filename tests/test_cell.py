"""Cell characterisation: functions and arcs derived by simulation agree with the kit's declarations;
the written Liberty loads cleanly in OpenSTA and Yosys, alone and merged."""
import itertools
import subprocess
import sys

import pytest
import numpy as np

from ttw.kit import libhdr
from ttw.char.comb import DEFAULT_CELLS, characterise, plan_cells
import ttw.char.comb as C
from ttw.kit.pvt import PVT
from ttw.kit.logic import eval_function
from ttw.liberty import build_cell, write_cells
from ttw.check import sta_read, yosys_read

TT = PVT.parse("tt_025C_1v80")
SAMPLE = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__ebufn_4"]


@pytest.fixture(scope="module")
def plans(kit):
    return {p.cell: p for p in plan_cells(kit, DEFAULT_CELLS, [TT], n_jobs=2)}


@pytest.fixture(scope="module")
def sample_libs(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    res = characterise(kit, SAMPLE, [TT], n_jobs=2)
    return res, write_cells(kit, res, out)


def test_pvt_names_round_trip():
    for name in ("tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v60"):
        p = PVT.parse(name)
        assert PVT.make(p.corner, p.temp, p.vdd).name == name
    assert PVT.parse("ff_n40C_1v95").temp == -40.0


@pytest.mark.parametrize("cell", DEFAULT_CELLS)
def test_function_equivalent_to_kit(kit, plans, cell):
    """Our function / three_state strings (from DC runs) equal the kit's on every input vector."""
    pl = plans[cell]
    facts = libhdr.cell_facts(kit.shipped_liberty("tt_025C_1v80"), cell)
    kit_out = {p: f for p, f in facts["pins"].items() if f["direction"] == "output"}
    assert sorted(kit_out) == sorted(pl.outs)
    kit_in = sorted(p for p, f in facts["pins"].items() if f["direction"] == "input")
    assert kit_in == sorted(pl.ins)
    for o, f in kit_out.items():
        ours = pl.functions[o]
        for v in itertools.product((0, 1), repeat=len(pl.ins)):
            a = dict(zip(pl.ins, v))
            z_kit = bool(f["three_state"]) and eval_function(f["three_state"], a)
            z_ours = bool(ours["three_state"]) and eval_function(ours["three_state"], a)
            assert z_kit == z_ours, (cell, o, a)
            if not z_kit:
                assert eval_function(f["function"], a) == eval_function(ours["function"], a), (cell, o, a)


@pytest.mark.parametrize("cell", DEFAULT_CELLS)
def test_arc_senses_match_kit(kit, plans, cell):
    """The (related_pin, timing_type, timing_sense) set per output equals the kit's."""
    from ttw.char.comb import edges
    facts = libhdr.cell_facts(kit.shipped_liberty("tt_025C_1v80"), cell)
    kit_arcs = {(o, t["related_pin"], t["timing_type"], t["timing_sense"])
                for o, f in facts["pins"].items() for t in f["timing"]}
    ours = {(st.pin, st.related_pin, tt, sense) for st in plans[cell].stims for _, tt, sense, _ in edges(st)}
    assert ours == kit_arcs


def test_non_unate_pairs_found(plans):
    """fa_2 A -> SUM and mux2i_1 S -> Y are non-unate: both senses are measured."""
    def senses(cell, pin, rp):
        return {st.sense for st in plans[cell].stims if st.pin == pin and st.related_pin == rp}
    assert senses("sky130_fd_sc_hd__fa_2", "SUM", "A") == {"positive_unate", "negative_unate"}
    assert senses("sky130_fd_sc_hd__mux2i_1", "Y", "S") == {"positive_unate", "negative_unate"}


def test_sample_liberty_loads_clean(sample_libs, tmp_path):
    res, paths = sample_libs
    for c in map(build_cell, res):  # every table is filled with measured, positive-slope delays
        for a, name, tab in c.tables():
            if name.startswith("cell_") and a.timing_type != "three_state_disable":
                for row in tab.values:
                    assert row[-1] > row[0], (c.name, a.related_pin, name)
    sta_read(paths)
    for p in paths:
        yosys_read(p)
    merged = tmp_path / "tt_025C_1v80.lib"
    subprocess.run([sys.executable, "-m", "ttw.liberty", "merge", str(merged), *map(str, paths)],
                   check=True)
    sta_read([merged])
    yosys_read(merged)


def test_ebufn_tristate_arcs(sample_libs):
    res, _ = sample_libs
    eb = build_cell(next(r for r in res if r.cell == "sky130_fd_sc_hd__ebufn_4"))
    assert eb.pins["Z"].three_state == "(TE_B)"
    types = {(a.related_pin, a.timing_type, a.timing_sense) for a in eb.arcs}
    assert ("TE_B", "three_state_enable", "negative_unate") in types
    assert ("TE_B", "three_state_disable", "positive_unate") in types
    en = next(a for a in eb.arcs if a.timing_type == "three_state_enable")
    assert set(en.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


#: the DC-start fall edge against the fixed-hold form with its first hold x16 (LONG_HOLD): worst |dc/long - 1|
#: over every fall-edge delay and transition of the test's three slews. Measured 2026-12-16 (bench/bench_dcstart.py,
#: reports/dc_start.md): nor3_2 A_Y_00 1.67 % (delay) / 1.78 % (transition) at x16, against 3.77 % / 3.65 % at the
#: hold of _timing_plan (x1), 0.86 % / 0.90 % at x64: the stack's internal nodes relax towards their DC state for
#: microseconds after the output has settled, so a longer hold only approaches the DC start.
LONG_HOLD, LONG_HOLD_BOUND = 16.0, 0.02


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__ebufn_4"])
def test_multi_slew_deck_bit_identical(kit, plans, cell, tmp_cache):
    """One ngspice process per vector (PWL altered between transients) gives exactly the numbers of one
    process per (vector, slew): every measured delay, transition and settling value, bit for bit. ebufn_4
    covers the three_state switch decks (the switch is driven by the altered source).
    The DC-start form (C.HOLD "dc": each edge a transient of its own from the DC operating point of its
    initial input state, stopped once the outputs have settled): the rise edge's delays and transitions
    are the fixed-hold form's bit for bit (the same transient up to the stop); the fall edge, which the
    fixed form starts after its first hold, lies within LONG_HOLD_BOUND of the fixed form with that hold
    x LONG_HOLD and closer to it than to the fixed form's own hold (a longer hold approaches the DC start).
    The stop never cuts a measure: every settle value, read 1 ps before the stop, is within
    2 x SETTLE_EPS x VDD of its rail, and no deck's log holds ngspice's "breakpoint in the past" note (the
    stop has level conditions only)."""
    from ttw.char.comb import TRISTATE_TSTEP_PS, TSTEP_PS, arc_deck, arc_deck_multi, timing_jobs
    from ttw.kit.pvt import Thresholds, shipped_for
    from ttw.run.pool import Job, run_jobs
    from ttw.run.runner import deck_dir
    assert C.HOLD == "dc"
    pl = plans[cell]
    th = Thresholds.from_header(libhdr.header(shipped_for(kit, TT)))
    st = next(s for s in pl.stims if s.tristate) if cell.endswith("ebufn_4") else pl.stims[0]
    i1, i2, _ = pl.grids[(st.pin, st.related_pin)]
    slews = [i1[0], i1[3], i1[-1]]
    multi = [t for t in timing_jobs(kit, pl, th, points={(st.pin, st.related_pin): [(s, i2) for s in slews]})
             if t[0] == st and not isinstance(t[3], C.DisableJob)]
    assert len({t[3].deck for t in multi}) == 1 and len(multi) == 3
    step = TRISTATE_TSTEP_PS if st.tristate else TSTEP_PS
    single = [Job(f"single_{k}", arc_deck(kit, cell, st, s, i2, TT, th, pl.subckt, tstep_ps=step), 0)
              for k, s in enumerate(slews)]
    fixed = [Job(f"fixed_{k}", arc_deck(kit, cell, st, s, i2, TT, th, pl.subckt, tstep_ps=step, hold="fixed"))
             for k, s in enumerate(slews)]
    long = [Job(f"long_{k}", arc_deck_multi(kit, cell, st, [s], i2, TT, th, pl.subckt, tstep_ps=step,
                                            hold_scale=LONG_HOLD, hold="fixed"), 0) for k, s in enumerate(slews)]
    rm = run_jobs([t[3] for t in multi] + single + fixed + long, n_jobs=2, cache=tmp_cache)
    n = nr = 0
    far = {"short": 0.0, "long": 0.0}
    for a, b, c, d in zip(rm[:3], rm[3:6], rm[6:9], rm[9:]):
        assert a["meas"].keys() == b["meas"].keys() and len(a["meas"]) >= 7
        assert set(a["meas"]) <= set(c["meas"]) and set(a["meas"]) <= set(d["meas"])
        for k in a["meas"]:
            assert a["meas"][k] == b["meas"][k], (cell, st.tag, k)
            n += 1
            if k.startswith("s"):      # the settle checks, at the stops: settled
                rail = TT.vdd if a["meas"][k] > TT.vdd / 2 else 0.0
                assert abs(a["meas"][k] - rail) <= 2 * C.SETTLE_EPS * TT.vdd, (cell, st.tag, k)
            elif k[1] == "r":          # the rise edge: the fixed form's transient up to the stop
                assert a["meas"][k] == c["meas"][k], (cell, st.tag, k, "rise edge, dc vs fixed hold")
                nr += 1
            else:                      # the fall edge from DC
                far["short"] = max(far["short"], abs(a["meas"][k] / c["meas"][k] - 1))
                far["long"] = max(far["long"], abs(a["meas"][k] / d["meas"][k] - 1))
    assert n >= 3 * 7 and nr >= (0 if st.tristate else 3 * 7 * 2)
    assert far["long"] <= LONG_HOLD_BOUND, (cell, st.tag, far)
    assert far["long"] <= far["short"], (cell, st.tag, far)
    logs = [deck_dir() / f"{t[3].name}.log" for t in multi[:1]] + [deck_dir() / f"{j.name}.log" for j in single]
    for p in logs:
        assert "breakpoint in the past" not in p.read_text(), p


def test_unsettled_vector_is_run_again_with_a_longer_hold(kit, tmp_cache, monkeypatch, capsys):
    """A vector whose output has not settled by the end of the hold is not given a value: it is run
    again with the hold x2 (then x4). Here the settling check is made to reject every first-hold deck;
    the retried decks (named _hold2, their own cache entries) give the tables, close to the normal
    ones (only the hold differs); a vector that never settles raises SettleError naming its deck."""

    real = C.edge_values

    def reject_first(res, st, nloads, vdd, deck, th):
        if "_hold" not in deck:
            raise C.SettleError(f"{deck}: output y6 did not settle after the fall edge (test)")
        return real(res, st, nloads, vdd, deck, th)

    monkeypatch.setattr(C, "edge_values", reject_first)
    res = C.characterise(kit, ["sky130_fd_sc_hd__clkinv_8"], [TT], n_jobs=2, cache=tmp_cache)
    err = capsys.readouterr().err
    assert "did not settle" in err and "hold x2" in err
    monkeypatch.setattr(C, "SETTLE_RETRIES", (2.0,))   # the x2 decks are cached by now
    monkeypatch.setattr(C, "edge_values", lambda *a: (_ for _ in ()).throw(C.SettleError("deck X: never")))
    with pytest.raises(C.SettleError, match="deck X"):
        C.characterise(kit, ["sky130_fd_sc_hd__clkinv_8"], [TT], n_jobs=2, cache=tmp_cache)
    monkeypatch.setattr(C, "edge_values", real)
    ref = C.characterise(kit, ["sky130_fd_sc_hd__clkinv_8"], [TT], n_jobs=2, cache=tmp_cache)
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        a = next(x for x in build_cell(res[0]).arcs if x.when is None).tables[t].values
        b = next(x for x in build_cell(ref[0]).arcs if x.when is None).tables[t].values
        assert np.allclose(np.asarray(a, float), np.asarray(b, float), rtol=0.03), t


def test_function_not_the_kits_is_an_error(kit, tmp_cache):
    """Issue 18: a clkinv_8 netlist with its pfets removed simulates as a three-state cell (function 0,
    three_state !A); that is not the kit's declared function, so characterisation stops with an error
    naming the cell, the pin and both functions instead of writing a plausible wrong Liberty."""
    from ttw.errors import RunError
    cell = "sky130_fd_sc_hd__clkinv_8"
    broken = "\n".join(l for l in kit.cell_subckt(cell).splitlines() if "pfet" not in l) + "\n"
    with pytest.raises(RunError, match=r"clkinv_8 pin Y: .*ours function '0' three_state '\(!A\)', "
                                       r"the kit's function '\(!A\)' three_state 'None'"):
        C.plan_cells(kit, [cell], [TT], n_jobs=1, cache=tmp_cache, netlists={cell: broken})
    # the kit's own netlist passes the same check
    assert C.plan_cells(kit, [cell], [TT], n_jobs=1, cache=tmp_cache)[0].functions["Y"]["function"] == "(!A)"


def test_settle_stop_failure_falls_back_to_the_fixed_hold(kit, capsys, monkeypatch):
    """The settle-stop form (C.HOLD "settle", kept for studies): a stop condition met at a transient's
    last point leaves ngspice's pause request pending and the next transient stops at its first point
    (a2111oi_0's D1 vector 0100: every measure of its later slews 'out of interval'; the dropped time part
    of a `stop when time gt T` issued past T is logged beside it). That vector's deck is run again in the
    fixed-hold form (bit-identical values where both run) and the cell is characterised; every table of
    the cell is then within the kit bar (measured 2026-12-16: largest table median 19.6 %, D1->Y cell_fall)."""
    from ttw.check.compare import KIT_BAR, compare_cell, kit_cell
    monkeypatch.setattr(C, "HOLD", "settle")
    cell = "sky130_fd_sc_hd__a2111oi_0"
    r = characterise(kit, [cell], [TT], n_jobs=2)[0]
    err = capsys.readouterr().err
    assert "run again with the fixed hold" in err and "D1_Y_0100" in err, err[-2000:]
    rows = compare_cell(build_cell(r), kit_cell(kit, TT.name, cell))["rows"]
    assert len(rows) == 20 and all(x["median_rel_err"] <= KIT_BAR for x in rows), \
        [(x["related_pin"], x["table"], x["median_rel_err"]) for x in rows]


def test_dc_start_has_no_stop_time_quirk(kit, capsys, tmp_cache):
    """The DC-start form (the default) on the cell whose settle-stop deck met the quirk above: its stops
    have level conditions only (the input's ramp over, the outputs settled), so no deck's log holds the
    "breakpoint in the past" note, nothing falls back to the fixed hold, and every table of the cell is
    within the kit bar."""
    from ttw.check.compare import KIT_BAR, compare_cell, kit_cell
    from ttw.run.runner import deck_dir
    assert C.HOLD == "dc"
    cell = "sky130_fd_sc_hd__a2111oi_0"
    r = characterise(kit, [cell], [TT], n_jobs=2, cache=tmp_cache)[0]
    err = capsys.readouterr().err
    assert "fixed hold" not in err, err[-2000:]
    logs = sorted(deck_dir().glob(f"*{cell}__*_Y_*.log"))
    assert len(logs) == len(r.plan.stims), [p.name for p in logs]
    for p in logs:
        text = p.read_text()
        assert "breakpoint in the past" not in text and "pause requested" in text, p
    rows = compare_cell(build_cell(r), kit_cell(kit, TT.name, cell))["rows"]
    assert len(rows) == 20 and all(x["median_rel_err"] <= KIT_BAR for x in rows), \
        [(x["related_pin"], x["table"], x["median_rel_err"]) for x in rows]
