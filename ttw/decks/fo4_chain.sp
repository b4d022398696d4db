* ttw: FO4 chain of ${cell} (issue #5), after section 2 of the FO4 reference (figure 2 + its script):
*   Vin (ramp, ${slew_ns} ns 20-80 %) -> driver -> DUT -> 4 copies -> each of those -> 4 copies.
* The driver is a copy of the DUT loaded like it (the DUT + 3 dummies, each dummy driving 4 copies), so
* the DUT sees a realistic FO4 input edge; the DUT drives 4 copies, each loaded by 4 copies (the
* reference's {stdcap} capacitors replaced by real fan-out, so each load switches with its Miller cap).
* Measured on the DUT: 50 % in -> 50 % out (Liberty convention) and 50 % in -> 90 % of the output
* swing (the reference's XfromY(VOUT, 0.9*VDD)), for both output edges.
* corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckt}
Vvdd vdd 0 ${vdd}
Vin in 0 ${pwl}
${instances}
.option reltol=3e-5 trtol=1
.tran ${tstep} ${tstop}
* DUT output rises (its input a falls), then falls
.measure tran d50r trig v(a) val=${v50} fall=1 targ v(y) val=${v50} rise=1
.measure tran d90r trig v(a) val=${v50} fall=1 targ v(y) val=${v90} rise=1
.measure tran d50f trig v(a) val=${v50} rise=1 targ v(y) val=${v50} fall=1
.measure tran d90f trig v(a) val=${v50} rise=1 targ v(y) val=${v10} fall=1
* DUT input and output slews (20-80 %), and the settled levels before each edge reverses
.measure tran sina_f trig v(a) val=${v80} fall=1 targ v(a) val=${v20} fall=1
.measure tran sina_r trig v(a) val=${v20} rise=1 targ v(a) val=${v80} rise=1
.measure tran sy_r trig v(y) val=${v20} rise=1 targ v(y) val=${v80} rise=1
.measure tran sy_f trig v(y) val=${v80} fall=1 targ v(y) val=${v20} fall=1
.measure tran lev_hi find v(y) at=${t_hi}
.measure tran lev_lo find v(y) at=${t_lo}
.end
