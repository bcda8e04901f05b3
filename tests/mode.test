# The mode bench's reduction: known answers, worst picks both ways, windows by
# setting, bad inputs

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

# One en run: power-down current idd_pd (A) and a net's excursion far (V) on
# column net (2 to 5, or 7 and 8 for vh and vv) up to en_rise; after it the
# current settles as final (1 + 0.5 exp(-(t - en_rise) / tau)), 2.5 mA unless
# given, and kick (V, column 6) sits at kick. A 10 mA, 1 V spike early in
# power-down (before the window) must not count.
proc run_text {en_rise idd_pd far net tau {final 2.5e-3} {kick 0.03}} {
    set text ""
    set stop [expr {$en_rise + 20e-6}]
    set position [lsearch {2 3 4 5 7 8} $net]
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {$stop * $step / 6000.0}]
        set nets {0 0 0 0 0 0}
        if {$time < $en_rise} {
            set current $idd_pd
            lset nets $position $far
            if {$time < 1e-6} {
                set current 10e-3
                set nets {1 1 1 1 1 1}
            }
        } else {
            set current [expr {$final * (1 + 0.5 * exp(-($time - $en_rise) / $tau))}]
            set nets {0.7 1.1 0.7 1.1 1.1 0}
        }
        append text "$time $current [join [lrange $nets 0 3]] $kick [join [lrange $nets 4 5]]\n"
    }
    return $text
}

# One lp run: the current sits at from (A) until lp's edge at 4.1 us, then
# moves to final as final + (from - final) exp(-(t - 4.1 us) / tau), which
# stays within 2% of final after tau ln(|from - final| / (0.02 final))
proc lp_text {from final tau} {
    set text ""
    for {set step 0} {$step <= 9000} {incr step} {
        set time [expr {9e-6 * $step / 9000.0}]
        set current $from
        if {$time >= 4.1e-6} {
            set current [expr {$final + ($from - $final) * exp(-($time - 4.1e-6) / $tau)}]
        }
        append text "$time $current 0.7 1.1 0.7 1.1 0.1 1.1 0\n"
    }
    return $text
}

# One att run, ending in gain state ends_in (1 low gain): the line that goes on
# rises from 0 to 1.17 V and the one that goes off falls from 1.17 V to off
# (V), both as exp(-(t - 4.1 us) / tau); node c dips by dip (V) at the edge
# and returns to 0.29 V with the same tau; before the edge the off line sits
# at off; vcas, g and gr stay; the current is current (A). Columns: time,
# current, vh, vv, vcas, c, g, gr.
proc att_text {ends_in tau {off 0} {dip 0.1} {current 2.5e-3}} {
    set text ""
    for {set step 0} {$step <= 7000} {incr step} {
        set time [expr {7e-6 * $step / 7000.0}]
        set on 1.17
        set gone $off
        set c 0.29
        if {$time >= 4.1e-6} {
            set decay [expr {exp(-($time - 4.1e-6) / $tau)}]
            set on [expr {$off + (1.17 - $off) * $decay}]
            set gone [expr {1.17 * (1 - $decay)}]
            set c [expr {0.29 - $dip * $decay}]
        }
        # before the edge the line that ends on is the one that is off
        if {$ends_in == 1} {
            set vh $on
            set vv $gone
        } else {
            set vh $gone
            set vv $on
        }
        if {$time < 4.1e-6} {
            if {$ends_in == 1} {
                set vh 1.17
                set vv $off
            } else {
                set vh $off
                set vv 1.17
            }
        }
        append text "$time $current $vh $vv 1.17 $c 0.78 0.78\n"
    }
    return $text
}

# en runs first and second (run_text's arguments), in setting setting; lp
# runs rise (2.5 to 1.25 mA, into setting 1) and fall (1.25 to 2.5 mA, into
# setting 0), each {from final tau}; att runs to low gain and back to high
# gain (att_text's arguments after ends_in)
proc files {first second {setting 0} {rise {2.5e-3 1.25e-3 0.1e-6}} {fall {1.25e-3 2.5e-3 0.2e-6}}
            {to_low {50e-9}} {to_high {50e-9}}} {
    list edges.txt " 1 10e-6 $setting\n 2 20e-6 $setting\n" \
        lp_edges.txt " 3 4.1e-6 1\n 4 4.1e-6 0\n" \
        mode_1.txt [run_text 10e-6 {*}$first] mode_2.txt [run_text 20e-6 {*}$second] \
        mode_3.txt [lp_text {*}$rise] mode_4.txt [lp_text {*}$fall] \
        att_edges.txt " 5 4.1e-6 1\n 6 4.1e-6 0\n" \
        mode_5.txt [att_text 1 {*}$to_low] mode_6.txt [att_text 0 {*}$to_high]
}

# the value of name in a list of files
proc file_text {files name} {
    lindex $files [expr {[lsearch $files $name] + 1}]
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

test mode-kick {kick_v is the higher kick at the end of the en runs, in either order} -body {
    lassign [run_post [files {0.1e-6 0.001 2 1e-7 2.5e-3 0.03} {0.1e-6 0.001 2 1e-7 2.5e-3 0.9}]] code first
    lassign [run_post [files {0.1e-6 0.001 2 1e-7 2.5e-3 0.9} {0.1e-6 0.001 2 1e-7 2.5e-3 0.03}]] code second
    list [figure $first kick_v] [figure $second kick_v]
} -result {0.9 0.9}

test mode-lp-known {lp settling: 0.1 us ln 50 rising, 0.2 us ln 25 falling, the longer} -body {
    lassign [run_post [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]] code output
    list $code [near [figure $output lp_settle_us] [expr {0.2 * log(25)}] 0.005] \
        [string match "*note:*" $output]
} -result {0 1 0}

test mode-lp-both-orders {the slower lp run is picked whichever it is} -body {
    set en {0.1e-6 0.001 2 1e-7}
    lassign [run_post [files $en $en 0 {2.5e-3 1.25e-3 0.4e-6} {1.25e-3 2.5e-3 0.1e-6}]] code rising
    lassign [run_post [files $en $en 0 {2.5e-3 1.25e-3 0.1e-6} {1.25e-3 2.5e-3 0.4e-6}]] code falling
    list [near [figure $rising lp_settle_us] [expr {0.4 * log(50)}] 0.005] \
        [near [figure $falling lp_settle_us] [expr {0.4 * log(25)}] 0.005]
} -result {1 1}

test mode-lp-own-window {an lp run ending at 1.25 mA fails when marked as ending at full power} -body {
    set files [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    lset files 3 " 3 4.1e-6 0\n 4 4.1e-6 1\n"
    lassign [run_post $files] code output
    list $code [figure $output lp_settle_us] [string match "*note: run 3 ends*setting 0*" $output] \
        [near [figure $output wake_us] [expr {0.1 * log(25)}] 0.01]
} -result {0 none 1 1}

test mode-lp-dead {an lp run ending at zero current gives no lp figure, and wake stays} -body {
    set en {0.1e-6 0.001 2 1e-7}
    lassign [run_post [files $en $en 0 {2.5e-3 1e-6 0.1e-6}]] code output
    list $code [figure $output lp_settle_us] [string match "*note: run 3 ends*" $output] \
        [near [figure $output wake_us] [expr {0.1 * log(25)}] 0.01]
} -result {0 none 1 1}

test mode-low-power-wake {en runs in low power ending at 1.2 mA give a wake figure} -body {
    set en {0.1e-6 0.001 2 0.3e-6 1.2e-3}
    lassign [run_post [files $en $en 1]] code low
    lassign [run_post [files $en $en 0]] code full
    list [near [figure $low wake_us] [expr {0.3 * log(25)}] 0.01] [figure $full wake_us] \
        [string match "*note: run 1 ends*setting 0*" $full]
} -result {1 none 1}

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

test mode-dead-run {no wake figure when an en run ends outside the bias window} -body {
    lassign [run_post [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7 0.1e-3}]] code output
    list $code [figure $output wake_us] [string match "*note: run 2 ends*" $output]
} -result {0 none 1}

test mode-missing {a missing run file fails, en or lp} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    set result {}
    foreach name {mode_2.txt mode_4.txt edges.txt lp_edges.txt} {
        set index [lsearch $all $name]
        lappend result [lindex [run_post [lreplace $all $index [expr {$index + 1}]]] 0]
    }
    set result
} -result {1 1 1 1}

test mode-garbled {a garbled line fails, en or lp} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    set result {}
    foreach name {mode_2.txt mode_3.txt} {
        set copy $all
        set index [expr {[lsearch $copy $name] + 1}]
        lset copy $index "[lindex $copy $index]1e-5 nan 0 0 0 0 0 0 0\n"
        lappend result [lindex [run_post $copy] 0]
    }
    set result
} -result {1 1}

test mode-columns {a run without its kick column fails} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    lset all [expr {[lsearch $all mode_4.txt] + 1}] "0 0.0025 0 0 0 0 0 0\n9e-6 0.0025 0 0 0 0 0 0\n"
    lindex [run_post $all] 0
} -result 1

test mode-one-edge {an edges file with one run, or without its setting column, fails} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    set one $all
    lset one 1 " 1 10e-6 0\n"
    set short $all
    lset short 1 " 1 10e-6\n 2 20e-6\n"
    list [lindex [run_post $one] 0] [lindex [run_post $short] 0]
} -result {1 1}

test mode-lp-edges-garbled {lp runs ending in one setting, or in a setting other than 0 or 1, fail} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    set same $all
    lset same 3 " 3 4.1e-6 1\n 4 4.1e-6 1\n"
    set half $all
    lset half 3 " 3 4.1e-6 0.5\n 4 4.1e-6 0\n"
    list [lindex [run_post $same] 0] [lindex [run_post $half] 0]
} -result {1 1}


test mode-vh-float {a steering gate line left up in power-down counts in pd_float} -body {
    lassign [run_post [files {0.1e-6 0.025 8 1e-7} {0.1e-6 0.001 7 1e-7}]] code output
    list $code [near [figure $output pd_float_mv] 25 0.01]
} -result {0 1}

test mode-att-known {att settling: 50 ns ln(1.17 / 2 mV) both ways; node c's dip; lines off at 0} -body {
    set en {0.1e-6 0.001 2 1e-7}
    lassign [run_post [files $en $en]] code output
    list $code [near [figure $output att_settle_us] [expr {0.05 * log(1.17 / 0.002)}] 0.002] \
        [near [figure $output c_change_low_v] 0.19 1e-6] [near [figure $output steer_off_mv] 0 1e-9]
} -result {0 1 1 1}

test mode-att-both-orders {the slower att run is picked whichever it is} -body {
    set en {0.1e-6 0.001 2 1e-7}
    lassign [run_post [files $en $en 0 {2.5e-3 1.25e-3 0.1e-6} {1.25e-3 2.5e-3 0.2e-6} {80e-9} {50e-9}]] code low
    lassign [run_post [files $en $en 0 {2.5e-3 1.25e-3 0.1e-6} {1.25e-3 2.5e-3 0.2e-6} {50e-9} {80e-9}]] code high
    list [near [figure $low att_settle_us] [expr {0.08 * log(1.17 / 0.002)}] 0.002] \
        [near [figure $high att_settle_us] [expr {0.08 * log(1.17 / 0.002)}] 0.002]
} -result {1 1}

test mode-att-dip-both-orders {node c's lowest is the deeper dip, in either run} -body {
    set en {0.1e-6 0.001 2 1e-7}
    lassign [run_post [files $en $en 0 {2.5e-3 1.25e-3 0.1e-6} {1.25e-3 2.5e-3 0.2e-6} {50e-9 0 0.2} {50e-9 0 0.05}]] code low
    lassign [run_post [files $en $en 0 {2.5e-3 1.25e-3 0.1e-6} {1.25e-3 2.5e-3 0.2e-6} {50e-9 0 0.05} {50e-9 0 0.2}]] code high
    list [near [figure $low c_change_low_v] 0.09 1e-6] [near [figure $high c_change_low_v] 0.09 1e-6]
} -result {1 1}

test mode-att-off-line {the off line's highest level, in either run, in mV} -body {
    set en {0.1e-6 0.001 2 1e-7}
    lassign [run_post [files $en $en 0 {2.5e-3 1.25e-3 0.1e-6} {1.25e-3 2.5e-3 0.2e-6} {50e-9 0.006} {50e-9}]] code low
    lassign [run_post [files $en $en 0 {2.5e-3 1.25e-3 0.1e-6} {1.25e-3 2.5e-3 0.2e-6} {50e-9} {50e-9 0.006}]] code high
    list [near [figure $low steer_off_mv] 6 1e-6] [near [figure $high steer_off_mv] 6 1e-6]
} -result {1 1}

test mode-att-wrong-phase {lines on the wrong phase of att: the off group's gate reads about 1.1 V} -body {
    set en {0.1e-6 0.001 2 1e-7}
    lassign [run_post [files $en $en 0 {2.5e-3 1.25e-3 0.1e-6} {1.25e-3 2.5e-3 0.2e-6} {50e-9 1.1} {50e-9 1.1}]] code output
    list $code [near [figure $output steer_off_mv] 1100 1e-6]
} -result {0 1}

test mode-att-dead {an att run ending outside the bias window gives no att_settle figure} -body {
    set en {0.1e-6 0.001 2 1e-7}
    lassign [run_post [files $en $en 0 {2.5e-3 1.25e-3 0.1e-6} {1.25e-3 2.5e-3 0.2e-6} {50e-9 0 0.1 0.1e-3} {50e-9}]] code output
    list $code [figure $output att_settle_us] [string match "*note: run 5 ends*" $output]
} -result {0 none 1}

test mode-att-missing {a missing att file fails} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    set result {}
    foreach name {att_edges.txt mode_5.txt mode_6.txt} {
        set index [lsearch $all $name]
        lappend result [lindex [run_post [lreplace $all $index [expr {$index + 1}]]] 0]
    }
    set result
} -result {1 1 1}

test mode-att-states {att runs that both end in one gain state fail} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    lset all [expr {[lsearch $all att_edges.txt] + 1}] " 5 4.1e-6 1\n 6 4.1e-6 1\n"
    lindex [run_post $all] 0
} -result 1

test mode-att-garbled {a garbled att run line fails} -body {
    set all [files {0.1e-6 0.001 2 1e-7} {0.1e-6 0.001 2 1e-7}]
    set index [expr {[lsearch $all mode_6.txt] + 1}]
    lset all $index "[lindex $all $index]7e-6 0.0025 nan 0 0 0 0 0\n"
    lindex [run_post $all] 0
} -result 1

test settle-band-known {an exponential from 1 V settles within 2 mV after tau ln 500} -body {
    set rows {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {2e-6 * $step / 4000.0}]
        lappend rows [list $time [expr {exp(-$time / 1e-7)}]]
    }
    near [measure::settle_band $rows 0 2e-3] [expr {1e-7 * log(500)}] 2e-9
} -result 1

test settle-band-bad {a band that is not a positive number fails} -body {
    measure::settle_band {{0 1} {1 0}} 0 -1
} -returnCodes error -match glob -result {band*}

cleanupTests
