"""ttw.measure.seq.search_values on the echo results of a search deck: a pulse-width probe whose
zero-width pulse already passes is the table's floor, any other probe whose violating end passes is an
error naming the deck (first seen: sky130 dfxtp_1 CLK high pulse at 1.5 ns, ff_n40C_1v95)."""
import pytest

from ttw.errors import RunError
from ttw.measure.seq import search_values


def _meas(i, fail):
    return {f"sref_{i}": 3e-10, f"sfail_{i}": fail, f"sx_{i}": 0.001, f"sxf_{i}": 0.0, f"sdf_{i}": 3.1e-10}


def test_zero_width_pulse_passing_is_the_floor():
    got = search_values(_meas(0, 1), [("mpw_CLK_high_c1.5", "delay", 0.0)], 0.1, "deck.sp")
    assert got[0]["x"] == 0.0 and got[0]["note"] == "the zero-width pulse passes"


def test_other_probe_passing_at_its_violating_end_is_an_error():
    with pytest.raises(RunError, match="deck.sp: probe 0 .*violating end x = -1 ns passes"):
        search_values(_meas(0, 1), [("setup_rise_c0.01_d0.01_D_v0", "delay", -1.0)], 0.1, "deck.sp")
    ok = search_values(_meas(0, 0), [("setup_rise_c0.01_d0.01_D_v0", "delay", -1.0)], 0.1, "deck.sp")
    assert ok[0]["x"] == 0.001 and abs(ok[0]["pushout"] - (3.1 / 3.0 - 1)) < 1e-9
