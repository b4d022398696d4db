"""Timing measures of the arc decks -> delays and transitions (ns), with the settle check."""
from __future__ import annotations

from ..errors import RunError


class SettleError(RunError):
    """An output had not reached its rail at the end of a hold (the deck is named)."""


def edge_values(res: dict, edges: list[tuple], nloads: int, vdd: float, deck: str, th) -> dict:
    """{(timing_type, sense, 'cell_rise'...): [value per load]} in ns, settling checked.

    edges: (edge of the related pin, timing_type, timing_sense, rise|fall of the output) per measured
    edge, as ttw.char.comb.edges gives them; th: the run's Thresholds (derate)."""
    m = res["meas"]
    if res.get("part") is not None:
        deck = f"{deck} (slew #{res['part']})"
    out: dict = {}
    for edge, ttype, sense, rf in edges:
        e = edge[0]
        d = [m[f"d{e}{k}"] * 1e9 for k in range(nloads)]
        out[(ttype, sense, f"cell_{rf}")] = d
        if ttype == "three_state_disable":
            continue
        target = vdd if rf == "rise" else 0.0
        for k in range(nloads):
            if abs(m[f"s{e}{k}"] - target) > 0.05 * vdd:
                raise SettleError(f"{deck}: output y{k} did not settle after the {edge} edge "
                               f"({m[f's{e}{k}']:.3f} V, wanted {target:.2f} V)")
        out[(ttype, sense, f"{rf}_transition")] = [m[f"t{e}{k}"] * 1e9 / th.derate for k in range(nloads)]
    return out
