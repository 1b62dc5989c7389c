# SHIELD bit cell from the kit's device generators
#
# The left half holds Q1's inverter and the QB cut-off pair, the right half is its
# mirror image. WL, WLC and the rails run in metal1, WLB in metal3, bitlines and the
# cross-coupling in metal2, gate stubs in local interconnect.

source [file join [file dirname [info script]] common.tcl]

set width 9.2
set bottom 0.25
set top 6.25
set nmos_top 2.0
set pmos_bottom 5.0

proc mx {x} { return [expr {$::width - $x}] }

cellname create shield_cell
load shield_cell

# devices, left half and its mirror
proc pair {name_left name_right type w l x row} {
    if {$row eq "n"} {
        set y [expr {$::nmos_top - $w / 2.0}]
        set contact {topc 1 botc 0}
    } else {
        set y [expr {$::pmos_bottom + $w / 2.0}]
        set contact {topc 0 botc 1}
    }
    device $name_left $type $w $l $x $y $contact
    device $name_right $type $w $l [mx $x] $y $contact
}

pair M9 M10 nfet_01v8 0.42 0.15 1.0 n
pair M6 M8 nfet_01v8 1.5 0.15 2.0 n
pair M2 M4 nfet_01v8 0.6 0.15 3.0 n
pair M13 M12 nfet_01v8_lvt 0.6 0.15 4.0 n
pair M1 M3 pfet_01v8 0.6 0.15 1.0 p
pair M5 M7 pfet_01v8 0.6 0.8 2.35 p
pair M14 M11 pfet_01v8_lvt 0.42 0.35 3.85 p

# rows of pads and tracks
set nmos_pad 2.275
set pmos_pad 4.725
set nmos_track 1.7
set track_wl $nmos_pad
set track_wlc 2.77
set track_q1 3.22
set track_qb1 3.68
set track_qb2 4.14
set track_wlb $pmos_pad

# well, taps and rails
rect nwell 0 4.2 $width $top
rect metal1 0 $bottom $width [expr {$bottom + 0.24}]
rect metal1 0 [expr {$top - 0.24}] $width $top
tap psd 4.6 [expr {$bottom + 0.31}] [expr {$bottom + 0.2}]
tap nsd 4.6 5.86 [expr {$top - 0.2}]

# row lines
rect metal1 0 [expr {$track_wl - 0.13}] $width [expr {$track_wl + 0.13}]
rect metal1 0 [expr {$track_wlc - 0.13}] $width [expr {$track_wlc + 0.13}]
rect metal3 0 [expr {$track_wlb - 0.15}] $width [expr {$track_wlb + 0.15}]
foreach x [list 1.0 [mx 1.0]] { mcon $x $nmos_pad }
foreach x [list 4.0 [mx 4.0]] {
    rect locali [expr {$x - 0.085}] 2.19 [expr {$x + 0.085}] [expr {$track_wlc + 0.085}]
    mcon $x $track_wlc
}

# WLB runs in metal3, well above Q2 and QB2. In metal1 beside their track it coupled 0.35 fF
# into each, enough for the rising edge of WLB at the end of a write to lift the secondary 0
# until a 100 fC strike upset the extracted cell at ss_cold.
foreach {pad via} [list 3.85 4.1 [mx 3.85] [mx 4.1]] {
    mcon $pad $pmos_pad
    rect metal1 $pad [expr {$pmos_pad - 0.145}] $via [expr {$pmos_pad + 0.145}]
    via1 $via $pmos_pad
    via2 $via $pmos_pad
}

# bitlines, from the outer contact of each access device
rect metal2 0.12 $bottom 0.42 $top
rect metal2 [mx 0.42] $bottom [mx 0.12] $top
rect locali 0.185 1.62 0.865 1.96
rect locali [mx 0.865] 1.62 [mx 0.185] 1.96
stack 0.27 1.79
stack [mx 0.27] 1.79

# supplies: M6, M8 sources down to VSS, M5, M7 sources up to VDD
foreach x [list 1.78 [mx 1.78]] {
    rect locali [expr {$x - 0.085}] [expr {$bottom + 0.115}] [expr {$x + 0.085}] 0.6
    mcon $x [expr {$bottom + 0.2}]
}
foreach x [list 2.895 [mx 2.895]] {
    rect locali [expr {$x - 0.085}] 5.3 [expr {$x + 0.085}] [expr {$top - 0.115}]
    mcon $x [expr {$top - 0.2}]
}

# series nodes inside each gated inverter
rect locali 2.135 1.45 2.865 1.95
rect locali [mx 2.865] 1.45 [mx 2.135] 1.95
rect locali 1.135 5.1 1.89 5.5
rect locali [mx 1.89] 5.1 [mx 1.135] 5.5

# Q1 on metal1 track: access and pull-down drains, M12, M1, and the gates of M7 and M8
rect metal1 1.075 [expr {$nmos_track - 0.13}] 3.365 [expr {$nmos_track + 0.13}]
mcon 1.22 $nmos_track
mcon 3.22 $nmos_track
stack 3.22 $nmos_track
rect metal2 3.15 $nmos_track 3.29 $track_q1
stack [mx 3.78] $nmos_track
rect metal2 [expr {[mx 3.78] - 0.07}] $nmos_track [expr {[mx 3.78] + 0.07}] $track_q1
stack 0.78 5.3
rect metal2 0.71 $track_q1 0.85 5.3
rect metal1 0.78 [expr {$track_q1 - 0.13}] 7.2 [expr {$track_q1 + 0.13}]
via1 3.22 $track_q1
via1 [mx 3.78] $track_q1
via1 0.78 $track_q1
rect locali [expr {[mx 2.0] - 0.085}] 2.19 [expr {[mx 2.0] + 0.085}] 4.81
mcon [mx 2.0] $track_q1

# QB1 on metal2 track: mirror drains, M13, M3, and the gates of M5 and M6
rect metal1 [mx 3.365] [expr {$nmos_track - 0.13}] [mx 1.075] [expr {$nmos_track + 0.13}]
mcon [mx 1.22] $nmos_track
mcon [mx 3.22] $nmos_track
stack [mx 3.22] $nmos_track
rect metal2 [expr {[mx 3.22] - 0.07}] $nmos_track [expr {[mx 3.22] + 0.07}] $track_qb1
stack 3.78 $nmos_track
rect metal2 3.71 $nmos_track 3.85 $track_qb1
stack [mx 0.78] 5.3
rect metal2 [mx 0.85] [expr {$track_qb1 - 0.1}] [mx 0.71] 5.3
rect metal2 2.0 [expr {$track_qb1 - 0.1}] [mx 0.71] [expr {$track_qb1 + 0.1}]
rect locali 1.915 2.19 2.085 4.81
stack 2.0 $track_qb1

# QB2 and Q2 on split metal1 track: M14, M11 drains, gates of M1, M2 and M3, M4
foreach {pad_n pad_p drain} [list 3.0 1.0 3.53 [mx 3.0] [mx 1.0] [mx 3.53]] {
    rect locali [expr {$pad_n - 0.085}] 2.19 [expr {$pad_n + 0.085}] [expr {$track_qb2 + 0.085}]
    rect locali [expr {$pad_p - 0.085}] [expr {$track_qb2 - 0.085}] [expr {$pad_p + 0.085}] 4.81
    mcon $pad_n $track_qb2
    mcon $pad_p $track_qb2
    stack $drain 5.21
    rect metal2 [expr {$drain - 0.07}] $track_qb2 [expr {$drain + 0.07}] 5.21
    via1 $drain $track_qb2
}
rect metal1 0.855 [expr {$track_qb2 - 0.13}] 3.69 [expr {$track_qb2 + 0.13}]
rect metal1 [mx 3.69] [expr {$track_qb2 - 0.13}] [mx 0.855] [expr {$track_qb2 + 0.13}]

# Q3 and QB3 risers in local interconnect, from each cut-off NMOS to its PMOS
foreach sign {1 -1} {
    set inner [expr {$sign > 0 ? 4.22 : [mx 4.22]}]
    set riser [expr {$sign > 0 ? 4.42 : [mx 4.42]}]
    set outer_p [expr {$sign > 0 ? 4.17 : [mx 4.17]}]
    rect locali [expr {$inner - 0.085}] 1.85 [expr {$riser + 0.085}] 2.02
    rect locali [expr {$riser - 0.085}] 1.85 [expr {$riser + 0.085}] 5.3
    rect locali [expr {$outer_p - 0.085}] 4.98 [expr {$riser + 0.085}] 5.3
}

# ports and probe labels
port_label BL metal2 0.12 3.0 0.42 3.4
port_label BLB metal2 [mx 0.42] 3.0 [mx 0.12] 3.4
port_label WL metal1 0 [expr {$track_wl - 0.13}] 0.3 [expr {$track_wl + 0.13}]
port_label WLC metal1 0 [expr {$track_wlc - 0.13}] 0.3 [expr {$track_wlc + 0.13}]
port_label WLB metal3 0 [expr {$track_wlb - 0.15}] 0.3 [expr {$track_wlb + 0.15}]
port_label VDD metal1 0 [expr {$top - 0.24}] 0.3 $top
port_label VSS metal1 0 $bottom 0.3 [expr {$bottom + 0.24}]
net_label q1 metal1 5.0 [expr {$track_q1 - 0.13}] 5.2 [expr {$track_q1 + 0.13}]
net_label qb1 metal2 5.0 [expr {$track_qb1 - 0.1}] 5.2 [expr {$track_qb1 + 0.1}]
net_label qb2 metal1 2.4 [expr {$track_qb2 - 0.13}] 2.6 [expr {$track_qb2 + 0.13}]
net_label q2 metal1 [mx 2.6] [expr {$track_qb2 - 0.13}] [mx 2.4] [expr {$track_qb2 + 0.13}]
net_label qb3 locali 4.335 3.0 4.505 3.2
net_label q3 locali [mx 4.505] 3.0 [mx 4.335] 3.2

finish shield_cell 1
