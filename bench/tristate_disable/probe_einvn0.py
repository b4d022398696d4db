import os
import sys, re
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from exp_disable import deck, tristate_cells
from ttw.char.comb import plan_cells, edges
from ttw.kit import Kit, libhdr
from ttw.kit.pvt import PVT, Thresholds, shipped_for
from ttw.run.runner import run_deck
import numpy as np
kit = Kit.open("sky130A"); pvt = PVT.parse(kit.ref_pvt); th = Thresholds.from_header(libhdr.header(shipped_for(kit, pvt)))
for cell, inode, xen, xa in (("sky130_fd_sc_hd__einvn_0", "a_215_369#", "X1", "X2"), ("sky130_fd_sc_hd__einvn_1", "a_204_297#", "X3", "X0")):
    pl, = plan_cells(kit, [cell], [pvt], n_jobs=1)
    for st in pl.stims:
        dis = [e for e in edges(st) if e[1] == "three_state_disable"]
        if not dis or dis[0][3] != "fall": continue
        (edge, _, _, rf), = dis
        d = deck(kit, pl, st, edge, "1", [0.01], th, ("R", 2000.0))
        # sense source on the enable PMOS's supply side
        sub = pl.subckt
        line = [l for l in sub.splitlines() if l.startswith(xen + " ")][0]
        toks = line.split(); assert toks[1] == "VPWR", line
        new = " ".join([toks[0], "vpx"] + toks[2:]) + "\nVsx VPWR vpx 0"
        d = d.replace(line, new)
        d = d.replace(".endc", f"let ien = abs(i(v.xdut.vsx))\nmeas tran ien0 find ien at=0.18n\nlet ithr2 = 0.08 * ien0\nmeas tran ten when ien=$&ithr2 fall=last td=0.1n\n"
                      f"meas tran vnode find v(xdut.{inode}) at=$&tf7_s0\n"
                      f"wrdata probe.dat v(src) v(in) iabs ien v(xdut.{inode})\n.endc")
        d = d.replace("tran 1p 1.71", "tran 1p 0.6")
        r = run_deck(d, "probe_" + cell.split("__")[1])
        m = r["meas"]
        print(cell, "ion %.3g A" % m["ion_s0"], "src50 %.1f ps" % (m["tsrc_s0"]*1e12), "I(out) 8%% at %.1f ps" % (m["tf7_s0"]*1e12),
              "I(enable PMOS) 8%% at %.1f ps" % (m["ten"]*1e12), "internal node then %.3f V" % m["vnode"])
        rows = np.array(r["data"]["probe.dat"])
        # columns: t v(src) t v(in) t iabs ...
        t = rows[:, 0]; vin = rows[:, 3]; iout = rows[:, 5]; ien = rows[:, 7]; vn = rows[:, 9]
        for tt in [0.2e-9 + x*1e-12 for x in (0, 5, 10, 15, 20, 30, 40, 50, 60, 80, 100)]:
            k = np.argmin(abs(t - tt))
            print(f"   t-200ps {1e12*(t[k]-0.2e-9):6.1f}  v(in) {vin[k]:.3f}  |I(out)| {1e6*iout[k]:7.2f} uA  I(enable pmos) {1e6*ien[k]:7.2f} uA  v(node) {vn[k]:.3f}")
