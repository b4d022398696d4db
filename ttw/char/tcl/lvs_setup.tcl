# ttw: netgen LVS setup for an extracted cell (circuit 1) against the kit's netlist (circuit 2).
# The kit's own sky130A setup (device classes, parallel/series merging, W/L tolerances), plus one
# rule: the extracted parasitic capacitors are not devices of the circuit and are ignored. Nothing
# else is ignored, so every transistor, its W and L, every net and every pin must match.
# Input (environment): TTW_NETGEN_SETUP = $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
source $::env(TTW_NETGEN_SETUP)
ignore class c
