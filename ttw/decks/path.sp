* ttw: timed path ${path} at the transistor level, with the wires of ${spef}
* (each wire: R between driver and load pin, C split half at each end, as written in the SPEF)
* input ramp: ${slew_ns} ns 20-80 % (full swing ${ramp_ns} ns); output load ${load_pf} pF
* corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckts}
Vvdd vdd 0 ${vdd}
Vin in 0 ${pwl}
${instances}
Cout out 0 ${load_pf}p
.option reltol=3e-5 trtol=1
.tran 10p ${tstop}
.measure tran d_rise trig v(in) val=${v50} rise=1 targ v(out) val=${v50} ${out_after_rise}=1
.measure tran d_fall trig v(in) val=${v50} fall=1 targ v(out) val=${v50} ${out_after_fall}=1
.end
