# Lowest Edwards-Sinsky mu over the sweep, from the stability deck's sparameters.txt

source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    lassign [measure::bias [file join $directory bias.txt]] idd id_m1
    set mu [measure::mu_lowest [measure::table [file join $directory sparameters.txt] 9]]
    if {[measure::in_window $idd]} {
        measure::figure mu_min $mu
    }
}
