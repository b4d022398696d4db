"""Register-to-register timing against SPICE (issue 20; ttw/check/reg2reg.py, reports/reg2reg_tt.md).

tests/cases/reg2reg.v: dfxtp_1 -> nand2_1, clkinv_8, buf_1, nand2_1, inv_1 -> dfxtp_1 (setup), and
dfxtp_1 -> dfxtp_1 directly (hold). All cells on their Magic-extracted, LVS-checked netlists, in our
Liberty (kit index grids) and in the ngspice run alike, tt_025C_1v80.
- min period: OpenSTA (period - worst setup slack, ideal clock of 0.05 ns slew, pin caps of our Liberty,
  no wires) vs the largest period found by bisection (to 1 ps) in ngspice for which the capture flop takes
  the launched value with at most the 10 % clock-to-Q push-out (the criterion our setup tables use);
  bar |STA / SPICE - 1| <= 10 %.
- hold: OpenSTA hold slack (worst data edge) vs the skew of the hold flop's clock found by bisection at
  which it stops capturing the old value within the 10 % push-out; bar |STA / SPICE - 1| <= 10 %.
Cold cost (2 ngspice, empty cache): 67 s added in the suite's order (dfxtp_1's decks are tests/test_seq.py's
fixture's and the extracted clkinv_8's tests/test_extract.py's: shared; then the extraction of nand2_1, buf_1,
inv_1, three gates 5 s, the 4 reg2reg decks of 14-15 transients 53 s); 256 s for this file alone.
"""
import pytest

from ttw.check import reg2reg as r2r
from ttw.errors import TTWError
from ttw.flows.reg2reg import BAR, build_liberty, compare
from ttw.kit.pvt import PVT

TT = PVT.parse("tt_025C_1v80")


def test_case_reads_and_path_nets(tmp_path):
    ins, outs, insts = r2r.read_case()
    assert ins == ["clk", "d", "tie1"] and outs == ["q2", "q3"]
    assert r2r.path_nets(insts) == ["q1", "n1", "n2", "n3", "n4", "n5"]
    bad = tmp_path / "bad.v"
    bad.write_text(r2r.CASE.read_text().replace(" ff3 ", " ffx "))
    with pytest.raises(TTWError, match="no instance ff3"):
        r2r.read_case(bad)


def test_min_period_and_hold_vs_spice(kit, tmp_path, gate):
    lib, nets = build_liberty(kit, TT, tmp_path, "extracted", n_jobs=2)
    res = compare(kit, TT, lib, nets, "extracted", n_jobs=2, capture=False)
    for r in res["rows"]:
        print(f"{r['search']} D {r['data_edge']}: STA {r['sta_ns']:.4f} ns, SPICE {r['spice_ns']:.4f} ns, "
              f"{100 * r['ratio_err']:+.1f} %; bracket {r['bracket_ps']:.2f} ps, push-out {100 * r['pushout']:+.1f} %")
        assert r["bracket_ps"] <= r2r.TOL_PS and r["pushout"] <= r2r.DEGRADE + 1e-3
    assert {(r["kind"], r["data_edge"]) for r in res["rows"]} == {
        ("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")}
    mp, h = res["min_period"], res["hold"]
    ok_t = abs(mp["err"]) <= BAR
    ok_h = abs(h["err"]) <= BAR
    gate("reg2reg min period STA vs SPICE", f"{mp['sta_ns']:.3f}/{mp['spice_ns']:.3f} {100 * mp['err']:+.1f} %",
         "<= 10 %", ok_t)
    gate("reg2reg hold STA vs SPICE", f"{h['sta_ns']:.3f}/{h['spice_ns']:.3f} {100 * h['err']:+.1f} %",
         "<= 10 %", ok_h)
    assert 0.3 < mp["spice_ns"] < 3.0 and 0.05 < h["spice_ns"] < 1.0
    assert ok_t, mp
    assert ok_h, h
