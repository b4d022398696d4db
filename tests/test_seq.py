"""Sequential cells (issue 20, first landing step) on a small CI sample.

Sample: sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 with its Magic-extracted, LVS-checked netlist
(ttw.char.extract, from the kit layout, cached outside the repository). Why extracted: with the kit's
plain netlist (no diffusion geometry, no wiring) CLK->Q comes out 28-38 % fast against the kit's tables
(four stages in series; reports/seq_tt.md), so the plain netlist cannot meet the 25 % bar and would only
measure the netlist. Structure checks (cheap, one transient each) also run dfrtp_1 and dlxtp_1 and a
combinational cell on the plain netlists (structure does not need parasitics). The known miss, dfrtp_1
setup_rising rise_constraint, is measured on its own (9 points) and is a row of unmet.toml.
Added CI time (2 cores, empty result cache): about 3 min (reports/seq_tt.md).
"""
import itertools
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ttw.char import seq
from ttw.char.comb import characterise as comb_characterise
from ttw.char.extract import extracted_netlists
from ttw.check import sta_clocked, sta_read, yosys_read, yosys_synth_seq
from ttw.check.compare import KIT_BAR, compare_cell, compare_kit, kit_cell, table_value
from ttw.errors import RunError
from ttw.kit import libhdr
from ttw.kit.logic import eval_function
from ttw.kit.pvt import PVT, Thresholds
from ttw.liberty import build_cell, merge, read_library, write_cells
from ttw.watch.diff import compare
from ttw.watch.fault import copy_result, make_fault

TT = PVT.parse("tt_025C_1v80")
DFF = "sky130_fd_sc_hd__dfxtp_1"
DFR = "sky130_fd_sc_hd__dfrtp_1"
DLX = "sky130_fd_sc_hd__dlxtp_1"
CASES = Path(__file__).parent / "cases"
# combinational cells for the counter: ABC needs a NAND2 and a buffer (tests/test_gate.py); all three are
# cells of tests/test_gate.py too (same decks: cache hits in a full run)
LOGIC_CELLS = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkinv_8"]


@pytest.fixture(scope="module")
def dff(kit, tmp_path_factory):
    """dfxtp_1 characterised as `ttw cell --netlist extracted` does it: (result, Liberty path, out dir)."""
    t0 = time.time()
    nets = extracted_netlists(kit, [DFF])
    st = seq.derive_structures(kit, [(DFF, TT)], nets, n_jobs=2)[(DFF, TT.name)]
    res = seq.characterise(kit, [(DFF, TT, st)], n_jobs=2, netlists=nets)
    out = tmp_path_factory.mktemp("seq")
    path = write_cells(kit, res, out)[0]
    print(f"dfxtp_1 characterised in {time.time() - t0:.0f} s: {res[0].decks}")
    return res[0], path, out


def test_structure_by_simulation(kit, gate):
    """Clock pin, active edge / level, data pin, asynchronous clear found by simulation alone, and each
    equivalent to the kit's declared ff / latch group; a combinational cell is recognised as such."""
    cells = [DFF, DFR, DLX, "sky130_fd_sc_hd__nand2_1"]
    got = seq.derive_structures(kit, [(c, TT) for c in cells], n_jobs=2)
    assert got[(DFF, TT.name)] == seq.Structure("ff", "CLK", "rising", "D", "Q")
    assert got[(DFR, TT.name)] == seq.Structure("ff", "CLK", "rising", "D", "Q", clear=("RESET_B", 0))
    assert got[(DLX, TT.name)] == seq.Structure("latch", "GATE", "rising", "D", "Q")
    assert got[("sky130_fd_sc_hd__nand2_1", TT.name)] is None
    for c in (DFF, DFR, DLX):
        st = got[(c, TT.name)]
        facts = libhdr.cell_facts(kit.shipped_liberty(TT.name), c)
        ins = sorted(p for p, f in facts["pins"].items() if f["direction"] == "input")
        seq.check_declared(c, st, facts, ins)                     # raises on any difference
        k = facts["sequential"][0]
        for attr, ours in st.expressions().items():               # independent re-check, every vector
            for v in itertools.product((0, 1), repeat=len(ins)):
                a = dict(zip(ins, v))
                assert eval_function(ours, a) == eval_function(k[attr], a), (c, attr, a)
        assert set(st.expressions()) == {x for x in libhdr.SEQ_ATTRS if x in k}
    gate("seq structure = kit ff/latch", "dfxtp dfrtp dlxtp", "equivalent", True)


def test_structure_latch_resting_mid_supply(kit):
    """A storage loop solved at DC may rest at mid-supply, and a simulated loop stays there until an input
    change forces it: dlxtp_1 at ss_n40C_1v28 read Q = 0.4997 VDD for the walk's first three samples (GATE
    closed), which was refused as high impedance. Those samples are an unknown state; the latch is found."""
    ss = PVT.parse("ss_n40C_1v28")
    got = seq.derive_structures(kit, [(DLX, ss)], n_jobs=1)
    assert got[(DLX, ss.name)] == seq.Structure("latch", "GATE", "rising", "D", "Q")
    # a Z after the output has reached a logic level is still refused (a cell with state never floats)
    with pytest.raises(RunError, match="high impedance"):
        seq.infer(["Z", "0", "Z"], [(1.0, "D", 1, 1), (2.0, "D", 0, 0)], ["D"])


def test_structure_deck_failure_runs_the_precise_form(kit, monkeypatch):
    """A structure deck that fails at ngspice's default tolerances is run again in the precise form (reltol
    3e-5, 20 ps max step; seen: sg13g2 sdfrbpq_1's second walk at fast_1p32V_m40C, timestep too small at
    4.9 us, which the precise form runs). Planted here: the default-form deck of dfxtp_1 includes a model
    file that does not exist."""
    from dataclasses import replace
    real = seq.structure_job
    precise_jobs = []

    def planted(kit_, cell, pvt, th, subckt, seed=1, precise=False):
        job, meta = real(kit_, cell, pvt, th, subckt, seed=seed, precise=precise)
        if precise:
            precise_jobs.append(job)
        else:
            job = replace(job, deck=job.deck.replace(".include ", ".include /nonexistent/ttw_planted_", 1))
        return job, meta
    monkeypatch.setattr(seq, "structure_job", planted)
    got = seq.derive_structures(kit, [(DFF, TT)], n_jobs=1)
    # the planted deck cannot run (a failed run is never cached), so the structure is the precise deck's
    assert got[(DFF, TT.name)] == seq.Structure("ff", "CLK", "rising", "D", "Q")
    assert [j.name for j in precise_jobs] == [f"{TT.name}__{DFF}__structure_precise"]
    assert ".option reltol=3e-5" in precise_jobs[0].deck and "0 20p" in precise_jobs[0].deck


def test_check_declared_catches_a_wrong_structure(kit):
    facts = libhdr.cell_facts(kit.shipped_liberty(TT.name), DFR)
    ins = ["CLK", "D", "RESET_B"]
    for wrong in (seq.Structure("ff", "CLK", "falling", "D", "Q", clear=("RESET_B", 0)),
                  seq.Structure("ff", "CLK", "rising", "D", "Q"),
                  seq.Structure("ff", "CLK", "rising", "D", "Q", clear=("RESET_B", 1)),
                  seq.Structure("latch", "CLK", "rising", "D", "Q", clear=("RESET_B", 0))):
        with pytest.raises(RunError, match="not the kit's|the kit declares"):
            seq.check_declared(DFR, wrong, facts, ins)


def test_liberty_reads_clean_and_round_trips(dff, gate):
    r, path, _ = dff
    sta_read(path)
    yosys_read(path)
    c = read_library(path).cells[0]
    assert [(s.kind, s.clocked_on, s.next_state) for s in c.sequential] == [("ff", "CLK", "D")]
    assert c.pins["CLK"].clock is True and c.pins["Q"].function == "IQ"
    assert {a.timing_type for a in c.arcs} == {"rising_edge", "setup_rising", "hold_rising", "min_pulse_width"}
    assert "min_pulse_width: written max(raw, ramp)" in path.read_text()
    gate("seq Liberty OpenSTA+Yosys", "dfxtp_1", "0 warnings", True)


def test_kit_median_dfxtp1(kit, dff, gate):
    """Every table of dfxtp_1 (CLK->Q on the kit's 7x7 del grid, setup / hold on its 3x3 vio grid,
    min_pulse_width on its 3-point grid) against the kit: median |ours/kit - 1| <= 25 % per table, the
    same arcs as the kit's. min_pulse_width: the 0.5 / 1.5 ns points sit at the slew/0.6 floor on both
    sides and are not judged; the 0.01 ns point is (raw measurement)."""
    _, _, out = dff
    res = compare_kit(kit, out, TT.name, [DFF])
    assert not res["missing"] and not res["unmatched"]
    rows = res["rows"]
    assert len(rows) == 10
    worst = max(rows, key=lambda r: r["median_rel_err"])
    for r in rows:
        print(f"{r['related_pin']}->{r['pin']} {r['timing_type']} {r['table']}: median {100 * r['median_rel_err']:.1f} %, "
              f"worst {100 * r['worst_rel_err']:+.1f} % at {r['worst_at_slew']} / {r['worst_at_load']}, "
              f"abs median {r['median_abs_err_ps']:.1f} ps")
    mpw = [r for r in rows if r["timing_type"] == "min_pulse_width"]
    assert all(r["n_floor_points"] == 2 and r["n_rel_points"] == 1 for r in mpw)
    ok = all(r["median_rel_err"] <= KIT_BAR for r in rows)
    gate("seq dfxtp_1 vs kit (10 tables)", f"worst med {100 * worst['median_rel_err']:.1f} %", "<= 25 %", ok)
    assert ok, f"{worst['timing_type']} {worst['table']}: {100 * worst['median_rel_err']:.1f} %"


def test_kit_median_dfrtp1_setup_rise(kit, gate):
    """The prototype's one miss, measured on its own: dfrtp_1 setup_rising rise_constraint (9 points)."""
    nets = extracted_netlists(kit, [DFR])
    st = seq.Structure("ff", "CLK", "rising", "D", "Q", clear=("RESET_B", 0))
    r = seq.characterise(kit, [(DFR, TT, st)], n_jobs=2, netlists=nets,
                         only={("D", "CLK", "setup_rising", "rise_constraint")})[0]
    ramp = Thresholds.from_header(libhdr.header(kit.shipped_liberty(TT.name))).ramp
    ours, ref = build_cell(r), kit_cell(kit, TT.name, DFR)
    ref.arcs = [a for a in ref.arcs if a.key() == ours.arcs[0].key()]
    ref.arcs[0].tables = {"rise_constraint": ref.arcs[0].tables["rise_constraint"]}   # the one table measured
    rows = compare_cell(ours, ref, ramp)["rows"]
    assert len(rows) == 1
    row = rows[0]
    assert (row["timing_type"], row["table"], row["n_rel_points"]) == ("setup_rising", "rise_constraint", 9)
    ok = row["median_rel_err"] <= KIT_BAR
    gate("seq dfrtp_1 setup rise vs kit", f"median {100 * row['median_rel_err']:.1f} %", "<= 25 %", ok,
         unmet="kit-median-dfrtp1-setup")
    assert ok


def test_planted_faults_caught_by_diff(dff, tmp_path, gate):
    """A setup table scaled by 3 % and a swapped clock edge: each flagged by `ttw diff` on its arc only."""
    _, _, out = dff
    base = tmp_path / "base"
    copy_result(out, base)
    info = make_fault("shift-setup", base, tmp_path / "c1", scale=1.03)
    res = compare(base, tmp_path / "c1")
    a = info["arcs"][0]
    assert (a["timing_type"], a["table"]) == ("setup_rising", "rise_constraint")
    assert res.flagged_arcs() == {(DFF, "CLK", "D")}
    assert set(res.flagged.table) == {"rise_constraint"}
    assert res.n_flagged >= 5          # the values above 17 ps (0.5 ps floor / 0.5 % of 3 %)
    info = make_fault("swap-edge", base, tmp_path / "c2")
    res2 = compare(base, tmp_path / "c2")
    assert info["clocked_on"] == "!CLK"
    assert {"timing_type", "sequential"} <= set(res2.flagged.table)
    assert res.n_flagged and res2.n_flagged
    clean = compare(base, out)
    assert clean.n_flagged == 0
    gate("seq planted faults (diff)", f"{res.n_flagged} + {res2.n_flagged} flags", "caught, 0 clean", True)


def test_counter_mapped_and_timed(kit, dff, tmp_path, gate):
    """tests/cases/counter4.v (4-bit counter, synchronous reset, enable) mapped by Yosys onto our library
    only (dfflibmap -liberty, abc -liberty), timed by OpenSTA; the setup check uses our setup table."""
    r, dpath, _ = dff
    res = comb_characterise(kit, LOGIC_CELLS, [TT], n_jobs=2)
    paths = write_cells(kit, res, tmp_path) + [dpath]
    merged = merge(paths, tmp_path / "merged.lib", "ttw_seq_tt")
    sta_read(merged)
    mapped = tmp_path / "counter4_mapped.v"
    used = yosys_synth_seq(merged, CASES / "counter4.v", "counter4", mapped)
    assert used.get(DFF) == 4
    t = sta_clocked(merged, mapped, "counter4", "clk", 5.0, slew_ns=0.05)
    slack, start, end = t["setup"]
    assert start.endswith("/Q") and end.endswith("/D")         # register to register
    setup = next(a for a in build_cell(r).arcs if a.timing_type == "setup_rising")
    tab = setup.tables[f"{t['endpoint_edge']}_constraint"]
    ours = table_value(tab.index_1, tab.index_2, tab.values, 0.05, t["endpoint_slew_ns"])
    assert abs(t["library_setup_ns"] - ours) < 0.001, (t["library_setup_ns"], ours)
    tmin = 5.0 - slack
    print(f"counter4: {used}; min period {tmin:.3f} ns ({start} -> {end}), setup {t['library_setup_ns']:.4f} ns; "
          f"hold slack {t['hold'][0]:.4f} ns")
    assert 0.3 < tmin < 5.0
    gate("seq Yosys map counter4 + OpenSTA", f"{sum(used.values())} cells Tmin {tmin:.3f} ns",
         "lib cells only", True)


def test_ttw_cell_dispatches_by_structure(dff, tmp_path):
    """`ttw cell` runs the structure deck first: dfxtp_1 goes to the sequential characterisation,
    clkinv_8 to the combinational one; one Liberty per (cell, PVT). Same decks as the fixtures and
    tests/test_extract.py (cache hits); the written dfxtp_1 tables equal the fixture's."""
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parents[1]))
    r = subprocess.run([sys.executable, "-m", "ttw", "cell", "--cells", DFF, "sky130_fd_sc_hd__clkinv_8",
                        "--netlist", "extracted", "-j", "2", "--out", str(tmp_path)],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr[-2000:]
    d = read_library(tmp_path / "lib" / TT.name / f"{DFF}.lib").cells[0]
    inv = read_library(tmp_path / "lib" / TT.name / "sky130_fd_sc_hd__clkinv_8.lib").cells[0]
    assert d.sequential and not inv.sequential and inv.pins["Y"].function == "(!A)"
    ref = read_library(dff[1]).cells[0]
    assert [(a.key(), a.tables["rise_constraint"].values) for a in d.arcs if a.timing_type == "setup_rising"] == \
        [(a.key(), a.tables["rise_constraint"].values) for a in ref.arcs if a.timing_type == "setup_rising"]
