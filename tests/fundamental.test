# The fundamental reduction (bench/lib/fundamental.ctl): known sines, a square
# LO beside a small tone, windows outside the run

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ngspice on a deck under tests/cases; its name = number lines as a dict.
# An error line fails.
proc run_deck {deck} {
    set here [pwd]
    cd $::cases
    try {
        set output [exec ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
    set figures {}
    foreach line [split $output \n] {
        if {[string match -nocase "*error*" $line]} {
            error "$deck: $line"
        }
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set sine [run_deck fundamental_sine.sp]
set leakage [run_deck fundamental_leakage.sp]

test sine-amplitude {0.2 V at 2.4 GHz and 50 mV at 10 MHz come back within 1e-4} -body {
    list [dict get $sine rf_ok] [near [dict get $sine rf_mag] 0.2 2e-5] [near [dict get $sine if_mag] 0.05 5e-6]
} -result {1 1 1}

test sine-phase {cos(w t + 30 deg) reads +30 deg and cos(w t - 90 deg) -90 deg, within 0.01 deg} -body {
    list [near [dict get $sine rf_deg] 30 0.01] [near [dict get $sine if_deg] -90 0.01]
} -result {1 1}

test sine-dc {at 0 Hz the reduction is twice the mean, with no imaginary part} -body {
    list [near [dict get $sine dc_re] 1.0 1e-5] [near [dict get $sine dc_im] 0 1e-9]
} -result {1 1}

test window-outside {a window past either end of the run, empty or reversed, is not ok} -body {
    lmap name {late_ok early_ok empty_ok reversed_ok} {dict get $sine $name}
} -result {0 0 0 0}

test square-tone {100 uV at -150 deg beside a 0.3 V square LO comes back within 0.01 uV and 0.01 deg} -body {
    list [near [dict get $leakage tone_bench_uv] 100 0.01] [near [dict get $leakage tone_bench_deg] -150 0.01]
} -result {1 1}

# a window end taken as a whole half step put 1.76 uV here (half_step_term_uv)
test square-off-bin {the bin 15 MHz off the LO reads under 0.01 uV on every grid} -body {
    list [expr {[dict get $leakage half_step_term_uv] > 1}] \
        {*}[lmap name {off_bench_uv off_shifted_uv off_uniform_uv off_fine_uv} {
            expr {abs([dict get $leakage $name]) < 0.01}
        }] \
        {*}[lmap name {shifted_ok uniform_ok fine_ok} {dict get $leakage $name}]
} -result {1 1 1 1 1 1 1 1}

cleanupTests
