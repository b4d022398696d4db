"""Reading a kit's cell netlists: pins, transistors, SPICE numbers; instance lines for decks."""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..errors import KitError, TTWError
from .spec import SUPPLIES, spec_of_device

POWER = SUPPLIES   # every kit's supply / bulk pins -> deck nets (sky130 VPWR VPB VGND VNB; sg13g2 VDD VSS)


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}


def spice_number(s: str) -> float:
    """'420000u' -> 0.42, '1e+06u' -> 1.0, '0.65' -> 0.65, '1.2f' -> 1.2e-15."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", s.strip(), re.I)
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * (_SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)


def netlist_io(subckt: str) -> tuple[list[str], list[str]]:
    """Inputs are pins that only reach gates; outputs reach a drain or source."""
    lines = subckt.splitlines()
    pins = [p for p in lines[0].split()[2:] if p not in POWER]
    gate, chan = set(), set()
    for l in lines[1:]:
        t = l.split()
        if t and t[0][0] in "Xx" and len(t) >= 6:
            chan.update((t[1], t[3]))
            gate.add(t[2])
    outs = [p for p in pins if p in chan]
    ins = [p for p in pins if p not in chan and p in gate]
    stray = [p for p in pins if p not in chan and p not in gate]
    if stray:
        raise KitError(f"pins {stray} of {lines[0].split()[1]} reach no transistor")
    return ins, outs


def instance(cell: str, pins: list[str], conn: dict[str, str], name: str) -> str:
    return f"X{name} " + " ".join(conn.get(p, POWER.get(p, f"nc_{name}_{p}")) for p in pins) + f" {cell}"


@dataclass(frozen=True)
class NetlistFet:
    inst: str
    model: str        # as written (full kit name)
    w: float          # um
    l: float          # um
    nodes: tuple


def netlist_fets(subckt_text: str, scale_um: float | None = None) -> list[NetlistFet]:
    """Transistors (X... d g s b <kit fet> w= l=) of a .subckt text.

    sky130 writes W/L under `.option scale=1u`: `w=650000u` is 0.65 (x 1 um) -> 0.65 um; sg13g2 in
    metres (`w=5.92u`): the kit's netlist_scale_um (1e6) makes um of it. sg13g2's ng (fingers) is not
    a sweep parameter: W is the total width.
    """
    out = []
    for line in subckt_text.splitlines():
        tok = line.split()
        if len(tok) < 6 or not tok[0].lower().startswith("x"):
            continue
        model = tok[5]
        ks = spec_of_device(model)
        if ks is None:
            continue
        scale = ks[0].netlist_scale_um if scale_um is None else scale_um
        kv = dict(t.lower().split("=", 1) for t in tok[6:] if "=" in t)
        if "w" not in kv or "l" not in kv:
            raise TTWError(f"{tok[0]}: no w/l in '{line.strip()}'")
        out.append(NetlistFet(tok[0], model, round(spice_number(kv["w"]) * scale, 9),
                              round(spice_number(kv["l"]) * scale, 9), tuple(tok[1:5])))
    return out
