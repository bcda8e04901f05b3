# Power-down and wake-up figures from the mode deck's edges.txt (run, en's
# rising edge in s) and mode_RUN.txt (time in s, supply current in A, then the
# distances of g, vcas, bias_n from vss and of bias_p from vdd in V).
#   idd_pd_ua   highest over the runs of the supply current averaged over the
#               last 5 us before en rises
#   pd_float_mv highest distance of any of the four nets from its rail over
#               the same windows
#   wake_us     longest time from en rising until the supply current stays
#               within 2% of its final value; no figure unless every run ends
#               in the bias window

source [file join [file dirname [info script]] measure.tcl]

namespace eval mode {
    # power-down window: from 5 us before en rises to 0.1 us before it
    variable window_start 5e-6
    variable window_end 0.1e-6
}

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set edges [measure::runs [file join $directory edges.txt] 2]
    set currents {}
    set distances {}
    set wakes {}
    set settled 1
    foreach edge $edges {
        lassign $edge run en_rise
        set run [expr {int($run)}]
        set rows [measure::table [file join $directory mode_$run.txt] 6]
        set from [expr {$en_rise - $mode::window_start}]
        set to [expr {$en_rise - $mode::window_end}]
        lappend currents [measure::average $rows 1 $from $to]
        lappend distances [measure::farthest $rows $from $to]
        set final [expr {1e3 * [lindex $rows end 1]}]
        if {![measure::in_window $final]} {
            puts [format "note: run %d ends at %.4g mA, outside the bias window" $run $final]
            set settled 0
        }
        lappend wakes [measure::settle [lmap row $rows {lrange $row 0 1}] $en_rise]
    }
    measure::figure idd_pd_ua [expr {1e6 * [measure::highest $currents]}]
    measure::figure pd_float_mv [expr {1e3 * [measure::highest $distances]}]
    if {$settled} {
        measure::figure wake_us [expr {1e6 * [measure::highest $wakes]}]
    }
}
