"""Our library in a design (issue 23; ttw/check/design.py, python -m ttw.flows.design, reports/design_tt.md).

The small CI form of the design comparison: tests/cases/counter4.v synthesised by Yosys onto our Liberty
(dfxtp_1 extracted, nand2_1, buf_1, clkinv_8: the cells and decks of tests/test_seq.py, so cache hits in
the suite) and onto the kit's; OpenSTA times our netlist with ours and with the kit's Liberty and the
kit's netlist with the kit's. Then the planted regression at design level: the cell_rise / cell_fall
table of the arc on the worst path scaled by 5 % (`ttw fault sens-delay`) in a candidate; the worst slack
moves by 5 % of that stage and `ttw diff` names the arc. The full dpath32 runs (~3000 cells) and the
OpenROAD flow are documented commands, not tests (reports/design_tt.md).
Cost: ~25 s warm (yosys on the kit's 12 MB Liberty twice, OpenSTA 7 runs); cold, the cells' decks are
tests/test_seq.py's.
"""
import shutil
import time
from pathlib import Path

import pytest

from ttw.char import seq
from ttw.char.comb import characterise as comb_characterise
from ttw.char.extract import extracted_netlists
from ttw.check import design as D
from ttw.check import sta_read
from ttw.flows import design as F
from ttw.kit.pvt import PVT
from ttw.liberty import merge, write_cells
from ttw.watch.diff import compare as diff_compare
from ttw.watch.fault import make_fault

TT = PVT.parse("tt_025C_1v80")
DFF = "sky130_fd_sc_hd__dfxtp_1"
LOGIC_CELLS = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkinv_8"]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def ours(kit, tmp_path_factory):
    """(baseline result folder with one Liberty per cell, our merged Liberty)."""
    base = tmp_path_factory.mktemp("design_base")
    nets = extracted_netlists(kit, [DFF])
    st = seq.derive_structures(kit, [(DFF, TT)], nets, n_jobs=2)[(DFF, TT.name)]
    res = seq.characterise(kit, [(DFF, TT, st)], n_jobs=2, netlists=nets)
    res += comb_characterise(kit, LOGIC_CELLS, [TT], n_jobs=2)
    paths = write_cells(kit, res, base)
    merged = merge(paths, base / "ours_tt.lib", "ttw_design_tt")
    sta_read(merged)
    return base, merged


def test_counter_ours_vs_kit_and_planted_shift(kit, ours, tmp_path, gate):
    base, lib = ours
    kit_lib = kit.shipped_liberty(TT.name)
    t0 = time.time()
    res = F.compare(lib, kit_lib, tmp_path / "d", CASES / "counter4.v", "counter4", "clk", 5.0,
                    F.KIT_DEFAULTS["sky130A"]["dont_use"], F.KIT_DEFAULTS["sky130A"]["driver"])
    t_cmp = time.time() - t0
    r = res["runs"]
    assert res["cells"]["ours"].get(DFF) == 4
    assert set(res["cells"]["ours"]) <= {DFF, *LOGIC_CELLS}
    assert sum(res["cells"]["kit"].values()) > 0
    # same netlist, two libraries: the same endpoints, all constrained; the worst path is register to register
    assert r["A"]["endpoints"]["n"] == r["B"]["endpoints"]["n"] >= 4
    assert r["A"]["setup"]["start"].endswith("/Q") and r["A"]["setup"]["end"].endswith("/D")
    # the stage table adds up to the arrival, with each library
    assert sum(s["delay"] for s in res["path"]) == pytest.approx(r["A"]["setup"]["arrival"], abs=1e-5)
    assert sum(s["kit"] for s in res["path"]) == pytest.approx(res["path_kit_arrival"], abs=1e-5)
    assert all(s["edge"] in ("rise", "fall") for s in res["path"])
    for f in ("report.md", "summary.json", "slacks.png"):
        assert (tmp_path / "d" / f).stat().st_size > 0
    rel = r["A"]["setup"]["arrival"] / r["B"]["setup"]["arrival"] - 1     # worst arrival, ours / kit
    print(f"counter4: A slack {r['A']['setup']['slack']:.4f}, B {r['B']['setup']['slack']:.4f}, "
          f"C {r['C']['setup']['slack']:.4f} ns; {t_cmp:.0f} s")
    gate("design counter4 worst arrival ours vs kit (same netlist)", f"{100 * rel:+.1f} %", "<= 15 %",
         abs(rel) <= 0.15)
    assert abs(rel) <= 0.15

    # planted: the worst path's largest gate stage, its arc's table of the output edge, x 1.05
    stage = max(res["path"][1:], key=lambda s: s["delay"])
    pin, out_pin = stage["arc"].split("->")
    cand = tmp_path / "cand"
    info = make_fault("sens-delay", base, cand, cell=stage["cell"], scale=1.05, related_pin=pin,
                      table=f"cell_{stage['edge']}", kit=kit)
    assert info["arcs"][0]["cell"] == stage["cell"] and info["arcs"][0]["related_pin"] == pin
    cand_lib = merge(sorted((cand / "lib").glob("*/*.lib")), tmp_path / "cand_tt.lib", "ttw_design_cand")
    res2 = F.compare(lib, kit_lib, tmp_path / "d2", CASES / "counter4.v", "counter4", "clk", 5.0,
                     F.KIT_DEFAULTS["sky130A"]["dont_use"], F.KIT_DEFAULTS["sky130A"]["driver"], candidate=cand_lib)
    moved = res2["runs"]["D"]["setup"]["slack"] - res2["runs"]["A"]["setup"]["slack"]
    same_cell = [s for s in res2["path"] if s["cell"] == stage["cell"] and s["arc"] == stage["arc"]
                 and s["edge"] == stage["edge"]]
    expect = -0.05 * sum(s["delay"] for s in same_cell)
    print(f"planted {stage['cell']} {pin}->{out_pin} cell_{stage['edge']} x1.05: worst slack moved "
          f"{1e3 * moved:+.2f} ps (5 % of the {len(same_cell)} such stages: {1e3 * expect:+.2f} ps)")
    assert moved < 0 and moved == pytest.approx(expect, rel=0.02, abs=1e-4)
    assert {(s["cell"], s["arc"]) for s in res2["candidate_moved"]} == {(stage["cell"], stage["arc"])}
    d = diff_compare(base, cand)
    assert d.flagged_arcs() == {(stage["cell"], pin, out_pin)}
    gate("design planted 5 % arc shift: STA moves, diff names it",
         f"{1e3 * moved:+.2f} ps, {len(d.flagged_arcs())} arc", "moves; 1 arc named", True)
    shutil.rmtree(cand, ignore_errors=True)
