# Start-up figures from the startup deck's files:
#   ramps.txt       run, ramp end (s), setting the run ends in (0 or 1)
#   settle_RUN.txt  time (s), supply current (mA), kick (V)
#   sweep.txt       one row: scale, run 1's last supply and M1 current (mA),
#                   the supply sweep's first supply current (mA), supply
#                   sensitivity, feed PMOS V_DS at vdd and at 0.9 vdd (V),
#                   the cascode gate line feed's (xmpcas) V_DS at 0.9 vdd (V)
#   settle_us       longest time from a ramp's end until the supply current
#                   stays within 2% of its final value; no figure unless every
#                   run ends in the bias window of its setting
#   kick_v_RUN      kick at each run's end
#   idd_ma, id_m1_ma  run 1's last point; idd_sweep_ma the sweep's first
#   supply_sensitivity, feed_vds_v, feed_vds_low_v, cas_feed_vds_low_v  only where the sweep
#                   starts within 1% of run 1's end, and run 1 ends in its window

source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set ramps [measure::runs [file join $directory ramps.txt] 3 3]
    set times {}
    set settled 1
    set windows {}
    foreach row $ramps {
        lassign $row run ramp_end ends_in
        set run [expr {int($run)}]
        set setting [measure::setting $ends_in]
        set rows [measure::table [file join $directory settle_$run.txt] 3]
        lassign [lindex $rows end] time final kick
        measure::figure kick_v_$run $kick
        set inside [measure::run_in_window $run $final $setting]
        dict set windows $run $inside
        if {!$inside} {
            set settled 0
        }
        lappend times [measure::settle $rows $ramp_end]
    }
    if {$settled} {
        measure::figure settle_us [expr {1e6 * [measure::highest $times]}]
    }

    set sweep [measure::table [file join $directory sweep.txt] 8]
    if {[llength $sweep] != 1} {
        error "sweep.txt: [llength $sweep] rows, expected 1"
    }
    lassign [lindex $sweep 0] scale idd id_m1 idd_sweep sensitivity vds vds_low cas_vds_low
    measure::figure idd_ma $idd
    measure::figure id_m1_ma $id_m1
    measure::figure idd_sweep_ma $idd_sweep
    if {![dict exists $windows 1]} {
        error "ramps.txt: no run 1"
    }
    if {![measure::agree $idd $idd_sweep]} {
        puts [format "note: the supply sweep starts at %.4g mA, run 1 ends at %.4g mA (more than 1%% apart): no supply sensitivity or feed V_DS" \
            $idd_sweep $idd]
    } elseif {[dict get $windows 1]} {
        measure::figure supply_sensitivity $sensitivity
        measure::figure feed_vds_v $vds
        measure::figure feed_vds_low_v $vds_low
        measure::figure cas_feed_vds_low_v $cas_vds_low
    }
}
