# Input 1 dB compression from the p1db deck's gains.txt (level dBm, gain dB)

source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    lassign [measure::bias [file join $directory bias.txt]] idd id_m1 lp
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
    set result [measure::p1db $levels $gains 5]
    if {[llength $result] == 0} {
        puts "note: a level is missing, so no compression point"
        return
    }
    lassign $result kind value
    if {$kind eq "lower_bound"} {
        puts "note: no level fell 1 dB below the reference; icp1db_dbm is the top level, a lower bound"
    }
    measure::figure icp1db_dbm $value
}
