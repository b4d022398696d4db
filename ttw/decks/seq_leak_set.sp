* ttw: sets ${cell} into the state ${when} (Q = ${q}) for its leakage operating point (ttw.char.seqleak):
* ${story}; then the data pins to the state's levels and the asynchronous pins last.
* Every node of the cell is read at the end (nv_<k>); the DC deck of the state starts from them (.nodeset).
* Levels only: ngspice's default tolerances, ${tmax} max step. corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckt}
Vvdd vdd 0 ${vdd}
${sources}
${instance}
.control
tran 10p ${tstop} 0 ${tmax}
${reads}
.endc
.end
