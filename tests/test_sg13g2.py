"""IHP sg13g2 as a second kit (issue #12): kit description, OSDI run-time set-up, one device
fingerprint, and one cell at typ against the shipped tables, read by OpenSTA and Yosys.

Kept cheap (one device at tt, sg13g2_inv_1 at typ_1p20V_25C); the full sample (eight cells, FO4
inverters, six PVTs, faults) is `make sg13g2` and reports/sg13g2.md.
"""
from __future__ import annotations

import numpy as np
import pytest

from ttw.check import compare as C
from ttw.char import device as D
from ttw.kit.pvt import PVT
from ttw.char.comb import characterise
from ttw.liberty import write_cells
from ttw.check import sta_read, yosys_read
from ttw.errors import RunError
from ttw.kit import Kit
from ttw.run.runner import SPICEINIT, run_deck, runtime_for

TYP = "typ_1p20V_25C"
CELL = "sg13g2_inv_1"


@pytest.fixture(scope="module")
def ihp():
    return Kit.sg13g2()


def test_kit_description(ihp, kit):
    """The kit data reaches the kit's files: every corner's sections, the shipped PVTs, the netlist."""
    assert ihp.shipped_pvts() == ["fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C",
                                  "slow_1p35V_125C", "typ_1p20V_25C", "typ_1p50V_25C"]
    for c in ihp.spec.corners:
        text = ihp.fast_model_text(c)
        assert f"section 'mos_{c}' of" in text and "sg13g2_moshv_mod.lib" in text
    p = PVT.parse("fast_1p32V_m40C")
    assert (p.corner, p.temp, p.vdd) == ("ff", -40.0, 1.32)
    assert PVT.parse("slow_1p08V_125C").corner == "ss"
    assert ihp.cell_pins(CELL) == ["Y", "A", "VDD", "VSS"]
    # sky130 decks carry no run-time line: the runner's own .spiceinit, as before the kit data
    assert kit.runtime_line == "" and runtime_for(kit.model_line("tt")) == (SPICEINIT, {})


def test_osdi_spiceinit_needed(ihp, tmp_cache):
    """A sg13g2 deck runs with a copy of the kit's .spiceinit (PSP via OSDI); without it ngspice does
    not know the model, and the run is an error, never a value."""
    deck = (f"* osdi check\n{ihp.model_line('tt')}\nX1 d g 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            "Vd d 0 1.2\nVg g 0 0\n.dc vg 0 1.2 0.1\n.measure dc idsat find i(vd) at=1.2\n.end\n")
    init, env = runtime_for(deck)
    assert "psp103.osdi sha256" in init and env["PDK"] == "ihp-sg13g2"
    i = -run_deck(deck, "ihp_osdi")["meas"]["idsat"]
    assert 200e-6 < i < 800e-6          # A per um at |Vgs| = |Vds| = 1.2 V (measured 400 uA)
    with pytest.raises(RunError, match="ihp_no_osdi"):
        run_deck(deck.replace(ihp.runtime_line, ""), "ihp_no_osdi")


def test_device_lv_nmos(ihp, gate):
    """sg13_lv_nmos fingerprint at tt through the same sweep, fit and ngspice playback as sky130."""
    df = D.to_frame(D.characterise([(D.spec_for("sg13_lv_nmos"), "tt")], 25.0, n_jobs=2, kit=ihp,
                                   progress=False))
    r = df.iloc[0]
    gate("sg13g2 lv_nmos playback vs PSP, tt", f"rms {100 * r.rms_err_in:.0f} %",
         "playback = fitted formula", bool(np.isclose(r.rms_err_in, r.fit_rms_err_in_python, rtol=0.02, atol=2e-3)))
    assert np.isclose(r.rms_err_in, r.fit_rms_err_in_python, rtol=0.02, atol=2e-3)
    assert 0.3 < r.Vt_cc_lin < 0.6 and abs(r.Vt_cc_playback - r.Vt_cc_lin) < 0.03
    assert 60.0 < r.ss_spice_mV_dec_lin < 100.0
    # the same bound sky130's seven devices meet (reports/device_tt.md: rms in 18-58 %)
    assert r.rms_err_in < 0.6


@pytest.fixture(scope="module")
def inv_lib(ihp, tmp_path_factory):
    out = tmp_path_factory.mktemp("sg13g2")
    res = characterise(ihp, [CELL], [PVT.parse(TYP)], n_jobs=2, superset=True)
    return out, write_cells(ihp, res, out)


def test_cell_against_shipped_typ(ihp, inv_lib, gate):
    out, _ = inv_lib
    res = C.compare_kit(ihp, out, TYP)
    judged = [r for r in res["rows"] if r["pass"] is not None]
    assert len(judged) == 4 and not res["missing"] and not res["unmatched"]
    worst = max(r["median_rel_err"] for r in judged)
    gate("sg13g2 inv_1 kit median |err| per table", f"max {100 * worst:.1f} %", f"<= {C.KIT_BAR:.0%}",
         worst <= C.KIT_BAR)
    assert worst <= C.KIT_BAR
    # pin capacitance has no bar in the issue; sky130's sample spans -42 .. -5 % (reports/accuracy_tt.md),
    # sg13g2's +10 .. +31 % (reports/sg13g2.md, inv_1 +31 %): 50 % still catches a unit error or a lost pin
    cap = [r for r in res["pincaps"] if r["attr"] == "capacitance"][0]
    assert abs(cap["rel_err"]) < 0.5


def test_offgrid_inv_1(ihp, inv_lib, gate):
    """Between the grid points: OpenSTA's bilinear value of our inv_1 tables against direct ngspice at
    points inside the written grid's cells (ttw.check.compare.offgrid_check, a third into each interval),
    bar 5 % worst per table (issue 19). The kit's first load interval (0.001 -> 0.023 pF here) is too wide
    for a bilinear table (-18.3 % on the kit grid, -7.0 % with one level of midpoints); the superset grid's
    further levels (ttw.char.supergrid.Refiner) split it where it still misses."""
    out, _ = inv_lib
    rows, _ = C.offgrid_check(ihp, out, TYP, [CELL], n_jobs=2)
    assert len(rows) == 4 and all(r["n_points"] >= 10 for r in rows)
    worst = max(rows, key=lambda r: abs(r["worst_rel_err"]))
    gate("sg13g2 inv_1 off-grid worst |err|", f"{100 * worst['worst_rel_err']:+.1f} % ({worst['table']})",
         f"<= {C.OFFGRID_BAR:.0%}", abs(worst["worst_rel_err"]) <= C.OFFGRID_BAR)
    assert abs(worst["worst_rel_err"]) <= C.OFFGRID_BAR, {r["table"]: round(100 * r["worst_rel_err"], 2) for r in rows}


def test_cell_liberty_reads_clean(inv_lib):
    _, paths = inv_lib
    sta_read(paths)
    yosys_read(paths[0])
    assert "voltage_map" not in paths[0].read_text()   # the kit has none (and no pg_pins)


def test_faults_corner_label_and_length(ihp, tmp_path, gate):
    """The regression faults on this kit: the 'tt' label loading the ss sections (mos_ss) slows every
    arc and raises every Vt0; L doubled on inv_1's nmos (XN0) flags inv_1's falling output only."""
    from ttw.watch.diff import compare
    from ttw.watch.fault import make_baseline, make_fault
    base = make_baseline([CELL], [TYP], tmp_path / "base", kit=ihp, n_jobs=2)
    make_fault("tt-is-ss", base, tmp_path / "ss", kit=ihp, n_jobs=2)
    res = compare(base, tmp_path / "ss")
    gate("sg13g2 fault: ss under tt label", f"{res.n_flagged} points flagged", "> 0, every arc",
         res.n_flagged > 0)
    d = res.points[res.points.table.isin(["cell_rise", "cell_fall"])]
    assert res.flagged_cells() == {CELL} and np.median(d.abs_delta) > 0
    vt = res.flagged[res.flagged.table == "Vt0"]
    assert len(vt) == 2 and (vt.abs_delta > 20).all()          # mV, both devices
    info = make_fault("length", base, tmp_path / "len", cell=CELL, inst="XN0", kit=ihp, n_jobs=2)
    res = compare(base, tmp_path / "len")
    f = res.flagged
    gate("sg13g2 fault: L doubled in inv_1 nmos", f"{res.n_flagged} points flagged", "> 0, fall tables",
         res.n_flagged > 0)
    assert info["inst"] == "XN0"
    assert set(f[f.kind != "fingerprint"].table) >= {"cell_fall", "fall_transition"}
    fall = f[f.table == "cell_fall"]
    assert len(fall) >= 40                                         # of 49 points
    # at the fastest input slew the delay follows the on-current: slower with 2x L at every load.
    # (At slow input slews it is FASTER, down to -153 ps at 2.5 ns / 1 fF, measured: the longer nmos has
    # the lower threshold here (the lv nmos Vt_cc falls with L), and a slow ramp is pulled down as soon
    # as the nmos turns on. The kit's model, not an error of the fault.)
    assert (fall[fall.i == 0].abs_delta > 0).all() and len(fall[fall.i == 0]) == 7


def test_cell_leakage_against_shipped_typ(ihp, inv_lib, gate):
    """Issue 11 on the second kit: sg13g2_inv_1's cell_leakage_power (mean over its states, every pin's
    power counted, the PSP cards' gate current included) against the shipped typ value. Bar 20 %: the
    eight sample cells measured 0.947 .. 0.964 of the kit (reports/sg13g2.md), so a factor-of-2 model or
    unit error, a lost pg pin or a lost state cannot pass, and the measured spread fits 4x over."""
    from ttw.kit import libhdr
    from ttw.kit.units import power_scale
    from ttw.liberty import read_library
    _, paths = inv_lib
    cells = read_library(paths[0]).cells
    ours = cells[0].cell_leakage_power
    ship = ihp.shipped_liberty(TYP)
    ps = power_scale(libhdr.header(ship).get("leakage_power_unit"))
    ref = libhdr.reference_leakage(ship, CELL)
    ratio = ours / (ref["cell_leakage_power"] * ps)
    assert len(cells[0].leakage) == 2
    gate("sg13g2 inv_1 cell_leakage_power ours/kit", f"{ratio:.3f}", "0.8 .. 1.25", 0.8 <= ratio <= 1.25)
    assert 0.8 <= ratio <= 1.25
