"""Input pin capacitance by charge integration of the input source over a full ramp, rising and falling."""
from __future__ import annotations

from ..decks import pwl, render
from ..kit import Kit
from ..kit.grids import grid_for
from ..kit.netlist import instance
from ..kit.pvt import PVT, Thresholds
from ..run.pool import Job


def pincap_deck(kit: Kit, cell: str, pvt: PVT, th: Thresholds, sides: dict, out_loads: dict,
                slew_ns: float, subckt: str | None = None) -> str:
    """One instance per input pin; C = charge from the pin's source / VDD, rising and falling."""
    subckt = subckt or kit.cell_subckt(cell)
    pins = subckt.splitlines()[0].split()[2:]
    ramp = th.ramp(slew_ns)
    t1, hold = 0.1, 3.0
    t2 = t1 + ramp + hold
    tstop = t2 + ramp + hold
    inst, meas = [], []
    for p, side in sides.items():
        conn = {q: ("vdd" if b else "0") for q, b in side}
        conn[p] = f"in_{p}"
        conn.update({o: f"y_{p}_{o}" for o in out_loads})
        inst.append(instance(cell, pins, conn, f"p_{p}"))
        inst += [f"C_{p}_{o} y_{p}_{o} 0 {c:.6g}p" for o, c in out_loads.items()]
        inst.append(f"V_{p} in_{p} 0 " + pwl([(0, 0), (t1 * 1e-9, 0), ((t1 + ramp) * 1e-9, pvt.vdd),
                                              (t2 * 1e-9, pvt.vdd), ((t2 + ramp) * 1e-9, 0)]))
        meas.append(f".measure tran qr_{p} integ i(V_{p}) from={t1 - 0.01:.6g}n to={t2 - 0.01:.6g}n")
        meas.append(f".measure tran qf_{p} integ i(V_{p}) from={t2 - 0.01:.6g}n to={tstop:.6g}n")
    return render("cell_pincap", cell=cell, ramp_ns=f"{ramp:.6g}",
                  load_pf="/".join(f"{c:.6g}" for c in out_loads.values()), corner=pvt.corner,
                  vdd=pvt.vdd, temp=pvt.temp, models=kit.model_line(pvt.corner), subckt=subckt.strip(),
                  instances="\n".join(inst), tstep="10p", tstop=f"{tstop:.6g}n", measures="\n".join(meas))


def pincap_job(kit: Kit, pl, th: Thresholds) -> tuple[dict, Job]:
    sides = {}
    for p in pl.ins:
        cand = [st for st in pl.stims if st.related_pin == p]
        cand.sort(key=lambda st: st.tristate)  # prefer a combinational vector
        sides[p] = cand[0].side if cand else tuple((q, 0) for q in pl.ins if q != p)
    out_loads = {o: min(grid_for(pl.facts, o, pl.ins[0])[1]) for o in pl.outs}
    slew = sorted((pl.kit_grids or pl.grids).values())[0][0][2]  # third slew of the kit grid (~50 ps)
    return sides, Job(f"{pl.pvt.name}__{pl.cell}__pincap",
                      pincap_deck(kit, pl.cell, pl.pvt, th, sides, out_loads, slew, pl.subckt))
