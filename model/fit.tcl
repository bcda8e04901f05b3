# Parameters of model/lna.va from the transistor runs

namespace eval fit {
    variable pi 3.14159265358979
}

# One table row: count numbers, or an error naming the fit
proc fit::check_row {fit count what row} {
    if {[llength $row] != $count} {
        error "fit::$fit: not $what: $row"
    }
    foreach value $row {
        if {![string is double -strict $value]} {
            error "fit::$fit: not a number: $value"
        }
    }
}

# Series R, L, C from Zin at two or more frequencies: R is the mean of Re Z,
# and X = w L - 1 / (w C) is fitted by least squares in L and 1/C.
# rows: {frequency re im}
proc fit::rlc {rows} {
    variable pi
    if {[llength $rows] < 2} {
        error "fit::rlc: two frequencies at least"
    }
    set n 0
    set sum_r 0.0
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sax 0.0
    set sbx 0.0
    foreach row $rows {
        fit::check_row rlc 3 "frequency, Re and Im" $row
        lassign $row frequency re im
        set w [expr {2 * $pi * $frequency}]
        set a $w
        set b [expr {-1.0 / $w}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sax [expr {$sax + $a * $im}]
        set sbx [expr {$sbx + $b * $im}]
        set sum_r [expr {$sum_r + $re}]
        incr n
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    if {abs($determinant) <= 1e-12 * $saa * $sbb} {
        error "fit::rlc: the frequencies do not separate L from C"
    }
    set inductance [expr {($sax * $sbb - $sbx * $sab) / $determinant}]
    set elastance [expr {($saa * $sbx - $sab * $sax) / $determinant}]
    set resistance [expr {$sum_r / $n}]
    if {$inductance <= 0 || $elastance <= 0 || $resistance <= 0} {
        error "fit::rlc: not a series R, L, C (R $resistance, L $inductance, 1/C $elastance)"
    }
    list $resistance $inductance [expr {1.0 / $elastance}]
}

# Parallel R, L, C from Yout at two or more frequencies: G is the mean of
# Re Y, and B = w C - 1 / (w L) is fitted by least squares in C and 1/L.
# rows: {frequency re im} of the admittance
proc fit::parallel_rlc {rows} {
    set dual $rows
    # the series branch's least squares, with G, C and 1/L in place of R, L and 1/C
    if {[catch {rlc $dual} result]} {
        error "fit::parallel_rlc: no parallel R, L, C fits ($result)"
    }
    lassign $result conductance capacitance inductance
    list [expr {1.0 / $conductance}] $inductance $capacitance
}

# Uncorrelated series voltage and parallel current noise (per root Hz) from
# the amplifier's own equivalent noise voltage at the open-circuit source,
# v^2 = en^2 + in^2 Rs^2, with two real source resistances
proc fit::noise {rs1 v1 rs2 v2} {
    if {$rs1 == $rs2} {
        error "fit::noise: two different source resistances"
    }
    set en2 [expr {($v1 * $v1 * $rs2 * $rs2 - $v2 * $v2 * $rs1 * $rs1) / ($rs2 * $rs2 - $rs1 * $rs1)}]
    set in2 [expr {($v2 * $v2 - $v1 * $v1) / ($rs2 * $rs2 - $rs1 * $rs1)}]
    if {$en2 < 0 || $in2 < 0} {
        error "fit::noise: no uncorrelated pair fits (en^2 $en2, in^2 $in2)"
    }
    list [expr {sqrt($en2)}] [expr {sqrt($in2)}]
}

# The output network between the core's drain d and rfout as a pi: the tank
# at d (rd, ld, cd in parallel, the core's own output admittance in it), cc
# in series to rfout and co from rfout to ground. rows: {frequency, Re and Im
# of z11, z21, z12, z22}, 1 at d and 2 at rfout. Returns {rd ld cd cc co}.
proc fit::output_pi {rows} {
    variable pi
    set tank {}
    set sum_series 0.0
    set sum_shunt 0.0
    set sum_w2 0.0
    foreach row $rows {
        fit::check_row output_pi 9 "frequency and four complex impedances" $row
        lassign $row frequency a11 b11 a21 b21 a12 b12 a22 b22
        if {$frequency <= 0} {
            error "fit::output_pi: frequency $frequency"
        }
        # Y = Z^-1
        set det_re [expr {$a11 * $a22 - $b11 * $b22 - ($a12 * $a21 - $b12 * $b21)}]
        set det_im [expr {$a11 * $b22 + $b11 * $a22 - ($a12 * $b21 + $b12 * $a21)}]
        set det2 [expr {$det_re * $det_re + $det_im * $det_im}]
        if {$det2 == 0} {
            error "fit::output_pi: singular impedance matrix at $frequency Hz"
        }
        foreach {name re im} [list y11 $a22 $b22 y22 $a11 $b11 y12 [expr {-$a12}] [expr {-$b12}] \
                y21 [expr {-$a21}] [expr {-$b21}]] {
            set ${name}_re [expr {($re * $det_re + $im * $det_im) / $det2}]
            set ${name}_im [expr {($im * $det_re - $re * $det_im) / $det2}]
        }
        # series branch from the mean of y12 and y21, shunts from what is left
        set series_im [expr {-($y12_im + $y21_im) / 2.0}]
        set series_re [expr {-($y12_re + $y21_re) / 2.0}]
        lappend tank [list $frequency [expr {$y11_re - $series_re}] [expr {$y11_im - $series_im}]]
        set w [expr {2 * $pi * $frequency}]
        set sum_series [expr {$sum_series + $w * $series_im}]
        set sum_shunt [expr {$sum_shunt + $w * ($y22_im - $series_im)}]
        set sum_w2 [expr {$sum_w2 + $w * $w}]
    }
    if {[llength $rows] < 2} {
        error "fit::output_pi: two frequencies at least"
    }
    set cc [expr {$sum_series / $sum_w2}]
    set co [expr {$sum_shunt / $sum_w2}]
    if {$cc <= 0} {
        error "fit::output_pi: no series capacitance from d to rfout ($cc F)"
    }
    if {$co < 0} {
        error "fit::output_pi: negative capacitance at rfout ($co F)"
    }
    if {[catch {parallel_rlc $tank} result]} {
        error "fit::output_pi: the tank at d: $result"
    }
    lassign $result rd ld cd
    list $rd $ld $cd $cc $co
}

# The model's g1 from the core's short-circuit current gain beta = i_d / i_g
# at frequency. The model drives its output from the voltage across cin,
# v = i_in / (j w cin), so i_out = g1 v = beta i_in when g1 = -j beta w cin.
# beta of a capacitive gate lies near -90 degrees, where g1 is real; g1 takes
# |beta| w cin and the departure from -90 degrees (which turns only the phase
# of the one-way gain) comes back beside it. Returns {g1 departure_deg}.
proc fit::transconductance {beta_re beta_im frequency cin} {
    variable pi
    foreach value [list $beta_re $beta_im $frequency $cin] {
        if {![string is double -strict $value]} {
            error "fit::transconductance: not a number: $value"
        }
    }
    if {$frequency <= 0 || $cin <= 0} {
        error "fit::transconductance: frequency $frequency, cin $cin"
    }
    set magnitude [expr {hypot($beta_re, $beta_im)}]
    if {$magnitude == 0} {
        error "fit::transconductance: no current gain"
    }
    set departure [expr {atan2($beta_im, $beta_re) * 180.0 / $pi + 90.0}]
    if {abs($departure) > 45.0} {
        error "fit::transconductance: beta at [format %.1f [expr {$departure - 90.0}]] degrees, not a capacitive gate's -90"
    }
    list [expr {$magnitude * 2 * $pi * $frequency * $cin}] $departure
}

# The gain step that the core's current split alone makes: 20 log10 of the
# core's short-circuit current gain with att low (high gain) over that with
# att high (low gain), each beta = i_d / i_g as {re im} at the same frequency
# and operating point. The model's g1 = |beta| w cin follows beta, so this is
# the part of the step that the low-gain fit carries in g1; with M2's fingers
# split 8 : 24 into the tank and 24 past it, it is near 20 log10(32/8) = 12.04 dB.
proc fit::current_step_db {high low} {
    foreach beta [list $high $low] {
        if {[llength $beta] != 2 || ![string is double -strict [lindex $beta 0]]
                || ![string is double -strict [lindex $beta 1]]} {
            error "fit::current_step_db: not a {re im} pair: $beta"
        }
    }
    set magnitude_high [expr {hypot([lindex $high 0], [lindex $high 1])}]
    set magnitude_low [expr {hypot([lindex $low 0], [lindex $low 1])}]
    if {$magnitude_high == 0 || $magnitude_low == 0} {
        error [format "fit::current_step_db: no current gain (|beta| %.4g high, %.4g low)" $magnitude_high $magnitude_low]
    }
    expr {20.0 * log10($magnitude_high / $magnitude_low)}
}

# The model's g3 from a third order analysed at tones of amplitude 1 of some
# drive: fundamental and product are the one-sided complex outputs at f1 and
# at the larger of 2f1 - f2 and 2f2 - f1 (model/volterra.tcl), so the
# intercept in that drive is A = sqrt(|fundamental / product|). scale is the
# model's control v per unit of the drive, so its intercept in v is A scale
# and g3 = 4/3 g1 / (A scale)^2, expanding (same sign as g1) where
# Re(product / fundamental) > 0.
proc fit::cubic {g1 fundamental product scale} {
    foreach value [concat $g1 $fundamental $product $scale] {
        if {![string is double -strict $value]} {
            error "fit::cubic: not a number: $value"
        }
    }
    if {[llength $fundamental] != 2 || [llength $product] != 2} {
        error "fit::cubic: fundamental and product are {re im} pairs"
    }
    lassign $fundamental f_re f_im
    lassign $product p_re p_im
    set f2 [expr {$f_re * $f_re + $f_im * $f_im}]
    set p2 [expr {$p_re * $p_re + $p_im * $p_im}]
    if {$f2 == 0 || $p2 == 0} {
        error "fit::cubic: no fundamental or no product"
    }
    if {$scale <= 0} {
        error "fit::cubic: scale $scale"
    }
    set intercept2 [expr {sqrt($f2 / $p2)}]
    set g3 [expr {4.0 / 3.0 * abs($g1) / ($intercept2 * $scale * $scale)}]
    # sign of Re(product / fundamental)
    if {$p_re * $f_re + $p_im * $f_im < 0} {
        set g3 [expr {-$g3}]
    }
    if {$g1 < 0} {
        set g3 [expr {-$g3}]
    }
    return $g3
}

# The larger of two third-order products, each {re im}
proc fit::larger_product {lower upper} {
    foreach product [list $lower $upper] {
        if {[llength $product] != 2 || ![string is double -strict [lindex $product 0]]
                || ![string is double -strict [lindex $product 1]]} {
            error "fit::larger_product: not a {re im} pair: $product"
        }
    }
    if {hypot([lindex $upper 0], [lindex $upper 1]) > hypot([lindex $lower 0], [lindex $lower 1])} {
        return $upper
    }
    return $lower
}

# Input IP3 as available source power (dBm) from g1, g3 and the control
# voltage per volt of open-circuit source voltage, into a 50 ohm source
proc fit::iip3_dbm {g1 g3 transfer} {
    if {$g3 == 0} {
        error "fit::iip3_dbm: g3 is zero, no intercept"
    }
    set amplitude [expr {sqrt(4.0 / 3.0 * abs($g1 / $g3))}]
    set open [expr {$amplitude / $transfer}]
    expr {10.0 * log10(($open / 2.0) ** 2 / (2.0 * 50.0) / 1e-3)}
}
