* ttw: constraint search ${cell}: ${title}
* One cell instance; the probes (table points) run one after the other in this one ngspice process
* (`alter` of the input PWLs and of the load between them). Per probe: a transient at the generous end
* of the bracket (reference delay d_ref), ${method}.
* pass <=> v(Q) beyond ${vout_pct} % at t_ref + (1 + ${degrade}) d_ref and still at the final-value check
* (kit criterion violation_delay_degrade_pct); "stay" probes: Q never past 50 % towards the other rail.
* Results: echo lines NAME = VALUE (sref_i, sfail_i, sx_i, sxf_i, sdf_i seconds / ns; sn_i transients).
* max step ${tstep}; corner ${corner}, VDD ${vdd} V, ${temp} C
* probes:
${probes}
${models}
.temp ${temp}
${subckt}
Vvdd vdd 0 ${vdd}
${sources}
${instances}
.option reltol=3e-5 trtol=1
.control
${control}
.endc
.end
