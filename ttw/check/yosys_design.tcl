# yosys: synthesise the design $TTW_VERILOG (top $TTW_TOP) onto the cells of the Liberty $TTW_LIBERTY_FILE:
# generic synthesis (flattened), flip-flops by dfflibmap -liberty, logic by abc -liberty with the script
# $TTW_ABC_SCRIPT (abc_design.script: delay target -D $TTW_DELAY_PS, then buffering and sizing) and the
# constraints $TTW_ABC_CONSTR (set_driving_cell / set_load); $TTW_DONT_USE: space-separated cell-name
# patterns neither step may use (e.g. *lpflow*). Writes the mapped netlist to $TTW_MAPPED, prints
# `stat -liberty`, then "ttw_done".
# Run:  TMPDIR=/tmp TTW_LIBERTY_FILE=x.lib TTW_VERILOG=d.v TTW_TOP=top TTW_MAPPED=m.v TTW_DELAY_PS=5000 \
#       TTW_ABC_SCRIPT=abc_design.script TTW_ABC_CONSTR=abc.constr TTW_DONT_USE='*lpflow*' \
#       yosys -Q -c yosys_design.tcl
set lib $::env(TTW_LIBERTY_FILE)
set top $::env(TTW_TOP)
set du [list]
foreach p $::env(TTW_DONT_USE) { lappend du -dont_use $p }
yosys read_liberty -lib $lib
yosys read_verilog $::env(TTW_VERILOG)
yosys hierarchy -check -top $top
yosys synth -top $top -flatten
yosys dfflibmap -liberty $lib {*}$du
yosys abc -liberty $lib -script $::env(TTW_ABC_SCRIPT) -constr $::env(TTW_ABC_CONSTR) \
  -D $::env(TTW_DELAY_PS) {*}$du
yosys opt_clean -purge
yosys stat -liberty $lib
yosys write_verilog -noattr -noexpr $::env(TTW_MAPPED)
yosys log ttw_done
