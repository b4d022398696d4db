* ttw: end-to-end power (issue 21), ${what}
* mapped netlist ${top} (${netlist}), transistor level from the kit's hd cell netlists
* corner ${corner}, VDD ${vdd} V, ${temp} C
* The circuit of ttw energy (ttw/decks/energy_tran.sp): each primary input driven by an hd inv_1 on its
* own supply (vdrv, same VDD) from an ideal PWL source holding the complement; each output loaded by an hd
* inv_1 on vdrv. Only the design's own supply Vvdd is integrated (q_vdd).
* Activity (the .control block): per net, the crossings of VDD/2 (tc_*) and the time above it (t1_*)
* inside the window, for the SAIF that OpenSTA reads (ttw.check.adder_power).
${models}
.temp ${temp}
${subckts}
Vvdd vdd 0 ${vdd}
Vdrv vdrv 0 ${vdd}
${sources}
${instances}
* gmin as ttw energy (ttw/char/energy.py GMIN)
.option gmin=${gmin}
* accuracy: ${accuracy}
.option reltol=${reltol}
.tran ${tstep} ${tstop} 0 ${tmax}
${measures}
.control
run
let n = length(time) - 1
let n2 = n - 1
let tm = time[1,$$&n]
let dt = time[1,$$&n] - time[0,$$&n2]
let w = (tm gt ${t0}) * (tm le ${t1})
${activity}
.endc
.end
