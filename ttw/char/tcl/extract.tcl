# ttw: extract one standard cell from its Magic layout into an ngspice subcircuit with device
# geometry (ad as pd ps) and parasitic capacitances (coupling and to substrate; those under
# 0.001 fF, mostly exact zeros, left out), no resistances.
#
# Run by ttw.extract (never by hand):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# Inputs (environment):
#   TTW_EXTRACT_LAYOUT  the cell's .mag file (libs.ref/sky130_fd_sc_hd/mag/<cell>.mag)
#   TTW_EXTRACT_DIR     output folder (a run-time folder, never the repository)
# Output: $TTW_EXTRACT_DIR/<cell>.ext and <cell>.ext2spice.spice, then the line "ttw_extract_done".
#
# Units: the sky130A magicrc turns `ext2spice scale off`, so W/L/PD/PS are written in microns and
# AD/AS in square microns as plain numbers: the kit models set `.option scale=1.0u`, which ngspice
# applies to them (W=0.42 -> 0.42e-6 m, AD=0.0588 -> 0.0588e-12 m^2). Capacitors are written in fF
# with an explicit `f` suffix and are not scaled.

set layout $::env(TTW_EXTRACT_LAYOUT)
set outdir $::env(TTW_EXTRACT_DIR)
set cell [file rootname [file tail $layout]]

load $layout
select top cell
if {[cellname list self] ne $cell} {
    puts "ttw_extract_error: loaded [cellname list self], expected $cell"
    quit -noprompt
}

extract path $outdir
extract do capacitance
extract do coupling
extract no resistance
extract all

ext2spice format ngspice
ext2spice subcircuit top on
ext2spice hierarchy on
ext2spice merge none
ext2spice global off
ext2spice cthresh 0.001
ext2spice rthresh infinite
ext2spice extresist off
ext2spice -p $outdir -o $outdir/$cell.ext2spice.spice $cell

puts "ttw_extract_done"
quit -noprompt
