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

# save the cell and every generated device, write its GDS and report Magic's DRC count
proc finish {name} {
    select top cell
    writeall force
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
