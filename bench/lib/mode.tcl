# Power-down, wake-up and setting-change figures from the mode deck's files:
#   edges.txt     en runs: run, en's rising edge (s), setting the run ends in
#   lp_edges.txt  lp runs: run, lp's edge (s), setting the run ends in
#   att_edges.txt att runs: run, att's edge (s), gain state the run ends in
#                 (1 low gain)
#   mode_RUN.txt  en and lp runs: time (s), supply current (A), the distances
#                 of g, vcas, bias_n from vss and of bias_p from vdd (V), kick
#                 (V), vh and vv (V)
#                 att runs: time (s), supply current (A), vh, vv, vcas, node c,
#                 g, gr (V)
#   idd_pd_ua     highest over the en runs of the supply current averaged over
#                 the last 5 us before en rises
#   pd_float_mv   highest distance of any of the six nets (with the steering
#                 gate lines vh and vv) from its rail over the same windows
#   wake_us       longest time from en rising until the supply current stays
#                 within 2% of its final value; no figure unless every en run
#                 ends in the bias window of its setting
#   kick_v        highest kick at the end of the en runs
#   lp_settle_us  the same from lp's edge, longer of the two lp runs; no figure
#                 unless both end in the bias window of their final setting
#   att_settle_us longest time from att's edge until each of vh, vv, vcas, node
#                 c, g and gr stays within 2 mV of its final value, over both
#                 att runs; no figure unless both end in the bias window
#   c_change_low_v node c's lowest voltage from att's edge to the end, both runs
#   steer_off_mv  highest |voltage| of the gate line that is off, over the last
#                 0.5 us before att's edge and the last 0.5 us of each att run

source [file join [file dirname [info script]] measure.tcl]

namespace eval mode {
    # power-down window: from 5 us before en rises to 0.1 us before it
    variable window_start 5e-6
    variable window_end 0.1e-6
    # att runs: settling band (V) and the windows where the off line is read (s)
    variable band 2e-3
    variable off_window 0.5e-6
}

# One run of an edges file: its number, edge time, the state it ends in (0 or
# 1) and its mode_RUN.txt rows of the given width
proc mode::run_rows {directory edge columns} {
    lassign $edge run time ends_in
    set run [expr {int($run)}]
    list $run $time [measure::setting $ends_in] \
        [measure::table [file join $directory mode_$run.txt] $columns]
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
        set rows [measure::table [file join $directory mode_$run.txt] 9]
        set from [expr {$en_rise - $mode::window_start}]
        set to [expr {$en_rise - $mode::window_end}]
        lappend currents [measure::average $rows 1 $from $to]
        lappend distances [measure::farthest $rows $from $to {2 3 4 5 7 8}]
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
        lassign [mode::run_rows $directory $edge 9] run lp_edge setting rows
        lappend settings $setting
        if {![measure::run_in_window $run [expr {1e3 * [lindex $rows end 1]}] $setting]} {
            set changed 0
        }
        lappend changes [measure::settle [lmap row $rows {lrange $row 0 1}] $lp_edge]
    }
    if {[lsort $settings] ne {0 1}} {
        error "lp_edges.txt: the lp runs end in settings $settings, expected one in each"
    }
    # att runs, in the setting of the en runs
    set att_edges [measure::runs [file join $directory att_edges.txt] 2 3]
    set setting [measure::setting [lindex $edges 0 2]]
    set settles {}
    set lows {}
    set offs {}
    set states {}
    set steered 1
    foreach edge $att_edges {
        lassign [mode::run_rows $directory $edge 8] run att_edge state rows
        lappend states $state
        if {![measure::run_in_window $run [expr {1e3 * [lindex $rows end 1]}] $setting]} {
            set steered 0
        }
        foreach column {2 3 4 5 6 7} {
            lappend settles [measure::settle_band \
                [lmap row $rows {list [lindex $row 0] [lindex $row $column]}] $att_edge $mode::band]
        }
        lappend lows [measure::lowest_between $rows 5 $att_edge [lindex $rows end 0]]
        # the line off before the edge is vv (column 3) when the run ends in low
        # gain, vh (column 2) when it ends in high gain; after it, the other
        set before [expr {$state == 1 ? 3 : 2}]
        set after [expr {$state == 1 ? 2 : 3}]
        set end [lindex $rows end 0]
        lappend offs [measure::farthest $rows \
            [expr {$att_edge - $mode::off_window}] [expr {$att_edge - 1e-9}] [list $before]]
        lappend offs [measure::farthest $rows [expr {$end - $mode::off_window}] $end [list $after]]
    }
    if {[lsort $states] ne {0 1}} {
        error "att_edges.txt: the att runs end in gain states $states, expected one in each"
    }
    measure::figure steer_off_mv [expr {1e3 * [measure::highest $offs]}]
    measure::figure c_change_low_v [measure::lowest $lows]
    if {$steered} {
        measure::figure att_settle_us [expr {1e6 * [measure::highest $settles]}]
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
