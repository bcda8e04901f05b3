# Largest settle time of the start-up runs, from the startup deck's
# ramps.txt (run, ramp end in s) and settle_RUN.txt (time in s, idd in mA)

source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set ramps [measure::runs [file join $directory ramps.txt] 3]
    set times {}
    set settled 1
    foreach row $ramps {
        lassign $row run ramp_end
        set rows [measure::table [file join $directory settle_[expr {int($run)}].txt] 2]
        set final [lindex $rows end 1]
        if {![measure::in_window $final]} {
            puts [format "note: run %d ends at %.4g mA, outside the bias window" [expr {int($run)}] $final]
            set settled 0
        }
        lappend times [measure::settle $rows $ramp_end]
    }
    if {$settled} {
        measure::figure settle_us [expr {1e6 * [measure::highest $times]}]
    }
}
