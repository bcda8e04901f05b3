# Bench reductions: known answers, worst picks both ways, bad inputs

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root bench lib measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ngspice on a deck under tests/cases; returns its name = number lines as a dict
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
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# a post script on a scratch folder holding the given files; returns {code output}
proc run_post {script files} {
    set directory [makeDirectory post_[incr ::post_count]]
    foreach {name text} $files {
        set handle [open [file join $directory $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set code [catch {exec tclsh [file join $::root bench lib $script] $directory 2>@1} output]
    removeDirectory post_$::post_count
    list $code $output
}
set post_count 0

# fundamental gain of a cubic y = x - a3 x^3 at available power level (dBm);
# past its zero the fundamental grows again in opposite phase
proc cubic_gain_db {level a3} {
    set amplitude [expr {sqrt(8 * 50 * 1e-3 * pow(10, $level / 10.0)) / 2}]
    expr {20 * log10(max(1e-6, abs(1 - 0.75 * $a3 * $amplitude * $amplitude)))}
}

# a3 that puts the gain 1 dB under the -40 dBm gain at level (dBm)
proc cubic_for_p1db {level} {
    set target [expr {pow(10, -1 / 20.0)}]
    set x_reference [expr {8 * 50 * 1e-3 * pow(10, -4.0) / 4}]
    set x_point [expr {8 * 50 * 1e-3 * pow(10, $level / 10.0) / 4}]
    expr {(1 - $target) / (0.75 * ($x_point - $target * $x_reference))}
}

set levels {-40 -24 -20 -17 -14}

test p1db-cubic {a cubic table gives its compression point within 0.1 dB} -body {
    set a3 [cubic_for_p1db -24.5]
    set gains [lmap level $levels {cubic_gain_db $level $a3}]
    lassign [measure::p1db $levels $gains 5] kind value
    list $kind [near $value -24.5 0.1]
} -result {interpolated 1}

test p1db-cubic-late {a cubic compressing between upper levels} -body {
    set a3 [cubic_for_p1db -15.5]
    set gains [lmap level $levels {cubic_gain_db $level $a3}]
    lassign [measure::p1db $levels $gains 5] kind value
    list $kind [near $value -15.5 0.1]
} -result {interpolated 1}

test p1db-expansion {gain rising before it falls: the first fall is taken} -body {
    lassign [measure::p1db $levels {18.0 18.6 18.2 17.5 16.5} 5] kind value
    list $kind [expr {$value > -17 && $value < -14}]
} -result {interpolated 1}

test p1db-flat {a flat table gives the top level as a lower bound} -body {
    measure::p1db $levels {18 18 17.9 17.95 17.8} 5
} -result {lower_bound -14}

test p1db-missing {a missing level gives no figure} -body {
    measure::p1db {-40 -24 -20 -14} {18 17 16 15} 5
} -result {}

test p1db-post-missing {the post script prints no compression point for a missing level} -body {
    lassign [run_post p1db.tcl [list levels.txt " 0 5\n" bias.txt " 0 2.5 2.3 0\n" gains.txt " -40 18\n -24 16\n -20 15\n -14 14\n"]] code output
    list $code [string match "*icp1db_dbm*" $output]
} -result {0 0}

test p1db-post {the post script prints the five gains and the point} -body {
    set a3 [cubic_for_p1db -24.5]
    set text ""
    foreach level $levels {
        append text "$level [cubic_gain_db $level $a3]\n"
    }
    lassign [run_post p1db.tcl [list levels.txt " 0 5\n" bias.txt " 0 2.5 2.3 0\n" gains.txt $text]] code output
    list $code [regexp {gain_m40_db = } $output] [regexp {gain_m14_db = } $output] \
        [regexp {icp1db_dbm = (\S+)} $output -> value] [near $value -24.5 0.1]
} -result {0 1 1 1 1}

test p1db-post-change {the gain's change at -14 dBm is the top level's gain less the reference's} -body {
    lassign [run_post p1db.tcl [list levels.txt " 0 5\n" bias.txt " 0 2.5 2.3 0\n" gains.txt " -40 18\n -24 17.9\n -20 17.8\n -17 17.6\n -14 17.3\n"]] code output
    list $code [regexp {gain_change_m14_db = (\S+)} $output -> value] [near $value -0.7 1e-6]
} -result {0 1 1}

test p1db-post-change-rise {a gain that rises at -14 dBm gives a positive change} -body {
    lassign [run_post p1db.tcl [list levels.txt " 0 5\n" bias.txt " 0 2.5 2.3 0\n" gains.txt " -40 6.0\n -24 6.1\n -20 6.2\n -17 6.3\n -14 6.4\n"]] code output
    list $code [regexp {gain_change_m14_db = (\S+)} $output -> value] [near $value 0.4 1e-6]
} -result {0 1 1}

test p1db-post-low-gain {two levels in low gain: the change, and -14 dBm as a lower bound} -body {
    lassign [run_post p1db.tcl [list levels.txt " 0 2\n" bias.txt " 0 2.5 2.3 0\n" gains.txt " -40 6.48\n -14 5.75\n"]] code output
    list $code [regexp {gain_change_m14_db = (\S+)} $output -> value] [near $value -0.73 1e-6] \
        [regexp {icp1db_dbm = (\S+)} $output -> point] $point
} -result {0 1 1 1 -14}

test p1db-post-low-gain-compressed {two levels in low gain falling 2 dB: interpolated below -14 dBm} -body {
    lassign [run_post p1db.tcl [list levels.txt " 0 2\n" bias.txt " 0 2.5 2.3 0\n" gains.txt " -40 6.0\n -14 4.0\n"]] code output
    list $code [regexp {icp1db_dbm = (\S+)} $output -> point] [expr {$point < -14}]
} -result {0 1 1}

test p1db-post-low-gain-missing {two levels planned, one measured: no compression point} -body {
    lassign [run_post p1db.tcl [list levels.txt " 0 2\n" bias.txt " 0 2.5 2.3 0\n" gains.txt " -40 6.0\n"]] code output
    list $code [string match "*icp1db_dbm*" $output] [string match "*gain_change*" $output]
} -result {0 0 0}

test p1db-post-no-levels {no levels.txt fails} -body {
    lindex [run_post p1db.tcl [list bias.txt " 0 2.5 2.3 0\n" gains.txt " -40 18\n -14 17\n"]] 0
} -result 1

test p1db-post-garbled-levels {a level count other than 5 or 2 fails} -body {
    lindex [run_post p1db.tcl [list levels.txt " 0 3\n" bias.txt " 0 2.5 2.3 0\n" gains.txt " -40 18\n -20 17\n -14 17\n"]] 0
} -result 1

test p1db-window {no figure outside the bias window} -body {
    lassign [run_post p1db.tcl [list levels.txt " 0 5\n" bias.txt " 0 0.01 0.0 0\n" gains.txt " -40 18\n -24 18\n -20 18\n -17 18\n -14 18\n"]] code output
    list $code [string match "*icp1db_dbm*" $output]
} -result {0 0}

# Two-ports: a matched 6 dB pi attenuator, mu = 1 / |S21|^2 = 4, and a
# series -25 ohm between 50 ohm ports, S11 = S22 = -1/3, S21 = S12 = 4/3, mu = 1/3
set attenuator {{0 0} {0.5 0} {0.5 0} {0 0}}
set negative {{-0.333333333 0} {1.333333333 0} {1.333333333 0} {-0.333333333 0}}

test mu-passive {a resistive attenuator is stable} -body {
    set mu [measure::mu {*}$attenuator]
    list [expr {$mu >= 1}] [near $mu 4 1e-6]
} -result {1 1}

test mu-negative {a negative resistance is not} -body {
    set mu [measure::mu {*}$negative]
    list [expr {$mu < 1}] [near $mu [expr {1 / 3.0}] 1e-6]
} -result {1 1}

test mu-lowest {the lowest mu is picked in either order} -body {
    set a [concat 1e9 {*}$attenuator]
    set b [concat 2e9 {*}$negative]
    list [near [measure::mu_lowest [list $a $b]] [expr {1 / 3.0}] 1e-6] \
        [near [measure::mu_lowest [list $b $a]] [expr {1 / 3.0}] 1e-6]
} -result {1 1}

test mu-post {the post script prints mu over the sweep, the band and at 2.4 GHz} -body {
    set text "1e8 [concat {*}$negative]\n1e9 [concat {*}$attenuator]\n"
    set band "2.4e9 [concat {*}$attenuator]\n"
    lassign [run_post stability.tcl [list bias.txt " 0 2.5 2.3 0\n" sparameters.txt $text \
        sparameters_2g4.txt $band]] code output
    list $code [regexp {mu_min = (\S+)} $output -> low] [near $low 0.333333 1e-4] \
        [regexp {mu_min_band = (\S+)} $output -> band_low] [near $band_low 4 1e-4] \
        [regexp {mu_2g4 = (\S+)} $output -> centre] [near $centre 4 1e-4]
} -result {0 1 1 1 1 1 1}

test mu-band {only rows inside the band count, in either order} -body {
    set inside [concat 1e9 {*}$attenuator]
    set outside [concat 10e9 {*}$negative]
    list [near [measure::mu_lowest [measure::between [list $inside $outside] 0.5e9 6e9]] 4 1e-6] \
        [near [measure::mu_lowest [measure::between [list $outside $inside] 0.5e9 6e9]] 4 1e-6]
} -result {1 1}

test mu-post-no-band-point {a missing 2.4 GHz point fails} -body {
    set text "1e9 [concat {*}$attenuator]\n"
    lindex [run_post stability.tcl [list bias.txt " 0 2.5 2.3 0\n" sparameters.txt $text \
        sparameters_2g4.txt ""]] 0
} -result 1

test s11-highest {the highest reflection in the band, in either order} -body {
    set low {2.40e9 0.1 0}
    set high {2.44e9 0.3 0.4}
    set outside {2.50e9 0.9 0}
    list [near [measure::s11_highest_db [list $low $high $outside] 2.40e9 2.48e9] [expr {20 * log10(0.5)}] 1e-9] \
        [near [measure::s11_highest_db [list $outside $high $low] 2.40e9 2.48e9] [expr {20 * log10(0.5)}] 1e-9]
} -result {1 1}

test s11-empty-band {no point in the band fails} -body {
    measure::s11_highest_db {{2.3e9 0.1 0}} 2.40e9 2.48e9
} -returnCodes error -match glob -result {no point*}

# i(t) = 2.5 mA (1 + 0.5 exp(-(t - t0) / tau)) settles within 2% after tau ln 25
proc exponential {ramp_end tau stop} {
    set rows {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$stop * $step / 4000.0}]
        set current 0.0
        if {$time >= $ramp_end} {
            set current [expr {2.5 * (1 + 0.5 * exp(-($time - $ramp_end) / $tau))}]
        }
        lappend rows [list $time $current]
    }
    return $rows
}

test settle-exponential {a known exponential settles at tau ln 25} -body {
    set rows [exponential 1e-6 1e-6 31e-6]
    near [measure::settle $rows 1e-6] [expr {1e-6 * log(25)}] 0.01e-6
} -result 1

test settle-steady {a current that never leaves the band settles at once} -body {
    measure::settle {{0 2.5} {1e-6 2.51} {2e-6 2.5}} 0
} -result 0.0

test input-missing {a missing input file fails} -body {
    lindex [run_post stability.tcl [list bias.txt " 0 2.5 2.3 0\n"]] 0
} -result 1

test input-garbled {a garbled input file fails} -body {
    set handle [open [file join $cases bench_garbled.txt] r]
    set text [read $handle]
    close $handle
    set path [file join [makeDirectory garbled] s11.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    measure::table $path 3
} -returnCodes error -match glob -result {*not a number*}

test input-empty {an empty input file fails} -body {
    lindex [run_post p1db.tcl [list levels.txt " 0 5\n" bias.txt " 0 2.5 2.3 0\n" gains.txt ""]] 0
} -result 1

test port-rc {a 300 ohm, 300 fF load comes back within 2%} -body {
    set figures [run_deck bench_port_rc.sp]
    list [dict get $figures port_ok] \
        [near [dict get $figures port_r_ohm] 300 6] \
        [near [dict get $figures port_c_ff] 300e-15 6e-15]
} -result {1 1 1}

test pad-esd {pad and ESD diodes give 336 fF at tt within 5%} -body {
    near [dict get [run_deck bench_pad_esd.sp] port_c_ff] 336 16.8
} -result 1

test source-noise {the source resistor is at 290 K and the load is noiseless} -body {
    set figures [run_deck bench_source_noise.sp]
    list [near [dict get $figures source_kelvin] 290 0.5] [near [dict get $figures quiet_share] 0.5 0.005]
} -result {1 1}


# Bias windows by setting: 1.5 to 5.0 mA at full power, 0.6 to 2.5 mA in low power
test window-setting {each setting has its own window, 1.0 and 3.0 mA both ways} -body {
    list [measure::in_window 1.0 0] [measure::in_window 1.0 1] \
        [measure::in_window 3.0 0] [measure::in_window 3.0 1] \
        [measure::in_window 0.5 1] [measure::in_window 1.0 1.0]
} -result {0 1 1 0 0 1}

test window-setting-garbled {a setting other than 0 or 1 fails} -body {
    measure::in_window 1.0 0.5
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test bias-setting {the bias file gives the setting the run was made in} -body {
    set path [file join [makeDirectory bias] bias.txt]
    set handle [open $path w]
    puts $handle " 0 1.25 1.15 1.0"
    close $handle
    measure::bias $path
} -result {1.25 1.15 1}

test bias-no-setting {a bias file without its setting column fails} -body {
    set path [file join [makeDirectory bias_short] bias.txt]
    set handle [open $path w]
    puts $handle " 0 1.25 1.15"
    close $handle
    measure::bias $path
} -returnCodes error -match glob -result {*}

test p1db-window-low-power {1.2 mA is a figure in low power and none at full power} -body {
    set gains " -40 18\n -24 18\n -20 18\n -17 18\n -14 16\n"
    lassign [run_post p1db.tcl [list levels.txt " 0 5\n" bias.txt " 0 1.2 1.1 1\n" gains.txt $gains]] code_low low
    lassign [run_post p1db.tcl [list levels.txt " 0 5\n" bias.txt " 0 1.2 1.1 0\n" gains.txt $gains]] code_full full
    list $code_low [string match "*icp1db_dbm*" $low] $code_full [string match "*icp1db_dbm*" $full]
} -result {0 1 0 0}

test ratio-db {a load twice the other is 6.02 dB up, the other way down} -body {
    list [near [measure::ratio_db 200 100] 6.0206 1e-3] [near [measure::ratio_db 100 200] -6.0206 1e-3]
} -result {1 1}

test ratio-db-negative {a negative or zero magnitude fails} -body {
    measure::ratio_db 0 100
} -returnCodes error -match glob -result {*must be positive*}

test run-in-window {a run judged in its own setting's window, with a note when outside} -body {
    list [measure::run_in_window 1 1.2 1] [measure::run_in_window 2 1.2 0]
} -output "note: run 2 ends at 1.2 mA, outside the bias window of setting 0\n" -result {1 0}

cleanupTests
