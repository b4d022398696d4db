"""Register-to-register timing: OpenSTA with our Liberty against a transistor-level ngspice run of the
same circuit (issue 20, "register-to-register path vs SPICE"; reports/reg2reg_tt.md).

The circuit is a structural Verilog file (tests/cases/reg2reg.v): a launch flop, a capture flop behind a
chain of characterised gates (the setup path) and a hold flop on the launch flop's Q (the short path).
No wires: every net's load is the pins on it (OpenSTA: our Liberty's pin capacitances; ngspice: the cells'
own netlists). One ideal clock of slew CLOCK_SLEW on every flop; outputs loaded with LOAD_PF.

- **OpenSTA** (reg2reg_sta.tcl): setup slack to the capture flop's D and hold slack to the hold flop's D,
  for the data arriving rising and falling; minimum period = period - setup slack (ideal clock).
- **ngspice** (ttw/decks/reg2reg.sp): the netlist instance by instance on the same netlists as the
  Liberty (extracted by default), bisection inside one .control loop per search (to TOL_PS):
  * setup: x = the period T between the launching edge E2 and the capturing edge E3 (50 % duty between
    them). pass <=> the capture flop's Q has crossed 50 % towards its new value at E3 + (1 + 0.10) d_ref
    and still holds it 2 ns later, d_ref its clock-to-Q at T = 3 ns: the criterion the Liberty's setup
    tables were measured with (the kit's violation_delay_degrade_pct, 10). Also, for the report only,
    "capture": Q holds the new value 2 ns after E3 (no push-out bound);
  * hold: x = skew s, the hold flop's clock late by s. pass <=> the hold flop still held the old value
    just before its edge (the previous edge did not race through) and takes the value the launch flop
    held before E2 with at most the 10 % push-out (d_ref at s = -1 ns), still there 2 ns later. The
    margin s at the boundary is what OpenSTA's hold slack (at zero skew) predicts.
  Both launch polarities: D of the launch flop A -> B -> A (toggles 1.5 ns before E1 and E2), A = 0 / 1.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..decks import render
from ..errors import RunError, TTWError
from ..kit import Kit, libhdr
from ..kit.logic import eval_function
from ..kit.netlist import instance
from ..kit.pvt import PVT, Thresholds, shipped_for
from ..liberty import read_library
from ..run.pool import Job, run_jobs
from . import HERE as CHECKS_DIR, _clean, _run, _tool

CASE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "reg2reg.v"
TOP = "reg2reg"
LAUNCH, CAPTURE, HOLD = "ff1", "ff2", "ff3"
CLOCK, DATA, TIE1 = "clk", "d", "tie1"
CLOCK_SLEW = 0.05      # ns 20-80 %, the clock's and the launch D's
LOAD_PF = 0.0017       # on every output port (the seq constraint probes' Q load)
TSTEP_PS = 30.0        # max step, as the Liberty's own c2q / search decks
TOL_PS = 1.0
DEGRADE = 0.10         # the kit's violation_delay_degrade_pct / 100, as our setup / hold tables
STA_PERIOD = 5.0       # ns: the period OpenSTA is given (min period = period - setup slack)
# timeline (ns): clock edges E0, E1, E2 (and E3 = E2 + T in the setup search); launch D toggles
E0, E1, E2 = 1.5, 4.5, 7.5
D_TOGGLES = (3.0, 6.0)
HIGH = 1.5             # clock high time of E0, E1 (and of E2 in the hold search, of E3 in the setup one)
SETUP_X = (3.0, 0.2)   # (generous, violating) period T
HOLD_X = (-1.0, 1.0)   # (generous, violating) skew s
SETTLE = 2.0           # the final-value check, ns after the observed edge


@dataclass(frozen=True)
class Inst:
    cell: str
    name: str
    conns: dict


def read_case(path: Path = CASE) -> tuple[list[str], list[str], list[Inst]]:
    """(inputs, outputs, instances) of a flat structural Verilog module of named-port instances."""
    text = re.sub(r"//.*", "", path.read_text())
    ins = [p.strip() for m in re.finditer(r"\binput\s+([^;]+);", text) for p in m.group(1).split(",")]
    outs = [p.strip() for m in re.finditer(r"\boutput\s+([^;]+);", text) for p in m.group(1).split(",")]
    insts = []
    for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text, re.M):
        if m.group(1) in ("module", "input", "output", "wire"):
            continue
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", m.group(3)))
        if not conns:
            raise TTWError(f"{path}: instance {m.group(2)} has no named connections")
        insts.append(Inst(m.group(1), m.group(2), conns))
    names = {i.name for i in insts}
    for n in (LAUNCH, CAPTURE, HOLD):
        if n not in names:
            raise TTWError(f"{path}: no instance {n} (the check needs {LAUNCH}, {CAPTURE}, {HOLD})")
    return ins, outs, insts


def logic_value(insts: list[Inst], functions: dict, net: str, q_launch: int) -> int:
    """The steady value of `net` with the launch flop's Q at q_launch and tie1 = 1 (functions: {cell:
    {output pin: Liberty function}}, ours). Flops other than the launch one are cut."""
    val = {TIE1: 1}
    launch = next(i for i in insts if i.name == LAUNCH)
    val[launch.conns["Q"]] = q_launch
    for _ in insts:
        for i in insts:
            if i.name in (LAUNCH, CAPTURE, HOLD):
                continue
            f = functions[i.cell]
            ins = {p: val.get(n) for p, n in i.conns.items() if p not in f}
            if None in ins.values():
                continue
            for p, fn in f.items():
                val[i.conns[p]] = eval_function(fn, ins)
    if net not in val:
        raise TTWError(f"{CASE}: net {net} is not driven from {LAUNCH}/Q through combinational cells")
    return val[net]


# ------------------------------------------------------------------------------------------ OpenSTA
def sta(liberty: Path, verilog: Path = CASE, period: float = STA_PERIOD, slew: float = CLOCK_SLEW,
        load: float = LOAD_PF, timeout: float = 300) -> dict:
    """{("setup"|"hold", "rise"|"fall"): {slack, arrival} ns; "report": text}."""
    lib, v = str(Path(liberty).resolve()), str(Path(verilog).resolve())
    rc, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(CHECKS_DIR / "reg2reg_sta.tcl")],
                   {"TTW_LIBERTY_FILE": lib, "TTW_VERILOG": v, "TTW_TOP": TOP, "TTW_CLOCK": CLOCK,
                    "TTW_DATA": DATA, "TTW_TIE1": TIE1, "TTW_LAUNCH": LAUNCH, "TTW_CAPTURE": CAPTURE,
                    "TTW_HOLD": HOLD, "TTW_PERIOD": str(period), "TTW_SLEW": str(slew), "TTW_LOAD": str(load)},
                   timeout)
    _clean(log, [lib, v], f"OpenSTA register-to-register {v} with {lib}")
    if rc:
        raise TTWError(f"OpenSTA register-to-register {v}: exit code {rc}")
    out: dict = {"report": log}
    for kind, edge, s, a in re.findall(r"^ttw_(setup|hold) (rise|fall) (\S+) (\S+)", log, re.M):
        out[(kind, edge)] = {"slack": float(s), "arrival": float(a)}
    for kind, edge, pin, a in re.findall(r"^ttw_pt (setup|hold) (rise|fall) (\S+) (\S+)", log, re.M):
        out.setdefault(("points", kind, edge), {})[pin] = float(a)
    # slew (and net cap at driver pins) of every pin of each reported path: the report_checks text that
    # follows each ttw_setup / ttw_hold line
    for blk in re.split(r"^(?=ttw_(?:setup|hold) (?:rise|fall) )", log, flags=re.M)[1:]:
        kind, edge = blk.split()[0][4:], blk.split()[1]
        pins = {}
        for m in re.finditer(r"^\s*(?:([0-9.]+)\s+)?([0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+([v^])\s+(\S+)\s+\(", blk, re.M):
            pins[m.group(6)] = {"cap": float(m.group(1)) if m.group(1) else None, "slew": float(m.group(2)),
                                "edge": "rise" if m.group(5) == "^" else "fall"}
        out[("pins", kind, edge)] = pins
    for k in (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")):
        if k not in out:
            raise TTWError(f"OpenSTA register-to-register {v}: no {k[0]} path with data {k[1]}")
    return out


# ------------------------------------------------------------------------------------------ ngspice
def _f(x: float) -> str:
    return f"{x:.10g}"


def _edge(t50: float, r: float, v0: float, v1: float, kx: float = 0.0):
    return [(t50 - r / 2, kx, v0), (t50 + r / 2, kx, v1)]


def clock_points(vdd: float, r: float, kind: str, role: str) -> list[tuple[float, float, float]]:
    """(t0 ns, kx, V): t = t0 + kx * x. kind 'setup': E0, E1, E2, then E3 = E2 + T (x = T), 50 % duty
    between E2 and E3; kind 'hold': E0, E1, E2, the hold flop's ('late' role) shifted by x = s."""
    if kind == "setup":
        pts = [(0.0, 0.0, 0.0)]
        for e in (E0, E1):
            pts += _edge(e, r, 0, vdd) + _edge(e + HIGH, r, vdd, 0)
        pts += _edge(E2, r, 0, vdd) + [(E2 - r / 2, 0.5, vdd), (E2 + r / 2, 0.5, 0)]
        pts += [(E2 - r / 2, 1.0, 0), (E2 + r / 2, 1.0, vdd), (E2 + HIGH - r / 2, 1.0, vdd),
                (E2 + HIGH + r / 2, 1.0, 0)]
        return pts
    k = 1.0 if role == "late" else 0.0
    pts = [(0.0, 0.0, 0.0)]
    for e in (E0, E1, E2):
        pts += _edge(e, r, 0, vdd, k) + _edge(e + HIGH, r, vdd, 0, k)
    return pts


def _points_at(pts, x: float):
    return [((t0 + kx * x) * 1e-9, v) for t0, kx, v in pts]


def _pwl(points) -> str:
    return "pwl(" + " ".join(f"{_f(t)} {_f(v)}" for t, v in points) + ")"


@dataclass(frozen=True)
class Search:
    kind: str          # setup | hold
    a: int             # launch D value captured at E0 / E1 and launched again at E2 (D: A -> B -> A)
    criterion: str     # pushout | capture
    q_node: str        # observed flop's output node
    qdir: str          # rise | fall: its transition at the observed edge
    x_pass: float
    x_fail: float

    @property
    def name(self) -> str:
        return f"{self.kind}_a{self.a}_{self.criterion}"

    @property
    def rounds(self) -> int:
        return max(1, math.ceil(math.log2(abs(self.x_pass - self.x_fail) * 1e3 / TOL_PS)))


def searches(insts: list[Inst], functions: dict, capture: bool = True) -> list[Search]:
    """Six searches: for A = 0 and 1, setup with the push-out criterion, setup 'capture' (report only),
    hold (push-out); capture=False leaves out the 'capture' searches (report only)."""
    cap = next(i for i in insts if i.name == CAPTURE)
    hold = next(i for i in insts if i.name == HOLD)
    out = []
    for a in (0, 1):
        # setup: at E3 the capture flop takes f(A) (launched at E2), having held f(B) from E2
        new = logic_value(insts, functions, cap.conns["D"], a)
        if new == logic_value(insts, functions, cap.conns["D"], 1 - a):
            raise TTWError(f"{CASE}: {CAPTURE}/D does not depend on {LAUNCH}/Q")
        for crit in ("pushout", "capture") if capture else ("pushout",):
            out.append(Search("setup", a, crit, cap.conns["Q"], "rise" if new else "fall", *SETUP_X))
        # hold: at E2 + s the hold flop must take B (held by the launch flop from E1 to E2), from A
        b = logic_value(insts, functions, hold.conns["D"], 1 - a)
        out.append(Search("hold", a, "pushout", hold.conns["Q"], "rise" if b else "fall", *HOLD_X))
    return out


def spice_deck(kit: Kit, pvt: PVT, th: Thresholds, insts: list[Inst], outs: list[str], netlists: dict,
               s: Search, netlist_kind: str) -> str:
    vdd = pvt.vdd
    r = th.ramp(CLOCK_SLEW)
    half = th.out_rise * vdd
    cells = sorted({i.cell for i in insts})
    subs = {c: (netlists.get(c) or kit.cell_subckt(c)).strip() for c in cells}
    lines = []
    for i in insts:
        pins = subs[i.cell].splitlines()[0].split()[2:]
        conn = {p: ("vdd" if n == TIE1 else n) for p, n in i.conns.items()}
        if i.name == HOLD:
            conn["CLK"] = "clk_hold"
        missing = [p for p in pins if p not in conn and p not in ("VPWR", "VPB", "VGND", "VNB")]
        if missing:
            raise TTWError(f"{CASE}: instance {i.name} ({i.cell}) leaves {missing} unconnected")
        lines.append(instance(i.cell, pins, conn, i.name))
    lines += [f"C{o} {o} 0 {_f(LOAD_PF)}p" for o in outs]
    # launch D: A -> B -> A
    a, b = s.a * vdd, (1 - s.a) * vdd
    rd = th.ramp(CLOCK_SLEW)
    dpts = [(0.0, a)] + [(t * 1e-9, v) for t, v in
                         _edge_s(D_TOGGLES[0], rd, a, b) + _edge_s(D_TOGGLES[1], rd, b, a)]
    if s.kind == "setup":
        var = {"vclk": clock_points(vdd, r, "setup", ""), "vclk_hold": clock_points(vdd, r, "setup", "")}
        fixed = {}
        tstop = E2 + s.x_pass + SETTLE + 0.5
    else:
        var = {"vclk_hold": clock_points(vdd, r, "hold", "late")}
        fixed = {"vclk": clock_points(vdd, r, "hold", "")}
        tstop = E2 + s.x_fail + SETTLE + 0.5
    src = [f"Vd {DATA} 0 {_pwl(dpts)}"]
    nodes = {"vclk": CLOCK, "vclk_hold": "clk_hold"}
    for name, pts in list(var.items()) + list(fixed.items()):
        src.append(f"{name} {nodes[name]} 0 {_pwl(_points_at(pts, s.x_pass))}")
    q = s.q_node
    op, nop = ("gt", "lt") if s.qdir == "rise" else ("lt", "gt")
    tran = f"tran {TSTEP_PS:g}p {_f(tstop * 1e-9)}"
    drop = ["setplot const", "destroy all"]

    def set_x(xv):
        L = []
        for name, pts in var.items():
            items = []
            for n, (t0, kx, v) in enumerate(pts):
                L.append(f"let p_{name}_{n} = ({_f(t0)} + {_f(kx)} * {xv}) * 1e-9")
                items.append(f"$&p_{name}_{n} {_f(v)}")
            L.append(f"alter @{name}[pwl] = [ " + " ".join(items) + " ]")
        # the observed edge: E2 + x in both searches (setup: E3 = E2 + T; hold: the late clock's E2)
        L += [f"let tr = ({_f(E2)} + {xv}) * 1e-9", "let td = tr - 0.05e-9",
              f"let tt = tr + {_f(1 + DEGRADE)} * dr", f"let te = tr + {_f(SETTLE)}e-9", "let tpre = tr - 0.05e-9"]
        return L

    def ok_lines():
        L = [f"meas tran qe find v({q}) at=$&te"]
        cond = [f"(qe {op} {_f(half)})"]
        if s.criterion == "pushout":
            L.append(f"meas tran qa find v({q}) at=$&tt")
            cond.append(f"(qa {op} {_f(half)})")
        if s.kind == "hold":
            L.append(f"meas tran qp find v({q}) at=$&tpre")
            cond.append(f"(qp {nop} {_f(half)})")
        return L + [f"let ok = {' * '.join(cond)}", "set ok = \"$&ok\""]

    def delay_lines(var_name):
        return [f"meas tran tq when v({q})={_f(half)} {s.qdir}=1 td=$&td", "let dq = tq - tr",
                f"set {var_name} = \"$&dq\""]

    # the reference run of a setup search also times every net of the path: its 50 % crossing after E2
    # (the launching edge), relative to E2's 50 % point
    pnets = path_nets(insts) if s.kind == "setup" else []
    arr = []
    for n in pnets:
        arr += [f"meas tran ta_{n} when v({n})={_f(half)} cross=1 td={_f(E2 - 0.05)}n",
                f"let aa = ta_{n} - {_f(E2)}e-9",
                f"set an_{n} = \"$&aa\""]
    echo_arr = [f"echo \"rsn_{n} = $an_{n}\"" for n in pnets]
    C = ["save " + " ".join(f"v({n})" for n in [q] + pnets), "let dr = 0", "let xp = " + _f(s.x_pass), "let xf = " + _f(s.x_fail)]
    C.append("* reference at the generous end: d_ref")
    C += ["let x = xp"] + set_x("x") + [tran] + delay_lines("dr") + arr + drop
    C += ["let dr = $dr", "echo \"rsref = $&dr\""] + echo_arr
    C.append("* the violating end must fail")
    C += ["let x = xf"] + set_x("x") + [tran] + ok_lines() + drop + ["echo \"rsfail = $ok\""]
    C += [f"* bisection: {s.rounds} rounds", "let k = 0", f"while k lt {s.rounds}"]
    B = ["let x = (xp + xf) / 2"] + set_x("x") + [tran] + ok_lines() + drop
    B += ["echo \"ttw round $&k x $&x ok $ok\"", "if $ok gt 0", "  let xp = x", "else", "  let xf = x", "end",
          "let k = k + 1"]
    C += ["  " + l for l in B] + ["end"]
    C.append("* final check at the passing end, delay re-measured")
    C += ["let x = xp"] + set_x("x") + [tran] + ok_lines() + delay_lines("dfin") + drop
    C += ["echo \"rsx = $&xp\"", "echo \"rsxf = $&xf\"", "echo \"rsdf = $dfin\"", "echo \"rsok = $ok\""]
    if s.kind == "setup":
        crit = ("Q of the capture flop past 50 % towards its new value at E3 + 1.1 d_ref and at E3 + 2 ns"
                if s.criterion == "pushout" else "Q of the capture flop at its new value 2 ns after E3")
        xname = "period T from the launching to the capturing edge"
    else:
        crit = ("Q of the hold flop at its old value just before its edge, past 50 % towards the value "
                "launched at E1 at the edge + 1.1 d_ref and at the edge + 2 ns")
        xname = "skew s of the hold flop's clock (late)"
    return render("reg2reg", search=s.name, top=TOP, title=f"A = {s.a}, {s.criterion}", verilog=CASE.name,
                  netlist=netlist_kind, clock_slew_ns=_f(CLOCK_SLEW), clock_ramp_ns=f"{r:.6g}", load_pf=_f(LOAD_PF),
                  xname=xname, x_fail=_f(s.x_fail), x_pass=_f(s.x_pass), rounds=s.rounds, tol=_f(TOL_PS),
                  criterion=crit, tstep=f"{TSTEP_PS:g}p", corner=pvt.corner, vdd=_f(vdd), temp=_f(pvt.temp),
                  models=kit.model_line(pvt.corner), subckts="\n".join(subs[c] for c in cells),
                  sources="\n".join(src), instances="\n".join(lines), control="\n".join(C))


def path_nets(insts: list[Inst]) -> list[str]:
    """The nets from the launch flop's Q to the capture flop's D, in order (single-fan-in chain)."""
    cap = next(i for i in insts if i.name == CAPTURE)
    launch_q = next(i for i in insts if i.name == LAUNCH).conns["Q"]
    nets, net = [], cap.conns["D"]
    while net != launch_q:
        drv = [i for i in insts if i.name not in (LAUNCH, CAPTURE, HOLD) and net in
               [n for p, n in i.conns.items() if p in ("Y", "X", "Z")]]
        if len(drv) != 1:
            raise TTWError(f"{CASE}: net {net} has {len(drv)} drivers on the path to {CAPTURE}/D")
        nets.append(net)
        ins = [n for p, n in drv[0].conns.items() if p not in ("Y", "X", "Z") and n != TIE1]
        if len(ins) != 1:
            raise TTWError(f"{CASE}: instance {drv[0].name} has {len(ins)} path inputs")
        net = ins[0]
    return [launch_q] + nets[::-1]


def _edge_s(t50: float, r: float, v0: float, v1: float):
    return [(t50 - r / 2, v0), (t50 + r / 2, v1)]


def spice(kit: Kit, pvt: PVT, insts, outs, netlists: dict, functions: dict, netlist_kind: str,
          n_jobs=None, cache=None, capture: bool = True) -> list[dict]:
    """Run the searches; per search {search, kind, a, criterion, x ns, bracket_ps, d_ref, d_final, pushout}."""
    th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
    ss = searches(insts, functions, capture)
    jobs = [Job(f"{pvt.name}__reg2reg_{s.name}", spice_deck(kit, pvt, th, insts, outs, netlists, s, netlist_kind))
            for s in ss]
    rows = []
    for s, j, r in zip(ss, jobs, run_jobs(jobs, n_jobs=n_jobs, cache=cache, label="reg2reg")):
        m = r["meas"]
        deck = j.name
        if m["rsfail"] != 0:
            raise RunError(f"{deck}: the violating end x = {s.x_fail:g} ns passes: no bracket")
        if m["rsok"] == 0:
            raise RunError(f"{deck}: the answer x = {m['rsx']:g} ns fails when re-run")
        d_ref, d_fin = m["rsref"] * 1e9, m["rsdf"] * 1e9
        if not d_ref > 0:
            raise RunError(f"{deck}: reference clock-to-Q {d_ref:.4g} ns is not positive")
        if s.x_pass == m["rsx"]:
            raise RunError(f"{deck}: the bisection never left the generous end x = {s.x_pass:g} ns")
        rows.append({"search": s.name, "kind": s.kind, "a": s.a, "criterion": s.criterion, "qdir": s.qdir,
                     "x": m["rsx"], "bracket_ps": abs(m["rsx"] - m["rsxf"]) * 1e3, "d_ref": d_ref,
                     "d_final": d_fin, "pushout": d_fin / d_ref - 1,
                     "arrivals": ({n: m[f"rsn_{n}".lower()] * 1e9 for n in path_nets(insts)}
                                  if s.kind == "setup" else {})})
    return rows


def functions_of(liberty: Path) -> dict:
    """{cell: {output pin: function}} of our merged Liberty (the functions derived by simulation)."""
    out = {}
    for c in read_library(liberty).cells:
        out[c.name] = {p.name: p.function for p in c.pins.values() if p.direction == "output" and p.function}
    return out


# ------------------------------------------------------------------------------------------ stage study
def stage_deck(kit: Kit, pvt: PVT, th: Thresholds, insts: list[Inst], netlists: dict, pins: dict, inst: Inst,
               in_pin: str) -> str:
    """One path stage alone, in two copies side by side, driven by a linear ramp of the slew OpenSTA gives
    its input pin: copy 'c' loads its output with OpenSTA's net capacitance (what the Liberty table
    assumes), copy 'g' with the real fanout instances, each of those loaded in turn with OpenSTA's
    capacitance of its own output net (flops: clock held low). d_c / d_g: 50 % in to 50 % out."""
    vdd = pvt.vdd
    half = th.out_rise * vdd
    ip = pins[f"{inst.name}/{in_pin}"]
    out_pin = next(p for p in inst.conns if p in ("Y", "X", "Q"))
    op = pins[f"{inst.name}/{out_pin}"]
    net = inst.conns[out_pin]
    r = th.ramp(ip["slew"])
    v0, v1 = (0.0, vdd) if ip["edge"] == "rise" else (vdd, 0.0)
    cells = {inst.cell}
    lines = [f"Vin a 0 pwl(0 {_f(v0)} 0.5n {_f(v0)} {_f(0.5 + r)}n {_f(v1)} 5n {_f(v1)})"]

    def place(i: Inst, tag: str, conn_over: dict):
        pins_ = (netlists.get(i.cell) or kit.cell_subckt(i.cell)).strip().splitlines()[0].split()[2:]
        conn = {p: ("vdd" if n == TIE1 else f"{tag}_{n}") for p, n in i.conns.items()}
        conn.update(conn_over)
        return instance(i.cell, pins_, conn, f"{i.name}_{tag}")
    for tag in ("c", "g"):
        lines.append(place(inst, tag, {in_pin: "a", out_pin: f"{tag}_out"}))
    lines.append(f"Cc c_out 0 {_f(op['cap'])}p")
    for f in insts:
        for p, n in f.conns.items():
            if n == net and f is not inst and p not in ("Y", "X", "Q"):
                cells.add(f.cell)
                over = {p: "g_out"}
                if f.cell.endswith("dfxtp_1"):
                    over.update({"CLK": "0", "D": "g_out"})
                fo = next(q for q in f.conns if q in ("Y", "X", "Q"))
                cap = pins.get(f"{f.name}/{fo}", {}).get("cap") or LOAD_PF
                lines.append(place(f, "g", over))
                lines.append(f"C{f.name}_g g_{f.conns[fo]} 0 {_f(cap)}p")
    oe = op["edge"]
    subs = "\n".join((netlists.get(c) or kit.cell_subckt(c)).strip() for c in sorted(cells))
    ie = ip["edge"]
    return "\n".join([f"* ttw: stage study {inst.name} ({inst.cell} {in_pin} {ie} -> {out_pin} {oe}), "
                      f"input slew {ip['slew']:g} ns, net cap {op['cap']:g} pF vs the real fanout",
                      kit.model_line(pvt.corner), f".temp {_f(pvt.temp)}", subs, f"Vvdd vdd 0 {_f(vdd)}",
                      *lines, ".option reltol=3e-5 trtol=1", f".tran {TSTEP_PS:g}p 4n",
                      f".measure tran d_c trig v(a) val={_f(half)} {ie}=1 targ v(c_out) val={_f(half)} {oe}=1",
                      f".measure tran d_g trig v(a) val={_f(half)} {ie}=1 targ v(g_out) val={_f(half)} {oe}=1",
                      ".end", ""])


def stage_study(kit: Kit, pvt: PVT, insts: list[Inst], netlists: dict, sta_res: dict, edge: str,
                n_jobs=None) -> list[dict]:
    """Per combinational stage of the setup path with data `edge` at the capture D: OpenSTA's stage delay,
    the stage alone in ngspice with the ramp OpenSTA assumed into OpenSTA's net cap (d_c: the table
    check) and into the real fanout gates (d_g: the pin-capacitance model)."""
    th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
    pins, pts = sta_res[("pins", "setup", edge)], sta_res[("points", "setup", edge)]
    jobs, meta = [], []
    for i in insts:
        if i.name in (LAUNCH, CAPTURE, HOLD):
            continue
        ip = next((p for p in i.conns if f"{i.name}/{p}" in pins and p not in ("Y", "X", "Q")), None)
        if ip is None:
            continue
        op = next(p for p in i.conns if p in ("Y", "X", "Q"))
        jobs.append(Job(f"{pvt.name}__reg2reg_stage_{i.name}_{edge}",
                        stage_deck(kit, pvt, th, insts, netlists, pins, i, ip)))
        meta.append((i, ip, pts[f"{i.name}/{op}"] - pts[f"{i.name}/{ip}"]))
    rows = []
    for (i, ip, d_sta), r in zip(meta, run_jobs(jobs, n_jobs=n_jobs, label="reg2reg stages")):
        rows.append({"inst": i.name, "cell": i.cell, "pin": ip, "sta_ns": d_sta,
                     "c_ns": r["meas"]["d_c"] * 1e9, "gate_ns": r["meas"]["d_g"] * 1e9})
    return rows
