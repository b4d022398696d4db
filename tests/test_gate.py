"""Landing gate (issue 7): a fresh sample characterised, read by OpenSTA and Yosys, a design mapped and
timed, whole paths timed by OpenSTA (our Liberty + SPEF) against ngspice, SDF written and read back."""
import subprocess
import sys
from pathlib import Path

import pytest

from ttw.kit.pvt import PVT
from ttw.char.comb import characterise
from ttw.liberty import write_cells
from ttw.check import sta_design, sta_read, yosys_read, yosys_synth
from ttw.check.paths import run_paths

TT = PVT.parse("tt_025C_1v80")
# clkinv_8, nor3_2, ebufn_4 are the sample; nand2_1 and buf_1 are added because ABC's mapper
# refuses a library without a NAND2 (or AND2) and a buffer ("Could not match both phases", status B).
GATE_CELLS = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__ebufn_4",
              "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def sample(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("gate")
    res = characterise(kit, GATE_CELLS, [TT], n_jobs=2)
    paths = write_cells(kit, res, out)
    merged = out / "lib" / f"{TT.name}.lib"
    subprocess.run([sys.executable, "-m", "ttw.liberty", "merge", str(merged), *map(str, paths),
                    "--name", f"ttw_gate_{TT.name}"], check=True)
    return out, paths, merged


def test_every_liberty_reads_clean(sample, gate):
    out, paths, merged = sample
    sta_read([*paths, merged])  # raises on any Warning/Error line
    for p in [*paths, merged]:
        yosys_read(p)
    gate("OpenSTA+Yosys read Liberty", f"{len(paths) + 1} files", "0 warnings", True)


def test_yosys_maps_and_sta_times_design(sample, gate, tmp_path):
    _, _, merged = sample
    mapped = tmp_path / "adder4_mapped.v"
    used = yosys_synth(merged, CASES / "adder4.v", "adder4", mapped)  # only this library's cells
    assert "sky130_fd_sc_hd__ebufn_4" in used and sum(used.values()) > 10
    arrival, endpoint = sta_design(merged, mapped, "adder4")
    assert 0.1 < arrival < 20.0
    gate("Yosys map adder4 + OpenSTA", f"{sum(used.values())} cells {arrival:.3f} ns", "lib cells only", True)


def test_paths_sta_vs_spice(kit, sample, gate, tmp_path):
    _, _, merged = sample
    rows = run_paths(kit, merged, TT, tmp_path / "paths", n_jobs=2)
    assert len({r["path"] for r in rows}) >= 3 and min(r["stages"] for r in rows) >= 5
    worst = max(abs(r["rel_err"]) for r in rows)
    for r in rows:
        print(f"{r['path']} {r['input_edge']}: STA {r['sta_ns']:.4f} ns, SPICE {r['spice_ns']:.4f} ns, "
              f"{100 * r['rel_err']:+.1f} %")
    ok = gate("paths: STA+SPEF vs ngspice", f"worst {100 * worst:.1f} %", "<= 10 %", worst <= 0.10)
    sdf = max(abs(r["sdf_ns"] - r["sta_ns"]) for r in rows)
    ok_sdf = gate("SDF write/read: arrival shift", f"{1000 * sdf:.3f} ps", "<= 1 ps", sdf <= 0.001)
    assert ok and ok_sdf
