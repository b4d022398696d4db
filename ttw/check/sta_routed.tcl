# OpenSTA: time a routed design (an ORFS run's 6_final.v, 6_final.sdc, 6_final.spef) with the Liberty
# file(s) $TTW_LIBERTY_FILES (':'-separated): the same layout and parasitics, another library.
# $TTW_VERILOG, $TTW_TOP, $TTW_SDC, $TTW_SPEF. The clock is propagated, as ORFS's final report has it.
# Prints "ttw_setup <worst setup slack> <startpoint> <endpoint> <setup TNS>", "ttw_hold <worst hold
# slack>", the report_power Total line, then "ttw_done".
# (A path object of find_timing_paths is freed by the next search, total_negative_slack included, and
# OpenSTA 3.1 then crashes on it: each path is read whole before the next call.)
foreach f [split $env(TTW_LIBERTY_FILES) ":"] { read_liberty $f }
read_verilog $env(TTW_VERILOG)
link_design $env(TTW_TOP)
read_sdc $env(TTW_SDC)
read_spef $env(TTW_SPEF)
set_propagated_clock [all_clocks]
set p [lindex [find_timing_paths -path_delay max -group_path_count 1 -sort_by_slack] 0]
set line "[get_property $p slack] [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]]"
puts "ttw_setup $line [total_negative_slack -max]"
set h [lindex [find_timing_paths -path_delay min -group_path_count 1 -sort_by_slack] 0]
puts "ttw_hold [get_property $h slack]"
report_power -digits 6
puts "ttw_done"
