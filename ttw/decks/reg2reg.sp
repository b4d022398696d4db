* ttw: register-to-register ${search} of ${top} (${title})
* Circuit: the netlist of ${verilog}, every cell instance on its ${netlist} netlist, no wires;
* an ideal clock ${clock_slew_ns} ns 20-80 % (full ramp ${clock_ramp_ns} ns) on every flop's CLK
* (the hold flop's own source is the same waveform shifted by the skew s); outputs loaded with ${load_pf} pF.
* Search variable x = ${xname}, bracket [${x_fail}, ${x_pass}] ns, ${rounds} rounds of bisection
* (final bracket <= ${tol} ps): a transient at the generous end (reference clock-to-Q d_ref of the
* observed flop), one at the violating end (must fail), the rounds, a final transient at the answer.
* pass <=> ${criterion}
* Results: echo lines NAME = VALUE (rsref, rsfail, rsx, rsxf, rsdf), seconds / ns.
* max step ${tstep}; corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckts}
Vvdd vdd 0 ${vdd}
${sources}
${instances}
.option reltol=3e-5 trtol=1
.control
${control}
.endc
.end
