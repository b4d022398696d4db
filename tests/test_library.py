"""The whole-library run (issue 22, ttw.flows.library) on a small sample, and the cells without arcs
(ttw.char.static): physical-only cells and tie cells, measured, written, read by OpenSTA and Yosys."""
import csv
import json

import pytest

from ttw.char.static import characterise_static, static_kind
from ttw.check import sta_read, yosys_read
from ttw.cli import main
from ttw.flows import library as L
from ttw.kit import Kit, libhdr
from ttw.kit.pvt import PVT
from ttw.liberty import merge, write_cells

TT = PVT.parse("tt_025C_1v80")
HD = "sky130_fd_sc_hd__"


def test_routes_of_the_whole_kit(kit):
    """Every cell of both kits' typical Liberty gets a route; the counts are the kits' (measured
    2026-12-16): sky130 hd 428 cells = 345 with arcs and no state + 69 with a state + 14 without arcs;
    sg13g2 84 = 58 + 16 + 10."""
    for k, n in ((kit, (345, 69, 14)), (Kit.open("ihp-sg13g2"), (58, 16, 10))):
        cells = L.library_cells(k, k.ref_pvt)
        p = PVT.parse(k.ref_pvt)
        routes = [L.route(k, p, c) for c in cells]
        got = tuple(routes.count(r) for r in ("combinational", "sequential", "static"))
        assert got == n, (k.name, got)
    assert L.family(kit, HD + "a21oi_2") == "a21oi" and L.family(kit, "sg13g2_tiehi") == "tiehi"
    fs = L.family_sample(kit, L.library_cells(kit, TT.name))
    assert len(fs) == 158 and HD + "a2111oi_1" in fs and HD + "a2111oi_0" not in fs and HD + "conb_1" in fs


def test_static_cells_measured_and_read_clean(kit, tmp_path):
    """Tie outputs' levels by simulation (checked against the kit's function), pin capacitance and leakage
    of physical-only cells; the merged file is read by OpenSTA and Yosys with zero warnings."""
    cells = [HD + c for c in ("conb_1", "macro_sparecell", "diode_2", "decap_3", "lpflow_bleeder_1")]
    res = {r.cell: r for r in characterise_static(kit, [(c, TT) for c in cells], n_jobs=2)}
    assert {o: f["function"] for o, f in res[HD + "conb_1"].functions.items()} == {"HI": "1", "LO": "0"}
    assert res[HD + "macro_sparecell"].functions["LO"]["function"] == "0"
    assert res[HD + "decap_3"].kind == "physical" and not res[HD + "decap_3"].caps
    # diode_2: the netlist's bare perim / area read with the file's u / p convention (KitSpec.diode_units);
    # read bare, the pin was 4.3e8 pF. Measured 0.52 fF against the kit's 0.88 fF: plain netlists carry no
    # wiring (the sample's pins read 16 % low, reports/pincap_tt.md); the bound catches a unit error
    kcap = libhdr.cell_facts(kit.shipped_liberty(TT.name), HD + "diode_2")["pins"]["DIODE"]["capacitance"]
    ours = res[HD + "diode_2"].caps["DIODE"]["capacitance"]
    assert 0.4 < ours / kcap < 1.5, (ours, kcap)
    bl = res[HD + "lpflow_bleeder_1"].caps["SHORT"]["capacitance"]
    kbl = libhdr.cell_facts(kit.shipped_liberty(TT.name), HD + "lpflow_bleeder_1")["pins"]["SHORT"]["capacitance"]
    assert abs(bl / kbl - 1) < 0.25, (bl, kbl)
    # leakage: nothing below the solver's floor (abstol 1e-15 A x VDD = 1.8e-6 nW: decap_3 reads -6e-8 nW,
    # zero within it); the bleeder's SHORT=1 state conducts (ours 94.6 uW, the kit's 101.9 uW)
    assert all(r.leakage["cell_leakage_power"] >= -1.8e-6 for r in res.values())
    kl = libhdr.reference_leakage(kit.shipped_liberty(TT.name), HD + "lpflow_bleeder_1")["cell_leakage_power"]
    assert abs(res[HD + "lpflow_bleeder_1"].leakage["cell_leakage_power"] / kl - 1) < 0.25
    paths = write_cells(kit, list(res.values()), tmp_path)
    m = merge(paths, tmp_path / "static.lib")
    sta_read(m)
    yosys_read(m)


def test_static_kind_from_interface():
    assert static_kind({"pins": {}}) == "physical"
    assert static_kind({"pins": {"A": {"direction": "input", "timing": []}}}) == "physical"
    assert static_kind({"pins": {"HI": {"direction": "output", "timing": []}}}) == "constant"
    assert static_kind({"pins": {"A": {"direction": "input", "timing": []},
                                 "Y": {"direction": "output", "timing": [{}]}}}) is None


def test_cell_command_routes_by_the_kit(kit, tmp_path, monkeypatch, capsys):
    """`ttw cell` sends a cell where the kit's facts send it, as `ttw library` does: tie and physical-only
    cells to ttw.char.static with no structure deck; a cell the kit declares combinational (einvn_8, whose
    large three-state output read 0.65 x VDD on the structure deck's 100 k pull and was refused) is not
    walked either; flip-flops still are."""
    from ttw.char import seq
    from ttw.flows import cell as F
    walked = []
    real = seq.derive_structures
    monkeypatch.setattr(seq, "derive_structures",
                        lambda k, pts, *a, **kw: walked.extend(c for c, _ in pts) or real(k, pts, *a, **kw))
    rc = main(["cell", "--cells", HD + "conb_1", HD + "decap_4", "--grid", "kit", "--no-power", "-j", "2",
               "--out", str(tmp_path)])
    assert rc == 0 and walked == []
    out = capsys.readouterr().out
    assert "constant (no arcs)" in out and "physical (no arcs)" in out, out
    text = (tmp_path / "lib" / TT.name / (HD + "conb_1.lib")).read_text()
    assert 'function : "1";' in text and 'function : "0";' in text, text[:2000]
    assert [F._route(kit, TT, HD + c) for c in ("einvn_8", "dfxtp_1", "decap_4")] == \
        ["combinational", "sequential", "static"]
    assert F._route(kit, TT, HD + "no_such_cell") is None       # not in the kit's Liberty: the structure deck


def test_library_run_isolates_a_failing_cell(kit, tmp_path, monkeypatch, capsys):
    """A cell whose netlist ngspice cannot run (planted: buf_1 names a device model that does not exist)
    is a line of the report naming its deck; the other cells are written, merged, read clean and compared
    with the kit; the exit status says something failed."""
    real = Kit.cell_subckt

    def planted(self, cell):
        text = real(self, cell)
        return text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_nosuch ") \
            if cell == HD + "buf_1" else text
    monkeypatch.setattr(Kit, "cell_subckt", planted)
    out = tmp_path / "lib"
    rc = main(["library", "--cells", HD + "inv_1", HD + "buf_1", HD + "conb_1", HD + "decap_3",
               "-j", "2", "--out", str(out)])
    assert rc == 1
    folder = out / "library" / TT.name
    status = {r["cell"]: r for r in csv.DictReader(open(folder / "cells.csv"))}
    assert status[HD + "buf_1"]["status"] == "failed"
    assert "buf_1__func.sp" in status[HD + "buf_1"]["reason"], status[HD + "buf_1"]["reason"]
    assert {c for c, r in status.items() if r["status"] == "written"} == {HD + "inv_1", HD + "conb_1",
                                                                          HD + "decap_3"}
    s = json.loads((folder / "summary.json").read_text())
    assert s["reads"] == {"sta": "read with zero warnings", "yosys": "read with zero warnings"}
    rows = [r for r in csv.DictReader(open(folder / "tables.csv")) if r["cell"] == HD + "inv_1"]
    # inv_1 A->Y: four delay / transition tables and rise_power / fall_power, each within the 25 % bar
    assert {r["table"] for r in rows} >= {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                          "rise_power", "fall_power"}
    worst = max(float(r["median_rel_err"]) for r in rows)
    print(f"inv_1 worst table median vs the kit: {100 * worst:.1f} %")
    assert worst <= 0.25
    text = (folder / "report.md").read_text()
    assert "buf_1" in text and "failed: **1**" in text
    assert (folder / "hist.png").stat().st_size > 1000


def test_kit_median_plain_tt_dlygate(kit, gate):
    """unmet.toml kit-median-plain-tt, measured in CI on dlygate4sd1_1 (one vector: one timing deck) with
    the kit's plain netlist at tt: the library run's combinational misses (110 of 1622 tables of the sky130
    families) come from the plain netlists (reports/library.md: 86 / 160 plain against 150 / 160 extracted
    on seven of those cells)."""
    from ttw.char.comb import characterise
    from ttw.check.compare import KIT_BAR, compare_cell, kit_cell
    from ttw.liberty import build_cell
    cell = HD + "dlygate4sd1_1"
    r = characterise(kit, [cell], [TT], n_jobs=2)[0]
    rows = compare_cell(build_cell(r), kit_cell(kit, TT.name, cell))["rows"]
    worst = max(rows, key=lambda x: x["median_rel_err"])
    ok = all(x["median_rel_err"] <= KIT_BAR for x in rows)
    gate("plain netlist at tt, dlygate4sd1_1 vs kit", f"{worst['table']} {100 * worst['median_rel_err']:.1f} %",
         "<= 25 %", ok, unmet="kit-median-plain-tt")
    assert ok, [(x["table"], x["median_rel_err"]) for x in rows]


def test_power_plain_library_buf1(kit, gate):
    """unmet.toml power-plain-library, measured in CI on buf_1 (one vector) with the kit's plain netlist
    at tt: the library run's output power tables, judged as `ttw library` judges them (ttw.check.compare
    .compare_power, output-switching rise_power / fall_power, bar 25 % median per table)."""
    from ttw.char.comb import characterise
    from ttw.check.compare import KIT_BAR, compare_power, kit_cell
    from ttw.liberty import build_cell
    cell = HD + "buf_1"
    r = characterise(kit, [cell], [TT], n_jobs=2, power=True)[0]
    rows = [x for x in compare_power(build_cell(r), kit_cell(kit, TT.name, cell))["rows"]
            if x.get("kind") == "output" and x["table"] in ("rise_power", "fall_power")]
    assert {x["table"] for x in rows} == {"rise_power", "fall_power"}
    worst = max(rows, key=lambda x: x["median_rel_err"])
    ok = all(x["median_rel_err"] <= KIT_BAR for x in rows)
    gate("plain netlist at tt, buf_1 output power vs kit", f"{worst['table']} {100 * worst['median_rel_err']:.1f} %",
         "<= 25 %", ok, unmet="power-plain-library")
    assert ok, [(x["table"], x["median_rel_err"]) for x in rows]


def test_matrix_config_grows_to_the_library(kit):
    """The corner x VDD matrix's `cells` may name shell patterns or "@families" (ttw.flows.matrix):
    the whole combinational library or its family sample without code changes (measured: 119 families
    of the 345 combinational sky130 hd cells); a pattern that matches nothing is an error naming it."""
    from ttw.errors import TTWError
    from ttw.flows.matrix import expand_cells
    fam = expand_cells(kit, ["@families"])
    assert len(fam) == 119 and HD + "nor3_1" in fam and all(L.route(kit, TT, c) == "combinational" for c in fam)
    assert expand_cells(kit, [HD + "nand2_*"]) == [HD + f"nand2_{d}" for d in (1, 2, 4, 8)]
    assert len(expand_cells(kit, [HD + "*"])) == 345
    with pytest.raises(TTWError, match="no_such"):
        expand_cells(kit, [HD + "no_such*"])


def test_when_key_matches_same_when(kit):
    """The library report matches our leakage states to the kit's by when_key (a dict look-up) instead of
    same_when pair by pair (its report stage took 174 s of a 3313 s whole-library run at tt): on the kit's
    own states of dfbbp_1 (Q and Q_N) and of a21oi_1, and on our spellings of them, the key is equal
    exactly where same_when holds."""
    import itertools
    import re
    from ttw.char.power import same_when, when_key
    ship = kit.shipped_liberty(TT.name)
    for cell, pair in ((HD + "dfbbp_1", ("Q", "Q_N")), (HD + "a21oi_1", None)):
        whens = [s["when"] for s in libhdr.reference_leakage(ship, cell)["states"]]
        whens += ["!(" + w + ")" for w in whens[:4]] + [w.replace("&", " & ") for w in whens[:4]]
        names = sorted({n for w in whens for n in re.findall(r"[A-Za-z_]\w*", w)} | set(pair or ()))
        keys = [when_key(w, names, pair) for w in whens]
        assert len(whens) >= 12
        for (a, ka), (b, kb) in itertools.combinations(zip(whens, keys), 2):
            assert (ka == kb) == same_when(a, b, pair), (cell, a, b)
