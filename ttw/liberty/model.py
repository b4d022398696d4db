"""Liberty's typed model of a characterised library (ns, pF, nW), and the index variables' units."""
from __future__ import annotations

from ..kit import libhdr

DELAY_TABLES = libhdr.DELAY_TABLES

TIME_VARS = {"input_net_transition", "related_pin_transition", "constrained_pin_transition",
             "input_transition_time"}

CAP_VARS = {"total_output_net_capacitance", "related_out_total_output_net_capacitance"}


def _var_scale(var: str | None, ts: float, cs: float) -> float:
    if var in CAP_VARS:
        return cs
    if var in TIME_VARS:
        return ts
    return 1.0
