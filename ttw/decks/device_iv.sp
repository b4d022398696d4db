* ttw device: Id-Vgs at |Vds| = ${vlin} V and at |Vds| = VDD, Id-Vds family (DC sweeps)
* ${title}
* corner ${corner}, VDD ${vdd} V, ${temp} C; polarity ${polarity} (PMOS swept with negative voltages)
${models}
.temp ${temp}
${dut}
Vd d 0 0
Vg g 0 0
.control
alter vd dc=${vlin_s}
dc vg 0 ${vdd_s} ${vgstep_s}
wrdata idvg_lin.dat -i(vd)
alter vd dc=${vdd_s}
dc vg 0 ${vdd_s} ${vgstep_s}
wrdata idvg_sat.dat -i(vd)
dc vd 0 ${vdd_s} ${vdstep_s} vg ${fam_lo_s} ${fam_hi_s} ${fam_step_s}
wrdata idvd_fam.dat -i(vd)
.endc
.end
