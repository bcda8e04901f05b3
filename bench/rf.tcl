# Cuyvel rf: the mixer port from its own transient, then gain, match and
# noise of the amplifier into that port (command bench, cell lna_core)

set bench [file dirname [file normalize [info script]]]
source [file join $bench lib measure.tcl]
source [file join $bench lib deck.tcl]

measure::main {
    set directory $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)

    # mixer port alone
    set port [deck::mixer_port $directory $header]
    set resistance [dict get $port mixer_r]
    set capacitance [dict get $port mixer_c]

    # amplifier into the port's R and C
    set lna [deck::run lna $directory \
        [list $header $env(SIGNOFF_NETLIST) [file join $bench rf_lna.sp]] \
        [dict create mixer_r $resistance mixer_c $capacitance]]
    deck::require lna $lna {idd_ma id_m1_ma gain_db gain_top_db nf_db load_re_ohm line_offset_mv c_v}
    set idd [dict get $lna idd_ma]
    measure::figure idd_ma $idd
    measure::figure id_m1_ma [dict get $lna id_m1_ma]
    set s11 [measure::s11_highest_db [measure::table [file join $directory s11.txt] 3] 2.40e9 2.48e9]

    if {[measure::in_window $idd [deck::setting]]} {
        measure::figure gain_db [dict get $lna gain_db]
        measure::figure gain_top_db [dict get $lna gain_top_db]
        measure::figure nf_db [dict get $lna nf_db]
        measure::figure s11_db $s11
        measure::figure mixer_r_ohm $resistance
        measure::figure mixer_c_ff [dict get $port mixer_c_ff]
        measure::figure load_re_ohm [dict get $lna load_re_ohm]
        deck::require lna $lna {c_node_ff}
        measure::figure c_node_ff [dict get $lna c_node_ff]
        measure::figure c_v [dict get $lna c_v]
        measure::figure line_offset_mv [dict get $lna line_offset_mv]
        # low gain: the step against high gain at the same operating point
        if {[deck::gain] == 1} {
            deck::require lna $lna {gain_high_db step_db c_node_high_ff}
            measure::figure gain_high_db [dict get $lna gain_high_db]
            measure::figure step_db [dict get $lna step_db]
            measure::figure c_node_high_ff [dict get $lna c_node_high_ff]
        }
    }

    # low power: the current and the load at d against the full-power setting's
    if {[deck::setting] == 1} {
        # in a folder of its own, so that its s11.txt leaves this run's alone
        set other [file join $directory full_power]
        file mkdir $other
        set full [deck::run lna_full $other \
            [list $header $env(SIGNOFF_NETLIST) [file join $bench rf_lna.sp]] \
            [dict create mixer_r $resistance mixer_c $capacitance lp 0]]
        deck::require lna_full $full {idd_ma load_re_ohm}
        # the current ratio is judged whatever the windows say: a setting that
        # fails to halve the current moves both currents out of their windows
        measure::figure idd_full_ma [dict get $full idd_ma]
        measure::figure idd_ratio [expr {$idd / [dict get $full idd_ma]}]
        if {[measure::in_window $idd 1] && [measure::in_window [dict get $full idd_ma] 0]} {
            measure::figure load_full_re_ohm [dict get $full load_re_ohm]
            measure::figure load_rise_db [measure::ratio_db \
                [dict get $lna load_re_ohm] [dict get $full load_re_ohm]]
        }
    }
}
