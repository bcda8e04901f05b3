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
    variable nodes {pad g s d}

    variable defaults {
        frequency 2.4e9  celsius 27  rs 50.0  load 60.0
        cpad 150e-15  cesd 186e-15  cin 4e-12  q 10.0
        rgate 0.0  cwire 0.0
        correlation {0.0 -0.395}
    }
}

# Node admittance matrix over {pad g s d}; pad carries the port shunt
# Cpad + C_ESD, the series branch Cin, Lg (with R_Lg) and the gate resistance
# goes to g, Ls with R_Ls from s to ground. M1 is a bulk-referenced VCCS
# gm v_g - n gm v_s from d to s. The cascode is a conductance n gm with
# capacitance Cgs at d (M2 drawn as M1), passing its current to the load.
proc noise::branches {design} {
    set omega [expr {2.0 * acos(-1) * [dict get $design frequency]}]
    set q [dict get $design q]
    set lg [dict get $design lg]
    set ls [dict get $design ls]

    set resistance_gate [expr {$omega * $lg / $q + [dict get $design rgate]}]
    set series [list $resistance_gate \
        [expr {$omega * $lg - 1.0 / ($omega * [dict get $design cin])}]]
    set source [list [expr {$omega * $ls / $q}] [expr {$omega * $ls}]]
    dict create omega $omega series $series source $source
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

proc noise::ymatrix {design {with_source 0}} {
    variable nodes
    set branch [branches $design]
    set omega [dict get $branch omega]
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]

    set cport [expr {[dict get $design cpad] + [dict get $design cesd]}]
    stamp matrix pad 0 [list 0.0 [expr {$omega * $cport}]]
    if {$with_source} {
        stamp matrix pad 0 [list [expr {1.0 / [dict get $design rs]}] 0.0]
    }
    stamp matrix pad g [cx::inverse [dict get $branch series]]
    stamp matrix g 0 [list 0.0 [expr {$omega * [dict get $design cwire]}]]
    stamp matrix g s [list 0.0 [expr {$omega * [dict get $design cgs]}]]
    stamp matrix g d [list 0.0 [expr {$omega * [dict get $design cgd]}]]
    stamp matrix s 0 [cx::inverse [dict get $branch source]]
    stamp matrix d 0 [list [dict get $design gcascode] [expr {$omega * [dict get $design cdrain]}]]

    set gm [dict get $design gm]
    set gms [expr {[dict get $design n] * $gm}]
    set g 1
    set s 2
    set d 3
    lset matrix $d $g [cx::add [lindex $matrix $d $g] [list $gm 0.0]]
    lset matrix $d $s [cx::sub [lindex $matrix $d $s] [list $gms 0.0]]
    lset matrix $s $g [cx::sub [lindex $matrix $s $g] [list $gm 0.0]]
    lset matrix $s $s [cx::add [lindex $matrix $s $s] [list $gms 0.0]]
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
    foreach key {gm n cgs cgd inversion lg ls} {
        if {![dict exists $design $key]} {
            error "design lacks $key"
        }
    }
    if {![dict exists $design gcascode]} {
        dict set design gcascode [expr {[dict get $design n] * [dict get $design gm]}]
    }
    if {![dict exists $design cdrain]} {
        dict set design cdrain [dict get $design cgs]
    }
    return $design
}

# Zin, reflection, noise factor (12) and gain to the load
proc noise::analyse {design} {
    variable boltzmann
    variable reference_kelvin
    set design [complete $design]
    set branch [branches $design]
    set omega [dict get $branch omega]
    set kelvin [expr {[dict get $design celsius] + 273.15}]
    set rs [dict get $design rs]

    set zin [port_impedance [ymatrix $design]]
    set gamma [cx::div [cx::sub $zin [list $rs 0.0]] [cx::add $zin [list $rs 0.0]]]

    lassign [transfer [ymatrix $design 1] 3] zpad zg zs zd

    # source
    set source [expr {4.0 * $boltzmann * $reference_kelvin / $rs * [cx::abs $zpad] ** 2}]

    # coil and gate resistance losses
    set thermal [expr {4.0 * $boltzmann * $kelvin}]
    set series [dict get $branch series]
    set gate_loss [expr {$thermal * [lindex $series 0] / [cx::abs $series] ** 2
                         * [cx::abs [cx::sub $zpad $zg]] ** 2}]
    set degeneration [dict get $branch source]
    set source_loss [expr {$thermal * [lindex $degeneration 0] / [cx::abs $degeneration] ** 2
                           * [cx::abs $zs] ** 2}]

    # channel noise into d (out of s), induced gate noise from g to s
    set gm [dict get $design gm]
    set n [dict get $design n]
    set inversion [dict get $design inversion]
    set channel_g [ekv::channel_noise_conductance $gm $n $inversion]
    set gate_g [ekv::gate_noise_conductance $omega [dict get $design cgs] $gm $n]
    set c [dict get $design correlation]
    set drain_transfer [cx::sub $zd $zs]
    set gate_transfer [cx::sub $zs $zg]
    set correlated [cx::add $drain_transfer \
        [cx::scale [expr {sqrt($gate_g / $channel_g)}] [cx::mul $c $gate_transfer]]]
    set channel [expr {$thermal * $channel_g * [cx::abs $correlated] ** 2}]
    set gate [expr {$thermal * $gate_g * (1.0 - [cx::abs $c] ** 2)
                    * [cx::abs $gate_transfer] ** 2}]

    set factor [expr {($source + $gate_loss + $source_loss + $channel + $gate) / $source}]
    set gain [expr {2.0 * [dict get $design gcascode] * [dict get $design load]
                    * [cx::abs $zpad] / $rs}]

    dict create zin $zin gamma [cx::abs $gamma] factor $factor \
        nf_db [expr {10.0 * log10($factor)}] \
        s11_db [expr {20.0 * log10(max([cx::abs $gamma], 1e-12))}] \
        gain $gain gain_db [expr {20.0 * log10($gain)}] \
        shares [dict create gate_loss [expr {$gate_loss / $source}] \
                    source_loss [expr {$source_loss / $source}] \
                    channel [expr {$channel / $source}] gate [expr {$gate / $source}]]
}
