"""Liberty units of a header (time_unit, capacitive_load_unit, leakage_power_unit, voltage_unit and the
internal-power energy unit derived from them) as scale factors to the bench's ns, pF, nW, V and pJ."""
from __future__ import annotations

import re

from ..errors import TTWError

_TIME_SCALE = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
_CAP_SCALE = {"ff": 1e-3, "pf": 1.0, "nf": 1e3, "uf": 1e6, "mf": 1e9, "f": 1e12}
_POWER_SCALE = {"pw": 1e-3, "nw": 1.0, "uw": 1e3, "mw": 1e6, "w": 1e9}


def time_scale(time_unit: str) -> float:
    """ns per file time unit, e.g. '1ps' -> 0.001, '10ps' -> 0.01."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*", str(time_unit))
    if not m or m.group(2).lower() not in _TIME_SCALE:
        raise TTWError(f"unknown time_unit '{time_unit}'")
    return float(m.group(1) or 1) * _TIME_SCALE[m.group(2).lower()]


def power_scale(power_unit: str) -> float:
    """nW per file leakage power unit, e.g. '1nW' -> 1, '1pW' -> 0.001."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*", str(power_unit))
    if not m or m.group(2).lower() not in _POWER_SCALE:
        raise TTWError(f"unknown leakage_power_unit '{power_unit}'")
    return float(m.group(1) or 1) * _POWER_SCALE[m.group(2).lower()]


_VOLT_SCALE = {"v": 1.0, "mv": 1e-3, "kv": 1e3}


def voltage_scale(voltage_unit: str) -> float:
    """V per file voltage unit, e.g. '1V' -> 1, '1mV' -> 0.001."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*", str(voltage_unit))
    if not m or m.group(2).lower() not in _VOLT_SCALE:
        raise TTWError(f"unknown voltage_unit '{voltage_unit}'")
    return float(m.group(1) or 1) * _VOLT_SCALE[m.group(2).lower()]


def energy_scale(voltage_unit: str, cap_unit) -> float:
    """pJ per file internal-power unit: Liberty has no energy unit attribute; internal_power tables are in
    voltage_unit^2 x capacitive_load_unit (sky130 and sg13g2: V^2 x pF = pJ)."""
    return voltage_scale(voltage_unit) ** 2 * cap_scale(cap_unit)


def cap_scale(cap_unit) -> float:
    """pF per file capacitance unit, e.g. (1, 'ff') -> 0.001."""
    try:
        value, unit = cap_unit
        return float(value) * _CAP_SCALE[str(unit).lower()]
    except (TypeError, ValueError, KeyError):
        raise TTWError(f"unknown capacitive_load_unit {cap_unit!r}") from None
