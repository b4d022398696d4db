* ttw device: Id-Vgs at |Vds| = ${vlin} V and at |Vds| = VDD, Id-Vds family (DC sweeps)
* ${title}
* corner ${corner}, VDD ${vdd} V, ${temp} C; polarity ${polarity} (PMOS swept with negative voltages)
* the bulk has its own 0 V source: i(vb) is the drain/source-bulk current (junction leakage, GIDL,
* gmin), the floor under the channel current that the document's model does not have
${models}
.temp ${temp}
${dut}
Vd d 0 0
Vg g 0 0
Vb b 0 0
.control
alter vd dc=${vlin_s}
dc vg 0 ${vdd_s} ${vgstep_s}
wrdata idvg_lin.dat -i(vd) i(vb)
alter vd dc=${vdd_s}
dc vg 0 ${vdd_s} ${vgstep_s}
wrdata idvg_sat.dat -i(vd) i(vb)
dc vd 0 ${vdd_s} ${vdstep_s} vg ${fam_lo_s} ${fam_hi_s} ${fam_step_s}
wrdata idvd_fam.dat -i(vd) i(vb)
.endc
.end
