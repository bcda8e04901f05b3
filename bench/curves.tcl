# Cuyvel curves: gain, S11 and NF into the mixer port from 2.0 to 2.9 GHz
# (command bench, cell lna_core), as curves.txt for the datasheet's plots

set bench [file dirname [file normalize [info script]]]
source [file join $bench lib measure.tcl]
source [file join $bench lib deck.tcl]

# Rows of frequency (Hz), gain (dB), S11 (dB) and NF (dB) from the deck's
# ac.txt (frequency, Re and Im of v(rfout) and of S11) and noise.txt
# (frequency, input-referred noise in V/sqrt(Hz) at the 50 ohm source)
proc curves {ac_rows noise_rows} {
    if {[llength $ac_rows] != [llength $noise_rows]} {
        error "[llength $ac_rows] ac points against [llength $noise_rows] noise points"
    }
    set source_noise [expr {4 * 1.380649e-23 * 290 * 50}]
    set rows {}
    foreach ac $ac_rows noise $noise_rows {
        lassign $ac frequency gain_re gain_im s11_re s11_im
        lassign $noise noise_frequency density
        if {abs($frequency - $noise_frequency) > 1e-6 * $frequency} {
            error "ac point at $frequency Hz against noise point at $noise_frequency Hz"
        }
        if {$density <= 0} {
            error "input noise $density at $frequency Hz"
        }
        set nf [expr {10 * log10($density * $density / $source_noise)}]
        lappend rows [list $frequency [measure::db20 $gain_re $gain_im] \
            [measure::db20 $s11_re $s11_im] $nf]
    }
    return $rows
}

# Value of column at the row nearest to frequency (Hz)
proc at {rows frequency column} {
    set best {}
    foreach row $rows {
        set distance [expr {abs([lindex $row 0] - $frequency)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set value [lindex $row $column]
        }
    }
    return $value
}

measure::main {
    set directory $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)

    # mixer port alone, exactly as the rf bench takes it
    set port [deck::mixer_port $directory $header]
    set resistance [dict get $port mixer_r]
    set capacitance [dict get $port mixer_c]

    # amplifier into the port's R and C
    set lna [deck::run lna $directory \
        [list $header $env(SIGNOFF_NETLIST) [file join $bench curves_lna.sp]] \
        [dict create mixer_r $resistance mixer_c $capacitance]]
    deck::require lna $lna {idd_ma id_m1_ma}
    set idd [dict get $lna idd_ma]
    measure::figure idd_ma $idd
    measure::figure id_m1_ma [dict get $lna id_m1_ma]
    if {![measure::in_window $idd [deck::setting]]} {
        error "supply current $idd mA is outside the bias window"
    }

    set rows [curves [measure::table [file join $directory ac.txt] 5] \
        [measure::table [file join $directory noise.txt] 2]]
    set handle [open [file join $directory curves.txt] w]
    puts $handle "# frequency_hz gain_db s11_db nf_db"
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.6g $value}] " "]
    }
    close $handle

    # spot figures, to compare with the rf bench at the same corner
    measure::figure gain_db [at $rows 2.4e9 1]
    measure::figure nf_db [at $rows 2.4e9 3]
    set band [measure::between $rows 2.40e9 2.48e9]
    measure::figure s11_db [measure::highest [lmap row $band {lindex $row 2}]]
    set peak [lindex [lsort -real -decreasing -index 1 $rows] 0]
    measure::figure gain_peak_db [lindex $peak 1]
    measure::figure gain_peak_ghz [expr {[lindex $peak 0] / 1e9}]
    measure::figure mixer_r_ohm $resistance
    measure::figure mixer_c_ff [dict get $port mixer_c_ff]
}
