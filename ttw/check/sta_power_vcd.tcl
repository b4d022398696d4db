# OpenSTA: report_power of a mapped netlist $TTW_VERILOG (top $TTW_TOP) with activities from a VCD or
# SAIF ($TTW_VCD, by its suffix; scope $TTW_SCOPE), or, with $TTW_VCD empty, only write the SDF $TTW_SDF (ttw.check.adder_power).
# Every input is driven by $TTW_DRIVER (our Liberty) whose own input has $TTW_SLEW ns transitions; every
# output sees $TTW_LOAD pF. A virtual clock of $TTW_PERIOD ns (read_vcd wants a clock; no pin is on it).
# Any "Warning"/"Error" line is a failure for ttw.check.
read_liberty $env(TTW_LIBERTY_FILE)
read_verilog $env(TTW_VERILOG)
link_design $env(TTW_TOP)
create_clock -name vclk -period $env(TTW_PERIOD)
set_driving_cell -lib_cell $env(TTW_DRIVER) -pin Y -input_transition_rise $env(TTW_SLEW) \
    -input_transition_fall $env(TTW_SLEW) [all_inputs]
set_load $env(TTW_LOAD) [all_outputs]
if {$env(TTW_SDF) ne ""} {
  write_sdf -digits 6 $env(TTW_SDF)
}
if {$env(TTW_VCD) ne ""} {
  if {[string match *.saif $env(TTW_VCD)]} {
    read_saif -scope $env(TTW_SCOPE) $env(TTW_VCD)
  } else {
    read_vcd -scope $env(TTW_SCOPE) $env(TTW_VCD)
  }
  report_power -digits 8
}
puts "ttw_done"
