# Moderate-inversion synthesis of the input stage at fixed drain current, one corner at a time

# TF = F + weight |Gamma_in|^2 (13, 14) is minimised over W, Ls and Lg. With Q = 10 coils
# F alone keeps falling as W grows (a wider M1 needs a smaller, less lossy Lg) until the
# gain to the load is gone, so a squared penalty on the gain's shortfall below -gain_min
# (dB, at the -load resistance) is added. -gain_min 0 gives the plain objective.

set here [file dirname [info script]]
source [file join $here design.tcl]
source [file join $here dfp.tcl]

proc fail {message} {
    puts stderr "synth: $message"
    exit 1
}

set options [dict merge $design::options {
    -sweeps build/synth -sweep {} -out {} -extracted {} -core {} -weight 10.0 -gain_min 18.5 -iterations 200}]
set corners {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {[string index $word 0] eq "-" && ![string is double -strict $word]} {
        if {![dict exists $options $word] || $i + 1 >= [llength $argv]} {
            fail "unknown or incomplete option $word"
        }
        dict set options $word [lindex $argv [incr i]]
    } else {
        lappend corners $word
    }
}
if {[llength $corners] == 0} {
    fail "usage: tclsh synth/synth.tcl ?options? CORNER ..."
}
foreach source [dict get $options -cgs] {
    if {$source ni {ekv kit}} {
        fail "-cgs takes ekv, kit or both"
    }
}
if {[dict get $options -sweep] ne "" && [llength $corners] != 1} {
    fail "-sweep names the file of one corner"
}
# -extracted: the wiring of an extracted lna_top between the model's nodes, added to
# -wiring, with d to rfout beside Cc and rfout to ground beside the port's C
set given $options
if {[dict get $options -extracted] ne ""} {
    if {[catch {design::with_wiring $options [netlist::wiring [dict get $options -extracted]]} folded]} {
        fail $folded
    }
    set options $folded
}
if {[catch {design::check [dict remove $options -extracted -core]} message]} {
    fail $message
}
# -core: lna_core's netlist, whose M2 groups must hold -m2_width in high gain; the
# group that is off (M2v) puts its source capacitance on c, and the low gain (att
# high, M2h off) is evaluated at each answer with the groups' x
set groups {}
if {[dict get $options -core] ne ""} {
    if {[catch {netlist::core_groups [dict get $options -core]} groups]} {
        fail $groups
    }
    set on [expr {[dict get $groups m2_w] * 1e-6}]
    if {abs([dict get $options -m2_width] - $on) > 1e-9 * $on} {
        fail "-m2_width [dict get $options -m2_width] m is not the [format %g $on] m of M2's groups on in high gain in [dict get $options -core]"
    }
    dict set options -m2_off_width [expr {[dict get $groups m2v_w] * 1e-6}]
}

# Cgs is (4) with -cgs ekv, or the kit's Cgs at the same current density from the
# sweep with -cgs kit; (4) reads 10 to 30 % low below i_F = 1 at L = 0.15 um.
# Design variables are ln(W / 1 um), ln(Ls / 1 nH), ln(Lg / 1 nH), which
# keeps them positive and of like scale.
proc design_point {x device options} {
    lassign $x log_width log_ls log_lg
    design::point $device $options [expr {exp($log_width) * 1e-6}] \
        [expr {exp($log_ls) * 1e-9}] [expr {exp($log_lg) * 1e-9}]
}

# (13, 14) and the gain floor, to d with the plain load or to the port with the tank
proc objective {device options x} {
    set result [noise::analyse [design_point $x $device $options]]
    set shortfall 0.0
    if {[dict get $options -gain_min] > 0.0} {
        set shortfall [expr {max(0.0, [dict get $options -gain_min] - [dict get $result gain_db])}]
    }
    expr {[dict get $result factor] + [dict get $options -weight] * [dict get $result gamma] ** 2
          + $shortfall ** 2}
}

proc synthesise {corner options} {
    global groups
    set path [dict get $options -sweep]
    if {$path eq ""} {
        set path [file join [dict get $options -sweeps] $corner sweep.dat]
    }
    set device [design::device $path]

    # start at i_F = 1, Ls 1 nH, Lg 12 nH
    set width_um [expr {[dict get $options -current] / [dict get $device ispec_square]
                        * [dict get $options -length] * 1e6}]
    set start [list [expr {log($width_um)}] 0.0 [expr {log(12.0)}]]
    set search [dfp::minimise [list objective $device $options] $start \
        -iterations [expr {int([dict get $options -iterations])}]]
    if {![dict get $search converged]} {
        error "no convergence at $corner in [dict get $search iterations] iterations"
    }
    set design [design_point [dict get $search x] $device $options]
    set result [noise::analyse $design]
    set kit [extract::kit_point $device [dict get $design width] [dict get $options -current]]
    set low {}
    if {$groups ne ""} {
        set low_options [dict replace $options -steer [dict get $groups steer] \
            -m2_width [expr {[dict get $groups m2_w_low] * 1e-6}] \
            -m2_off_width [expr {[dict get $groups m2h_w] * 1e-6}]]
        set low [noise::analyse [design_point [dict get $search x] $device $low_options]]
    }
    dict create corner $corner device $device design $design result $result kit $kit \
        iterations [dict get $search iterations] low $low
}

set columns {corner cgs_from n ispec_sq_ua w_um ls_nh lg_nh i_f gm_ms gm_kit_ms cgs_ff cgs_kit_ff
             cgd_ff cesd_ff nf_db zin_re zin_im s11_db gain_db load_ohm cgb_ff excess m2_f load_f}
set formats {%-8s %-4s %6.3f %11.3f %8.1f %6.3f %6.2f %6.3f %7.2f %9.2f %7.1f %10.1f
             %6.1f %7.1f %5.2f %6.2f %6.2f %6.1f %7.2f %8.1f %6.1f %6.2f %5.3f %6.3f}
set lines {}
lappend lines "# generated by make synth (synth/synth.tcl from the synth/sweep.sp sweeps); do not edit"
set load "load [dict get $given -load] ohm (gain to d)"
if {[dict get $given -rsh] ne ""} {
    set load "Rsh [dict get $given -rsh] ohm, Ld [dict get $given -ld] H, Ct [dict get $given -ct] F,\
 Cc [dict get $given -cc] F, port [dict get $given -rport] ohm || [dict get $given -cport] F (gain to the port)"
}
lappend lines "# I_D [dict get $given -current] A, L [dict get $given -length] m, Cin [dict get $given -cin] F,\
 Cpad [dict get $given -cpad] F, Rgate [dict get $given -rgate] ohm, Lstrap [dict get $given -lstrap] H,\
 wiring [expr {[dict get $given -extracted] ne "" ? "of [dict get $given -extracted] (d-rfout beside Cc, rfout beside the port's C)" : "none"}], M2 [dict get $given -m2_width] m, $load,\
 terms [join [dict get $options -terms] {, }],\
 c = [format %+.3f [dict get $options -correlation]]j, reflection weight [dict get $options -weight],\
 gain floor [dict get $options -gain_min] dB, coil Q 10, 2.4 GHz"
if {$groups ne ""} {
    # low gain at each answer: NF, gain to the port, and the partition's share of F - 1
    lappend columns nf_lg_db gain_lg_db partition_f
    lappend formats %8.2f %10.2f %11.3f
    lappend lines "# M2's groups of [dict get $options -core]: high gain with M2v's [format %g [dict get $groups m2v_w]] um off on c;\
 low gain (att high) with M2a and M2v's [format %g [dict get $groups m2_w_low]] um on, M2h's [format %g [dict get $groups m2h_w]] um off,\
 x = [format %.4g [dict get $groups steer]] ([expr {int([dict get $groups m2a_nf])}] of [expr {int([dict get $groups m2_nf_low])}] fingers into d)"
}
lappend lines "# [join $columns { }]"

foreach corner $corners {
    foreach source [dict get $options -cgs] {
        if {[catch {synthesise $corner [dict replace $options -cgs $source]} record]} {
            fail $record
        }
        set device [dict get $record device]
        set design [dict get $record design]
        set result [dict get $record result]
        set kit [dict get $record kit]
        set values [list $corner $source [dict get $device n] \
            [expr {[dict get $device ispec_square] * 1e6}] \
            [expr {[dict get $design width] * 1e6}] [expr {[dict get $design ls] * 1e9}] \
            [expr {[dict get $design lg] * 1e9}] [dict get $design inversion] \
            [expr {[dict get $design gm] * 1e3}] [expr {[dict get $kit gm] * 1e3}] \
            [expr {[dict get $design cgs] * 1e15}] [expr {[dict get $kit cgs] * 1e15}] \
            [expr {[dict get $design cgd] * 1e15}] [expr {[dict get $device c_esd] * 1e15}] \
            [dict get $result nf_db] {*}[dict get $result zin] [dict get $result s11_db] \
            [dict get $result gain_db] \
            [expr {[dict get $options -rsh] ne "" ? [dict get $options -rsh] : [dict get $options -load]}] \
            [expr {[dict get $design cgb] * [dict get $design terms cgb] * 1e15}] \
            [dict get $result excess] [dict get $result shares m2] \
            [expr {[dict get $result shares rsh] + [dict get $result shares ld_loss]}]]
        if {$groups ne ""} {
            set low [dict get $record low]
            lappend values [dict get $low nf_db] [dict get $low gain_db] [dict get $low shares partition]
        }
        set fields {}
        foreach format $formats value $values {
            lappend fields [format $format $value]
        }
        lappend lines [join $fields " "]
    }
}

foreach line $lines {
    puts $line
}
set out [dict get $options -out]
if {$out ne ""} {
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
}
