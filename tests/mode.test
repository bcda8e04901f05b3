# The mode bench's reduction: known answers, worst picks both ways, bad inputs

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a post script on a scratch folder holding the given files; returns {code output}
proc run_post {files} {
    set directory [makeDirectory mode_[incr ::post_count]]
    foreach {name text} $files {
        set handle [open [file join $directory $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set code [catch {exec tclsh [file join $::root bench lib mode.tcl] $directory 2>@1} output]
    removeDirectory mode_$::post_count
    list $code $output
}
set post_count 0

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        return none
    }
    return $value
}

# One run: power-down current idd_pd (A) and a net's excursion far (V) on
# column net (2 to 5) up to en_rise; after it the current settles as
# 2.5 mA (1 + 0.5 exp(-(t - en_rise) / tau)). A 10 mA, 1 V spike early in
# power-down (before the window) must not count.
proc run_text {en_rise idd_pd far net tau {final 2.5e-3}} {
    set text ""
    set stop [expr {$en_rise + 20e-6}]
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {$stop * $step / 6000.0}]
        set nets {0 0 0 0}
        if {$time < $en_rise} {
            set current $idd_pd
            lset nets [expr {$net - 2}] $far
            if {$time < 1e-6} {
                set current 10e-3
                set nets {1 1 1 1}
            }
        } else {
            set current [expr {$final * (1 + 0.5 * exp(-($time - $en_rise) / $tau))}]
            set nets {0.7 1.1 0.7 1.1}
        }
        append text "$time $current [join $nets]\n"
    }
    return $text
}

proc files {first second} {
    list edges.txt " 1 10e-6\n 2 20e-6\n" mode_1.txt [run_text 10e-6 {*}$first] \
        mode_2.txt [run_text 20e-6 {*}$second]
}

test mode-known {known current, excursion and settling come back} -body {
    lassign [run_post [files {0.4e-6 0.012 3 1e-7} {0.2e-6 0.001 2 0.3e-6}]] code output
    list $code [near [figure $output idd_pd_ua] 0.4 0.004] [near [figure $output pd_float_mv] 12 0.01] \
        [near [figure $output wake_us] [expr {0.3 * log(25)}] 0.01]
} -result {0 1 1 1}

test mode-worst-both-orders {the worst run is picked whichever comes first} -body {
    lassign [run_post [files {0.4e-6 0.012 3 1e-7} {0.2e-6 0.030 5 0.3e-6}]] code first
    lassign [run_post [files {0.2e-6 0.030 5 0.3e-6} {0.4e-6 0.012 3 1e-7}]] code second
    list [near [figure $first idd_pd_ua] 0.4 0.004] [near [figure $second idd_pd_ua] 0.4 0.004] \
        [near [figure $first pd_float_mv] 30 0.01] [near [figure $second pd_float_mv] 30 0.01] \
        [near [figure $first wake_us] [expr {0.3 * log(25)}] 0.01] \
        [near [figure $second wake_us] [expr {0.3 * log(25)}] 0.01]
} -result {1 1 1 1 1 1}

test mode-sign {a net on the wrong side of its rail counts by its distance} -body {
    lassign [run_post [files {0.1e-6 -0.040 4 1e-7} {0.1e-6 0.005 2 1e-7}]] code output
    near [figure $output pd_float_mv] 40 0.01
} -result 1

test mode-average {a current rising linearly across the window averages at its middle} -body {
    set rows {}
    foreach time {0 1e-6 2.5e-6 7e-6 10e-6} {
        lappend rows [list $time [expr {$time * 1e3}] 0 0 0 0]
    }
    near [measure::average $rows 1 5e-6 9.9e-6] [expr {1e3 * (5e-6 + 9.9e-6) / 2}] 1e-12
} -result 1

test mode-window-uncovered {samples that stop before the window ends fail} -body {
    measure::average {{0 1 0 0 0 0} {5e-6 1 0 0 0 0}} 1 5e-6 9.9e-6
} -returnCodes error -match glob -result {samples cover*}

test mode-dead-run {no wake figure when a run ends outside the bias window} -body {
    lassign [run_post [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7 0.1e-3}]] code output
    list $code [figure $output wake_us] [string match "*note: run 2 ends*" $output]
} -result {0 none 1}

test mode-missing {a missing run file fails} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    lindex [run_post [lrange $all 0 3]] 0
} -result 1

test mode-garbled {a garbled line fails} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    lset all 5 "[lindex $all 5]1e-5 nan 0 0 0 0\n"
    lindex [run_post $all] 0
} -result 1

test mode-columns {a run with a column missing fails} -body {
    lindex [run_post [list edges.txt " 1 10e-6\n 2 20e-6\n" mode_1.txt "0 0 0 0 0\n" \
        mode_2.txt "0 0 0 0 0\n"]] 0
} -result 1

test mode-one-edge {an edges file with one run fails} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    lset all 1 " 1 10e-6\n"
    lindex [run_post $all] 0
} -result 1

cleanupTests
