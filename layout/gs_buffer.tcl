# SIZES SHARED WITH THE SCHEMATIC (um)
set cc_w 29           ;# XCC, MIM w
set cc_l 29           ;# XCC, MIM l
set rz_l 32           ;# XRZ, res_high_po_1p41 l
set no_w 90           ;# XMNO, output sink W, L = 2, drawn as four fingers
set po_w 35           ;# XMPO1..3, output device W each, L = 0.5, two fingers each
set sw_w 9.45         ;# XMSW1..4, handover switch W each, one finger
set sw_l 0.35         ;# XMSW1..4, handover switch L

drc off
snap internal
load gs_buffer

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

proc via3 {x y} {
    centred m3 $x $y 0.25 0.25
    centred m4 $x $y 0.25 0.25
    centred via3 $x $y 0.16 0.16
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

# frame between a box grown by inner and the same box grown by outer
proc frame {layer x1 y1 x2 y2 inner outer} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    rect $layer [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 - $inner}] [expr {$y2 + $outer}]
    rect $layer [expr {$x2 + $inner}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    rect $layer [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 - $inner}]
    rect $layer [expr {$x1 - $outer}] [expr {$y2 + $inner}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
}

# DEVICES
# A kit device is placed with its centre at x y. The generator draws the fingers side by
# side at a pitch of l + 0.29, source and drain columns on metal 1 with the drain column
# first, and a gate pad on metal 1 above and below each finger.
proc place {name cell x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$cell $name {*}$args
    select cell $name
    set b [box values]
    move to [um [expr {$x - ([lindex $b 2] - [lindex $b 0]) / 400.0}]] \
        [um [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 400.0}]]
    select clear
}

proc device {name model x y w l nf} {
    global devices
    place $name $model $x $y w $w l $l nf $nf guard 0
    set devices($name) [list $x $y $w $l $nf [string index $model 0]]
}

proc geometry {name} {
    global devices
    uplevel 1 [list lassign $devices($name) x y w l nf type]
}

proc column {name k} {
    geometry $name
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

proc finger {name j} {
    geometry $name
    expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}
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

# dummy: gate strap joined to its drain column
proc tie {name side} {
    geometry $name
    set yp [strap $name $side]
    set x0 [column $name 0]
    rect m1 [expr {$x0 - 0.115}] $yp [expr {$x0 + 0.3}] [expr {$y + $side * ($w / 2.0 - 0.3)}]
}

# TRACKS AND TRUNKS
# One metal 3 trunk a net in a channel between the two columns of rows. Each row's
# nets run on metal 2 tracks from the trunk to the farthest via they serve: body
# tracks over the devices, gate tracks in the channel beside the gate pads. Nets that
# carry signal sit between supply or bias trunks.
set nets {NTG PARKB SP PARK INP VSW INN SN VSS C1 VCN C2 VDD A1 VBP A2 VCP B1 VBN V1 OUT}
set index 0
foreach net $nets {
    set trunk($net) [expr {34.0 + 0.9 * $index}]
    incr index
}
set left_edge [expr {$trunk(NTG) - 2.4}]
set right_edge [expr {$trunk(OUT) + 2.4}]

proc at {offset} {
    global edge dir
    expr {$edge + $dir * $offset}
}

# Tracks of the left column cross the channel on metal 4, so they never meet those of
# the right column at the same height.
proc track {net y args} {
    global trunk span left_edge
    set x0 $trunk($net)
    set far $x0
    foreach x $args { if {abs($x - $x0) > abs($far - $x0)} { set far $x } }
    if {$far >= $x0} {
        rect m2 [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {$far + 0.2}] [expr {$y + 0.2}]
        via2 $x0 $y
    } else {
        set xb [expr {$left_edge + 1.0}]
        rect m2 [expr {$far - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
        via2 $xb $y
        via3 $xb $y
        rect m4 $xb [expr {$y - 0.2}] $x0 [expr {$y + 0.2}]
        via3 $x0 $y
    }
    lappend span($net) $y
}

# source or drain column k onto the body track of net
proc tap {name k net} {
    global ybody reach_body
    set x [column $name $k]
    via1 $x $ybody($net)
    lappend reach_body($net) $x
}

# gate pads on one side onto the gate track of net, by a stub from finger j
proc gate {name side net {j 0}} {
    global ygate reach_gate
    set yp [strap $name $side]
    set xf [finger $name $j]
    rect m1 [expr {$xf - 0.15}] $yp [expr {$xf + 0.15}] $ygate($net)
    via1 $xf $ygate($net)
    lappend reach_gate($net) $xf
}

proc body_tracks {} {
    global ybody reach_body
    foreach net [array names reach_body] { track $net $ybody($net) {*}$reach_body($net) }
    array unset reach_body
}

proc gate_tracks {} {
    global ygate reach_gate
    foreach net [array names reach_gate] { track $net $ygate($net) {*}$reach_gate($net) }
    array unset reach_gate
}

# ring side facing the channel onto a track of net
proc ring_tap {net x y} {
    via1 $x $y
    track $net $y $x
}

# one-finger switch: drain by metal 2 down to its own track, source by metal 1 down to the ring
proc park_switch {name ydrain drain yring} {
    geometry $name
    set xd [column $name 0]
    via1 $xd $y
    rect m2 [expr {$xd - 0.15}] $ydrain [expr {$xd + 0.15}] $y
    track $drain $ydrain $xd
    set xs [column $name 1]
    rect m1 [expr {$xs + 0.07}] $yring [expr {$xs + 0.32}] [expr {$y + 0.15}]
    cover $name -1
}

# LEFT COLUMN: N SIDE AND PARK SWITCHES
set edge $left_edge
set dir -1

# N tail mirror: XMND and XMNT as four units each, D T D T T D T D
set y0 2.0
set yc [expr {$y0 + 8.7}]
array set ybody [list VSS [expr {$yc - 4}] NTG $yc SN [expr {$yc + 4}]]
set ygate(NTG) [expr {$yc + 8.6}]
foreach {index device drain} {0 XMNDA NTG 1 XMNTA SN 2 XMNDB NTG 3 XMNTB SN
                              4 XMNTC SN 5 XMNDC NTG 6 XMNTD SN 7 XMNDD NTG} {
    device $device nfet_01v8_lvt [at [expr {2.5 + 3.6 * $index}]] $yc 15 1 2
    tap $device 0 $drain
    tap $device 2 $drain
    tap $device 1 VSS
    gate $device 1 NTG
}
body_tracks
gate_tracks
set ytop [expr {$yc + 9.4}]
ring psd $edge $y0 [at 30.2] $ytop
via1 $edge $ybody(VSS)

# N input pair: isolated p-well over deep n-well, body on SN; A B B A over B A A B,
# dummies at the row ends, a tap ring on SN and the deep n-well's own ring on VDD
set edge [expr {$left_edge - 1.5}]
set y0 [expr {$ytop + 2.5 + 1.915}]
set yb [expr {$y0 + 4.99}]
set ya [expr {$yb + 10.9}]
array set ygate [list INN [expr {$yb + 4.9}] INP [expr {$yb + 5.8}]]
foreach {yrow names side finger} [list $ya {XMNDUM1 XMNN1 XMNP1 XMNP2 XMNN2 XMNDUM2} -1 0 \
                                       $yb {XMNDUM3 XMNP3 XMNN3 XMNN4 XMNP4 XMNDUM4} 1 1] {
    array set ybody [list A1 [expr {$yrow - 2.4}] SN $yrow A2 [expr {$yrow + 2.4}]]
    set index 0
    foreach device $names {
        device $device nfet_01v8_lvt [at [expr {1.935 + 2.6 * $index}]] $yrow 7.5 0.5 2
        switch -glob $device {
            XMNDUM* { tie $device $side; set drain SN }
            XMNN* { gate $device $side INN $finger; set drain A1 }
            XMNP* { gate $device $side INP $finger; set drain A2 }
        }
        tap $device 0 $drain
        tap $device 2 $drain
        tap $device 1 SN
        incr index
    }
    body_tracks
    via1 $edge $ybody(SN)
}
gate_tracks
set far [at 16.87]
set ytop [expr {$ya + 4.99}]
ring psd $edge $y0 $far $ytop
rect pwell [expr {$edge + 0.485}] [expr {$y0 - 0.485}] [expr {$far - 0.485}] [expr {$ytop + 0.485}]
rect dnwell [expr {$edge + 1.515}] [expr {$y0 - 1.515}] [expr {$far - 1.515}] [expr {$ytop + 1.515}]
frame nwell $far $y0 $edge $ytop 0.485 1.915
ring nsd [expr {$edge + 1.215}] [expr {$y0 - 1.215}] [expr {$far - 1.215}] [expr {$ytop + 1.215}]
ring_tap VDD [expr {$edge + 1.215}] [expr {$y0 - 0.6}]
set ytop [expr {$ytop + 1.915}]

# N cascodes, then the bottom mirror as two units a side, 1 2 2 1
set edge $left_edge
set y0 [expr {$ytop + 2.5}]
set yc [expr {$y0 + 6.2}]
array set ybody [list V1 [expr {$yc + 4}] C1 [expr {$yc + 2}] VSS $yc C2 [expr {$yc - 2}] B1 [expr {$yc - 4}]]
array set ygate [list VCN [expr {$yc + 6.1}] B1 [expr {$yc + 6.9}]]
foreach {offset device drain source} {1.5 XMNC1 B1 C1 3.5 XMNC2 V1 C2} {
    device $device nfet_01v8 [at $offset] $yc 10 0.5 1
    tap $device 0 $drain
    tap $device 1 $source
    gate $device 1 VCN
}
foreach {index device drain} {0 XMNM1A C1 1 XMNM2A C2 2 XMNM2B C2 3 XMNM1B C1} {
    device $device nfet_01v8 [at [expr {6.3 + 3.6 * $index}]] $yc 5 2 1
    tap $device 0 $drain
    tap $device 1 VSS
    gate $device 1 B1
}
body_tracks
gate_tracks
set ytop [expr {$yc + 7.7}]
ring psd $edge $y0 [at 19.4] $ytop
via1 $edge $ybody(VSS)

# park switches, N side: drains on tracks below, gates on PARK above
set y0 [expr {$ytop + 2.5}]
set yc [expr {$y0 + 3.8}]
set ygate(PARK) [expr {$yc + 2.0}]
foreach {offset device w drain ydrain} [list 1.5 XMNTK 0.5 NTG [expr {$y0 + 2.4}] \
                                             3.5 XMTI2 0.5 PARKB [expr {$y0 + 1.6}] \
                                             5.5 XMNK 2 OUT [expr {$y0 + 0.8}]] {
    device $device nfet_01v8 [at $offset] $yc $w 0.15 1
    gate $device 1 PARK
    park_switch $device $ydrain $drain $y0
}
gate_tracks
set ytop [expr {$yc + 2.8}]
ring psd $edge $y0 [at 7.0] $ytop
ring_tap VSS $edge $yc

# park switches, P side, and the N tail's keep-alive on VBP
set y0 [expr {$ytop + 2.5}]
set yc [expr {$y0 + 4.0}]
array set ygate [list PARK [expr {$yc + 1.7}] PARKB [expr {$yc + 2.5}] VBP [expr {$yc + 3.3}]]
foreach {offset device model l gate_net drain ydrain} [list \
        1.5 XMTI1 pfet_01v8 0.15 PARK PARKB [expr {$yc - 1.6}] \
        3.5 XMPK pfet_01v8 0.15 PARKB V1 [expr {$yc - 2.4}] \
        6.5 XMKA pfet_01v8_lvt 2 VBP NTG [expr {$yc - 3.2}]] {
    device $device $model [at $offset] $yc 1 $l 1
    gate $device 1 $gate_net
    park_switch $device $ydrain $drain $y0
}
gate_tracks
ring_tap VDD $edge $yc
set ytop [expr {$yc + 4.1}]
ring nsd $edge $y0 [at 8.5] $ytop
rect nwell [at -0.3] [expr {$y0 - 0.3}] [at 8.8] [expr {$ytop + 0.3}]

# RIGHT COLUMN: P SIDE AND OUTPUT STAGE
set edge $right_edge
set dir 1

# P input pair and handover switch: own n-well on SP; A B S S B A over B A S S A B,
# dummies at the row ends
set y0 2.0
set yb [expr {$y0 + 8.04}]
set ya [expr {$yb + 17.6}]
array set ygate [list INN [expr {$yb + 7.95}] INP [expr {$yb + 8.8}] VSW [expr {$yb + 9.65}]]
foreach {yrow names side finger} [list $ya {XMPDUM1 XMPN1 XMPP1 XMSW1 XMSW2 XMPP2 XMPN2 XMPDUM2} -1 0 \
                                       $yb {XMPDUM3 XMPP3 XMPN3 XMSW3 XMSW4 XMPN4 XMPP4 XMPDUM4} 1 1] {
    set spread [expr {min(4.2, $sw_w / 2.0 - 0.35)}]
    array set ybody [list C1 [expr {$yrow - $spread}] NTG [expr {$yrow - $spread / 3.0}] \
                         C2 [expr {$yrow + $spread / 3.0}] SP [expr {$yrow + $spread}]]
    set index 0
    foreach device $names {
        set x [at [expr {2.435 + 3.6 * $index}]]
        if {[string match XMSW* $device]} {
            device $device pfet_01v8_lvt $x $yrow $sw_w $sw_l 1
            gate $device $side VSW
            cover $device [expr {-$side}]
            tap $device 0 NTG
            tap $device 1 SP
        } else {
            device $device pfet_01v8_lvt $x $yrow 13.5 1 2
            switch -glob $device {
                XMPDUM* { tie $device $side; set drain SP }
                XMPN* { gate $device $side INN $finger; set drain C1 }
                XMPP* { gate $device $side INP $finger; set drain C2 }
            }
            tap $device 0 $drain
            tap $device 2 $drain
            tap $device 1 SP
        }
        incr index
    }
    body_tracks
    via1 $edge $ybody(SP)
}
gate_tracks
set ytop [expr {$ya + 8.04}]
ring nsd $edge $y0 [at 30.07] $ytop
rect nwell [at -0.3] [expr {$y0 - 0.3}] [at 30.37] [expr {$ytop + 0.3}]

# P cascodes, then folding sources and tail in two rows, A1 T A2 T over T A2 T A1,
# with one common centroid for all three; gates on VBP in the channel between the rows
set y0 [expr {$ytop + 2.5}]
set yl [expr {$y0 + 8.8}]
set yu [expr {$yl + 19.1}]
array set ygate [list VCP [expr {$yl + 8.7}] VBP [expr {$yl + 9.5}]]
foreach {yrow units side cascode drain offsets} [list \
        $yl {XMPF1 A1 XMPT1 tail XMPF3 A2 XMPT2 tail} 1 XMPC1 B1 {A1 3.6 B1 1.2 VDD -1.2 A2 -3.6 SP -5.4} \
        $yu {XMPT3 tail XMPF4 A2 XMPT4 tail XMPF2 A1} -1 XMPC2 V1 {SP 5.4 A1 3.6 VDD 1.2 V1 -1.2 A2 -3.6}] {
    array unset ybody
    foreach {net offset} $offsets { set ybody($net) [expr {$yrow + $offset}] }
    device $cascode pfet_01v8_lvt [at 1.54] $yrow 10 0.5 1
    tap $cascode 0 $drain
    tap $cascode 1 [expr {$cascode eq "XMPC1" ? "A1" : "A2"}]
    gate $cascode $side VCP
    set cursor 4.08
    foreach {device kind} $units {
        if {$kind eq "tail"} {
            set half 2.435
            device $device pfet_01v8_lvt [at [expr {$cursor + $half}]] $yrow 12.5 2 2
            foreach k {0 2} { tap $device $k SP }
            tap $device 1 VDD
        } else {
            set half 4.725
            device $device pfet_01v8_lvt [at [expr {$cursor + $half}]] $yrow 15 2 4
            foreach k {0 2 4} { tap $device $k $kind }
            foreach k {1 3} { tap $device $k VDD }
        }
        gate $device $side VBP
        set cursor [expr {$cursor + 2 * $half + 1.0}]
    }
    body_tracks
    via1 $edge $ybody(VDD)
}
gate_tracks
set ytop [expr {$yu + 8.8}]
ring nsd $edge $y0 [at $cursor] $ytop

# well tap between the rows, on local interconnect under the gate stubs
set ytap [expr {$yl + 10.3}]
rect nsd $edge [expr {$ytap - 0.085}] [at $cursor] [expr {$ytap + 0.085}]
rect li $edge [expr {$ytap - 0.085}] [at $cursor] [expr {$ytap + 0.085}]
rect nsc [at 0.4] [expr {$ytap - 0.085}] [at [expr {$cursor - 0.4}]] [expr {$ytap + 0.085}]
rect nwell [at -0.3] [expr {$y0 - 0.3}] [at [expr {$cursor + 0.3}]] [expr {$ytop + 0.3}]

# output device, sink, nulling resistor and Miller capacitor side by side
set half_po [expr {$po_w / 4.0}]
set half_no [expr {$no_w / 8.0}]
set half_cc [expr {$cc_l / 2.0 + 0.2}]
set v1_offset [expr {-($half_po + 0.435 + 0.7)}]
set vbn_offset [expr {min(-($half_no + 0.39 + 0.7), $v1_offset - 0.8)}]
set half_rz [expr {$rz_l / 2.0 + 2.91}]
set low [expr {min($v1_offset - 1.1, $vbn_offset - 0.885, -$half_cc, -$half_rz)}]
set y0 [expr {$ytop + 2.5}]
set yc [expr {$y0 - $low}]
array set ybody [list OUT $yc VDD [expr {$yc + 3}] VSS [expr {$yc - 3}]]
array set ygate [list V1 [expr {$yc + $v1_offset}] VBN [expr {$yc + $vbn_offset}]]
foreach index {0 1 2} {
    set device XMPO[expr {$index + 1}]
    device $device pfet_01v8 [at [expr {1.935 + 2.6 * $index}]] $yc [expr {$po_w / 2.0}] 0.5 2
    foreach k {0 2} { tap $device $k OUT }
    tap $device 1 VDD
    gate $device -1 V1
}
set sink_edge [at 10.87]
device XMNO nfet_01v8 [at 16.595] $yc [expr {$no_w / 4.0}] 2 4
foreach k {0 2 4} { tap XMNO $k OUT }
foreach k {1 3} { tap XMNO $k VSS }
gate XMNO -1 VBN
set xrz [at 24.32]
set ymz [expr {$yc + $rz_l / 2.0 + 1.0}]
place XRZ res_high_po_1p41 $xrz $yc l $rz_l
set xcc [at [expr {27.855 + $cc_w / 2.0 + 0.93}]]
place XCC cap_mim_m3_1 $xcc $yc w $cc_w l $cc_l
set plate [expr {$xcc - $cc_w / 2.0 - 0.93}]

# V1 down to the nulling resistor's near end
lappend reach_gate(V1) $xrz
set yv1 [expr {$yc - $rz_l / 2.0 - 1.0}]
via1 $xrz $yv1
rect m2 [expr {$xrz - 0.2}] $yv1 [expr {$xrz + 0.2}] $ygate(V1)
lappend reach_body(OUT) [expr {$plate - 0.8}]
body_tracks
gate_tracks
via1 $edge $ybody(VDD)
via1 $sink_edge $ybody(VSS)

# capacitor's bottom plate onto OUT
via2 [expr {$plate - 0.8}] $yc
rect m3 [expr {$plate - 1.0}] [expr {$yc - 0.3}] [expr {$plate + 0.3}] [expr {$yc + 0.3}]

# nulling resistor's far end onto the capacitor's top plate
via1 $xrz [expr {$ymz - 0.5}]
rect m2 [expr {$xrz - 0.3}] [expr {$ymz - 0.7}] [expr {$xrz + 0.3}] [expr {$ymz + 0.3}]
via2 $xrz [expr {$ymz + 0.1}]
rect m3 [expr {$xrz - 0.3}] [expr {$ymz - 0.1}] [expr {$xrz + 0.3}] [expr {$ymz + 1.2}]
via3 $xrz [expr {$ymz + 0.9}]
rect m4 [expr {$xrz - 0.3}] [expr {$ymz + 0.6}] [expr {$plate + 1.6}] [expr {$ymz + 1.2}]
rect m4 [expr {$plate + 0.6}] [expr {min($yc, $ymz + 0.6)}] [expr {$plate + 1.6}] [expr {max($yc, $ymz + 1.2)}]
box values [um [expr {$xrz - 0.3}]] [um [expr {$ymz + 0.6}]] [um [expr {$xrz + 0.3}]] [um [expr {$ymz + 1.2}]]
label MZ c m4

set ring_po [expr {$half_po + 0.485 + 0.8}]
ring nsd $edge [expr {$ygate(V1) - 0.8}] [at 9.07] [expr {$yc + $ring_po}]
rect nwell [at -0.3] [expr {$ygate(V1) - 1.1}] [at 9.37] [expr {$yc + $ring_po + 0.3}]
ring psd $sink_edge [expr {$ygate(VBN) - 0.8}] [at 22.32] [expr {$yc + $half_no + 1.24}]
set ytop [expr {max($yc + $half_cc, $yc + $ring_po + 0.3, $yc + $half_no + 1.325, $ymz + 1.2, $yc + $half_rz)}]

# TRUNKS AND LABELS
set ports {INP INN OUT VBN VBP VCN VCP VSW PARK VDD VSS}
foreach net $nets {
    set x $trunk($net)
    set ylow [expr {[tcl::mathfunc::min {*}$span($net)] - 0.2}]
    set yhigh [expr {[tcl::mathfunc::max {*}$span($net)] + 1.0}]
    rect m3 [expr {$x - 0.2}] $ylow [expr {$x + 0.2}] $yhigh
    box values [um [expr {$x - 0.2}]] [um [expr {$yhigh - 0.8}]] [um [expr {$x + 0.2}]] [um $yhigh]
    label $net c m3
    if {$net in $ports} { port make }
}

select top cell
gds write ../../gds/gs_buffer.gds
quit -noprompt
