* ttw: energy per operation (issue 10), ${what}
* adder ${top} (${netlist}), transistor level from the kit's hd cell netlists
* corner ${corner}, VDD ${vdd} V, ${temp} C
* Each primary input is driven by an hd inv_1 on its own supply (vdrv, same VDD) from an ideal PWL source
* holding the complement, so the adder sees a real cell's edge; each output is loaded by an hd inv_1 on
* vdrv. Only the adder's own supply Vvdd is integrated: its internal nodes, its outputs and the load
* inverters' gates (the reference's ideal sources: the charge of the adder's input gates is the
* drivers', not the adder's).
${models}
.temp ${temp}
${subckts}
Vvdd vdd 0 ${vdd}
Vdrv vdrv 0 ${vdd}
${sources}
${instances}
* gmin: with ngspice's default 1e-12 S the adder's static supply current at tt 0.3 V was 11.6 pA,
* with 1e-15 0.67 pA, with 1e-18 0.66 pA: the default is ~94 % artefact (ttw/energy.py GMIN)
.option gmin=${gmin}
* accuracy: ${accuracy}
.option reltol=${reltol}
.tran ${tstep} ${tstop} 0 ${tmax}
${measures}
.end
