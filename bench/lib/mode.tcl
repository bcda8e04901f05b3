# Power-down, wake-up and setting-change figures from the mode deck's files:
#   edges.txt     en runs: run, en's rising edge (s), setting the run ends in
#   lp_edges.txt  lp runs: run, lp's edge (s), setting the run ends in
#   mode_RUN.txt  time (s), supply current (A), the distances of g, vcas,
#                 bias_n from vss and of bias_p from vdd (V), kick (V)
#   idd_pd_ua     highest over the en runs of the supply current averaged over
#                 the last 5 us before en rises
#   pd_float_mv   highest distance of any of the four nets from its rail over
#                 the same windows
#   wake_us       longest time from en rising until the supply current stays
#                 within 2% of its final value; no figure unless every en run
#                 ends in the bias window of its setting
#   kick_v        highest kick at the end of the en runs
#   lp_settle_us  the same from lp's edge, longer of the two lp runs; no figure
#                 unless both end in the bias window of their final setting

source [file join [file dirname [info script]] measure.tcl]

namespace eval mode {
    # power-down window: from 5 us before en rises to 0.1 us before it
    variable window_start 5e-6
    variable window_end 0.1e-6
}

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set edges [measure::runs [file join $directory edges.txt] 2 3]
    set lp_edges [measure::runs [file join $directory lp_edges.txt] 2 3]
    set currents {}
    set distances {}
    set wakes {}
    set kicks {}
    set woken 1
    foreach edge $edges {
        lassign $edge run en_rise ends_in
        set run [expr {int($run)}]
        set setting [measure::setting $ends_in]
        set rows [measure::table [file join $directory mode_$run.txt] 7]
        set from [expr {$en_rise - $mode::window_start}]
        set to [expr {$en_rise - $mode::window_end}]
        lappend currents [measure::average $rows 1 $from $to]
        lappend distances [measure::farthest $rows $from $to]
        lappend kicks [lindex $rows end 6]
        if {![measure::run_in_window $run [expr {1e3 * [lindex $rows end 1]}] $setting]} {
            set woken 0
        }
        lappend wakes [measure::settle [lmap row $rows {lrange $row 0 1}] $en_rise]
    }
    set changes {}
    set changed 1
    set settings {}
    foreach edge $lp_edges {
        lassign $edge run lp_edge ends_in
        set run [expr {int($run)}]
        set setting [measure::setting $ends_in]
        lappend settings $setting
        set rows [measure::table [file join $directory mode_$run.txt] 7]
        if {![measure::run_in_window $run [expr {1e3 * [lindex $rows end 1]}] $setting]} {
            set changed 0
        }
        lappend changes [measure::settle [lmap row $rows {lrange $row 0 1}] $lp_edge]
    }
    if {[lsort $settings] ne {0 1}} {
        error "lp_edges.txt: the lp runs end in settings $settings, expected one in each"
    }
    measure::figure idd_pd_ua [expr {1e6 * [measure::highest $currents]}]
    measure::figure pd_float_mv [expr {1e3 * [measure::highest $distances]}]
    measure::figure kick_v [measure::highest $kicks]
    if {$woken} {
        measure::figure wake_us [expr {1e6 * [measure::highest $wakes]}]
    }
    if {$changed} {
        measure::figure lp_settle_us [expr {1e6 * [measure::highest $changes]}]
    }
}
