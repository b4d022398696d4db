"""Liberty writer/reader/merge, shipped-header reader, and load checks in OpenSTA and yosys.

Tables here come from a synthetic formula on the shipped *index grids*; no shipped table is copied.
"""
from __future__ import annotations

import subprocess
import sys

import numpy as np
import pytest

from ttw.kit import libhdr
from ttw.check import sta_read, yosys_read
from ttw.errors import KitError, TTWError
from ttw.kit import Kit
from ttw.liberty import merge, read_library, write_library

PVT = {"name": "tt_025C_1v80", "process": 1.0, "voltage": 1.8, "temperature": 25.0}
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


def model_from_facts(facts: dict, k: float = 1.0) -> dict:
    """A characterised-cell dict: interface facts of the kit + synthetic tables on its grids."""
    pins = {}
    for name, p in facts["pins"].items():
        pins[name] = {kk: p.get(kk) for kk in ("direction", "capacitance", "rise_capacitance",
                                                "fall_capacitance", "function", "three_state",
                                                "max_capacitance")}
    arcs = []
    for name, p in facts["pins"].items():
        for t in p["timing"]:
            grids = [g for g in t["tables"].values() if g["template"] != "scalar"]
            g = grids[0]
            tables = {}
            for tname, tg in t["tables"].items():
                if tg["template"] == "scalar":
                    tables[tname] = 0.0
                else:
                    tables[tname] = synth(tname, tg["index_1"], tg["index_2"], k)
            arcs.append({"pin": name, "related_pin": t["related_pin"],
                         "timing_sense": t["timing_sense"], "timing_type": t["timing_type"],
                         "when": t["when"], "sdf_cond": t["sdf_cond"], "template": g["template"],
                         "index_1": g["index_1"], "index_2": g["index_2"], "tables": tables})
    return {"cell": facts["cell"], "area": facts["area"], "pg_pins": facts["pg_pins"],
            "pins": pins, "arcs": arcs}


@pytest.fixture(scope="module")
def inv(shipped):
    return model_from_facts(libhdr.cell_facts(shipped, INV))


def assert_close(a, b, rel=1e-6):
    a, b = np.asarray(a, float), np.asarray(b, float)
    assert a.shape == b.shape
    assert np.allclose(a, b, rtol=rel, atol=1e-12), (a, b)


def assert_same_model(got: dict, want: dict):
    assert got["cell"] == want["cell"]
    assert got["area"] == pytest.approx(want["area"], rel=1e-6)
    assert set(got["pins"]) == set(want["pins"])
    for pin, p in want["pins"].items():
        g = got["pins"][pin]
        assert g["direction"] == p["direction"]
        for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            if p.get(k) is None:
                assert g.get(k) is None
            else:
                assert g[k] == pytest.approx(p[k], rel=1e-6)
        assert g["function"] == p["function"]
        assert g["three_state"] == p["three_state"]
    assert len(got["arcs"]) == len(want["arcs"])
    for ga, wa in zip(got["arcs"], want["arcs"]):
        for k in ("pin", "related_pin", "timing_sense", "timing_type", "when", "sdf_cond",
                  "template"):
            assert ga[k] == wa[k], k
        assert_close(ga["index_1"], wa["index_1"])
        assert_close(ga["index_2"], wa["index_2"])
        assert set(ga["tables"]) == set(wa["tables"])
        for t in wa["tables"]:
            assert_close(ga["tables"][t], wa["tables"][t])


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
    out = write_library(tmp_path / "inv.lib", "ttw_inv", hdr, [inv], PVT)
    sta_read([out])
    yosys_read(out)
    h, cells = read_library(out)
    assert h["time_unit"] == "1ns"
    assert h["default_operating_conditions"] == "tt_025C_1v80"
    assert h["nom_voltage"] == 1.8
    assert len(cells) == 1
    assert_same_model(cells[0], inv)


def test_run_pvt_goes_into_header(tmp_path, hdr, inv):
    pvt = {"name": "tt_100C_1v60", "process": 1.0, "voltage": 1.6, "temperature": 100.0}
    out = write_library(tmp_path / "hot.lib", "ttw_hot", hdr, [inv], pvt)
    h, _ = read_library(out)
    assert h["default_operating_conditions"] == "tt_100C_1v60"
    assert h["operating_conditions"][0]["voltage"] == 1.6
    assert (h["nom_voltage"], h["nom_temperature"]) == (1.6, 100.0)
    assert dict(h["voltage_map"])["VPWR"] == 1.6
    assert dict(h["voltage_map"])["VGND"] == 0.0


def test_ps_units_read_back_in_ns(tmp_path, hdr, inv):
    ns = write_library(tmp_path / "ns.lib", "ttw_ns", hdr, [inv], PVT)
    ps = write_library(tmp_path / "ps.lib", "ttw_ps", hdr, [inv], PVT, time_unit="1ps",
                       capacitive_load_unit=(1, "ff"))
    text = ps.read_text()
    assert 'time_unit : "1ps"' in text and "capacitive_load_unit (1, ff)" in text
    sta_read([ps])
    h, cells = read_library(ps)
    assert h["time_unit"] == "1ns" and h["source_time_unit"] == "1ps"
    assert_same_model(cells[0], inv)
    _, cells_ns = read_library(ns)
    assert_same_model(cells[0], cells_ns[0])


def test_merge_two_cells(tmp_path, shipped, hdr, inv):
    buf = model_from_facts(libhdr.cell_facts(shipped, BUF), k=1.3)
    a = write_library(tmp_path / "a.lib", "a", hdr, [inv], PVT)
    b = write_library(tmp_path / "b.lib", "b", hdr, [buf], PVT)
    out = merge([a, b], tmp_path / "merged.lib", "ttw_tt")
    sta_read([out])
    yosys_read(out)
    h, cells = read_library(out)
    assert [c["cell"] for c in cells] == [INV, BUF]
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
    a = write_library(tmp_path / "a.lib", "a", hdr, [inv], PVT)
    b = write_library(tmp_path / "b.lib", "b", hdr, [dict(inv, cell="other")],
                      dict(PVT, name="tt_100C_1v80", temperature=100.0))
    with pytest.raises(TTWError, match=r"b\.lib.*disagrees"):
        merge([a, b], tmp_path / "m.lib")
    c = write_library(tmp_path / "c.lib", "c", hdr, [dict(inv, cell="other")], PVT,
                      time_unit="1ps")
    with pytest.raises(TTWError, match=r"c\.lib.*time_unit"):
        merge([a, c], tmp_path / "m.lib")
    with pytest.raises(TTWError, match="both"):
        merge([a, a], tmp_path / "m.lib")


def test_writer_rejects_bad_table_shape(tmp_path, hdr, inv):
    bad = dict(inv, arcs=[dict(inv["arcs"][0], tables={"cell_rise": [[1.0, 2.0]]})])
    with pytest.raises(TTWError, match="clkinv_8.*cell_rise"):
        write_library(tmp_path / "bad.lib", "bad", hdr, [bad], PVT)


def test_tristate_ebufn_loads_cleanly(tmp_path, shipped, hdr):
    f = libhdr.cell_facts(shipped, EBUF)
    # the kit's three_state_disable arc: cell_rise/cell_fall tables + scalar zero transitions
    dis = [t for t in f["pins"]["Z"]["timing"] if t["timing_type"] == "three_state_disable"][0]
    assert dis["tables"]["rise_transition"]["template"] == "scalar"
    ebuf = model_from_facts(f)
    assert {a["timing_type"] for a in ebuf["arcs"]} == {
        "combinational", "three_state_enable", "three_state_disable"}
    out = write_library(tmp_path / "ebuf.lib", "ttw_ebuf", hdr, [ebuf], PVT)
    text = out.read_text()
    assert 'three_state : "(TE_B)";' in text
    assert 'rise_transition ("scalar")' in text
    sta_read([out])
    yosys_read(out)
    _, cells = read_library(out)
    assert_same_model(cells[0], ebuf)


def test_checks_name_the_file_on_warning(tmp_path, hdr, inv):
    out = write_library(tmp_path / "w.lib", "w", hdr, [inv], PVT)
    text = out.read_text().replace("direction : input;", "direction : input;\n bogus_attr : 1;")
    out.write_text(text.replace('timing_sense : "negative_unate";',
                                'timing_sense : "sideways_unate";'))
    with pytest.raises(TTWError, match=r"w\.lib"):
        sta_read([out])


def test_three_state_disable_without_transitions_gets_scalar_zero(tmp_path, shipped, hdr):
    ebuf = model_from_facts(libhdr.cell_facts(shipped, EBUF))
    for a in ebuf["arcs"]:
        if a["timing_type"] == "three_state_disable":
            a["tables"] = {k: v for k, v in a["tables"].items() if k.startswith("cell_")}
    out = write_library(tmp_path / "ebuf.lib", "ttw_ebuf", hdr, [ebuf], PVT)
    sta_read([out])
    _, cells = read_library(out)
    dis = [a for a in cells[0]["arcs"] if a["timing_type"] == "three_state_disable"][0]
    assert dis["tables"]["rise_transition"] == 0.0 and dis["tables"]["fall_transition"] == 0.0
    # a combinational arc with a delay but no transition table is refused (OpenSTA would warn)
    comb = [a for a in ebuf["arcs"] if a["timing_type"] == "combinational"][0]
    del comb["tables"]["rise_transition"]
    with pytest.raises(TTWError, match="missing rise_transition"):
        write_library(tmp_path / "bad.lib", "bad", hdr, [ebuf], PVT)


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
    area = libhdr.cell_facts(small, "sky130_fd_sc_hd__a2111o_1")["area"]
    libhdr._mem.clear()
    cf = libhdr.cache_file(small)
    edited = cf.read_text().replace(f'"area":{area}', '"area":999.0', 1)
    assert edited != cf.read_text()
    cf.write_text(edited)
    assert libhdr.cell_facts(small, "sky130_fd_sc_hd__a2111o_1")["area"] == area
    assert f"Liberty facts cache {cf} is unreadable or corrupt" in capsys.readouterr().err
