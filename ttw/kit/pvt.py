"""PVT points named as the kits name them, and the measurement thresholds of a shipped header."""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..errors import KitError, TTWError
from .spec import KITS, Kit

#: the process word of an IHP-style PVT name (typ_1p20V_25C) -> corner label
_PVT_WORDS = {w: c for k in KITS.values() for w, c in k.pvt_corner if w != c}


@dataclass(frozen=True)
class PVT:
    name: str
    corner: str
    temp: float
    vdd: float

    @classmethod
    def parse(cls, name: str) -> "PVT":
        m = re.fullmatch(r"([a-z]+)_(\d)p(\d+)V_(m?)(\d+)C", name)   # sg13g2: typ_1p20V_25C, fast_1p32V_m40C
        if m and m.group(1) in _PVT_WORDS:
            temp = float(m.group(5)) * (-1 if m.group(4) else 1)
            return cls(name, _PVT_WORDS[m.group(1)], temp, float(f"{m.group(2)}.{m.group(3)}"))
        m = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d)v(\d+)", name)
        if not m:
            raise TTWError(f"PVT name '{name}' not in the kit's form, e.g. tt_025C_1v80 or typ_1p20V_25C")
        temp = float(m.group(3)) * (-1 if m.group(2) else 1)
        return cls(name, m.group(1), temp, float(f"{m.group(4)}.{m.group(5)}"))

    @classmethod
    def make(cls, corner: str, temp: float, vdd: float) -> "PVT":
        t = f"n{abs(int(temp)):02d}" if temp < 0 else f"{int(temp):03d}"
        v = f"{vdd:.2f}".replace(".", "v")
        return cls(f"{corner}_{t}C_{v}", corner, temp, vdd)


@dataclass(frozen=True)
class Thresholds:
    in_rise: float = 0.5
    in_fall: float = 0.5
    out_rise: float = 0.5
    out_fall: float = 0.5
    slew_lo: float = 0.2
    slew_hi: float = 0.8
    derate: float = 1.0

    @classmethod
    def from_header(cls, h: dict) -> "Thresholds":
        return cls(h["input_threshold_pct_rise"] / 100, h["input_threshold_pct_fall"] / 100,
                   h["output_threshold_pct_rise"] / 100, h["output_threshold_pct_fall"] / 100,
                   h["slew_lower_threshold_pct_rise"] / 100, h["slew_upper_threshold_pct_rise"] / 100,
                   float(h.get("slew_derate_from_library") or 1.0))

    def ramp(self, slew_ns: float) -> float:
        """Full-swing duration (ns) of a linear ramp whose lo-hi time is slew*derate."""
        return slew_ns * self.derate / (self.slew_hi - self.slew_lo)


def shipped_for(kit: Kit, pvt: PVT) -> Path:
    """The shipped Liberty whose header facts (grids, thresholds) a run uses: the same PVT if the kit
    ships it, else the kit's reference PVT (tt_025C_1v80, typ_1p20V_25C)."""
    try:
        return kit.shipped_liberty(pvt.name)
    except KitError:
        ref = kit.shipped_liberty(kit.ref_pvt)
        if (kit.name, pvt.name) not in _SAID:
            _SAID.add((kit.name, pvt.name))
            print(f"ttw: {pvt.name} is not a shipped PVT of {kit.name}: thresholds, units and index grids "
                  f"from {ref.name}", file=sys.stderr, flush=True)
        return ref


_SAID: set = set()   # (kit, PVT) already told once per process
