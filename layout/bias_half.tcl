# Bias half of lna_core: PMOS mirror, constant-gm pair, start-up, RB, Rc, Ccas

namespace eval bias {
    variable x0 0.0
    variable y0 0.0
    variable count 0

    # Low-power setting: sizes as in ip/lna_core.sp, one line a device. W is the
    # whole width (um, split over nf fingers), L the length; a resistor's W picks
    # its generator (0.35 or 1.41 um).
    variable size
    array set size {
        xrs   {w 1.41 l 5.85}
        xrslp {w 1.41 l 3.95}
        xmrs  {w 20 l 0.15 nf 4}
        xrc   {w 0.35 l 7.81}
        xrclp {w 0.35 l 8}
        xmrc  {w 4 l 0.15 nf 1}
        xmlpp {w 2 l 0.15 nf 1}
        xmlpn {w 1 l 0.15 nf 1}
    }

    # Tracks (met2) of the low-power segments' nets, over the small devices
    variable lp_track
    array set lp_track {rclp {30.4 30.9} rslp {31.6 32.1}}

    # Trunk columns (met3, vertical), west of the device arrays; MBC lies under them
    variable trunk
    array set trunk {vss 38.0 gr 39.6 vcas 41.2 kick 42.8 bias_n 44.4
                     bias_p 46.0 nrs 47.6 p1 49.2 p2 50.8 pf 52.4}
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
    bias::rect metal2 [expr {$trunk($net) - 0.4}] $yl $xh $yh
    bias::drop $net $yl $yh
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
proc bias::prow {y xs pattern nets tracks gate} {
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
                set pl 36.0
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

    # Rc's segment: rclp (top) to vss (bottom, west onto the ring)
    set x 100.4
    set y 8.0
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

# Draw the bias half with its lower-left corner at (X0, Y0); returns bbox and pins
proc bias_half {X0 Y0} {
    set bias::x0 $X0
    set bias::y0 $Y0

    # Guard rings: p-tap on vss around the NMOS, n-tap on vdd around the PMOS
    bias::ring psubdiff psubdiffcont 36.0 1.0 89.6 37.8 swe
    bias::ring nsubdiff nsubdiffcont 36.0 39.0 110.1 92.6 swne
    bias::rect nwell 35.6 38.6 110.5 93.0

    # Tap strips across the blocks: no diffusion more than 15 um from a tap
    bias::strip psubdiff psubdiffcont 36.0 18.9 89.6 19.5 0
    foreach y {55.2 67.2 79.2} {
        bias::strip nsubdiff nsubdiffcont 36.0 $y 110.1 [expr {$y + 0.6}] 0
    }

    # MBC and the constant-gm pair
    bias::nrow 3.5

    # Channel under the small devices
    bias::track bias_n 15.0 15.5 86.0
    bias::track kick 16.0 16.5 68.4
    bias::track nrs 17.0 17.5 61.0
    bias::track vcas 18.0 18.5 55.3

    # Channel over the small devices
    bias::track vss 33.0 33.5 64.0
    bias::track kick 34.0 34.5 65.2
    bias::track bias_n 35.0 35.5 67.6
    bias::track vcas 36.0 36.5 55.7

    # Cascode gate line M2C: two fingers of 4.5 um, diode on vcas, source rcas
    set x 54.5
    bias::device sky130_fd_pr__nfet_01v8 $x 20.0 {w 4.5 l 0.25 nf 2 guard 0}
    bias::rect metal1 [expr {$x + 0.27}] 18.0 [expr {$x + 0.56}] 20.28
    bias::via1 [expr {$x + 0.415}] 18.0 18.5
    bias::rect metal1 [expr {$x + 0.57}] 24.9 [expr {$x + 0.8}] 25.33
    bias::rect metal1 [expr {$x + 0.57}] 25.1 [expr {$x + 1.1}] 25.33
    bias::rect metal1 [expr {$x + 0.81}] 25.1 [expr {$x + 1.1}] 36.5
    bias::via1 [expr {$x + 0.955}] 36.0 36.5
    bias::via1 [expr {$x + 0.145}] 21.0 21.5
    bias::via1 [expr {$x + 1.225}] 21.0 21.5
    bias::tag rcas metal2 [expr {$x + 0.1}] 21.0 [expr {$x + 1.3}] 21.5

    # Rc from rcas to rclp (its low-power segment is east of the columns)
    set x 57.5
    set rc_length [bias::resistor xrc $x 20.0]
    bias::rect metal2 54.5 21.0 [expr {$x + 0.4}] 21.5
    bias::via1 [expr {$x + 0.175}] 21.0 21.5
    lassign $bias::lp_track(rclp) tl th
    bias::rect metal1 [expr {$x + 0.05}] [expr {22.0 + $rc_length}] [expr {$x + 0.3}] $th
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
    set mtracks {vdd {1.0 1.9} p1 {2.8 3.7} p2 {4.6 5.5} vcas {6.4 7.3} pf {8.2 9.1}}
    set mnets {A {vdd p1} B {vdd p2} C {vdd vcas} F {vdd pf}}
    set ctracks {p1 {1.0 1.8} p2 {2.5 3.3} pf {4.0 4.8} bias_n {5.5 6.3} bias_p {7.0 7.8} gr {8.5 9.3}}
    set cnets {A {p1 bias_n} B {p2 bias_p} F {pf gr}}
    # The feed is four units of each row set (1/16 replica), two either side of
    # the ratio units, with one dummy at each row's end
    bias::prow 44.0 57.5 {D F F A B F F D} $cnets $ctracks vss
    bias::prow 56.0 54.5 {D F F A B C F F D} $mnets $mtracks bias_p
    bias::prow 68.0 54.5 {D F F C B A F F D} $mnets $mtracks bias_p
    bias::prow 80.0 57.5 {D F F B A F F D} $cnets $ctracks vss

    # Inner net labels on the mirror tracks
    foreach {net yl yh} {p1 58.8 59.7 p2 60.6 61.5 pf 64.2 65.1 bias_p 67.15 67.6} {
        bias::tag $net metal2 53.0 $yl 54.0 $yh
    }
    bias::tag bias_n metal2 53.0 8.1 54.0 9.0
    bias::tag nrs metal2 53.0 6.3 54.0 7.2

    # Ccas: MIM, top plate vcas on met4, bottom plate vss on met3
    bias::device sky130_fd_pr__cap_mim_m3_1 2.0 2.0 {w 30 l 30}
    bias::rect metal3 33.5 9.0 38.4 11.0
    bias::rect metal4 26.0 31.0 28.0 34.6
    bias::rect metal4 26.0 33.6 41.7 34.6
    bias::rect via3 41.0 33.9 41.4 34.3

    # RB from gr (south end) to g (north end); g's via sits on the top contact,
    # L + 2.5 um over the body's origin, and the g pin beside it
    set x 20.0
    set y 36.5
    set rb_length 20
    bias::device sky130_fd_pr__res_high_po_0p35 $x $y [list w 0.35 l $rb_length guard 0]
    bias::via1 [expr {$x + 0.175}] [expr {$y + 0.6}] [expr {$y + 1.2}]
    bias::rect metal2 18.4 [expr {$y + 0.55}] 40.0 [expr {$y + 1.25}]
    bias::drop gr [expr {$y + 0.55}] [expr {$y + 1.25}]
    bias::rect via2 18.6 [expr {$y + 0.7}] 19.0 [expr {$y + 1.1}]
    bias::rect metal3 0.0 [expr {$y + 0.5}] 19.1 [expr {$y + 1.3}]
    set gy [expr {$y + $rb_length + 2.5}]
    bias::via1 [expr {$x + 0.175}] $gy [expr {$gy + 0.6}]
    bias::rect metal2 18.4 [expr {$gy - 0.05}] [expr {$x + 0.4}] [expr {$gy + 0.65}]
    bias::rect via2 18.6 [expr {$gy + 0.1}] 19.0 [expr {$gy + 0.5}]
    bias::rect metal3 0.0 [expr {$gy - 0.1}] 19.1 [expr {$gy + 0.7}]

    bias::power_down
    bias::low_power

    # Trunks
    bias::trunk vss 1.0 92.0
    bias::trunk gr 25.6 89.7
    bias::trunk vcas 17.8 75.7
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
        g    [list metal3 0.0 [expr {$gy - 0.1}] 2.0 [expr {$gy + 0.7}]] \
        gr   [list metal3 0.0 37.0 2.0 37.8] \
        vcas [list metal4 0.0 14.0 2.4 16.0] \
        vss  [list metal3 0.0 4.0 2.0 6.0] \
        vdd  [list metal3 79.0 93.0 81.0 94.0] \
        en   [list metal3 91.6 0.0 92.4 2.0] \
        lp   [list metal3 96.1 0.0 96.9 2.0]]
    bias::rect metal4 0.0 14.0 2.4 16.0
    bias::rect metal3 0.0 4.0 2.0 6.0
    set abs {}
    dict for {net p} $pins {
        lassign $p layer xl yl xh yh
        dict set abs $net [list $layer [expr {$X0 + $xl}] [expr {$Y0 + $yl}] [expr {$X0 + $xh}] [expr {$Y0 + $yh}]]
    }

    return [dict create bbox [list $X0 $Y0 [expr {$X0 + 110.5}] [expr {$Y0 + 94.0}]] pins $abs]
}
