"""Flip-flop internal power (issue 21, part 3): sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 with its
Magic-extracted, LVS-checked netlist (as tests/test_seq.py; the extraction is cached there), measured by
ttw.char.power.seq_power_plan on the kit's power grids and compared with the kit's tables
(python -m ttw.flows.seq_power; reports/power_tt.md).

Rule (the sky130 header's, as the combinational tables): Q <- CLK = V x Q(VPWR + VPB) over the clock's
event - C_L V^2/2 - the CLK pin's own rise energy; CLK pin = the clock's event with D steady and Q held,
the when-less group the D level of the larger mean |rise| + |fall| (the kit's input-group rule).
Bar: median |err| <= 25 % per table (the issue's, output tables; the CLK pin's tables held to it too).
D pin: the clock held high (the kit's, measured: the clock-low one is 219 % off). Measured 2026-12-16:
Q rise_power 6.2 %, fall_power 16.0 %; CLK pin (D=1) rise 1.5 %, fall 6.7 %; D fall 1.9 %, rise <= 0.25 fJ.
Cold cost: two ngspice processes (7 transients of ~95-130 ns, 9 instances: ~55 s; the D pin's, 2
instances, a few s); the extraction is shared with tests/test_seq.py.
"""
from __future__ import annotations

from ttw.flows.seq_power import CELL, compare, measure
from ttw.kit.pvt import PVT

TT = PVT.parse("tt_025C_1v80")


def test_dfxtp_1_power_vs_kit(kit, gate):
    out, sp = measure(kit, CELL, TT, "extracted", n_jobs=1)
    rows = {r["table"]: r for r in compare(kit, CELL, TT, out, sp)}
    for name, r in rows.items():
        print(f"{name:60s} median {100 * r['median_rel_err']:.1f} % worst {100 * r['worst_rel_err']:+.1f} %")
    wl = out["pin_when_less"]
    judged = ["Q <- CLK rise_power", "Q <- CLK fall_power"] + \
             [n for n in rows if n.startswith("CLK pin") and n.endswith("(written: when-less)")]
    assert len(judged) == 4 and all(rows[n]["n_rel_points"] >= 7 for n in judged)
    # D's own group (clock held high, the kit's, written): fall_power relative, rise_power below 1 fJ
    # everywhere in the kit (-0.65..+0.34 fJ), so absolute: measured 1.9 % and 0.25 fJ worst
    dfall, drise = rows["D pin fall_power, CLK=1 (written: when-less)"], rows["D pin rise_power, CLK=1 (written: when-less)"]
    assert dfall["median_rel_err"] <= 0.25 and drise["n_abs_points"] == 7 and abs(drise["worst_abs_err_fj"]) <= 1.0
    worst = max(rows[n]["median_rel_err"] for n in judged + ["D pin fall_power, CLK=1 (written: when-less)"])
    # the rule's subtraction matters: without the CLK pin's energy the clock-to-Q tables miss
    assert rows["Q <- CLK fall_power, pin energy not subtracted"]["median_rel_err"] > 0.25
    ok = gate("dfxtp_1 CLK pin + CLK->Q power vs kit", f"worst med {100 * worst:.1f} % (D={wl})", "<= 25 %",
              worst <= 0.25)
    assert ok


def test_ttw_cell_writes_flip_flop_power(kit, gate, tmp_path):
    """`ttw cell` writes the groups (ttw.char.power.seq_power_for -> ttw.liberty.builder.build_seq_power):
    read back, OpenSTA and Yosys read the file clean, and the kit comparison of the written Q <- CLK tables
    passes the bar (the same decks as the test above: cache hits, as the seq decks of tests/test_seq.py)."""
    import os
    import subprocess
    import sys
    from pathlib import Path

    from ttw.check import sta_read, yosys_read
    from ttw.check.compare import compare_power, kit_cell
    from ttw.liberty import read_library
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parents[1]))
    r = subprocess.run([sys.executable, "-m", "ttw", "cell", "--cells", CELL, "--netlist", "extracted", "-j", "2",
                        "--out", str(tmp_path)], capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr[-2000:]
    path = tmp_path / "lib" / TT.name / f"{CELL}.lib"
    sta_read(path)
    yosys_read(path)
    c = read_library(path).cells[0]
    assert sorted((g.pin, g.related_pin, g.when) for g in c.internal_power) == \
        [("CLK", None, None), ("D", None, None), ("Q", "CLK", None)]
    res = compare_power(c, kit_cell(kit, TT.name, CELL))
    judged = [x for x in res["rows"] if x["pass"] is not None]
    assert len(judged) == 2 and all(x["pass"] for x in judged)
    gate("dfxtp_1 written power groups vs kit", f"{len(judged)}/2 pass", "<= 25 %", True)
