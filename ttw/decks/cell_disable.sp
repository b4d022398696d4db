* ttw: three_state_disable ${cell}: ${related_pin} ${edge} -> ${pin} leaves ${before} (cell_${table}), side inputs ${vector}
* bench: the enable pin (in) is driven from the ideal ramp (src) through ${drive_ohm} Ohm; the output is held
* by an ideal DC source at the rail opposite its driven level (${clamp} V) through a 0 V sense source; no
* load capacitor, no resistor. The delay runs from the ramp's ${vin_pct} % crossing (at src) until |I(out)|
* falls for the last time through ${fraction_pct} % of its enabled (DC) value: the drive current going
* away, which does not depend on the load (ttw.char.tristate).
* input slews ${slews_ns} ns (${slew_lo}-${slew_hi} % of VDD, derate ${derate}): a linear ramp over the full swing
* corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckt}
Vvdd vdd 0 ${vdd}
Ven src 0 ${pwl}
Rdrv src in ${drive_ohm}
${instances}
Vs y c 0
Vc c 0 ${clamp}
* step: 1 ps; at 0.25 ps no disable value moves by more than 0.42 ps (measured, 13 sky130 + 6 sg13g2 cells, every kit slew)
.option reltol=1e-4 trtol=1
.control
${runs}
.endc
.end
