"""Energy per operation against VDD, and the minimum-energy supply, of a small ripple adder (issue 10).

    ttw energy [--netlist tests/cases/ripple4_fa.v] [--corners tt ff ss sf fs] [--temp 25] [-j 3]

The procedure of the reference (000_f2b29aad7fb58ee6 section 5, 002_c6c21adf0c3e124d section 3), with
the kit's hd cells instead of the model transistors:

0. Circuit. A structural Verilog netlist (ports a[n], b[n], cin -> s[n], cout; one hd cell per line)
   turned into a transistor-level deck from the kit's cell netlists (Kit.cell_subckt). Each primary
   input is driven by an hd inv_1 on a separate supply of the same VDD, each output loads an hd inv_1;
   only the adder's own supply is integrated (the reference drives the adder from ideal sources).
1. Step 1, per VDD: 0000 + 1111 + cin with cin 0 -> 1 (the carry rises through every bit: cout rises,
   the last sum bit falls) and back 1 -> 0 (the carry falls through every bit). Propagation time from
   cin's 50 % crossing to 90 % of the swing of the last sum bit and of cout (XfromY(U1.S, 0.9*VDD) of
   the reference; 10 % of VDD for a falling output), and to 50 % beside it; tprop = the latest of the
   four. (The reference times one direction; with real devices the carry-fall is the slower one at
   high VDD, and a hold sized from the rise alone left additions unfinished.) The window is a guess
   from VDD, retried 8x longer while an output has not crossed, then rerun with the measured tprop; a
   point that never crosses is a failed point, with the levels it reached.
2. Step 2, per VDD: N additions (ADDS) as a PWL sequence, each held HOLD_FACTOR x tprop; supply charge
   integrated over the N holds, E_total = VDD * integral(i_vdd dt), E_op = E_total / N. Every sum and
   cout are sampled at the end of each hold and checked against a + b + cin (logic threshold VDD/2):
   a wrong sum makes the point a failed point, never a value.
   Leakage: the same circuit held static in each of the N states (DC operating point per state, same
   devices and drivers): E_leak = VDD * sum_k I_k * hold / N; E_dyn = E_op - E_leak.
3. Sweep VDD (coarse grid, then REFINE points around the coarse minimum: denser near it) per corner
   at 25 C (kit naming tt_025C_...), and the minimum by a declared fit: a parabola in ln(E_op) against
   VDD through the FIT_POINTS passing points around the lowest sample (VDD order); its vertex is the
   minimum-energy supply and its value the minimum energy.
Variants (the reference's 5.5, frequency): --hold-factors 3 2 1.2 runs step 2 at other holds.
Output in OUT/energy/: energy_<top>_k<k>_<corner>_<T>C.csv per curve, energy_<top>.png (corners),
energy_<top>_<corner>_holds.png (hold variant), summary_<top>.md (tables; reports/energy.md quotes them).
"""
from __future__ import annotations

import csv
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..decks import pwl, render
from ..errors import RunError, TTWError
from ..kit import CORNERS, Kit
from ..kit.netlist import instance
from ..run.pool import Job, jobs_arg, run_jobs

NETLIST = Path(__file__).resolve().parents[2] / "tests" / "cases" / "ripple4_fa.v"
DRIVER = "sky130_fd_sc_hd__inv_1"   # input driver and output load cell
HOLD_FACTOR = 2.0                    # each addition is held HOLD_FACTOR x tprop (the reference's 2)
#: step 2's additions (a, b, cin), after the initial state INIT: all-ones, all-zeros, full ripples,
#: alternating patterns (the reference's 0xFF + 0xFF and 0x00 + 0x00 steps among them)
INIT = (0, 0, 0)
ADDS = [(15, 15, 1), (0, 0, 0), (0, 15, 1), (5, 10, 0), (10, 5, 1), (15, 0, 0), (9, 6, 1), (3, 12, 0)]
STEP1 = [(0, 15, 0), (0, 15, 1), (0, 15, 0)]   # cin 0 -> 1 -> 0: the carry rises, then falls, through every bit
STEP1_TRIES = 3
COARSE = [1.8, 1.5, 1.2, 1.0, 0.8, 0.7, 0.6, 0.5, 0.45, 0.4, 0.35, 0.3, 0.25, 0.2, 0.15]
REFINE = 5
FIT_POINTS = 5
RELTOL = 1e-4
#: ngspice's default gmin (1e-12 S per junction) made the adder's static supply current at tt 0.3 V
#: 11.6 pA; 1e-15 gives 0.67 pA, 1e-18 0.66 pA (measured with leak_deck): the default is ~94 % artefact
GMIN = 1e-15


# --------------------------------------------------------------------------------------------- netlist
@dataclass
class Adder:
    path: Path
    top: str
    width: int
    cells: list[tuple[str, str, dict]] = field(default_factory=list)   # (cell, instance, pin -> net)

    @property
    def inputs(self) -> list[str]:
        return [f"a_{i}" for i in range(self.width)] + [f"b_{i}" for i in range(self.width)] + ["cin"]

    @property
    def outputs(self) -> list[str]:
        return [f"s_{i}" for i in range(self.width)] + ["cout"]

    def levels(self, a: int, b: int, cin: int) -> dict[str, int]:
        """Logic value of every input and output net for one addition."""
        tot = a + b + cin
        v = {f"a_{i}": a >> i & 1 for i in range(self.width)}
        v.update({f"b_{i}": b >> i & 1 for i in range(self.width)})
        v["cin"] = cin
        v.update({f"s_{i}": tot >> i & 1 for i in range(self.width)})
        v["cout"] = tot >> self.width & 1
        return v


def _net(s: str) -> str:
    m = re.fullmatch(r"(\w+)\s*\[\s*(\d+)\s*\]", s.strip())
    return f"{m.group(1)}_{m.group(2)}" if m else s.strip()


def read_adder(path: Path, kit: Kit) -> Adder:
    """A structural Verilog adder: ports a[n-1:0], b[n-1:0], cin, s[n-1:0], cout; hd cells by name
    with named connections. Every cell and pin is checked against the kit's netlists."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise TTWError(f"{path}: cannot read ({e.strerror})") from None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    m = re.search(r"\bmodule\s+(\w+)", text)
    if not m:
        raise TTWError(f"{path}: no module")
    top = m.group(1)
    widths: dict[str, tuple[str, int]] = {}
    for kind, rng, names in re.findall(r"\b(input|output)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([\w\s,]+);", text):
        w = 1
        if rng:
            hi, lo = map(int, re.findall(r"\d+", rng))
            if lo != 0:
                raise TTWError(f"{path}: port range {rng} must end at 0")
            w = hi + 1
        for n in names.replace(",", " ").split():
            widths[n] = (kind, w)
    want = {"a": "input", "b": "input", "cin": "input", "s": "output", "cout": "output"}
    for n, k in want.items():
        if widths.get(n, ("", 0))[0] != k:
            raise TTWError(f"{path}: module {top} needs {k} port '{n}' (ports a, b, cin -> s, cout)")
    width = widths["a"][1]
    if widths["b"][1] != width or widths["s"][1] != width or widths["cin"][1] != 1 or widths["cout"][1] != 1:
        raise TTWError(f"{path}: a, b and s must have one width, cin and cout one bit")
    ad = Adder(path, top, width)
    for cell, inst, conns in re.findall(r"\b(sky130_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text):
        pins = kit.cell_pins(cell)  # KitError names the cell
        conn = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^)]*)\)", conns):
            if pin not in pins:
                raise TTWError(f"{path}: instance {inst}: pin {pin} not on {cell} (pins {' '.join(pins)})")
            conn[pin] = _net(net)
        ad.cells.append((cell, inst, conn))
    if not ad.cells:
        raise TTWError(f"{path}: no sky130 cell instance in module {top}")
    driven = {n for _, _, c in ad.cells for n in c.values()}
    for n in ad.inputs + ad.outputs:
        if n not in driven:
            raise TTWError(f"{path}: port bit {n} reaches no cell")
    return ad


# --------------------------------------------------------------------------------------------- decks
def _circuit(kit: Kit, ad: Adder, sources: dict[str, str]) -> dict:
    cells = sorted({c for c, _, _ in ad.cells} | {DRIVER})
    inst = []
    for cell, name, conn in ad.cells:
        inst.append(instance(cell, kit.cell_pins(cell), conn, name))
    dpins = kit.cell_pins(DRIVER)
    drv = {"VPWR": "vdrv", "VPB": "vdrv", "VGND": "0", "VNB": "0"}
    for n in ad.inputs:
        inst.append(instance(DRIVER, dpins, {"A": f"src_{n}", "Y": n, **drv}, f"drv_{n}"))
    for n in ad.outputs:
        inst.append(instance(DRIVER, dpins, {"A": n, "Y": f"ld_{n}", **drv}, f"ld_{n}"))
    src = [f"V{n} src_{n} 0 {sources[n]}" for n in ad.inputs]
    return dict(top=ad.top, netlist=ad.path.name, subckts="\n".join(kit.cell_subckt(c).strip() for c in cells),
                sources="\n".join(src), instances="\n".join(inst))


def _pwl_sources(ad: Adder, states, edges, ramp: float, vdd: float) -> dict[str, str]:
    """PWL per input source: the complement of each state's bit (the inv_1 driver inverts), state k
    from edges[k-1] (+ ramp) on."""
    out = {}
    for n in ad.inputs:
        lv = [vdd * (1 - ad.levels(*s)[n]) for s in states]
        pts = [(0.0, lv[0])]
        for k in range(1, len(states)):
            if lv[k] != lv[k - 1]:
                pts += [(edges[k - 1], lv[k - 1]), (edges[k - 1] + ramp, lv[k])]
        out[n] = pwl(pts) if len(pts) > 1 else f"dc {lv[0]:.6g}"
    return out


def _base(kit: Kit, corner: str, temp: float, vdd: float) -> dict:
    return dict(corner=corner, vdd=f"{vdd:.6g}", temp=f"{temp:g}", models=kit.model_line(corner),
                reltol=f"{RELTOL:g}", gmin=f"{GMIN:g}")


#: (VDD, tprop) of the fa_2 ripple at tt 25 C from probe runs of step 1 (this module, long windows):
#: only the starting guess of step 1's window, interpolated in log(tprop); never a result
GUESS = [(1.8, 7.1e-10), (0.8, 4.9e-8), (0.5, 1.0e-5), (0.4, 1.2e-4), (0.3, 1.5e-3), (0.2, 2e-2)]


def tprop_guess(vdd: float) -> float:
    """A first guess of tprop (s), to size step 1's first window (20 x the guess; retried 8x longer when
    an output has not crossed, then rerun with the measured tprop as the guess)."""
    xs = [g[0] for g in reversed(GUESS)]
    ys = [math.log(g[1]) for g in reversed(GUESS)]
    return float(math.exp(np.interp(vdd, xs, ys, left=ys[0] + (xs[0] - vdd) * 23, right=ys[-1])))


def step1_deck(kit: Kit, ad: Adder, corner: str, temp: float, vdd: float, tguess: float,
               diagnose: bool = False) -> str:
    """Step 1: the addition 0000 + 1111 + cin, cin 0 -> 1 (the carry rises through every bit) and back
    1 -> 0 (the carry falls through every bit), each held 20 x tguess. `diagnose`: only the levels at
    the end of each hold (measures that cannot fail), to say how a point that did not cross failed."""
    ramp = tguess / 50
    t0 = 2 * ramp
    t1 = t0 + 20 * tguess
    tstop = t1 + 20 * tguess
    src = _pwl_sources(ad, STEP1, [t0, t1], ramp, vdd)
    last = f"s_{ad.width - 1}"
    v50, v90, v10 = (f"{x * vdd:.6g}" for x in (0.5, 0.9, 0.1))
    meas = []
    # (name, cin edge, output, output edge, 90 % level, after)
    for nm, ce, o, oe, lv, td in (("cout_r", "rise", "cout", "rise", v90, 0), ("s_f", "rise", last, "fall", v10, 0),
                                  ("cout_f", "fall", "cout", "fall", v10, t1), ("s_r", "fall", last, "rise", v90, t1)):
        for pc, val in (("50", v50), ("90", lv)):
            meas.append(f".measure tran tp{pc}_{nm} trig v(cin) val={v50} {ce}=1 targ v({o}) val={val} {oe}=1"
                        + (f" td={td:.6g}" if td else ""))
    if diagnose:
        meas = [f".measure tran {w}_cin find v(cin) at={t:.6g}" for w, t in (("mid", t1), ("end", 0.999 * tstop))]
    meas += [f".measure tran {w}_{o} find v({o}) at={t:.6g}" for w, t in (("mid", t1), ("end", 0.999 * tstop))
             for o in ad.outputs]
    return render("energy_tran", what=("diagnosis of " if diagnose else "") +
                  f"step 1: {STEP1[0]} -> {STEP1[1]} -> {STEP1[2]}, each held {20 * tguess:.4g} s",
                  accuracy="tprop only (90 % / 50 % crossings); max step = hold / 1000",
                  tstep=f"{tstop / 2000:.4g}", tstop=f"{tstop:.6g}", tmax=f"{tstop / 2000:.4g}",
                  measures="\n".join(meas), **_circuit(kit, ad, src), **_base(kit, corner, temp, vdd))


def ops_times(hold: float, n: int) -> tuple[float, list[float], float]:
    ramp = hold / 100
    t0 = 2 * ramp
    return t0, [t0 + k * hold for k in range(n)], ramp


def ops_deck(kit: Kit, ad: Adder, corner: str, temp: float, vdd: float, hold: float, adds=ADDS) -> str:
    t0, edges, ramp = ops_times(hold, len(adds))
    tend = t0 + len(adds) * hold
    src = _pwl_sources(ad, [INIT, *adds], edges, ramp, vdd)
    meas = [f".measure tran q_vdd integ i(vvdd) from={t0:.6g} to={tend:.6g}"]
    for k in range(len(adds)):
        ts = edges[k + 1] if k + 1 < len(adds) else tend
        meas += [f".measure tran l{k}_{o} find v({o}) at={ts:.6g}" for o in ad.outputs]
    return render("energy_tran", what=f"step 2: {len(adds)} additions, each held {hold:.4g} s",
                  accuracy=f"reltol {RELTOL:g}, max step = hold / 200 (measured against reltol 1e-5 and "
                           "hold / 1000: see reports/energy.md)",
                  tstep=f"{hold / 200:.4g}", tstop=f"{tend + ramp:.6g}", tmax=f"{hold / 200:.4g}",
                  measures="\n".join(meas), **_circuit(kit, ad, src), **_base(kit, corner, temp, vdd))


def leak_deck(kit: Kit, ad: Adder, corner: str, temp: float, vdd: float, adds=ADDS) -> str:
    src = {n: f"dc {vdd * (1 - ad.levels(*adds[0])[n]):.6g}" for n in ad.inputs}
    runs = []
    for k, s in enumerate(adds):
        lv = ad.levels(*s)
        runs += [f"alter v{n} dc = {vdd * (1 - lv[n]):.6g}" for n in ad.inputs]
        runs += ["op", f"wrdata il{k}.dat i(vvdd)"]
    return render("energy_leak", runs="\n".join(runs), **_circuit(kit, ad, src), **_base(kit, corner, temp, vdd))


# --------------------------------------------------------------------------------------------- runs
def _one(job: Job, cache_root: str | None):
    from ..run.cache import Cache
    try:
        return run_jobs([job], n_jobs=1, cache=Cache(Path(cache_root)) if cache_root else None,
                        progress=False)[0], None
    except TTWError as e:
        return None, str(e)


def run_each(jobs: list[Job], n_jobs: int = 3, label: str = "energy", cache=None) -> list[tuple]:
    """(result, None) or (None, error) per job: each job through ttw.run.pool.run_jobs (cache, runner),
    up to n_jobs at once, so that a failed point is reported as failed while the others finish."""
    from joblib import Parallel, delayed
    t0 = time.time()
    root = str(cache.root) if cache else None
    out = []
    gen = Parallel(n_jobs=n_jobs, return_as="generator")(delayed(_one)(j, root) for j in jobs)
    for i, r in enumerate(gen, 1):
        out.append(r)
        print(f"[{label}] {i}/{len(jobs)} decks, {sum(e is not None for _, e in out)} failed, "
              f"{time.time() - t0:.0f}s", file=sys.stderr, flush=True)
    return out


def _name(ad: Adder, corner: str, temp: float, vdd: float, what: str) -> str:
    return f"energy__{ad.top}__{corner}_{int(temp):03d}C_{vdd * 1000:04.0f}mV__{what}"


def step1_values(res: dict, ad: Adder, vdd: float) -> dict:
    """tprop (s) at 90 % and 50 %: the latest of the last sum bit and cout over both carry directions;
    the outputs at the end of each hold must be the sums."""
    m = res["meas"]
    bad = [f"{w}:{o}" for w, st in (("mid", STEP1[1]), ("end", STEP1[2])) for o in ad.outputs
           if (m[f"{w}_{o}"] > vdd / 2) != bool(ad.levels(*st)[o])]
    if bad:
        raise RunError(f"step 1 ends with wrong outputs {bad}")
    out = {f"tp{pc}_{nm}": m[f"tp{pc}_{nm}"] for pc in ("50", "90") for nm in ("cout_r", "s_f", "cout_f", "s_r")}
    out["tp90_c1"] = max(out["tp90_cout_r"], out["tp90_s_f"])     # cin 0 -> 1: the carry rises
    out["tp90_c0"] = max(out["tp90_cout_f"], out["tp90_s_r"])     # cin 1 -> 0: the carry falls
    out["tp90"] = max(out["tp90_c1"], out["tp90_c0"])
    out["tp50"] = max(out[f"tp50_{nm}"] for nm in ("cout_r", "s_f", "cout_f", "s_r"))
    return out


def logic_check(res: dict, ad: Adder, vdd: float, adds=ADDS) -> tuple[list[str], float]:
    """Wrong outputs (add k: net) at the end of each hold, and the worst margin: the smallest distance
    of a sampled output from VDD/2 on its correct side, as a fraction of VDD (negative: wrong)."""
    m = res["meas"]
    wrong, margin = [], 1.0
    for k, s in enumerate(adds):
        lv = ad.levels(*s)
        for o in ad.outputs:
            v = m[f"l{k}_{o}"] / vdd
            mg = (v - 0.5) if lv[o] else (0.5 - v)
            margin = min(margin, mg)
            if mg <= 0:
                wrong.append(f"add{k}({s[0]}+{s[1]}+{s[2]}):{o}={v * vdd:.3f}V")
    return wrong, margin


def leak_currents(res: dict, n: int, deck: str) -> list[float]:
    """Supply current (A, drawn from Vvdd: positive) of each static state, from the il<k>.dat files."""
    d = res["data"]
    miss = [f"il{k}.dat" for k in range(n) if f"il{k}.dat" not in d]
    if miss:
        raise RunError(f"{deck}: operating points not written: {', '.join(miss)}")
    return [-d[f"il{k}.dat"][0][-1] for k in range(n)]


def sweep(kit: Kit, ad: Adder, corner: str, temp: float, vdds: list[float], hold_factors=(HOLD_FACTOR,),
          n_jobs: int = 3, cache=None) -> list[dict]:
    """Rows per (VDD, hold factor): vdd, status ('ok' or why it failed), tp50, tp90 (s), e_op, e_dyn,
    e_leak (J), logic margin. A failed point has no energy."""
    rows = {v: {"corner": corner, "temp": temp, "vdd": v, "status": "ok"} for v in vdds}
    # step 1: a window from the guess, 8x longer while an output has not crossed; then once more with
    # the measured tprop as the guess, so every point has the same relative resolution (window 20 x tprop,
    # input ramp tprop / 50) whatever the first guess was
    todo = {v: (tprop_guess(v), False) for v in vdds}
    failed = []
    for attempt in range(STEP1_TRIES + 1):
        if not todo:
            break
        vs = list(todo)
        jobs = [Job(_name(ad, corner, temp, v, "step1"), step1_deck(kit, ad, corner, temp, v, todo[v][0]))
                for v in vs]
        nxt = {}
        for v, j, (res, err) in zip(vs, jobs, run_each(jobs, n_jobs, f"{corner} step 1", cache)):
            g, final = todo[v]
            if err is None:
                try:
                    vals = step1_values(res, ad, v)
                except RunError as e:
                    rows[v]["status"] = f"step 1 failed: {j.name}: {e}"
                    continue
                if final:
                    rows[v].update(vals)
                else:
                    nxt[v] = (float(f"{vals['tp90']:.3g}"), True)
            elif "failed .measure" in err and not final and attempt + 1 < STEP1_TRIES:
                nxt[v] = (g * 8, False)
            else:
                rows[v]["status"] = f"step 1 failed (window {20 * g:.3g} s): {err}"
                failed.append((v, g))
        todo = nxt
    if failed:  # how did they fail: the levels at the window's end, as % of VDD
        jobs = [Job(_name(ad, corner, temp, v, "step1_diag"), step1_deck(kit, ad, corner, temp, v, g, True))
                for v, g in failed]
        for (v, g), (res, err) in zip(failed, run_each(jobs, n_jobs, f"{corner} step 1 diagnosis", cache)):
            if err is None:
                lv = "; ".join(f"{w}: " + " ".join(f"{o} {100 * res['meas'][f'{w}_{o}'] / v:.0f}%"
                                                  for o in ["cin", *ad.outputs]) for w in ("mid", "end"))
                exp = "; ".join(f"{w}: " + " ".join(f"{o} {100 * ad.levels(*st)[o]}%" for o in ["cin", *ad.outputs])
                                for w, st in (("mid", STEP1[1]), ("end", STEP1[2])))
                rows[v]["status"] = (f"step 1 failed: no 90 % crossing within {20 * g:.3g} s; levels at the end of "
                                     f"each hold: {lv} (expected {exp}) | {rows[v]['status']}")
    # step 2 and the leakage, per hold factor
    out = []
    ok = [v for v in vdds if rows[v]["status"] == "ok"]
    jobs, keys = [], []
    for f in hold_factors:
        for v in ok:
            hold = f * rows[v]["tp90"]
            jobs.append(Job(_name(ad, corner, temp, v, f"ops_k{f:g}"), ops_deck(kit, ad, corner, temp, v, hold)))
            keys.append((v, f, "ops"))
    for v in ok:
        jobs.append(Job(_name(ad, corner, temp, v, "leak"), leak_deck(kit, ad, corner, temp, v)))
        keys.append((v, None, "leak"))
    res = dict(zip(keys, zip(jobs, run_each(jobs, n_jobs, f"{corner} step 2", cache))))
    for f in hold_factors:
        for v in vdds:
            r = dict(rows[v], hold_factor=f)
            out.append(r)
            if r["status"] != "ok":
                continue
            hold = f * r["tp90"]
            r["hold"] = hold
            (jo, (ro, eo)), (jl, (rl, el)) = res[(v, f, "ops")], res[(v, None, "leak")]
            if eo or el:
                r["status"] = f"step 2 failed: {eo or el}"
                continue
            wrong, margin = logic_check(ro, ad, v)
            r["margin"] = margin
            if wrong:
                r["status"] = f"wrong sum: {' '.join(wrong[:4])}" + (f" (+{len(wrong) - 4})" if len(wrong) > 4 else "")
                continue
            n = len(ADDS)
            il = leak_currents(rl, n, jl.name)
            r["e_op"] = -ro["meas"]["q_vdd"] * v / n
            r["e_leak"] = v * sum(il) * hold / n
            r["e_dyn"] = r["e_op"] - r["e_leak"]
            r["i_leak_mean"] = sum(il) / n
    return out


# --------------------------------------------------------------------------------------------- fit
def fit_minimum(rows: list[dict], npts: int = FIT_POINTS) -> dict:
    """Minimum-energy supply by a parabola in ln(E_op) vs VDD through the npts passing points nearest
    (in the sorted VDD order) to the lowest sample. Raises TTWError when the vertex is not a minimum
    inside the fitted span (the minimum is not bracketed)."""
    pts = sorted((r["vdd"], r["e_op"]) for r in rows if r.get("e_op") is not None)
    if len(pts) < 3:
        raise TTWError(f"only {len(pts)} passing points: no fit")
    i = min(range(len(pts)), key=lambda k: pts[k][1])
    lo = max(0, min(i - npts // 2, len(pts) - npts))
    sel = pts[lo: lo + npts]
    x = np.array([p[0] for p in sel])
    y = np.log([p[1] for p in sel])
    c = np.polyfit(x, y, 2)
    resid = y - np.polyval(c, x)
    info = {"fit": f"ln(E_op) = c2 VDD^2 + c1 VDD + c0 through {len(sel)} points "
                   f"{x.min():.3f}-{x.max():.3f} V",
            "sample_vdd": pts[i][0], "sample_e": pts[i][1], "fit_lo": float(x.min()), "fit_hi": float(x.max()),
            "rms_resid": float(np.sqrt(np.mean(resid ** 2))), "npts": len(sel)}
    if c[0] <= 0:
        raise TTWError(f"fit near {pts[i][0]:.3f} V is not convex: no minimum ({info['fit']})")
    v = -c[1] / (2 * c[0])
    if not (x.min() <= v <= x.max()):
        raise TTWError(f"fitted minimum {v:.3f} V outside the fitted span {x.min():.3f}-{x.max():.3f} V "
                       "(not bracketed: extend the sweep)")
    info.update(vdd_min=float(v), e_min=float(math.exp(np.polyval(c, v))))
    return info


def refine_points(rows: list[dict], coarse: list[float], n: int = REFINE) -> list[float]:
    """n new VDDs around the coarse minimum: evenly inside the two coarse intervals beside it."""
    pts = sorted((r["vdd"], r["e_op"]) for r in rows if r.get("e_op") is not None)
    if len(pts) < 3:
        return []
    i = min(range(len(pts)), key=lambda k: pts[k][1])
    lo, hi = pts[max(i - 1, 0)][0], pts[min(i + 1, len(pts) - 1)][0]
    new = np.linspace(lo, hi, n + 2)[1:-1]
    return [round(float(v), 4) for v in new if all(abs(v - c) > 1e-3 for c in coarse)]


# --------------------------------------------------------------------------------------------- output
CSV_COLS = ["vdd", "status", "tp90_ns", "tp50_ns", "tp90_c1_ns", "tp90_c0_ns", "hold_ns", "e_op_fJ",
            "e_dyn_fJ", "e_leak_fJ", "i_leak_nA", "margin"]


def csv_row(r: dict) -> dict:
    def g(k, s):
        return f"{r[k] * s:.6g}" if r.get(k) is not None else ""
    return {"vdd": f"{r['vdd']:.4g}", "status": r["status"], "tp90_ns": g("tp90", 1e9), "tp50_ns": g("tp50", 1e9),
            "tp90_c1_ns": g("tp90_c1", 1e9), "tp90_c0_ns": g("tp90_c0", 1e9), "hold_ns": g("hold", 1e9),
            "e_op_fJ": g("e_op", 1e15), "e_dyn_fJ": g("e_dyn", 1e15), "e_leak_fJ": g("e_leak", 1e15),
            "i_leak_nA": g("i_leak_mean", 1e9), "margin": g("margin", 1)}


def write_csv(rows: list[dict], path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, CSV_COLS)
        w.writeheader()
        for r in sorted(rows, key=lambda r: -r["vdd"]):
            w.writerow(csv_row(r))
    return path


def plot(curves: dict, fits: dict, path: Path, title: str, zoom=(0.14, 0.62)) -> Path:
    """Three panels: E/op against VDD over the whole sweep (log), the region around the minimum (E_op
    solid, E_dyn dashed, E_leak dotted, fitted minimum *, failed points x on the axis), tprop (90 %)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax, axz, ax2) = plt.subplots(1, 3, figsize=(12, 3.6))
    ztop = 0.0
    for lab, rows in curves.items():
        ok = sorted((r["vdd"], r["e_op"] * 1e15, r["e_dyn"] * 1e15, r["e_leak"] * 1e15)
                    for r in rows if r.get("e_op") is not None)
        if not ok:
            continue
        x = [p[0] for p in ok]
        line, = ax.semilogy(x, [p[1] for p in ok], "o-", ms=2.5, lw=1, label=lab)
        col = line.get_color()
        zx = [p for p in ok if zoom[0] <= p[0] <= zoom[1]]
        axz.plot([p[0] for p in zx], [p[1] for p in zx], "o-", ms=2.5, lw=1, color=col, label=lab)
        axz.plot([p[0] for p in zx], [p[2] for p in zx], "--", lw=0.8, color=col)
        axz.plot([p[0] for p in zx], [p[3] for p in zx], ":", lw=0.8, color=col)
        ztop = max([ztop] + [p[1] for p in zx])
        fm = fits.get(lab)
        if fm and "vdd_min" in fm:
            for a in (ax, axz):
                a.plot([fm["vdd_min"]], [fm["e_min"] * 1e15], "*", ms=11, color=col, mec="k", mew=0.5)
        bad = [r["vdd"] for r in rows if r.get("e_op") is None and zoom[0] <= r["vdd"] <= zoom[1]]
        axz.plot(bad, [0.0] * len(bad), "x", color=col, ms=7, mew=1.5)
        t = sorted((r["vdd"], r["tp90"] * 1e9) for r in rows if r.get("tp90") is not None)
        ax2.semilogy([p[0] for p in t], [p[1] for p in t], "o-", ms=2.5, lw=1, color=col, label=lab)
    ax.set_title("E/op, whole sweep (* fitted minimum)", fontsize=8)
    ax.set_ylabel("energy per addition (fJ)")
    axz.set_title("near the minimum: E_op solid, E_dyn dashed, E_leak dotted, failed x", fontsize=8)
    axz.set_xlim(*zoom)
    axz.set_ylim(0, min(ztop, 16) * 1.05 if ztop else 1)
    axz.set_ylabel("fJ")
    ax2.set_title("tprop at 90 % of the swing (step 1)", fontsize=8)
    ax2.set_ylabel("tprop (ns)")
    for a in (ax, axz, ax2):
        a.set_xlabel("VDD (V)")
        a.grid(alpha=0.3, which="both")
        a.tick_params(labelsize=7)
    ax.legend(fontsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


# --------------------------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    p.description = (__doc__ or "").split("\n\n", 1)[1] if __doc__ else None
    p.formatter_class = __import__("argparse").RawDescriptionHelpFormatter
    p.add_argument("--netlist", type=Path, default=NETLIST, help="structural Verilog adder (default %(default)s)")
    p.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    p.add_argument("--temp", type=float, default=25.0, help="temperature, C (default 25: tt_025C_...)")
    p.add_argument("--vdd", nargs="+", type=float, default=None,
                   help=f"VDD points (default: {' '.join(map(str, COARSE))} then {REFINE} around the minimum)")
    p.add_argument("--no-refine", action="store_true", help="no extra points around the coarse minimum")
    p.add_argument("--hold-factors", nargs="+", type=float, default=[HOLD_FACTOR],
                   help="step 2 hold = factor x tprop; several = the reference's frequency variant (5.5)")
    p.add_argument("--variant-corners", nargs="+", default=["tt"], choices=CORNERS,
                   help="corners at which hold factors other than the first are run (default tt)")
    p.add_argument("--out", type=Path, default=Path("out"), help="CSV / PNG / report under OUT/energy/")
    p.add_argument("-j", "--jobs", type=jobs_arg, default=3, help="ngspice processes (default 3)")
    p.add_argument("--pdk-root", default=None)


def run(args) -> int:
    kit = Kit.sky130(args.pdk_root)
    ad = read_adder(args.netlist, kit)
    vdds = sorted(set(args.vdd or COARSE), reverse=True)
    out = args.out / "energy"
    results: dict[tuple[str, float], list[dict]] = {}
    fits: dict[tuple[str, float], dict] = {}
    t0 = time.time()
    for corner in args.corners:
        hfs = [args.hold_factors[0]] + ([f for f in args.hold_factors[1:]] if corner in args.variant_corners else [])
        rows = sweep(kit, ad, corner, args.temp, vdds, hfs, n_jobs=args.jobs)
        if not args.no_refine and args.vdd is None:
            extra = refine_points([r for r in rows if r["hold_factor"] == hfs[0]], vdds)
            if extra:
                print(f"[{corner}] refining around the minimum: {' '.join(f'{v:g}' for v in extra)} V", file=sys.stderr)
                rows += sweep(kit, ad, corner, args.temp, extra, hfs, n_jobs=args.jobs)
        for f in hfs:
            sub = [r for r in rows if r["hold_factor"] == f]
            results[(corner, f)] = sub
            try:
                fits[(corner, f)] = fit_minimum(sub)
            except TTWError as e:
                fits[(corner, f)] = {"error": str(e)}
            write_csv(sub, out / f"energy_{ad.top}_k{f:g}_{corner}_{int(args.temp):03d}C.csv")
    wall = time.time() - t0
    print(f"{'corner':6s} {'k':>4s} {'VDDmin (V)':>10s} {'Emin (fJ)':>10s}  lowest sample   failed points")
    for (c, f), rows in results.items():
        fm = fits[(c, f)]
        bad = [f"{r['vdd']:g}" for r in rows if r["status"] != "ok"]
        if "vdd_min" in fm:
            print(f"{c:6s} {f:4g} {fm['vdd_min']:10.3f} {fm['e_min'] * 1e15:10.3f}  "
                  f"{fm['sample_vdd']:.3f} V {fm['sample_e'] * 1e15:.3f} fJ  {' '.join(bad) or '-'}")
        else:
            print(f"{c:6s} {f:4g}  no minimum: {fm['error']}  failed: {' '.join(bad) or '-'}")
    base = {c: results[(c, f)] for (c, f) in results if f == args.hold_factors[0]}
    png = plot(base, {c: fits[(c, args.hold_factors[0])] for c in base}, out / f"energy_{ad.top}.png",
               f"{ad.top}: energy per addition vs VDD, {args.temp:g} C, hold {args.hold_factors[0]:g} x tprop")
    pngs = [png]
    for c in args.variant_corners:
        if c in args.corners and len(args.hold_factors) > 1:
            cur = {f"k={f:g}": results[(c, f)] for f in args.hold_factors}
            pngs.append(plot(cur, {f"k={f:g}": fits[(c, f)] for f in args.hold_factors},
                             out / f"energy_{ad.top}_{c}_holds.png",
                             f"{ad.top} at {c}: hold k x tprop (the reference's frequency variant)"))
    (out / f"summary_{ad.top}.md").write_text(summary_md(ad, results, fits, wall, pngs))
    print(f"written: {out}/ (CSV per corner, {', '.join(p.name for p in pngs)}, summary_{ad.top}.md); "
          f"{wall:.0f} s", file=sys.stderr)
    return 0


def summary_md(ad: Adder, results: dict, fits: dict, wall: float, pngs) -> str:
    L = [f"# {ad.top} ({ad.path.name}): energy per operation, generated by `ttw energy` ({wall:.0f} s)", "",
         "| corner | hold k | VDD_min (V) | E_min (fJ) | lowest sample | fit | rms resid ln E | failed points |",
         "|---|---|---|---|---|---|---|---|"]
    for (c, f), rows in results.items():
        fm = fits[(c, f)]
        bad = "; ".join(f"{r['vdd']:g} V: {r['status'][:80]}" for r in rows if r["status"] != "ok") or "-"
        if "vdd_min" in fm:
            L.append(f"| {c} | {f:g} | {fm['vdd_min']:.3f} | {fm['e_min'] * 1e15:.3f} | {fm['sample_vdd']:.3f} V "
                     f"{fm['sample_e'] * 1e15:.3f} fJ | {fm['npts']} pts {fm['fit_lo']:.3f}-{fm['fit_hi']:.3f} V | "
                     f"{fm['rms_resid']:.4f} | {bad} |")
        else:
            L.append(f"| {c} | {f:g} | - | - | - | {fm['error']} | - | {bad} |")
    L.append("")
    for (c, f), rows in results.items():
        L += [f"## {c}, hold {f:g} x tprop", "", "| VDD | tprop90 (ns) | tprop50 (ns) | E_op (fJ) | E_dyn (fJ) | "
              "E_leak (fJ) | margin | status |", "|---|---|---|---|---|---|---|---|"]
        for r in sorted(rows, key=lambda r: -r["vdd"]):
            s = csv_row(r)
            L.append(f"| {s['vdd']} | {s['tp90_ns']} | {s['tp50_ns']} | {s['e_op_fJ']} | {s['e_dyn_fJ']} | "
                     f"{s['e_leak_fJ']} | {s['margin']} | {r['status'][:100]} |")
        L.append("")
    return "\n".join(L) + "\n"
