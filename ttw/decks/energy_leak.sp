* ttw: static (leakage) supply current of the adder, one operating point per input state (issue 10)
* adder ${top} (${netlist}), transistor level from the kit's hd cell netlists
* corner ${corner}, VDD ${vdd} V, ${temp} C
* Same circuit as the energy transient (inv_1 drivers and loads on vdrv, adder on vdd); the sources are
* DC, altered to each state the transient holds; i(Vvdd) at each operating point -> il<k>.dat.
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
.control
${runs}
.endc
.end
