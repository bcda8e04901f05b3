# Cuyvel lna_top: lna as drawn, all but its three coils
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_top.tcl
#
# lna_core is read from its GDS (make layout builds it first) and placed as the
# subcell xcore at the origin. Its outline and ports are read from the cell and
# its labels, so the top follows the core as its bias half moves.
#
#   west: Cin (rfin, lg_in), the gate stub onto the core's g pin
#   over the RF half (the notch west of the channel): Rsh's two segments and Ct
#   on d, Cc to rfout, and the low-power switch over Rsh's second segment
#   south: s (the source strap, wide and short), en, lp and att
#   east: the decoupling MIMs; vdd on a met4 bar along the north edge, vss on met5
#   lp: from the core's met4 riser west along the core's north edge to the switch

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

namespace eval top {
    # Magic's internal unit, um
    variable unit 0.005

    # Rsh's segments and the low-power switch: sizes as in ip/lna_top.sp, one
    # line a device (W the whole width in um, split over nf fingers; L in um)
    variable size
    array set size {
        xrsh   {w 5.73 l 4.72}
        xrshlp {w 5.73 l 3.22}
        xmsh   {w 60 l 0.15 nf 12}
    }
}

proc top::rect {layer xl yl xh yh} {
    layout::frame 0 0 $xl $yl $xh $yh
    paint $layer
}

proc top::label_port {net index layer xl yl xh yh} {
    layout::frame 0 0 $xl $yl $xh $yh
    label $net FreeSans 0.5um 0 0 0 c $layer
    port make $index
}

# Bounding box of a placed instance, um
proc top::bbox {instance} {
    variable unit
    select cell $instance
    set box {}
    foreach v [box values] {
        lappend box [expr {round($v * $unit * 200.0) / 200.0}]
    }
    select clear
    return $box
}

# Device generator instance with its lower-left corner at (x, y); returns its box
proc top::device {type name x y params} {
    layout::frame 0 0 $x $y $x $y
    magic::gencell sky130::$type $name {*}$params
    return [top::bbox $name]
}

# MIM unit of the kit's generator (top plate met4 over the capacitor, bottom
# plate met3 over the whole box, brought up to a met4 strip on its east edge):
# the box, the top plate and the bottom plate's strip, um
proc top::mim {name w x y} {
    set box [top::device sky130_fd_pr__cap_mim_m3_1 $name $x $y [list w $w l $w]]
    lassign $box xl yl xh yh
    if {abs(($xh - $xl) - ($w + 1.86)) > 0.02 || abs(($yh - $yl) - ($w + 0.4)) > 0.02} {
        error "lna_top: MIM $name drawn as $box, not $w um"
    }
    dict create box $box \
        top [list [expr {$xl + 0.395}] [expr {$yl + 0.4}] [expr {$xh - 1.855}] [expr {$yh - 0.4}]] \
        strip [list [expr {$xh - 0.5}] [expr {$yl + 0.06}] [expr {$xh - 0.02}] [expr {$yh - 0.06}]]
}

# Met4 tab from a top plate (or any met4) at x centre xc, between y0 and y1
proc top::tab {xc y0 y1 {half 3.0}} {
    top::rect metal4 [expr {$xc - $half}] [expr {min($y0, $y1)}] [expr {$xc + $half}] [expr {max($y0, $y1)}]
}

# Met4 tab joining the top plates of two MIM units, one over the other: at most
# 6 um wide, over both plates' common width, clear of the bottom plates' strips
proc top::join_plates {lower upper} {
    lassign [dict get $lower top] l0 - l1 ly1
    lassign [dict get $upper top] u0 uy0 u1
    set x0 [expr {max($l0, $u0) + 0.3}]
    set x1 [expr {min($l1, $u1) - 0.3}]
    if {$x1 - $x0 < 0.5} {
        error "lna_top: MIM top plates too narrow to join"
    }
    set half [expr {min(3.0, ($x1 - $x0) / 2.0)}]
    top::tab [expr {($x0 + $x1) / 2.0}] [expr {$ly1 - 1.0}] [expr {$uy0 + 1.0}] $half
}

# Via of type over a rectangle, with both its metals 0.1 um beyond it
proc top::via {type below above xl yl xh yh} {
    top::rect $below [expr {$xl - 0.1}] [expr {$yl - 0.1}] [expr {$xh + 0.1}] [expr {$yh + 0.1}]
    top::rect $above [expr {$xl - 0.1}] [expr {$yl - 0.1}] [expr {$xh + 0.1}] [expr {$yh + 0.1}]
    top::rect $type $xl $yl $xh $yh
}

# Rectangle of a label in the core, um, and its layer
proc top::pin {net} {
    variable unit
    if {[catch {findlabel $net}]} {
        error "lna_top: no label $net in lna_core"
    }
    set box {}
    foreach v [box values] {
        lappend box [expr {round($v * $unit * 200.0) / 200.0}]
    }
    select clear
    select area labels
    set layer [lindex [setlabel layer] 0]
    select clear
    return [list $layer {*}$box]
}

# Rsh segment of the size table at (x, y), on the 5.73 um generator; returns its box
proc top::segment {name x y} {
    variable size
    set w [dict get $size($name) w]
    if {$w != 5.73} {
        error "lna_top: $name at W = $w um, which the 5.73 um generator does not draw"
    }
    top::device sky130_fd_pr__res_high_po_5p73 $name $x $y [list w $w l [dict get $size($name) l] guard 0]
}

# Via1 row over a segment's contact (met1 from c0 to c1), with met2 over it
proc top::contact {box c0 c1} {
    lassign $box xl - xh
    top::rect via1 [expr {$xl + 0.3}] [expr {$c0 + 0.25}] [expr {$xh - 0.3}] [expr {$c1 - 0.25}]
    top::rect metal2 [expr {$xl + 0.2}] [expr {$c0 + 0.15}] [expr {$xh - 0.2}] [expr {$c1 - 0.15}]
}

# Stack of vias from metal1 to metal4, 0.4 um cuts in 0.6 um squares, centred
proc top::stack14 {xc yc} {
    set a [expr {$xc - 0.2}]
    set b [expr {$yc - 0.2}]
    set c [expr {$xc + 0.2}]
    set d [expr {$yc + 0.2}]
    top::via via1 metal1 metal2 $a $b $c $d
    top::via via2 metal2 metal3 $a $b $c $d
    top::via via3 metal3 metal4 $a $b $c $d
}

proc top::expect {net pin layer} {
    if {[lindex $pin 0] ne $layer} {
        error "lna_top: core pin $net on [lindex $pin 0], expected $layer"
    }
    lrange $pin 1 end
}

# A script error must fail make layout: Magic itself exits 0 after one.
if {[catch {
    drc off
    if {![file readable build/layout/lna_core.gds]} {
        error "lna_top: no build/layout/lna_core.gds (make layout draws it first)"
    }
    gds read build/layout/lna_core.gds

    # Core outline and pins, from the cell and its labels
    load lna_core
    select top cell
    lassign [box values] c0 c1 core_x1 core_y1
    set core_x1 [expr {$core_x1 * $top::unit}]
    set core_y1 [expr {$core_y1 * $top::unit}]
    if {$c0 != 0 || $c1 != 0} {
        error "lna_core's outline starts at ($c0, $c1), not at the origin"
    }
    lassign [top::expect g [top::pin g] metal3] gxl gyl gxh gyh
    lassign [top::expect s [top::pin s] metal4] sxl syl sxh syh
    lassign [top::expect d [top::pin d] metal3] dxl dyl dxh dyh
    lassign [top::expect vdd [top::pin vdd] metal3] vxl vyl vxh vyh
    lassign [top::expect vss [top::pin vss] metal1] qxl qyl qxh qyh
    lassign [top::expect en [top::pin en] metal3] exl eyl exh eyh
    lassign [top::expect lp [top::pin lp] metal3] lxl lyl lxh lyh
    lassign [top::expect att [top::pin att] metal3] axl ayl axh ayh

    cellname create lna_top
    load lna_top
    layout::frame 0 0 0 0 0 0
    getcell lna_core
    identify xcore

    # North bar (met4, vdd) just over the core
    set bar0 [expr {$core_y1 + 1.0}]
    set bar1 [expr {$core_y1 + 3.0}]

    # --- Tank in the notch over the RF half: west of the channel (the vss label
    # starts at the RF half's east edge), north of the d pin
    set notch_x1 [expr {$qxl - 1.0}]
    # 1.5 um: the MIM's plates keep 1.34 um from the d bar (capm.11)
    set y [expr {$dyh + 1.5}]
    set ct [top::mim xct 23.45 1.0 $y]
    lassign [dict get $ct box] ctxl ctyl ctxh ctyh
    # Rsh's first segment (d to vdd) over the d bar; the second (d to rshlp)
    # and its switch (rshlp to vdd) above it
    set rsh [top::segment xrsh [expr {$ctxh + 2.0}] $y]
    lassign $rsh rxl ryl rxh ryh
    # Cc: two units of 22 x 22 um
    set cc_unit 22
    set cc1 [top::mim xcc1 $cc_unit 1.0 [expr {$ctyh + 1.5}]]
    set cc2 [top::mim xcc2 $cc_unit 1.0 [expr {[lindex [dict get $cc1 box] 3] + 1.5}]]
    lassign [dict get $cc2 box] c2xl c2yl c2xh c2yh
    if {$rxh > $notch_x1 || $c2yh > $core_y1 - 1.0} {
        error "lna_top: the tank does not fit the notch over the RF half (x to $rxh, y to $c2yh)"
    }

    # d: Ct's top plate down onto the d bar, via3 along it
    set tx [expr {max([lindex [dict get $ct top] 0] + 3.5, $dxl + 3.5)}]
    top::tab $tx [expr {$dyl + 0.05}] [expr {[lindex [dict get $ct top] 1] + 1.0}]
    top::rect via3 [expr {$tx - 2.8}] [expr {$dyl + 0.15}] [expr {$tx + 2.8}] [expr {$dyh - 0.15}]
    set d_tab [list [expr {$tx - 3.0}] [expr {$dyl + 0.05}] [expr {$tx + 3.0}] [expr {$ctyl + 0.4}]]
    # top plates of Ct, Cc1 and Cc2 joined on met4 across the gaps
    top::join_plates $ct $cc1
    top::join_plates $cc1 $cc2

    # Rsh: south contact onto the d bar on met2, north contact to Ct's bottom plate (vdd)
    set south0 [expr {$ryl + 0.06}]
    set south1 [expr {$ryl + 2.105}]
    set north0 [expr {$ryh - 2.105}]
    set north1 [expr {$ryh - 0.06}]
    top::rect via1 [expr {$rxl + 0.3}] [expr {$south0 + 0.25}] [expr {$rxh - 0.3}] [expr {$south1 - 0.25}]
    top::rect metal2 [expr {$rxl + 0.2}] [expr {$dyl + 0.1}] [expr {$rxh - 0.2}] [expr {$south1 - 0.15}]
    top::rect via1 [expr {$rxl + 0.3}] [expr {$north0 + 0.25}] [expr {$rxh - 0.3}] [expr {$north1 - 0.25}]
    top::via via2 metal2 metal3 [expr {$rxl + 0.4}] [expr {$north0 + 0.35}] [expr {$rxh - 0.4}] [expr {$north1 - 0.35}]
    top::rect metal3 [expr {$ctxh - 0.2}] [expr {$north0 + 0.25}] [expr {$rxh - 0.3}] [expr {$north1 - 0.25}]

    # vdd: met3 column from there up to the north bar, in the gap east of Ct
    set vcol0 [expr {$ctxh - 0.2}]
    set vcol1 [expr {$rxl - 0.3}]
    top::rect metal3 $vcol0 [expr {$north0 + 0.25}] $vcol1 $bar1
    top::via via3 metal3 metal4 [expr {$vcol0 + 0.2}] [expr {$bar0 + 0.2}] [expr {$vcol1 - 0.2}] [expr {$bar1 - 0.2}]

    # Second segment: south contact to d by a met2 strap east of the first,
    # along the d bar's met2; north contact rshlp
    set rshlp [top::segment xrshlp [expr {$ctxh + 2.0}] [expr {$ryh + 1.2}]]
    lassign $rshlp r2xl r2yl r2xh r2yh
    set strap0 [expr {$rxh + 0.35}]
    set strap1 [expr {$strap0 + 1.0}]
    top::contact $rshlp [expr {$r2yl + 0.06}] [expr {$r2yl + 2.105}]
    top::rect metal2 [expr {$r2xh - 0.3}] [expr {$r2yl + 0.21}] $strap1 [expr {$r2yl + 1.955}]
    top::rect metal2 $strap0 [expr {$dyl + 0.1}] $strap1 [expr {$r2yl + 1.955}]
    top::rect metal2 [expr {min($dxh - 1.0, $rxl + 0.2)}] [expr {$dyl + 0.1}] $strap1 [expr {$dyh - 0.1}]
    set lp_north0 [expr {$r2yh - 2.105}]
    top::contact $rshlp $lp_north0 [expr {$r2yh - 0.06}]

    # Switch: PMOS over the second segment in an n-well of its own, n-tap on
    # its west side under the vdd column. Drains (odd stripes) rshlp, sources
    # (even stripes) vdd, gates strapped at both ends to a riser on the east.
    # The generator's stripes: 0.48 um pitch from x + 0.325, y + 0.5 to
    # y + 0.5 + W/nf; gate pads alternate, even gates at the bottom.
    set nf [dict get $top::size(xmsh) nf]
    set wf [expr {[dict get $top::size(xmsh) w] / double($nf)}]
    set px [expr {$ctxh + 2.0}]
    set py [expr {$r2yh + 1.0}]
    lassign [top::device sky130_fd_pr__pfet_01v8 xmsh $px $py \
        [list w $wf l [dict get $top::size(xmsh) l] nf $nf guard 0 topc 1 botc 1]] pxl pyl pxh pyh
    set s0 [expr {$py + 0.5}]
    set s1 [expr {$s0 + $wf}]
    set dband [list [expr {$s0 + 0.4}] [expr {$s0 + 0.9}]]
    set vband [list [expr {$s1 - 0.9}] [expr {$s1 - 0.4}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$px + 0.325 + 0.48 * $k}]
        lassign [expr {$k % 2 ? $dband : $vband}] b0 b1
        top::rect via1 [expr {$xc - 0.13}] [expr {$b0 + 0.1}] [expr {$xc + 0.13}] [expr {$b1 - 0.1}]
        top::rect metal1 [expr {$xc - 0.13}] [expr {$b0 + 0.07}] [expr {$xc + 0.13}] [expr {$b1 - 0.07}]
    }
    # rshlp: drain band down onto the second segment's north contact
    lassign $dband b0 b1
    top::rect metal2 [expr {$px + 0.6}] [expr {$lp_north0 + 0.15}] [expr {$px + 0.48 * $nf + 0.05}] $b1
    # vdd: source band west over the n-tap to the vdd column
    lassign $vband b0 b1
    set tap0 [expr {$px - 1.1}]
    set tap1 [expr {$px - 0.5}]
    top::rect metal2 [expr {$tap0 - 0.1}] $b0 [expr {$px + 0.48 * $nf + 0.55}] $b1
    top::rect nwell [expr {$tap0 - 0.3}] $pyl $pxh $pyh
    top::rect nsubdiff $tap0 $s0 $tap1 $s1
    top::rect nsubdiffcont [expr {$tap0 + 0.215}] [expr {$s0 + 0.215}] [expr {$tap1 - 0.215}] [expr {$s1 - 0.215}]
    top::rect locali [expr {$tap0 + 0.1}] [expr {$s0 + 0.1}] [expr {$tap1 - 0.1}] [expr {$s1 - 0.1}]
    top::rect mcon [expr {$tap0 + 0.215}] [expr {$s0 + 0.215}] [expr {$tap1 - 0.215}] [expr {$s1 - 0.215}]
    top::rect metal1 $tap0 $s0 $tap1 $s1
    top::rect via1 [expr {$tap0 + 0.17}] [expr {$b0 + 0.1}] [expr {$tap1 - 0.17}] [expr {$b1 - 0.1}]
    top::rect via2 [expr {$tap0 + 0.1}] [expr {$b0 + 0.05}] [expr {$tap0 + 0.5}] [expr {$b1 - 0.05}]
    if {$tap0 - 0.1 < $vcol0 || $tap1 > $vcol1 + 0.3} {
        error "lna_top: the switch's n-tap ($tap0 to $tap1) is not under the vdd column"
    }
    # lp: gate straps and riser, then a stack to met4 and up to the core's lp riser
    set xr [expr {$px + 0.48 * $nf + 0.75}]
    set pads0 [expr {$py + 0.065}]
    set pads1 [expr {$s1 + 0.435}]
    top::rect metal1 [expr {$px + 0.42}] $pads0 [expr {$xr + 0.3}] [expr {$pads0 + 0.23}]
    top::rect metal1 [expr {$px + 0.9}] [expr {$pads1 - 0.23}] [expr {$xr + 0.3}] $pads1
    top::rect metal1 $xr $pads0 [expr {$xr + 0.3}] $pads1
    set lpx [expr {$xr + 0.6}]
    set lpy [expr {($s0 + $s1) / 2.0}]
    top::rect metal1 $xr [expr {$lpy - 0.4}] [expr {$lpx + 0.4}] [expr {$lpy + 0.4}]
    top::stack14 $lpx $lpy
    if {$lpx + 0.5 > $notch_x1 || $pyh > $core_y1 - 3.0} {
        error "lna_top: Rsh's switch does not fit the notch over the RF half (x to [expr {$lpx + 0.5}], y to $pyh)"
    }
    set lp_y0 [expr {$core_y1 - 1.4}]
    set lp_y1 [expr {$core_y1 - 0.4}]
    top::rect metal4 [expr {$lpx - 0.4}] [expr {$lpy - 0.4}] [expr {$lpx + 0.4}] $lp_y1
    top::rect metal4 [expr {$lpx - 0.4}] $lp_y0 $lxh $lp_y1

    # rfout: Cc's bottom plates joined on met3, out north
    lassign [dict get $cc1 box] c1xl c1yl c1xh c1yh
    top::rect metal3 [expr {$c1xl + 1.0}] $c1yh [expr {$c1xl + 6.0}] $c2yl
    set rfout_box [list [expr {$c2xl + 1.0}] $bar0 [expr {$c2xl + 6.0}] $bar1]
    top::rect metal3 [expr {$c2xl + 1.0}] [expr {$c2yh - 0.5}] [expr {$c2xl + 6.0}] $bar1

    # --- Cin: a column of four units west of the core, top plates (rfin) joined
    # on met4, bottom plates (lg_in) on met3
    set cin_x [expr {-5.0 - 23.86}]
    set cin {}
    set y 0.0
    foreach name {xcin1 xcin2 xcin3 xcin4} {
        set unit [top::mim $name 22 $cin_x $y]
        lappend cin $unit
        set y [expr {[lindex [dict get $unit box] 3] + 1.5}]
    }
    foreach lower [lrange $cin 0 end-1] upper [lrange $cin 1 end] {
        top::join_plates $lower $upper
        top::rect metal3 [expr {$cin_x + 0.5}] [lindex [dict get $lower box] 3] \
            [expr {$cin_x + 4.0}] [lindex [dict get $upper box] 1]
    }
    # rfin from the west edge onto the lowest unit's top plate
    set first [lindex $cin 0]
    set rfin_y [expr {[lindex [dict get $first top] 1] + 4.0}]
    set rfin_box [list [expr {$cin_x - 2.0}] $rfin_y [expr {$cin_x - 0.5}] [expr {$rfin_y + 4.0}]]
    top::rect metal4 [expr {$cin_x - 2.0}] $rfin_y [expr {$cin_x + 2.0}] [expr {$rfin_y + 4.0}]
    # lg_in out south from the lowest unit's bottom plate
    set lg_box [list [expr {$cin_x + 8.0}] -2.0 [expr {$cin_x + 14.0}] -0.5]
    top::rect metal3 [expr {$cin_x + 8.0}] -2.0 [expr {$cin_x + 14.0}] 0.5

    # gate: the core's g pin, out west and south
    set gate_box [list -3.0 -2.0 -1.5 -0.5]
    top::rect metal3 -3.0 $gyl [expr {$gxh}] $gyh
    top::rect metal3 -3.0 -2.0 -1.5 $gyh

    # s: the core's source strap, out south on met4 at its full width
    set s_box [list $sxl -2.0 $sxh -0.5]
    top::rect metal4 $sxl -2.0 $sxh $syh

    # en, lp and att: out south
    set en_box [list $exl -2.0 $exh -0.5]
    top::rect metal3 $exl -2.0 $exh $eyh
    set lp_box [list $lxl -2.0 $lxh -0.5]
    top::rect metal3 $lxl -2.0 $lxh $lyh
    set att_box [list $axl -2.0 $axh -0.5]
    top::rect metal3 $axl -2.0 $axh $ayh

    # --- Decoupling: two columns of three units east of the core, top plates
    # (vdd) joined on met4 up to the bar, bottom plates (vss) on met3. The
    # columns stand 2.04 um apart (capm 4.3 um apart, the bottom plate's met4
    # strip 2.46 um from the next top plate), which keeps lna_top 259.24 um wide
    # around the core with its 1/16 replica.
    set columns [list [expr {$core_x1 + 4.0}] [expr {$core_x1 + 4.0 + 30.86 + 2.04}]]
    set names {{xcdec1a xcdec1b xcdec1c} {xcdec2a xcdec2b xcdec2c}}
    set decaps {}
    foreach x $columns column $names {
        set y 0.0
        set units {}
        foreach name $column {
            set unit [top::mim $name 29 $x $y]
            lappend units $unit
            set y [expr {[lindex [dict get $unit box] 3] + 1.5}]
        }
        set xc [expr {$x + 12.0}]
        foreach lower [lrange $units 0 end-1] upper [lrange $units 1 end] {
            top::join_plates $lower $upper
            top::rect metal3 [expr {$x + 0.5}] [lindex [dict get $lower box] 3] \
                [expr {$x + 4.0}] [lindex [dict get $upper box] 1]
        }
        set last [lindex $units end]
        if {[lindex [dict get $last box] 3] > $core_y1} {
            error "lna_top: decoupling column taller than the core"
        }
        top::tab $xc [expr {[lindex [dict get $last top] 3] - 1.0}] $bar1
        lappend decaps $units
    }
    # the two columns' bottom plates joined across their gap, row by row
    foreach left [lindex $decaps 0] right [lindex $decaps 1] {
        lassign [dict get $left box] lxl lyl lxh lyh
        top::rect metal3 $lxh [expr {$lyl + 3.0}] [lindex [dict get $right box] 0] [expr {$lyl + 8.0}]
    }
    set east [expr {[lindex $columns 1] + 12.0 + 3.0}]

    # vdd: the bar from the tank's column to the east column, and the core's vdd pin up to it
    top::rect metal4 $vcol0 $bar0 $east $bar1
    top::rect metal3 $vxl $vyl $vxh $bar1
    top::via via3 metal3 metal4 [expr {$vxl + 0.2}] [expr {$bar0 + 0.2}] [expr {$vxh - 0.2}] [expr {$bar1 - 0.2}]

    # vss: a met1-to-met5 stack on the east end of the core's vss label (clear of
    # the g column), met5 east over the bias half to the first decoupling unit
    set q0 [expr {$qxh - 3.2}]
    top::via via1 metal1 metal2 [expr {$q0 + 0.2}] [expr {$qyl + 0.2}] [expr {$qxh - 0.2}] [expr {$qyh - 0.2}]
    top::via via2 metal2 metal3 [expr {$q0 + 0.2}] [expr {$qyl + 0.2}] [expr {$qxh - 0.2}] [expr {$qyh - 0.2}]
    top::via via3 metal3 metal4 [expr {$q0 + 0.2}] [expr {$qyl + 0.2}] [expr {$qxh - 0.2}] [expr {$qyh - 0.2}]
    # met2 and met3 reach into the core's own vss pieces east of the label
    top::rect metal2 $q0 $qyl [expr {$qxh + 0.1}] $qyh
    top::rect metal3 $q0 $qyl [expr {$qxh + 0.1}] $qyh
    top::rect metal4 $q0 $qyl $qxh $qyh
    top::rect via4 [expr {$q0 + 0.4}] [expr {$qyl + 0.3}] [expr {$qxh - 0.4}] [expr {$qyh - 0.3}]
    set first_decap [lindex $decaps 0 0]
    lassign [dict get $first_decap box] fxl fyl
    set pad0 [expr {$core_x1 + 0.9}]
    top::rect metal3 $pad0 $qyl [expr {$fxl + 0.5}] $qyh
    top::rect metal4 $pad0 $qyl [expr {$pad0 + 2.1}] $qyh
    top::rect via3 [expr {$pad0 + 0.2}] [expr {$qyl + 0.2}] [expr {$pad0 + 1.9}] [expr {$qyh - 0.2}]
    top::rect via4 [expr {$pad0 + 0.3}] [expr {$qyl + 0.3}] [expr {$pad0 + 1.8}] [expr {$qyh - 0.3}]
    set vss_box [list [expr {$q0 - 0.4}] [expr {$qyl - 0.4}] [expr {$pad0 + 2.2}] [expr {$qyh + 0.4}]]
    top::rect metal5 {*}$vss_box

    # Ports on metal, in the schematic's order
    top::label_port rfin 1 metal4 {*}$rfin_box
    top::label_port lg_in 2 metal3 {*}$lg_box
    top::label_port gate 3 metal3 {*}$gate_box
    top::label_port s 4 metal4 {*}$s_box
    top::label_port d 5 metal4 {*}$d_tab
    top::label_port vdd 6 metal4 $vcol0 $bar0 [expr {$vcol0 + 4.0}] $bar1
    top::label_port vss 7 metal5 {*}$vss_box
    top::label_port rfout 8 metal3 {*}$rfout_box
    top::label_port en 9 metal3 {*}$en_box
    top::label_port lp 10 metal3 {*}$lp_box
    top::label_port att 11 metal3 {*}$att_box

    select top cell
    set box {}
    foreach v [box values] {
        lappend box [expr {$v * $top::unit}]
    }
    lassign $box x0 y0 x1 y1
    puts [format "lna_top: %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
        [expr {($x1 - $x0) * ($y1 - $y0)}]]
    file mkdir build/layout
    gds write build/layout/lna_top.gds
} message]} {
    puts stderr "lna_top: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
