* ttw: transistor stacks in standby (issue 11), after section 4 of the first document (Vx, stacking
* factor X against VDD) and section 3.1 of the second: ${title}
* Every circuit hangs on its own 0 V ammeter from the swept supply node vdd, so that its supply
* current is read alone; the DC sweep is of VDD, ${vlo} to ${vhi} V in ${vstep} V steps.
* gmin / abstol / reltol / itl1 as in cell_leak.sp (the default gmin would draw VDD*1e-12 A through every junction).
* corner ${corner}, ${temp} C
${models}
.temp ${temp}
${subckts}
Vdd vdd 0 ${vhi}
${instances}
.option gmin=1e-18 abstol=1e-15 reltol=1e-6 itl1=1000
.control
dc vdd ${vlo} ${vhi} ${vstep}
wrdata stack.dat ${probes}
.endc
.end
