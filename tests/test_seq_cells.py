"""Sequential cells beyond the first three (issue 20, second step): Q_N outputs, preset, scan and enable
flops (next_state of several pins), a transparent-low latch, clock gates (statetable), and sg13g2's flop,
latch and gate. Bulk figures (every cell, extracted and plain): python -m ttw.flows.seqcells,
reports/seq_tt.md.

CI sample and cold cost, measured (empty TTW_CACHE, the tests' -j 2, this shared machine): 4 min 52 s:
  - structure decks of 7 sky130 cells and 3 sg13g2 cells, plain netlists: 85 + 11 s (sdfxtp_1 and
    dfbbp_1, four inputs, get the 16x random walk: ~60 s each on one core; the rest 2-13 s);
  - sky130 dlclkp_1 (clock gate) in full on its Magic-extracted netlist: 35 s with its extraction;
  - known misses (unmet.toml rows): edfxtp_1 / dlxtn_1 / dfbbp_1 min_pulse_width 35 s (three
    extractions), dfstp_2 setup 13 s, dfxbp_1 plain c2q 17 s, sg13g2 lgcp_1 hold 95 s;
  - no-simulation checks (vectors, statetable semantics, arc sets of Q_N and clear + preset): < 1 s.
"""
import itertools

import pytest

from ttw.char import seq
from ttw.char.extract import extracted_netlists
from ttw.check import sta_read, yosys_read
from ttw.check.compare import KIT_BAR, compare_cell, kit_cell
from ttw.errors import RunError
from ttw.kit import Kit, libhdr
from ttw.kit.logic import eval_function
from ttw.kit.pvt import PVT, Thresholds
from ttw.liberty import build_cell, read_library, write_cells
from ttw.watch import unmet

TT = PVT.parse("tt_025C_1v80")
TYP = PVT.parse("typ_1p20V_25C")
H = "sky130_fd_sc_hd__"
S = seq.Structure
EXPECTED = {
    H + "dfxbp_1": S("ff", "CLK", "rising", "D", "Q", out_n="Q_N"),
    H + "dfstp_2": S("ff", "CLK", "rising", "D", "Q", preset=("SET_B", 0)),
    H + "sdfxtp_1": S("ff", "CLK", "rising", "D", "Q", next_state="(SCD&SCE) | (D&!SCE)"),
    H + "edfxtp_1": S("ff", "CLK", "rising", "D", "Q", next_state="(D&DE) | (IQ&!DE)"),
    H + "dlxtn_1": S("latch", "GATE_N", "falling", "D", "Q"),
    H + "dlclkp_1": S("icg", "CLK", "rising", "GATE", "GCLK"),
    # a latch with clear: its D = 0 looked forcing until the one-explanation fallback (ttw.char.seq.infer)
    H + "dlrtp_1": S("latch", "GATE", "rising", "D", "Q", clear=("RESET_B", 0)),
    # transparent-low with clear: GATE_N = 0 looked forcing under D = 0 until the barred-pin rounds
    H + "dlrtn_1": S("latch", "GATE_N", "falling", "D", "Q", clear=("RESET_B", 0)),
    # a precontrol clock gate: the latch captures GATE | SCE (latch_posedge_precontrol, the kit's statetable)
    H + "sdlclkp_1": S("icg", "CLK", "rising", "GATE", "GCLK", next_state="GATE | SCE"),
    # scan flop with clear: the first walk leaves 2 of the 16 (D, SCD, SCE, state) combinations at the clock
    # edge unseen; the second walk (derive_structures) completes them
    H + "sdfrtp_1": S("ff", "CLK", "rising", "D", "Q", clear=("RESET_B", 0), next_state="(SCD&SCE) | (D&!SCE)"),
    H + "dfbbp_1": S("ff", "CLK", "rising", "D", "Q", clear=("RESET_B", 0), preset=("SET_B", 0), out_n="Q_N",
                     clear_preset=("H", "L")),
}
EXPECTED_SG = {
    "sg13g2_dfrbp_1": S("ff", "CLK", "rising", "D", "Q", clear=("RESET_B", 0), out_n="Q_N"),
    "sg13g2_dlhq_1": S("latch", "GATE", "rising", "D", "Q"),
    "sg13g2_lgcp_1": S("icg", "CLK", "rising", "GATE", "GCLK"),
}


def _check_against_kit(kit, pvt, cell, st):
    facts = libhdr.cell_facts(kit.shipped_liberty(pvt.name), cell)
    ins = sorted(p for p, f in facts["pins"].items() if f["direction"] == "input")
    seq.check_declared(cell, st, facts, ins)                      # raises on any difference
    if st.kind == "icg":
        return
    k = facts["sequential"][0]
    n0, n1 = k["names"]
    for attr, ours in st.expressions().items():                   # independent re-check, every vector
        if attr.startswith("clear_preset_var"):
            assert ours == k[attr]
            continue
        for v in itertools.product((0, 1), repeat=len(ins) + 1):
            a = dict(zip(ins, v))
            assert eval_function(ours, {**a, "IQ": v[-1], "IQN": 1 - v[-1]}) == \
                eval_function(k[attr], {**a, n0: v[-1], n1: 1 - v[-1]}), (cell, attr, a)
    assert set(st.expressions()) == {x for x in libhdr.SEQ_ATTRS if x in k}


def test_structure_new_kinds(kit, gate):
    """Q_N, preset, scan mux, enable (next_state holding IQ), transparent-low latch and clock gate found
    by simulation alone (plain netlists), each equivalent to the kit's declared group / statetable."""
    got = seq.derive_structures(kit, [(c, TT) for c in EXPECTED], n_jobs=2)
    for c, want in EXPECTED.items():
        assert got[(c, TT.name)] == want, c
        _check_against_kit(kit, TT, c, want)
    gate("seq structure: Q_N/preset/both/scan/enable/latch-low/gate", f"{len(EXPECTED)} sky130 cells", "equivalent",
         True)


def test_structure_sg13g2(gate):
    sg = Kit.open("sg13g2")
    got = seq.derive_structures(sg, [(c, TYP) for c in EXPECTED_SG], n_jobs=2)
    for c, want in EXPECTED_SG.items():
        assert got[(c, TYP.name)] == want, c
        _check_against_kit(sg, TYP, c, want)
    gate("seq structure sg13g2 (dfrbp, dlhq, lgcp)", "3 cells", "equivalent", True)


def test_sensitising_vectors_enable_flop():
    """edfxtp_1: D matters only with DE = 1; DE rising matters where D differs from the state (two
    vectors, both kept: the table is the larger); DE falling only holds the state ('stay': Q must not
    move)."""
    st = EXPECTED[H + "edfxtp_1"]
    assert st.sens_vectors("D", "setup", True) == [({"DE": 1}, 0, "delay")]
    assert st.sens_vectors("DE", "setup", True) == [({"D": 0}, 1, "delay"), ({"D": 1}, 0, "delay")]
    assert st.sens_vectors("DE", "setup", False) == [({"D": 0}, 1, "stay"), ({"D": 1}, 0, "stay")]
    assert st.sens_vectors("DE", "hold", False) == [({"D": 0}, 1, "delay"), ({"D": 1}, 0, "delay")]
    assert st.init_pair() == ({"D": 0, "DE": 1}, {"D": 1, "DE": 1})
    d = seq.Structure("ff", "CLK", "rising", "D", "Q")
    assert d.sens_vectors("D", "setup", True) == [({}, 0, "delay")]     # dfxtp: one vector, as before
    sc = EXPECTED[H + "sdfxtp_1"]
    assert [v[1:] for v in sc.sens_vectors("SCE", "setup", True)] == [(1, "delay"), (0, "delay")]


def test_statetable_semantics_and_wrong_gate(kit):
    """The kit's statetable read as a latch transparent while CLK is low; a gate with swapped pins or a
    different type is refused."""
    facts = libhdr.cell_facts(kit.shipped_liberty(TT.name), H + "dlclkp_1")
    tab = facts["statetable"][0]["table"]
    for clk, g, m in itertools.product((0, 1), repeat=3):
        assert seq.statetable_next(tab, {"CLK": clk, "GATE": g}, m) == (g if clk == 0 else m)
    with pytest.raises(RunError, match="clock gate's clock pin|enable pin|not our clock"):
        seq.check_declared(H + "dlclkp_1", S("icg", "GATE", "rising", "CLK", "GCLK"), facts, ["CLK", "GATE"])
    bad = dict(facts, clock_gating_integrated_cell="latch_negedge")
    with pytest.raises(RunError, match="latch_negedge"):
        seq.check_declared(H + "dlclkp_1", EXPECTED[H + "dlclkp_1"], bad, ["CLK", "GATE"])


def test_q_n_arcs_mirror_the_kit(kit):
    """dfrbp_1: the Q_N arcs are Q's with the output direction swapped (RESET_B -> Q_N is a preset,
    cell_rise), and our arc set equals the kit's (no arc read from the kit: only its grids)."""
    st = S("ff", "CLK", "rising", "D", "Q", clear=("RESET_B", 0), out_n="Q_N")
    facts = libhdr.cell_facts(kit.shipped_liberty(TT.name), H + "dfrbp_1")
    arcs = {(a.pin, a.related_pin, a.timing_type, a.timing_sense, tuple(sorted(a.tables)))
            for a in seq.arc_specs(st, facts)}
    kit_arcs = {(p, g["related_pin"], g["timing_type"], g["timing_sense"], tuple(sorted(g["tables"])))
                for p, d in facts["pins"].items() for g in d["timing"]}
    assert arcs == kit_arcs
    assert ("Q_N", "RESET_B", "preset", "negative_unate", ("cell_rise", "rise_transition")) in arcs


@pytest.mark.parametrize("kname,cell,st", [
    ("sky130A", H + "dlrtp_1", S("latch", "GATE", "rising", "D", "Q", clear=("RESET_B", 0))),
    ("sky130A", H + "dlrbn_1", S("latch", "GATE_N", "falling", "D", "Q", clear=("RESET_B", 0), out_n="Q_N")),
    ("ihp-sg13g2", "sg13g2_dlhr_1", S("latch", "GATE", "rising", "D", "Q", clear=("RESET_B", 0), out_n="Q_N")),
    ("sky130A", H + "sdlclkp_1", S("icg", "CLK", "rising", "GATE", "GCLK", next_state="GATE | SCE")),
])
def test_latch_clear_and_scan_gate_arcs_are_the_kits(kname, cell, st):
    """A latch with clear (clear -> Q, its release while transparent where the kit has that grid,
    recovery / removal against the closing edge, the clear's pulse width) and a precontrol clock gate
    (setup / hold on GATE and on SCE): our arc set, derived from the structure, equals the kit's."""
    k = Kit.open(kname)
    facts = libhdr.cell_facts(k.shipped_liberty(k.ref_pvt), cell)
    arcs = {(a.pin, a.related_pin, a.timing_type or "combinational", a.timing_sense, tuple(sorted(a.tables)))
            for a in seq.arc_specs(st, facts)}
    kit_arcs = {(p, g["related_pin"], g["timing_type"] or "combinational", g["timing_sense"],
                 tuple(sorted(g["tables"]))) for p, d in facts["pins"].items() for g in d["timing"]}
    senses = lambda A: {(a[0], a[1], a[2], a[4]) for a in A}     # sg13g2 writes no sense on a gate's arc
    assert senses(arcs) == senses(kit_arcs), (arcs ^ kit_arcs)


@pytest.fixture(scope="module")
def icg(kit, tmp_path_factory):
    cell = H + "dlclkp_1"
    nets = extracted_netlists(kit, [cell])
    st = seq.derive_structures(kit, [(cell, TT)], nets, n_jobs=2)[(cell, TT.name)]
    r = seq.characterise(kit, [(cell, TT, st)], n_jobs=2, netlists=nets)[0]
    out = tmp_path_factory.mktemp("icg")
    return r, write_cells(kit, [r], out)[0]


def test_clock_gate_liberty_reads_and_declares(kit, icg, gate):
    """dlclkp_1's Liberty: clock_gating_integrated_cell, clock_gate_*_pin, a statetable and the gated
    clock's state_function; OpenSTA and Yosys read it with zero warnings."""
    r, path = icg
    sta_read(path)
    yosys_read(path)
    text = path.read_text()
    for s in ('clock_gating_integrated_cell : "latch_posedge"', "clock_gate_clock_pin : true",
              "clock_gate_enable_pin : true", "clock_gate_out_pin : true", 'statetable ("CLK GATE", "IQ")',
              'state_function : "CLK & IQ"'):
        assert s in text, s
    c = read_library(path).cells[0]
    assert {a.timing_type for a in c.arcs} == {"combinational", "setup_rising", "hold_rising", "min_pulse_width"}
    assert c.clock_gating_integrated_cell == "latch_posedge" and c.statetable == [r.plan.st.gating()["statetable"]]
    # the written file, read back as facts, passes the same equivalence check against the kit's gate
    written = libhdr.cell_facts(path, H + "dlclkp_1")
    kit_facts = libhdr.cell_facts(kit.shipped_liberty(TT.name), H + "dlclkp_1")
    ours_as_kit = seq.Structure("icg", "CLK", "rising", "GATE", "GCLK")
    seq.check_declared(H + "dlclkp_1", ours_as_kit, written, ["CLK", "GATE"])
    seq.check_declared(H + "dlclkp_1", ours_as_kit, kit_facts, ["CLK", "GATE"])
    gate("seq clock gate Liberty OpenSTA+Yosys", "dlclkp_1", "0 warnings", True)


def _rows_of(kit, r, cell):
    ramp = Thresholds.from_header(libhdr.header(kit.shipped_liberty(TT.name))).ramp
    res = compare_cell(build_cell(r), kit_cell(kit, TT.name, cell), ramp)
    for x in res["rows"]:
        print(f"{cell[17:]} {x['related_pin']}->{x['pin']} {x['timing_type']} {x['table']}: median "
              f"{100 * x['median_rel_err']:.1f} %, worst {100 * (x['worst_rel_err'] or 0):+.1f} %")
    return res


def _key(x):
    return (x["cell"], x["pin"], x["related_pin"], x["timing_type"], x["table"])


KNOWN_ICG = {tuple(i) for i in unmet.items("kit-median-dlclkp1")}


def test_clock_gate_every_other_table(kit, icg, gate):
    """Every table of dlclkp_1 (extracted) outside the unmet row: median |ours/kit - 1| <= 25 %; our arc
    set is the kit's."""
    r, _ = icg
    res = _rows_of(kit, r, H + "dlclkp_1")
    assert not res["missing"] and not res["unmatched"]
    rows = [x for x in res["rows"] if x["n_rel_points"]]
    assert len(rows) == 9
    other = [x for x in rows if _key(x) not in KNOWN_ICG]
    worst = max(other, key=lambda x: x["median_rel_err"])
    ok = worst["median_rel_err"] <= KIT_BAR
    gate("seq dlclkp_1 vs kit (5 tables)", f"worst med {100 * worst['median_rel_err']:.1f} %", "<= 25 %", ok)
    assert ok, f"{worst['timing_type']} {worst['table']}: {100 * worst['median_rel_err']:.1f} %"


def test_clock_gate_known_misses(kit, icg, gate):
    """unmet.toml kit-median-dlclkp1: its four tables against the 25 % bar."""
    r, _ = icg
    rows = {_key(x): x["median_rel_err"] for x in _rows_of(kit, r, H + "dlclkp_1")["rows"] if _key(x) in KNOWN_ICG}
    assert len(rows) == len(KNOWN_ICG)
    ok = all(m <= KIT_BAR for m in rows.values())
    gate("seq dlclkp_1 vs kit (4 tables)", f"largest {100 * max(rows.values()):.1f} %", "<= 25 %", ok,
         unmet="kit-median-dlclkp1")
    assert ok, rows


def _only(kit, cell, st, tables):
    nets = extracted_netlists(kit, [cell])
    return seq.characterise(kit, [(cell, TT, st)], n_jobs=2, netlists=nets, only=set(tables))[0]


def _judged(kit, r, cell, keys):
    ours, ref = build_cell(r), kit_cell(kit, TT.name, cell)
    want = {a.key() for a in ours.arcs}
    ref.arcs = [a for a in ref.arcs if a.key() in want]
    for a in ref.arcs:
        a.tables = {t: v for t, v in a.tables.items() if t in next(o for o in ours.arcs if o.key() == a.key()).tables}
    ramp = Thresholds.from_header(libhdr.header(kit.shipped_liberty(TT.name))).ramp
    rows = compare_cell(ours, ref, ramp)["rows"]
    got = {_key(x): x["median_rel_err"] for x in rows}
    assert set(got) == set(keys), (sorted(got), sorted(keys))
    return got


def test_mpw_known_misses(kit, gate):
    """unmet.toml kit-median-seq-mpw: edfxtp_1's and dfbbp_1's CLK and dlxtn_1's GATE_N min_pulse_width
    at 0.01 ns (extracted; 5 points, 3 search decks), against the 25 % bar."""
    keys = {tuple(i) for i in unmet.items("kit-median-seq-mpw")}
    got = {}
    for cell in (H + "edfxtp_1", H + "dlxtn_1", H + "dfbbp_1"):
        st = EXPECTED[cell]
        ks = [k for k in keys if k[0] == cell]
        r = _only(kit, cell, st, {(k[1], k[2], k[3], k[4]) for k in ks})
        got.update(_judged(kit, r, cell, ks))
    ok = all(m <= KIT_BAR for m in got.values())
    gate("seq min_pulse_width edfxtp_1 / dlxtn_1", f"largest {100 * max(got.values()):.1f} %", "<= 25 %", ok,
         unmet="kit-median-seq-mpw")
    assert ok, got


def test_setup_known_miss_dfstp2(kit, gate):
    """unmet.toml kit-median-seq-setup, measured in CI on dfstp_2's D setup_rising fall_constraint (9
    points, 2 decks, extracted); the row lists the other cells' setup misses of the bulk run."""
    cell = H + "dfstp_2"
    key = (cell, "D", "CLK", "setup_rising", "fall_constraint")
    r = _only(kit, cell, EXPECTED[cell], {key[1:]})
    m = _judged(kit, r, cell, [key])[key]
    ok = m <= KIT_BAR
    gate("seq dfstp_2 setup fall vs kit", f"median {100 * m:.1f} %", "<= 25 %", ok, unmet="kit-median-seq-setup")
    assert ok


def test_plain_netlist_known_miss(kit, gate):
    """unmet.toml kit-median-seq-plain, measured in CI on dfxbp_1's CLK->Q cell_rise / cell_fall with the
    kit's plain netlist (one c2q deck + pincap): 100-150 ps fast, as dfxtp_1 (reports/seq_tt.md)."""
    cell = H + "dfxbp_1"
    keys = [tuple(i) for i in unmet.items("kit-median-seq-plain")]
    r = seq.characterise(kit, [(cell, TT, EXPECTED[cell])], n_jobs=2, only={k[1:] for k in keys})[0]
    got = _judged(kit, r, cell, keys)
    ok = all(m <= KIT_BAR for m in got.values())
    gate("seq dfxbp_1 plain CLK->Q vs kit", f"largest {100 * max(got.values()):.1f} %", "<= 25 %", ok,
         unmet="kit-median-seq-plain")
    assert ok, got


def test_clear_and_preset_arcs_mirror_the_kit(kit):
    """dfbbp_1: with clear and preset (preset dominant, clear_preset_var1 H), the preset arc also has the
    tables of its release under an active clear, and non_seq_setup / non_seq_hold_rising relate the two;
    our arc set (from the structure only) equals the kit's."""
    st = EXPECTED[H + "dfbbp_1"]
    assert st.dominant == "preset"
    facts = libhdr.cell_facts(kit.shipped_liberty(TT.name), H + "dfbbp_1")
    arcs = {(a.pin, a.related_pin, a.timing_type, a.timing_sense, tuple(sorted(a.tables)))
            for a in seq.arc_specs(st, facts)}
    kit_arcs = {(p, g["related_pin"], g["timing_type"], g["timing_sense"], tuple(sorted(g["tables"])))
                for p, d in facts["pins"].items() for g in d["timing"]}
    assert arcs == kit_arcs
    assert ("RESET_B", "SET_B", "non_seq_setup_rising", None, ("rise_constraint",)) in arcs


def test_sg13g2_gate_hold_known_miss(gate):
    """unmet.toml kit-median-sg13g2-lgcp1: sg13g2 lgcp_1's GATE hold_rising tables (plain netlist;
    32 points, 5 search decks; the kit's templates put the constrained pin's slew on index_1) and its CLK
    high min_pulse_width (judged only where a width was measured: the kit's floor points, 1.65 x slew,
    and ours, the full ramp, are not judged)."""
    sg = Kit.open("sg13g2")
    cell = "sg13g2_lgcp_1"
    keys = [tuple(i) for i in unmet.items("kit-median-sg13g2-lgcp1")]
    r = seq.characterise(sg, [(cell, TYP, EXPECTED_SG[cell])], n_jobs=2, only={k[1:] for k in keys})[0]
    ours, ref = build_cell(r), kit_cell(sg, TYP.name, cell)
    ref.arcs = [a for a in ref.arcs if a.timing_type in {k[3] for k in keys}]
    for a in ref.arcs:
        a.tables = {t: g for t, g in a.tables.items() if (cell, a.pin, a.related_pin, a.timing_type, t) in keys}
    assert "CONSTRAINT_4x4" in r.plan.swapped
    ramp = Thresholds.from_header(libhdr.header(sg.shipped_liberty(TYP.name))).ramp
    rows = compare_cell(ours, ref, ramp)["rows"]
    got = {_key(x): x["median_rel_err"] for x in rows}
    assert set(got) == set(keys)
    mpw = next(x for x in rows if x["timing_type"] == "min_pulse_width")
    assert mpw["n_floor_points"] == 3       # only the 0.0186 ns point is a measured width on both sides
    ok = all(m <= KIT_BAR for m in got.values())
    gate("seq sg13g2 lgcp_1 hold, CLK high pulse vs kit", f"largest {100 * max(got.values()):.1f} %",
         "<= 25 %", ok, unmet="kit-median-sg13g2-lgcp1")
    assert ok, got
