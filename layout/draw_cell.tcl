# ----------------------------------------------------------------------
# draw_cell.tcl  one drawn subcell written alone as GDS
# ----------------------------------------------------------------------

# Run from the output folder with CELL set, for example CELL=saulock_bank.
set cell $env(CELL)
source [file join [file dirname [file normalize [info script]]] $cell.tcl]
draw_$cell
load $cell
gds write $cell.gds
quit -noprompt
