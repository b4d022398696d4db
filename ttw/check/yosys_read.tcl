# yosys: read_liberty -lib on the file in $TTW_LIBERTY_FILE.
# Run:  TMPDIR=/tmp TTW_LIBERTY_FILE=x.lib yosys -Q -c yosys_read.tcl
# Any "Warning"/"Error" line is a failure for ttw.checks.
yosys read_liberty -lib $::env(TTW_LIBERTY_FILE)
yosys log ttw_done
