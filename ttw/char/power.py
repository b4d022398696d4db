"""Internal power (issue 21): per timing-arc vector rise_power / fall_power on the kit's power grid, and
the input pins' own internal energy, from ngspice energies.

Decks (ttw/decks/cell_power_multi.sp), one ngspice process per vector, one transient per input slew (the
input PWL `alter`ed in between), one instance per output load, as the timing decks; but every instance
has its OWN supply sources (sky130 VPWR and VPB, sg13g2 VDD), its own 0 V ground sources and a 0 V sense
source in series with its related input, so each instance's charge is integrated on its own. A separate
deck shape rather than an extension of the timing decks: the timing decks' text (so every cached timing
result) stays as it was; the power decks need windows, pulls and loads the timing decks do not have (the
three-state power pull between windows, the power table's own load axis, e.g. sky130 ebufn_4's Z, whose
power loads are the delay loads minus its pin capacitance); and measured on inv_1 + nand2_1 at tt the
power decks cost about what the timing decks cost (reports/power_tt.md), the price of the separation.

Windows, per edge of the related pin (times in ns):
  [t_edge - WIN_LEAD_NS, t_edge + ramp + hold]    hold = 3 ramp + 4 + 60 / pF x Cmax x (Vnom / VDD)^4
(the timing decks' settling hold); the leakage baseline (the mean current over the window's last BASE_NS,
the settled state) times the window length is subtracted, so that a table holds the event only.
Three-state vectors: after an edge that releases the output (-> Z) a phase outside both windows pulls the
floating output through a time-controlled switch (RPULL_KOHM from the shared rail) to the rail opposite
its driven level, so that the enabling edge starts, as the kit's benches do, from the other level.

Table rule (from the shipped header):
  switching_power_split_model "true" (sky130), RULE_SPLIT: per output edge
      table = V x (Q_VPWR + Q_VPB) over the event - C_L V^2 / 2 - E_pin
  where E_pin is the related pin's own input-pin energy for the same pin edge (its input-pin table, below);
  no output switching (a disable edge): no load term. rise_power holds output rise, Z->1 and 0->Z (cell_rise
  is 0->Z), fall_power fall, Z->0, 1->Z. Measured on the kit's own tables (REPORT of the prototype,
  reports/power_tt.md): rise_power grows and fall_power falls by 0.98-1.00 x dC V^2/2 over the load axis, and
  with this rule the extracted netlists meet the 25 % median bar on 28/28 sky130 output tables (2.3 / 4.7 %
  medians); without E_pin 17.8 / 26.9 %; VPWR alone 27.9 / 33.3 %; adding the input source's energy
  worsens every set. OpenSTA adds the input pin's energy on each toggle of the pin and the arc's
  (rise+fall)/2 on each output toggle, so the arc table must not hold the pin's share twice.
  no split model (sg13g2), RULE_MEAN: table = (E_supply + E_ground) / 2 - C_L V^2 / 2 (the mean of the
      energies drawn from VDD and returned into VSS): load-flat per edge as the kit's tables are. The kit's
      own per-edge split is not recovered (nand2_1 B rise 78 %, nor3_2 A fall 93 % median, unmet.toml);
      (rise+fall)/2, all that OpenSTA uses per output toggle, matches within 5.5-12.6 %.
Input pins: the pin toggles with the side inputs held where NO output changes (held vectors from the truth
table; an output at Z tied by 1 MOhm to ground on the shared rail), the outputs on the grid's smallest
load; table = the same supply energy (no load term). The kit's when-less input table is the held vector of
the largest mean |rise| + |fall| (a2bb2o_1 A1_N: 3.2 / 3.8 % for that state, 77-182 % for the others).
Every energy in pJ (V x pF; Liberty's internal power unit is voltage_unit^2 x capacitive_load_unit).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

import numpy as np

from ..decks import pwl, render
from ..errors import KitError
from ..kit import Kit, libhdr
from ..kit.logic import eval_function
from ..kit.pvt import PVT, Thresholds
from ..measure.power import settle_check, window_energies
from ..measure.timing import SettleError
from ..run.pool import Job

BASE_NS = 0.3          # ns: leakage baseline = the mean supply current over a window's last BASE_NS
RPULL_KOHM = 1.0       # kOhm: three-state pull between windows (a time-controlled switch)
WIN_LEAD_NS = 0.01     # ns: a window opens this long before its input edge starts
TSTEP_PS = 30.0        # max step, as the timing decks (5 ps: <= 0.6 % per table median, reports/power_tt.md)
RULE_SPLIT = "split"   # V x Q(supplies) - C V^2/2 - E_pin          (switching_power_split_model "true")
RULE_MEAN = "mean"     # (E_supply + E_ground)/2 - C V^2/2          (no split model)
RULE_TEXT = {RULE_SPLIT: "V x Q(every supply pin) - C_L V^2/2 - the related pin's own input-pin energy",
             RULE_MEAN: "(E_supply + E_ground)/2 - C_L V^2/2"}


def rule_for(header: dict) -> str:
    return RULE_SPLIT if str(header.get("switching_power_split_model") or "").lower() == "true" else RULE_MEAN


# --------------------------------------------------------------------------------------------- edges
def output_edge(before: str, after: str) -> str:
    """'rise' | 'fall' (the output switches), 'disable_rise' (0->Z) / 'disable_fall' (1->Z),
    'enable_rise' (Z->1) / 'enable_fall' (Z->0), 'none'."""
    if before == after:
        return "none"
    if after == "Z":
        return "disable_rise" if before == "0" else "disable_fall"
    if before == "Z":
        return "enable_" + ("rise" if after == "1" else "fall")
    return "rise" if after == "1" else "fall"


def table_name(kind: str) -> str | None:
    """rise_power for an output rise, Z->1 and 0->Z; fall_power for fall, Z->0 and 1->Z."""
    if kind == "none":
        return None
    return "rise_power" if kind.endswith("rise") else "fall_power"


def load_term(kind: str) -> bool:
    """Whether the edge moves the load between the rails (then C_L V^2/2 is taken off)."""
    return kind in ("rise", "fall", "enable_rise", "enable_fall")


@dataclass(frozen=True)
class HeldVec:
    """An input-pin situation: related_pin rises then falls, side inputs held, no output changes
    (held: ((output, level '0'|'1'|'Z'), ...))."""
    related_pin: str
    side: tuple
    held: tuple

    @property
    def when(self) -> str | None:
        return "&".join(p if b else f"!{p}" for p, b in self.side) or None

    @property
    def tag(self) -> str:
        return f"{self.related_pin}_" + ("".join(str(b) for _, b in self.side) or "x")


def held_vectors(ins: list[str], functions: dict) -> list[HeldVec]:
    """Every (input pin, side vector) whose toggling changes no output (functions: CellPlan.functions)."""
    def level(f, a):
        if f["three_state"] and eval_function(f["three_state"], a):
            return "Z"
        return str(eval_function(f["function"], a))
    out = []
    for i, p in enumerate(ins):
        others = [q for q in ins if q != p]
        for side in itertools.product((0, 1), repeat=len(others)):
            a0 = dict(zip(others, side), **{p: 0})
            a1 = dict(a0, **{p: 1})
            v0 = [(o, level(f, a0)) for o, f in functions.items()]
            if v0 == [(o, level(f, a1)) for o, f in functions.items()]:
                out.append(HeldVec(p, tuple(zip(others, side)), tuple(v0)))
    return out


# --------------------------------------------------------------------------------------------- plan
def plan_times(slew_ns: float, cmax_pf: float, th: Thresholds, vdd: float, vnom: float, pre_pull: bool,
               mid_pull: bool) -> dict:
    """Times (ns) of one transient: edges t1 (related pin rises) and t2 (falls), the two windows w, the
    pull phases pre / mid and tstop. The hold is the timing decks' (ttw.char.comb._timing_plan)."""
    ramp = th.ramp(slew_ns)
    hold = 3 * ramp + 4.0 + 60.0 * cmax_pf * max(1.0, (vnom / vdd) ** 4)
    pull = 1.0 + 10.0 * RPULL_KOHM * cmax_pf           # 10 RC of the largest load
    t1 = 0.1 + (pull + 0.1 if pre_pull else 0.0)
    w1 = (t1 - WIN_LEAD_NS, t1 + ramp + hold)
    p1 = (w1[1] + 0.02, w1[1] + 0.02 + pull) if mid_pull else None
    t2 = (p1[1] + 0.1) if mid_pull else w1[1] + WIN_LEAD_NS
    w2 = (t2 - WIN_LEAD_NS, t2 + ramp + hold)
    return dict(ramp=ramp, t1=t1, t2=t2, w=(w1, w2), pre=(0.0, t1 - 0.1) if pre_pull else None, mid=p1,
                tstop=w2[1] + 0.01)


@dataclass(frozen=True)
class Inst:
    """One instance: conn pin -> net (the related pin on 'in'), its output loads ((pin, pF), ...), the
    output pulled in three-state phases (pin, pre rail or None, mid rail or None) and outputs tied by
    1 MOhm to ground (floating all along, input-pin decks), other outputs left open (multi-output cells:
    the arc's table holds what the cell draws for the event with those outputs unloaded)."""
    name: str
    conn: tuple
    loads: tuple
    pull: tuple | None = None
    float_tie: tuple = ()
    open: tuple = ()           # other outputs, left open as in the timing decks (ttw.kit.netlist.instance)


def _inst_lines(cell: str, pins: list[str], inst: Inst, pwr: tuple, gnd: tuple, vdd: float) -> list[str]:
    k, conn, lines = inst.name, dict(inst.conn), []
    for i, p in enumerate(pwr):
        lines.append(f"Vp{i}_{k} p{i}_{k} 0 {vdd:.6g}")
        conn[p] = f"p{i}_{k}"
    for i, p in enumerate(gnd):
        lines.append(f"Vg{i}_{k} g{i}_{k} 0 0")
        conn[p] = f"g{i}_{k}"
    for p, n in list(conn.items()):
        if n == "in":
            conn[p] = f"in_{k}"
            lines.append(f"Vs_{k} in in_{k} 0")
    for o, _ in inst.loads:
        conn.setdefault(o, f"y{k}_{o}")
    for o in inst.open:
        conn.setdefault(o, f"nc{k}_{o}")
    missing = [p for p in pins if p not in conn]
    if missing:
        raise KitError(f"{cell} power instance {k}: pins {missing} unconnected")
    lines.append(f"X{k} " + " ".join(conn[p] for p in pins) + f" {cell}")
    lines += [f"C{k}_{o} {conn[o]} 0 {c:.6g}p" for o, c in inst.loads]
    lines += [f"R{k}_{o} {conn[o]} 0 1meg" for o in inst.float_tie]
    if inst.pull:
        o, pre_rail, mid_rail = inst.pull
        if pre_rail:
            lines.append(f"Spre_{k} {conn[o]} {pre_rail} ctlpre 0 swpull")
        if mid_rail:
            lines.append(f"Smid_{k} {conn[o]} {mid_rail} ctlmid 0 swpull")
    return lines


def _measures(inst: Inst, npwr: int, ngnd: int, windows, suffix: str, settle: dict) -> list[str]:
    k, out = inst.name, []
    for e, (a, b) in zip("rf", windows):
        for i in range(npwr):
            out.append(f"meas tran q{i}{e}_{k}{suffix} integ i(vp{i}_{k}) from={a:.6g}n to={b:.6g}n")
            out.append(f"meas tran b{i}{e}_{k}{suffix} avg i(vp{i}_{k}) from={b - BASE_NS:.6g}n to={b:.6g}n")
        for i in range(ngnd):
            out.append(f"meas tran qg{i}{e}_{k}{suffix} integ i(vg{i}_{k}) from={a:.6g}n to={b:.6g}n")
            out.append(f"meas tran bg{i}{e}_{k}{suffix} avg i(vg{i}_{k}) from={b - BASE_NS:.6g}n to={b:.6g}n")
        out.append(f"meas tran qi{e}_{k}{suffix} integ i(vs_{k}) from={a:.6g}n to={b:.6g}n")
        for o in settle.get(e, ()):
            out.append(f"meas tran v{e}_{k}_{o}{suffix} find v(y{k}_{o}) at={b - 0.001:.6g}n")
    return out


def _ctl_pwl(phase) -> str:
    a, b = phase
    if a > 0:
        return pwl([(0, 0), (a * 1e-9, 0), (a * 1e-9 + 1e-12, 1), (b * 1e-9, 1), (b * 1e-9 + 1e-12, 0)])
    return pwl([(0, 1), (b * 1e-9, 1), (b * 1e-9 + 1e-12, 0)])


def render_deck(kit: Kit, cell: str, subckt: str, pvt: PVT, th: Thresholds, title: str, insts: list[Inst],
                slews_ns, cmax_pf: float, pre_pull: bool = False, mid_pull: bool = False,
                settle: dict | None = None, tstep_ps: float = TSTEP_PS) -> tuple[str, list[dict]]:
    """(deck text, per slew its plan_times). Measures of slew j end in `_s<j>` (ttw.run.pool.split_part);
    settle: {'r'|'f': [output pins]} checked at each window's end."""
    pins = subckt.strip().splitlines()[0].split()[2:]
    pwr, gnd = kit.spec.supply_pins(pins)
    lines = [x for inst in insts for x in _inst_lines(cell, pins, inst, pwr, gnd, pvt.vdd)]
    runs, plans, first = [], [], None
    for j, s in enumerate(slews_ns):
        p = plan_times(s, cmax_pf, th, pvt.vdd, kit.spec.vdd_nominal, pre_pull, mid_pull)
        plans.append(p)
        r = p["ramp"]
        pts = [(0, 0), (p["t1"] * 1e-9, 0), ((p["t1"] + r) * 1e-9, pvt.vdd), (p["t2"] * 1e-9, pvt.vdd),
               ((p["t2"] + r) * 1e-9, 0)]
        ctl = {}
        if pre_pull:
            ctl["vctlpre"] = _ctl_pwl(p["pre"])
        if mid_pull:
            ctl["vctlmid"] = _ctl_pwl(p["mid"])
        if first is None:
            first = (pts, ctl)
        else:
            runs.append("alter @vin[pwl] = [ " + pwl(pts)[4:-1] + " ]")
            runs += [f"alter @{n}[pwl] = [ " + w[4:-1] + " ]" for n, w in ctl.items()]
        runs.append(f"* input slew {s:.6g} ns: ramp {r:.6g} ns; windows "
                    + ", ".join(f"{a:.6g}-{b:.6g} ns" for a, b in p["w"]))
        runs.append(f"tran {tstep_ps:g}p {p['tstop']:.6g}n")
        for inst in insts:
            runs += _measures(inst, len(pwr), len(gnd), p["w"], f"_s{j}", settle or {})
    ctl_src = "\n".join(f"V{n[1:]} {n[1:]} 0 {w}" for n, w in first[1].items())
    extra = f".model swpull sw vt=0.5 vh=0 ron={RPULL_KOHM * 1e3:.6g} roff=1e13" if (pre_pull or mid_pull) else ""
    deck = render("cell_power_multi", cell=cell, title=title, slews_ns=" ".join(f"{s:.6g}" for s in slews_ns),
                  slew_lo=f"{th.slew_lo * 100:g}", slew_hi=f"{th.slew_hi * 100:g}", derate=f"{th.derate:g}",
                  supply_note=", ".join(pwr) + " per instance", corner=pvt.corner, vdd=pvt.vdd, temp=pvt.temp,
                  models=kit.model_line(pvt.corner), subckt=subckt.strip(), extra_models=extra,
                  pwl=pwl(first[0]), control_sources=ctl_src, instances="\n".join(lines),
                  runs="\n".join(runs), tstep=f"{tstep_ps:g}p")
    return deck, plans


def output_deck(kit: Kit, pl, st, slews_ns, loads_pf, th: Thresholds,
                tstep_ps: float = TSTEP_PS) -> tuple[str, list[dict]]:
    """Output-switching energy of one timing vector (ttw.char.comb.Stim): one instance per load, L0..Ln."""
    side = {p: ("vdd" if b else "0") for p, b in st.side}
    k_r, k_f = output_edge(st.v0, st.v1), output_edge(st.v1, st.v0)
    pre_pull, mid_pull = st.v0 == "Z", st.v1 == "Z"
    insts = []
    for k, c in enumerate(loads_pf):
        pull = None
        if pre_pull or mid_pull:
            pull = (st.pin, ("0" if st.v1 == "1" else "vdd") if pre_pull else None,
                    ("0" if st.v0 == "1" else "vdd") if mid_pull else None)
        insts.append(Inst(f"L{k}", tuple(dict(side, **{st.related_pin: "in"}).items()), ((st.pin, c),), pull,
                          open=tuple(o for o in pl.outs if o != st.pin)))
    settle = {e: [st.pin] for e, kind in (("r", k_r), ("f", k_f)) if load_term(kind)}
    return render_deck(kit, pl.cell, pl.subckt, pl.pvt, th, f"{st.related_pin} -> {st.pin} when {st.when} "
                       f"({k_r} / {k_f})", insts, slews_ns, max(loads_pf), pre_pull, mid_pull, settle, tstep_ps)


def input_deck(kit: Kit, pl, vecs: list[HeldVec], outputs: dict, slews_ns, th: Thresholds,
               tstep_ps: float = TSTEP_PS) -> tuple[str, list[dict]]:
    """Input-pin energy: one instance per held vector (I0, I1, ...); outputs: {output: load pF}."""
    insts = []
    for k, v in enumerate(vecs):
        conn = {p: ("vdd" if b else "0") for p, b in v.side}
        conn[v.related_pin] = "in"
        zs = tuple(o for o, lvl in v.held if lvl == "Z")
        insts.append(Inst(f"I{k}", tuple(conn.items()), tuple(outputs.items()), None, zs))
    return render_deck(kit, pl.cell, pl.subckt, pl.pvt, th, "input-pin energy (outputs held)", insts,
                       slews_ns, max(outputs.values()), tstep_ps=tstep_ps)


# --------------------------------------------------------------------------------------------- grids
def _grid(group: dict) -> tuple[list, list, list | None, str]:
    """(index_1, index_2, fall index_2 or None, template) of a kit internal_power group. The tables must
    share index_1; fall_power may have its own loads (sg13g2's three-state cells: the rise loads plus the
    output's own capacitance per edge, as their delay tables), returned apart."""
    tabs = {n: t for n, t in group["tables"].items() if t.get("index_1")}
    if not tabs:
        raise KitError(f"internal_power group {group['pin']} <- {group['related_pin']}: no indexed table")
    t = tabs.get("rise_power") or next(iter(tabs.values()))
    f = tabs.get("fall_power")
    if f is not None and f["index_1"] != t["index_1"]:
        raise KitError(f"internal_power group {group['pin']} <- {group['related_pin']}: rise_power and "
                       f"fall_power slews differ (not supported)")
    fall = list(f["index_2"]) if f is not None and f.get("index_2") != t.get("index_2") else None
    return list(t["index_1"]), list(t.get("index_2") or []), fall, t["template"]


def kit_output_group(groups: list[dict], pin: str, related: str, when: str | None) -> dict | None:
    """The kit's internal_power group for an arc vector: same `when` (as a logic function), else the
    when-less group, else any group of the pin pair."""
    cand = [g for g in groups if g["pin"] == pin and g["related_pin"] == related]
    same = [g for g in cand if same_when(g["when"], when)]
    plain = [g for g in cand if g["when"] is None]
    return (same or plain or cand or [None])[0]


def same_when(a: str | None, b: str | None, pair: tuple | None = None) -> bool:
    """Two `when` strings (any Liberty syntax the logic evaluator reads) equal as functions. pair
    (Q, Q_N): compared only where Q_N = !Q (a flop's state written with Q alone or with both)."""
    if a is None or b is None:
        return a is None and b is None
    names = when_names([a, b], pair)
    return when_key(a, names, pair) == when_key(b, names, pair)


def when_names(whens, pair: tuple | None = None) -> list[str]:
    """Every pin name the `when` strings use (None skipped), and the pair's (same_when, when_key)."""
    return sorted({n for w in whens if w for n in re.findall(r"[A-Za-z_]\w*", w)} | set(pair or ()))


def when_key(a: str | None, names: list[str], pair: tuple | None = None) -> tuple | None:
    """A `when` string as a hashable function of `names` (its value at every assignment, those with
    Q_N = !Q only when pair = (Q, Q_N) is given): two `when`s whose names are all in `names` have equal keys
    exactly when same_when(a, b, pair) holds. None for no `when`. Matching many states by key is linear
    where same_when pair by pair is quadratic (the library report's leakage against the kit: 6184 states,
    a few seconds instead of minutes)."""
    if a is None:
        return None
    out = []
    for v in itertools.product((0, 1), repeat=len(names)):
        env = dict(zip(names, v))
        if pair and env[pair[1]] != 1 - env[pair[0]]:
            continue
        out.append(bool(eval_function(a, env)))
    return tuple(out)


@dataclass
class PowerPlan:
    """The power decks of one CellPlan: per timing vector the grid, per input pin its held vectors."""
    rule: str
    related_pg_pin: str | None
    out: list = field(default_factory=list)        # [(stim, slews, loads, template, jobs, plans, fall loads)]
    held: list = field(default_factory=list)       # [HeldVec]
    in_slews: list = field(default_factory=list)
    in_template: str | None = None
    in_when_pins: set = field(default_factory=set)  # input pins whose kit groups carry `when`
    out_when_pairs: set = field(default_factory=set)  # (pin, related_pin) whose kit output groups carry `when`
    in_jobs: list = field(default_factory=list)
    in_plans: list = field(default_factory=list)
    npwr: int = 0                                   # supply sources per instance (sky130 VPWR VPB: 2)
    ngnd: int = 0                                   # ground sources per instance


def power_jobs(kit: Kit, pl, th: Thresholds, header: dict, ship, tstep_ps: float = TSTEP_PS) -> PowerPlan:
    """Decks of one (cell, PVT) plan (ttw.char.comb.CellPlan): one per timing vector on the kit's power grid
    of that arc (the delay grid for a cell the kit does not ship), one for the input pins' held vectors."""
    try:
        groups = libhdr.power_grids(ship, pl.cell)
    except KitError:
        groups = []                       # a cell the shipped Liberty lacks (e.g. FO4 flavour inverters)
    pg = next((p["name"] for p in pl.facts.get("pg_pins") or [] if p.get("pg_type") == "primary_power"), None)
    pwr, gnd = kit.spec.supply_pins(pl.subckt.strip().splitlines()[0].split()[2:])
    pp = PowerPlan(rule_for(header), pg, npwr=len(pwr), ngnd=len(gnd))
    # the kit's group structure (a header-level fact, like its grids): sky130 writes one when-less group
    # per (pin, related pin) (three-state enables aside), sg13g2 `when` groups beside a when-less one
    pp.out_when_pairs = {(g["pin"], g["related_pin"]) for g in groups if g["related_pin"] and g["when"]}
    for st in pl.stims:
        g = kit_output_group(groups, st.pin, st.related_pin, st.when)
        if g is not None:
            slews, loads, fall, tmpl = _grid(g)
        else:
            # the kit's grid (not a superset one: power tables stay on the kit's points)
            i1, i2, _ = (pl.kit_grids or pl.grids)[(st.pin, st.related_pin)]
            slews, loads, tmpl = list(i1), list(i2), None
            fall = (pl.kit_fall_loads if pl.kit_grids else pl.fall_loads).get((st.pin, st.related_pin))
        # fall_power on other loads: both sets in one deck, rise tables from the first instances
        deck, plans = output_deck(kit, pl, st, slews, loads + (fall or []), th, tstep_ps)
        name = f"{pl.pvt.name}__{pl.cell}__{st.tag}__power"
        pp.out.append((st, slews, loads, tmpl, [Job(name, deck, j) for j in range(len(slews))], plans, fall))
    pp.held = held_vectors(pl.ins, pl.functions)
    if pp.held:
        ing = [g for g in groups if g["related_pin"] is None and g["direction"] == "input"]
        pp.in_when_pins = {g["pin"] for g in ing if g["when"]}
        if ing:
            pp.in_slews, _, _, pp.in_template = _grid(ing[0])
        else:
            pp.in_slews = list(pp.out[0][1]) if pp.out else list(next(iter((pl.kit_grids or pl.grids).values()))[0])
        outs = {o: min(ld for st, _, lds, *_ in pp.out if st.pin == o for ld in lds) for o in pl.outs}
        deck, pp.in_plans = input_deck(kit, pl, pp.held, outs, pp.in_slews, th, tstep_ps)
        name = f"{pl.pvt.name}__{pl.cell}__inputs__power"
        pp.in_jobs = [Job(name, deck, j) for j in range(len(pp.in_slews))]
    return pp


def jobs_of(pp: PowerPlan) -> list[Job]:
    return [j for *_, js, _, _ in pp.out for j in js] + list(pp.in_jobs)


# --------------------------------------------------------------------------------------------- tables
def _energy(en: dict, rule: str) -> float:
    """J of one window: the supply energy (RULE_SPLIT) or the mean of supply and ground (RULE_MEAN)."""
    e_v = sum(en["supply"])
    return e_v if rule == RULE_SPLIT else (e_v + sum(en["gnd"])) / 2


@dataclass
class PowerResult:
    """What one cell's power decks measured, in pJ.

    outputs: [{stim, slews, loads, fall_loads, template, rise_power, fall_power ([row per slew] of [value
      per load]; fall_power on fall_loads)}]
    inputs: [{vec (HeldVec), slews, template, rise_power, fall_power ([value per slew]), qin_rise_fC, ...}]
    pin_energy: {input pin: (rise [pJ per slew], fall, slews, HeldVec)}: the vector of the largest mean
      |rise| + |fall| (the one subtracted under RULE_SPLIT and written as the when-less input group)."""
    rule: str
    related_pg_pin: str | None
    outputs: list
    inputs: list
    pin_energy: dict
    in_when_pins: set
    out_when_pairs: set = field(default_factory=set)


def assemble(pl, pp: PowerPlan, results: list[dict]) -> PowerResult:
    """results: the pool's results of jobs_of(pp), in order. Settling is checked (a SettleError names
    the deck)."""
    vdd = pl.pvt.vdd
    it = iter(results)
    out_meas = [[next(it)["meas"] for _ in js] for *_, js, _, _ in pp.out]
    in_meas = [next(it)["meas"] for _ in pp.in_jobs]
    npwr, ngnd = pp.npwr, pp.ngnd
    # input pins first (their energies are subtracted from the arcs under RULE_SPLIT)
    inputs, pin_energy = [], {}
    for k, v in enumerate(pp.held):
        d = {"vec": v, "slews": list(pp.in_slews), "template": pp.in_template, "rise_power": [],
             "fall_power": [], "qin_rise_fC": [], "qin_fall_fC": []}
        for m, p in zip(in_meas, pp.in_plans):
            en = window_energies(m, f"I{k}", npwr, ngnd, p["w"], vdd)
            for e, t in (("r", "rise"), ("f", "fall")):
                d[f"{t}_power"].append(_energy(en[e], pp.rule) * 1e12)
                d[f"qin_{t}_fC"].append((en[e]["qin"] or 0.0) * 1e15)
        inputs.append(d)
    for pin in dict.fromkeys(v.related_pin for v in pp.held):
        best = max((d for d in inputs if d["vec"].related_pin == pin),
                   key=lambda d: float(np.mean(np.abs(d["rise_power"]) + np.abs(d["fall_power"]))))
        pin_energy[pin] = (best["rise_power"], best["fall_power"], best["slews"], best["vec"])
    outputs = []
    for (st, slews, rloads, tmpl, js, plans, floads), metas in zip(pp.out, out_meas):
        loads = rloads + (floads or [])
        n = len(rloads)
        kinds = {"r": output_edge(st.v0, st.v1), "f": output_edge(st.v1, st.v0)}
        checks = [(e, f"L{k}", st.pin, 1 if kind.endswith("rise") else 0)
                  for e, kind in kinds.items() if load_term(kind) for k in range(len(loads))]
        pe = pin_energy.get(st.related_pin) if pp.rule == RULE_SPLIT else None
        rows: dict = {"rise_power": [], "fall_power": []}
        for j, (m, p) in enumerate(zip(metas, plans)):
            settle_check(m, checks, vdd, f"{js[j].name} (slew #{j})")
            r: dict = {}
            for k, c in enumerate(loads):
                en = window_energies(m, f"L{k}", npwr, ngnd, p["w"], vdd)
                for e, kind in kinds.items():
                    E = _energy(en[e], pp.rule) * 1e12                      # pJ
                    if load_term(kind):
                        E -= c * vdd ** 2 / 2                               # pF x V^2 = pJ
                    if pe is not None:
                        E -= float(np.interp(slews[j], pe[2], pe[0 if e == "r" else 1]))
                    r.setdefault(table_name(kind), []).append(E)
            for t, vals in r.items():
                rows[t].append(vals[n:] if floads and t == "fall_power" else vals[:n])
        outputs.append({"stim": st, "slews": list(slews), "loads": list(rloads),
                        "fall_loads": list(floads) if floads else list(rloads), "template": tmpl,
                        "kinds": (kinds["r"], kinds["f"]), **{t: v for t, v in rows.items() if v}})
    return PowerResult(pp.rule, pp.related_pg_pin, outputs, inputs, pin_energy, set(pp.in_when_pins),
                       set(pp.out_when_pairs))



# --------------------------------------------------------------------------------------------- flip-flops
#: the four event windows of a flip-flop power deck, in time order: the clock's active edge with Q rising
#: (A), the clock's return (B), the active edge with Q falling (C), the return (D)
SEQ_WINDOWS = "abcd"
SEQ_GAP_NS = 2.0       # between a window's end and the next clock edge (D moves in it, outside every window)


@dataclass
class SeqPowerPlan:
    """A positive-edge flip-flop's power decks (one per clock slew set): clock pin `clk`, data `data`,
    output `q`; other inputs held (`held`: pin -> 0 | 1). c2q: per slew (table rows) the Q rise / fall
    energy on `loads`; pin: per slew the clock pin's energy with data steady (0 and 1)."""
    cell: str
    pvt: PVT
    clk: str
    data: str
    q: str
    held: dict
    slews: list
    loads: list
    pin_slews: list
    jobs: list = field(default_factory=list)
    plans: list = field(default_factory=list)
    rule: str = RULE_SPLIT
    npwr: int = 0
    ngnd: int = 0
    templates: tuple = (None, None)                # the kit's (Q <- clock, clock pin) power templates
    related_pg_pin: str | None = None
    d_slews: list = field(default_factory=list)    # the data pin's own group (the kit's grid)
    d_template: str | None = None
    d_vecs: list = field(default_factory=list)     # HeldVec: data toggles, clock held 0 / 1, Q held
    d_jobs: list = field(default_factory=list)
    d_plans: list = field(default_factory=list)


def _slew_at(slews, x: float) -> int | None:
    """The index of the slew equal to x within 1e-5 relative (the kit writes 0.0230506 and 0.02305058)."""
    return next((j for j, s in enumerate(slews) if abs(s - x) <= 1e-5 * max(abs(x), 1e-12)), None)


def seq_times(slew_ns: float, cmax_pf: float, th: Thresholds, vdd: float, vnom: float) -> dict:
    """Clock edges e0..e5 (ns): e0 / e1 a first pulse (Q = D in every instance: 0 in the c2q ones), then
    A (e2, rise), B (e3), C (e4), D (e5). The c2q instances' data rises in the gap before A and falls in
    the gap before C, outside every window. Windows [edge - WIN_LEAD_NS, edge + ramp + hold] with the
    timing decks' hold (plan_times)."""
    ramp = th.ramp(slew_ns)
    hold = 3 * ramp + 4.0 + 60.0 * cmax_pf * max(1.0, (vnom / vdd) ** 4)
    step = ramp + hold + SEQ_GAP_NS
    e = [0.1 + k * step for k in range(6)]
    w = [(t - WIN_LEAD_NS, t + ramp + hold) for t in e[2:]]
    d_rise = e[1] + ramp + hold + 0.3                  # in the gap before A
    d_fall = e[3] + ramp + hold + 0.3                  # in the gap before C
    return dict(ramp=ramp, hold=hold, edges=e, w=w, d_rise=d_rise, d_fall=d_fall, tstop=w[-1][1] + 0.01)


def seq_power_deck(kit: Kit, sp: SeqPowerPlan, subckt: str, th: Thresholds, d_slew_ns: float = 0.1,
                   tstep_ps: float = TSTEP_PS) -> tuple[str, list[dict]]:
    """One process, one transient per clock slew (sp.slews + the pin-only slews). Instances: Lk (the data
    source `dq`: Q rises at A, falls at C) per load, H0 / H1 (data tied 0 / 1, Q on the smallest load:
    the clock pin's energy with Q steady). Each on its own supplies and a sense source on its clock pin
    (ttw/decks/cell_power_multi.sp, render_deck's instances)."""
    vdd, vnom = sp.pvt.vdd, kit.spec.vdd_nominal
    pins = subckt.strip().splitlines()[0].split()[2:]
    pwr, gnd = kit.spec.supply_pins(pins)
    side = {p: ("vdd" if b else "0") for p, b in sp.held.items()}
    insts = [Inst(f"L{k}", tuple(dict(side, **{sp.clk: "in", sp.data: "dq"}).items()), ((sp.q, c),))
             for k, c in enumerate(sp.loads)]
    insts += [Inst(f"H{b}", tuple(dict(side, **{sp.clk: "in", sp.data: "vdd" if b else "0"}).items()),
                   ((sp.q, min(sp.loads)),)) for b in (0, 1)]
    lines = [x for inst in insts for x in _inst_lines(sp.cell, pins, inst, pwr, gnd, vdd)]
    slews = sorted(list(sp.slews) + [x for x in sp.pin_slews if _slew_at(sp.slews, x) is None])
    rd = th.ramp(d_slew_ns)
    runs, plans, first = [], [], None
    for j, s in enumerate(slews):
        p = seq_times(s, max(sp.loads), th, vdd, vnom)
        plans.append(p)
        r, e = p["ramp"], p["edges"]
        clk = [(0, 0)]
        for k, t in enumerate(e):
            lv = (0, vdd) if k % 2 == 0 else (vdd, 0)
            clk += [(t * 1e-9, lv[0]), ((t + r) * 1e-9, lv[1])]
        dq = [(0, 0), (p["d_rise"] * 1e-9, 0), ((p["d_rise"] + rd) * 1e-9, vdd), (p["d_fall"] * 1e-9, vdd),
              ((p["d_fall"] + rd) * 1e-9, 0)]
        if first is None:
            first = (clk, dq)
        else:
            runs.append("alter @vin[pwl] = [ " + pwl(clk)[4:-1] + " ]")
            runs.append("alter @vdq[pwl] = [ " + pwl(dq)[4:-1] + " ]")
        runs.append(f"* clock slew {s:.6g} ns: ramp {r:.6g} ns; windows "
                    + ", ".join(f"{w}: {a:.6g}-{b:.6g} ns" for w, (a, b) in zip(SEQ_WINDOWS, p["w"])))
        runs.append(f"tran {tstep_ps:g}p {p['tstop']:.6g}n")
        for inst in insts:
            k = inst.name
            for w, (a, b) in zip(SEQ_WINDOWS, p["w"]):
                sfx = f"{w}_{k}_s{j}"
                for i in range(len(pwr)):
                    runs.append(f"meas tran q{i}{sfx} integ i(vp{i}_{k}) from={a:.6g}n to={b:.6g}n")
                    runs.append(f"meas tran b{i}{sfx} avg i(vp{i}_{k}) from={b - BASE_NS:.6g}n to={b:.6g}n")
                for i in range(len(gnd)):
                    runs.append(f"meas tran qg{i}{sfx} integ i(vg{i}_{k}) from={a:.6g}n to={b:.6g}n")
                    runs.append(f"meas tran bg{i}{sfx} avg i(vg{i}_{k}) from={b - BASE_NS:.6g}n to={b:.6g}n")
                runs.append(f"meas tran v{sfx} find v(y{k}_{sp.q}) at={b - 0.001:.6g}n")
    deck = render("cell_power_multi", cell=sp.cell, title=f"flip-flop {sp.clk} -> {sp.q} and {sp.clk} pin "
                  f"(windows A: {sp.clk} rise, Q rise; B: {sp.clk} fall; C: {sp.clk} rise, Q fall; D: fall)",
                  slews_ns=" ".join(f"{s:.6g}" for s in slews), slew_lo=f"{th.slew_lo * 100:g}",
                  slew_hi=f"{th.slew_hi * 100:g}", derate=f"{th.derate:g}", supply_note=", ".join(pwr) +
                  " per instance", corner=sp.pvt.corner, vdd=vdd, temp=sp.pvt.temp,
                  models=kit.model_line(sp.pvt.corner), subckt=subckt.strip(), extra_models="",
                  pwl=pwl(first[0]), control_sources=f"Vdq dq 0 {pwl(first[1])}", instances="\n".join(lines),
                  runs="\n".join(runs), tstep=f"{tstep_ps:g}p")
    sp.npwr, sp.ngnd = len(pwr), len(gnd)
    return deck, plans, slews


def seq_power_plan(kit: Kit, cell: str, pvt: PVT, subckt: str, th: Thresholds, header: dict, ship,
                   clk: str, data: str, q: str, held: dict | None = None, tstep_ps: float = TSTEP_PS) -> SeqPowerPlan:
    """The kit's grids of the cell's Q <- clk group and of the clock pin's own group; one deck."""
    groups = libhdr.power_grids(ship, cell)
    g = next((g for g in groups if g["pin"] == q and g["related_pin"] == clk), None)
    gp = next((g for g in groups if g["pin"] == clk and g["related_pin"] is None), None)
    if g is None or gp is None:
        raise KitError(f"{cell}: the kit has no {q} <- {clk} or {clk} pin internal_power group (the grids)")
    slews, loads, _, qt = _grid(g)
    pin_slews, _, _, pt = _grid(gp)
    sp = SeqPowerPlan(cell, pvt, clk, data, q, dict(held or {}), slews, loads, pin_slews, rule=rule_for(header),
                      templates=(qt, pt), related_pg_pin=g.get("related_pg_pin"))
    deck, sp.plans, all_slews = seq_power_deck(kit, sp, subckt, th, tstep_ps=tstep_ps)
    sp.all_slews = all_slews
    sp.jobs = [Job(f"{pvt.name}__{cell}__seq__power", deck, j) for j in range(len(all_slews))]
    gd = next((g for g in groups if g["pin"] == data and g["related_pin"] is None), None)
    if gd is not None:
        # the data pin's own energy: it toggles with the clock held low, then high (Q holds: an edge-
        # triggered flop), through input_deck (the combinational input-pin decks); Q on the smallest load
        from types import SimpleNamespace
        sp.d_slews, _, _, sp.d_template = _grid(gd)
        q0 = "0"                        # Q's level does not matter while it holds; the deck does not check it
        sp.d_vecs = [HeldVec(data, tuple(sorted(dict(sp.held, **{clk: b}).items())), ((q, q0),)) for b in (0, 1)]
        pl = SimpleNamespace(cell=cell, subckt=subckt, pvt=pvt)
        ddeck, sp.d_plans = input_deck(kit, pl, sp.d_vecs, {q: min(loads)}, sp.d_slews, th, tstep_ps)
        sp.d_jobs = [Job(f"{pvt.name}__{cell}__seq_data__power", ddeck, j) for j in range(len(sp.d_slews))]
    return sp


def seq_power_for(kit: Kit, results: list, n_jobs=None, dask=None, tstep_ps: float = TSTEP_PS) -> list:
    """The hook `ttw cell` calls after ttw.char.seq.characterise: for every result whose structure is a
    rising-edge flip-flop without clear / preset, the power decks (one per cell) in one pool batch; each
    such result gets `.power = (seq_assemble(...), plan)` (ttw.liberty.builder writes the groups). Other
    structures are left without internal power. Returns the results that got it."""
    from ..kit.pvt import shipped_for
    from ..run.pool import run_jobs
    todo = []
    for r in results:
        st = r.plan.st
        if st.kind != "ff" or not st.rising or st.clear or st.preset:
            continue
        ship = shipped_for(kit, r.plan.pvt)
        hdr = libhdr.header(ship)
        try:
            sp = seq_power_plan(kit, r.plan.cell, r.plan.pvt, r.plan.subckt, Thresholds.from_header(hdr), hdr,
                                ship, st.clock, st.data, st.out, tstep_ps=tstep_ps)
        except KitError as e:      # no kit power grid to measure on: the cell is written without power
            import sys
            print(f"ttw: {r.plan.cell} at {r.plan.pvt.name}: no internal power written ({e})", file=sys.stderr)
            continue
        todo.append((r, sp))
    if not todo:
        return []
    res = run_jobs([j for _, sp in todo for j in sp.jobs + sp.d_jobs], n_jobs=n_jobs, dask=dask, label="seq power")
    k = 0
    for r, sp in todo:
        n = len(sp.jobs) + len(sp.d_jobs)
        r.power = (seq_assemble(sp, res[k:k + n]), sp)
        k += n
    return [r for r, _ in todo]


def seq_assemble(sp: SeqPowerPlan, results: list[dict]) -> dict:
    """results: of sp.jobs then sp.d_jobs. pJ tables: "data": {clock level 0|1: {"rise_power": [per d_slew],
    "fall_power"}} (the data pin toggling, Q held), "data_when_less": the clock level written (1: see below); {"c2q": {"rise_power": [[per load] per slew], "fall_power": ...}, "pin": {0|1: {"rise_power":
    [per pin slew], "fall_power": ...}}, "pin_when_less": the data level of the larger mean |rise| + |fall|
    (the kit's rule for input groups), "repeat": the clock pin's energy in windows C / D (a second clock rise /
    fall with Q steady) beside A / B, "rule"}. Q must settle at the end of A (1) and C (0); H0 / H1 hold Q."""
    vdd = sp.pvt.vdd
    idx = {s: _slew_at(sp.all_slews, s) for s in list(sp.slews) + list(sp.pin_slews)}

    def energy(m, k, w, a, b):
        T = (b - a) * 1e-9
        sup = sum(-vdd * (m[f"q{i}{w}_{k}"] - m[f"b{i}{w}_{k}"] * T) for i in range(sp.npwr))
        gndE = sum(vdd * (m[f"qg{i}{w}_{k}"] - m[f"bg{i}{w}_{k}"] * T) for i in range(sp.ngnd))
        return (sup if sp.rule == RULE_SPLIT else (sup + gndE) / 2) * 1e12

    def meas(j):
        return results[j]["meas"]          # ttw.run.pool.split_part has taken the _s<j> suffix off

    pin = {0: {"rise_power": [], "fall_power": [], "rise_c": [], "fall_c": []},
           1: {"rise_power": [], "fall_power": [], "rise_c": [], "fall_c": []}}
    for s in sp.pin_slews:
        j = idx[s]
        m, p = meas(j), sp.plans[j]
        for b in (0, 1):
            k = f"h{b}"
            for w, (a, bb) in zip(SEQ_WINDOWS, p["w"]):
                v = m[f"v{w}_{k}"]
                if abs(v - b * vdd) > 0.05 * vdd:
                    raise SettleError(f"{sp.jobs[j].name}: {sp.q} of H{b} moved to {v:.3f} V in window {w.upper()}")
            E = [energy(m, k, w, a, bb) for w, (a, bb) in zip(SEQ_WINDOWS, p["w"])]
            pin[b]["rise_power"].append(E[0])
            pin[b]["fall_power"].append(E[1])
            pin[b]["rise_c"].append(E[2])
            pin[b]["fall_c"].append(E[3])
    wl = max((0, 1), key=lambda b: float(np.mean(np.abs(pin[b]["rise_power"]) + np.abs(pin[b]["fall_power"]))))
    c2q = {"rise_power": [], "fall_power": []}
    for s in sp.slews:
        j = idx[s]
        m, p = meas(j), sp.plans[j]
        e_pin = {"rise": float(np.interp(s, sp.pin_slews, pin[wl]["rise_power"]))} if sp.rule == RULE_SPLIT \
            else {"rise": 0.0}
        rr, ff = [], []
        for k, c in enumerate(sp.loads):
            for w, lvl in (("a", 1), ("c", 0)):
                v = m[f"v{w}_l{k}"]
                if abs(v - lvl * vdd) > 0.05 * vdd:
                    raise SettleError(f"{sp.jobs[j].name}: {sp.q} of L{k} at {v:.3f} V at the end of window "
                                      f"{w.upper()} (wanted {lvl * vdd:.2f} V)")
            (a, b), (c_a, c_b) = p["w"][0], p["w"][2]
            rr.append(energy(m, f"l{k}", "a", a, b) - c * vdd ** 2 / 2 - e_pin["rise"])
            ff.append(energy(m, f"l{k}", "c", c_a, c_b) - c * vdd ** 2 / 2 - e_pin["rise"])
        c2q["rise_power"].append(rr)
        c2q["fall_power"].append(ff)
    data = {}
    dres = results[len(sp.jobs):]
    if sp.d_jobs:
        for b, v in enumerate(sp.d_vecs):
            d = {"rise_power": [], "fall_power": []}
            for m, p in zip((x["meas"] for x in dres), sp.d_plans):
                en = window_energies(m, f"I{b}", sp.npwr, sp.ngnd, p["w"], vdd)
                for e, t in (("r", "rise"), ("f", "fall")):
                    d[f"{t}_power"].append(_energy(en[e], sp.rule) * 1e12)
            data[b] = d
    # the data pin's written group: the clock held HIGH (after a rising edge: the master latch closed). Measured
    # on dfxtp_1 (extracted, tt): the kit's D table is that one (fall_power 1.9 % median, rise_power within
    # 0.25 fJ), while the larger one (clock low: the master transparent, the input groups' usual rule) is
    # 219 % off the kit's fall_power
    dwl = 1 if data else None
    return {"c2q": c2q, "pin": pin, "pin_when_less": wl, "rule": sp.rule, "data": data, "data_when_less": dwl}
