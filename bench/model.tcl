# Cuyvel model: fits model/lna.va to the transistors at the corner, runs it
# with the rf bench's source and load, and compares (command bench, cell lna_core)

set bench [file dirname [file normalize [info script]]]
set root [file dirname $bench]
source [file join $bench lib measure.tcl]
source [file join $bench lib deck.tcl]
source [file join $root model fit.tcl]

# The model between the rf bench's source, pad and port, with these parameters
proc run_model {name directory header osdi port parameters} {
    set handle [open [file join $directory $name.osdi.sp] w]
    puts $handle "* compiled model for $name"
    puts $handle ".control\npre_osdi $osdi\n.endc"
    close $handle
    set values [dict merge $port $parameters]
    set figures [deck::run $name $directory \
        [list [file join $directory $name.osdi.sp] $header [file join $::bench model_run.sp]] $values]
    deck::require $name $figures {gain_db transfer nf_db}
    dict set figures s11_db [measure::s11_highest_db \
        [measure::table [file join $directory s11.txt] 3] 2.40e9 2.48e9]
    return $figures
}

measure::main {
    set directory $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)

    # mixer port and the transistors' own figures, as the rf bench takes them
    set port [dict remove [deck::mixer_port $directory $header] mixer_c_ff]
    set lna [deck::run lna $directory [list $header $netlist [file join $bench rf_lna.sp]] $port]
    deck::require lna $lna {idd_ma gain_db nf_db}
    set s11 [measure::s11_highest_db [measure::table [file join $directory s11.txt] 3] 2.40e9 2.48e9]
    set idd [dict get $lna idd_ma]
    measure::figure idd_ma $idd
    if {![measure::in_window $idd]} {
        return
    }

    # input branch, output and noise of the amplifier alone, at two source resistances
    set fit50 [deck::run fit50 $directory [list $header $netlist [file join $bench model_fit.sp]] \
        [dict merge $port {rs 50}]]
    deck::require fit50 $fit50 {noise_v}
    lassign [fit::rlc [measure::table [file join $directory zin.txt] 3]] rin lin cin
    lassign [fit::parallel_rlc [measure::table [file join $directory yout.txt] 3]] rout lout cout
    set fit150 [deck::run fit150 $directory [list $header $netlist [file join $bench model_fit.sp]] \
        [dict merge $port {rs 150}]]
    deck::require fit150 $fit150 {noise_v}
    lassign [fit::noise 50 [dict get $fit50 noise_v] 150 [dict get $fit150 noise_v]] en in

    # compiled model
    set osdi [file join $directory lna.osdi]
    if {[catch {exec openvaf [file join $root model lna.va] -o $osdi 2>@1} message]} {
        error "openvaf: $message"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }

    # g1 scales the gain: one run at 1 mS, then the g1 that gives the transistors' gain
    set parameters [dict create model_rin $rin model_lin $lin model_cin $cin model_g1 1e-3 \
        model_g3 0 model_rout $rout model_lout $lout model_cout $cout model_en $en model_in $in]
    set unit [run_model unit $directory $header $osdi $port $parameters]
    set g1 [expr {1e-3 * pow(10.0, ([dict get $lna gain_db] - [dict get $unit gain_db]) / 20.0)}]
    dict set parameters model_g1 $g1

    # g3 from the gain at -24 dBm against -40 dBm with the mixer switching
    set tran [deck::run tran $directory [list $header $netlist [file join $bench model_tran.sp]]]
    deck::require tran $tran {gain_small_db gain_large_db}
    set transfer [dict get $unit transfer]
    set amplitude [expr {39.905e-3 * $transfer}]
    set g3 [fit::cubic $g1 [dict get $tran gain_small_db] [dict get $tran gain_large_db] $amplitude]
    dict set parameters model_g3 $g3

    # parameters, then the model itself
    set handle [open [file join $directory parameters.txt] w]
    dict for {key value} $parameters {
        puts $handle [format "%s = %.6g" [string range $key 6 end] $value]
    }
    close $handle
    set model [run_model model $directory $header $osdi $port $parameters]

    measure::figure gain_db [dict get $lna gain_db]
    measure::figure nf_db [dict get $lna nf_db]
    measure::figure s11_db $s11
    measure::figure model_gain_db [dict get $model gain_db]
    measure::figure model_nf_db [dict get $model nf_db]
    measure::figure model_s11_db [dict get $model s11_db]
    measure::figure gain_error_db [expr {abs([dict get $model gain_db] - [dict get $lna gain_db])}]
    measure::figure iip3_model_dbm [fit::iip3_dbm $g1 $g3 $transfer]
    dict for {key value} $parameters {
        measure::figure [string range $key 6 end] $value
    }
}
