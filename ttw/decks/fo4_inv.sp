* ttw: the four FO4 flavour inverters (issue #5). Pins in the kit's order and names (A VGND VNB VPB
* VPWR Y), so that ttw.cell characterises them like any hd cell (ttw_inv_<flavour>).
*
* Sizing: the W of sky130_fd_sc_hd__inv_1 (nfet 0.65 um, pfet 1.00 um) for every flavour. The point of
* the FO4 study is the device flavour (threshold voltage, oxide), so everything else is held equal:
* same widths, hence the same nominal footprint and the same Wp/Wn = 1.54 ratio as the hd cells use;
* W = 0.65 / 1.00 is also inside every flavour's model range (5 V devices: W >= 0.42 um).
* L is each flavour's minimum: 0.15 um, except pfet_01v8_lvt (L >= 0.35 um, the model's and the
* design rules' minimum) and the 5 V g5v0d10v5 pair (L 0.50 um). The lvt pfet is therefore weaker
* than the svt one at the same W: this is the device, not an error of the deck.
*   svt: nfet_01v8     + pfet_01v8        (the plain 1.8 V pair)
*   lvt: nfet_01v8_lvt + pfet_01v8_lvt    (low Vt, pfet L 0.35)
*   hvt: nfet_01v8     + pfet_01v8_hvt    (exactly what sky130_fd_sc_hd__inv_1 is)
*   5v : nfet_g5v0d10v5 + pfet_g5v0d10v5  (thick oxide, L 0.5, run at 3.3 - 5.0 V)

.subckt ttw_inv_svt A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

.subckt ttw_inv_lvt A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
.ends

.subckt ttw_inv_hvt A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt ttw_inv_5v A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends
