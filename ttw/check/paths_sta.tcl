# OpenSTA: time the paths of $TTW_VERILOG (module $TTW_TOP) with the Liberty $TTW_LIBERTY and the
# parasitics $TTW_SPEF; print "ttw_path <rise|fall> <arrival ns>" from the input port to the output,
# then write SDF to $TTW_SDF and read it back into a fresh design (warnings fail the check).
read_liberty $env(TTW_LIBERTY)
read_verilog $env(TTW_VERILOG)
link_design $env(TTW_TOP)
read_spef $env(TTW_SPEF)
create_clock -name vclk -period 100
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition $env(TTW_SLEW) [get_ports in]
set_load $env(TTW_LOAD) [get_ports out]
set_case_analysis 0 [get_ports tie0]
foreach edge {rise fall} {
  set path [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] -path_delay max]
  if {[llength $path] == 0} { puts "Error: no $edge path from in to out"; exit 1 }
  puts "ttw_path $edge [get_property [lindex [get_property [lindex $path 0] points] end] arrival]"
}
write_sdf -digits 6 $env(TTW_SDF)
read_sdf $env(TTW_SDF)
foreach edge {rise fall} {
  set path [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] -path_delay max]
  puts "ttw_sdf_path $edge [get_property [lindex [get_property [lindex $path 0] points] end] arrival]"
}
puts "ttw_done"
