* ttw: internal power ${cell}: ${title}
* input slews ${slews_ns} ns (${slew_lo}-${slew_hi} % of VDD, derate ${derate}), one transient each (the input
* PWL altered in between, one ngspice process). One instance per (load | side vector); each instance has
* its OWN supply sources (${supply_note}), its own 0 V sources on its ground pins and a 0 V sense source
* in series with its related input, so that every instance's supply charge is integrated on its own over
* each event window (ttw/char/power.py). Side inputs and pulls hang on the shared rail `vdd`, never integrated.
* corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckt}
${extra_models}
Vvdd vdd 0 ${vdd}
Vin in 0 ${pwl}
${control_sources}
${instances}
* accuracy: as the timing decks (reltol=3e-5 trtol=1, ${tstep} max step); a 5 ps step moved the tables'
* medians by <= 0.04 fJ (<= 0.6 %) per table (reports/power_tt.md)
.option reltol=3e-5 trtol=1
.control
${runs}
.endc
.end
