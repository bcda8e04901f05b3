# Touchstone writer: known two-ports, port order, missing and garbled data

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root bench lib touchstone.tcl]

proc data_lines {path} {
    lrange [touchstone::lines [measure::table $path 9] {corner}] 2 end
}

test touchstone-header {comments first, then the option line} -body {
    lrange [touchstone::lines [measure::table [file join $cases touchstone_through.txt] 9] {{corner tt}}] 0 1
} -result {{! corner tt} {# GHz S RI R 50}}

test touchstone-through {a matched 50 ohm through: S21 = S12 = 1, S11 = S22 = 0, GHz} -body {
    data_lines [file join $cases touchstone_through.txt]
} -result {{0.1 0 0 1 0 1 0 0 0} {2.4 0 0 1 0 1 0 0 0}}

# 50 ohm in series between 50 ohm ports: S11 = R / (R + 100) = 0.2, S21 = 100 / (R + 100) = 0.8
test touchstone-series-r {a series 50 ohm: S11 0.2, S21 0.8} -body {
    data_lines [file join $cases touchstone_series_r.txt]
} -result {{1 0.2 0 0.8 0 0.8 0 0.2 0}}

test touchstone-order {an amplifier: S21 before S12, as Touchstone's two-port order is S11 S21 S12 S22} -body {
    lassign [lindex [data_lines [file join $cases touchstone_amplifier.txt]] 0] \
        frequency r11 i11 r21 i21 r12 i12 r22 i22
    list $r21 $i21 $r12 $i12
} -result {5 -2 0.01 0.02}

test touchstone-missing {a missing data file fails} -body {
    data_lines [file join $cases nothing.txt]
} -returnCodes error -match glob -result {*nothing.txt: missing}

test touchstone-garbled {a short row fails} -body {
    data_lines [file join $cases touchstone_garbled.txt]
} -returnCodes error -match glob -result {*touchstone_garbled.txt:1: 6 columns, expected 9}

test touchstone-empty {an empty data file fails} -setup {
    set path [makeFile "" empty.txt]
} -body {
    data_lines $path
} -returnCodes error -match glob -result {*no rows}

test touchstone-zero-frequency {a row at 0 Hz fails} -body {
    touchstone::lines {{0 0 0 1 0 1 0 0 0}} {}
} -returnCodes error -result {frequency 0 is not positive}

cleanupTests
