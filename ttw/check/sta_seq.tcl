# OpenSTA: time a mapped sequential netlist $TTW_VERILOG (top $TTW_TOP) with the Liberty
# $TTW_LIBERTY_FILE: clock $TTW_CLOCK (port) of period $TTW_PERIOD ns with an ideal $TTW_SLEW ns edge,
# the other inputs arriving at 0 with $TTW_SLEW transitions, outputs loaded with $TTW_LOAD pF and left
# unconstrained (the register-to-register paths decide). Prints, for the worst setup (max) and hold
# (min) path: "ttw_setup|ttw_hold <slack ns> <startpoint> <endpoint>", the full setup report (its
# "library setup time" line is the Liberty's own constraint value), then "ttw_done".
read_liberty $env(TTW_LIBERTY_FILE)
read_verilog $env(TTW_VERILOG)
link_design $env(TTW_TOP)
set clk [get_ports $env(TTW_CLOCK)]
create_clock -name clk -period $env(TTW_PERIOD) $clk
set_clock_transition $env(TTW_SLEW) [get_clocks clk]
set ins [list]
foreach p [all_inputs] { if {[get_full_name $p] ne $env(TTW_CLOCK)} { lappend ins $p } }
set_input_delay 0 -clock clk $ins
set_input_transition $env(TTW_SLEW) $ins
set_load $env(TTW_LOAD) [all_outputs]
foreach {kind dly} {setup max hold min} {
  set paths [find_timing_paths -path_delay $dly -group_path_count 1]
  if {[llength $paths] == 0} { puts "Error: no $kind path"; exit 1 }
  set p [lindex $paths 0]
  puts "ttw_$kind [get_property $p slack] [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]]"
}
report_checks -path_delay max -format full -fields {slew} -digits 4
puts "ttw_done"
