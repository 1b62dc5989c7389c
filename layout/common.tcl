# Drawing helpers shared by the cell and its tilings, in microns

drc off
snap internal

proc u {x} { return [expr {round($x * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [u $left] [u $bottom] [u $right] [u $top]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one transistor from the kit generator, centred on (x, y), without guard ring
proc device {name type w l x y contacts} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l m 1 nf 1 \
        guard 0 {*}$contacts viasrc 0 viadrn 0 viagate 0 full_metal 1]
    set parent [cellname list self]

    # The generator centres the device with its gate contact, so find the channel itself.
    load $cell
    select top cell
    box values {*}[select bbox]
    select clear
    select area nmos,pmos,nmoslvt,pmoslvt
    lassign [select bbox] left bottom right top
    select clear
    load $parent

    set dx [expr {[u $x] - ($left + $right) / 2}]
    set dy [expr {[u $y] - ($bottom + $top) / 2}]
    box values $dx $dy $dx $dy
    getcell $cell child 0 0
    identify $name
}

proc mcon {x y} {
    square locali $x $y 0.17
    square mcon $x $y 0.17
    square metal1 $x $y 0.29
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square via1 $x $y 0.26
    square metal2 $x $y 0.32
}

proc via2 {x y} {
    square metal2 $x $y 0.37
    square via2 $x $y 0.28
    square metal3 $x $y 0.33
}

proc stack {x y} {
    mcon $x $y
    via1 $x $y
}

# substrate or well tap with its strap to the rail at rail_y
proc tap {type x y rail_y} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type [expr {$x - 0.25}] [expr {$y - 0.17}] [expr {$x + 0.25}] [expr {$y + 0.17}]
    square $contact $x $y 0.17
    rect locali [expr {$x - 0.085}] [expr {min($y - 0.165, $rail_y)}] [expr {$x + 0.085}] [expr {max($y + 0.165, $rail_y)}]
    mcon $x $rail_y
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
    port $name use [expr {$name in {VDD VSS} ? ($name eq "VDD" ? "power" : "ground") : "signal"}]
}

proc net_label {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
}

# Save the cell (with its generated devices for the bit cell alone), write its GDS and report
# Magic's DRC count. The tilings save only their own cell, because rewriting the devices from a
# tiling dropped their half-lambda grid and shrank every device.
proc finish {name {devices 0}} {
    select top cell
    if {$devices} {
        writeall force
    } else {
        save $name
    }
    gds write $name.gds
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "DRC $name: $count"

    foreach {reason boxes} [drc listall why] {
        puts "  $reason ([llength $boxes])"
        foreach area [lrange $boxes 0 [expr {[info exists ::env(DRC_LIST)] ? $::env(DRC_LIST) : 2}]] {
            puts "    [lmap value $area {expr {$value / 200.0}}]"
        }
    }
}

# Cells in rows and columns, odd rows upside down so that neighbouring rows share a rail.
# Supply straps in metal2 left of column 0 join the rails, and every port is labelled.
set instance_name "cell_%d_%d"

# pitch of the cell's rows and the bottom edge in its own coordinates
set cell_bottom 0.25
set cell_height 6.0
proc tile {columns rows} {
    set pitch_x 9.2
    set pitch_y $::cell_height
    set rails [list]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            box values [u $x] [u $y] [u $x] [u $y]
            if {$row % 2} {
                getcell shield_cell v
            } else {
                getcell shield_cell
            }
            identify [format $::instance_name $row $column]
        }
    }

    # rails and straps
    set strap_vdd -0.9
    set strap_vss -0.45
    set top [expr {$rows * $pitch_y}]
    rect metal2 [expr {$strap_vdd - 0.15}] 0 [expr {$strap_vdd + 0.15}] $top
    rect metal2 [expr {$strap_vss - 0.15}] 0 [expr {$strap_vss + 0.15}] $top
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set y [expr {$edge * $pitch_y}]
        set bottom [expr {max(0.0, $y - 0.24)}]
        set upper [expr {min($top, $y + 0.24)}]
        set strap [expr {$edge % 2 ? $strap_vdd : $strap_vss}]
        rect metal1 [expr {$strap - 0.16}] $bottom 0 $upper
        via1 $strap [expr {min(max(($bottom + $upper) / 2.0, 0.16), $top - 0.16)}]
    }
    port_label VDD metal2 [expr {$strap_vdd - 0.15}] 0 [expr {$strap_vdd + 0.15}] 0.5
    port_label VSS metal2 [expr {$strap_vss - 0.15}] 0 [expr {$strap_vss + 0.15}] 0.5
}

# bitline pair of one column, labelled at the bottom edge
proc bitline_labels {column suffix} {
    set x [expr {$column * 9.2}]
    port_label BL$suffix metal2 [expr {$x + 0.12}] 0 [expr {$x + 0.42}] 0.5
    port_label BLB$suffix metal2 [expr {$x + 8.78}] 0 [expr {$x + 9.08}] 0.5
}

# WL, WLC and WLB of one row at the left edge, mirrored in odd rows
proc row_labels {row} {
    foreach name {WL WLC WLB} offset {2.275 2.77 4.725} layer {metal1 metal1 metal3} {
        set offset [expr {$offset - $::cell_bottom}]
        set y [expr {$row % 2 ? ($row + 1) * $::cell_height - $offset : $row * $::cell_height + $offset}]
        port_label $name$row $layer 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}]
    }
}
