# Bias half of lna_core: PMOS mirror, constant-gm pair, start-up, RB, Rc, the three
# cascode gate lines (diodes, feeds, switches, clamps, MIMs), the att inverter and
# the lines' make-before-break control (mirror copies, switches, MIMs)

namespace eval bias {
    variable x0 0.0
    variable y0 0.0
    variable count 0

    # Low-power setting, the att inverter's PMOS and the lines' control: sizes as in ip/lna_core.sp,
    # one line a device. W is the whole width (um, split over nf fingers), L the
    # length; a resistor's W picks its generator (0.35 or 1.41 um).
    variable size
    array set size {
        xrs   {w 1.41 l 5.85}
        xrslp {w 1.41 l 3.7}
        xmrs  {w 20 l 0.15 nf 4}
        xrc   {w 0.35 l 13.7}
        xrclp {w 0.35 l 11.65}
        xmrc  {w 4 l 0.15 nf 1}
        xmlpp {w 2 l 0.15 nf 1}
        xmlpn {w 1 l 0.15 nf 1}
        xmatp {w 2 l 0.15 nf 1}
        xmshs {w 5 l 1 nf 1}
        xmshp {w 1 l 0.15 nf 1}
    }

    # Tracks (met2) of the low-power segments' nets, over the small devices
    variable lp_track
    array set lp_track {rclp {30.4 30.9} rslp {31.6 32.1}}

    # Trunk columns (met3, vertical), west of the device arrays; MBC lies under them
    variable trunk
    array set trunk {vss 38.0 gr 39.6 vcas 41.2 kick 42.8 bias_n 44.4
                     bias_p 46.0 nrs 47.6 p1 49.2 p2 50.8 pf 52.4}
    # vv and vh below the mirror: vv on nrs's column over it, vh on p2's under it
    array set trunk {vv 47.6 vh 50.8}
    # The feeds fc, fv and fh run west past the trunks to the line block's jogs,
    # no trunk
    array set trunk {fc 34.9 fv 35.7 fh 35.5}
    variable no_drop {fc fv fh}
}

# Box in um relative to the half's origin
proc bias::place {xl yl xh yh} {
    variable x0
    variable y0
    layout::frame $x0 $y0 $xl $yl $xh $yh
}

proc bias::rect {layer xl yl xh yh} {
    bias::place $xl $yl $xh $yh
    paint $layer
}

proc bias::tag {name layer xl yl xh yh} {
    bias::place $xl $yl $xh $yh
    label $name c $layer
}

# Device generator instance with its lower-left corner at (x, y)
proc bias::device {type x y params} {
    variable count
    incr count
    bias::place $x $y $x $y
    magic::gencell sky130::$type bias_d$count {*}$params
}

# Via1 on a vertical met1 stripe centred at xc, inside a track yl..yh
proc bias::via1 {xc yl yh} {
    bias::rect metal1 [expr {$xc - 0.13}] [expr {$yl + 0.07}] [expr {$xc + 0.13}] [expr {$yh - 0.07}]
    bias::rect via1 [expr {$xc - 0.13}] [expr {$yl + 0.1}] [expr {$xc + 0.13}] [expr {$yh - 0.1}]
}

# Via2 from a met2 track (yl..yh) onto the trunk of net
proc bias::drop {net yl yh} {
    variable trunk
    set xc $trunk($net)
    set yc [expr {($yl + $yh) / 2.0}]
    bias::rect via2 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
}

# Met2 track from the trunk of net east to xh, with its drop
proc bias::track {net yl yh xh} {
    variable trunk
    variable no_drop
    bias::rect metal2 [expr {$trunk($net) - 0.4}] $yl $xh $yh
    if {$net ni $no_drop} {
        bias::drop $net $yl $yh
    }
}

# Met3 trunk of net between yl and yh
proc bias::trunk {net yl yh} {
    variable trunk
    bias::rect metal3 [expr {$trunk($net) - 0.4}] $yl [expr {$trunk($net) + 0.4}] $yh
}

# Stack met1 to met3 centred at (xc, yc)
proc bias::stack13 {xc yc} {
    bias::rect metal1 [expr {$xc - 0.25}] [expr {$yc - 0.25}] [expr {$xc + 0.25}] [expr {$yc + 0.25}]
    bias::rect via1 [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$yc + 0.15}]
    bias::rect metal2 [expr {$xc - 0.3}] [expr {$yc - 0.3}] [expr {$xc + 0.3}] [expr {$yc + 0.3}]
    bias::rect via2 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
    bias::rect metal3 [expr {$xc - 0.3}] [expr {$yc - 0.3}] [expr {$xc + 0.3}] [expr {$yc + 0.3}]
}

# Tap strip: diffusion, contacts and li; mcon and met1 too if metal is 1
proc bias::strip {diff cont xl yl xh yh metal} {
    bias::rect $diff $xl $yl $xh $yh
    bias::rect locali [expr {$xl + 0.1}] [expr {$yl + 0.1}] [expr {$xh - 0.1}] [expr {$yh - 0.1}]
    bias::rect $cont [expr {$xl + 0.215}] [expr {$yl + 0.215}] [expr {$xh - 0.215}] [expr {$yh - 0.215}]
    if {$metal} {
        bias::rect mcon [expr {$xl + 0.215}] [expr {$yl + 0.215}] [expr {$xh - 0.215}] [expr {$yh - 0.215}]
        bias::rect metal1 $xl $yl $xh $yh
    }
}

# Tap ring inside the box, 0.6 um wide; met1 on the listed sides
proc bias::ring {diff cont xl yl xh yh m1sides} {
    set b 0.6
    set sides [dict create \
        s [list $xl $yl $xh [expr {$yl + $b}]] \
        n [list $xl [expr {$yh - $b}] $xh $yh] \
        w [list $xl $yl [expr {$xl + $b}] $yh] \
        e [list [expr {$xh - $b}] $yl $xh $yh]]
    dict for {side r} $sides {
        bias::strip $diff $cont {*}$r [expr {[string first $side $m1sides] >= 0}]
    }
}

# PMOS row of nf=4 units (10 um fingers, l = 1): unit geometry of the generator
#   stripes at x 0.21 + 1.29 k (0.23 wide, y 0.5..10.5), even k source, odd k drain
#   gate pads at x 0.49 + 1.29 k .. 1.45 + 1.29 k, y 0.065..0.295 and 10.705..10.935
# pattern: D (dummy) or a unit letter per unit; nets: letter -> {source drain}
# west: where the first unit's dummy plate starts (the ring's west side, or the
# dummy itself where the row's west end holds other devices)
proc bias::prow {y xs pattern nets tracks gate {west 36.0}} {
    set pitch 6.0
    set n [llength $pattern]
    set first -1
    set last -1
    for {set i 0} {$i < $n} {incr i} {
        set u [expr {$xs + $pitch * $i}]
        bias::device sky130_fd_pr__pfet_01v8 $u $y {w 10 l 1 nf 4 guard 0 topc 1 botc 1}
        set role [lindex $pattern $i]
        if {$role eq "D"} {
            # Dummy: gate, source and drain on one plate of vdd, joined to the ring
            # Neighbouring dummies share one plate, so each reaches the ring
            if {$i == 0} {
                set pl [expr {min($west, $u + 0.21)}]
            } elseif {[lindex $pattern [expr {$i - 1}]] eq "D"} {
                set pl [expr {$u - 0.4}]
            } else {
                set pl [expr {$u + 0.21}]
            }
            if {$i == $n - 1} {set ph 110.1} else {set ph [expr {$u + 5.6}]}
            bias::rect metal1 $pl [expr {$y + 0.065}] $ph [expr {$y + 10.935}]
            continue
        }
        if {$first < 0} {set first $i}
        set last $i
        lassign [dict get $nets $role] snet dnet
        for {set k 0} {$k < 5} {incr k} {
            set net [expr {$k % 2 ? $dnet : $snet}]
            lassign [dict get $tracks $net] tl th
            bias::via1 [expr {$u + 0.325 + 1.29 * $k}] [expr {$y + $tl}] [expr {$y + $th}]
        }
    }

    # Gate straps over the pads of the active units
    set gl [expr {$xs + $pitch * $first + 0.49}]
    set gh [expr {$xs + $pitch * $last + 5.32}]
    bias::rect metal1 $gl [expr {$y + 0.065}] $gh [expr {$y + 0.295}]
    bias::rect metal1 $gl [expr {$y + 10.705}] $gh [expr {$y + 10.935}]

    # Gate riser and stub to the gate's trunk
    bias::rect metal1 $gl [expr {$y + 10.705}] [expr {$gl + 0.4}] [expr {$y + 11.6}]
    bias::rect via1 [expr {$gl + 0.07}] [expr {$y + 11.22}] [expr {$gl + 0.33}] [expr {$y + 11.53}]
    bias::track $gate [expr {$y + 11.15}] [expr {$y + 11.6}] [expr {$gl + 0.4}]

    # Source and drain tracks across the row
    set xe [expr {$xs + $pitch * $last + 5.81}]
    dict for {net t} $tracks {
        lassign $t tl th
        if {$net eq "vdd"} {
            # Joined to the dummy plates, which reach the ring
            bias::rect metal2 [expr {$xs + 0.21}] [expr {$y + $tl}] [expr {$xs + $pitch * ($n - 1) + 5.6}] [expr {$y + $th}]
            bias::via1 [expr {$xs + 2.9}] [expr {$y + $tl}] [expr {$y + $th}]
            bias::via1 [expr {$xs + $pitch * ($n - 1) + 2.9}] [expr {$y + $tl}] [expr {$y + $th}]
        } else {
            bias::track $net [expr {$y + $tl}] [expr {$y + $th}] $xe
        }
    }
}

# Cascode MBC west, under the trunks, then the constant-gm row D B B A B B D
# (nf=2 units of 20/1). Generator geometry at l = 1 (both devices):
#   stripes at x 0.03 + 1.29 k (y 0.44..10.44), gate pads at x 0.31 + 1.29 j ..
#   1.27 + 1.29 j, y 0.05..0.28 and 10.6..10.83; the lvt array's diffusion ends
#   at 0.03 + 1.29 nf + 0.23
proc bias::nrow {y} {
    set tracks {vss {1.0 1.9} nrs {2.8 3.7} bias_n {4.6 5.5} nb {6.4 7.3} bias_p {8.2 9.1}}

    # MBC: nf=16, 10 um fingers, l = 1; source nb (even stripes, both ends),
    # drain bias_p (odd stripes). One array fills the ring from its west side
    # to the constant-gm row.
    set xb 37.5
    set nfb 16
    set xbe [expr {$xb + 0.26 + 1.29 * $nfb}]
    bias::device sky130_fd_pr__nfet_01v8_lvt $xb $y [list w 10 l 1 nf $nfb guard 0 topc 1 botc 1]
    for {set k 0} {$k <= $nfb} {incr k} {
        set net [expr {$k % 2 ? "bias_p" : "nb"}]
        lassign [dict get $tracks $net] tl th
        bias::via1 [expr {$xb + 0.145 + 1.29 * $k}] [expr {$y + $tl}] [expr {$y + $th}]
    }

    set xs 59.5
    set pitch 3.4
    set pattern {D B B A B B D}
    set nets {A {vss bias_n} B {nrs nb}}
    for {set i 0} {$i < 7} {incr i} {
        set u [expr {$xs + $pitch * $i}]
        bias::device sky130_fd_pr__nfet_01v8 $u $y {w 10 l 1 nf 2 guard 0 topc 1 botc 1}
        set role [lindex $pattern $i]
        if {$role eq "D"} {
            # Dummy plate on vss, onto the vss track
            bias::rect metal1 [expr {$u + 0.03}] [expr {$y + 0.05}] [expr {$u + 2.84}] [expr {$y + 10.83}]
            bias::via1 [expr {$u + 1.435}] [expr {$y + 1.0}] [expr {$y + 1.9}]
            continue
        }
        lassign [dict get $nets $role] snet dnet
        for {set k 0} {$k < 3} {incr k} {
            set net [expr {$k % 2 ? $dnet : $snet}]
            lassign [dict get $tracks $net] tl th
            bias::via1 [expr {$u + 0.145 + 1.29 * $k}] [expr {$y + $tl}] [expr {$y + $th}]
        }
    }

    # Gate straps (bias_n) and risers to the bias_n track of the channel above;
    # MBC's riser at its east end, over the track's reach from its trunk
    set gl [expr {$xs + $pitch + 0.31}]
    set gh [expr {$xs + $pitch * 5 + 2.56}]
    set bl [expr {$xb + 0.31}]
    set bh [expr {$xb + 1.27 + 1.29 * ($nfb - 1)}]
    foreach {l h} [list $gl $gh $bl $bh] {
        bias::rect metal1 $l [expr {$y + 10.6}] $h [expr {$y + 10.83}]
        bias::rect metal1 $l [expr {$y + 0.05}] $h [expr {$y + 0.28}]
    }
    foreach x [list $gl [expr {$bh - 0.4}]] {
        bias::rect metal1 $x [expr {$y + 10.6}] [expr {$x + 0.4}] 15.5
        bias::via1 [expr {$x + 0.2}] 15.0 15.5
    }

    # Tracks; nb from MBC across to the B units, bias_p over MBC with its drop
    set xe [expr {$xs + $pitch * 5 + 2.87}]
    bias::track vss [expr {$y + 1.0}] [expr {$y + 1.9}] [expr {$xs + $pitch * 6 + 2.87}]
    bias::track nrs [expr {$y + 2.8}] [expr {$y + 3.7}] $xe
    bias::track bias_n [expr {$y + 4.6}] [expr {$y + 5.5}] [expr {$xs + $pitch * 3 + 2.87}]
    bias::rect metal2 $xb [expr {$y + 6.4}] $xe [expr {$y + 7.3}]
    bias::rect metal2 $xb [expr {$y + 8.2}] $xbe [expr {$y + 9.1}]
    bias::drop bias_p [expr {$y + 8.2}] [expr {$y + 9.1}]
    bias::tag nb metal2 [expr {$xs + $pitch}] [expr {$y + 6.4}] [expr {$xs + $pitch + 1.0}] [expr {$y + 7.3}]
}

# Power-down devices: NMOS clamps and inverter pull-downs east of the start-up,
# PMOS under the feed cascode row; en, en_b and en_d on met3 columns east of the
# p-tap ring. Unit geometry of the generator (nf=1, l = 0.15):
#   NMOS w 1: stripes x 0.03..0.26 (source), 0.47..0.70 (drain), y 0.44..1.44;
#     gate pad x 0.22..0.51, y 0.05..0.28
#   PMOS w 2, top contact only: stripes x 0.21..0.44, 0.65..0.88, y 0.31..2.31;
#     gate pad x 0.40..0.69, y 2.515..2.745
# Tracks are 0.5 um tall: a narrower via1 box writes no cut.
proc bias::power_down {} {
    variable trunk
    array set column {en 92.0 en_b 93.5 en_d 95.0}

    # NMOS row: drain net, gate net
    set y 22.0
    set nmos {gr en_b vcas en_b bias_n en_b kick en_b en_d en_b en_b en}
    # tracks over the row, and under it for the gates
    array set upper {vss {24.0 24.5} kick {24.9 25.4} gr {25.8 26.3} vcas {26.7 27.2}
                     bias_n {27.6 28.1} en_d {28.5 29.0} en_b {29.4 29.9}}
    array set lower {en {20.3 20.8} en_b {21.1 21.6}}
    set x0 71.0
    set i 0
    foreach {dnet gnet} $nmos {
        set x [expr {$x0 + 2.0 * $i}]
        bias::device sky130_fd_pr__nfet_01v8 $x $y {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
        # source up to the vss track
        lassign $upper(vss) tl th
        bias::rect metal1 [expr {$x + 0.03}] [expr {$y + 1.3}] [expr {$x + 0.26}] $th
        bias::via1 [expr {$x + 0.145}] $tl $th
        # drain up to its net's track
        lassign $upper($dnet) tl th
        bias::rect metal1 [expr {$x + 0.47}] [expr {$y + 1.3}] [expr {$x + 0.70}] $th
        bias::via1 [expr {$x + 0.585}] $tl $th
        if {[info exists trunk($dnet)]} {
            bias::track $dnet $tl $th [expr {$x + 0.8}]
        }
        # gate down to its track
        lassign $lower($gnet) tl th
        bias::rect metal1 [expr {$x + 0.22}] $tl [expr {$x + 0.51}] [expr {$y + 0.28}]
        bias::via1 [expr {$x + 0.365}] $tl $th
        incr i
    }
    set xl [expr {$x0 - 0.1}]
    # vss track onto the ring's east side
    lassign $upper(vss) tl th
    bias::rect metal2 $xl $tl 89.6 $th
    bias::via1 89.3 $tl $th
    # local tracks east to their columns
    foreach {net tracks from} [list en_d upper [expr {$x0 + 8.3}] en_b upper [expr {$x0 + 10.3}] \
                                   en_b lower $xl en lower [expr {$x0 + 10.0}]] {
        lassign [set ${tracks}($net)] tl th
        set xc $column($net)
        bias::rect metal2 $from $tl [expr {$xc + 0.4}] $th
        bias::rect via2 [expr {$xc - 0.2}] [expr {($tl + $th) / 2.0 - 0.2}] [expr {$xc + 0.2}] [expr {($tl + $th) / 2.0 + 0.2}]
    }

    # PMOS row on the n-tap ring's south side: drain net, gate net
    set y 40.9
    set pmos {bias_p en_d en_d en_b en_b en}
    # tracks under the row (met2), between the ring and the stripes
    array set ptrack {bias_p {39.7 40.2} en_b {39.7 40.2} en_d {40.45 40.95} en {41.2 41.7}}
    set i 0
    foreach {dnet gnet} $pmos {
        set x [expr {72.0 + 4.0 * $i}]
        bias::device sky130_fd_pr__pfet_01v8 $x $y {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
        # source down to the ring (vdd)
        bias::rect metal1 [expr {$x + 0.21}] 39.3 [expr {$x + 0.44}] [expr {$y + 0.6}]
        # drain down to its track
        lassign $ptrack($dnet) tl th
        bias::rect metal1 [expr {$x + 0.65}] [expr {$tl + 0.07}] [expr {$x + 0.88}] [expr {$y + 0.6}]
        bias::via1 [expr {$x + 0.765}] $tl $th
        # gate: east along the pad, then down to its track
        lassign $ptrack($gnet) tl th
        bias::rect metal1 [expr {$x + 0.40}] [expr {$y + 2.515}] [expr {$x + 1.6}] [expr {$y + 2.745}]
        bias::rect metal1 [expr {$x + 1.3}] [expr {$tl + 0.07}] [expr {$x + 1.6}] [expr {$y + 2.745}]
        bias::via1 [expr {$x + 1.45}] $tl $th
        incr i
    }
    # bias_p from its trunk to the clamp's drain
    lassign $ptrack(bias_p) tl th
    bias::track bias_p $tl $th 72.9
    # en_d: clamp gate and buffer drain; en_b: buffer gate and inverter drain; en: inverter gate
    foreach {net from} {en_d 73.25 en_b 77.2 en 81.2} {
        lassign $ptrack($net) tl th
        set xc $column($net)
        bias::rect metal2 $from $tl [expr {$xc + 0.4}] $th
        bias::rect via2 [expr {$xc - 0.2}] [expr {($tl + $th) / 2.0 - 0.2}] [expr {$xc + 0.2}] [expr {($tl + $th) / 2.0 + 0.2}]
    }

    # Columns; en runs down to its pin on the south edge
    bias::rect metal3 91.6 0.0 92.4 41.7
    bias::rect metal3 93.1 21.1 93.9 42.5
    bias::rect metal3 94.6 28.5 95.4 40.95
    bias::tag en_b metal2 88.0 29.4 89.0 29.9
    bias::tag en_d metal2 88.0 28.5 89.0 29.0
}

# Generator parameters of a low-power device: W split over its fingers
proc bias::fet_params {name} {
    variable size
    set d $size($name)
    set nf [dict get $d nf]
    list w [expr {[dict get $d w] / double($nf)}] l [dict get $d l] nf $nf
}

# High-po resistor of the size table at (x, y), generator picked by W; returns L.
# Contacts (met1, x + 0.05 up to 0.25 um inside the poly's east edge): bottom
# y + 0.03 to 2.135, top y + L + 2.025 to L + 4.13
proc bias::resistor {name x y} {
    variable size
    set w [dict get $size($name) w]
    set l [dict get $size($name) l]
    set widths {0.35 0p35 1.41 1p41}
    if {![dict exists $widths $w]} {
        error "lna_core: $name at W = $w um, which no generator here draws"
    }
    bias::device sky130_fd_pr__res_high_po_[dict get $widths $w] $x $y [list w $w l $l guard 0]
    return $l
}

# Via2 from a met2 track (yl..yh) onto a met3 column centred at xc
proc bias::landing {xc yl yh} {
    bias::rect metal2 [expr {$xc - 0.4}] $yl [expr {$xc + 0.4}] $yh
    set yc [expr {($yl + $yh) / 2.0}]
    bias::rect via2 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
}

# Low-power setting (lp high): the lp inverter, and the second segments of RS
# and Rc with their shorting switches, in a p-tap ring of their own east of the
# en columns; the inverter's PMOS on the n-tap ring's south side, east of the
# power-down PMOS. lp runs on a met3 column from its pin on the south edge, then
# on met4 up to 0.4 um under the north edge, where lna_top takes it to Rsh's
# switch; lp_b on a met3 spine inside the ring. Generator geometry as in
# bias::power_down; with nf > 1 the gate pads alternate, even gates at the bottom.
proc bias::low_power {} {
    variable lp_track
    array set column {lp 96.5 lp_b 108.65}

    # Ring, and vss onto the main ring's east side
    bias::ring psubdiff psubdiffcont 99.0 1.0 110.1 37.8 swne
    bias::rect metal2 89.1 13.2 99.5 13.7
    bias::via1 89.3 13.2 13.7
    bias::via1 99.3 13.2 13.7

    # lp_b spine
    set sx $column(lp_b)
    bias::rect metal3 [expr {$sx - 0.4}] 4.3 [expr {$sx + 0.4}] 40.3

    # Tracks from Rc and RS: rclp drops inside the ring's west side
    lassign $lp_track(rclp) cl ch
    lassign $lp_track(rslp) sl sh
    bias::rect metal2 57.4 $cl 99.8 $ch
    bias::rect metal2 59.9 $sl 108.0 $sh

    # Rc's segment: rclp (top) to vss (bottom, west onto the ring); its top
    # contact at y 17.6 + 2.025 whatever its length
    set x 100.4
    set y [expr {17.6 - [dict get $bias::size(xrclp) l]}]
    set l [bias::resistor xrclp $x $y]
    bias::rect metal1 99.5 [expr {$y + 0.5}] [expr {$x + 0.3}] [expr {$y + 1.8}]
    set bl [expr {$y + $l + 2.6}]
    set bh [expr {$bl + 0.6}]
    bias::via1 [expr {$x + 0.175}] $bl $bh
    bias::rect metal2 99.3 $bl 103.3 $bh
    bias::rect metal2 99.3 $bl 99.8 $ch

    # Its switch: drain rclp (west stripe), source vss (east stripe, east to
    # the ring), gate lp_b (pad at the bottom, east to the spine)
    lassign [bias::fet_params xmrc] - wf
    set x 103.0
    set y [expr {$bh + 0.1 - 0.44 - $wf}]
    bias::device sky130_fd_pr__nfet_01v8 $x $y [concat [bias::fet_params xmrc] {guard 0 topc 0 botc 1}]
    bias::via1 [expr {$x + 0.145}] $bl $bh
    set ym [expr {$y + 0.44 + $wf / 2.0}]
    bias::rect metal1 [expr {$x + 0.47}] [expr {$ym - 0.25}] 109.5 [expr {$ym + 0.25}]
    bias::rect metal1 [expr {$x + 0.22}] [expr {$y - 0.6}] [expr {$x + 0.51}] [expr {$y + 0.28}]
    bias::rect metal1 [expr {$x + 0.22}] [expr {$y - 0.6}] [expr {$x + 1.9}] [expr {$y - 0.1}]
    bias::via1 [expr {$x + 1.6}] [expr {$y - 0.6}] [expr {$y - 0.1}]
    bias::rect metal2 [expr {$x + 1.4}] [expr {$y - 0.6}] $sx [expr {$y - 0.1}]
    bias::landing $sx [expr {$y - 0.6}] [expr {$y - 0.1}]

    # lp inverter's NMOS: drain lp_b (west stripe, met2 east to the spine),
    # source vss (east stripe, met1 east to the ring), gate lp (down to its track)
    lassign [bias::fet_params xmlpn] - wf
    set x 103.0
    set y 4.0
    bias::device sky130_fd_pr__nfet_01v8 $x $y [concat [bias::fet_params xmlpn] {guard 0 topc 0 botc 1}]
    set dl [expr {$y + 0.44}]
    set dh [expr {$dl + max($wf, 0.5)}]
    bias::via1 [expr {$x + 0.145}] $dl $dh
    bias::rect metal2 [expr {$x + 0.015}] $dl $sx $dh
    bias::landing $sx $dl $dh
    set ym [expr {$y + 0.44 + $wf / 2.0}]
    bias::rect metal1 [expr {$x + 0.47}] [expr {$ym - 0.25}] 109.5 [expr {$ym + 0.25}]
    bias::rect metal1 [expr {$x + 0.22}] 2.9 [expr {$x + 0.51}] [expr {$y + 0.28}]
    bias::via1 [expr {$x + 0.365}] 2.9 3.5
    bias::rect metal2 [expr {$column(lp) - 0.4}] 2.9 [expr {$x + 0.6}] 3.5
    bias::rect via2 [expr {$column(lp) - 0.2}] 3.0 [expr {$column(lp) + 0.2}] 3.4

    # RS's segment: rslp (top, on its track) to vss (bottom, west onto the ring)
    set x 100.4
    set y [expr {$sh + 0.3 - [dict get $bias::size(xrslp) l] - 4.13}]
    bias::resistor xrslp $x $y
    bias::rect metal1 99.5 [expr {$y + 0.3}] [expr {$x + 0.3}] [expr {$y + 1.8}]
    bias::via1 [expr {$x + 0.7}] $sl $sh

    # Its switch: drains (odd stripes) on the rslp track, sources (even) on a
    # vss band east to the ring, gates strapped at both ends to a riser
    lassign [bias::fet_params xmrs] - wf - - - nf
    set x 104.5
    set y [expr {$sh + 0.1 - 0.44 - $wf}]
    bias::device sky130_fd_pr__nfet_01v8 $x $y [concat [bias::fet_params xmrs] {guard 0 topc 1 botc 1}]
    set vl [expr {$y + 0.64}]
    set vh [expr {$vl + 0.5}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x + 0.145 + 0.48 * $k}]
        if {$k % 2} {
            bias::via1 $xc $sl $sh
        } else {
            bias::via1 $xc $vl $vh
        }
    }
    bias::rect metal2 $x $vl 110.1 $vh
    bias::via1 109.8 $vl $vh
    set xr [expr {$x + 0.26 + 0.48 * $nf + 0.3}]
    set top [expr {$y + $wf + 0.6}]
    bias::rect metal1 [expr {$x + 0.24}] [expr {$y + 0.05}] [expr {$xr + 0.3}] [expr {$y + 0.28}]
    bias::rect metal1 [expr {$x + 0.72}] $top [expr {$xr + 0.3}] [expr {$top + 0.23}]
    bias::rect metal1 $xr [expr {$y + 0.05}] [expr {$xr + 0.3}] [expr {$top + 0.23}]
    set ym [expr {$y + 0.44 + $wf / 2.0}]
    bias::rect metal1 $xr [expr {$ym - 0.25}] [expr {$xr + 0.8}] [expr {$ym + 0.25}]
    bias::via1 [expr {$xr + 0.55}] [expr {$ym - 0.25}] [expr {$ym + 0.25}]
    bias::rect metal2 [expr {$xr + 0.35}] [expr {$ym - 0.25}] $sx [expr {$ym + 0.25}]
    bias::landing $sx [expr {$ym - 0.25}] [expr {$ym + 0.25}]

    # lp inverter's PMOS on the n-tap ring: source down to the ring, drain to
    # the lp_b track, gate east along its pad and down to the lp track
    set x 106.5
    set y 40.9
    bias::device sky130_fd_pr__pfet_01v8 $x $y [concat [bias::fet_params xmlpp] {guard 0 topc 1 botc 0}]
    bias::rect metal1 [expr {$x + 0.21}] 39.3 [expr {$x + 0.44}] [expr {$y + 0.6}]
    bias::rect metal1 [expr {$x + 0.65}] 39.77 [expr {$x + 0.88}] [expr {$y + 0.6}]
    bias::via1 [expr {$x + 0.765}] 39.7 40.2
    bias::rect metal2 [expr {$x + 0.6}] 39.7 $sx 40.2
    bias::landing $sx 39.7 40.2
    bias::rect metal1 [expr {$x + 0.40}] [expr {$y + 2.515}] [expr {$x + 1.6}] [expr {$y + 2.745}]
    bias::rect metal1 [expr {$x + 1.3}] 41.27 [expr {$x + 1.6}] [expr {$y + 2.745}]
    bias::via1 [expr {$x + 1.45}] 41.2 41.7
    bias::rect metal2 [expr {$column(lp) - 0.4}] 41.2 [expr {$x + 1.6}] 41.7
    bias::rect via2 [expr {$column(lp) - 0.2}] 41.25 [expr {$column(lp) + 0.2}] 41.65

    # lp: column from the south edge, met4 riser to the north edge
    set lx $column(lp)
    bias::rect metal3 [expr {$lx - 0.4}] 0.0 [expr {$lx + 0.4}] 41.7
    bias::rect via3 [expr {$lx - 0.2}] 40.5 [expr {$lx + 0.2}] 40.9
    bias::rect metal4 [expr {$lx - 0.4}] 40.3 [expr {$lx + 0.4}] 93.6
    bias::tag lp_b metal3 [expr {$sx - 0.4}] 35.0 [expr {$sx + 0.4}] 36.0
}

# Line block west of the rings, over xcvv: the feeds' switches xmfc, xmfh, xmfv,
# the att inverter's PMOS and the control's switches xmshp, xmsvp in an n-well;
# the lines' clamps, the att inverter's NMOS and the control's pull-downs xmshn,
# xmsvn, on met2 tracks between the rows. NMOS (1/0.15, gate contact south):
# stripes 0.03..0.26 and 0.47..0.70 over y 0.44..1.44, gate pad 0.22..0.51 x
# 0.05..0.28. PMOS switch (8/0.35, gate contact north): stripes 0.21..0.44 and
# 0.85..1.08 over 0.31..8.31, gate pad 0.49..0.80 x 8.515..8.745; the inverter's
# PMOS (2/0.15) as in bias::power_down; the control's PMOS (1/0.15): stripes
# 0.21..0.44 and 0.65..0.88 over 0.31..1.31, gate pad 0.40..0.69 x 1.515..1.745.
# Tracks: gates of the NMOS below them, sources and drains of both rows between,
# the control's nets under its PMOS, gates of the PMOS above; met1 verticals on
# the block's west side join a net's tracks.
proc bias::line_block {} {
    # Track bands (y of each 0.5 um track): gates of the NMOS below their row;
    # their sources and drains above it; the switches' sources and drains under
    # their row (0.7 um pitch); the control's nets (S) under its PMOS; gates of
    # the PMOS above them (0.65 um pitch, under gr's track). The NMOS band and the
    # PMOS band keep the NMOS's risers and the PMOS's drops apart. Nets in more
    # than one band are joined by met1 verticals on the block's west side.
    set bands [dict create \
        L {att 58.0 en_b 58.8 vv 59.6 att_b 60.4 sh 61.2 sv 62.0} \
        N {vh 65.0 vv 65.8 sh 66.6 vss 67.4 sv 68.2 att_b 69.0} \
        P {vh 69.7 vv 70.4 att_b 71.1 fc 71.8 vcas 72.5 fv 73.2 fh 73.9} \
        S {shs 75.6 svs 76.3 sh 77.0 sv 77.7} \
        U {att 84.5 att_b 85.15 sh 85.8 sv 86.45}]
    # west and east ends where they differ from 21.05 and 32.6: the risers from
    # the south (att, en_b, vv), the feeds' jogs (fc, fv, fh), the control's PMOS
    # and its sources from the mirror copies (S), and the drops of sh and sv to
    # their MIMs
    set east {L.att 33.4 L.en_b 34.2 L.vv 35.0 P.fc 34.9 P.fv 35.7 P.fh 35.7
              S.shs 39.745 S.svs 42.245 S.sh 32.5 S.sv 35.4
              U.att 34.0 U.att_b 32.5 U.sh 34.6 U.sv 28.8}
    set west {S.shs 31.7 S.svs 33.3}
    dict for {band tracks} $bands {
        foreach {net yl} $tracks {
            set xw 21.05
            set xe 32.6
            if {[dict exists $west $band.$net]} {set xw [dict get $west $band.$net]}
            if {[dict exists $east $band.$net]} {set xe [dict get $east $band.$net]}
            bias::rect metal2 $xw $yl $xe [expr {$yl + 0.5}]
        }
    }
    # verticals: x centre, and the tracks they join (vss also the p-tap, and up
    # to xmfc's gate)
    foreach {net xc joins} {
        att   21.3  {L U}
        att_b 21.75 {L N P U}
        vh    22.2  {N P}
        vv    22.65 {L N P}
        sh    23.1  {L N S U}
        sv    23.55 {L N S U}
        vss   24.0  {N}
    } {
        set ys {}
        foreach band $joins {
            set yl [dict get [dict get $bands $band] $net]
            lappend ys $yl
            bias::rect via1 [expr {$xc - 0.13}] [expr {$yl + 0.12}] [expr {$xc + 0.13}] [expr {$yl + 0.38}]
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] + 0.05}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.45}]
        if {$net eq "vss"} {
            set y0 62.05
            set y1 84.445
        }
        bias::rect metal1 [expr {$xc - 0.15}] $y0 [expr {$xc + 0.15}] $y1
    }

    # p-tap under the NMOS row (no met1 but at its west end, on the vss vertical)
    bias::strip psubdiff psubdiffcont 23.4 62.0 32.6 62.6 0
    bias::rect mcon 23.915 62.215 24.085 62.385

    # NMOS row: left stripe, right stripe, gate
    #   xmkh, xmkv: clamps on sh and sv; xmcvh, xmcvv: power-down; xmatn: att's
    #   inverter; xmshn, xmsvn: the control's pull-downs
    set nmos {vh vss sh   vv vss sv   vh vss en_b   vv vss en_b   att_b vss att   sh vss att_b   sv vss att}
    set y 63.0
    set i 0
    foreach {lnet rnet gnet} $nmos {
        set x [expr {24.3 + 1.2 * $i}]
        bias::device sky130_fd_pr__nfet_01v8 $x $y {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
        foreach xc [list [expr {$x + 0.145}] [expr {$x + 0.585}]] net [list $lnet $rnet] {
            set yl [dict get [dict get $bands N] $net]
            bias::rect metal1 [expr {$xc - 0.13}] [expr {$y + 1.3}] [expr {$xc + 0.13}] [expr {$yl + 0.45}]
            bias::rect via1 [expr {$xc - 0.13}] [expr {$yl + 0.12}] [expr {$xc + 0.13}] [expr {$yl + 0.38}]
        }
        set yl [dict get [dict get $bands L] $gnet]
        bias::rect metal1 [expr {$x + 0.22}] [expr {$yl + 0.05}] [expr {$x + 0.51}] [expr {$y + 0.28}]
        bias::rect via1 [expr {$x + 0.235}] [expr {$yl + 0.12}] [expr {$x + 0.495}] [expr {$yl + 0.38}]
        incr i
    }

    # n-well, joined to the rings' n-well; n-tap under the PMOS row (li only, met1
    # at its east end and out to the n-tap ring's west side)
    bias::rect nwell 23.6 74.35 35.6 85.0
    bias::strip nsubdiff nsubdiffcont 23.9 74.7 34.0 75.3 0
    bias::rect mcon 33.615 74.915 33.785 75.085
    bias::rect metal1 33.5 74.7 36.3 75.3

    # PMOS switches: left stripe, right stripe, gate (xmfc's gate on vss, by a
    # met1 stub from the vss vertical)
    set y 75.7
    foreach {x lnet rnet gnet} {24.3 fc vcas vss 26.0 fh vh sh 27.7 fv vv sv} {
        bias::device sky130_fd_pr__pfet_01v8_lvt $x $y {w 8 l 0.35 nf 1 guard 0 topc 1 botc 0}
        foreach xc [list [expr {$x + 0.325}] [expr {$x + 0.965}]] net [list $lnet $rnet] {
            set yl [dict get [dict get $bands P] $net]
            bias::rect metal1 [expr {$xc - 0.13}] [expr {$yl + 0.05}] [expr {$xc + 0.13}] [expr {$y + 0.45}]
            bias::rect via1 [expr {$xc - 0.13}] [expr {$yl + 0.12}] [expr {$xc + 0.13}] [expr {$yl + 0.38}]
        }
        if {$gnet eq "vss"} {
            bias::rect metal1 23.85 [expr {$y + 8.515}] [expr {$x + 0.80}] [expr {$y + 8.745}]
            continue
        }
        set yl [dict get [dict get $bands U] $gnet]
        bias::rect metal1 [expr {$x + 0.49}] [expr {$y + 8.6}] [expr {$x + 0.80}] [expr {$yl + 0.45}]
        bias::rect via1 [expr {$x + 0.515}] [expr {$yl + 0.12}] [expr {$x + 0.775}] [expr {$yl + 0.38}]
    }
    # att inverter's PMOS, gate contact level with the switches': source down to
    # the n-tap, drain att_b, gate att
    set x 29.4
    set y [expr {75.7 + 8.515 - 2.515}]
    bias::device sky130_fd_pr__pfet_01v8 $x $y [concat [bias::fet_params xmatp] {guard 0 topc 1 botc 0}]
    set xc [expr {$x + 0.325}]
    bias::rect metal1 [expr {$xc - 0.13}] 74.8 [expr {$xc + 0.13}] [expr {$y + 0.45}]
    bias::rect mcon [expr {$xc - 0.085}] 74.915 [expr {$xc + 0.085}] 75.085
    set xc [expr {$x + 0.765}]
    set yl [dict get [dict get $bands P] att_b]
    bias::rect metal1 [expr {$xc - 0.13}] [expr {$yl + 0.05}] [expr {$xc + 0.13}] [expr {$y + 0.45}]
    bias::rect via1 [expr {$xc - 0.13}] [expr {$yl + 0.12}] [expr {$xc + 0.13}] [expr {$yl + 0.38}]
    set yl [dict get [dict get $bands U] att]
    bias::rect metal1 [expr {$x + 0.40}] [expr {$y + 2.6}] [expr {$x + 0.69}] [expr {$yl + 0.45}]
    bias::rect via1 [expr {$x + 0.415}] [expr {$yl + 0.12}] [expr {$x + 0.675}] [expr {$yl + 0.38}]

    # The control's PMOS xmshp (shs to sh, gate att_b) and xmsvp (svs to sv, gate
    # att), east of the vcas riser: stripes down to the S band, gates up to U
    set y 79.0
    foreach {x snet dnet gnet} {31.6 shs sh att_b 33.2 svs sv att} {
        bias::device sky130_fd_pr__pfet_01v8 $x $y [concat [bias::fet_params xmshp] {guard 0 topc 1 botc 0}]
        foreach xc [list [expr {$x + 0.325}] [expr {$x + 0.765}]] net [list $snet $dnet] {
            set yl [dict get [dict get $bands S] $net]
            bias::rect metal1 [expr {$xc - 0.13}] [expr {$yl + 0.05}] [expr {$xc + 0.13}] [expr {$y + 0.45}]
            bias::rect via1 [expr {$xc - 0.13}] [expr {$yl + 0.12}] [expr {$xc + 0.13}] [expr {$yl + 0.38}]
        }
        set yl [dict get [dict get $bands U] $gnet]
        bias::rect metal1 [expr {$x + 0.40}] [expr {$y + 1.6}] [expr {$x + 0.69}] [expr {$yl + 0.45}]
        bias::rect via1 [expr {$x + 0.415}] [expr {$yl + 0.12}] [expr {$x + 0.675}] [expr {$yl + 0.38}]
    }

    # vss: the track under xccas's bottom-plate strap (met3, to the vss trunk)
    set yl [dict get [dict get $bands N] vss]
    foreach xc {25.0 28.0} {
        bias::rect via2 [expr {$xc - 0.14}] [expr {$yl + 0.11}] [expr {$xc + 0.14}] [expr {$yl + 0.39}]
    }
    # vh and vcas: their met3 risers onto the tracks
    foreach {band net} {N vh P vcas} {
        set yl [dict get [dict get $bands $band] $net]
        bias::rect via2 30.66 [expr {$yl + 0.11}] 30.94 [expr {$yl + 0.39}]
    }
    # sh and sv: stacks up to met4 (bias_half takes them east to xcdh and xcdv)
    foreach {band net xc} {U sh 34.2 S sv 35.05} {
        set yl [dict get [dict get $bands $band] $net]
        set yc [expr {$yl + 0.25}]
        bias::rect via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
        bias::rect metal3 [expr {$xc - 0.35}] [expr {$yc - 0.35}] [expr {$xc + 0.35}] [expr {$yc + 0.35}]
        bias::rect via3 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
    }
    # feeds: jogs from the mirror rows' tracks (fc and fv from the lower row,
    # fh from the upper)
    bias::rect metal2 34.5 62.4 34.9 72.3
    bias::rect metal2 35.3 65.6 35.7 73.7
    bias::rect metal2 35.1 73.9 35.7 75.3
    foreach {net band} {sh N sv N att_b N fc P fv P fh P shs S svs S} {
        set yl [dict get [dict get $bands $band] $net]
        bias::tag $net metal2 32.0 $yl 32.5 [expr {$yl + 0.5}]
    }
}

# Draw the bias half with its lower-left corner at (X0, Y0); returns bbox and pins
proc bias_half {X0 Y0} {
    set bias::x0 $X0
    set bias::y0 $Y0

    # Guard rings: p-tap on vss around the NMOS, n-tap on vdd around the PMOS
    bias::ring psubdiff psubdiffcont 36.0 1.0 89.6 37.8 swe
    bias::ring nsubdiff nsubdiffcont 36.0 39.0 110.1 92.6 swne
    bias::rect nwell 35.6 38.6 110.5 93.0

    # Tap strips across the blocks: no diffusion more than 15 um from a tap
    # (the p-tap strip at y 18.9 is cut round Rc, which reaches below it)
    bias::strip psubdiff psubdiffcont 36.0 18.9 56.9 19.5 0
    bias::strip psubdiff psubdiffcont 58.5 18.9 89.6 19.5 0
    foreach y {55.2 67.2 79.2} {
        bias::strip nsubdiff nsubdiffcont 36.0 $y 110.1 [expr {$y + 0.6}] 0
    }

    # MBC and the constant-gm pair
    bias::nrow 3.5

    # Channel under the small devices
    bias::track bias_n 15.0 15.5 86.0
    bias::track kick 16.0 16.5 68.4
    bias::track nrs 17.0 17.5 61.0

    # Channel over the small devices
    bias::track vss 33.0 33.5 64.0
    bias::track kick 34.0 34.5 65.2
    bias::track bias_n 35.0 35.5 67.6

    # Cascode gate lines' diodes xm2c (vcas), xm2cv (vv), xm2ch (vh), side by side
    # under the trunks, each 8 fingers of M2's 4.5/0.25 um with drains at both ends
    # (gate and drains joined on a metal1 bar over the north gate contacts), sources
    # on the one Rc: a metal2 band rcas across all three to Rc's south contact.
    # Each diode's drain band drops onto its line's trunk, which runs over it.
    set y 19.7
    foreach {x net} {39.2 vcas 44.4 vv 49.6 vh} {
        bias::device sky130_fd_pr__nfet_01v8 $x $y {w 4.5 l 0.25 nf 8 guard 0 topc 1 botc 1 full_metal 1 viasrc +30 viadrn -35 viagate 100}
        set span [expr {7 * 0.54 + 0.83}]
        bias::rect poly [expr {$x + 0.25}] [expr {$y + 5.05}] [expr {$x + $span - 0.25}] [expr {$y + 5.38}]
        bias::rect poly [expr {$x + 0.25}] $y [expr {$x + $span - 0.25}] [expr {$y + 0.33}]
        bias::rect metal1 [expr {$x + 0.03}] [expr {$y + 4.8}] [expr {$x + $span - 0.03}] [expr {$y + 5.33}]
        bias::rect metal1 [expr {$x + 0.27}] [expr {$y + 0.05}] [expr {$x + $span - 0.27}] [expr {$y + 0.28}]
        for {set k 0} {$k <= 8} {incr k} {
            set xc [expr {$x + 0.145 + 0.54 * $k}]
            if {$k % 2} {
                bias::rect via1 [expr {$xc - 0.13}] [expr {$y + 0.65}] [expr {$xc + 0.13}] [expr {$y + 1.35}]
            } else {
                bias::rect via1 [expr {$xc - 0.13}] [expr {$y + 3.35}] [expr {$xc + 0.13}] [expr {$y + 4.15}]
            }
        }
        bias::rect metal2 [expr {$x + 0.015}] [expr {$y + 3.3}] [expr {$x + $span - 0.015}] [expr {$y + 4.2}]
        set xt $bias::trunk($net)
        bias::rect via2 [expr {$xt - 0.14}] [expr {$y + 3.4}] [expr {$xt + 0.14}] [expr {$y + 4.1}]
    }
    bias::rect metal2 39.2 [expr {$y + 0.6}] 57.9 [expr {$y + 1.4}]
    bias::tag rcas metal2 55.0 [expr {$y + 0.6}] 56.0 [expr {$y + 1.4}]
    # Rc from rcas to rclp (its low-power segment is east of the columns). Its top
    # contact stays under the p-tap ring's north side (y 31.27 - L), so it grows
    # downward past the cut p-tap strip; a met1 strap takes its bottom contact up
    # to the rcas band.
    set x 57.5
    set y [expr {31.27 - [dict get $bias::size(xrc) l]}]
    set rc_length [bias::resistor xrc $x $y]
    bias::rect metal1 [expr {$x + 0.05}] [expr {$y + 0.03}] [expr {$x + 0.3}] 21.1
    bias::via1 [expr {$x + 0.175}] 20.3 21.1
    lassign $bias::lp_track(rclp) tl th
    bias::rect metal1 [expr {$x + 0.05}] [expr {min($y + 2.2 + $rc_length, $tl)}] [expr {$x + 0.3}] [expr {max($y + 2.2 + $rc_length, $th)}]
    bias::via1 [expr {$x + 0.175}] $tl $th

    # RS from nrs to rslp (its low-power segment is east of the columns)
    set x 60.0
    set rs_length [bias::resistor xrs $x 20.0]
    bias::rect metal1 [expr {$x + 0.05}] 17.0 [expr {$x + 0.55}] 22.1
    bias::via1 [expr {$x + 0.3}] 17.0 17.5
    lassign $bias::lp_track(rslp) tl th
    bias::rect metal1 [expr {$x + 0.05}] [expr {22.1 + $rs_length}] [expr {$x + 0.55}] $th
    bias::via1 [expr {$x + 0.3}] $tl $th

    # Start-up sense MSS: kick to vss, gate bias_n; one 6 um finger, up to y 26.44
    set x 63.5
    bias::device sky130_fd_pr__nfet_01v8 $x 20.0 {w 6 l 1 nf 1 guard 0 topc 0 botc 1}
    bias::rect metal1 [expr {$x + 0.59}] 15.0 [expr {$x + 0.99}] 20.28
    bias::via1 [expr {$x + 0.79}] 15.0 15.5
    bias::rect metal1 [expr {$x + 0.03}] 26.4 [expr {$x + 0.26}] 33.5
    bias::via1 [expr {$x + 0.145}] 33.0 33.5
    bias::rect metal1 [expr {$x + 1.32}] 26.4 [expr {$x + 1.55}] 34.5
    bias::via1 [expr {$x + 1.435}] 34.0 34.5

    # Start-up injector MSI: bias_n from vdd, gate kick; one 4 um finger, up to y 24.44
    set x 67.0
    bias::device sky130_fd_pr__nfet_01v8 $x 20.0 {w 4 l 1 nf 1 guard 0 topc 0 botc 1}
    bias::rect metal1 [expr {$x + 0.59}] 16.0 [expr {$x + 0.99}] 20.28
    bias::via1 [expr {$x + 0.79}] 16.0 16.5
    bias::rect metal1 [expr {$x + 0.03}] 21.4 [expr {$x + 0.26}] 35.5
    bias::via1 [expr {$x + 0.145}] 35.0 35.5

    # Start-up injector drain to vdd (the n-tap ring)
    bias::rect metal1 [expr {$x + 1.32}] 21.4 [expr {$x + 1.55}] 39.6

    # Start-up pull-up MSU: kick from vdd, gate en_b
    set x 56.0
    set y 40.5
    bias::device sky130_fd_pr__pfet_01v8 $x $y {w 0.42 l 8 nf 1 guard 0 topc 1 botc 0}
    bias::rect metal1 [expr {$x + 0.21}] 39.0 [expr {$x + 0.44}] [expr {$y + 0.73}]
    bias::rect metal1 [expr {$x + 8.48}] [expr {$y + 0.31}] [expr {$x + 8.75}] [expr {$y + 0.73}]
    bias::rect via1 [expr {$x + 8.485}] [expr {$y + 0.39}] [expr {$x + 8.745}] [expr {$y + 0.65}]
    bias::track kick [expr {$y + 0.25}] [expr {$y + 0.8}] [expr {$x + 8.8}]
    bias::rect metal1 [expr {$x + 4.0}] [expr {$y + 0.935}] [expr {$x + 4.4}] [expr {$y + 2.0}]
    bias::via1 [expr {$x + 4.2}] [expr {$y + 1.45}] [expr {$y + 2.0}]
    # gate on en_b: a met2 track east to the en_b column
    bias::rect metal2 [expr {$x + 3.9}] [expr {$y + 1.45}] 93.9 [expr {$y + 2.0}]
    bias::rect via2 93.3 [expr {$y + 1.525}] 93.7 [expr {$y + 1.925}]
    bias::tag kick metal2 [expr {$x + 7.0}] [expr {$y + 0.25}] [expr {$x + 8.0}] [expr {$y + 0.8}]

    # PMOS mirror and cascode rows: mirror rows cross-coupled, each ratio's centroid at the centre
    # C: vcas's feed xmpcas (drain fc) in the lower mirror row, line h's feed
    # xmpch (drain fh) in the upper, in the unit that fed vcas whole; V: line v's
    # feed xmpcv (drain fv), a unit added at the lower row's west end, its drain
    # on a track over pf's (the lower row's other tracks stay where they were)
    set mtracks {vdd {1.0 1.9} p1 {2.8 3.7} p2 {4.6 5.5} fc {6.4 7.3} pf {8.2 9.1} fv {9.6 10.1}}
    set mnets {A {vdd p1} B {vdd p2} C {vdd fc} F {vdd pf} V {vdd fv}}
    set mtracks_s {vdd {1.0 1.9} p1 {2.8 3.7} p2 {4.6 5.5} fh {6.4 7.3} pf {8.2 9.1}}
    set mnets_s {A {vdd p1} B {vdd p2} C {vdd fh} F {vdd pf}}
    set ctracks {p1 {1.0 1.8} p2 {2.5 3.3} pf {4.0 4.8} bias_n {5.5 6.3} bias_p {7.0 7.8} gr {8.5 9.3}}
    set cnets {A {p1 bias_n} B {p2 bias_p} F {pf gr}}
    # The feed is four units of each row set (1/16 replica), two either side of
    # the ratio units, with one dummy at each row's end
    bias::prow 44.0 57.5 {D F F A B F F D} $cnets $ctracks vss
    # (the upper row's west dummy plate stops at the dummy: the control's mirror
    # copies sit west of it)
    bias::prow 56.0 48.5 {D V F F A B C F F D} $mnets $mtracks bias_p
    bias::prow 68.0 54.5 {D F F C B A F F D} $mnets_s $mtracks_s bias_p 1000.0
    bias::prow 80.0 57.5 {D F F B A F F D} $cnets $ctracks vss

    # Inner net labels on the mirror tracks
    foreach {net yl yh} {p1 58.8 59.7 p2 60.6 61.5 pf 64.2 65.1 bias_p 67.15 67.6} {
        bias::tag $net metal2 53.0 $yl 54.0 $yh
    }
    bias::tag bias_n metal2 53.0 8.1 54.0 9.0
    bias::tag nrs metal2 53.0 6.3 54.0 7.2

    # The control's mirror copies xmshs (drain shs) and xmsvs (drain svs), 5/1 um
    # in the mirror's orientation at the upper mirror row's west end, under the
    # trunks: gates up onto the row's bias_p track (carried west), sources down
    # to the n-tap strip, drains onto the line block's S tracks shs and svs
    set y 73.0
    foreach {x net yl} {38.0 shs 75.6 40.5 svs 76.3} {
        bias::device sky130_fd_pr__pfet_01v8 $x $y [concat [bias::fet_params xmshs] {guard 0 topc 1 botc 0}]
        set xc [expr {$x + 0.325}]
        bias::rect metal1 [expr {$xc - 0.145}] 67.35 [expr {$xc + 0.145}] [expr {$y + 0.5}]
        bias::rect mcon [expr {$xc - 0.085}] 67.415 [expr {$xc + 0.085}] 67.585
        bias::via1 [expr {$x + 1.615}] $yl [expr {$yl + 0.5}]
        bias::rect metal1 [expr {$x + 0.49}] [expr {$y + 5.515}] [expr {$x + 0.89}] 79.6
        bias::rect via1 [expr {$x + 0.56}] 79.22 [expr {$x + 0.82}] 79.53
    }
    bias::rect metal2 38.49 79.15 46.0 79.6

    # The control's MIMs over the mirror rows, east of the trunks: xcdh (sh) over
    # the upper rows, xcdv (sv) under it; bottom plates (vss) joined on met3 and
    # taken to the vss trunk on met4 under xcdv. sh and sv come from the line
    # block on met4 (sv down onto xcdv's plate west of xcdh).
    bias::device sky130_fd_pr__cap_mim_m3_1 56.0 78.6 {w 12 l 12}
    bias::device sky130_fd_pr__cap_mim_m3_1 56.0 63.0 {w 12 l 12}
    bias::rect metal3 56.0 75.0 69.86 79.0
    bias::rect metal3 56.0 61.0 58.0 63.4
    bias::rect via3 56.8 61.4 57.2 61.8
    bias::rect metal4 37.6 61.2 57.4 62.0
    bias::rect via3 37.8 61.4 38.2 61.8
    bias::rect metal4 33.85 85.65 56.6 86.45
    bias::rect metal4 34.7 77.55 57.3 78.35
    bias::rect metal4 56.5 74.9 57.3 78.35

    # West of the rings, by the channel: the lines' MIMs in a column, xcvh (vh)
    # nearest M2, then xcvv (vv), then xccas (vcas) beside RB; top plates on met4,
    # bottom plates (vss) on met3. Each top plate takes its line's column from the
    # channel on its west edge and leaves north on met4 to its trunk.
    bias::device sky130_fd_pr__cap_mim_m3_1 2.0 2.0 {w 26 l 26}
    bias::device sky130_fd_pr__cap_mim_m3_1 2.0 30.0 {w 26 l 26}
    bias::device sky130_fd_pr__cap_mim_m3_1 2.0 67.2 {w 15 l 15}
    # bottom plates: xcvh on the vss pin and onto the vss trunk, xcvv chained to
    # xcvh, xccas onto the vss trunk over the line block (and its vss track)
    bias::rect metal3 29.5 9.0 38.4 11.0
    bias::rect metal3 2.5 28.3 6.0 30.1
    bias::rect metal3 18.5 67.3 38.4 68.0
    # vh: xcvh's top plate north, east on met4 to the vh trunk; a met3 riser to
    # the line block
    bias::rect metal4 14.0 27.0 16.0 29.65
    bias::rect metal4 14.0 28.75 51.2 29.65
    bias::rect via3 50.6 29.0 51.0 29.4
    bias::rect metal3 30.4 28.75 31.2 65.5
    bias::rect via3 30.6 29.0 31.0 29.4
    # vv: xcvv's top plate north, east on met4 to the vv trunk; a stack down to
    # the line block's met2 riser
    bias::rect metal4 14.0 55.0 16.0 57.65
    bias::rect metal4 14.0 56.75 48.0 57.65
    bias::rect via3 47.4 57.0 47.8 57.4
    bias::rect via3 34.6 57.0 35.0 57.4
    bias::rect metal3 34.45 56.85 35.15 57.55
    bias::rect via2 34.66 57.06 34.94 57.34
    bias::rect metal2 34.6 56.85 35.0 60.1
    # vcas: xccas's top plate north, east on met4 to the vcas trunk, over the line
    # block, which takes it down a met3 riser
    bias::rect metal4 9.0 81.2 11.0 84.9
    bias::rect metal4 9.0 84.0 41.6 84.9
    bias::rect via3 41.0 84.25 41.4 84.65
    bias::rect via3 30.6 84.25 31.0 84.65
    bias::rect metal3 30.4 72.5 31.2 84.9

    # RB from g (south end) to gr (north end), between xcvv and xccas's column and
    # the line block; g out west to its pin, gr west to its pin and east to its trunk
    set x 20.0
    set y 64.7
    set rb_length 20
    bias::device sky130_fd_pr__res_high_po_0p35 $x $y [list w 0.35 l $rb_length guard 0]
    bias::via1 [expr {$x + 0.175}] [expr {$y + 0.6}] [expr {$y + 1.2}]
    bias::rect metal2 18.4 [expr {$y + 0.55}] [expr {$x + 0.4}] [expr {$y + 1.25}]
    bias::rect via2 18.6 [expr {$y + 0.7}] 19.0 [expr {$y + 1.1}]
    bias::rect metal3 0.0 [expr {$y + 0.5}] 19.1 [expr {$y + 1.3}]
    set gy [expr {$y + $rb_length + 2.5}]
    bias::via1 [expr {$x + 0.175}] $gy [expr {$gy + 0.6}]
    bias::rect metal2 18.4 [expr {$gy - 0.05}] 40.0 [expr {$gy + 0.65}]
    bias::drop gr [expr {$gy - 0.05}] [expr {$gy + 0.65}]
    bias::rect via2 18.6 [expr {$gy + 0.1}] 19.0 [expr {$gy + 0.5}]
    bias::rect metal3 0.0 [expr {$gy - 0.1}] 19.1 [expr {$gy + 0.7}]

    bias::line_block

    # att: pin on the south edge, met2 riser up the east side of the MIM column
    bias::rect metal3 32.8 0.0 33.6 2.0
    bias::rect via2 33.06 0.86 33.34 1.14
    bias::rect metal2 33.0 0.3 33.4 58.5
    # en_b: the start-up pull-up's gate track continued west, and up to the block
    bias::rect metal2 33.8 41.95 59.9 42.5
    bias::rect metal2 33.8 41.95 34.2 59.3

    # vdd for M2v's drains: from its channel column (met4 pin vdd_w) east to the
    # n-tap ring's west side
    bias::rect metal4 0.0 89.5 36.6 90.5
    bias::rect via3 36.1 89.8 36.5 90.2
    bias::rect metal3 35.95 89.65 36.65 90.35
    bias::rect via2 36.16 89.86 36.44 90.14
    bias::rect metal2 36.0 89.7 36.6 90.3
    bias::rect via1 36.17 89.87 36.43 90.13

    bias::power_down
    bias::low_power

    # Trunks
    bias::trunk vss 1.0 92.0
    bias::trunk gr 25.6 89.7
    bias::trunk vcas 22.5 84.9
    bias::trunk vv 22.9 57.65
    bias::trunk vh 22.9 29.65
    bias::trunk kick 15.8 41.4
    bias::trunk bias_n 8.0 86.4
    bias::trunk bias_p 11.6 87.9
    bias::trunk nrs 6.2 17.6
    bias::trunk p1 44.9 81.9
    bias::trunk p2 46.4 83.4
    bias::trunk pf 47.9 84.9

    # vss trunk onto the p-tap ring
    bias::stack13 38.0 1.3

    # vdd pin stack on the north side of the n-tap ring
    bias::stack13 80.0 92.3
    bias::rect metal3 79.0 92.0 81.0 94.0

    # Pins
    set pins [dict create \
        g    [list metal3 0.0 65.2 2.0 66.0] \
        gr   [list metal3 0.0 87.1 2.0 87.9] \
        vcas [list metal4 0.0 74.0 2.4 76.0] \
        vh   [list metal4 0.0 17.0 2.4 19.0] \
        vv   [list metal4 0.0 42.0 2.4 44.0] \
        vdd_w [list metal4 0.0 89.5 2.4 90.5] \
        vss  [list metal3 0.0 4.0 2.0 6.0] \
        vdd  [list metal3 79.0 93.0 81.0 94.0] \
        en   [list metal3 91.6 0.0 92.4 2.0] \
        lp   [list metal3 96.1 0.0 96.9 2.0] \
        att  [list metal3 32.8 0.0 33.6 2.0]]
    foreach net {vcas vh vv} {
        lassign [dict get $pins $net] - xl yl xh yh
        bias::rect metal4 $xl $yl $xh $yh
    }
    bias::rect metal3 0.0 4.0 2.0 6.0
    set abs {}
    dict for {net p} $pins {
        lassign $p layer xl yl xh yh
        dict set abs $net [list $layer [expr {$X0 + $xl}] [expr {$Y0 + $yl}] [expr {$X0 + $xh}] [expr {$Y0 + $yh}]]
    }

    return [dict create bbox [list $X0 $Y0 [expr {$X0 + 110.5}] [expr {$Y0 + 94.0}]] pins $abs]
}
