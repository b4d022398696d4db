* ttw: the two sg13g2 FO4 flavour inverters (issue #12). Pins in the kit's order and names (Y A VDD VSS,
* as sg13g2_inv_1), so that ttw.cell characterises them like any sg13g2 cell (ttw_inv_<flavour>).
*
* Sizing: the W of sg13g2_inv_1 (nmos 0.74 um, pmos 1.12 um) for both flavours, as for the sky130
* flavours: the point is the device (threshold voltage, oxide), everything else is held equal.
* L is each flavour's minimum: 0.13 um for the lv pair (what the stdcells use), and the model's minimum
* for the thick-oxide hv pair: nmos 0.45 um, pmos 0.40 um (cornerMOShv.lib: "Valid range for model").
* W/L are in metres with the u suffix (no `.option scale` in this kit).
*   lv: sg13_lv_nmos + sg13_lv_pmos   (exactly what sg13g2_inv_1 is, without the layout's ad/as/pd/ps)
*   hv: sg13_hv_nmos + sg13_hv_pmos   (thick oxide, 3.3 V devices; run here at the core PVTs too)

.subckt ttw_inv_lv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt ttw_inv_hv Y A VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
XP0 Y A VDD VDD sg13_hv_pmos w=1.12u l=0.40u
.ends
