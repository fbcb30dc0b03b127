# The 256-tap transmission-gate tree and its bit drivers, drawn into the frame of
# layout/floorplan.tcl. One 16-leaf subtree (levels 0 to 3) in each row's tree band,
# levels 4 to 7 in a column right of the right turn lane, the drivers at its foot.
set here [file dirname [file normalize [info script]]]
source [file join $here floorplan.tcl]

# SIZES SHARED WITH THE SCHEMATIC (spice/gen_tree.tcl), um
# tree gate unit per level: level, tgates in parallel, each N w/0.15 and P w/l, all lvt
set units {
    0 1 4 6 0.35
    1 1 4 6 0.35
    2 2 4 6 0.6
    3 2 4 8 0.6
    4 2 4 8 0.6
    5 2 4 8 0.6
    6 2 4 8 0.6
    7 2 4 8 0.6
}
foreach {level count wn wp lp} $units { set size($level) [list $count $wn $wp $lp] }
# bit drivers: level, final inverter N W (P 3.75 times, at L = 0.2)
set finals {0 12 1 12 2 9 3 9 4 1.5 5 0.84 6 0.84 7 0.84}
set pratio 3.75

drc off
snap internal
load gs_tree

# DRAWING HELPERS
proc um {v} { format %.3fum [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# centres on the grid first, so that a via keeps its full size wherever it falls
proc centred {layer x y halfwidth halfheight} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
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

proc hwire {layer x1 x2 y {half 0.15}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vwire {layer x y1 y2 {half 0.15}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# tap strip on a centre line: diffusion, contacts, local interconnect and a metal 1 rail
proc strip {tap x1 x2 y} {
    set contact [dict get {psd psc nsd nsc} $tap]
    rect $tap $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.35}] [expr {$y - 0.085}] [expr {$x2 - 0.35}] [expr {$y + 0.085}]
}

proc label_at {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# DEVICES
# Each distinct device is generated once and placed as copies, its diffusion centred at
# x y. The kit's generator draws the fingers at a pitch of l + 0.29, source and drain
# columns on metal 1 over the diffusion, and gate pads on metal 1 on the sides asked for
# (top, bottom); with pads on one side it centres the whole cell, which moves the
# diffusion away from the pads by 0.155 um (N) or 0.18 um (P).
proc device {model w l nf top bottom x y} {
    global generated
    set key [list $model $w $l $nf $top $bottom]
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        set name gen[array size generated]
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc $top botc $bottom
        set generated($key) [instance list celldef $name]
        select cell $name
        delete
        select clear
    }
    set shift [expr {[string match n* $model] ? 0.155 : 0.18}]
    if {$top && !$bottom} { set y [expr {$y + $shift}] }
    if {$bottom && !$top} { set y [expr {$y - $shift}] }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $generated($key) child 0 0
    select clear
}

# x of column k of a device of nf fingers at x0
proc col {x0 l nf k} { expr {$x0 + ($k - $nf / 2.0) * ($l + 0.29)} }
proc half {l nf} { expr {$nf * ($l + 0.29) / 2.0 + 0.115} }

# gray code and the parity of a child's index: odd children are gated on by SEL
proc gray {k} { expr {$k ^ ($k >> 1)} }
proc odd {g} { expr {[gray $g] & 1} }

# TREE GATE UNITS
# A unit is one or two tgates side by side, each an N (gate pad below) under a P (gate pad
# above), their left columns (child, A) and right columns (parent, B) joined on metal 1
# across the gap between them. In the gap each joined column drops a via onto the metal 2
# track of its node. Relative to the unit's base: N tops at 7.6, P bottoms at 11.2.
set n_top 7.6
set p_bottom 11.2

proc unit {level xs ybase yA yB} {
    global size n_top p_bottom
    lassign $size($level) count wn wp lp
    set pads {}
    foreach x0 $xs {
        set yn [expr {$ybase + $n_top - $wn / 2.0}]
        set yp [expr {$ybase + $p_bottom + $wp / 2.0}]
        device nfet_01v8_lvt $wn 0.15 1 0 1 $x0 $yn
        device pfet_01v8_lvt $wp $lp 1 1 0 $x0 $yp
        set cp [expr {($lp + 0.29) / 2.0}]
        foreach side {-1 1} y [list $yA $yB] {
            set xo [expr {$x0 + $side * 0.105}]
            set xi [expr {$x0 + $side * ($cp + 0.115)}]
            rect m1 $xo [expr {$ybase + $n_top - 0.1}] $xi [expr {$ybase + $p_bottom + 0.1}]
            if {$y ne ""} { via1 [expr {($xo + $xi) / 2.0}] $y }
        }
        lappend pads $x0 [expr {$ybase + $n_top - $wn - 0.275}] [expr {$ybase + $p_bottom + $wp + 0.32}] $cp
    }
    return $pads
}

# A and B vias of a unit's tgates
proc ax {x0 lp} { expr {$x0 - (($lp + 0.29) / 2.0 + 0.22) / 2.0} }
proc bx {x0 lp} { expr {$x0 + (($lp + 0.29) / 2.0 + 0.22) / 2.0} }

# SUBTREES IN THE ROW BANDS
# Band, relative to the row's base: VSS tap strip at 1.0; the N gates' lines on metal 3
# at 1.8 + 0.75 k, under and beside the N row; node tracks N1 to N4 on metal 2 in the
# gap; the P gates' lines at 11.6 + 0.75 k over the P row; the n-well tap on VDD at
# 20.1; the tap landings on the band edge at 22. Line k is 2 level + (0 SEL, 1 SELB).
array set track {1 8.3 2 9.0 3 9.7 4 10.4}
proc nline {k} { expr {1.8 + 0.75 * $k} }
proc pline {k} { expr {11.6 + 0.75 * $k} }
set vss_y 1.0
set vdd_y 20.1
# metal 2 trunks of SEL0-3 and SELB0-3 right of the turn lane, then VSS and VDD
set lane_right [lindex $turn_lane_right 1]
proc trunk {k} { expr {$::lane_right + 1.5 + 0.9 * $k} }
set vss_x [expr {[trunk 7] + 1.2}]
set vdd_x [expr {$vss_x + 1.2}]
set column_left [expr {$vdd_x + 1.8}]

# offsets in a position: the level-0 unit puts its child column under the tap landing
set leaf_offset [expr {0.5 * $unit_pitch + 0.32}]
proc unit_xs {level p} {
    global unit_pitch leaf_offset
    set x [expr {$p * $unit_pitch}]
    if {$level == 0} { return [expr {$x + $leaf_offset}] }
    if {$level == 1} { return [expr {$x + 8.0}] }
    return [list [expr {$x + 7.1}] [expr {$x + 9.1}]]
}

# gate pads of a band unit dropped on metal 2 onto their lines
proc band_gates {pads level g ybase} {
    set n [odd $g]
    foreach {x0 ynpad yppad cp} $pads {
        set xn [expr {$x0 + 0.75}]
        set xp [expr {$x0 + $cp + 0.5}]
        foreach {xv ypad k yline} [list $xn $ynpad [expr {2 * $level + 1 - $n}] [nline [expr {2 * $level + 1 - $n}]] \
                                       $xp $yppad [expr {2 * $level + $n}] [pline [expr {2 * $level + $n}]]] {
            rect m1 [expr {$x0 - 0.145}] [expr {$ypad - 0.115}] [expr {$xv + 0.16}] [expr {$ypad + 0.115}]
            via1 $xv $ypad
            vwire m2 $xv $ypad [expr {$ybase + $yline}] 0.2
            via2 $xv [expr {$ybase + $yline}]
            global reach
            lappend reach($k) $xv
        }
    }
}

# THE COLUMN: LEVELS 4 TO 7
# Each level in a column of its own units: the SEL line (metal 4) on its left, two tgates,
# the SELB line on its right, then the metal 3 line of its parent node, which the next
# level's units reach on metal 2. Level 4 sits in every row, 5 in odd rows, 6 in rows
# 4k + 2, each in the band's frame; level 7 and TN at the foot.
proc sub {level} { expr {$::column_left + 7.0 * ($level - 4) + ($level == 7 ? 1.0 : 0.0)} }
proc sel_x {level polarity} { expr {[sub $level] + ($polarity ? 6.0 : 1.0)} }
proc node_x {level g} {
    if {$level == 7} { return [expr {[sub 6] + 7.0 + 0.9 * $g}] }
    expr {[sub [expr {$level - 1}]] + 7.0}
}
set tn_x [expr {[sub 7] + 7.0}]
set column_right [expr {[sub 6] + 6.5}]

proc via_stack {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# gate pads of a column unit strapped on metal 1 to their lines
proc column_gates {pads level g} {
    set n [odd $g]
    set xs {}
    foreach {x0 ynpad yppad cp} $pads { lappend xs $x0 }
    lassign $pads - ynpad yppad
    foreach ypad [list $ynpad $yppad] polarity [list [expr {1 - $n}] $n] {
        set xl [sel_x $level $polarity]
        rect m1 [tcl::mathfunc::min $xl [expr {[lindex $xs 0] - 0.145}]] [expr {$ypad - 0.115}] \
            [tcl::mathfunc::max $xl [expr {[lindex $xs end] + 0.145}]] [expr {$ypad + 0.115}]
        via_stack $xl $ypad
    }
}

proc column_unit {level g ybase {yA 10.4} {yB 8.3}} {
    global size track tn_x
    set x [sub $level]
    set xs [list [expr {$x + 2.5}] [expr {$x + 4.5}]]
    set lp [lindex $size($level) 3]
    set yA [expr {$ybase + $yA}]
    set yB [expr {$ybase + $yB}]
    set pads [unit $level $xs $ybase $yA $yB]
    column_gates $pads $level $g
    # child node on the left, parent on the right
    set xin [expr {$level == 4 ? $x + 0.5 : [node_x $level $g]}]
    set xout [expr {$level == 7 ? $tn_x : [node_x [expr {$level + 1}] [expr {$g >> 1}]]}]
    hwire m2 [expr {$xin - 0.2}] [expr {[ax [lindex $xs 1] $lp] + 0.2}] $yA
    via2 $xin $yA
    hwire m2 [expr {[bx [lindex $xs 0] $lp] - 0.2}] [expr {$xout + 0.2}] $yB
    via2 $xout $yB
    global reach_node
    lappend reach_node([expr {$level + 1}],[expr {$g >> 1}]) $yB
    lappend reach_node($level,$g) $yA
}

proc column_row {r yb} {
    global column_left column_right vss_x vdd_x vss_y vdd_y
    column_unit 4 $r $yb
    if {$r % 2 == 1} { column_unit 5 [expr {$r >> 1}] $yb }
    if {$r % 4 == 2} { column_unit 6 [expr {$r >> 2}] $yb }
    strip psd [expr {$column_left + 0.5}] $column_right [expr {$yb + $vss_y}]
    rect nwell [expr {$column_left + 0.5}] [expr {$yb + 10.7}] $column_right [expr {$yb + 20.6}]
    strip nsd [expr {$column_left + 1.0}] [expr {$column_right - 0.5}] [expr {$yb + $vdd_y}]
    hwire m1 0.5 $column_right [expr {$yb + $vss_y}] 0.115
    hwire m1 1.0 $column_right [expr {$yb + $vdd_y}] 0.115
    via1 $vss_x [expr {$yb + $vss_y}]
    via1 $vdd_x [expr {$yb + $vdd_y}]
}

set band_right [expr {16 * $unit_pitch - 0.5}]
for {set r 0} {$r < 16} {incr r} {
    set yb [expr {$r * $row_pitch}]
    array unset reach
    array unset span
    for {set level 0} {$level < 4} {incr level} {
        set lp [lindex $size($level) 3]
        for {set g 0} {$g < (16 >> $level)} {incr g} {
            # the unit joining positions g 2^level to (g + 1) 2^level - 1 sits in the
            # right half's first position (level 0: its own)
            set p [expr {$level == 0 ? $g : $g * (1 << $level) + (1 << ($level - 1))}]
            set xs [unit_xs $level $p]
            set yA [expr {$level == 0 ? "" : $yb + $track($level)}]
            set pads [unit $level $xs $yb $yA [expr {$yb + $track([expr {$level + 1}])}]]
            band_gates $pads $level $g $yb
            foreach x0 $xs {
                if {$level > 0} { lappend span($level,$g) [ax $x0 $lp] }
                lappend span([expr {$level + 1}],[expr {$g >> 1}]) [bx $x0 $lp]
            }
            if {$level == 0} {
                # the leaf: child column up on metal 2 to the tap landing
                set c $g
                set k [expr {16 * $r + ($r % 2 ? 15 - $c : $c)}]
                set xa [expr {($c + 0.5) * $unit_pitch}]
                set ytop [expr {$yb + $p_bottom + 6 - 0.4}]
                via1 $xa $ytop
                lassign [tap_landing $k] x1 y1 x2 y2
                rect m2 [expr {$xa - 0.2}] $ytop [expr {$xa + 0.2}] $y1
                rect m2 $x1 $y1 $x2 $y2
                box values [um $x1] [um $y1] [um $x2] [um $y2]
                label T$k c m2
                port make
            }
        }
    }
    # node tracks on metal 2; N4 leaves the band on metal 3 across the lane
    foreach key [array names span] {
        lassign [split $key ,] level g
        set xs [lsort -real $span($key)]
        set y [expr {$yb + $track($level)}]
        set x2 [lindex $xs end]
        if {$level == 4} { set x2 [expr {[lindex $turn_lane_right 0] - 1.0}] }
        hwire m2 [expr {[lindex $xs 0] - 0.2}] [expr {$x2 + 0.2}] $y
    }
    set x_n4 [expr {[lindex $turn_lane_right 0] - 1.0}]
    via2 $x_n4 [expr {$yb + $track(4)}]
    hwire m3 $x_n4 [expr {$column_left + 0.5}] [expr {$yb + $track(4)}] 0.2
    # select lines on metal 3 to their trunks
    for {set k 0} {$k < 8} {incr k} {
        foreach y [list [nline $k] [pline $k]] {
            hwire m3 [expr {[tcl::mathfunc::min {*}$reach($k)] - 0.2}] [trunk $k] [expr {$yb + $y}] 0.2
            via2 [trunk $k] [expr {$yb + $y}]
        }
    }
    # wells and taps, rails across the lane onto the supply trunks
    strip psd 0.5 $band_right [expr {$yb + $vss_y}]
    rect nwell 0.5 [expr {$yb + 10.7}] $band_right [expr {$yb + 20.6}]
    strip nsd 1.0 [expr {$band_right - 0.5}] [expr {$yb + $vdd_y}]
    column_row $r $yb
}

# LEVEL 7 AND TN AT THE FOOT, below row 0: the two root units, one a band each
set foot_pitch 26.0
for {set g 0} {$g < 2} {incr g} {
    set yb [expr {-$foot_pitch * ($g + 1)}]
    column_unit 7 $g $yb
    set x1 [expr {[sub 7] + 1.5}]
    set x2 [expr {[sub 7] + 5.5}]
    strip psd $x1 $x2 [expr {$yb + $vss_y}]
    rect nwell $x1 [expr {$yb + 10.7}] $x2 [expr {$yb + 20.6}]
    strip nsd [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] [expr {$yb + $vdd_y}]
    hwire m1 [expr {$vss_x - 0.4}] $x2 [expr {$yb + $vss_y}] 0.115
    hwire m1 [expr {$vdd_x - 0.4}] $x2 [expr {$yb + $vdd_y}] 0.115
    via1 $vss_x [expr {$yb + $vss_y}]
    via1 $vdd_x [expr {$yb + $vdd_y}]
}

# node lines of levels 5 to 7 and TN on metal 3
foreach key [array names reach_node] {
    lassign [split $key ,] level g
    set x [expr {$level == 8 ? $tn_x : [node_x $level $g]}]
    set ys [lsort -real $reach_node($key)]
    vwire m3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.2
}

# BIT DRIVERS
# One row a level below the root units. A row is a line of vertical pairs: an N (gate pad
# above) under a P (gate pad below), their gates joined on metal 1 across the gap and
# reached from the left by a tab. Supply columns run on metal 1 to the rails. An output
# whose N and P columns face each other is joined on metal 2 across the gap, and feeds the
# next pair's tab along the gap when that is its only load. Other nets run on metal 3
# tracks, under the row (from N columns and tabs) or over it (from P columns and the
# outputs that leave the row), reached by metal 2 stubs.
set drow_pitch 26.0
set dtop [expr {-2 * $foot_pitch - 1.0}]
proc dbase {level} { expr {$::dtop - $::drow_pitch * ($level + 1)} }
array set dy {ntop 10.7 gap 11.95 pbottom 13.3 vss 6.6 vdd 20.0}
proc btrack {t} { expr {0.5 + 0.75 * $t} }
proc ttrack {t} { expr {21.0 + 0.75 * $t} }
proc d_x {i} { expr {[trunk 0] + 0.5 + 0.9 * $i} }

# pairs of a level: name, N W, P W, gate, N left, N right, P left, P right
proc driver_pairs {level} {
    global finals pratio
    set nf [dict get $finals $level]
    set nm [expr {max(0.42, $nf / 4.0)}]
    set dn [expr {$level < 7 ? "D[expr {$level + 1}]" : "VSS"}]
    set d D$level
    list \
        XA 0.42 1.6 $d VSS AB VDD AB \
        XB 0.42 1.6 $dn VSS BB VDD BB \
        N1 0.84 3.2 $d G XN1 VDD P1N \
        N2 0.84 3.2 $dn XN1 VSS G P2N \
        N3 0.84 3.2 AB G XN2 P2N VDD \
        N4 0.84 3.2 BB XN2 VSS P1N G \
        PASS 0.42 1.6 {} G F G F \
        FRONT 0.42 1.6 G VSS FB VDD FB \
        TA 0.42 1.6 FB VSS SA VDD SA \
        TB $nm [expr {$pratio * $nm}] SA VSS SB VDD SB \
        TC $nf [expr {$pratio * $nf}] SB VSS SEL$level VDD SEL$level \
        CA 0.42 1.6 F VSS CA VDD CA \
        CB $nm [expr {$pratio * $nm}] CA VSS CB VDD CB \
        CC $nf [expr {$pratio * $nf}] CB VSS SELB$level VDD SELB$level
}

proc fingers {w most} { expr {int(ceil($w / $most - 1e-9))} }

# a pin: where a metal 2 stub may leave a net, down to a bottom track or up to a top
# one; a joined output offers both
proc pin {net x y dir {joined 0}} {
    global pins
    lappend pins($net) [list $x $y $dir $joined]
}

# tracks: each net on the lowest free track over its span
proc take {kind x1 x2} {
    global used
    for {set t 0} {1} {incr t} {
        set free 1
        foreach {a b} [expr {[info exists used($kind,$t)] ? $used($kind,$t) : {}}] {
            if {$x1 < $b + 0.8 && $x2 > $a - 0.8} { set free 0; break }
        }
        if {$free} { lappend used($kind,$t) $x1 $x2; return $t }
    }
}

proc driver_row {level x_start} {
    global dy pins used reach_sel reach_d
    array unset pins
    array unset used
    set yb [dbase $level]
    set ntop [expr {$yb + $dy(ntop)}]
    set pbot [expr {$yb + $dy(pbottom)}]
    set gap [expr {$yb + $dy(gap)}]
    set yvss [expr {$yb + $dy(vss)}]
    set yvdd [expr {$yb + $dy(vdd)}]
    set yvn [expr {$ntop - 0.21}]
    set yvp [expr {$pbot + 0.21}]
    set ynpad [expr {$ntop + 0.275}]
    set yppad [expr {$pbot - 0.32}]
    set x $x_start
    set prev_out ""
    foreach {name nw pw gate nl nr pl pr} [driver_pairs $level] {
        # wide devices as several one-finger devices side by side (the kit's generator
        # puts every other finger's gate pad on the far side, onto the supply columns)
        set cn [fingers $nw 3.0]
        set cp [fingers $pw 5.625]
        set wn [expr {$nw / $cn}]
        set wp [expr {$pw / $cp}]
        set multi [expr {$cn > 1 || $cp > 1}]
        set pitch 1.2
        set count [expr {max($cn, $cp)}]
        set hwn [half 0.15 1]
        set hwp [half 0.2 1]
        set left [expr {$name eq "PASS" ? 2.3 : max($hwn + 1.1, $hwp + 0.4)}]
        set x0 [expr {$x + $left}]
        set xlast [expr {$x0 + ($count - 1) * $pitch}]
        set xj [expr {$x0 + max($hwn, $hwp) + 0.45}]
        set x [expr {$xlast + max($hwn, $hwp) + ($multi ? 0.2 : 0.65) + 0.6}]
        set nbot [expr {$ntop - $wn}]
        set ptop [expr {$pbot + $wp}]
        array unset at
        foreach side {n p} model {nfet_01v8 pfet_01v8} many [list $cn $cp] w [list $wn $wp] l {0.15 0.2} \
                nets [list [list $nl $nr] [list $pl $pr]] bottom [list $nbot $pbot] top [list $ntop $ptop] \
                yv [list $yvn $yvp] {
            set yc [expr {$side eq "n" ? $ntop - $w / 2.0 : $pbot + $w / 2.0}]
            for {set i 0} {$i < $many} {incr i} {
                set xd [expr {$x0 + $i * $pitch}]
                device $model [format %.3f $w] $l 1 [expr {$side eq "n"}] [expr {$side eq "p"}] $xd $yc
                for {set k 0} {$k <= 1} {incr k} {
                    set net [lindex $nets $k]
                    set xc [col $xd $l 1 $k]
                    if {$net eq "VSS"} {
                        rect m1 [expr {$xc - 0.115}] $yvss [expr {$xc + 0.115}] $bottom
                    } elseif {$net eq "VDD"} {
                        rect m1 [expr {$xc - 0.115}] $top [expr {$xc + 0.115}] $yvdd
                    } elseif {$multi || $k == 0} {
                        via1 $xc $yv
                        lappend at($side) $xc $yv $net
                    } else {
                        set yj [expr {$side eq "n" ? $bottom - 0.4 : $top + 0.4}]
                        rect m1 [expr {$xc - 0.115}] [expr {min($yj, $yv)}] [expr {$xc + 0.115}] [expr {max($yj, $yv)}]
                        rect m1 $xc [expr {$yj - 0.115}] $xj [expr {$yj + 0.115}]
                        via1 $xj $yj
                        lappend at($side) $xj $yj $net
                    }
                }
            }
        }
        # gates: pads strapped, joined across the gap, and a tab to the left
        set fn0 $x0
        set fn1 [expr {$x0 + ($cn - 1) * $pitch}]
        set fp0 $x0
        set fp1 [expr {$x0 + ($cp - 1) * $pitch}]
        rect m1 [expr {$fn0 - 0.145}] [expr {$ynpad - 0.115}] [expr {$fn1 + 0.145}] [expr {$ynpad + 0.115}]
        rect m1 [expr {$fp0 - 0.145}] [expr {$yppad - 0.115}] [expr {$fp1 + 0.145}] [expr {$yppad + 0.115}]
        if {$name eq "PASS"} {
            # N gate on VDD, P gate on VSS
            set xv [expr {$x0 - 0.85}]
            rect m1 [expr {$xv - 0.16}] [expr {$ynpad - 0.115}] $x0 [expr {$ynpad + 0.115}]
            via1 $xv $ynpad
            vwire m2 $xv $ynpad $yvdd 0.2
            via1 $xv $yvdd
            set xv [expr {$x0 - 1.45}]
            rect m1 [expr {$xv - 0.16}] [expr {$yppad - 0.115}] $x0 [expr {$yppad + 0.115}]
            via1 $xv $yppad
            vwire m2 $xv $yvss $yppad 0.2
            via1 $xv $yvss
        } else {
            rect m1 [expr {$x0 - 0.145}] $ynpad [expr {$x0 + 0.145}] $yppad
            set xt [expr {$x0 - $hwn - 0.55}]
            rect m1 $xt [expr {$gap - 0.115}] $x0 [expr {$gap + 0.115}]
            via1 $xt $gap
            if {$gate eq $prev_out} {
                hwire m2 $prev_x $xt $gap
            } elseif {$gate eq "VSS"} {
                vwire m2 $xt $yvss $gap 0.2
                via1 $xt $yvss
            } else {
                pin $gate $xt $gap down
            }
        }
        set prev_out ""
        if {$multi} {
            # inverter of several devices: outputs strapped over each row, one join
            set nxs {}
            foreach {xc yv net} $at(n) { lappend nxs $xc }
            set out $net
            set xjoin [lindex $nxs end]
            set pxs [list $xjoin]
            foreach {xc yv net} $at(p) { lappend pxs $xc }
            hwire m2 [expr {[tcl::mathfunc::min {*}$nxs] - 0.2}] [expr {[tcl::mathfunc::max {*}$nxs] + 0.2}] $yvn 0.16
            hwire m2 [expr {[tcl::mathfunc::min {*}$pxs] - 0.2}] [expr {[tcl::mathfunc::max {*}$pxs] + 0.2}] $yvp 0.16
            vwire m2 $xjoin $yvn $yvp 0.2
            pin $out $xjoin $yvn down 1
            pin $out $xjoin $yvp up 1
            set prev_out $out
            set prev_x $xjoin
        } else {
            # one finger: facing columns on one net are joined across the gap
            foreach {xa ya na} $at(n) {
                set joined 0
                foreach {xb yb2 nb} $at(p) {
                    if {$na eq $nb && abs($xa - $xb) < 0.5} {
                        rect m2 [expr {min($xa, $xb) - 0.2}] $ya [expr {max($xa, $xb) + 0.2}] $yb2
                        pin $na $xb $yb2 up 1
                        set joined 1
                        if {$xa > $x0} { set prev_out $na; set prev_x $xa }
                    }
                }
                pin $na $xa $ya down $joined
            }
            foreach {xb yb2 nb} $at(p) {
                set joined 0
                foreach {xa ya na} $at(n) { if {$na eq $nb && abs($xa - $xb) < 0.5} { set joined 1 } }
                if {!$joined} { pin $nb $xb $yb2 up }
            }
        }
    }
    set x_end $x
    # tracks: bottom from tabs and N columns, top from P columns and the outputs that
    # leave the row (SEL and SELB up to their trunks or lines); D from its line on the left
    foreach net [array names pins] {
        set down {}; set up {}; set jdown {}; set jup {}
        foreach p $pins($net) {
            lassign $p px py dir joined
            if {$joined} { lappend j$dir $px $py } else { lappend $dir $px $py }
        }
        set exit ""
        if {[regexp {^SEL(B?)(\d)$} $net - b l]} {
            set polarity [expr {$b eq "B"}]
            set exit [expr {$l < 4 ? [trunk [expr {2 * $l + $polarity}]] : [sel_x $l $polarity]}]
            set up $jup
            set jup {}
        }
        if {[regexp {^D(\d)$} $net - i]} { set exit [d_x $i] }
        if {[llength $up] == 0 && [llength $down] == 0} continue
        if {[llength $up] && [llength $down]} {
            lappend down {*}$jdown; lappend up {*}$jup
        } elseif {[llength $down]} {
            lappend down {*}$jdown
        } else {
            lappend up {*}$jup
        }
        foreach kind {down up} {
            set ps [set $kind]
            if {![llength $ps]} continue
            set xs {}
            foreach {px py} $ps { lappend xs $px }
            if {$exit ne ""} { lappend xs $exit }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            set t [take $kind $x1 $x2]
            set yt [expr {$yb + ($kind eq "down" ? [btrack $t] : [ttrack $t])}]
            if {$kind eq "down" && $t > 7 || $kind eq "up" && $t > 5} { error "driver $level: too many $kind tracks" }
            hwire m3 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $yt 0.2
            foreach {px py} $ps {
                vwire m2 $px [expr {min($py, $yt)}] [expr {max($py, $yt)}] 0.15
                via2 $px $yt
            }
            if {$exit ne ""} {
                if {[string match D* $net] || [string match SEL* $net] && $l >= 4} {
                    via3 $exit $yt
                    lappend reach_sel($exit) $yt
                } else {
                    via2 $exit $yt
                    lappend reach_sel($exit) $yt
                }
            }
        }
    }
    # wells, taps and rails
    strip psd [expr {$x_start + 0.3}] $x_end $yvss
    strip nsd [expr {$x_start + 0.3}] $x_end $yvdd
    rect nwell $x_start [expr {$pbot - 1.0}] [expr {$x_end + 0.3}] [expr {$yvdd + 0.5}]
    global vss_x vdd_x
    hwire m1 [expr {$vss_x - 0.4}] $x_end $yvss 0.115
    hwire m1 [expr {$vdd_x - 0.4}] $x_end $yvdd 0.115
    via1 $vss_x $yvss
    via1 $vdd_x $yvdd
    return $x_end
}

set foot_right 0
for {set level 0} {$level < 8} {incr level} {
    set foot_right [expr {max($foot_right, [driver_row $level [expr {$column_left + 0.5}]])}]
}

# TRUNKS, LINES AND PORTS
set top_y [expr {15 * $row_pitch + [pline 7] + 0.2}]
set bottom_y [expr {[dbase 7] + 0.2}]
for {set k 0} {$k < 8} {incr k} {
    set x [trunk $k]
    vwire m2 $x [expr {[tcl::mathfunc::min {*}$reach_sel($x)] - 0.2}] $top_y 0.2
}
for {set level 4} {$level < 8} {incr level} {
    foreach polarity {0 1} {
        set x [sel_x $level $polarity]
        set y2 [expr {$level == 7 ? -$foot_pitch + $p_bottom + 9 : 15 * $row_pitch + $p_bottom + 9}]
        vwire m4 $x [expr {[tcl::mathfunc::min {*}$reach_sel($x)] - 0.25}] $y2 0.25
    }
}
for {set i 0} {$i < 8} {incr i} {
    set x [d_x $i]
    set y2 [expr {[tcl::mathfunc::max {*}$reach_sel($x)] + 0.25}]
    vwire m4 $x $bottom_y $y2 0.25
    label_at D$i m4 $x [expr {$bottom_y + 0.3}]
}
vwire m2 $vss_x $bottom_y [expr {15 * $row_pitch + $vss_y + 0.5}] 0.4
vwire m2 $vdd_x $bottom_y [expr {15 * $row_pitch + $vdd_y + 0.5}] 0.4
label_at VSS m2 $vss_x [expr {15 * $row_pitch + $vss_y}]
label_at VDD m2 $vdd_x [expr {15 * $row_pitch + $vdd_y}]
# TN to the right edge
set tn_y [expr {-$foot_pitch + 8.3}]
hwire m3 $tn_x $foot_right $tn_y 0.2
label_at TN m3 [expr {$foot_right - 0.3}] $tn_y

select top cell
gds write ../../gds/gs_tree.gds
quit -noprompt
