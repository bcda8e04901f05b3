# Model fit: known networks and a known cubic come back, bad inputs fail

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]

proc near {value expected share} {
    expr {abs($value - $expected) <= abs($expected) * $share}
}

# series 40 ohm, 5 nH, 1 pF
proc series_rows {frequencies} {
    set rows {}
    foreach frequency $frequencies {
        set w [expr {2 * 3.14159265358979 * $frequency}]
        lappend rows [list $frequency 40.0 [expr {$w * 5e-9 - 1 / ($w * 1e-12)}]]
    }
    return $rows
}

test fit-rlc {a known series R, L, C comes back within 1%} -body {
    lassign [fit::rlc [series_rows {2.3e9 2.4e9 2.5e9}]] r l c
    list [near $r 40 0.01] [near $l 5e-9 0.01] [near $c 1e-12 0.01]
} -result {1 1 1}

test fit-rlc-order {the rows' order does not matter} -body {
    set forward [fit::rlc [series_rows {2.3e9 2.5e9}]]
    set backward [fit::rlc [lreverse [series_rows {2.3e9 2.5e9}]]]
    expr {abs([lindex $forward 1] - [lindex $backward 1]) < 1e-15}
} -result 1

test fit-rlc-one-point {one frequency cannot separate L from C} -body {
    fit::rlc [series_rows {2.4e9}]
} -returnCodes error -match glob -result {*two frequencies*}

test fit-rlc-not-series {a parallel-looking reactance is refused} -body {
    fit::rlc {{2.3e9 40 100} {2.5e9 40 50}}
} -returnCodes error -match glob -result {*not a series*}

# parallel 100 ohm, 3 nH, 1.2 pF as an admittance
proc parallel_rows {frequencies} {
    set rows {}
    foreach frequency $frequencies {
        set w [expr {2 * 3.14159265358979 * $frequency}]
        lappend rows [list $frequency 0.01 [expr {$w * 1.2e-12 - 1 / ($w * 3e-9)}]]
    }
    return $rows
}

test fit-parallel {a known parallel R, L, C comes back within 1%} -body {
    lassign [fit::parallel_rlc [parallel_rows {2.3e9 2.4e9 2.5e9}]] r l c
    list [near $r 100 0.01] [near $l 3e-9 0.01] [near $c 1.2e-12 0.01]
} -result {1 1 1}

test fit-parallel-order {the rows' order does not matter} -body {
    set forward [fit::parallel_rlc [parallel_rows {2.3e9 2.5e9}]]
    set backward [fit::parallel_rlc [lreverse [parallel_rows {2.3e9 2.5e9}]]]
    expr {abs([lindex $forward 1] - [lindex $backward 1]) < 1e-15}
} -result 1

test fit-parallel-series {a series-looking admittance is refused} -body {
    fit::parallel_rlc {{2.3e9 0.01 0.02} {2.5e9 0.01 0.01}}
} -returnCodes error -match glob -result {*no parallel R, L, C*}

test fit-noise {en 0.7 nV and in 8.5 pA per root Hz come back within 1%} -body {
    set v50 [expr {sqrt(0.7e-9 ** 2 + (8.5e-12 * 50) ** 2)}]
    set v150 [expr {sqrt(0.7e-9 ** 2 + (8.5e-12 * 150) ** 2)}]
    lassign [fit::noise 50 $v50 150 $v150] en in
    list [near $en 0.7e-9 0.01] [near $in 8.5e-12 0.01]
} -result {1 1}

test fit-noise-swapped {the two source resistances in either order} -body {
    set v50 [expr {sqrt(0.7e-9 ** 2 + (8.5e-12 * 50) ** 2)}]
    set v150 [expr {sqrt(0.7e-9 ** 2 + (8.5e-12 * 150) ** 2)}]
    lassign [fit::noise 150 $v150 50 $v50] en in
    list [near $en 0.7e-9 0.01] [near $in 8.5e-12 0.01]
} -result {1 1}

test fit-noise-impossible {noise that falls with the source resistance has no pair} -body {
    fit::noise 50 2e-9 150 1e-9
} -returnCodes error -match glob -result {*no uncorrelated pair*}

# i = g1 v + g3 v^3 driven at amplitude A: the fundamental is g1 A + 3/4 g3 A^3
proc cubic_gain_db {g1 g3 amplitude} {
    expr {20 * log10(($g1 * $amplitude + 0.75 * $g3 * $amplitude ** 3) / $amplitude)}
}

test fit-cubic {a known compressing cubic gives g3 back within 1%} -body {
    set small [cubic_gain_db 0.03 -0.5 1e-3]
    set large [cubic_gain_db 0.03 -0.5 0.05]
    set g3 [fit::cubic 0.03 $small $large 0.05]
    near $g3 -0.5 0.01
} -result 1

test fit-cubic-expanding {an expanding cubic gives a positive g3} -body {
    set small [cubic_gain_db 0.03 0.4 1e-3]
    set large [cubic_gain_db 0.03 0.4 0.05]
    near [fit::cubic 0.03 $small $large 0.05] 0.4 0.01
} -result 1

test fit-iip3 {g1 30 mS, g3 -0.4 A/V3 and a transfer of 1 give sqrt(4/3 g1/|g3|) open circuit} -body {
    set open [expr {sqrt(4.0 / 3.0 * 0.03 / 0.4)}]
    set expected [expr {10 * log10(($open / 2) ** 2 / 100 / 1e-3)}]
    expr {abs([fit::iip3_dbm 0.03 -0.4 1.0] - $expected) < 0.01}
} -result 1

test fit-iip3-transfer {twice the transfer lowers IIP3 by 6 dB} -body {
    expr {abs([fit::iip3_dbm 0.03 -0.4 1.0] - [fit::iip3_dbm 0.03 -0.4 2.0] - 20 * log10(2)) < 1e-9}
} -result 1

test fit-cubic-no-amplitude {a zero amplitude fails} -body {
    fit::cubic 0.03 18 18.2 0
} -returnCodes error -match glob -result {*no amplitude*}

test fit-garbled {a garbled Zin row fails} -body {
    fit::rlc {{2.3e9 40 abc} {2.5e9 40 10}}
} -returnCodes error -match glob -result {*not a number*}

test fit-short-row {a row without its imaginary part fails} -body {
    fit::rlc {{2.3e9 40} {2.5e9 40 10}}
} -returnCodes error -match glob -result {*not frequency*}

cleanupTests
