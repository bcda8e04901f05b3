# Small-signal model of the input stage: Y matrix, Zin (11), noise figure (12)

source [file join [file dirname [info script]] ekv.tcl]

# complex numbers as {re im}
namespace eval cx {}

proc cx::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc cx::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {double($br) * $br + double($bi) * $bi}]
    if {$norm == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc cx::scale {factor a} {
    list [expr {$factor * [lindex $a 0]}] [expr {$factor * [lindex $a 1]}]
}

proc cx::conj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc cx::abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc cx::inverse {a} {
    div {1.0 0.0} $a
}

# Gaussian elimination with partial pivoting; returns {determinant solution}
proc cx::eliminate {matrix rhs} {
    set size [llength $matrix]
    set determinant {1.0 0.0}
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set largest [abs [lindex $matrix $column $column]]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set magnitude [abs [lindex $matrix $row $column]]
            if {$magnitude > $largest} {
                set largest $magnitude
                set pivot $row
            }
        }
        if {$largest == 0.0} {
            return [list {0.0 0.0} {}]
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $rhs $pivot]
            lset rhs $pivot [lindex $rhs $column]
            lset rhs $column $swap
            set determinant [scale -1.0 $determinant]
        }
        set diagonal [lindex $matrix $column $column]
        set determinant [mul $determinant $diagonal]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [div [lindex $matrix $row $column] $diagonal]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [sub [lindex $matrix $row $k] [mul $factor [lindex $matrix $column $k]]]
            }
            lset rhs $row [sub [lindex $rhs $row] [mul $factor [lindex $rhs $column]]]
        }
    }
    set solution [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [sub $sum [mul [lindex $matrix $row $k] [lindex $solution $k]]]
        }
        lset solution $row [div $sum [lindex $matrix $row $row]]
    }
    list $determinant $solution
}

proc cx::det {matrix} {
    lindex [eliminate $matrix [lrepeat [llength $matrix] {0.0 0.0}]] 0
}

proc cx::solve {matrix rhs} {
    lassign [eliminate $matrix $rhs] determinant solution
    if {[abs $determinant] == 0.0} {
        error "singular matrix"
    }
    return $solution
}

proc cx::transpose {matrix} {
    set size [llength $matrix]
    set result $matrix
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            lset result $i $j [lindex $matrix $j $i]
        }
    }
    return $result
}

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
    variable nodes {pad in gate g s c d}

    # Every input past the first line defaults to nothing: a design without
    # them is the plain model (cascode drawn as M1 into a resistive load).
    variable defaults {
        frequency 2.4e9  celsius 27  rs 50.0  load 60.0
        cpad 150e-15  cesd 186e-15  cin 4e-12  q 10.0
        rgate 0.0  cwire 0.0
        correlation {0.0 -0.395}
        cwire_in 0.0  cwire_gate 0.0  cwire_s 0.0  cwire_c 0.0  cwire_d 0.0  wiring {}
        lstrap 0.0  cgb 0.0  gmb {}  gds 0.0  csb 0.0  cdb 0.0  excess 1.0
        gm2 {}  gmb2 {}  gds2 0.0  css2 {}  cdd2 0.0  gnoise2 {}  excess2 {}
        rsh {}  ld 3e-9  cc 2e-12  rport {}  cport 0.0  ct {}  ftank 2.44e9
        steer 1.0  css_off 0.0
        terms {cgb 1 m2 1 load 1 excess 1}
    }
    # steer: the fraction x of M1's signal current that M2's groups put into d. At 1
    # (high gain) every group that is on drains into d. Below 1 (low gain) the groups
    # on split as x into d (M2a) and 1 - x into vdd (M2v), both at one bias: gm2,
    # gmb2, gds2, css2 and gnoise2 stay the totals of the groups on, and cdd2 at d
    # stands for M2a's drain with the drain of the group that is off (M2h), whose
    # junction and overlap stay on d.
    # css_off: the source capacitance at c of M2's group that is off (M2v in high
    # gain, M2h in low gain), gate at AC ground.
    # Terms, each switched off by 0 in terms:
    #   cgb     M1's gate-bulk capacitance
    #   m2      M2's channel noise (its capacitance at c stays), and at steer below 1
    #           the steering pair's partition noise
    #   load    noise of Rsh and Ld's loss, or of the plain load
    #   excess  the kit's drain noise over the EKV G_nch, on M1 and M2
}

proc noise::omega {design} {
    expr {2.0 * acos(-1) * [dict get $design frequency]}
}

# series R + jwL of a Q coil, and its admittance
proc noise::coil {omega inductance q} {
    list [expr {$omega * $inductance / $q}] [expr {$omega * $inductance}]
}

proc noise::branches {design} {
    set omega [omega $design]
    set q [dict get $design q]
    set lg [coil $omega [dict get $design lg] $q]
    set ls [coil $omega [dict get $design ls] $q]
    lset ls 1 [expr {[lindex $ls 1] + $omega * [dict get $design lstrap]}]
    set cin [list 0.0 [expr {-1.0 / ($omega * [dict get $design cin])}]]
    set series [cx::add [cx::add $cin $lg] [list [dict get $design rgate] 0.0]]
    dict create omega $omega lg $lg source $ls series $series cin $cin
}

# The tank at d: Rsh, Ld with its loss, the port through Cc, and Ct, or without ct a
# capacitance that resonates the node at ftank with the wiring and M2's drain. Without
# rsh the tank is the resistor load.
proc noise::tank {design omega} {
    if {[dict get $design rsh] eq ""} {
        return [dict create shunt [list [expr {1.0 / [dict get $design load]}] 0.0] \
            noise_g [expr {1.0 / [dict get $design load]}] port {}]
    }
    set q [dict get $design q]
    set result [dict create]
    foreach name {run tuned} w [list $omega [expr {2.0 * acos(-1) * [dict get $design ftank]}]] {
        set coil [cx::inverse [coil $w [dict get $design ld] $q]]
        set port {0.0 0.0}
        if {[dict get $design rport] ne ""} {
            set port_z [cx::inverse [list [expr {1.0 / [dict get $design rport]}] \
                [expr {$w * [dict get $design cport]}]]]
            set port [cx::inverse [cx::add $port_z \
                [list 0.0 [expr {-1.0 / ($w * [dict get $design cc])}]]]]
        }
        dict set result $name [dict create coil $coil port $port]
    }
    set tuned [dict get $result tuned]
    set fixed [expr {[dict get $design cwire_d] + [dict get $design cdd2]}]
    set w_tank [expr {2.0 * acos(-1) * [dict get $design ftank]}]
    set ct [dict get $design ct]
    if {$ct eq ""} {
        set ct [expr {-([lindex [dict get $tuned coil] 1] + [lindex [dict get $tuned port] 1]) / $w_tank
                      - $fixed}]
    }
    if {$ct < 0.0} {
        error "the tank cannot resonate at [dict get $design ftank] Hz"
    }
    set run [dict get $result run]
    set coil [dict get $run coil]
    set shunt [cx::add [cx::add $coil [dict get $run port]] \
        [list [expr {1.0 / [dict get $design rsh]}] [expr {$omega * $ct}]]]
    dict create shunt $shunt ct $ct port [dict get $run port] \
        noise_g [expr {1.0 / [dict get $design rsh] + [lindex $coil 0]}] \
        rsh_g [expr {1.0 / [dict get $design rsh]}] ld_g [lindex $coil 0]
}

proc noise::stamp {matrixName a b admittance} {
    upvar 1 $matrixName matrix
    variable nodes
    set i [lsearch -exact $nodes $a]
    set j [lsearch -exact $nodes $b]
    if {$i >= 0} {
        lset matrix $i $i [cx::add [lindex $matrix $i $i] $admittance]
    }
    if {$j >= 0} {
        lset matrix $j $j [cx::add [lindex $matrix $j $j] $admittance]
    }
    if {$i >= 0 && $j >= 0} {
        lset matrix $i $j [cx::sub [lindex $matrix $i $j] $admittance]
        lset matrix $j $i [cx::sub [lindex $matrix $j $i] $admittance]
    }
}

# current from node a to node b inside the device, controlled by v(p) - v(m)
proc noise::transconductance {matrixName a b p m g} {
    upvar 1 $matrixName matrix
    variable nodes
    set rows [list [lsearch -exact $nodes $a] 1.0 [lsearch -exact $nodes $b] -1.0]
    set columns [list [lsearch -exact $nodes $p] 1.0 [lsearch -exact $nodes $m] -1.0]
    foreach {row sign} $rows {
        if {$row < 0} continue
        foreach {column polarity} $columns {
            if {$column < 0} continue
            lset matrix $row $column [cx::add [lindex $matrix $row $column] \
                [list [expr {$sign * $polarity * $g}] 0.0]]
        }
    }
}

proc noise::capacitor {matrixName a b omega capacitance} {
    upvar 1 $matrixName matrix
    stamp matrix $a $b [list 0.0 [expr {$omega * $capacitance}]]
}

# Node admittance matrix over noise::nodes: pad with the port shunt Cpad + C_ESD,
# Cin to in, Lg (with R_Lg) to gate, the gate resistance to g, Ls (with R_Ls and the
# strap) from s to ground. M1 (g, s, drain c, bulk at ground) is gm v_gs + gmb v_bs +
# gds v_ds with Cgs, Cgd, Cgb and its junctions. M2 (gate at AC ground, source c,
# drain d) likewise, into the tank at d.
proc noise::ymatrix {design {with_source 0}} {
    variable nodes
    set branch [branches $design]
    set omega [dict get $branch omega]
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    set terms [dict get $design terms]

    capacitor matrix pad 0 $omega [expr {[dict get $design cpad] + [dict get $design cesd]}]
    if {$with_source} {
        stamp matrix pad 0 [list [expr {1.0 / [dict get $design rs]}] 0.0]
    }
    stamp matrix pad in [cx::inverse [dict get $branch cin]]
    capacitor matrix in 0 $omega [dict get $design cwire_in]
    stamp matrix in gate [cx::inverse [dict get $branch lg]]
    capacitor matrix gate 0 $omega [dict get $design cwire_gate]
    stamp matrix gate g [list [expr {1.0 / max([dict get $design rgate], 1e-3)}] 0.0]
    capacitor matrix g 0 $omega [dict get $design cwire]
    capacitor matrix s 0 $omega [expr {[dict get $design cwire_s] + [dict get $design csb]}]
    capacitor matrix c 0 $omega [expr {[dict get $design cwire_c] + [dict get $design cdb]
                                       + [dict get $design css2] + [dict get $design css_off]}]
    foreach {a b capacitance} [dict get $design wiring] {
        capacitor matrix $a $b $omega $capacitance
    }
    stamp matrix s 0 [cx::inverse [dict get $branch source]]

    # M1
    capacitor matrix g s $omega [dict get $design cgs]
    capacitor matrix g c $omega [dict get $design cgd]
    if {[dict get $terms cgb]} {
        capacitor matrix g 0 $omega [dict get $design cgb]
    }
    transconductance matrix c s g s [dict get $design gm]
    transconductance matrix c s 0 s [dict get $design gmb]
    transconductance matrix c s c s [dict get $design gds]

    # M2: the groups into d take x of its transconductance and output conductance,
    # those into vdd (an AC ground) the rest, which loads c alone
    set steer [dict get $design steer]
    set g2 [expr {[dict get $design gm2] + [dict get $design gmb2]}]
    transconductance matrix d c 0 c [expr {$steer * $g2}]
    transconductance matrix d c d c [expr {$steer * [dict get $design gds2]}]
    transconductance matrix 0 c 0 c [expr {(1.0 - $steer) * ($g2 + [dict get $design gds2])}]
    capacitor matrix d 0 $omega [dict get $design cdd2]
    stamp matrix d 0 [dict get [tank $design $omega] shunt]
    return $matrix
}

# (11): Zin = Delta_11 / Delta at node index port
proc noise::port_impedance {matrix {port 0}} {
    set minor {}
    set size [llength $matrix]
    for {set i 0} {$i < $size} {incr i} {
        if {$i == $port} continue
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            if {$j != $port} {
                lappend row [lindex $matrix $i $j]
            }
        }
        lappend minor $row
    }
    cx::div [cx::det $minor] [cx::det $matrix]
}

# Transfer impedances from a current injected at each node to node output
proc noise::transfer {matrix output} {
    set size [llength $matrix]
    set unit [lrepeat $size {0.0 0.0}]
    lset unit $output {1.0 0.0}
    cx::solve [cx::transpose $matrix] $unit
}

proc noise::complete {design} {
    variable defaults
    set design [dict merge $defaults $design]
    dict set design terms [dict merge [dict get $defaults terms] [dict get $design terms]]
    foreach key {gm n cgs cgd inversion lg ls} {
        if {![dict exists $design $key]} {
            error "design lacks $key"
        }
    }
    set gm [dict get $design gm]
    set n [dict get $design n]
    if {[dict get $design gmb] eq ""} {
        dict set design gmb [expr {($n - 1.0) * $gm}]
    }
    if {[dict get $design gm2] eq ""} {
        dict set design gm2 $gm
    }
    if {[dict get $design gmb2] eq ""} {
        dict set design gmb2 [expr {($n - 1.0) * [dict get $design gm2]}]
    }
    if {[dict get $design css2] eq ""} {
        dict set design css2 [dict get $design cgs]
    }
    if {[dict get $design excess2] eq ""} {
        dict set design excess2 [dict get $design excess]
    }
    set steer [dict get $design steer]
    if {![string is double -strict $steer] || $steer < 0.0 || $steer > 1.0} {
        error "steer is '$steer', not a fraction from 0 to 1"
    }
    if {[dict get $design gnoise2] eq ""} {
        dict set design gnoise2 [ekv::channel_noise_conductance [dict get $design gm2] $n \
            [dict get $design inversion]]
    }
    return $design
}

# Zin, reflection, noise factor (12) and gain to the load
proc noise::analyse {design} {
    variable boltzmann
    variable reference_kelvin
    variable nodes
    set design [complete $design]
    set terms [dict get $design terms]
    set branch [branches $design]
    set omega [dict get $branch omega]
    set kelvin [expr {[dict get $design celsius] + 273.15}]
    set rs [dict get $design rs]

    set zin [port_impedance [ymatrix $design]]
    set gamma [cx::div [cx::sub $zin [list $rs 0.0]] [cx::add $zin [list $rs 0.0]]]

    set output [lsearch -exact $nodes d]
    foreach node $nodes value [transfer [ymatrix $design 1] $output] {
        set z($node) $value
    }
    set z(0) {0.0 0.0}

    # source
    set source [expr {4.0 * $boltzmann * $reference_kelvin / $rs * [cx::abs $z(pad)] ** 2}]
    set thermal [expr {4.0 * $boltzmann * $kelvin}]

    # coil and gate resistance losses
    set shares [dict create]
    set lg_g [lindex [cx::inverse [dict get $branch lg]] 0]
    dict set shares lg_loss [expr {$thermal * $lg_g * [cx::abs [cx::sub $z(in) $z(gate)]] ** 2}]
    set rgate [dict get $design rgate]
    dict set shares gate_resistance [expr {$rgate > 0.0
        ? $thermal / $rgate * [cx::abs [cx::sub $z(gate) $z(g)]] ** 2 : 0.0}]
    set ls_g [lindex [cx::inverse [dict get $branch source]] 0]
    dict set shares ls_loss [expr {$thermal * $ls_g * [cx::abs $z(s)] ** 2}]

    # M1: channel noise from c to s, induced gate noise from s to g
    set gm [dict get $design gm]
    set n [dict get $design n]
    set excess [expr {[dict get $terms excess] ? [dict get $design excess] : 1.0}]
    set channel_ekv [ekv::channel_noise_conductance $gm $n [dict get $design inversion]]
    set channel_g [expr {$excess * $channel_ekv}]
    set gate_g [ekv::gate_noise_conductance $omega [dict get $design cgs] $gm $n]
    set c [dict get $design correlation]
    set drain_transfer [cx::sub $z(c) $z(s)]
    set gate_transfer [cx::sub $z(s) $z(g)]
    set correlated [cx::add $drain_transfer \
        [cx::scale [expr {sqrt($gate_g / $channel_g)}] [cx::mul $c $gate_transfer]]]
    dict set shares m1_channel [expr {$thermal * $channel_g * [cx::abs $correlated] ** 2}]
    dict set shares m1_gate [expr {$thermal * $gate_g * (1.0 - [cx::abs $c] ** 2)
                                   * [cx::abs $gate_transfer] ** 2}]

    # M2: the channel noise of the groups on, x of it from d to c (M2a) and 1 - x
    # from vdd to c (M2v), uncorrelated. Written as the sum i_t = i_a + i_v, which
    # enters c with x of it leaving d (at x = 1 the one device from d to c), and the
    # partition i_p = (1 - x) i_a - x i_v, which leaves d alone; the two are
    # uncorrelated, and i_p's density is x (1 - x) of the groups' own. At low
    # frequency the M2s take all of i_t back out of c and x of it out of d, so only
    # node c's capacitance lets i_t through; i_p reaches d as the load's noise does.
    set steer [dict get $design steer]
    set gnoise2 [dict get $design gnoise2]
    if {[dict get $terms excess]} {
        set gnoise2 [expr {$gnoise2 * [dict get $design excess2]}]
    }
    set m2_on [dict get $terms m2]
    dict set shares m2 [expr {$m2_on
        ? $thermal * $gnoise2 * [cx::abs [cx::sub $z(c) [cx::scale $steer $z(d)]]] ** 2 : 0.0}]
    dict set shares partition [expr {$m2_on
        ? $thermal * $gnoise2 * [partition $steer] * [cx::abs $z(d)] ** 2 : 0.0}]
    # the same noise by group, as ngspice gives it by device (not added to the total)
    set groups [dict create \
        m2a [expr {$m2_on ? $thermal * $steer * $gnoise2 * [cx::abs [cx::sub $z(c) $z(d)]] ** 2 : 0.0}] \
        m2v [expr {$m2_on ? $thermal * (1.0 - $steer) * $gnoise2 * [cx::abs $z(c)] ** 2 : 0.0}]]

    # load at d
    set tank [tank $design $omega]
    foreach name {rsh ld_loss} key {rsh_g ld_g} {
        dict set shares $name 0.0
    }
    if {[dict get $terms load]} {
        if {[dict exists $tank rsh_g]} {
            dict set shares rsh [expr {$thermal * [dict get $tank rsh_g] * [cx::abs $z(d)] ** 2}]
            dict set shares ld_loss [expr {$thermal * [dict get $tank ld_g] * [cx::abs $z(d)] ** 2}]
        } else {
            dict set shares rsh [expr {$thermal * [dict get $tank noise_g] * [cx::abs $z(d)] ** 2}]
        }
    }

    set total $source
    dict for {name value} $shares {
        set total [expr {$total + $value}]
        dict set shares $name [expr {$value / $source}]
    }
    set factor [expr {$total / $source}]
    dict for {name value} $groups {
        dict set groups $name [expr {$value / $source}]
    }

    # gain from the available source voltage to d, and on to the port through Cc
    set gain_d [expr {2.0 * [cx::abs $z(pad)] / $rs}]
    set gain $gain_d
    if {[dict get $tank port] ne ""} {
        set port_z [cx::inverse [list [expr {1.0 / [dict get $design rport]}] \
            [expr {$omega * [dict get $design cport]}]]]
        set series [cx::add $port_z [list 0.0 [expr {-1.0 / ($omega * [dict get $design cc])}]]]
        set gain [expr {$gain_d * [cx::abs $port_z] / [cx::abs $series]}]
    }

    dict create zin $zin gamma [cx::abs $gamma] factor $factor \
        nf_db [expr {10.0 * log10($factor)}] \
        s11_db [expr {20.0 * log10(max([cx::abs $gamma], 1e-12))}] \
        gain $gain gain_db [expr {20.0 * log10($gain)}] \
        gain_d_db [expr {20.0 * log10($gain_d)}] \
        excess $excess channel_ekv $channel_ekv shares $shares groups $groups steer $steer
}

# The partition of a channel noise between two groups that take x and 1 - x of one
# current: x (1 - x) of its density, none at x = 0 or 1, a quarter at x = 1/2
proc noise::partition {steer} {
    expr {$steer * (1.0 - $steer)}
}
