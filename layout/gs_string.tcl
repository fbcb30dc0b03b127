# gs_string: the 256-unit resistor string, its power-down switches and their drivers.
# The rows, taps and turn lanes follow the floorplan that the string and the tree share.
source [file join [file dirname [file normalize [info script]]] floorplan.tcl]

drc off
snap internal
load gs_string

# DRAWING HELPERS
proc um {v} { format %.3fum [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y halfwidth halfheight} {
    rect $layer [expr {$x - $halfwidth}] [expr {$y - $halfheight}] \
        [expr {$x + $halfwidth}] [expr {$y + $halfheight}]
}

proc via1 {x y} {
    centred m1 $x $y 0.16 0.2
    centred m2 $x $y 0.2 0.16
    centred via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    centred m2 $x $y 0.2 0.2
    centred m3 $x $y 0.2 0.2
    centred via2 $x $y 0.14 0.14
}

# tap ring on a centre line: tap diffusion, contacts, local interconnect and metal 1
proc ring {tap x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    set contact [dict get {psd psc nsd nsc} $tap]
    foreach {layer grow shrink} [list $tap 0.085 -0.085 li 0.085 -0.085 m1 0.115 -0.115 \
                                     $contact 0.085 0.3 mcon 0.085 0.35] {
        rect $layer [expr {$x1 - $grow}] [expr {$y1 + $shrink}] [expr {$x1 + $grow}] [expr {$y2 - $shrink}]
        rect $layer [expr {$x2 - $grow}] [expr {$y1 + $shrink}] [expr {$x2 + $grow}] [expr {$y2 - $shrink}]
        rect $layer [expr {$x1 + $shrink}] [expr {$y1 - $grow}] [expr {$x2 - $shrink}] [expr {$y1 + $grow}]
        rect $layer [expr {$x1 + $shrink}] [expr {$y2 - $grow}] [expr {$x2 - $shrink}] [expr {$y2 + $grow}]
    }
}

# DEVICES
# Each distinct kit device is generated once; further copies place the same cell. A copy
# is placed with its centre at x y, turned by angle degrees.
proc place {name device x y angle args} {
    global generated
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        set before [cellname list children gs_string]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
        select cell $name
        set b [box values]
        set new [lmap c [cellname list children gs_string] {if {$c in $before} continue; set c}]
        set generated($key) [list [lindex $new 0] \
                                 [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] \
                                 [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]
        delete
    }
    lassign $generated($key) cell width height
    if {$angle % 180} { lassign [list $height $width] width height }
    box values [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    if {$angle} { getcell $cell $angle } else { getcell $cell }
    identify $name
    select clear
}

# A MOS is drawn by the kit's generator with its fingers side by side at a pitch of
# l + 0.29 (0.48 at least), source and drain columns on metal 1 with the drain column
# first. A one-finger device has a gate pad on metal 1 above and below; at l = 0.15 the
# fingers of a wider device have them in turn, below on even fingers, above on odd.
proc device {name model x y w l nf} {
    global devices
    place $name $model $x $y 0 w $w l $l nf $nf guard 0
    set devices($name) [list $x $y $w $l $nf [string index $model 0]]
}

proc geometry {name} {
    global devices
    uplevel 1 [list lassign $devices($name) x y w l nf type]
}

proc column {name k} {
    geometry $name
    expr {$x + ($k - $nf / 2.0) * max($l + 0.29, 0.48)}
}

proc finger {name j} {
    geometry $name
    expr {$x + ($j + 0.5 - $nf / 2.0) * max($l + 0.29, 0.48)}
}

proc pad {name side} {
    geometry $name
    set gap [expr {$type eq "p" ? 0.205 : 0.16}]
    expr {$y + $side * ($w / 2.0 + $gap + 0.115)}
}

# gate pads on one side joined on metal 1
proc strap {name side} {
    geometry $name
    set yp [pad $name $side]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    rect m1 [expr {[finger $name 0] - $half}] [expr {$yp - 0.115}] \
        [expr {[finger $name [expr {$nf - 1}]] + $half}] [expr {$yp + 0.115}]
    return $yp
}

# unused gate pad of a one-finger device grown outward to the least metal 1 area
proc cover {name side} {
    geometry $name
    set yp [pad $name $side]
    rect m1 [expr {$x - 0.145}] [expr {$yp - $side * 0.115}] [expr {$x + 0.145}] [expr {$yp + $side * 0.2}]
}

# THE UNITS
# res_high_po_5p73 at l = 4 um, turned so that its body lies along x: 8.16 um long with
# its heads, whose metal 1 spans 1.975 to 4.02 um either side of the centre and 2.845 um
# up and down. Unit k sits at position [tap_position k] of row [tap_row k]; every unit
# and dummy is the same cell in the same orientation.
proc ux {c} { global unit_pitch; expr {($c + 0.5) * $unit_pitch} }
proc uy {r} { global row_pitch tree_band; expr {$r * $row_pitch + ($tree_band + $row_pitch) / 2.0} }
set head 3.0            ;# head centre from the unit's centre
set half_head 2.845     ;# half height of a head's metal 1

for {set k 0} {$k < 256} {incr k} {
    place XR$k res_high_po_5p73 [ux [tap_position $k]] [uy [tap_row $k]] 90 l 4 guard 0
}
# dummies: both ends of each row, and two whole rows at positions -1 to 16
set whole {}
for {set c -1} {$c <= 16} {incr c} { lappend whole $c }
set d 0
for {set r -1} {$r <= 16} {incr r} {
    foreach c [expr {$r < 0 || $r > 15 ? $whole : {-1 16}}] {
        place XD[incr d] res_high_po_5p73 [ux $c] [uy $r] 90 l 4 guard 0
    }
}

# Neighbours in a row join head to head on metal 1, 1.84 um of metal 5.69 um wide. A
# row-end dummy lies under one plate of metal 1 with its neighbour's head, so both its
# ends are on that unit's net. The metal reaches 2 um from each unit's centre.
for {set r 0} {$r < 16} {incr r} {
    set y [uy $r]
    for {set c 0} {$c < 15} {incr c} {
        rect m1 [expr {[ux $c] + 2.0}] [expr {$y - $half_head}] [expr {[ux [expr {$c + 1}]] - 2.0}] [expr {$y + $half_head}]
    }
    rect m1 [expr {[ux -1] - 4.02}] [expr {$y - $half_head}] [expr {[ux 0] - 2.0}] [expr {$y + $half_head}]
    rect m1 [expr {[ux 15] + 2.0}] [expr {$y - $half_head}] [expr {[ux 16] + 4.02}] [expr {$y + $half_head}]
}

# TAPS
# Tap k is the lower end of unit k: the left head in an even row, the right head in an
# odd one. One via onto metal 2, down to the band edge and along it to the landing.
set labels {}
for {set k 0} {$k < 256} {incr k} {
    set r [tap_row $k]
    set xc [ux [tap_position $k]]
    set yc [uy $r]
    set xh [expr {$r % 2 ? $xc + $head : $xc - $head}]
    set yb [expr {$r * $row_pitch + $tree_band}]
    set landing [tap_landing $k]
    via1 $xh [expr {$yc - 2.45}]
    rect m2 [expr {$xh - 0.2}] $yb [expr {$xh + 0.2}] [expr {$yc - 2.29}]
    rect m2 [expr {min($xh, $xc) - 0.2}] $yb [expr {max($xh, $xc) + 0.2}] [expr {$yb + 0.4}]
    rect m2 {*}$landing
    lappend labels [expr {$k ? "T$k" : "SB"}] m2 $landing
}

# ROW TURNS AND STRAPS
# The string's current crosses from row to row on metal 2, 2.5 um wide in the turn lane
# and 4.6 um over the row-end dummies, through a via array on each head: extracted, a
# turn adds 2.2 ohm to a junction between units, 0.7 % of a unit (design notes, the drawn
# string). Even rows turn up at the right, odd rows at the left.
proc strap_head {xh y {low -1.6}} {
    rect via1 [expr {$xh - 0.8}] [expr {$y + $low}] [expr {$xh + 0.8}] [expr {$y + 2.6}]
}
proc strap_run {x1 x2 y} {
    rect m2 $x1 [expr {$y - 1.8}] $x2 [expr {$y + 2.8}]
}
for {set r 0} {$r < 15} {incr r} {
    if {$r % 2} {
        lassign $turn_lane_left x1 x2
        set xh [expr {[ux 0] - $head}]
        set xend [expr {$xh + 1.0}]
    } else {
        lassign $turn_lane_right x1 x2
        set xh [expr {[ux 15] + $head}]
        set xend [expr {$xh - 1.0}]
    }
    set xl [expr {$x1 + 0.25}]
    set xr [expr {$x2 - 0.25}]
    set lane_far [expr {$r % 2 ? $xl : $xr}]
    foreach row [list $r [expr {$r + 1}]] {
        strap_head $xh [uy $row]
        strap_run $xend $lane_far [uy $row]
    }
    rect m2 $xl [expr {[uy $r] - 1.8}] $xr [expr {[uy [expr {$r + 1}]] + 2.8}]
}

# FOOT AND TOP SWITCHES
# Both ends of the string are at the left: the foot beside unit 0, the top beside unit
# 255. Each is one device of the schematic's total width in six fingers, which LVS
# merges with the schematic's parallel devices. Every finger's body and source and drain
# are nodes of the extraction with wire resistance, which the whole DAC's benches solve
# at each point: 12 and 24 fingers gave 1,994 resistors, six and six 1,367, with the
# same drops across both switches (0.37 and 0.44 mV at tt, 16 uA). Fewer fingers of the
# foot raise its drop (1.08 mV with two), of the top gain nothing (0.48 mV with 12).
# Drain columns onto the string's strap by vias 1.6 um above the centre line, source
# columns onto the reference's track 2 um below it; the gate pads below and above
# joined by a bar left of the first column, which takes the gate's via below the pads.
# Returns the tap ring's corners.
proc string_switch {name model x_switch w nf yc} {
    global head
    device $name $model $x_switch $yc $w 0.15 $nf
    for {set k 0} {$k <= $nf} {incr k} {
        via1 [column $name $k] [expr {$yc + ($k % 2 ? -2.0 : 1.6)}]
    }
    rect m2 [expr {[column $name 1] - 0.2}] [expr {$yc - 2.2}] [expr {[column $name [expr {$nf - 1}]] + 0.2}] [expr {$yc - 1.8}]
    set xh [expr {[ux 0] - $head}]
    strap_head $xh $yc 0.8
    rect m2 [expr {[column $name 0] - 0.2}] [expr {$yc + 0.6}] [expr {$xh + 1.0}] [expr {$yc + 2.8}]
    set xb [expr {[column $name 0] - 0.65}]
    set yl [strap $name -1]
    set yu [strap $name 1]
    rect m1 $xb [expr {$yl - 0.65}] [expr {$xb + 0.32}] [expr {$yu + 0.115}]
    foreach yp [list $yl $yu] { rect m1 $xb [expr {$yp - 0.115}] [finger $name 0] [expr {$yp + 0.115}] }
    set half [expr {([column $name $nf] - [column $name 0]) / 2.0 + 1.6}]
    list [expr {$x_switch - $half}] [expr {$yc - $w / 2.0 - 1.8}] [expr {$x_switch + $half}] [expr {$yc + $w / 2.0 + 1.2}]
}

# foot: 12 x 5/0.15 drawn as six fingers of 10 um, SB to VREFL, gate on PDB
set y_foot [uy 0]
set x_foot -18.5
set foot_ring [string_switch XMFOOT nfet_01v8 $x_foot 10 6 $y_foot]
ring psd {*}$foot_ring
set vrefl_track [list [expr {[column XMFOOT 1] - 0.2}] [expr {$y_foot - 2.2}] [expr {[column XMFOOT 1] + 0.2}] [expr {$y_foot - 1.8}]]

# top: 24 x 10/0.15 drawn as six fingers of 40 um in its own well, ST to VREFH, gate on PDT
set y_top [uy 15]
set x_top -22.0
set top_ring [string_switch XMTOP pfet_01v8 $x_top 40 6 $y_top]
ring nsd {*}$top_ring
lassign $top_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
set vrefh_track [list [expr {[column XMTOP 1] - 0.2}] [expr {$y_top - 2.2}] [expr {[column XMTOP 1] + 0.2}] [expr {$y_top - 1.8}]]

# GATE DRIVERS
# Two inverters at the foot, left of the switches: PD to PDB (XMPDI, XMPDN), PDB to PDT
# (XMPTI, XMPTN). Each gate by its pad onto a metal 2 line 1.2 um to the left, each
# drain from N to P on metal 2; PDT rises to the top switch on metal 3.
set x_pd -42.0
set x_pt -37.0
set y_n 7.0
set y_p 16.0
foreach {nname pname x wn} [list XMPDN XMPDI $x_pd 0.5 XMPTN XMPTI $x_pt 1] {
    device $nname nfet_01v8 $x $y_n $wn 0.15 1
    device $pname pfet_01v8 $x $y_p 1 0.25 1
    foreach {name side ring_y} [list $nname 1 [expr {$y_n - 3.8}] $pname -1 [expr {$y_p + 3.8}]] {
        set yp [pad $name $side]
        rect m1 [expr {$x - 1.36}] [expr {$yp - 0.115}] [expr {$x + 0.145}] [expr {$yp + 0.115}]
        via1 [expr {$x - 1.2}] $yp
        cover $name [expr {-$side}]
        set xd [column $name 0]
        via1 $xd [expr {$name eq $nname ? $y_n : $y_p}]
        set xs [column $name 1]
        rect m1 [expr {$xs + 0.07}] $ring_y [expr {$xs + 0.32}] [expr {$name eq $nname ? $y_n + 0.15 : $y_p - 0.15}]
    }
    rect m2 [expr {$x - 0.47}] $y_n [expr {$x - 0.02}] $y_p
    rect m2 [expr {$x - 1.4}] [pad $nname 1] [expr {$x - 1.0}] [pad $pname -1]
}
ring psd [expr {$x_pd - 2.5}] [expr {$y_n - 3.8}] [expr {$x_pt + 2.5}] [expr {$y_n + 4.0}]
ring nsd [expr {$x_pd - 2.5}] [expr {$y_p - 3.0}] [expr {$x_pt + 2.5}] [expr {$y_p + 3.8}]
rect nwell [expr {$x_pd - 2.8}] [expr {$y_p - 3.3}] [expr {$x_pt + 2.8}] [expr {$y_p + 4.1}]

# PD: the first inverter's gate line, down below the N ring
set pd_line [list [expr {$x_pd - 1.4}] [expr {$y_n - 5.0}] [expr {$x_pd - 1.0}] [pad XMPDN 1]]
rect m2 {*}$pd_line

# PDB: the first inverter's drain and the second's gate up to a line above the P ring,
# along it to the foot's gate pads
set y_pdb [expr {$y_p + 5.0}]
set x_gate [expr {[column XMFOOT 0] - 0.49}]
rect m2 [expr {$x_pd - 0.47}] $y_p [expr {$x_pd - 0.02}] [expr {$y_pdb + 0.2}]
rect m2 [expr {$x_pt - 1.4}] [pad XMPTI -1] [expr {$x_pt - 1.0}] [expr {$y_pdb + 0.2}]
rect m2 [expr {$x_pd - 0.47}] [expr {$y_pdb - 0.2}] [expr {$x_gate + 0.2}] [expr {$y_pdb + 0.2}]
set y_gate [expr {[pad XMFOOT -1] - 0.45}]
rect m2 [expr {$x_gate - 0.2}] [expr {$y_pdb - 0.2}] [expr {$x_gate + 0.2}] $y_gate
via1 $x_gate $y_gate

# PDT: from the second inverter's drain on metal 3 to the top switch's lower gate pads
set x_pdt [expr {$x_pt - 0.25}]
set y_gate [expr {[pad XMTOP -1] - 0.45}]
set x_gate [expr {[column XMTOP 0] - 0.49}]
via2 $x_pdt $y_p
rect m3 [expr {$x_pdt - 0.2}] $y_p [expr {$x_pdt + 0.2}] $y_gate
via2 $x_pdt $y_gate
rect m2 $x_pdt [expr {$y_gate - 0.2}] $x_gate [expr {$y_gate + 0.2}]
via1 $x_gate $y_gate

# SUPPLIES AND DUMMY ROWS
# VDD on metal 3 from the drivers' N-well ring up the left side to the top switch's well
# ring and the upper dummy row; VSS on metal 1 from the drivers' and the foot's ring down
# to the lower dummy row. Each dummy row lies under one plate of metal 1.
set x_vdd [expr {$x_pt + 2.5}]
set y_dummy_top [uy 16]
via1 $x_vdd $y_p
via2 $x_vdd $y_p
set vdd_line [list [expr {$x_vdd - 0.5}] $y_p [expr {$x_vdd + 0.5}] $y_dummy_top]
rect m3 {*}$vdd_line
via2 $x_vdd $y_top
rect m2 $x_vdd [expr {$y_top - 0.2}] [lindex $top_ring 0] [expr {$y_top + 0.2}]
via1 [lindex $top_ring 0] $y_top
via2 $x_vdd $y_dummy_top
via1 $x_vdd $y_dummy_top
rect m1 [expr {$x_vdd - 0.5}] [expr {$y_dummy_top - $half_head}] [expr {[ux 16] + 4.02}] [expr {$y_dummy_top + $half_head}]

set x_vss [lindex $foot_ring 0]
set y_dummy_bottom [uy -1]
set vss_line [list [expr {$x_vss - 0.25}] $y_dummy_bottom [expr {$x_vss + 0.25}] [lindex $foot_ring 1]]
rect m1 {*}$vss_line
rect m1 [expr {$x_pt + 2.5}] [expr {$y_n - 3.915}] $x_vss [expr {$y_n - 3.685}]
rect m1 [expr {$x_vss - 0.25}] [expr {$y_dummy_bottom - $half_head}] [expr {[ux 16] + 4.02}] [expr {$y_dummy_bottom + $half_head}]

# PORTS, in the schematic's order
set ports [list VREFH m2 $vrefh_track VREFL m2 $vrefl_track PD m2 $pd_line VDD m3 $vdd_line VSS m1 $vss_line]
foreach {name layer area} [concat $ports $labels] {
    lassign $area x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

select top cell
gds write ../../gds/gs_string.gds
quit -noprompt
