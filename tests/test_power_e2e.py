"""End-to-end power (issue 21): OpenSTA report_power of the mapped 4-bit adder (tests/cases/add4.v onto our
maj3_1 + xnor2_1, characterised here) against the transistor-level ngspice run of the same netlist and input
sequence (tests/cases/add4_vectors.txt), at tt_025C_1v80 (ttw.check.adder_power; reports/power_tt.md).

Judged: the activities of the "timed" VCD (iverilog of the mapped netlist with models from our Liberty's
functions and the SDF OpenSTA writes from our Liberty): the whole STA-side flow, no SPICE figure in it.
Bar <= 10 % (the issue's; goal 5 %). The zero-delay VCD and the ngspice-derived SAIF are printed beside it.
Cold cost (2 cores): the six cells on the kit's grids with their power decks (inv_1, nand2_1 shared with
tests/test_power.py), one ngspice transient of 98 ns (~15 s), Yosys / iverilog / OpenSTA ~3 s.
The other supply (tt_025C_1v20) is a documented command: reports/power_tt.md.
"""
from __future__ import annotations

from ttw.check.adder_power import CELLS, KINDS, characterise_cells, run_e2e, summary
from ttw.kit.pvt import PVT

TT = PVT.parse("tt_025C_1v80")
PERIOD_NS = 2.0          # > 1.7 x the adder's tprop at 1.8 V (1.14 ns, ttw energy on the mapped netlist)


def test_adder_power_sta_vs_spice(kit, gate, tmp_path):
    libdir = characterise_cells(kit, [c for c in CELLS if not c.endswith("xor2_1")], TT, tmp_path / "char",
                                n_jobs=2, superset=False)
    r = run_e2e(kit, libdir, TT, PERIOD_NS, tmp_path / "e2e")
    print(summary(r))
    assert {"sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__xnor2_1"} <= set(r["cells"])
    assert r["spice"]["margin"] > 0.4                     # every output right at the end of every vector
    assert all(r[k]["annotated"] >= 40 for k in KINDS)    # every cell pin has its activity
    err = r["timed"]["err"]
    ok = gate("add4 report_power vs ngspice 1.8 V", f"{100 * err:+.1f} %", "<= 10 %", abs(err) <= 0.10)
    assert ok
