"""Cells without timing arcs (issue 22): physical-only cells and constant (tie) cells.

- physical: no output pin (sky130 decap_*, diode_2, lpflow_bleeder_1, lpflow_decapkapwr_*; sg13g2 decap_*,
  fill_*, antennanp, sighold). The kit's Liberty gives them area, pg_pins and their input / inout pins,
  no arcs: so do we. Measured here: each input / inout pin's capacitance (ttw.char.pincap: the charge of
  a full ramp up and down, the other pins at 0 V) and the leakage (ttw.char.leakage: one DC point per
  state of those pins).
- constant: outputs and no input (sky130 conb_1, macro_sparecell; sg13g2 tiehi, tielo). Measured: each
  output's level at the DC operating point (ttw.char.comb's function deck, outputs through 1 MOhm to
  VDD/2), written as function "1" / "0" after the check against the kit's declared function (equivalence,
  never a copy), and the leakage with the outputs open.
Which cells these are is read from the kit's interface facts (pin directions), because the transistor
connections cannot tell a tie cell's outputs (they reach poly resistors only, sky130 conb_1). The area and
pg_pins are interface facts of the kit, as for every other cell; no number of a kit table is used.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import RunError
from ..kit import Kit, libhdr
from ..kit.grids import grid_for
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..measure.charge import pin_caps
from ..measure.levels import truth_table
from ..run.pool import Job, run_jobs
from .comb import check_declared, function_deck, functions
from .leakage import leakage_job, leakage_model
from .pincap import pincap_deck

KINDS = ("physical", "constant")
#: s of ngspice per deck before it is an error naming it: every static deck of both kits finishes in under
#: 2 s (measured 2026-12-16) except sg13g2 antennanp's, whose kit diode model (dantenna's darea) collapses the
#: time step at the end of the input ramp and never finishes (tried: method=gear, reltol 1e-4 / 1e-2, trtol 7,
#: rshunt, chgtol, xmu: none finish in 15-30 s). Measured on darea alone: it runs (0.58 fF) as soon as any one
#: of tt=7.0e-7, the soft breakdown (bv=11.64 / nbv=48.9) or rs is taken out, so it is the combination of the
#: kit's card with ngspice 45's diode charge, not the deck; the kit's models are not edited here. It fails
#: after 120 s instead of the runner's 900 s, and the library report lists it
TIMEOUT_S = 120.0


def static_kind(facts: dict) -> str | None:
    """"physical" (no output pin), "constant" (outputs, no input and no timing group), or None (a cell
    with arcs: ttw.char.comb / ttw.char.seq) from the kit's interface facts of the cell."""
    pins = facts.get("pins") or {}
    if facts.get("sequential") or facts.get("statetable"):
        return None
    dirs = {p: d.get("direction") for p, d in pins.items()}
    if not any(v == "output" for v in dirs.values()):
        return "physical"
    timed = any(d.get("timing") for d in pins.values())
    if not timed and not any(v in ("input", "inout") for v in dirs.values()):
        return "constant"
    return None


@dataclass
class StaticResult:
    """What was measured for one physical-only or constant cell at one PVT (ns, pF, nW)."""
    cell: str
    pvt: PVT
    kind: str
    facts: dict
    pins: dict                       # pin -> direction, the kit's interface (input / inout / output)
    functions: dict = field(default_factory=dict)   # output -> {"function": "1" | "0", "three_state": None}
    caps: dict = field(default_factory=dict)        # input / inout pin -> capacitance, rise_, fall_
    leakage: dict = field(default_factory=dict)     # ttw.char.leakage.leakage_model


def _pin_slew(kit: Kit, ship) -> float:
    """The input slew of the pin-capacitance ramp: the third slew of the kit's grid of its reference
    inverter (KitSpec.fo4_grid_cell: sky130 inv_1, sg13g2 inv_1), the slew ttw.char.pincap gives that
    cell (the third of the kit grid)."""
    f = libhdr.cell_facts(ship, kit.spec.fo4_grid_cell)
    out = next(p for p, d in f["pins"].items() if d.get("direction") == "output")
    rel = f["pins"][out]["timing"][0]["related_pin"]
    return float(grid_for(f, out, rel)[0][2])


def characterise_static(kit: Kit, points: list[tuple[str, PVT]], n_jobs=None, cache=None, dask=None,
                        netlists: dict | None = None) -> list[StaticResult]:
    """Every (cell, PVT) point of a physical-only or constant cell, its decks in one pool batch."""
    plans, jobs = [], []
    for cell, pvt in points:
        ship = shipped_for(kit, pvt)
        facts = libhdr.cell_facts(ship, cell)
        kind = static_kind(facts)
        if kind is None:
            raise RunError(f"{cell}: has timing arcs or a state: not a physical-only or constant cell")
        sub = (netlists or {}).get(cell) or kit.cell_subckt(cell)
        subpins = sub.splitlines()[0].split()[2:]
        dirs = {p: d.get("direction") for p, d in facts["pins"].items()}
        lost = [p for p in dirs if p not in subpins]
        if lost:
            raise RunError(f"{cell}: the kit's pins {lost} are not pins of its netlist")
        ins = [p for p in subpins if dirs.get(p) in ("input", "inout")]
        outs = [p for p in subpins if dirs.get(p) == "output"]
        th = Thresholds.from_header(libhdr.header(ship))
        r = StaticResult(cell, pvt, kind, facts, {p: dirs[p] for p in subpins if p in dirs})
        mine = []
        if kind == "constant":
            deck, _, _, vecs = function_deck(kit, cell, pvt, sub, io=([], outs))
            mine.append(("func", Job(f"{pvt.name}__{cell}__func", deck, timeout=TIMEOUT_S), (outs, vecs)))
        if ins:
            sides = {p: tuple((q, 0) for q in ins if q != p) for p in ins}
            deck = pincap_deck(kit, cell, pvt, th, sides, {}, _pin_slew(kit, ship), sub)
            mine.append(("pincap", Job(f"{pvt.name}__{cell}__pincap", deck, timeout=TIMEOUT_S), sides))
        lj, meta = leakage_job(kit, cell, pvt, sub, ins=ins)
        lj = Job(lj.name, lj.deck, timeout=TIMEOUT_S)
        mine.append(("leak", lj, meta))
        plans.append((r, mine))
        jobs += [j for _, j, _ in mine]
    res = iter(run_jobs(jobs, n_jobs=n_jobs, cache=cache, dask=dask, label="static"))
    out = []
    for r, mine in plans:
        for what, job, meta in mine:
            got = next(res)
            if what == "func":
                outs, vecs = meta
                r.functions = functions(truth_table(got, [], outs, vecs, r.pvt.vdd, r.cell), [])
                for o in outs:
                    if r.functions[o]["three_state"]:
                        raise RunError(f"{job.name}: constant cell {r.cell} output {o} is high impedance")
                    check_declared(r.cell, o, [], r.functions[o], r.facts["pins"].get(o, {}))
            elif what == "pincap":
                r.caps = pin_caps(got, meta, r.pvt.vdd)
            else:
                r.leakage = leakage_model(got, meta, r.pvt.vdd, job.name)
        out.append(r)
    return out
