* ttw gate capacitance, the first document's method (000_f2b29aad7fb58ee6 section 2, "Capacita di gate"):
* a constant current ${ig} A into the gate of a single device (drain, source, bulk at 0), held at
* ${v0} V by a switch that opens at ${t_open} s; C(Vgs) = I / (dVgs/dt), read back from the ramp.
* A second switch clamps the gate at ${vclamp} V once the ramp has passed ${vend} V (ends the run).
* ${title}
* corner ${corner}, ${temp} C; polarity ${polarity}
${models}
.temp ${temp}
${dut}
Vstart vs 0 ${v0}
S1 g vs ctl 0 shold
Vctl ctl 0 pwl(0 1 ${t_open} 1 ${t_open2} 0)
.model shold sw vt=0.5 vh=0 ron=1e-3 roff=1e15
Ig 0 g dc ${ig}
Vcl vc 0 ${vclamp}
S2 g vc ${clamp_ctl} sclamp
.model sclamp sw vt=${clamp_vt} vh=0 ron=1 roff=1e15
.option reltol=1e-6
.control
tran ${tstep} ${tstop} 0 ${tmax}
wrdata gate_i.dat v(g)
.endc
.end
