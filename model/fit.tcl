# Parameters of model/lna.va from the transistor runs

namespace eval fit {
    variable pi 3.14159265358979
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
        if {[llength $row] != 3} {
            error "fit::rlc: not frequency, Re and Im: $row"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "fit::rlc: not a number: $value"
            }
        }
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

# g3 from the fundamental gain at a small and a larger level: the gain ratio
# is 1 + 3/4 (g3/g1) A^2, with A the amplitude at the controlling voltage at
# the larger level. Gains in dB.
proc fit::cubic {g1 gain_small_db gain_large_db amplitude} {
    if {$amplitude <= 0} {
        error "fit::cubic: no amplitude"
    }
    set ratio [expr {pow(10.0, ($gain_large_db - $gain_small_db) / 20.0)}]
    expr {4.0 / 3.0 * $g1 * ($ratio - 1.0) / ($amplitude * $amplitude)}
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
