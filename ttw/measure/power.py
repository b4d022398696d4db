"""Power measures of the internal-power decks (ttw/decks/cell_power_multi.sp) -> energies (J), with the
settle check.

Names (lower case, as ngspice prints them), per instance k and event window e ('r': the related pin
rises, 'f': it falls): q<i><e>_<k> the integral of supply source i's current over the window, b<i><e>_<k>
its mean current over the window's last BASE_NS (the settled state: the leakage baseline), qg<i><e>_<k>
/ bg<i><e>_<k> the same for ground source i, qi<e>_<k> the charge of the input sense source, and
v<e>_<k>_<pin> an output's voltage at the window's end.

ngspice's source current is positive into the source's + node, so a supply that delivers reads negative:
E_supply = -V x (Q - I_base x T); a ground pin sinks: E_ground = +V x (Q - I_base x T).
"""
from __future__ import annotations

from .timing import SettleError


def window_energies(meas: dict, inst: str, npwr: int, ngnd: int, windows, vdd: float) -> dict:
    """{'r'|'f': {"supply": [J per supply source], "gnd": [J per ground source], "qin": C}} of one
    instance; windows: ((t_a, t_b) ns of 'r', (t_a, t_b) of 'f'). A missing measure is a KeyError naming it
    (the runner already fails a deck whose .measure failed)."""
    out = {}
    k = inst.lower()
    for e, (a, b) in zip("rf", windows):
        T = (b - a) * 1e-9
        sup = [-vdd * (meas[f"q{i}{e}_{k}"] - meas[f"b{i}{e}_{k}"] * T) for i in range(npwr)]
        gnd = [vdd * (meas[f"qg{i}{e}_{k}"] - meas[f"bg{i}{e}_{k}"] * T) for i in range(ngnd)]
        out[e] = {"supply": sup, "gnd": gnd, "qin": meas.get(f"qi{e}_{k}")}
    return out


def settle_check(meas: dict, checks: list[tuple[str, str, str, float]], vdd: float, deck: str) -> None:
    """checks: (window 'r'|'f', instance, output pin, wanted level 0|1). An output more than 5 % of VDD
    from its rail at the end of a window is a SettleError naming the deck (its event would be cut short)."""
    for e, inst, pin, level in checks:
        v = meas[f"v{e}_{inst}_{pin}".lower()]
        target = vdd * level
        if abs(v - target) > 0.05 * vdd:
            raise SettleError(f"{deck}: output {pin} of instance {inst} not settled at the end of the "
                              f"{'rising' if e == 'r' else 'falling'} input's window ({v:.3f} V, wanted "
                              f"{target:.2f} V)")
