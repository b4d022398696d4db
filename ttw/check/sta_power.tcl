# OpenSTA: report_power of a netlist $TTW_VERILOG (top $TTW_TOP) with the Liberty files listed in
# $TTW_LIBERTY_FILES (':'-separated). No activity is set: OpenSTA takes every input as 1 with
# probability 1/2, so a cell's leakage is the mean of its leakage_power states (ttw.leakage).
# Prints report_power, then "ttw_done". Any "Warning"/"Error" line is a failure for ttw.checks.
foreach f [split $env(TTW_LIBERTY_FILES) ":"] {
  if {$f ne ""} { read_liberty $f }
}
read_verilog $env(TTW_VERILOG)
link_design $env(TTW_TOP)
report_power -digits 6
report_power -instances [get_cells *] -digits 6
puts "ttw_done"
