# Highest input reflection over the band, from the rf deck's s11.txt

source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    lassign [measure::bias [file join $directory bias.txt]] idd id_m1
    set rows [measure::table [file join $directory s11.txt] 3]
    set s11 [measure::s11_highest_db $rows 2.40e9 2.48e9]
    if {[measure::in_window $idd]} {
        measure::figure s11_db $s11
    }
}
