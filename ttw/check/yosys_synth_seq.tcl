# yosys: map the sequential design $TTW_VERILOG (top $TTW_TOP) onto the cells of the Liberty
# $TTW_LIBERTY_FILE only: flip-flops by dfflibmap -liberty, the logic by abc -liberty; write the mapped
# netlist to $TTW_MAPPED and the cell statistics.
# Run:  TMPDIR=/tmp TTW_LIBERTY_FILE=x.lib TTW_VERILOG=d.v TTW_TOP=top TTW_MAPPED=m.v yosys -Q -c yosys_synth_seq.tcl
set lib $::env(TTW_LIBERTY_FILE)
yosys read_liberty -lib $lib
yosys read_verilog $::env(TTW_VERILOG)
yosys hierarchy -check -top $::env(TTW_TOP)
yosys proc
yosys synth -top $::env(TTW_TOP)
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean -purge
yosys stat
yosys write_verilog -noattr -noexpr $::env(TTW_MAPPED)
yosys log ttw_done
