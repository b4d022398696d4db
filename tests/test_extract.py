"""Layout-extracted netlists (issue #9): Magic extraction of the kit layout, netgen LVS against the kit
netlist, and the extracted clkinv_8 characterised within 10 % (median, per table) of the shipped tables."""
import re
from pathlib import Path

import pytest

from ttw.char.comb import DEFAULT_CELLS, characterise
from ttw.kit.pvt import PVT
from ttw.liberty import build_cell, write_cells
from ttw.check import sta_read
from ttw.char.extract import (ExtractError, check_devices, device_signature, devices, extract_cell, extract_dir,
                              extracted_netlists, lvs, lvs_status)
from ttw.flows.extract import compare_cell
from ttw.kit.netlist import spice_number
from ttw.kit import cache_root

REPO = Path(__file__).resolve().parents[1]


def test_spice_numbers():
    assert spice_number("420000u") == pytest.approx(0.42)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("0.65") == 0.65
    assert spice_number("1.25589f") == pytest.approx(1.25589e-15)
    assert spice_number("2meg") == 2e6


@pytest.mark.parametrize("cell", DEFAULT_CELLS)
def test_extracted_lvs_clean(kit, cell):
    """The simulated (parasitic) netlist is the kit's circuit: netgen matches devices, nets and pins;
    W/L equal the kit's numerically (microns, as the models' scale=1u reads them); geometry present;
    port order is the kit's; the files live in the cache folder, not in the repository."""
    path = extract_cell(kit, cell)
    assert cache_root() in path.parents and REPO not in path.resolve().parents
    text = path.read_text()
    sub = extracted_netlists(kit, [cell])[cell]
    assert sub.splitlines()[0] == kit.cell_subckt(cell).splitlines()[0]
    assert device_signature(text) == device_signature(kit.cell_subckt(cell))
    for d in devices(text):
        assert d["model"].startswith("sky130_fd_pr__") and d["name"][0] == "X"
        assert 0.1 < d["params"]["w"] < 10 and d["params"]["l"] == pytest.approx(0.15)
        assert all(d["params"][k] > 0 for k in ("ad", "as", "pd", "ps"))
    assert any(l.startswith("C") for l in sub.splitlines())  # parasitics are there
    st = lvs_status(kit, cell)
    assert "match uniquely" in st["match"]
    assert sorted(st["pins"]) == sorted(kit.cell_pins(cell))


def _mutate(text: str, how: str) -> str:
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("X"))
    t = lines[i].split()
    if how == "gate":  # reconnect the first device's gate to its drain
        t[2] = t[1]
    else:  # widen it by 50 %
        t = [f"w={float(x[2:]) * 1.5:g}" if x.startswith("w=") else x for x in t]
    lines[i] = " ".join(t)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["gate", "width"])
def test_lvs_mismatch_is_an_error_naming_the_cell(kit, tmp_path, how):
    cell = "sky130_fd_sc_hd__nor3_2"
    bad = tmp_path / f"{cell}.spice"
    bad.write_text(_mutate(extract_cell(kit, cell).read_text(), how))
    with pytest.raises(ExtractError, match=cell):
        lvs(kit, cell, bad, tmp_path)
    if how == "width":
        with pytest.raises(ExtractError, match=cell):
            check_devices(kit, cell, bad.read_text())


def test_cache_key_depends_on_layout_and_script(kit):
    a = extract_dir(kit, "sky130_fd_sc_hd__clkinv_8")
    b = extract_dir(kit, "sky130_fd_sc_hd__nor3_2")
    assert a != b and re.fullmatch(r"sky130_fd_sc_hd__clkinv_8-[0-9a-f]{16}", a.name)


@pytest.mark.slow
def test_extracted_clkinv8_within_10_percent(kit, tmp_path):
    """Median |rel err| per table <= 10 % against the shipped tt tables (plain netlist: ~17-19 %);
    the Liberty loads in OpenSTA with no warnings."""
    cell = "sky130_fd_sc_hd__clkinv_8"
    res = characterise(kit, [cell], [PVT.parse("tt_025C_1v80")], n_jobs=2,
                       netlists=extracted_netlists(kit, [cell]))
    rows = compare_cell(kit, build_cell(res[0]))
    assert {r["table"] for r in rows} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for r in rows:
        assert r["median"] <= 0.10, r
    sta_read(write_cells(kit, res, tmp_path))


def test_extracted_nor3_2_leakage_converges(kit):
    """The extracted nor3_2 at tt: its eight input states solved jointly (one instance each) failed every
    stepping method; one operating point per state converges, and every state's leakage lies within a
    factor 2 of the plain netlist's (same devices; only diffusion geometry and capacitors differ, and a
    DC point sees no capacitor)."""
    from ttw.char.leakage import run_leakage
    cell = "sky130_fd_sc_hd__nor3_2"
    pvt = PVT.parse("tt_025C_1v80")
    ext, plain = (run_leakage(kit, [(cell, pvt)], netlists=n, n_jobs=1)[0]["leakage"]
                  for n in (extracted_netlists(kit, [cell]), None))
    assert len(ext["states"]) == 8
    for e, p in zip(ext["states"], plain["states"]):
        assert e["when"] == p["when"]
        assert 0.5 < e["power"]["VPWR"] / p["power"]["VPWR"] < 2.0, (e["when"], e["power"], p["power"])
