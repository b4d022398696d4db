"""Three-state arcs: the disable measurement (the pull to the opposite rail and its end point).

three_state_disable: the output is said to have left its driven level when it has moved 10 % of VDD,
pulled by a resistor to the opposite rail that a switch connects while the enable pin is past 50 %
(disabled). cell_rise is 0 -> Z, cell_fall 1 -> Z. Enable arcs are timed as combinational ones.
"""
from __future__ import annotations

DISABLE_MOVE = 0.10
DISABLE_PULL_OHM = 10e3
TSTEP_PS = 5.0            # three-state decks. Measured (ebufn_4 disable cell_fall, off-grid worst):
#                           30 ps -5.07 %, 10 ps +4.98 %, 5 ps within 3.3 %, 2 ps +1.3 %: the 30 ps
#                           error was step noise. Cost: ebufn_4 at tt 22 s -> 54 s (2 workers).


def switch_models(vdd: float) -> str:
    """The pull switches' models: the switch closes while the related pin is at its disabling level."""
    return f".model swdis sw vt={vdd / 2:.6g} vh=0 ron={DISABLE_PULL_OHM:.6g} roff=1e12\n" \
           f".model swdisn sw vt={-vdd / 2:.6g} vh=0 ron={DISABLE_PULL_OHM:.6g} roff=1e12"


def pull_switch(k: int, v0: str, v1: str) -> str:
    """The switch of load instance k pulling its output y<k> to the rail opposite the driven level
    (v0 / v1: the output before / after the related pin's rising edge)."""
    driven = v0 if v1 == "Z" else v1
    rail = "0" if driven == "1" else "vdd"
    return f"S{k} y{k} {rail} in 0 swdis" if v1 == "Z" else f"S{k} y{k} {rail} 0 in swdisn"


def disable_measure(tag: str, k: int, edge: str, rf: str, vin: float, td: float, vdd: float) -> str:
    """The disable delay of instance k: related pin at vin -> output moved DISABLE_MOVE x VDD."""
    frm = "0" if rf == "rise" else "1"
    tgt = DISABLE_MOVE * vdd if frm == "0" else (1 - DISABLE_MOVE) * vdd
    return (f"meas tran d{tag} trig v(in) val={vin:.6g} td={td:.6g}n {edge}=1 "
            f"targ v(y{k}) val={tgt:.6g} td={td:.6g}n {'rise' if frm == '0' else 'fall'}=1")
