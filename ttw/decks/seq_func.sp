* ttw: structure of ${cell} by simulation: one transient over every single-pin change of (${inputs})
* from every input state (an Eulerian walk, twice) and a seeded random walk; each output sampled just
* before each change and at the end, through a 100 k pull to VDD/2 (a high-impedance output reads
* mid-supply within the 3 ns step; a driven output moves < 5 %). corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckt}
Vvdd vdd 0 ${vdd}
Vmid mid 0 ${vmid}
${sources}
${instances}
* levels only: ngspice's default tolerances and a ${tmax} max step (ttw.char.seq.FUNC_TMAX_PS)
.control
tran ${tstep} ${tstop} 0 ${tmax}
${measures}
.endc
.end
