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

# a pi between d and rfout: tank 120 ohm, 3.1 nH, 1.2 pF at d, 1.9 pF in
# series, 20 fF at rfout; rows of Z = Y^-1
proc pi_rows {frequencies {cc 1.9e-12}} {
    set rows {}
    foreach frequency $frequencies {
        set w [expr {2 * 3.14159265358979 * $frequency}]
        set gt [expr {1 / 120.0}]
        set bt [expr {$w * 1.2e-12 - 1 / ($w * 3.1e-9)}]
        set bs [expr {$w * $cc}]
        set bo [expr {$w * 20e-15}]
        # Y: y11 = tank + series, y22 = shunt + series, y12 = y21 = -series
        set y11 [list $gt [expr {$bt + $bs}]]
        set y22 [list 0.0 [expr {$bo + $bs}]]
        set y12 [list 0.0 [expr {-$bs}]]
        lassign $y11 a b
        lassign $y22 c d
        lassign $y12 e f
        set det_re [expr {$a * $c - $b * $d - ($e * $e - $f * $f)}]
        set det_im [expr {$a * $d + $b * $c - 2 * $e * $f}]
        set det2 [expr {$det_re ** 2 + $det_im ** 2}]
        set z11 [list [expr {($c * $det_re + $d * $det_im) / $det2}] [expr {($d * $det_re - $c * $det_im) / $det2}]]
        set z22 [list [expr {($a * $det_re + $b * $det_im) / $det2}] [expr {($b * $det_re - $a * $det_im) / $det2}]]
        set z12 [list [expr {-($e * $det_re + $f * $det_im) / $det2}] [expr {-($f * $det_re - $e * $det_im) / $det2}]]
        lappend rows [list $frequency {*}$z11 {*}$z12 {*}$z12 {*}$z22]
    }
    return $rows
}

test fit-output-pi {a known pi between d and rfout comes back within 1%} -body {
    lassign [fit::output_pi [pi_rows {2.3e9 2.4e9 2.5e9}]] rd ld cd cc co
    list [near $rd 120 0.01] [near $ld 3.1e-9 0.01] [near $cd 1.2e-12 0.01] \
        [near $cc 1.9e-12 0.01] [near $co 20e-15 0.01]
} -result {1 1 1 1 1}

test fit-output-pi-order {the rows' order does not matter} -body {
    set forward [fit::output_pi [pi_rows {2.3e9 2.4e9 2.5e9}]]
    set backward [fit::output_pi [lreverse [pi_rows {2.3e9 2.4e9 2.5e9}]]]
    expr {abs([lindex $forward 3] - [lindex $backward 3]) < 1e-18}
} -result 1

test fit-output-pi-ports {d and rfout swapped put the tank at rfout, and fail} -body {
    set rows [lmap row [pi_rows {2.3e9 2.4e9 2.5e9}] {
        lassign $row f a b c d e g h k
        list $f $h $k $c $d $e $g $a $b
    }]
    fit::output_pi $rows
} -returnCodes error -match glob -result {fit::output_pi: *capacitance*}

test fit-output-pi-sign {a series element of negative capacitance fails} -body {
    fit::output_pi [pi_rows {2.3e9 2.4e9 2.5e9} -1.9e-12]
} -returnCodes error -match glob -result {*no series capacitance*}

test fit-output-pi-garbled {a garbled or short row fails} -body {
    set rows [pi_rows {2.3e9 2.5e9}]
    list [catch {fit::output_pi [lreplace $rows 0 0 [lreplace [lindex $rows 0] 3 3 nan]]}] \
        [catch {fit::output_pi [lreplace $rows 0 0 [lrange [lindex $rows 0] 0 7]]}] \
        [catch {fit::output_pi [lrange $rows 0 0]}]
} -result {1 1 1}

# the core's current gain 3.87 at -115.8 degrees, cin 0.51 pF at 2.4 GHz
proc beta_at {magnitude degrees} {
    set angle [expr {$degrees * 3.14159265358979 / 180}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

test fit-transconductance {g1 = |beta| w cin, with beta's departure from -90 degrees} -body {
    lassign [fit::transconductance {*}[beta_at 3.87 -115.8] 2.4e9 0.51e-12] g1 departure
    list [near $g1 [expr {3.87 * 2 * 3.14159265358979 * 2.4e9 * 0.51e-12}] 1e-9] [near $departure -25.8 1e-6]
} -result {1 1}

test fit-transconductance-sign {a drain current read with the wrong sign (+64 degrees) fails} -body {
    fit::transconductance {*}[beta_at 3.87 64.2] 2.4e9 0.51e-12
} -returnCodes error -match glob -result {*not a capacitive gate*}

test fit-transconductance-bad {no current gain, or a garbled figure, fails} -body {
    list [catch {fit::transconductance 0 0 2.4e9 0.51e-12}] [catch {fit::transconductance abc -3 2.4e9 0.51e-12}] \
        [catch {fit::transconductance -1.7 -3.5 2.4e9 0}]
} -result {1 1 1}

# a memoryless block i = b1 x + b3 x^3 in gate current x: one-sided
# fundamental b1 / 2 and product 3/8 b3 at tones of amplitude 1
proc block {b1 b3} {
    list [list [expr {0.5 * [lindex $b1 0]}] [expr {0.5 * [lindex $b1 1]}]] \
        [list [expr {0.375 * [lindex $b3 0]}] [expr {0.375 * [lindex $b3 1]}]]
}

# beta of the core at tt in high gain, about 4.05 at 23 degrees past -90; a
# quarter of it (8 of 32 fingers into the tank) in low gain
test fit-current-step {a quarter of the current gain is a 12.04 dB step} -body {
    set high {-1.6 -3.72}
    set low {-0.4 -0.93}
    format %.4f [fit::current_step_db $high $low]
} -result 12.0412

test fit-current-step-order {high and low gain swapped give the step's opposite sign} -body {
    format %.4f [fit::current_step_db {-0.4 -0.93} {-1.6 -3.72}]
} -result -12.0412

test fit-current-step-half {half the current gain is 6.02 dB, and a turned phase moves nothing} -body {
    list [format %.4f [fit::current_step_db {0 -4} {0 -2}]] \
        [format %.4f [fit::current_step_db {0 -4} {-1 0}]]
} -result {6.0206 12.0412}

test fit-current-step-g1 {the low-gain fit's g1 is the high-gain g1 less the step, at the same cin} -body {
    set high [lindex [fit::transconductance -1.6 -3.72 2.4e9 4.27e-13] 0]
    set low [lindex [fit::transconductance -0.4 -0.93 2.4e9 4.27e-13] 0]
    format %.4f [expr {20 * log10($high / $low)}]
} -result 12.0412

test fit-current-step-bad {no current gain in low gain, or a garbled pair, fails} -body {
    list [catch {fit::current_step_db {-1.6 -3.72} {0 0}} one] $one \
        [catch {fit::current_step_db {-1.6} {-0.4 -0.93}} two] $two \
        [catch {fit::current_step_db {-1.6 -3.72} {x -0.93}} three] $three
} -result {1 {fit::current_step_db: no current gain (|beta| 4.049 high, 0 low)} 1 {fit::current_step_db: not a {re im} pair: -1.6} 1 {fit::current_step_db: not a {re im} pair: x -0.93}}

test fit-cubic {g3 = g1 (w cin)^2 |b3 / b1|, and the model's intercept in v is the block's over w cin} -body {
    set w [expr {2 * 3.14159265358979 * 2.4e9}]
    lassign [block {0 -3.87} {0 -2.0e4}] fundamental product
    set g1 [expr {3.87 * $w * 0.51e-12}]
    set g3 [fit::cubic $g1 $fundamental $product [expr {1.0 / ($w * 0.51e-12)}]]
    set block_intercept [expr {sqrt(4.0 / 3.0 * 3.87 / 2.0e4)}]
    list [near $g3 [expr {$g1 * ($w * 0.51e-12) ** 2 * 2.0e4 / 3.87}] 1e-9] \
        [near [expr {sqrt(4.0 / 3.0 * $g1 / $g3)}] [expr {$block_intercept / ($w * 0.51e-12)}] 1e-9]
} -result {1 1}

test fit-cubic-compressing {a product opposite the fundamental gives a negative g3} -body {
    lassign [block {0 -3.87} {0 2.0e4}] fundamental product
    expr {[fit::cubic 0.03 $fundamental $product 130.0] < 0}
} -result 1

test fit-cubic-scale {twice the control per unit drive gives a quarter of g3} -body {
    lassign [block {0 -3.87} {0 -2.0e4}] fundamental product
    set ratio [expr {[fit::cubic 0.03 $fundamental $product 130.0] / [fit::cubic 0.03 $fundamental $product 260.0]}]
    expr {abs($ratio - 4.0) < 1e-9}
} -result 1

test fit-cubic-bad {no product, a garbled pair or no scale fails} -body {
    list [catch {fit::cubic 0.03 {0 -1.9} {0 0} 130.0}] \
        [catch {fit::cubic 0.03 {0 -1.9} {x 1} 130.0}] \
        [catch {fit::cubic 0.03 {0 -1.9} {0 -7e3} 0}]
} -result {1 1 1}

test fit-larger-product {the larger product is picked in either order} -body {
    list [fit::larger_product {3 4} {0 -6}] [fit::larger_product {0 -6} {3 4}] \
        [catch {fit::larger_product {3} {0 -6}}]
} -result {{0 -6} {0 -6} 1}

test fit-iip3 {g1 30 mS, g3 -0.4 A/V3 and a transfer of 1 give sqrt(4/3 g1/|g3|) open circuit} -body {
    set open [expr {sqrt(4.0 / 3.0 * 0.03 / 0.4)}]
    set expected [expr {10 * log10(($open / 2) ** 2 / 100 / 1e-3)}]
    expr {abs([fit::iip3_dbm 0.03 -0.4 1.0] - $expected) < 0.01}
} -result 1

test fit-iip3-transfer {twice the transfer lowers IIP3 by 6 dB} -body {
    expr {abs([fit::iip3_dbm 0.03 -0.4 1.0] - [fit::iip3_dbm 0.03 -0.4 2.0] - 20 * log10(2)) < 1e-9}
} -result 1

test fit-garbled {a garbled Zin row fails} -body {
    fit::rlc {{2.3e9 40 abc} {2.5e9 40 10}}
} -returnCodes error -match glob -result {*not a number*}

test fit-short-row {a row without its imaginary part fails} -body {
    fit::rlc {{2.3e9 40} {2.5e9 40 10}}
} -returnCodes error -match glob -result {*not frequency*}

cleanupTests
