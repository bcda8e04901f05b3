# Edwards-Sinsky mu from the stability deck: lowest over the whole sweep,
# lowest over 0.5 to 6 GHz, and at 2.4 GHz

source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    lassign [measure::bias [file join $directory bias.txt]] idd id_m1 lp
    set rows [measure::table [file join $directory sparameters.txt] 9]
    set mu [measure::mu_lowest $rows]

    # over 0.1 to 20 GHz the lowest is the asymptote 1/|S22| of the DC-blocked port
    set mu_band [measure::mu_lowest [measure::between $rows 0.5e9 6e9]]
    set band [measure::table [file join $directory sparameters_2g4.txt] 9]
    if {[llength $band] != 1} {
        error "sparameters_2g4.txt: [llength $band] rows, expected 1"
    }
    set mu_2g4 [measure::mu_lowest $band]
    if {[measure::in_window $idd $lp]} {
        measure::figure mu_min $mu
        measure::figure mu_min_band $mu_band
        measure::figure mu_2g4 $mu_2g4
    }
}
