# FO4 chains and the corner x VDD matrix (issue #5)

> Measured in the previous release (2026-12-15 sessions): the kit's 7x7 grids, the former three_state_disable rule (10 % VDD move through a 10 kOhm pull, 5 ps step) and module paths before the package layout (`ttw/matrix.py` is now `ttw/flows/matrix.py`, `ttw/fo4.py` `ttw/char/fo4.py`). Not re-run this session; current figures for the seven cells at tt: reports/accuracy_tt.md, the disable rule: reports/tristate_disable.md.

Produced by `python3 -m ttw.matrix -j 4` (config `ttw/matrix.toml`; code `ttw/fo4.py`, `ttw/matrix.py`;
decks `ttw/decks/fo4_inv.sp`, `ttw/decks/fo4_chain.sp`; STA script `ttw/checks/fo4_sta.tcl`). The full
generated report with every point is `out/matrix/report/matrix.md` (not in git); this file summarises it.

## Set-up

**Inverters** (`ttw/decks/fo4_inv.sp`, pins as the kit's inv cells: A VGND VNB VPB VPWR Y). Every flavour
has the W of `sky130_fd_sc_hd__inv_1` (nfet 0.65 um, pfet 1.00 um) so that only the device flavour varies:
same footprint, same Wp/Wn as the hd cells, and inside every flavour's model range. L is each flavour's
minimum.

| cell | nfet | pfet | area written (estimate, no layout) |
|---|---|---|---|
| ttw_inv_svt | nfet_01v8 0.65/0.15 | pfet_01v8 1.00/0.15 | 3.7536 (inv_1) |
| ttw_inv_lvt | nfet_01v8_lvt 0.65/0.15 | pfet_01v8_lvt 1.00/**0.35** (model/DRC minimum) | 5.0048 (inv_1 + one site) |
| ttw_inv_hvt | nfet_01v8 0.65/0.15 | pfet_01v8_hvt 1.00/0.15 (= inv_1) | 3.7536 |
| ttw_inv_5v | nfet_g5v0d10v5 0.65/0.50 | pfet_g5v0d10v5 1.00/0.50 | 11.2608 (~3 inv_1) |

**Chain** (`fo4_chain.sp`, after section 2 of the reference, figure 2 and its script): ramp input (10 ps,
20-80 %, the grid's smallest slew) -> driver (a copy, loaded like the DUT: DUT + 3 dummies each driving 4)
-> **DUT** -> 4 copies -> each driving 4 copies (the reference's `{stdcap}` capacitors replaced by real
fan-out, so the loads switch with their Miller capacitance). 1 ps max step, reltol 3e-5.
Measured on the DUT, both output edges, FO4 = their mean:
* **50 %**: input 50 % -> output 50 % (Liberty convention);
* **90 %**: input 50 % -> output at 90 % of its swing (the reference's `XfromY(U1.VOUT, 0.9*VDD)`; for a
  falling output, 10 % of VDD).

**Liberty**: each flavour inverter through `ttw.cell.characterise(netlists=..., facts=...)` with facts from
`ttw.fo4.inv_facts`: pins A / Y, the kit inv_1's pg_pins and 7x7 index grids (grids only), the estimated
area. Same header, thresholds, NLDM tables and pin capacitances as the hd cells; operating_conditions /
nom_voltage / nom_temperature are the run's PVT (e.g. `tt_025C_5v00` for the 5 V flavour; its grids and
thresholds are those of the tt_025C_1v80 file).

**STA**: `ttw.fo4.chain_verilog` writes the same chain as Verilog; OpenSTA (`fo4_sta.tcl`) reads our
Liberty of that PVT, sets the input port slew to the SPICE ramp's 10 ps and runs `report_dcalc` on the DUT
arc (input slew computed through the driver, load = the 4 sinks' pin capacitances, no wires).
Error = STA / SPICE - 1.

## FO4 at tt, 25 C

| flavour | VDD | FO4 50 % (ps) | FO4 90 % (ps) | rise / fall 50 % (ps) | STA FO4 (ps) | STA err FO4 | err rise / fall |
|---|---|---|---|---|---|---|---|
| svt | 1.80 | **64.7** | **118.7** | 68.3 / 61.2 | 65.0 | +0.5 % | +2.7 / -2.0 % |
| lvt | 1.80 | **95.1** | **176.5** | 115.2 / 75.0 | 92.7 | -2.6 % | -8.8 / +7.1 % |
| hvt | 1.80 | **74.4** | **137.4** | 87.9 / 60.9 | 76.2 | +2.5 % | +0.4 / +5.4 % |
| 5v | 5.00 | **114.7** | **227.4** | 127.8 / 101.6 | 122.3 | +6.6 % | +4.4 / +9.5 % |

tt against VDD (50 % / 90 %, ps): svt 64.7/118.7, 78.9/141.5, 104.5/183.1, 160.1/271.3 at 1.8/1.6/1.4/1.2 V;
lvt 95.1/176.5, 109.1/198.1, 131.9/234.5, 171.4/297.0; hvt 74.4/137.4, 93.0/169.0, 130.5/233.5, 229.0/403.5;
5v 114.7/227.4, 132.6/260.2, 155.9/302.0 at 5.0/4.0/3.3 V.

![FO4 vs VDD](fo4_vdd.png)

**Flavour ordering: svt < hvt < lvt at 1.8 V**, not lvt < svt < hvt. hvt is slower than svt as expected
(same W/L, higher pfet Vt: rise 87.9 vs 68.3 ps, fall equal). lvt is the slowest because its pfet must be
L >= 0.35 um: at the hd W it is weaker **and** its gate is 2.3x longer, so each of the 4 loads is heavier
(fall edge too: 75.0 vs 61.2 ps). The low Vt wins back ground as VDD falls (at 1.2 V: svt 160 < lvt 171 <
hvt 229 ps). An lvt inverter faster than svt would need the pfet widened against its length; we kept the
issue's "hd-like W" and report the device as it is.

**STA vs SPICE** over all 117 chains with a Liberty file: FO4 |error| median 2.4 %, worst 7.1 %; per edge
worst 27 % (lvt at sf, rise -16 % / fall +27 %, which largely cancel in the FO4 mean). The per-edge error
grows with the inverter's asymmetry (lvt: weak pfet, sf: slow n / fast p): STA carries the driver's edge to
the DUT as a ramp slew (STA's DUT input slew 42 ps vs 37 ps measured at lvt sf 1.8 V), and the pin
capacitance is a full-swing charge average while the 50 % crossing sees the charge up to mid-swing. The 5 V
flavour's +6-7 % is the same effect (STA over-predicts both its input slew and its load).

## Corners and VDDs: orderings

FO4 at 1.8 V (ps) per corner, ff / fs / tt / sf / ss: svt 57.2 / 65.1 / 64.7 / 65.7 / 75.3; lvt 81.2 / 96.0 /
95.1 / 98.9 / 113.1; hvt 66.5 / 72.2 / 74.4 / 77.9 / 88.8; 5v (5.0 V) 106.9 / 115.4 / 114.7 / 114.2 / 123.6.

Sanity (`ttw.matrix.sanity`, every cell_rise / cell_fall point of every arc of every file, plus the FO4
chains): ff < tt < ss at equal VDD and temperature, and delay rising as VDD falls at equal corner and
temperature. 77 corner pairs and 229 adjacent-VDD pairs, 161,890 points: **0 errors**. Reported but not
errors: 48 arc tables whose only violations are slew-dominated points (the slower PVT's delay is below half
the input ramp: the output crosses 50 % before the input has finished, so the delay is the switching
threshold's offset from 50 %, which corners move either way; 1.5 ns slews, small loads, mostly lvt and 5v).
Not judged: three_state_disable tables (their value is the bench's 10 kohm pull RC). Two things the check
had to learn, found by this run: the kit's index grids differ between its PVT files (ss_n40C_1v28 has loads
up to 0.0137 pF where tt has 0.0458, slews up to 5 ns), so tables are compared at the (slew, load) points
both grids share, never at equal indices; and at the 25 C matrix the only "errors" were ebufn_4's
three_state_disable arcs, now excluded.

## Against the kit: medians for every shipped PVT

`ttw.compare.compare_kit` per shipped PVT (hd cells only; reports in
`out/matrix/report/compare/<pvt>/accuracy_<pvt>.md`, same format as tt). Median |ours/kit - 1| over all
relative points, signed median, and the median of the per-table medians by table type:

| PVT | cells | tables within 25 % | median \|err\| | signed | cell_rise | cell_fall | rise_tr | fall_tr |
|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 7 | 106/114 | 12.1 % | +1.9 % | 12.1 % | 12.6 % | 13.1 % | 9.4 % |
| ff_100C_1v95 | 7 | 105/114 | 12.4 % | -0.1 % | 12.9 % | 12.2 % | 13.2 % | 10.9 % |
| ff_n40C_1v56 | 7 | 109/114 | 10.6 % | +1.4 % | 9.2 % | 11.9 % | 12.8 % | 9.9 % |
| ff_n40C_1v65 | 7 | 109/114 | 10.7 % | +0.7 % | 9.7 % | 11.7 % | 12.1 % | 10.3 % |
| ff_n40C_1v76 | 7 | 109/114 | 10.9 % | -0.1 % | 10.2 % | 11.4 % | 12.8 % | 11.0 % |
| ff_n40C_1v95 | 7 | 107/114 | 11.5 % | -1.2 % | 11.4 % | 11.3 % | 12.8 % | 10.9 % |
| ss_100C_1v40 | 6 | 50/94 | 26.6 % | -26.5 % | 21.2 % | 34.6 % | 14.2 % | 31.5 % |
| ss_100C_1v60 | 7 | 57/114 | 25.8 % | -25.7 % | 22.7 % | 33.5 % | 17.6 % | 27.6 % |
| ss_n40C_1v28 | 3 | 27/50 | 28.9 % | -28.9 % | 20.3 % | 43.6 % | 7.1 % | 40.7 % |
| ss_n40C_1v35 | 3 | 26/50 | 25.4 % | -25.3 % | 19.5 % | 36.9 % | 8.5 % | 33.9 % |
| ss_n40C_1v40 | 4 | 34/66 | 24.9 % | -24.8 % | 19.0 % | 33.7 % | 11.3 % | 32.1 % |
| ss_n40C_1v44 | 6 | 53/94 | 25.0 % | -24.8 % | 18.6 % | 32.6 % | 14.5 % | 31.3 % |
| ss_n40C_1v60 | 7 | 71/114 | 23.3 % | -23.2 % | 18.1 % | 28.9 % | 16.6 % | 24.5 % |
| ss_n40C_1v76 | 7 | 66/114 | 24.8 % | -24.7 % | 22.1 % | 30.1 % | 20.5 % | 24.6 % |
| tt_025C_1v80 | 7 | 112/114 | 14.0 % | -13.6 % | 13.4 % | 17.0 % | 10.5 % | 13.4 % |
| tt_100C_1v80 | 7 | 110/114 | 14.6 % | -14.3 % | 13.4 % | 17.7 % | 11.5 % | 14.0 % |

ff agrees best (~11 %, no bias); tt is 14 % fast; **every ss point is ~25 % fast (signed median -23 to
-29 %), fall tables worst**. Our ss is the combined library's `ss` section on the plain (unextracted)
netlist; a uniform ~25 % offset at ss only, not at ff, points at the kit's ss libraries being characterised
with a slower model / extra derating than the combined `ss` section, rather than at the bench (the same
bench gives no bias at ff). Worth a look before these ss tables are trusted. Fewer cells at ss_n40C_1v28 ...
1v44 and ss_100C_1v40: the missing ones failed (below).

## Off-grid error per flavour

`ttw.compare.offgrid_points` / `offgrid_compare` on every flavour point (72 points each: 3 slew midpoints x
all load midpoints x 4 tables; PNG per flavour in `out/matrix/report/offgrid_<flavour>.png`, corners
stacked). Median |error| 0.1-2 % at every point; the worst relative errors (up to +258 %) are all at
direct delays within +-20 ps of zero (slew-dominated, large slew, small load), worst absolute error 23-42 ps
(at the 1.5 ns-slew end of the grid).

![off-grid svt](fo4_offgrid_svt.png) ![off-grid 5v](fo4_offgrid_5v.png)

## Run

Full matrix, one command (`python3 -m ttw.matrix -j 4`): 365 (cell, PVT) points = 7 hd cells x 35 PVTs
(5 corners x 4 VDDs at 25 C + 15 further shipped PVTs) + 3 flavours x 35 + the 5 V flavour x 15. Wall time
on this machine (8 cores, shared, 4 ngspice processes): **6,157 s = 1 h 43 min** (FO4 chains 252 s,
Liberty 5,823 s for 9,930 ngspice decks, STA 5 s, merge 6 s, sanity 6 s, kit comparison 26 s, off-grid
40 s). tt_025C_1v80 for the hd cells and 21 flavour points came from the result cache (earlier runs), so a
cold run is ~3 min longer. Progress: per-batch lines and the pool's counters; resume: a (cell, PVT) with a
Liberty file is skipped and every finished deck is cached (a rerun re-attempts only the failed points;
`--stages sanity compare report` redoes the checks alone in ~40 s).

**334 / 365 points written; 31 failed, all at low VDD / ss** (RunError naming the deck, reported, not
hidden): o311ai_1, nor3_2, mux2i_1, a2bb2o_1 and ttw_inv_hvt at tt/ff/fs/sf/ss 1.2 V, ss/sf 1.4 V and the
kit's ss_n40C_1v28 ... 1v44 and ss_100C_1v40 — "output y6 did not settle" or a transition measure out of
interval at the largest load. Cause: `ttw/cell.py` `_timing_plan` holds each input level for
`3*ramp + 4 ns + 60 ns/pF * max load`, calibrated at 1.8 V; weak pull-up stacks at low VDD need longer.
Checked: with the load term scaled by `max(1, (1.8/VDD)**4)` the hardest cases (o311ai_1 at ss_n40C_1v28,
mux2i_1 and ttw_inv_hvt at ss_025C_1v20, a2bb2o_1 at ss_n40C_1v35; smallest and largest slew of every
stimulus) all settle and measure. After that fix, rerunning the same command finishes the 31 points.
