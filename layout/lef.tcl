# ----------------------------------------------------------------
# lef.tcl  Magic abstract of a drawn block from its GDS
# ----------------------------------------------------------------
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> layout/lef.tcl CELL

set cell   [lindex $argv end]
set folder build/layout

gds readonly true
gds read $folder/$cell.gds
load $cell
select top cell

# every label a pin, every other shape an obstruction
lef write $folder/$cell.lef -hide
quit -noprompt
