import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ana import *
files = ['out/exp_sky130A_R.pkl','out/exp_ihp-sg13g2_R.pkl','out/exp_sky130A_R2.pkl','out/exp_ihp-sg13g2_R2.pkl',
         'out/exp_sky130A_cell.pkl','out/exp_ihp-sg13g2_cell.pkl','out/exp_sky130A_C.pkl','out/exp_ihp-sg13g2_C.pkl']
out, refs = load(files)
b = tables(out, refs, 'R0', 'pin', 0.05); a = tables(out, refs, 'R2k', 'src', 0.08)
nm = lambda c: c.replace('sky130_fd_sc_hd__', '')
L = ["| cell | pin | table | before median \\|err\\| | after median \\|err\\| | after worst \\|err\\| | ours after, ps per slew | kit ps per slew (median over loads) |",
     "|---|---|---|---|---|---|---|---|"]
for k in sorted(a, key=lambda k: (k[0].startswith('sg13g2'), k)):
    f = lambda m: f"{100*m:.1f} %" + (" **over**" if m > KIT_BAR else "")
    L.append(f"| {nm(k[0])} | {k[2]} | {k[3]} | {f(b[k]['median'])} | {f(a[k]['median'])} | {100*a[k]['worst']:.1f} % | {a[k]['ours']} | {a[k]['kit']} |")
print("\n".join(L))
print()
# variants summary: best fraction per driver/start, on both kits and per kit
drvs = ['R0','R250','R500','R1k','R1k5','R2k','R2k5','R3k','R4k','R8k','R2k_c75','R2k_c50','R0_c75','buf1','inv1','buf2','inv2','buf4']
desc = {'R0':'ideal ramp (0 Ohm)','R2k_c75':'2 kOhm, clamp 0.75 VDD from the driven rail','R2k_c50':'2 kOhm, clamp 0.5 VDD','R0_c75':'ideal ramp, clamp 0.75 VDD',
        'buf1':'kit buf_1','inv1':'kit inv_1','buf2':'kit buf_2','inv2':'kit inv_2','buf4':'kit buf_4'}
L = ["| enable driver | delay from | best fraction | within bar (of 35) | sky130 (of 26) | sg13g2 (of 9) | median of medians | worst table |", "|---|---|---|---|---|---|---|---|"]
for d in drvs:
    for st in ('src','pin'):
        best = None
        for f in FRACS:
            r = tables(out, refs, d, st, f)
            if len(r) != 35: continue
            ok, n, mm, w = summary(r)
            if best is None or (ok, -mm) > (best[0], -best[2]): best = (ok, f, mm, w, r)
        if best is None: continue
        ok, f, mm, w, r = best
        if d == 'R0' and st == 'pin': continue
        s1 = sum(v['median'] <= KIT_BAR for k, v in r.items() if not k[0].startswith('sg13g2'))
        s2 = sum(v['median'] <= KIT_BAR for k, v in r.items() if k[0].startswith('sg13g2'))
        dn = desc.get(d, d.replace('R','').replace('k5','.5k').replace('k',' kOhm') if d[0]=='R' else d)
        if d[0] == 'R' and d not in desc: dn = f"{dn} series" if 'kOhm' in dn else f"{dn} Ohm series"
        src = "ramp 50 %" if st == 'src' else "pin 50 %"
        if d in ('R0',): src = "pin = ramp 50 %"
        L.append(f"| {dn} | {src} | {100*f:g} % | {ok} | {s1} | {s2} | {100*mm:.1f} % | {nm(w[0][0][0])} {w[0][0][3]} {100*w[0][1]['median']:.1f} % |")
print("\n".join(L))
