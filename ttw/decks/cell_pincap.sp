* ttw: input pin capacitance of ${cell} by charge integration (no AC analysis)
* each input is ramped 0 -> VDD -> 0 (${ramp_ns} ns ramps) with its side inputs at a sensitising
* vector and every output loaded with ${load_pf} pF; C = (charge delivered by the pin's source) / VDD.
* corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckt}
Vvdd vdd 0 ${vdd}
${instances}
.tran ${tstep} ${tstop}
${measures}
.end
