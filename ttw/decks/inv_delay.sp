* ttw: one inverter, one input ramp, delay and slew by .measure (foundation check deck)
* corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=${wp} l=0.15
Xn y a 0 0 sky130_fd_pr__nfet_01v8 w=${wn} l=0.15
Vdd vdd 0 ${vdd}
Va a 0 ${pwl}
Cl y 0 ${load}
.tran ${tstep} ${tstop}
.measure tran tpd_hl trig v(a) val=${v50} rise=1 targ v(y) val=${v50} fall=1
.measure tran tpd_lh trig v(a) val=${v50} fall=1 targ v(y) val=${v50} rise=1
.measure tran tf trig v(y) val=${v80} fall=1 targ v(y) val=${v20} fall=1
.measure tran tr trig v(y) val=${v20} rise=1 targ v(y) val=${v80} rise=1
.end
