# Cuyvel model: fits model/lna.va to the transistors at the corner, runs it
# with the rf bench's source and load, and compares (command bench, cell lna_top)
#
# Every run fits and compares in the setting (lp) and gain (att) that signoff
# gives it: with att high (low gain) every parameter comes from the low-gain
# runs, g1 from the core alone in low gain, where only M2's 8 fingers with
# their drains on d carry M1's current into d. The model has no gain input of its own; its
# parameters carry the gain, as they carry the setting.

set bench [file dirname [file normalize [info script]]]
set root [file dirname $bench]
source [file join $bench lib measure.tcl]
source [file join $bench lib deck.tcl]
source [file join $root model fit.tcl]
source [file join $root model volterra.tcl]
set volterra::bench $bench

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

# The source path of lna (the strap and Ls, from s to vss) copied from
# ip/lna.sp into a subcircuit core_source of its own, so that the core's block
# run carries the values lna has today
proc source_path {lna path} {
    set handle [open $lna r]
    set text [read $handle]
    close $handle
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $words 0]]} {
            set inside [expr {[lindex $words 1] eq "lna"}]
        } elseif {$inside && [lindex $words 0] in {lstrap xls}} {
            dict set found [lindex $words 0] $line
        }
    }
    foreach name {lstrap xls} {
        if {![dict exists $found $name]} {
            error "$lna: no $name in lna"
        }
    }
    set handle [open $path w]
    puts $handle ".subckt core_source s vss"
    puts $handle [dict get $found lstrap]
    puts $handle [dict get $found xls]
    puts $handle ".ends core_source"
    close $handle
}

# Node voltages of a deck's operating point, as volterra::swept_elements takes them
proc operating_point {figures} {
    dict create g [dict get $figures gate_v] s [dict get $figures source_v] \
        c [dict get $figures cascode_source_v] vcas [dict get $figures cascode_gate_v] \
        d [dict get $figures drain_v] vss 0.0
}

measure::main {
    set directory $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set frequency 2.4e9

    # mixer port and the transistors' own figures, as the rf bench takes them
    set port [dict remove [deck::mixer_port $directory $header] mixer_c_ff]
    set lna [deck::run lna $directory [list $header $netlist [file join $bench rf_lna.sp]] $port]
    deck::require lna $lna {idd_ma gain_db nf_db}
    set s11 [measure::s11_highest_db [measure::table [file join $directory s11.txt] 3] 2.40e9 2.48e9]
    set idd [dict get $lna idd_ma]
    measure::figure idd_ma $idd
    if {![measure::in_window $idd [deck::setting]]} {
        return
    }

    # input branch, output network and noise of the amplifier, at two source resistances
    set fit50 [deck::run fit50 $directory [list $header $netlist [file join $bench model_fit.sp]] \
        [dict merge $port {rs 50}]]
    deck::require fit50 $fit50 {noise_v}
    lassign [fit::rlc [measure::table [file join $directory zin.txt] 3]] rin lin cin
    lassign [fit::output_pi [measure::table [file join $directory zout.txt] 9]] rd ld cd cc co
    set fit150 [deck::run fit150 $directory [list $header $netlist [file join $bench model_fit.sp]] \
        [dict merge $port {rs 150}]]
    deck::require fit150 $fit150 {noise_v}
    lassign [fit::noise 50 [dict get $fit50 noise_v] 150 [dict get $fit150 noise_v]] en in

    # the drawn core alone: current gain with the drain at AC ground, and its
    # own third order by Volterra series about the block's operating point
    set source [file join $directory core_source.sp]
    source_path [file join $root ip lna.sp] $source
    set core [deck::run core $directory [list $header $netlist $source [file join $bench model_core.sp]]]
    deck::require core $core {id_m1_ma gate_v source_v cascode_source_v cascode_gate_v drain_v
        beta_re beta_im zgs_re zgs_im}
    lassign [fit::transconductance [dict get $core beta_re] [dict get $core beta_im] $frequency $cin] \
        g1 departure
    set elements [volterra::swept_elements $directory $header $netlist [operating_point $core] core_]
    set block [volterra::analyse [volterra::read_network [file join $directory core_network.txt]] $elements out]
    set block_product [fit::larger_product [dict get $block products {2 -1}] [dict get $block products {-1 2}]]
    set g3_core [fit::cubic $g1 [dict get $block fundamental] $block_product \
        [expr {1.0 / (2 * $fit::pi * $frequency * $cin)}]]

    # low gain: the same core in high gain at the same corner and setting, for
    # the step that the current split alone makes (the low-gain g1 against the
    # high-gain one); run after the block's network above has been read, since
    # it writes the same core_network.txt
    if {[deck::gain] == 1} {
        set core_high [deck::run core_high $directory \
            [list $header $netlist $source [file join $bench model_core.sp]] [dict create att 0]]
        deck::require core_high $core_high {id_m1_ma beta_re beta_im}
        set beta_high [list [dict get $core_high beta_re] [dict get $core_high beta_im]]
        set core_step [fit::current_step_db $beta_high \
            [list [dict get $core beta_re] [dict get $core beta_im]]]
    }

    # the whole amplifier's third order into the port's R and C, by the same
    # series with M1 and M2 swept about lna's own operating point
    set run [deck::run network $directory [list $header $netlist [file join $bench iip3_network.sp]] $port]
    deck::require network $run {gate_v source_v cascode_source_v cascode_gate_v drain_v}
    set elements [volterra::swept_elements $directory $header $netlist [operating_point $run] lna_]
    set whole [volterra::analyse [volterra::read_network [file join $directory network.txt]] $elements out]
    set whole_product [fit::larger_product [dict get $whole products {2 -1}] [dict get $whole products {-1 2}]]

    # compiled model
    set osdi [file join $directory lna.osdi]
    if {[catch {exec openvaf [file join $root model lna.va] -o $osdi 2>@1} message]} {
        error "openvaf: $message"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }

    # the model, linear, for the control per volt of source; then g3 maps the
    # whole amplifier's intercept onto that control
    set parameters [dict create model_rin $rin model_lin $lin model_cin $cin model_g1 $g1 \
        model_g3 0 model_rd $rd model_ld $ld model_cd $cd model_cc $cc model_co $co \
        model_en $en model_in $in]
    set model [run_model model $directory $header $osdi $port $parameters]
    set transfer [dict get $model transfer]
    set g3 [fit::cubic $g1 [dict get $whole fundamental] $whole_product $transfer]
    dict set parameters model_g3 $g3
    set handle [open [file join $directory parameters.txt] w]
    dict for {key value} $parameters {
        puts $handle [format "%s = %.6g" [string range $key 6 end] $value]
    }
    close $handle

    measure::figure gain_db [dict get $lna gain_db]
    measure::figure nf_db [dict get $lna nf_db]
    measure::figure s11_db $s11
    measure::figure model_gain_db [dict get $model gain_db]
    measure::figure model_nf_db [dict get $model nf_db]
    measure::figure model_s11_db [dict get $model s11_db]
    measure::figure gain_error_db [expr {abs([dict get $model gain_db] - [dict get $lna gain_db])}]
    measure::figure iip3_model_dbm [fit::iip3_dbm $g1 $g3 $transfer]
    measure::figure iip3_core_dbm [fit::iip3_dbm $g1 $g3_core $transfer]
    measure::figure core_id_m1_ma [dict get $core id_m1_ma]
    measure::figure beta [expr {hypot([dict get $core beta_re], [dict get $core beta_im])}]
    measure::figure beta_departure_deg $departure
    measure::figure g3_core $g3_core
    if {[deck::gain] == 1} {
        measure::figure beta_high [expr {hypot([lindex $beta_high 0], [lindex $beta_high 1])}]
        measure::figure core_id_m1_high_ma [dict get $core_high id_m1_ma]
        measure::figure core_step_db $core_step
    }
    dict for {key value} $parameters {
        measure::figure [string range $key 6 end] $value
    }
}
