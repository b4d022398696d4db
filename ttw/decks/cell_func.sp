* ttw: logic function of ${cell} by DC operating point over all input vectors
* one instance per vector; each output sees a 1 Meg pull to VDD/2 so that a high-impedance
* output reads mid-supply while a driven one stays at its rail.
* corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckt}
Vvdd vdd 0 ${vdd}
Vmid mid 0 ${vmid}
${instances}
.control
op
wrdata func.dat ${probes}
.endc
.end
