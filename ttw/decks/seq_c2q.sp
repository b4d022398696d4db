* ttw: NLDM arc ${cell} ${related_pin} (${trig}) -> ${pin} (${kind}); other inputs ${fixed}
* related-pin slews ${slews_ns} ns, one transient each (`alter` of its PWL between them), a linear ramp
* over the full swing lasting slew*derate/((hi-lo)/100); loads ${loads_pf} pF, one instance each.
* Delay ${vin_pct} % in -> ${vout_pct} % out, transition ${slew_lo}-${slew_hi} %; the output level is
* checked before every next event (settling). corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckt}
Vvdd vdd 0 ${vdd}
Vrel rel 0 ${pwl}
${sources}
${instances}
.option reltol=3e-5 trtol=1
.control
${runs}
.endc
.end
