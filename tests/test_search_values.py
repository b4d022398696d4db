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


def test_lenient_asks_for_the_probe_again():
    """In a characterisation run a probe whose violating end passes is run once more on a longer
    timeline (ttw.char.seq._stretched; seen: sky130 dfxtp_1 hold fall at a 5 ns data slew, ss_n40C_1v28,
    where the stretched probe gives -3.237 ns just past the first bracket's end -3.0 ns); only that second
    run's failure is an error."""
    got = search_values(_meas(0, 1), [("hold_fall_c0.01_d5", "delay", -3.0)], 0.1, "deck.sp", lenient=True)
    assert got == [{"name": "hold_fall_c0.01_d5", "again": True}]


def test_search_must_close_its_bracket():
    """The regula-falsi search (ttw.char.seq._search_control) is capped at 2 x the bisection's rounds + 2;
    a probe it leaves with a bracket wider than TOL_PS is an error naming the deck, never a value."""
    m = {**_meas(0, 0), "sw_0": 1.7, "sn_0": 30}
    with pytest.raises(RunError, match=r"deck.sp: probe 0 .*bracket of 1.7 ps > 1 ps"):
        search_values(m, [("setup_rise_c0.01_d0.01_D_v0", "delay", -1.0)], 0.1, "deck.sp", tol_ps=1.0)
    m["sw_0"] = 0.95
    ok = search_values(m, [("setup_rise_c0.01_d0.01_D_v0", "delay", -1.0)], 0.1, "deck.sp", tol_ps=1.0)
    assert ok[0]["bracket_ps"] == 0.95 and ok[0]["transients"] == 30


def test_search_failing_at_its_generous_end_is_an_error():
    """The new search measures the pass margin of its reference transient (smp_i): a generous end that
    fails gives no bracket and is an error naming the deck, not a passing end assumed."""
    m = {**_meas(0, 0), "smp_0": -0.4, "sw_0": 0.5, "sn_0": 8}
    with pytest.raises(RunError, match=r"deck.sp: probe 0 .*generous end fails"):
        search_values(m, [("setup_rise_c0.01_d0.01_D_v0", "delay", -1.0)], 0.1, "deck.sp", tol_ps=1.0)
    m["smp_0"] = 0.61
    assert search_values(m, [("setup_rise_c0.01_d0.01_D_v0", "delay", -1.0)], 0.1, "deck.sp")[0]["x"] == 0.001
