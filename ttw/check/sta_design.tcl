# OpenSTA: time a mapped netlist $TTW_VERILOG (top $TTW_TOP) with the Liberty $TTW_LIBERTY_FILE;
# all inputs switch at 0 with $TTW_SLEW ns transitions, outputs see $TTW_LOAD pF.
# Prints "ttw_worst <arrival ns> <endpoint>" for the longest path, then "ttw_done".
read_liberty $env(TTW_LIBERTY_FILE)
read_verilog $env(TTW_VERILOG)
link_design $env(TTW_TOP)
create_clock -name vclk -period 100
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $env(TTW_SLEW) [all_inputs]
set_load $env(TTW_LOAD) [all_outputs]
set ends [find_timing_paths -path_delay max -group_path_count 1]
if {[llength $ends] == 0} { puts "Error: no timed path"; exit 1 }
set pt [lindex [get_property [lindex $ends 0] points] end]
puts "ttw_worst [get_property $pt arrival] [get_full_name [get_property $pt pin]]"
puts "ttw_done"
