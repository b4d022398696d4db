"""Leakage of flip-flops and latches per state (ttw.char.seqleak): every input vector with Q = 0 / 1 the
cell can hold, each set by a transient and solved at DC from there, against the kits' own states."""
import pytest

from ttw.char import seq, seqleak
from ttw.char.power import same_when
from ttw.kit import Kit, libhdr
from ttw.kit.pvt import PVT
from ttw.kit.units import power_scale

HD = "sky130_fd_sc_hd__"


def _measure(kit, cells):
    pvt = PVT.parse(kit.ref_pvt)
    sts = seq.derive_structures(kit, [(c, pvt) for c in cells], n_jobs=2)
    got = seqleak.measure(kit, [(c, pvt, sts[(c, pvt.name)], kit.cell_subckt(c)) for c in cells], n_jobs=2)
    ship = kit.shipped_liberty(pvt.name)
    ps = power_scale(libhdr.header(ship).get("leakage_power_unit") or "1nW")
    rows = {}
    for c in cells:
        lk, st = got[(c, pvt.name)], sts[(c, pvt.name)]
        ref = libhdr.reference_leakage(ship, c)
        pair = (st.out, st.out_n) if st.out_n else None
        ratios = []
        for k in ref["states"]:
            m = [s for s in lk["states"] if same_when(k["when"], s["when"], pair)]
            assert len(m) == 1, (c, k["when"], [s["when"] for s in lk["states"]])
            ratios.append(sum(m[0]["power"].values()) / (sum(k["power"].values()) * ps))
        rows[c] = (lk, ref["cell_leakage_power"] * ps, ratios)
        print(f"{c}: {len(lk['states'])} states, the kit's {len(ref['states'])} all matched; per state ours / kit "
              f"{min(ratios):.2f} .. {max(ratios):.2f}; cell_leakage_power {lk['cell_leakage_power']:.4g} nW "
              f"against {ref['cell_leakage_power'] * ps:.4g} nW")
    return rows


def test_flop_and_latch_states_sky130(kit):
    """dfxtp_1 (8 states), dfrtp_1 (12: an active reset leaves only Q = 0), dlxtp_1 (6: a transparent latch
    holds D): the same states as the kit's groups, each reached (Q checked at the end of the set deck and
    at the DC point). cell_leakage_power against the kit, measured 2026-12-16 (plain netlists): 1.83x,
    1.52x, 1.16x; the bound is the band of the combinational sample's cell ratios, 0.63 .. 2.41, and per
    state x5 (91 % of the combinational sample's states; both reports/leakage.md: the pfets' GIDL)."""
    rows = _measure(kit, [HD + "dfxtp_1", HD + "dfrtp_1", HD + "dlxtp_1"])
    assert [len(rows[HD + c][0]["states"]) for c in ("dfxtp_1", "dfrtp_1", "dlxtp_1")] == [8, 12, 6]
    for c, (lk, kc, ratios) in rows.items():
        assert 0.63 <= lk["cell_leakage_power"] / kc <= 2.41, (c, lk["cell_leakage_power"], kc)
        assert all(0.2 <= r <= 5 for r in ratios), (c, ratios)     # 91 % of the comb states are within x5


def test_flop_states_sg13g2():
    """sg13g2 dfrbp_1 writes its states with Q and Q_N (matched where Q_N = !Q): 12 of 12; dlhq_1 6 of 6.
    Measured 2026-12-16: every state 0.92 .. 0.95 of the kit's; bound 15 % per state."""
    k = Kit.open("ihp-sg13g2")
    rows = _measure(k, ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"])
    for c, (lk, kc, ratios) in rows.items():
        assert all(0.85 <= r <= 1.15 for r in ratios), (c, ratios)
        assert 0.85 <= lk["cell_leakage_power"] / kc <= 1.15, (c, lk["cell_leakage_power"], kc)


def test_clock_gate_is_said_not_done(kit):
    pvt = PVT.parse(kit.ref_pvt)
    c = HD + "dlclkp_1"
    st = seq.derive_structures(kit, [(c, pvt)], n_jobs=1)[(c, pvt.name)]
    got = seqleak.measure(kit, [(c, pvt, st, kit.cell_subckt(c))])
    assert "clock gate" in got[(c, pvt.name)]
    with pytest.raises(Exception, match="clock gate"):
        seqleak.states_of(st, ["CLK", "GATE"])
