# RF half of lna_core: cascode M1/M2 with the replica M1r/M2r in the middle of its arrays;
# M2 in three interdigitated groups (M2a on vcas, M2h on vh, M2v on vv)

namespace eval rf {
    variable x0 0
    variable y0 0

    # Finger pitch and end margin of the nfet generator (um)
    variable pitch1 0.48
    variable pitch2 0.54
    variable edge 0.145
    variable height1 5.18
    variable height2 5.38
}

# Box over a rectangle, local coordinates in um
proc rf::place {xl yl xh yh} {
    variable x0
    variable y0
    layout::frame $x0 $y0 $xl $yl $xh $yh
}

# Paint one rectangle
proc rf::rect {layer xl yl xh yh} {
    rf::place $xl $yl $xh $yh
    paint $layer
}

# Label one net on metal
proc rf::tag {net layer xl yl xh yh} {
    rf::place $xl $yl $xh $yh
    label $net FreeSans 0.3um 0 0 0 c $layer
}

# Place a generated nfet with its lower-left corner at (x, y); odd and even stripes
# get their own metal1 coverage (the generator calls the even ones drains)
proc rf::nfet {name w l nf x y odd even} {
    variable x0
    variable y0
    set xs [format %.3fum [expr {round(($x0 + $x) * 200.0) / 200.0}]]
    set ys [format %.3fum [expr {round(($y0 + $y) * 200.0) / 200.0}]]
    box values $xs $ys $xs $ys
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf guard 0 \
        topc 1 botc 1 full_metal 1 viasrc $odd viadrn $even viagate 100
}

# Width of an array of nf fingers at a pitch
proc rf::span {nf pitch end} {
    return [expr {($nf - 1) * $pitch + $end}]
}

# Centre x of every source/drain stripe
proc rf::stripes {xl nf pitch} {
    variable edge
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$xl + $edge + $i * $pitch}]
    }
    return $xs
}

# Via1 column on a finger stripe, metal1 past both ends
proc rf::via1_column {x yl yh} {
    rect m1 [expr {$x - 0.13}] [expr {$yl - 0.05}] [expr {$x + 0.13}] [expr {$yh + 0.05}]
    rect via1 [expr {$x - 0.13}] $yl [expr {$x + 0.13}] $yh
}

# Band of metal2 over every second stripe (parity 0 or 1)
proc rf::band {xs parity yl yh} {
    set picked {}
    foreach x $xs i [lsearch -all $xs *] {
        if {$i % 2 == $parity} {
            via1_column $x $yl $yh
            lappend picked $x
        }
    }
    set xl [expr {[lindex $picked 0] - 0.18}]
    set xh [expr {[lindex $picked end] + 0.18}]
    rect m2 $xl [expr {$yl - 0.05}] $xh [expr {$yh + 0.05}]
    return [list $xl $xh]
}

# Poly bar joining the gate ends of one array, top or bottom
proc rf::poly_bar {xl xh inset yl yh} {
    rect poly [expr {$xl + $inset}] $yl [expr {$xh - $inset}] $yh
}

# Poly bar with a second, continuous row of contacts beyond the generator's
# (one contact per finger end is all the finger pitch leaves room for); side 1 top, -1 bottom
proc rf::gate_bar {xl xh inset yc side} {
    set a [expr {$xl + $inset}]
    set b [expr {$xh - $inset}]
    set y0 [expr {$yc + $side * 2.26}]
    set y1 [expr {$yc + $side * 2.95}]
    set c0 [expr {$yc + $side * 2.70}]
    set c1 [expr {$yc + $side * 2.87}]
    rect poly $a [expr {min($y0, $y1)}] $b [expr {max($y0, $y1)}]
    rect li [expr {$a + 0.05}] [expr {min($c0, $c1)}] [expr {$b - 0.05}] [expr {max($c0, $c1)}]
    rect pc [expr {$a + 0.15}] [expr {min($c0, $c1)}] [expr {$b - 0.15}] [expr {max($c0, $c1)}]
    rect mcon [expr {$a + 0.2}] [expr {min($c0, $c1)}] [expr {$b - 0.2}] [expr {max($c0, $c1)}]
}

# Via1 below via2 on a metal2 pad, centre x, from metal1 up to metal3
proc rf::stack_13 {x ylow} {
    rect m2 [expr {$x - 0.25}] $ylow [expr {$x + 0.25}] [expr {$ylow + 1.0}]
    rect m3 [expr {$x - 0.25}] [expr {$ylow + 0.52}] [expr {$x + 0.25}] [expr {$ylow + 1.0}]
    rect via1 [expr {$x - 0.13}] [expr {$ylow + 0.05}] [expr {$x + 0.13}] [expr {$ylow + 0.31}]
    rect via2 [expr {$x - 0.14}] [expr {$ylow + 0.62}] [expr {$x + 0.14}] [expr {$ylow + 0.90}]
}

# p-tap ring on vss with metal1 over it
proc rf::ring {xl yl xh yh t} {
    foreach side [list \
        [list $xl $yl $xh [expr {$yl + $t}]] \
        [list $xl [expr {$yh - $t}] $xh $yh] \
        [list $xl $yl [expr {$xl + $t}] $yh] \
        [list [expr {$xh - $t}] $yl $xh $yh]] {
        rect psd {*}$side
        rect li {*}$side
        rect m1 {*}$side
    }

    # Contacts along the centre line, clear of the corners
    set h [expr {$t / 2.0}]
    set c 0.085
    set k 0.5
    foreach layer {psc mcon} {
        rect $layer [expr {$xl + $k}] [expr {$yl + $h - $c}] [expr {$xh - $k}] [expr {$yl + $h + $c}]
        rect $layer [expr {$xl + $k}] [expr {$yh - $h - $c}] [expr {$xh - $k}] [expr {$yh - $h + $c}]
        rect $layer [expr {$xl + $h - $c}] [expr {$yl + $k}] [expr {$xl + $h + $c}] [expr {$yh - $k}]
        rect $layer [expr {$xh - $h - $c}] [expr {$yl + $k}] [expr {$xh - $h + $c}] [expr {$yh - $k}]
    }
}

proc rf_half {X0 Y0} {
    set rf::x0 $X0
    set rf::y0 $Y0
    set p1 $rf::pitch1
    set p2 $rf::pitch2

    # Rows: M1 centre line, M2 centre line
    set yc1 4.13
    set yc2 [expr {$yc1 + 6.2}]
    set gap 0.8
    set t 0.6

    # Margin that keeps the ring's implant inside the outline
    set m 0.13

    # M1 row: M1 32 fingers, M1r 4, M1 32 (x extents of diffusion); the replica
    # is 1/16 of M1 and M2
    set n1 32
    set n1r 4
    set ax0 2.03
    set ax1 [expr {$ax0 + [rf::span $n1 $p1 0.77]}]
    set rx0 [expr {$ax1 + $gap}]
    set rx1 [expr {$rx0 + [rf::span $n1r $p1 0.77]}]
    set bx0 [expr {$rx1 + $gap}]
    set bx1 [expr {$bx0 + [rf::span $n1 $p1 0.77]}]
    set xm [expr {($rx0 + $rx1) / 2.0}]

    # M2 row: M2 28 fingers, M2r 2, M2 28, M2r centred over M1r. Each half is two
    # units of 14 fingers, v v v h h h a a h h h v v v (a: M2a on vcas, h: M2h on
    # vh, v: M2v on vv), so the three groups' centroids fall on every unit's centre
    # and on the replica's. Sources (odd stripes, node c) are shared by neighbouring
    # groups; the drains (even stripes) pair within a drain net, d or vdd, and both
    # ends of each half are M2v drains on vdd.
    set n2 28
    set n2r 2
    set qx0 [expr {$xm - [rf::span $n2r $p2 0.83] / 2.0}]
    set qx1 [expr {$qx0 + [rf::span $n2r $p2 0.83]}]
    set cx1 [expr {$qx0 - 0.5}]
    set cx0 [expr {$cx1 - [rf::span $n2 $p2 0.83]}]
    set dx0 [expr {$qx1 + 0.5}]
    set dx1 [expr {$dx0 + [rf::span $n2 $p2 0.83]}]
    set unit {v v v h h h a a h h h v v v}
    set groups [concat $unit $unit]

    # Outline: the three gate buses over M2, then the d bar
    set width [expr {$bx1 + 0.8 + 0.45 + $t + $m}]
    set height [expr {$yc2 + 5.95 + $m}]

    # Devices
    set ya [expr {$yc1 - $rf::height1 / 2.0}]
    set yb [expr {$yc2 - $rf::height2 / 2.0}]
    # Metal1 only over the part of a stripe under its band, except on M1's sources
    # (full length for low source resistance): less wiring capacitance at c and d
    rf::nfet rf_m1a 4.3 0.15 $n1 $ax0 $ya -30 100
    rf::nfet rf_m1r 4.3 0.15 $n1r $rx0 $ya -30 100
    rf::nfet rf_m1b 4.3 0.15 $n1 $bx0 $ya -30 100
    rf::nfet rf_m2a 4.5 0.25 $n2 $cx0 $yb +30 -35
    rf::nfet rf_m2r 4.5 0.25 $n2r $qx0 $yb +30 -35
    rf::nfet rf_m2b 4.5 0.25 $n2 $dx0 $yb +30 -35

    set sa [rf::stripes $ax0 $n1 $p1]
    set sr [rf::stripes $rx0 $n1r $p1]
    set sb [rf::stripes $bx0 $n1 $p1]
    set ta [rf::stripes $cx0 $n2 $p2]
    set tr [rf::stripes $qx0 $n2r $p2]
    set tb [rf::stripes $dx0 $n2 $p2]

    # Gate ends of M1 and M1r: the generator contacts each finger at one end,
    # alternately top and bottom; bars of poly join all ends, with a second
    # contact row
    foreach {xl xh} [list $ax0 $ax1 $rx0 $rx1 $bx0 $bx1] {
        rf::gate_bar $xl $xh 0.22 $yc1 1
        rf::gate_bar $xl $xh 0.22 $yc1 -1
    }

    # Gate g: top and bottom buses of M1, joined at both outer ends
    set gw0 [expr {$ax0 - 0.8}]
    set gw1 [expr {$ax0 - 0.4}]
    set ge0 [expr {$bx1 + 0.4}]
    set ge1 [expr {$bx1 + 0.8}]
    rf::rect m1 $gw0 [expr {$yc1 + 2.31}] $ax1 [expr {$yc1 + 2.94}]
    rf::rect m1 $bx0 [expr {$yc1 + 2.31}] $ge1 [expr {$yc1 + 2.94}]
    rf::rect m1 $gw0 [expr {$yc1 - 2.94}] $ax1 [expr {$yc1 - 2.31}]
    rf::rect m1 $bx0 [expr {$yc1 - 2.94}] $ge1 [expr {$yc1 - 2.31}]
    rf::rect m1 $gw0 [expr {$yc1 - 2.94}] $gw1 [expr {$yc1 + 2.94}]
    rf::rect m1 $ge0 [expr {$yc1 - 2.94}] $ge1 [expr {$yc1 + 2.94}]

    # Gate g on metal3 from the west edge across M1's middle to the east edge
    set gxw [expr {($gw0 + $gw1) / 2.0}]
    set gxe [expr {($ge0 + $ge1) / 2.0}]
    rf::stack_13 $gxw [expr {$yc1 - 0.4}]
    rf::stack_13 $gxe [expr {$yc1 - 0.4}]
    set gyl [expr {$yc1 - 0.55}]
    set gyh [expr {$yc1 + 0.65}]
    rf::rect m3 0 $gyl $width $gyh
    rf::rect m4 0 $gyl $width $gyh
    rf::rect via3 [expr {$gxw + 0.5}] [expr {$gyl + 0.1}] [expr {$gxe - 0.5}] [expr {$gyh - 0.1}]

    # Gate gr of M1r: top and bottom buses joined in both gaps beside it
    set rl0 [expr {$ax1 + 0.3}]
    set rh1 [expr {$bx0 - 0.3}]
    rf::rect m1 $rl0 [expr {$yc1 + 2.31}] $rh1 [expr {$yc1 + 2.94}]
    rf::rect m1 $rl0 [expr {$yc1 - 2.94}] $rh1 [expr {$yc1 - 2.31}]
    rf::rect m1 $rl0 [expr {$yc1 - 2.94}] [expr {$rl0 + 0.2}] [expr {$yc1 + 2.94}]
    rf::rect m1 [expr {$rh1 - 0.2}] [expr {$yc1 - 2.94}] $rh1 [expr {$yc1 + 2.94}]

    # Gates of M2 and M2r: all three lines over the north end of the row, away from
    # node c. A run of neighbouring fingers of one group is joined by a bar of poly
    # that rises to its line's level (vcas, then vh, then vv) and is contacted
    # there along its width; each line is a metal1 bus across the whole row, and
    # a bar rising to a higher level passes under the lower buses. The generator's
    # own end contacts stay on their fingers (they carry the same gate). Each bus
    # leaves east on metal2 at its own height.
    set levels [dict create a 2.85 h 3.55 v 4.25 r 2.85]
    set runs {}
    foreach {x0 half} [list $cx0 $groups $dx0 $groups $qx0 {r r}] {
        set i 0
        while {$i < [llength $half]} {
            set g [lindex $half $i]
            set j $i
            while {$j + 1 < [llength $half] && [lindex $half [expr {$j + 1}]] eq $g} {incr j}
            lappend runs $g [expr {$x0 + 0.29 + $i * $p2}] [expr {$x0 + 0.54 + $j * $p2}]
            set i [expr {$j + 1}]
        }
    }
    foreach {g a b} $runs {
        set lv [dict get $levels $g]
        set c0 [expr {$yc2 + $lv + 0.11}]
        set c1 [expr {$c0 + 0.17}]
        rf::rect poly $a [expr {$yc2 + 2.36}] $b [expr {$c1 + 0.08}]
        rf::rect li [expr {$a + 0.05}] $c0 [expr {$b - 0.05}] $c1
        rf::rect pc [expr {$a + 0.15}] $c0 [expr {$b - 0.15}] $c1
        rf::rect mcon [expr {$a + 0.2}] $c0 [expr {$b - 0.2}] $c1
    }
    # The generator's end contacts, metal1 islands once no bus covers them, each
    # lengthened outward to the minimum metal1 area (odd fingers at the north
    # end, even ones at the south)
    foreach {x0 nf} [list $cx0 $n2 $dx0 $n2 $qx0 $n2r] {
        for {set k 0} {$k < $nf} {incr k} {
            set xc [expr {$x0 + 0.415 + $k * $p2}]
            if {$k % 2} {
                rf::rect m1 [expr {$xc - 0.145}] [expr {$yc2 + 2.41}] [expr {$xc + 0.145}] [expr {$yc2 + 2.71}]
            } else {
                rf::rect m1 [expr {$xc - 0.145}] [expr {$yc2 - 2.72}] [expr {$xc + 0.145}] [expr {$yc2 - 2.41}]
            }
        }
    }
    set bw [expr {$cx0 - 0.1}]
    set be [expr {$dx1 + 0.6}]
    set gate_pins {}
    foreach {net g} {vh h vv v} {
        set lv [dict get $levels $g]
        set yl [expr {$yc2 + $lv}]
        set yh [expr {$yl + 0.4}]
        rf::rect m1 $bw $yl $be $yh
        rf::rect via1 [expr {$be - 0.4}] [expr {$yl + 0.07}] [expr {$be - 0.14}] [expr {$yh - 0.07}]
        rf::rect m2 [expr {$be - 0.46}] $yl $width $yh
        lappend gate_pins $net $yl $yh
    }
    # vcas: its bus a little further east, down on metal2 past the row's end and
    # out east on metal3 under gr's exit, at the height the one-line cascode left by
    set yl [expr {$yc2 + [dict get $levels a]}]
    set yh [expr {$yl + 0.4}]
    set vx [expr {$be + 0.5}]
    rf::rect m1 $bw $yl [expr {$vx + 0.2}] $yh
    rf::rect via1 [expr {$vx - 0.13}] [expr {$yl + 0.07}] [expr {$vx + 0.13}] [expr {$yh - 0.07}]
    set vyl [expr {$yc2 - 1.2}]
    set vyh [expr {$yc2 - 0.72}]
    rf::rect m2 [expr {$vx - 0.2}] [expr {$vyl - 0.05}] [expr {$vx + 0.2}] $yh
    rf::rect via2 [expr {$vx - 0.14}] [expr {$vyl + 0.1}] [expr {$vx + 0.14}] [expr {$vyh - 0.1}]
    rf::rect m3 [expr {$vx - 0.25}] $vyl $width $vyh

    # Source s: M1's even stripes (both ends of each array) to a metal2 band,
    # stacked to metal4 and out south as one wide, short strap
    set lo0 [expr {$yc1 - 2.0}]
    set lo1 [expr {$yc1 - 1.0}]
    set hi0 [expr {$yc1 + 1.0}]
    set hi1 [expr {$yc1 + 2.0}]
    set sax [rf::band $sa 0 $lo0 $lo1]
    set sbx [rf::band $sb 0 $lo0 $lo1]
    set stop [expr {$yc1 - 0.95}]
    rf::rect m2 [lindex $sax 0] 0 [lindex $sax 1] $stop
    rf::rect m2 [lindex $sbx 0] 0 [lindex $sbx 1] $stop
    set sx0 [lindex $sax 0]
    set sx1 [lindex $sbx 1]
    rf::rect m3 $sx0 0 $sx1 $stop
    rf::rect m4 $sx0 0 $sx1 $stop
    # via2 row below the band on each half, via3 over the band across the whole strap
    foreach part [list $sax $sbx] {
        rf::rect via2 [expr {[lindex $part 0] + 0.1}] [expr {$m + 0.1}] [expr {[lindex $part 1] - 0.1}] [expr {$m + 1.4}]
    }
    rf::rect via3 [expr {$sx0 + 0.1}] [expr {$lo0 + 0.1}] [expr {$sx1 - 0.1}] [expr {$stop - 0.15}]

    # M1r's source on vss: band down to the ring
    set vrx [rf::band $sr 0 $lo0 $lo1]
    rf::rect m2 [lindex $vrx 0] [expr {$m + 0.1}] [lindex $vrx 1] $stop
    rf::rect via1 [expr {[lindex $vrx 0] + 0.1}] [expr {$m + 0.17}] [expr {[lindex $vrx 1] - 0.1}] [expr {$m + 0.43}]

    # Node c: M1's odd stripes, M2's odd stripes, and two short plates on each
    # side, one under the centre of each unit, narrower than the bands so that
    # less of node c lies over M1's gate bus
    rf::band $sa 1 $hi0 $hi1
    rf::band $sb 1 $hi0 $hi1
    set m2lo0 [expr {$yc2 - 2.1}]
    set m2lo1 [expr {$yc2 - 1.1}]
    set m2hi0 [expr {$yc2 + 1.1}]
    set m2hi1 [expr {$yc2 + 2.1}]
    # M2's d band, under its vdd band; its metal3 straps start 0.45 um over gr's
    # exit (wide metal3 keeps 0.4 um, met3.3d)
    set dyl [expr {$yc2 + 0.7}]
    set dyh [expr {$yc2 + 1.35}]
    rf::band $ta 1 $m2lo0 $m2lo1
    rf::band $tb 1 $m2lo0 $m2lo1
    foreach xs [list $ta $tb] {
        foreach k {7 21} {
            set xc [lindex $xs $k]
            rf::rect m2 [expr {$xc - 1.3}] $hi1 [expr {$xc + 1.3}] $m2lo0
        }
    }
    set xc [lindex $ta 7]
    rf::tag c m2 [expr {$xc - 1.3}] $hi1 [expr {$xc + 1.3}] $m2lo0

    # Node c: the two sides joined on metal3 over the replica
    set jl [expr {[lindex $sa end-6] - 0.2}]
    set jh [expr {[lindex $sb 6] + 0.2}]
    rf::rect m3 $jl [expr {$yc1 + 1.0}] $jh [expr {$yc1 + 1.9}]
    foreach x [list [lindex $sa end-6] [lindex $sa end-4] [lindex $sa end-2] \
                   [lindex $sb 2] [lindex $sb 4] [lindex $sb 6]] {
        rf::rect via2 [expr {$x - 0.14}] [expr {$yc1 + 1.08}] [expr {$x + 0.14}] [expr {$yc1 + 1.8}]
    }

    # Node rc: M1r's drain up to M2r's source, a strap over both bands
    set rcm [rf::band $sr 1 $hi0 $hi1]
    set rcr [rf::band $tr 1 $m2lo0 $m2lo1]
    set rcl [lindex $rcm 0]
    set rch [lindex $rcr 1]
    rf::rect m2 $rcl $hi1 $rch $m2lo0
    rf::tag rc m2 $rcl $hi1 $rch $m2lo0

    # Net gr: M2r's drain down to M1r's gate on metal3, and out east. The drop onto
    # the gate bus sits over M1r, east of the rc strap. A second column of metal3
    # reaches the drain band over M2r.
    set grx [rf::band $tr 0 $m2hi0 $m2hi1]
    set gx [expr {$rch + 0.45}]
    rf::rect m2 [expr {$gx - 0.2}] [expr {$yc1 + 2.28}] [expr {$gx + 0.2}] [expr {$yc1 + 3.3}]
    rf::rect via1 [expr {$gx - 0.13}] [expr {$yc1 + 2.375}] [expr {$gx + 0.13}] [expr {$yc1 + 2.635}]
    rf::rect via2 [expr {$gx - 0.14}] [expr {$yc1 + 2.87}] [expr {$gx + 0.14}] [expr {$yc1 + 3.15}]
    set ryl [expr {$yc2 - 0.25}]
    set ryh [expr {$yc2 + 0.25}]
    set grc [expr {([lindex $grx 0] + [lindex $grx 1]) / 2.0}]
    rf::rect m3 [expr {$gx - 0.3}] [expr {$yc1 + 2.28}] [expr {$gx + 0.3}] $ryh
    rf::rect m3 [expr {min($gx, $grc) - 0.3}] $ryl [expr {max($gx, $grc) + 0.3}] $m2hi1
    rf::rect via2 [expr {$grc - 0.14}] [expr {$m2hi0 + 0.15}] [expr {$grc + 0.14}] [expr {$m2hi1 - 0.15}]
    rf::rect m3 [expr {min($gx, $grc) - 0.3}] $ryl $width $ryh

    # Drains: stripe 0 of each half and every 14th on from it, and the pairs of
    # M2v fingers, on vdd; the rest on d
    set vdd_stripes {0 2 12 14 16 26 28}
    set d_stripes {4 6 8 10 18 20 22 24}

    # vdd: on each half a metal2 band over the top of the vdd stripes, above the d
    # band and away from node c's band, stacked to metal4 at the half's outer end
    # (gr's and vcas's exits take metal3 in the middle and the east), and a metal4
    # strap over the whole row out east
    set pyl [expr {$yc2 + 1.6}]
    set pyh [expr {$yc2 + 2.05}]
    foreach xs [list $ta $tb] px [list [expr {$cx0 - 0.5}] [expr {$dx1 + 0.45}]] {
        foreach k $vdd_stripes {
            set x [lindex $xs $k]
            rf::rect via1 [expr {$x - 0.13}] $pyl [expr {$x + 0.13}] $pyh
        }
        set xl [expr {min($px - 0.3, [lindex $xs 0] - 0.18)}]
        set xh [expr {max($px + 0.3, [lindex $xs end] + 0.18)}]
        rf::rect m2 $xl [expr {$pyl - 0.05}] $xh [expr {$pyh + 0.05}]
        rf::rect via2 [expr {$px - 0.14}] [expr {$pyl + 0.085}] [expr {$px + 0.14}] [expr {$pyh - 0.085}]
        rf::rect m3 [expr {$px - 0.3}] [expr {$pyl - 0.05}] [expr {$px + 0.3}] [expr {$pyh + 0.05}]
        rf::rect via3 [expr {$px - 0.2}] [expr {$pyl + 0.025}] [expr {$px + 0.2}] [expr {$pyh - 0.025}]
    }
    rf::rect m4 [expr {$cx0 - 0.8}] [expr {$pyl - 0.05}] $width [expr {$pyh + 0.05}]

    # Drain d: a metal2 band over the d stripes of each half, up on metal3 over
    # the gate buses to a bar on the north edge, one strap over each pair of d runs
    set bar [expr {$yc2 + 4.95}]
    set dl {}
    set dh {}
    foreach xs [list $ta $tb] {
        foreach k $d_stripes {
            rf::via1_column [lindex $xs $k] $dyl $dyh
        }
        rf::rect m2 [expr {[lindex $xs 4] - 0.18}] [expr {$dyl - 0.05}] [expr {[lindex $xs 24] + 0.18}] [expr {$dyh + 0.05}]
        foreach {k0 k1} {4 10 18 24} {
            set xl [expr {[lindex $xs $k0] - 0.2}]
            set xh [expr {[lindex $xs $k1] + 0.2}]
            rf::rect m3 $xl $dyl $xh $bar
            rf::rect via2 [expr {$xl + 0.1}] [expr {$dyl + 0.1}] [expr {$xh - 0.1}] [expr {$dyh - 0.1}]
            if {$dl eq ""} {set dl $xl}
            set dh $xh
        }
    }
    rf::rect m2 $dl $bar $dh $height
    rf::rect m3 $dl $bar $dh $height
    rf::rect via2 [expr {$dl + 0.1}] [expr {$bar + 0.1}] [expr {$dh - 0.1}] [expr {$height - 0.1}]

    # Guard ring
    rf::ring $m $m [expr {$width - $m}] [expr {$height - $m}] $t
    rf::rect m1 [expr {$width - $m}] $m $width [expr {$height - $m}]

    # Extent and pins
    set bbox {}
    foreach v [list $X0 $Y0 [expr {$X0 + $width}] [expr {$Y0 + $height}]] {
        lappend bbox [expr {round($v * 200.0) / 200.0}]
    }
    set pins [dict create]
    foreach {net layer xl yl xh yh} [list \
        g    metal3 0 $gyl [expr {$gxw + 0.25}] $gyh \
        s    metal4 $sx0 0 $sx1 $stop \
        d    metal3 $dl $bar $dh $height \
        vss  metal1 [expr {$width - $m - $t}] $m $width [expr {$height - $m}] \
        vdd  metal4 [expr {$width - 0.5}] [expr {$pyl - 0.05}] $width [expr {$pyh + 0.05}] \
        vcas metal3 [expr {$width - 0.5}] $vyl $width $vyh \
        gr   metal3 [expr {$gx - 0.3}] $ryl $width $ryh \
        g_east metal3 [expr {$gxe - 0.25}] $gyl $width $gyh] {
        set box {}
        foreach v [list [expr {$X0 + $xl}] [expr {$Y0 + $yl}] [expr {$X0 + $xh}] [expr {$Y0 + $yh}]] {
            lappend box [expr {round($v * 200.0) / 200.0}]
        }
        dict set pins $net [list $layer {*}$box]
    }
    foreach {net yl yh} $gate_pins {
        dict set pins $net [list metal2 [expr {round(($X0 + $width - 0.5) * 200.0) / 200.0}] \
            [expr {round(($Y0 + $yl) * 200.0) / 200.0}] [expr {round(($X0 + $width) * 200.0) / 200.0}] \
            [expr {round(($Y0 + $yh) * 200.0) / 200.0}]]
    }
    return [dict create bbox $bbox pins $pins]
}
