* ttw: NLDM arc ${cell} ${related_pin} -> ${pin} (${kind}), side inputs ${vector}
* input slews ${slews_ns} ns (${slew_lo}-${slew_hi} % of VDD, derate ${derate}): a linear ramp over the
* full swing lasting slew*derate/((hi-lo)/100); one instance per output load. Starting state (ttw.char.comb
* HOLD "dc"): each edge of the related pin is a transient of its own from the DC operating point of its
* initial input state, stopped once the outputs have settled (HOLD "settle" / "fixed", kept for studies:
* one transient per slew, the rise edge from DC, the fall edge after a fixed hold).
* corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckt}
${extra_models}
Vvdd vdd 0 ${vdd}
Vin in 0 ${pwl}
${instances}
* accuracy: measured against a 0.5 ps max-step run at default tolerances, reltol=3e-5 trtol=1 with a
* ${tstep} max step agrees within ~2 % (worst, smallest transitions) at a fraction of the cost
.option reltol=3e-5 trtol=1
.control
${runs}
.endc
.end
