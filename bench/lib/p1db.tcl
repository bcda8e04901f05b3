# Input 1 dB compression from the p1db deck's files:
#   gains.txt   level (dBm) and gain (dB), a row for each level measured
#   levels.txt  the count of levels the deck ran (5, or 2 in low gain: -40 and -14)
#   bias.txt    the operating point (measure::bias)
# Prints the gain at each level, gain_change_m14_db (the gain at -14 dBm less the
# gain at -40 dBm) and icp1db_dbm; no figure outside the bias window

source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    lassign [measure::bias [file join $directory bias.txt]] idd id_m1 lp
    set planned [measure::table [file join $directory levels.txt] 2]
    if {[llength $planned] != 1} {
        error "levels.txt: [llength $planned] rows, expected 1"
    }
    set count [lindex $planned 0 1]
    if {$count != 5 && $count != 2} {
        error "levels.txt: $count levels, expected 5 or 2"
    }
    set count [expr {int($count)}]
    set levels {}
    set gains {}
    foreach row [measure::table [file join $directory gains.txt] 2] {
        lassign $row level gain
        lappend levels $level
        lappend gains $gain
    }
    if {![measure::in_window $idd $lp]} {
        return
    }
    foreach level $levels gain $gains {
        set name [format "gain_%s%d_db" [expr {$level < 0 ? "m" : "p"}] [expr {abs(round($level))}]]
        measure::figure $name $gain
    }
    set result [measure::p1db $levels $gains $count]
    if {[llength $result] == 0} {
        puts "note: a level is missing, so no compression point"
        return
    }
    if {[lindex $levels 0] != -40 || [lindex $levels end] != -14} {
        error "levels run from [lindex $levels 0] to [lindex $levels end] dBm, not -40 to -14 dBm"
    }
    measure::figure gain_change_m14_db [expr {[lindex $gains end] - [lindex $gains 0]}]
    lassign $result kind value
    if {$kind eq "lower_bound"} {
        puts "note: no level fell 1 dB below the reference; icp1db_dbm is the top level, a lower bound"
    }
    measure::figure icp1db_dbm $value
}
