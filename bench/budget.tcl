# Error budget at tt (make budget): the synthesis model against ngspice at the built sizes,
# on the schematic (bench/budget.sp) and on the extracted lna_top (bench/budget_extracted.tcl),
# at three points: full power (lp 0) first, then low power (lp 1), then low gain (att 1,
# lp 0), where M2's groups steer x of M1's signal current into d (netlist::m2_groups).
# The design point comes from ip/lna.sp, ip/lna_top.sp and ip/lna_core.sp, M1's current, Rsh's
# segments, Cin, Cc and the port from the operating point of the same ngspice run.
# usage, from the project root after make synth-tt extract: tclsh bench/budget.tcl

source synth/design.tcl
source synth/netlist.tcl
source bench/budget_extracted.tcl

# NF within 0.3 dB of ngspice at high gain, 0.5 dB at low gain; Zin within 10 % at all
set limits {nf_db 0.3 nf_low_gain_db 0.5 zin_percent 10.0}
set extracted build/extracted/lna_top.merged.spice
set sweep build/synth/tt/sweep.dat

proc fail {message} {
    puts stderr "budget: $message"
    exit 1
}

# name = number lines of a run's output
proc figures {output required run} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "$run: $line"
        }
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$run: garbled figure '$line'"
            }
            dict set result $name $value
        }
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "$run printed no $name"
        }
    }
    return $result
}

proc run {command} {
    if {[catch {exec {*}$command 2>@1} output]} {
        error "[join $command] failed: $output"
    }
    return $output
}

# NF against ngspice: {difference verdict}
proc nf_verdict {script spice limit} {
    set difference [expr {$script - $spice}]
    list $difference [expr {abs($difference) <= $limit ? "pass" : "miss"}]
}

# Zin against ngspice, the distance between the two over ngspice's |Zin|: {percent verdict}
proc zin_verdict {script_re script_im spice_re spice_im limit} {
    set magnitude [expr {hypot($spice_re, $spice_im)}]
    if {$magnitude == 0.0} {
        error "ngspice's Zin is zero"
    }
    set percent [expr {100.0 * hypot($script_re - $spice_re, $script_im - $spice_im) / $magnitude}]
    list $percent [expr {$percent <= $limit ? "pass" : "miss"}]
}

# The deck's setting from lp's own voltage: lp_v above half the supply is lp high
proc deck_setting {op vdd} {
    if {![dict exists $op lp_v]} {
        error "the deck printed no lp_v"
    }
    expr {[dict get $op lp_v] > 0.5 * $vdd ? 1 : 0}
}

# The deck's gain from att's own voltage: att_v above half the supply is low gain
proc deck_gain {op vdd} {
    if {![dict exists $op att_v]} {
        error "the deck printed no att_v"
    }
    expr {[dict get $op att_v] > 0.5 * $vdd ? 1 : 0}
}

# The model's M2 in a gain state: the width of the groups on (m), the fraction x
# of M1's signal current they put into d, and the width of the group that is off (m)
proc m2_state {point att} {
    switch -- $att {
        0 {
            return [list [expr {[dict get $point m2_w] * 1e-6}] 1.0 [expr {[dict get $point m2v_w] * 1e-6}]]
        }
        1 {
            return [list [expr {[dict get $point m2_w_low] * 1e-6}] [dict get $point steer] \
                [expr {[dict get $point m2h_w] * 1e-6}]]
        }
        default {
            error "gain att is '$att', neither 0 nor 1"
        }
    }
}

# Each device's share of F - 1, model beside ngspice, as {label model ngspice} rows:
# M1; M2's groups into d (M2a, with M2h in high gain), into vdd (M2v in low gain)
# and the group that is off; M2 by the model's mechanisms, through node c and the
# partition; Rsh with its switch, Ld's loss, the gate resistance, Lg's and Ls's
# losses; the rest, which the model does not hold (RB, bias network, pad), is
# ngspice's F - 1 less every row above. "-" where a side has no such term.
proc by_device {result op att} {
    foreach name {m1 m2a m2h m2v rsh ld_loss gate_resistance lg_loss ls_loss f_minus_1} {
        if {![dict exists $op $name]} {
            error "the deck printed no $name"
        }
    }
    set shares [dict get $result shares]
    set groups [dict get $result groups]
    if {$att} {
        set into_d [dict get $op m2a]
        set into_vdd [dict get $op m2v]
        set off [dict get $op m2h]
    } else {
        set into_d [expr {[dict get $op m2a] + [dict get $op m2h]}]
        set into_vdd 0.0
        set off [dict get $op m2v]
    }
    set rows [list \
        [list M1 [expr {[dict get $shares m1_channel] + [dict get $shares m1_gate]}] [dict get $op m1]] \
        [list "M2 into d" [dict get $groups m2a] $into_d] \
        [list "M2 into vdd" [dict get $groups m2v] $into_vdd] \
        [list "M2 off" - $off] \
        [list "M2 through c" [dict get $shares m2] -] \
        [list "M2 partition" [dict get $shares partition] -] \
        [list Rsh [dict get $shares rsh] [dict get $op rsh]] \
        [list "Ld loss" [dict get $shares ld_loss] [dict get $op ld_loss]] \
        [list Rgate [dict get $shares gate_resistance] [dict get $op gate_resistance]] \
        [list "Lg loss" [dict get $shares lg_loss] [dict get $op lg_loss]] \
        [list "Ls loss" [dict get $shares ls_loss] [dict get $op ls_loss]]]
    set held 0.0
    foreach row $rows {
        set value [lindex $row 2]
        if {$value ne "-"} {
            set held [expr {$held + $value}]
        }
    }
    lappend rows [list rest - [expr {[dict get $op f_minus_1] - $held}]]
    lappend rows [list "F - 1" [expr {[dict get $result factor] - 1.0}] [dict get $op f_minus_1]]
    return $rows
}

# A share as printed: three decimals, or "-" where a side has no such term
proc share_text {value} {
    if {$value eq "-"} {
        return -
    }
    format %.3f $value
}

# The load Rsh in a setting (ohm), from the segments' figures of the deck:
# xrsh (rsh_a_ohm) in parallel with xrshlp (rsh_b_ohm) in series with its switch
# (rsh_switch_ms, its conductance) while lp is low, xrsh alone while lp is high
proc load_ohm {lp op} {
    foreach name {rsh_a_ohm rsh_b_ohm rsh_switch_ms} {
        if {![dict exists $op $name]} {
            error "no $name: Rsh's segment is missing"
        }
        if {![string is double -strict [dict get $op $name]]} {
            error "$name is '[dict get $op $name]', no number"
        }
    }
    set a [dict get $op rsh_a_ohm]
    set b [dict get $op rsh_b_ohm]
    if {$a <= 0 || $b <= 0} {
        error "Rsh's segments are $a and $b ohm"
    }
    switch -- $lp {
        0 {
            set g [dict get $op rsh_switch_ms]
            if {$g <= 0} {
                error "the segment's switch conducts [format %g $g] mS while lp is low"
            }
            set branch [expr {$b + 1e3 / $g}]
            return [expr {$a * $branch / ($a + $branch)}]
        }
        1 {
            return [expr {double($a)}]
        }
        default {
            error "setting lp is '$lp', neither 0 nor 1"
        }
    }
}

# script options for one view
proc options_for {point op wiring lp {att 0}} {
    lassign [m2_state $point $att] m2_width steer m2_off_width
    set options [dict merge $design::options [dict create \
        -current [expr {[dict get $op m1_id_ma] * 1e-3}] -length [expr {[dict get $point m1_l] * 1e-6}] \
        -cgs kit -rgate [dict get $point rgate] -lstrap [dict get $point lstrap] \
        -cin [expr {[dict get $op cin_pf] * 1e-12}] \
        -m2_width $m2_width -steer $steer -m2_off_width $m2_off_width \
        -rsh [load_ohm $lp $op] -ld [dict get $point ld] -cc [expr {[dict get $op cc_pf] * 1e-12}] \
        -rport [dict get $op rport_ohm] -ct [expr {[dict get $op ct_pf] * 1e-12}] \
        -cport [expr {[dict get $op cport_ff] * 1e-15}]]]
    design::with_wiring $options $wiring
}

proc model {device options point} {
    design::check $options
    set design [design::point $device $options [expr {[dict get $point m1_w] * 1e-6}] \
        [dict get $point ls] [dict get $point lg]]
    list $design [noise::analyse $design]
}

# The model's gain to d in three factors, as the decks print them with 2 V open
# behind the 50 ohm source: |V_GS| (V), the current into the tank |V_d| / |Z_dd| (A)
# and |Z_dd| (ohm), the tank as M2's drain sees it with the source at rest
proc gain_path {design} {
    set design [noise::complete $design]
    set nodes $noise::nodes
    set matrix [noise::ymatrix $design 1]
    set drive [lrepeat [llength $nodes] {0.0 0.0}]
    lset drive [lsearch -exact $nodes pad] [list [expr {2.0 / [dict get $design rs]}] 0.0]
    foreach node $nodes value [cx::solve $matrix $drive] {
        set v($node) $value
    }
    set d [lsearch -exact $nodes d]
    set zdd [cx::abs [lindex [noise::transfer $matrix $d] $d]]
    set vd [cx::abs $v(d)]
    dict create vgs [cx::abs [cx::sub $v(g) $v(s)]] current [expr {$vd / $zdd}] zdd $zdd vd $vd
}

# dB of a script figure over ngspice's
proc db_over {script spice} {
    expr {20.0 * log10($script / $spice)}
}

proc main {} {
    global limits extracted sweep
    foreach path [list $sweep build/synth/tt/header.spice $extracted bench/budget.sp] {
        if {![file readable $path]} {
            fail "missing $path (make synth-tt extract)"
        }
    }
    set point [netlist::design_point ip/lna.sp ip/lna_top.sp ip/lna_core.sp]
    set device [design::device $sweep]
    # wiring of the drawn nets by the model's roles (netlist::wiring's lna_top names)
    set wiring [netlist::wiring $extracted]

    set required {m1_id_ma m1_gm_ms gain_db rsh_a_ohm rsh_b_ohm rsh_switch_ms lp_v att_v seg_r_ohm seg_c_ff
                  cin_pf cc_pf ct_pf rport_ohm cport_ff nf_db zin_re zin_im gain_d_db vgs_v vd_v zdd_ohm
                  f_minus_1 m1 m2a m2h m2v rsh ld_loss gate_resistance lg_loss ls_loss}
    # the schematic deck at each point, written out beside the extracted one's
    set handle [open bench/budget.sp r]
    set schematic [::read $handle]
    close $handle
    file mkdir build/budget
    set views {}
    foreach {lp att} {0 0 1 0 0 1} {
        set deck bench/budget.sp
        set label ""
        if {$lp || $att} {
            set deck "build/budget/schematic[expr {$lp ? "_lp1" : ""}][expr {$att ? "_att1" : ""}].sp"
            set label [expr {$lp ? " lp=1" : " att=1"}]
            set handle [open $deck w]
            puts -nonewline $handle [budget::gain_deck [budget::setting_deck $schematic $lp] $att]
            close $handle
        }
        dict set views schematic$label [dict create lp $lp att $att run "ngspice -b $deck" \
            op [figures [run [list ngspice -b $deck]] $required "ngspice -b $deck"] wiring {}]
        dict set views extracted$label [dict create lp $lp att $att \
            run "tclsh bench/budget_extracted.tcl $lp $att" \
            op [figures [run [list tclsh bench/budget_extracted.tcl $lp $att]] $required \
                "tclsh bench/budget_extracted.tcl $lp $att"] wiring $wiring]
    }

    puts [format "M2's groups: M2a %d, M2h %d and M2v %d fingers of %g um, L %g um; high gain %g um on into d, low gain %g um on, x = %d / %d = %.4g into d" \
        [expr {int([dict get $point m2a_nf])}] [expr {int([dict get $point m2h_nf])}] \
        [expr {int([dict get $point m2v_nf])}] [expr {[dict get $point m2a_w] / [dict get $point m2a_nf]}] \
        [dict get $point m2_l] [dict get $point m2_w] [dict get $point m2_w_low] \
        [expr {int([dict get $point m2a_nf])}] [expr {int([dict get $point m2_nf_low])}] [dict get $point steer]]
    puts [format "design point: M1 %g um (nf %d, L %g um), M2 %g um (L %g um), Lg %.4g nH, Ls %.4g nH, Lstrap %.3g pH, rgate %g ohm, Ld %.3g nH, Rsh w %g l %g and w %g l %g through a %g/%g um switch (nf %d), Ct %gx%g, Cc %d units %g um2, Cin %d units %g um2" \
        [dict get $point m1_w] [expr {int([dict get $point m1_nf])}] [dict get $point m1_l] \
        [dict get $point m2_w] [dict get $point m2_l] [expr {[dict get $point lg] * 1e9}] \
        [expr {[dict get $point ls] * 1e9}] [expr {[dict get $point lstrap] * 1e12}] [dict get $point rgate] \
        [expr {[dict get $point ld] * 1e9}] [dict get $point rsh_w] [dict get $point rsh_l] \
        [dict get $point rshlp_w] [dict get $point rshlp_l] [dict get $point msh_w] [dict get $point msh_l] \
        [expr {int([dict get $point msh_nf])}] \
        [dict get $point ct_w] [dict get $point ct_l] [expr {int([dict get $point cc_units])}] \
        [dict get $point cc_area] [expr {int([dict get $point cin_units])}] [dict get $point cin_area]]
    puts -nonewline "extracted wiring (F):"
    foreach {a b capacitance} $wiring {
        puts -nonewline [format " %s-%s %.1f f" $a $b [expr {$capacitance * 1e15}]]
    }
    puts ""

    set passed 0
    set total 0
    set misses {}
    set gains {}
    dict for {view setting} $views {
        set op [dict get $setting op]
        set lp [dict get $setting lp]
        set att [dict get $setting att]
        set run [dict get $setting run]
        if {[deck_setting $op 1.8] != $lp} { ;# tt's supply
            error "$run ran with lp at [dict get $op lp_v] V, not in setting lp $lp"
        }
        if {[deck_gain $op 1.8] != $att} {
            error "$run ran with att at [dict get $op att_v] V, not in gain att $att"
        }
        set options [options_for $point $op [dict get $setting wiring] $lp $att]
        lassign [model $device $options $point] design result
        dict set gains $view [list [dict get $result gain_db] [dict get $op gain_db]]
        set load [load_ohm $lp $op]
        if {$lp == 0} {
            set parts [format "xrsh %.2f || (xrshlp %.2f + switch %.2f)" [dict get $op rsh_a_ohm] \
                [dict get $op rsh_b_ohm] [expr {1e3 / [dict get $op rsh_switch_ms]}]]
        } else {
            set parts [format "xrsh %.2f alone; the opened xrshlp still adds %.0f ohm || %.2f fF at d, not in the model" \
                [dict get $op rsh_a_ohm] [dict get $op seg_r_ohm] [dict get $op seg_c_ff]]
        }
        puts [format "%s: %s, lp %d, att %d (x %.4g, M2 on %g um, off %g um, %.1f fF at c), M1 %.4f mA, Rsh %.2f ohm (%s), Cin %.3f pF, Ct %.3f pF, Cc %.3f pF, port %.1f ohm || %.2f fF" \
            $view $run $lp $att [dict get $design steer] [expr {[dict get $options -m2_width] * 1e6}] \
            [expr {[dict get $options -m2_off_width] * 1e6}] [expr {[dict get $design css_off] * 1e15}] \
            [dict get $op m1_id_ma] $load $parts [dict get $op cin_pf] \
            [dict get $op ct_pf] [dict get $op cc_pf] [dict get $op rport_ohm] [dict get $op cport_ff]]

        # NF
        set nf_script [dict get $result nf_db]
        set nf_spice [dict get $op nf_db]
        set nf_limit [dict get $limits [expr {$att ? "nf_low_gain_db" : "nf_db"}]]
        lassign [nf_verdict $nf_script $nf_spice $nf_limit] difference verdict
        incr total
        if {$verdict eq "pass"} {incr passed} else {lappend misses "$view nf_db"}
        puts [format "%s nf_db: script %.3f, ngspice %.3f, difference %+.3f dB, limit %.1f dB: %s" \
            $view $nf_script $nf_spice $difference $nf_limit $verdict]

        # Zin, as the distance between the two over ngspice's |Zin|
        lassign [dict get $result zin] re im
        set spice_re [dict get $op zin_re]
        set spice_im [dict get $op zin_im]
        lassign [zin_verdict $re $im $spice_re $spice_im [dict get $limits zin_percent]] percent verdict
        incr total
        if {$verdict eq "pass"} {incr passed} else {lappend misses "$view zin_ohm"}
        puts [format "%s zin_ohm: script %.2f %+.2fj, ngspice %.2f %+.2fj, |difference| / |Zin| %.1f %%, limit %.0f %%: %s" \
            $view $re $im $spice_re $spice_im $percent [dict get $limits zin_percent] $verdict]

        # shares of F - 1, where ngspice prints the same group; M2's term first (every
        # group, with the partition in low gain)
        set shares [dict get $result shares]
        set line "$view shares of F - 1 (script/ngspice):"
        foreach {name spice} {m2 m2 m1 m1 lg_loss lg_loss gate_resistance gate_resistance ls_loss ls_loss \
                              rsh rsh ld_loss ld_loss} {
            switch -- $name {
                m1 {set value [expr {[dict get $shares m1_channel] + [dict get $shares m1_gate]}]}
                m2 {set value [expr {[dict get $shares m2] + [dict get $shares partition]}]}
                default {set value [dict get $shares $name]}
            }
            append line [format " %s %.3f/%s" $name $value \
                [expr {[dict exists $op $spice] ? [format %.3f [dict get $op $spice]] : "-"}]]
        }
        puts $line

        # each device's share of F - 1 beside the model's terms
        set line "$view by device, share of F - 1 (script/ngspice):"
        foreach row [by_device $result $op $att] {
            lassign $row label script spice
            append line [format " %s %s/%s;" $label [share_text $script] [share_text $spice]]
        }
        puts [string trimright $line ";"]
        puts [format "%s gain_db: script %.2f, ngspice %.2f (to rfout), %.2f and %s (to d); M1 excess %.2f, M2 excess %.2f" \
            $view [dict get $result gain_db] [dict get $op gain_db] [dict get $result gain_d_db] \
            [expr {[dict exists $op gain_d_db] ? [format %.2f [dict get $op gain_d_db]] : "-"}] [dict get $design excess] [dict get $design excess2]]

        # the gain to d in its factors: input, M1 with node c, tank
        set path [gain_path $design]
        set current_spice [expr {[dict get $op vd_v] / [dict get $op zdd_ohm]}]
        set input_db [db_over [dict get $path vgs] [dict get $op vgs_v]]
        set gm_db [db_over [dict get $design gm] [expr {[dict get $op m1_gm_ms] * 1e-3}]]
        set current_db [expr {[db_over [dict get $path current] $current_spice] - $input_db}]
        set tank_db [db_over [dict get $path zdd] [dict get $op zdd_ohm]]
        puts [format "%s gain to d in factors (script/ngspice): |V_GS| %.3f/%.3f V %+.2f dB, |I_d|/|V_GS| %.2f/%.2f mS %+.2f dB (M1's gm %.2f/%.2f mS %+.2f dB, node c and M2 %+.2f dB), |Z_dd| %.1f/%.1f ohm %+.2f dB; in all %+.2f dB" \
            $view [dict get $path vgs] [dict get $op vgs_v] $input_db \
            [expr {1e3 * [dict get $path current] / [dict get $path vgs]}] \
            [expr {1e3 * $current_spice / [dict get $op vgs_v]}] $current_db \
            [expr {[dict get $design gm] * 1e3}] [dict get $op m1_gm_ms] $gm_db [expr {$current_db - $gm_db}] \
            [dict get $path zdd] [dict get $op zdd_ohm] $tank_db [expr {$input_db + $current_db + $tank_db}]]

        # each new term switched off in turn
        foreach term $design::terms {
            set without [lsearch -all -inline -not -exact $design::terms $term]
            lassign [model $device [dict replace $options -terms $without] $point] - other
            lassign [dict get $other zin] other_re other_im
            puts [format "%s without %s: nf_db %.3f (term %+.3f dB), zin_ohm %.2f %+.2fj (term %+.2f %+.2fj)" \
                $view $term [dict get $other nf_db] [expr {$nf_script - [dict get $other nf_db]}] \
                $other_re $other_im [expr {$re - $other_re}] [expr {$im - $other_im}]]
        }
    }
    # the gain step: high gain less low gain, each view against its own high gain
    foreach view {schematic extracted} {
        lassign [dict get $gains $view] high_script high_spice
        lassign [dict get $gains "$view att=1"] low_script low_spice
        puts [format "%s gain step: script %.2f dB (20 log10 1/x = %.2f dB), ngspice %.2f dB" \
            $view [expr {$high_script - $low_script}] [expr {-20.0 * log10([dict get $point steer])}] \
            [expr {$high_spice - $low_spice}]]
    }
    puts "budget: $passed of $total figures within their limits (NF 0.3 dB, 0.5 dB at low gain; Zin 10 %)"
    if {$passed < $total} {
        error "[expr {$total - $passed}] of $total figures missed: [join $misses {, }]"
    }
}

# run as a script; tests source the procedures above
if {[file tail $::argv0] eq "budget.tcl"} {
    if {[catch main message]} {
        fail $message
    }
}
