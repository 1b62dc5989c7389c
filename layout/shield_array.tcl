# 16 by 16 array of cells, column 0 at the left and row 0 at the bottom

source [file join [file dirname [info script]] common.tcl]

load shield_cell
cellname create shield_array
load shield_array

tile 16 16
for {set column 0} {$column < 16} {incr column} { bitline_labels $column $column }
for {set row 0} {$row < 16} {incr row} { row_labels $row }

finish shield_array
