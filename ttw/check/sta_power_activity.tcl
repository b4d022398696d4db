# OpenSTA: report_power of a netlist $TTW_VERILOG (top $TTW_TOP) with the Liberty files in $TTW_LIBERTY_FILES
# (':'-separated) under a stated activity: every input port toggles with density $TTW_DENSITY (transitions
# per ns) and duty 0.5, has $TTW_SLEW ns transitions, every output port sees $TTW_LOAD pF. No clock: the
# densities are given, not derived from a period. Prints report_power per instance, then "ttw_done".
# Any "Warning"/"Error" line is a failure for ttw.check.
foreach f [split $env(TTW_LIBERTY_FILES) ":"] {
  if {$f ne ""} { read_liberty $f }
}
read_verilog $env(TTW_VERILOG)
link_design $env(TTW_TOP)
set_input_transition $env(TTW_SLEW) [all_inputs]
set_load $env(TTW_LOAD) [all_outputs]
set_power_activity -input -density $env(TTW_DENSITY) -duty 0.5
report_power -digits 8
report_power -instances [get_cells *] -digits 8
puts "ttw_done"
