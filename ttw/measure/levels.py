"""DC levels of the function deck -> a truth table of 0 / 1 / Z."""
from __future__ import annotations

import numpy as np

from ..errors import RunError


def truth_table(result: dict, ins, outs, vecs, vdd: float, cell: str) -> dict[str, dict[tuple, str]]:
    rows = result["data"]["func.dat"]
    vals = np.array(rows[0])[1::2]  # wrdata writes (x, y) pairs per vector
    if len(vals) != len(vecs) * len(outs):
        raise RunError(f"{cell}: function deck returned {len(vals)} values, expected {len(vecs) * len(outs)}")
    table = {o: {} for o in outs}
    for k, v in enumerate(vecs):
        for j, o in enumerate(outs):
            x = vals[k * len(outs) + j] / vdd
            if x > 0.9:
                s = "1"
            elif x < 0.1:
                s = "0"
            elif 0.4 < x < 0.6:
                s = "Z"
            else:
                raise RunError(f"{cell} pin {o}: output at {x:.2f}*VDD for inputs "
                               f"{dict(zip(ins, v))}: neither a logic level nor high impedance")
            table[o][v] = s
    return table
