"""Three-state arcs: the disable measurement and the enable deck's starting state.

three_state_disable (one rule for every three-state cell of both kits, issue 19): the enable pin is driven
from the ideal linear ramp through a series resistor of DRIVE_OHM (2 kOhm, the same for every cell: an
element of fixed strength, so a bigger enable pin sees a slower edge); the output is held by an ideal DC
source at the rail opposite the level it drove, through a 0 V sense source, with no load capacitor and no
resistor; the delay runs from the ideal source's input threshold (50 %) crossing until |I(out)| falls for
the last time through FRACTION (8 %) of its enabled DC value. The drive current going away does not depend
on the load: measured once per input slew, the value goes to every load column (rows are constant, hence
non-decreasing in load as the kit's are). cell_rise is 0 -> Z, cell_fall is 1 -> Z.
Measured against the kits (reports/tristate_disable.md; DRIVE_OHM and FRACTION chosen together on those 35
tables): 29 of 35 disable tables (13 sky130 cells, sg13g2 ebufn / einvn) within the 25 % median bar, median
of the table medians 12.7 % (the ideal-ramp rule at 5 %: 27 of 35, 22.1 %). The kit's einvp_1/2/4/8 0->Z
values grow with drive strength (12.9 -> 22.7 ps at 0.01 ns); with the resistor ours do too (14.9 -> 24.3
ps; the ideal ramp gave 14.3-14.4 ps for all four). Tried and measured worse: a kit buf_1 / inv_1 /
buf_2 / inv_2 / buf_4 as the enable driver (at most 9 of 35), the delay from the pin's own 50 % crossing
(no better than 27), 0.25 .. 8 kOhm x fractions 0.01 .. 0.5, clamps at 0.5 / 0.75 VDD with the resistor;
without it: clamps at 0.05 .. 1.0 VDD x fractions, a 1 .. 10 kOhm pull with a load, the output stage's
enable-gate node at 50 / 70 / 90 %, half current. The two kits alone want other constants (sg13g2: all 9
tables with 1 kOhm and 10 %; sky130: 23 of 26 at best), hence the misses of unmet.toml disable-rule.

Enable arcs are timed in the timing decks like combinational ones (an ideal ramp on the enable pin, no
resistor); a switch pulls the output to the opposite rail while the enable pin disables it
(DISABLE_PULL_OHM), which sets the level an enable edge starts from.
"""
from __future__ import annotations

from ..decks import pwl, render
from ..errors import RunError

FRACTION = 0.08          # |I(out)| falls through this fraction of its enabled value
DRIVE_OHM = 2000.0       # the enable pin is driven from the ideal ramp through this series resistor
RULE_NOTE = ("three_state_disable (ttw): enable pin driven from the ideal input ramp through "
             f"{DRIVE_OHM / 1e3:g} kOhm; output held at the rail opposite its driven level through a 0 V "
             "sense source, no load; delay from the ramp's input threshold until |I(out)| last falls "
             f"through {100 * FRACTION:g} % of its enabled value; once per input slew, the same at every load")
DISABLE_TSTEP_PS = 1.0   # the disable decks' max step
TAIL_NS = 1.5            # simulated after the end of the enable ramp
T_START_NS = 0.2         # the enable ramp starts here; the enabled current is read at 0.9 x this
MIN_ON_A = 1e-7          # an enabled output current below this: the vector does not drive (an error)
DISABLE_PULL_OHM = 10e3
# The three-state timing decks (data and enable arcs) run at the timing decks' 30 ps max step like every
# other cell: the 5 ps they used was for the former disable end point (a 10 % move, step noise of 5 % at
# 30 ps), which now has its own 1 ps deck. Measured on ebufn_4 at tt (kit grid): the enable tables at
# 30 ps vs 5 ps differ by a median 0.02-0.10 % per table and at most 0.75 % (1.3 ps, rise_transition);
# the data (A->Z) and disable tables are identical; the cell runs in 17 s instead of 86 s (4 workers).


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


def disable_deck(cell: str, pins: list, subckt: str, models: str, corner: str, vdd: float, temp: float,
                 related_pin: str, pin: str, side: tuple, edge: str, before: str, slews_ns, th) -> str:
    """One process, every slew of `slews_ns` (the enable PWL altered between transients): the disable
    edge of the enable pin `related_pin` (`edge`: its disabling edge) with the side inputs held and the
    output driving `before` ('0' / '1'). The ramp is the source `Ven` at node `src`; the pin (node `in`)
    is driven from it through DRIVE_OHM and the delay starts at `src`. Measures ion_s<j> (A) and d_s<j>
    (s)."""
    conn = {p: ("vdd" if b else "0") for p, b in side}
    conn.update({related_pin: "in", pin: "y"})
    from ..kit.netlist import instance
    inst = instance(cell, pins, conn, "dut")
    vin = (th.in_rise if edge == "rise" else th.in_fall) * vdd
    runs = []
    for j, s in enumerate(slews_ns):
        pts = _enable_points(edge, th.ramp(s), vdd)
        if j:
            runs.append("alter @ven[pwl] = [ " + pwl(pts)[4:-1] + " ]")
        runs.append(f"* input slew {s:.6g} ns: ramp {th.ramp(s):.6g} ns over the full swing")
        runs.append(f"tran {DISABLE_TSTEP_PS:g}p {T_START_NS + th.ramp(s) + TAIL_NS:.6g}n")
        runs.append(f"meas tran ion_s{j} find i(vs) at={0.9 * T_START_NS:.6g}n")
        runs.append("let iabs = abs(i(vs))")
        runs.append(f"let ithr = {FRACTION:g} * abs(ion_s{j})")
        runs.append(f"meas tran d_s{j} trig v(src) val={vin:.6g} td={0.5 * T_START_NS:.6g}n {edge}=1 "
                    f"targ iabs val=$&ithr td={0.5 * T_START_NS:.6g}n fall=last")
    return render("cell_disable", cell=cell, related_pin=related_pin, edge=edge, pin=pin, before=before,
                  table="rise" if before == "0" else "fall", vector=" ".join(f"{p}={b}" for p, b in side) or "none",
                  clamp=f"{vdd if before == '0' else 0.0:.6g}", vin_pct=f"{100 * vin / vdd:g}",
                  fraction_pct=f"{100 * FRACTION:g}", drive_ohm=f"{DRIVE_OHM:g}",
                  slews_ns=" ".join(f"{s:.6g}" for s in slews_ns),
                  slew_lo=f"{th.slew_lo * 100:g}", slew_hi=f"{th.slew_hi * 100:g}", derate=f"{th.derate:g}",
                  corner=corner, vdd=vdd, temp=temp, models=models, subckt=subckt.strip(),
                  pwl=pwl(_enable_points(edge, th.ramp(slews_ns[0]), vdd)), instances=inst, runs="\n".join(runs))


def _enable_points(edge: str, ramp_ns: float, vdd: float) -> list:
    v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return [(0.0, v0), (T_START_NS * 1e-9, v0), ((T_START_NS + ramp_ns) * 1e-9, v1)]


def disable_values(res: dict, deck: str) -> float:
    """The disable delay (ns) of one slew's results (pool.split_part names them ion / d). An enabled
    current below MIN_ON_A means the vector does not drive the output: an error naming the deck."""
    m = res["meas"]
    if res.get("part") is not None:
        deck = f"{deck} (slew #{res['part']})"
    if abs(m["ion"]) < MIN_ON_A:
        raise RunError(f"{deck}: enabled output current {m['ion']:.3g} A: the output is not driving")
    return m["d"] * 1e9
