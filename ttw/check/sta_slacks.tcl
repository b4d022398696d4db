# OpenSTA: time a mapped sequential design $TTW_VERILOG (top $TTW_TOP) with the Liberty file(s)
# $TTW_LIBERTY_FILES (':'-separated) and print what the design comparison (ttw/check/design.py) reads.
# Constraints: clock $TTW_CLOCK (port) of period $TTW_PERIOD ns, ideal, $TTW_SLEW ns transition; every
# other input arrives at 0 with a $TTW_SLEW ns transition; every output is required at 0 (output delay 0)
# and loaded with $TTW_LOAD pF. Ideal clock network (no propagated clock), no wires.
# Optional $TTW_THROUGH: a file of the points of a path to time again here (the same path of the same
# netlist under another library), one a line from start to end: "<pin> [rise|fall]" (the edge there).
# Prints:
#   ttw_setup <slack> <arrival> <startpoint> <endpoint>                worst max path
#   ttw_hold <slack> <startpoint> <endpoint>                             worst min path
#   ttw_point <pin> <arrival> <cell>                                     each point of the worst max path
#   report_checks of that path (its edges: ^ rise, v fall)
#   ttw_endpoint <pin> <max slack>                                       every endpoint (INF: unconstrained)
#   ttw_through <slack> <arrival> / ttw_tpoint <pin> <arrival> <cell>    the given path, if any
#   the report_power Total line (default activity), then ttw_done
foreach f [split $env(TTW_LIBERTY_FILES) ":"] { read_liberty $f }
read_verilog $env(TTW_VERILOG)
link_design $env(TTW_TOP)
create_clock -name clk -period $env(TTW_PERIOD) [get_ports $env(TTW_CLOCK)]
set_clock_transition $env(TTW_SLEW) [get_clocks clk]
set ins [list]
foreach p [all_inputs] { if {[get_full_name $p] ne $env(TTW_CLOCK)} { lappend ins $p } }
set_input_delay 0 -clock clk $ins
set_input_transition $env(TTW_SLEW) $ins
set_output_delay 0 -clock clk [all_outputs]
set_load $env(TTW_LOAD) [all_outputs]

proc pin_or_port {name} {
  set p [get_pins -quiet $name]
  if {[llength $p] == 0} { set p [get_ports -quiet $name] }
  if {[llength $p] == 0} { puts "Error: no pin or port $name"; exit 1 }
  return $p
}
proc points {p tag} {
  foreach pt [get_property $p points] {
    set pin [get_property $pt pin]
    set c "-"
    catch { set c [get_property [get_property [get_cells -of_objects $pin] cell] name] }
    puts "$tag [get_full_name $pin] [get_property $pt arrival] $c"
  }
}

set paths [find_timing_paths -path_delay max -group_path_count 1 -sort_by_slack]
if {[llength $paths] == 0} { puts "Error: no setup path"; exit 1 }
set p [lindex $paths 0]
set last [lindex [get_property $p points] end]
puts "ttw_setup [get_property $p slack] [get_property $last arrival] [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]]"
points $p ttw_point
report_checks -path_delay max -format full -digits 6
set paths [find_timing_paths -path_delay min -group_path_count 1 -sort_by_slack]
if {[llength $paths] == 0} { puts "Error: no hold path"; exit 1 }
set h [lindex $paths 0]
puts "ttw_hold [get_property $h slack] [get_full_name [get_property $h startpoint]] [get_full_name [get_property $h endpoint]]"
foreach e [sta::endpoints] {
  puts "ttw_endpoint [get_full_name $e] [get_property $e slack_max]"
}
if {[info exists env(TTW_THROUGH)] && $env(TTW_THROUGH) ne ""} {
  # one line per point: "<pin> rise|fall" (the edge at that pin) or "<pin>" (either edge)
  set fh [open $env(TTW_THROUGH)]
  set lines [split [string trim [read $fh]] "\n"]
  close $fh
  set args [list]
  set n [llength $lines]
  for {set k 0} {$k < $n} {incr k} {
    lassign [lindex $lines $k] q edge
    set opt [expr {$k == $n - 1 ? "to" : "through"}]
    if {$edge eq "rise"} { set opt "rise_$opt" } elseif {$edge eq "fall"} { set opt "fall_$opt" }
    lappend args -$opt [pin_or_port $q]
  }
  set tp [find_timing_paths -path_delay max -sort_by_slack {*}$args]
  if {[llength $tp] == 0} { puts "Error: the given path is not timed"; exit 1 }
  set t [lindex $tp 0]
  puts "ttw_through [get_property $t slack] [get_property [lindex [get_property $t points] end] arrival]"
  points $t ttw_tpoint
}
report_power -digits 6
puts "ttw_done"
