# The startup bench's reduction: known answers, worst picks both ways, the
# sweep's agreement with run 1's end, bad inputs

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a post script on a scratch folder holding the given files; returns {code output}
proc run_post {files} {
    set directory [makeDirectory startup_[incr ::post_count]]
    foreach {name text} $files {
        set handle [open [file join $directory $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set code [catch {exec tclsh [file join $::root bench lib startup.tcl] $directory 2>@1} output]
    removeDirectory startup_$::post_count
    list $code $output
}
set post_count 0

proc figure {output name} {
    if {![regexp "(?:^|\n)$name = (\\S+)" $output -> value]} {
        return none
    }
    return $value
}

# One run: zero before ramp_end, then final (1 + 0.5 exp(-(t - ramp_end) / tau))
# mA, which settles within 2% after tau ln 25; kick (V) throughout
proc settle_text {ramp_end tau final kick} {
    set text ""
    set stop [expr {$ramp_end + 30e-6}]
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$stop * $step / 4000.0}]
        set current 0.0
        if {$time >= $ramp_end} {
            set current [expr {$final * (1 + 0.5 * exp(-($time - $ramp_end) / $tau))}]
        }
        append text "$time $current $kick\n"
    }
    return $text
}

# runs: ramp_end tau final kick setting, a run each; sweep: run 1's supply
# and M1 current, the sweep's first supply current, S, V_DS, V_DS low, the
# cascode gate line feed's V_DS low
proc files {runs {sweep {2.5 2.3 2.5 0.05 0.5 0.4 0.3}}} {
    set ramps ""
    set files {}
    set index 0
    foreach run $runs {
        lassign $run ramp_end tau final kick setting
        incr index
        append ramps "$index $ramp_end $setting\n"
        lappend files settle_$index.txt [settle_text $ramp_end $tau $final $kick]
    }
    list ramps.txt $ramps {*}$files sweep.txt " 0 [join $sweep]\n"
}

set three {{1e-6 1e-6 2.5 0.03 0} {100e-6 0.5e-6 2.5 0.04 0} {0 0.2e-6 2.5 0.05 0}}

test startup-known {settling, kicks and the sweep's figures come back} -body {
    lassign [run_post [files $three]] code output
    list $code [near [figure $output settle_us] [expr {log(25)}] 0.02] \
        [figure $output kick_v_1] [figure $output kick_v_2] [figure $output kick_v_3] \
        [figure $output idd_ma] [figure $output id_m1_ma] [figure $output idd_sweep_ma] \
        [figure $output supply_sensitivity] [figure $output feed_vds_v] [figure $output feed_vds_low_v] \
        [figure $output cas_feed_vds_low_v]
} -result {0 1 0.03 0.04 0.05 2.5 2.3 2.5 0.05 0.5 0.4 0.3}

test startup-largest {the largest of three runs, in either order} -body {
    set runs {{1e-6 2e-6 2.5 0 0} {100e-6 0.5e-6 2.5 0 0} {0 0.2e-6 2.5 0 0}}
    set first [lindex [run_post [files $runs]] 1]
    set second [lindex [run_post [files [lreverse $runs]]] 1]
    list [near [figure $first settle_us] [expr {2 * log(25)}] 0.02] \
        [near [figure $second settle_us] [expr {2 * log(25)}] 0.02]
} -result {1 1}

test startup-window {no settle figure when a run ends outside its window} -body {
    set files [files $three]
    set index [expr {[lsearch $files settle_3.txt] + 1}]
    lset files $index " 0 0.0 1.8\n 1e-6 0.001 1.8\n 3e-5 0.001 1.8\n"
    lassign [run_post $files] code output
    list $code [figure $output settle_us] [string match "*note: run 3 ends*" $output] \
        [figure $output kick_v_3]
} -result {0 none 1 1.8}

test startup-low-power {1.2 mA settles in low power and is outside the window at full power} -body {
    set low {{1e-6 1e-6 1.2 0.1 1} {100e-6 0.5e-6 1.2 0.1 1} {0 0.2e-6 1.2 0.1 1}}
    set sweep {1.2 1.1 1.2 0.05 0.6 0.45 0.35}
    lassign [run_post [files $low $sweep]] code_low output_low
    lassign [run_post [files [lmap run $low {lreplace $run 4 4 0}] $sweep]] code_full output_full
    list $code_low [near [figure $output_low settle_us] [expr {log(25)}] 0.02] \
        [figure $output_low supply_sensitivity] \
        $code_full [figure $output_full settle_us] [figure $output_full supply_sensitivity] \
        [string match "*note: run 1 ends*setting 0*" $output_full]
} -result {0 1 0.05 0 none none 1}

test startup-sweep-agrees {a sweep 0.8% off run 1's end gives the sweep's figures} -body {
    lassign [run_post [files $three {2.5 2.3 2.52 0.07 0.3 0.21 0.25}]] code output
    list $code [figure $output idd_ma] [figure $output idd_sweep_ma] \
        [figure $output supply_sensitivity] [figure $output feed_vds_low_v] \
        [figure $output cas_feed_vds_low_v] [string match "*note:*" $output]
} -result {0 2.5 2.52 0.07 0.21 0.25 0}

test startup-sweep-apart {a sweep 1.2% off, above or below, gives a note and no sweep figures} -body {
    set result {}
    foreach sweep_idd {2.53 2.47} {
        lassign [run_post [files $three [list 2.5 2.3 $sweep_idd 0.07 0.3 0.21 0.25]]] code output
        lappend result $code [figure $output idd_ma] [figure $output idd_sweep_ma] \
            [figure $output supply_sensitivity] [figure $output feed_vds_v] \
            [figure $output feed_vds_low_v] [figure $output cas_feed_vds_low_v] \
            [string match "*note: the supply sweep starts*" $output] \
            [near [figure $output settle_us] [expr {log(25)}] 0.02]
    }
    set result
} -result {0 2.5 2.53 none none none none 1 1 0 2.5 2.47 none none none none 1 1}

test startup-sweep-dead-run {no sweep figures when run 1 ends outside its window} -body {
    set files [files $three {0.001 0.0 0.001 0.5 0.3 0.2 0.25}]
    set index [expr {[lsearch $files settle_1.txt] + 1}]
    lset files $index " 0 0.0 1.8\n 1e-6 0.001 1.8\n 3e-5 0.001 1.8\n"
    lassign [run_post $files] code output
    list $code [figure $output idd_ma] [figure $output supply_sensitivity] [figure $output settle_us]
} -result {0 0.001 none none}

test startup-agree {agreement within 1% of the first current, both ways} -body {
    list [measure::agree 2.5 2.52] [measure::agree 2.52 2.5] [measure::agree 2.5 2.53] \
        [measure::agree 2.5 2.47] [measure::agree 1.0 1.0099] [measure::agree 1.0 0.9899]
} -result {1 1 0 0 1 0}

test startup-missing-sweep {a missing sweep file fails} -body {
    set files [files $three]
    lindex [run_post [lrange $files 0 end-2]] 0
} -result 1

test startup-garbled-sweep {a sweep file with a column missing or a garbled value fails} -body {
    set short [files $three {2.5 2.3 2.5 0.05 0.5 0.4}]
    set garbled [files $three {2.5 2.3 nan 0.05 0.5 0.4 0.3}]
    list [lindex [run_post $short] 0] [lindex [run_post $garbled] 0]
} -result {1 1}

test startup-two-sweep-rows {a sweep file with two rows fails} -body {
    set files [files $three]
    lset files end " 0 2.5 2.3 2.5 0.05 0.5 0.4\n 1 2.5 2.3 2.5 0.05 0.5 0.4\n"
    lindex [run_post $files] 0
} -result 1

test startup-ramps-no-setting {a ramps file without its setting column fails} -body {
    set files [files $three]
    lset files 1 " 1 1e-6\n 2 100e-6\n 3 0\n"
    lindex [run_post $files] 0
} -result 1

test startup-ramps-bad-setting {a setting other than 0 or 1 fails} -body {
    set files [files $three]
    lset files 1 " 1 1e-6 0\n 2 100e-6 0.5\n 3 0 0\n"
    lindex [run_post $files] 0
} -result 1

test startup-missing-run {a missing run file fails} -body {
    set files [files $three]
    set index [lsearch $files settle_2.txt]
    lindex [run_post [lreplace $files $index [expr {$index + 1}]]] 0
} -result 1

test startup-settle-no-kick {a run file without its kick column fails} -body {
    set files [files $three]
    lset files [expr {[lsearch $files settle_2.txt] + 1}] " 0 0.0\n 1e-4 2.5\n 1.3e-4 2.5\n"
    lindex [run_post $files] 0
} -result 1

cleanupTests
