"""FO4 chains of the device flavours, their Liberty cells against STA, and the corner x VDD matrix
(issue #5). Small: 5 chain decks and one inverter characterisation (~25 ngspice decks)."""
import numpy as np
import pytest

from ttw.char import fo4
from ttw.check.fo4 import sta_chain, sta_vs_spice
from ttw.kit.pvt import PVT
from ttw.kit.netlist import netlist_io
from ttw.liberty import build_cell, write_cells
from ttw.check import sta_read

TT = PVT.parse("tt_025C_1v80")


@pytest.fixture(scope="module")
def chains(kit):
    pts = [(f, TT) for f in ("svt", "lvt", "hvt")] + [("svt", PVT.parse(n)) for n in ("ff_025C_1v80", "ss_025C_1v80")]
    return {(r["flavour"], r["pvt"]): r for r in fo4.measure_chains(kit, pts, n_jobs=2)}


def test_flavour_inverters():
    """Each flavour's subcircuit is an inverter with the kit's pins and the stated minimum lengths."""
    for f in fo4.FLAVOURS:
        sub = fo4.inv_subckt(f)
        assert sub.splitlines()[0].split()[1:] == [fo4.cell_name(f), "A", "VGND", "VNB", "VPB", "VPWR", "Y"]
        assert netlist_io(sub) == (["A"], ["Y"])
    assert "pfet_01v8_lvt w=1.0 l=0.35" in fo4.inv_subckt("lvt")
    assert "pfet_01v8_hvt w=1.0 l=0.15" in fo4.inv_subckt("hvt")
    assert fo4.inv_subckt("5v").count("l=0.5") == 2


def test_facts_are_grids_only(kit):
    f = fo4.inv_facts(kit, "svt")
    assert [g["pg_type"] for g in f["pg_pins"]] == ["primary_ground", "pwell", "nwell", "primary_power"]
    t = f["pins"]["Y"]["timing"][0]["tables"]["cell_rise"]
    assert len(t["index_1"]) == 7 and len(t["index_2"]) == 7 and "values" not in t


def test_fo4_orderings(chains, gate):
    """At tt 1.8 V: svt faster than hvt (higher pfet Vt, same W/L) and than lvt (its pfet needs L 0.35 at
    the same W: weaker and 2.3x the gate load); svt ff < tt < ss; the 90 % crossing after the 50 % one."""
    d = {k: r["fo4_50"] for k, r in chains.items()}
    gate("FO4 svt chain ff/tt/ss 1.8 V (50 %)", "/".join(f"{1000 * d[('svt', p)]:.1f}" for p in
         ("ff_025C_1v80", TT.name, "ss_025C_1v80")) + " ps", "ff < tt < ss",
         d[("svt", "ff_025C_1v80")] < d[("svt", TT.name)] < d[("svt", "ss_025C_1v80")])
    assert d[("svt", TT.name)] < d[("hvt", TT.name)]
    assert d[("svt", TT.name)] < d[("lvt", TT.name)]
    assert d[("svt", "ff_025C_1v80")] < d[("svt", TT.name)] < d[("svt", "ss_025C_1v80")]
    for r in chains.values():
        assert 0.02 < r["fo4_50"] < 0.2          # ns: tens of ps, as sky130 FO4 delays are
        assert r["d90r"] > r["d50r"] and r["d90f"] > r["d50f"]


def test_sta_matches_spice_chain(kit, chains, tmp_path, gate):
    """The svt inverter's Liberty (same NLDM grid as hd inv_1), written anew at tt and at ss 1.8 V, loads
    clean in OpenSTA and Yosys, and OpenSTA's FO4 delay on the chain netlist is within 5 % of the
    measured chain at both corners (each edge within 10 %)."""
    from ttw.check import yosys_read
    ss = PVT.parse("ss_025C_1v80")
    res = fo4.characterise_flavours(kit, ["svt"], [TT, ss], n_jobs=2)
    paths = write_cells(kit, res, tmp_path)
    sta_read(paths)
    for p in paths:
        yosys_read(p)
    errs = {}
    for c, path in zip(map(build_cell, res), paths):
        assert c.name == "ttw_inv_svt" and c.pins["Y"].function == "(!A)"
        assert 0.001 < c.pins["A"].capacitance < 0.01
        e = sta_vs_spice(sta_chain([path], "ttw_inv_svt"), chains[("svt", c.pvt)])
        errs[c.pvt] = e
        assert e["sta_load_pf"] == pytest.approx(4 * c.pins["A"].capacitance, rel=0.1)
    ok = all(abs(e["err_fo4"]) < 0.05 for e in errs.values())
    gate("FO4 svt: STA on our Liberty vs chain tt/ss", "/".join(f"{100 * errs[p]['err_fo4']:+.1f}"
                                                           for p in (TT.name, ss.name)) + " %", "|err| < 5 %", ok)
    for pv, e in errs.items():
        assert abs(e["err_fo4"]) < 0.05, (pv, e)
        assert abs(e["err_r"]) < 0.10 and abs(e["err_f"]) < 0.10, (pv, e)


def test_matrix_config(kit):
    from ttw.flows import matrix
    m = matrix.build(kit, matrix.load_config(matrix.DEFAULT_CONFIG, kit))
    names = {(c, p.name) for c, p in m.points}
    assert ("ttw_inv_5v", "ss_025C_3v30") in names and ("ttw_inv_5v", "tt_025C_1v80") not in names
    assert ("ttw_inv_lvt", "sf_025C_1v20") in names
    assert ("sky130_fd_sc_hd__fa_2", "ff_n40C_1v95") in names          # a kit PVT point
    assert ("sky130_fd_sc_hd__fa_2", "fs_025C_1v40") in names
    n25 = sum(1 for c, p in m.points if p.temp == 25 and p.vdd < 2.5 and p.name != "tt_025C_1v80")
    assert len(m.points) == len(names)                                 # no duplicates
    assert n25 > 0


def test_sanity_catches_a_mislabelled_corner():
    """Swapping the ff and ss tables of one arc is reported as an ERROR on that arc."""
    from ttw.flows.matrix import sanity
    i1 = np.array([0.01, 0.05])
    base = np.array([[0.05, 0.2], [0.08, 0.3]])
    key = ("Y", "A", "combinational", "negative_unate", None, "cell_rise")
    i2 = np.array([0.001, 0.01])
    def t(scale):
        return {key: (base * scale, i1, i2, "combinational")}
    ok = {("c", "ff_025C_1v80"): t(0.8), ("c", "tt_025C_1v80"): t(1.0), ("c", "ss_025C_1v80"): t(1.3),
          ("c", "tt_025C_1v60"): t(1.2)}
    viol, counts = sanity(ok, [])
    assert viol == [] and counts["corner_pairs"] == 2 and counts["vdd_pairs"] >= 1
    bad = dict(ok)
    bad[("c", "ff_025C_1v80")], bad[("c", "ss_025C_1v80")] = ok[("c", "ss_025C_1v80")], ok[("c", "ff_025C_1v80")]
    viol, _ = sanity(bad, [])
    assert viol and all(v["severity"] == "ERROR" and "A->Y" in v["arc"] for v in viol)
