# OpenSTA: table-predicted FO4 delay of a chain (issue #5).
#   TTW_LIBERTY_FILES=a.lib[:b.lib] TTW_VERILOG=chain.v TTW_TOP=fo4_chain TTW_SLEW_NS=0.01 \
#   sta -no_init -no_splash -exit fo4_sta.tcl
# The chain netlist (ttw.fo4.chain_verilog) has one input port `in` and no wires' parasitics: every
# net's load is the sum of its sinks' pin capacitances, as in the SPICE chain. The input port gets the
# SPICE ramp's slew; report_dcalc prints the DUT arc (u_dut A -> Y): input slew, load, delay and output
# slew, rise and fall. "ttw_done" marks the end.
foreach f [split $env(TTW_LIBERTY_FILES) ":\n"] {
  if {$f eq ""} { continue }
  read_liberty $f
}
read_verilog $env(TTW_VERILOG)
link_design $env(TTW_TOP)
set_input_transition $env(TTW_SLEW_NS) [get_ports in]
puts "ttw_arc drv"
report_dcalc -from [get_pins u_drv/A] -to [get_pins u_drv/Y] -digits 6
puts "ttw_arc dut"
report_dcalc -from [get_pins u_dut/A] -to [get_pins u_dut/Y] -digits 6
puts "ttw_done"
