* ttw device: inverter DC transfer curve (${what}), corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckts}
${xp}
${xn}
Vdd vdd 0 ${vdd}
Vin in 0 0
.control
dc vin 0 ${vdd} ${step}
wrdata vtc.dat v(out)
.endc
.end
