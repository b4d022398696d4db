"""Liberty writer/reader/merge, shipped-header reader, and load checks in OpenSTA and yosys.

Tables here come from a synthetic formula on the shipped *index grids*; no shipped table is copied.
"""
from __future__ import annotations

import subprocess
from dataclasses import replace
import sys

import numpy as np
import pytest

from ttw.kit import libhdr
from ttw.check import sta_read, yosys_read
from ttw.errors import KitError, TTWError
from ttw.kit import Kit
from ttw.liberty import (Cell, Library, OperatingPoint, PgPin, Pin, Table, TimingArc, merge, read_library,
                         write_library)

PVT = OperatingPoint("tt_025C_1v80", 1.0, 1.8, 25.0)
INV = "sky130_fd_sc_hd__clkinv_8"
BUF = "sky130_fd_sc_hd__clkbuf_4"
EBUF = "sky130_fd_sc_hd__ebufn_4"



@pytest.fixture(scope="module")
def shipped():
    """The shipped tt Liberty; parsed once (then served from the JSON cache)."""
    path = Kit.sky130().shipped_liberty("tt_025C_1v80")
    libhdr.facts(path)
    return path


@pytest.fixture(scope="module")
def hdr(shipped):
    return libhdr.header(shipped)


def synth(kind: str, slew, load, k: float = 1.0):
    """Synthetic table on a grid: delay-ish or transition-ish formula (NOT shipped values)."""
    s = np.asarray(slew)[:, None]
    c = np.asarray(load)[None, :]
    if kind.startswith("cell_"):
        t = 0.02 + 0.5 * s + 3.0 * c
    else:
        t = 0.01 + 0.2 * s + 6.0 * c
    if kind.endswith("fall") or kind.startswith("fall"):
        t = t * 0.9
    return (k * t).tolist()


def model_from_facts(facts: dict, k: float = 1.0) -> Cell:
    """A characterised Cell: interface facts of the kit + synthetic tables on its grids."""
    pins = {name: Pin(name, p.get("direction"), **{kk: p.get(kk) for kk in (
        "capacitance", "rise_capacitance", "fall_capacitance", "function", "three_state", "max_capacitance")})
        for name, p in facts["pins"].items()}
    arcs = []
    for name, p in facts["pins"].items():
        for t in p["timing"]:
            tables = {}
            for tname, tg in t["tables"].items():
                if tg["template"] == "scalar":
                    tables[tname] = Table("scalar", values=0.0)
                else:
                    tables[tname] = Table(tg["template"], tg["index_1"], tg["index_2"],
                                          synth(tname, tg["index_1"], tg["index_2"], k))
            arcs.append(TimingArc(name, t["related_pin"], t["timing_type"], t["timing_sense"], t["when"],
                                  t["sdf_cond"], tables))
    return Cell(facts["cell"], facts["area"], [PgPin(**pg) for pg in facts["pg_pins"]], pins, arcs)


def library(name: str, hdr: dict, cells: list[Cell], pvt: OperatingPoint = PVT) -> Library:
    return Library(name, hdr, pvt, cells)


@pytest.fixture(scope="module")
def inv(shipped):
    return model_from_facts(libhdr.cell_facts(shipped, INV))


def assert_close(a, b, rel=1e-6):
    a, b = np.asarray(a, float), np.asarray(b, float)
    assert a.shape == b.shape
    assert np.allclose(a, b, rtol=rel, atol=1e-12), (a, b)


def assert_same_model(got: Cell, want: Cell):
    assert got.name == want.name
    assert got.area == pytest.approx(want.area, rel=1e-6)
    assert set(got.pins) == set(want.pins)
    for pin, p in want.pins.items():
        g = got.pins[pin]
        assert g.direction == p.direction
        for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            if getattr(p, k) is None:
                assert getattr(g, k) is None
            else:
                assert getattr(g, k) == pytest.approx(getattr(p, k), rel=1e-6)
        assert g.function == p.function
        assert g.three_state == p.three_state
    assert len(got.arcs) == len(want.arcs)
    for ga, wa in zip(got.arcs, want.arcs):
        for k in ("pin", "related_pin", "timing_sense", "timing_type", "when", "sdf_cond"):
            assert getattr(ga, k) == getattr(wa, k), k
        assert set(ga.tables) == set(wa.tables)
        for name, wt in wa.tables.items():
            gt = ga.tables[name]
            assert gt.template == wt.template
            assert_close(gt.index_1, wt.index_1)
            assert_close(gt.index_2, wt.index_2)
            assert_close(gt.values, wt.values)


# --- shipped header -----------------------------------------------------------------------------------
def test_header_of_shipped_tt(hdr):
    assert hdr["time_unit"] == "1ns"
    assert hdr["capacitive_load_unit"] == (1.0, "pf")
    for e in ("rise", "fall"):
        assert hdr[f"input_threshold_pct_{e}"] == 50.0
        assert hdr[f"output_threshold_pct_{e}"] == 50.0
        assert hdr[f"slew_lower_threshold_pct_{e}"] == 20.0
        assert hdr[f"slew_upper_threshold_pct_{e}"] == 80.0
    assert hdr["slew_derate_from_library"] == 1.0
    assert hdr["default_operating_conditions"] == "tt_025C_1v80"
    oc = hdr["operating_conditions"][0]
    assert (oc["voltage"], oc["temperature"]) == (1.8, 25.0)
    assert ("VPWR", 1.8) in hdr["voltage_map"]
    assert "del_1_7_7" in {t["name"] for t in hdr["lu_table_templates"]}


def test_cell_facts_and_missing_cell(shipped):
    f = libhdr.cell_facts(shipped, EBUF)
    assert f["pins"]["Z"]["three_state"] == "(TE_B)"
    types = {t["timing_type"] for t in f["pins"]["Z"]["timing"]}
    assert types == {"combinational", "three_state_enable", "three_state_disable"}
    for t in f["pins"]["Z"]["timing"]:
        for tab in t["tables"].values():
            assert "values" not in tab          # grids only
    with pytest.raises(KitError, match="no_such_cell.*sky130_fd_sc_hd__tt_025C_1v80.lib"):
        libhdr.cell_facts(shipped, "no_such_cell")


def test_reference_tables_have_values(shipped):
    ref = libhdr.reference_tables(shipped, INV)
    assert ref and ref[0]["pin"] == "Y" and ref[0]["related_pin"] == "A"
    v = ref[0]["tables"]["cell_rise"]["values"]
    assert len(v) == len(ref[0]["tables"]["cell_rise"]["index_1"])


# --- writer / reader ----------------------------------------------------------------------------------
def test_write_inv_loads_cleanly_and_round_trips(tmp_path, hdr, inv):
    out = write_library(tmp_path / "inv.lib", library("ttw_inv", hdr, [inv]))
    sta_read([out])
    yosys_read(out)
    lib = read_library(out)
    h, cells = lib.header, lib.cells
    assert lib.name == "ttw_inv" and lib.pvt == PVT
    assert h["time_unit"] == "1ns"
    assert h["default_operating_conditions"] == "tt_025C_1v80"
    assert h["nom_voltage"] == 1.8
    assert len(cells) == 1
    assert_same_model(cells[0], inv)


def test_run_pvt_goes_into_header(tmp_path, hdr, inv):
    pvt = OperatingPoint("tt_100C_1v60", 1.0, 1.6, 100.0)
    out = write_library(tmp_path / "hot.lib", library("ttw_hot", hdr, [inv], pvt))
    h = read_library(out).header
    assert h["default_operating_conditions"] == "tt_100C_1v60"
    assert h["operating_conditions"][0]["voltage"] == 1.6
    assert (h["nom_voltage"], h["nom_temperature"]) == (1.6, 100.0)
    assert dict(h["voltage_map"])["VPWR"] == 1.6
    assert dict(h["voltage_map"])["VGND"] == 0.0


def test_ps_units_read_back_in_ns(tmp_path, hdr, inv):
    ns = write_library(tmp_path / "ns.lib", library("ttw_ns", hdr, [inv]))
    ps = write_library(tmp_path / "ps.lib", library("ttw_ps", hdr, [inv]), time_unit="1ps",
                       capacitive_load_unit=(1, "ff"))
    text = ps.read_text()
    assert 'time_unit : "1ps"' in text and "capacitive_load_unit (1, ff)" in text
    sta_read([ps])
    lib = read_library(ps)
    h, cells = lib.header, lib.cells
    assert h["time_unit"] == "1ns" and h["source_time_unit"] == "1ps"
    assert_same_model(cells[0], inv)
    cells_ns = read_library(ns).cells
    assert_same_model(cells[0], cells_ns[0])


def test_merge_two_cells(tmp_path, shipped, hdr, inv):
    buf = model_from_facts(libhdr.cell_facts(shipped, BUF), k=1.3)
    a = write_library(tmp_path / "a.lib", library("a", hdr, [inv]))
    b = write_library(tmp_path / "b.lib", library("b", hdr, [buf]))
    out = merge([a, b], tmp_path / "merged.lib", "ttw_tt")
    sta_read([out])
    yosys_read(out)
    cells = read_library(out).cells
    assert [c.name for c in cells] == [INV, BUF]
    assert_same_model(cells[0], inv)
    assert_same_model(cells[1], buf)
    assert 'library ("ttw_tt")' in out.read_text()
    # and via the command line entry of the Makefile rule
    out2 = tmp_path / "merged2.lib"
    r = subprocess.run([sys.executable, "-m", "ttw.liberty", "merge", str(out2), str(a), str(b)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert out2.read_text().replace("merged2", "X") == out.read_text().replace("ttw_tt", "X")


def test_merge_refuses_disagreeing_headers(tmp_path, hdr, inv):
    a = write_library(tmp_path / "a.lib", library("a", hdr, [inv]))
    other = replace(inv, name="other")
    b = write_library(tmp_path / "b.lib", library("b", hdr, [other], replace(PVT, name="tt_100C_1v80",
                                                                            temperature=100.0)))
    with pytest.raises(TTWError, match=r"b\.lib.*disagrees"):
        merge([a, b], tmp_path / "m.lib")
    c = write_library(tmp_path / "c.lib", library("c", hdr, [other]), time_unit="1ps")
    with pytest.raises(TTWError, match=r"c\.lib.*time_unit"):
        merge([a, c], tmp_path / "m.lib")
    with pytest.raises(TTWError, match="both"):
        merge([a, a], tmp_path / "m.lib")


def test_writer_rejects_bad_table_shape(tmp_path, hdr, inv):
    t0 = inv.arcs[0].tables["cell_rise"]
    bad = replace(inv, arcs=[replace(inv.arcs[0], tables={"cell_rise": replace(t0, values=[[1.0, 2.0]])})])
    with pytest.raises(TTWError, match=r"bad\.lib: cell .*clkinv_8.*cell_rise"):
        write_library(tmp_path / "bad.lib", library("bad", hdr, [bad]))
    assert not list(tmp_path.glob("*.tmp")) and not list(tmp_path.glob(".*.tmp"))


def test_writer_rejects_non_finite(tmp_path, hdr, inv):
    """A NaN or inf in a table is an error naming the file, cell, arc and table; nothing is written."""
    for x in (float("nan"), float("inf")):
        arc = inv.arcs[0]
        vals = [list(r) for r in arc.tables["fall_transition"].values]
        vals[3][2] = x
        bad = replace(inv, arcs=[replace(arc, tables=dict(arc.tables, fall_transition=replace(
            arc.tables["fall_transition"], values=vals)))])
        with pytest.raises(TTWError, match=r"nan\.lib: cell .*clkinv_8 arc A->Y.*fall_transition: non-finite"):
            write_library(tmp_path / "nan.lib", library("bad", hdr, [bad]))
        assert not (tmp_path / "nan.lib").exists()


def test_tristate_ebufn_loads_cleanly(tmp_path, shipped, hdr):
    f = libhdr.cell_facts(shipped, EBUF)
    # the kit's three_state_disable arc: cell_rise/cell_fall tables + scalar zero transitions
    dis = [t for t in f["pins"]["Z"]["timing"] if t["timing_type"] == "three_state_disable"][0]
    assert dis["tables"]["rise_transition"]["template"] == "scalar"
    ebuf = model_from_facts(f)
    assert {a.timing_type for a in ebuf.arcs} == {
        "combinational", "three_state_enable", "three_state_disable"}
    out = write_library(tmp_path / "ebuf.lib", library("ttw_ebuf", hdr, [ebuf]))
    text = out.read_text()
    assert 'three_state : "(TE_B)";' in text
    assert 'rise_transition ("scalar")' in text
    sta_read([out])
    yosys_read(out)
    assert_same_model(read_library(out).cells[0], ebuf)


def test_checks_name_the_file_on_warning(tmp_path, hdr, inv):
    out = write_library(tmp_path / "w.lib", library("w", hdr, [inv]))
    text = out.read_text().replace("direction : input;", "direction : input;\n bogus_attr : 1;")
    out.write_text(text.replace('timing_sense : "negative_unate";',
                                'timing_sense : "sideways_unate";'))
    with pytest.raises(TTWError, match=r"w\.lib"):
        sta_read([out])


def test_three_state_disable_without_transitions_gets_scalar_zero(tmp_path, shipped, hdr):
    ebuf = model_from_facts(libhdr.cell_facts(shipped, EBUF))
    for a in ebuf.arcs:
        if a.timing_type == "three_state_disable":
            a.tables = {k: v for k, v in a.tables.items() if k.startswith("cell_")}
    out = write_library(tmp_path / "ebuf.lib", library("ttw_ebuf", hdr, [ebuf]))
    sta_read([out])
    cells = read_library(out).cells
    dis = [a for a in cells[0].arcs if a.timing_type == "three_state_disable"][0]
    assert dis.tables["rise_transition"].scalar and dis.tables["rise_transition"].values == 0.0
    assert dis.tables["fall_transition"].values == 0.0
    # a combinational arc with a delay but no transition table is refused (OpenSTA would warn)
    comb = [a for a in ebuf.arcs if a.timing_type == "combinational"][0]
    del comb.tables["rise_transition"]
    with pytest.raises(TTWError, match="missing rise_transition"):
        write_library(tmp_path / "bad.lib", library("bad", hdr, [ebuf]))


def test_facts_cache_checksummed(tmp_path, monkeypatch, capsys):
    """Issue 18: an edited facts-cache entry (an area changed by hand) is detected by its checksum,
    discarded with one warning line naming it, and the shipped file is parsed again: the edit never
    reaches a written Liberty. (A small shipped-format file stands in for the 12 MB one.)"""
    monkeypatch.setenv("TTW_CACHE", str(tmp_path / "cache"))
    src = Kit.sky130().shipped_liberty("tt_025C_1v80")
    lines = src.read_text().splitlines()
    end = next(i for i, l in enumerate(lines) if l.startswith('    cell ("sky130_fd_sc_hd__a2111o_2")'))
    small = tmp_path / "small.lib"
    small.write_text("\n".join(lines[:end]) + "\n}\n")
    libhdr.facts(small)        # the whole-file entry (cell_facts alone reads only the cell's group)
    area = libhdr.cell_facts(small, "sky130_fd_sc_hd__a2111o_1")["area"]
    libhdr._mem.clear()
    cf = libhdr.cache_file(small)
    edited = cf.read_text().replace(f'"area":{area}', '"area":999.0', 1)
    assert edited != cf.read_text()
    cf.write_text(edited)
    assert libhdr.cell_facts(small, "sky130_fd_sc_hd__a2111o_1")["area"] == area
    assert f"Liberty facts cache {cf} is unreadable or corrupt" in capsys.readouterr().err


def test_reader_refuses_non_finite(tmp_path, hdr, inv):
    """Issue 18: a NaN in a table of a file read back is an error naming the file, cell, arc and table
    (not a value that passes a comparison)."""
    out = write_library(tmp_path / "ok.lib", library("ok", hdr, [inv]))
    text = out.read_text()
    i = text.index("cell_fall (")
    j = text.index("values (", i) + len('values ("')
    bad = tmp_path / "nan.lib"
    bad.write_text(text[:j] + "nan, " + text[j:].split(",", 1)[1])
    with pytest.raises(TTWError, match=r"nan\.lib: cell sky130_fd_sc_hd__clkinv_8 arc A->Y .*table cell_fall: "
                                       r"non-finite"):
        read_library(bad)


@pytest.mark.parametrize("kit_name,pvt", [("sky130A", "tt_025C_1v80"), ("ihp-sg13g2", "typ_1p20V_25C")])
def test_pieces_equal_whole_file(kit_name, pvt):
    """Issue 22 (cold start): before the whole-file cache exists, header / cell facts / reference
    tables / power / leakage come from the header text or one cell's group cut out of the file and
    parsed alone. Every value equals the whole file's, for the header and for every cell of the file
    (sky130 hd: 428 cells, sg13g2: 89). Cost: 12 s + 2 s with the facts cached (every piece parsed: the
    whole file once more, in pieces), plus one whole-file parse per kit when the facts cache is empty
    (~10 s sky130, ~2 s sg13g2); no ngspice."""
    path = Kit.open(kit_name).shipped_liberty(pvt).resolve()
    whole = libhdr.facts(path)
    power = libhdr._power_data(path)
    leak = {c: libhdr.reference_leakage(path, c) for c in whole["cells"]}
    h = libhdr._copy(libhdr.header_from_group(libhdr._chunk_group(path, None)))
    libhdr._fix_tuples(h)
    ref_h = libhdr._copy(whole["header"])
    libhdr._fix_tuples(ref_h)
    assert h == ref_h
    lib = libhdr._chunk_group(path, None)
    assert libhdr._templates(lib, "power_lut_template") == power["templates"]
    assert libhdr._attr(lib, "switching_power_split_model") == power["split"]
    _, _, pieces = libhdr._chunks(path)
    assert list(pieces) == list(whole["cells"])
    for cell in whole["cells"]:
        g = libhdr._chunk_group(path, cell)
        f, r = libhdr.cell_from_group(g)
        assert libhdr._copy(f) == whole["cells"][cell], cell
        assert libhdr._copy(r) == whole["reference"][cell], cell
        assert libhdr._copy(libhdr.power_from_group(g)) == power["cells"][cell], cell
        assert libhdr._copy(libhdr.leakage_from_group(g)) == leak[cell], cell
    libhdr._group_mem.clear()
