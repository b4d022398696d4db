* ttw gate capacitance, cross-check by charge integration: the gate of a single device (drain, source,
* bulk at 0) ramped linearly from ${v0} V to ${v1} V in ${tramp} s by a voltage source; the charge the
* source delivers, Q(t) = -integral of i(Vg), gives C(Vgs) = dQ/dVgs.
* ${title}
* corner ${corner}, ${temp} C; polarity ${polarity}
${models}
.temp ${temp}
${dut}
Vg g 0 pwl(0 ${v0} ${t0} ${v0} ${t1} ${v1})
.option reltol=1e-6
.control
tran ${tstep} ${t1} 0 ${tmax}
wrdata gate_v.dat v(g) i(vg)
.endc
.end
