# Critical column: 16 cells on one bitline pair, row 0 at the bottom

source [file join [file dirname [info script]] common.tcl]

load shield_cell
cellname create shield_column
load shield_column

set instance_name "Xcell%d"
tile 1 16
bitline_labels 0 ""
for {set row 0} {$row < 16} {incr row} { row_labels $row }

finish shield_column
