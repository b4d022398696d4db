# OpenSTA: register-to-register checks of $TTW_VERILOG (module $TTW_TOP) with the Liberty $TTW_LIBERTY_FILE.
# One ideal clock on port $TTW_CLOCK, period $TTW_PERIOD ns, transition $TTW_SLEW ns; the launch flop's D
# (port $TTW_DATA) arrives at 0 with the same transition; $TTW_TIE1 is constant 1; outputs load $TTW_LOAD pF.
# No wires: net loads are the Liberty pin capacitances. Prints, for data arriving rising and falling:
#   ttw_setup <edge> <slack> <arrival>   launch flop CLK -> capture flop D (max)
#   ttw_hold  <edge> <slack> <arrival>   launch flop CLK -> hold flop D (min)
#   ttw_pt <kind> <edge> <pin> <arrival>            every point of that path
# then the full reports and "ttw_done".
read_liberty $env(TTW_LIBERTY_FILE)
read_verilog $env(TTW_VERILOG)
link_design $env(TTW_TOP)
create_clock -name clk -period $env(TTW_PERIOD) [get_ports $env(TTW_CLOCK)]
set_clock_transition $env(TTW_SLEW) [get_clocks clk]
set_input_delay 0 -clock clk [get_ports $env(TTW_DATA)]
set_input_transition $env(TTW_SLEW) [get_ports $env(TTW_DATA)]
set_case_analysis 1 [get_ports $env(TTW_TIE1)]
set_load $env(TTW_LOAD) [all_outputs]
set from [get_pins $env(TTW_LAUNCH)/CLK]
foreach {kind dly to} [list setup max $env(TTW_CAPTURE)/D hold min $env(TTW_HOLD)/D] {
  foreach edge {rise fall} {
    set paths [find_timing_paths -from $from -${edge}_to [get_pins $to] -path_delay $dly]
    if {[llength $paths] == 0} { puts "Error: no $kind path to $to ($edge)"; exit 1 }
    set p [lindex $paths 0]
    set a [get_property [lindex [get_property $p points] end] arrival]
    puts "ttw_$kind $edge [get_property $p slack] $a"
    foreach pt [get_property $p points] {
      puts "ttw_pt $kind $edge [get_full_name [get_property $pt pin]] [get_property $pt arrival]"
    }
    report_checks -from $from -${edge}_to [get_pins $to] -path_delay $dly -format full_clock_expanded \
      -fields {slew cap input_pins} -digits 6
  }
}
puts "ttw_done"
