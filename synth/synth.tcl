# Moderate-inversion synthesis of the input stage at fixed drain current, one corner at a time

# TF = F + weight |Gamma_in|^2 (13, 14) is minimised over W, Ls and Lg. With Q = 10 coils
# F alone keeps falling as W grows (a wider M1 needs a smaller, less lossy Lg) until the
# gain to the load is gone, so a squared penalty on the gain's shortfall below -gain_min
# (dB, at the -load resistance) is added. -gain_min 0 gives the plain objective.

set here [file dirname [info script]]
source [file join $here extract.tcl]
source [file join $here noise.tcl]
source [file join $here dfp.tcl]

proc fail {message} {
    puts stderr "synth: $message"
    exit 1
}

set options [dict create \
    -sweeps build/synth -sweep {} -out {} -current 2.5e-3 -length 0.15e-6 \
    -load 60.0 -cin 4e-12 -cpad 150e-15 -rgate 0.0 -cwire 0.0 \
    -correlation -0.395 -weight 10.0 -gain_min 18.5 -iterations 200 -cgs ekv]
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
foreach name {-current -length -load -cin -cpad -rgate -cwire -correlation -weight -gain_min -iterations} {
    if {![string is double -strict [dict get $options $name]]} {
        fail "$name needs a number"
    }
}

# Cgs is (4) with -cgs ekv, or the kit's Cgs at the same current density from the
# sweep with -cgs kit; (4) reads 10 to 30 % low below i_F = 1 at L = 0.15 um.
# Design variables are ln(W / 1 um), ln(Ls / 1 nH), ln(Lg / 1 nH), which
# keeps them positive and of like scale.
proc design_point {x device options} {
    lassign $x log_width log_ls log_lg
    set width [expr {exp($log_width) * 1e-6}]
    set length [dict get $options -length]
    set current [dict get $options -current]
    set n [dict get $device n]
    set ispec [ekv::ispec_scaled [dict get $device ispec_square] $width $length]
    set inversion [ekv::inversion $current $ispec]
    set gm [ekv::gm $current $n [dict get $device ut] $inversion]
    if {[dict get $options -cgs] eq "kit"} {
        set cgs [dict get [extract::kit_point $device $width $current 1] cgs]
    } else {
        set cgs [ekv::cgs $width $length [dict get $device cox] [dict get $device cgso] $inversion]
    }
    dict create width $width ls [expr {exp($log_ls) * 1e-9}] lg [expr {exp($log_lg) * 1e-9}] \
        inversion $inversion gm $gm n $n cgs $cgs cgd [ekv::cgd $width [dict get $device cgdo]] \
        celsius [dict get $device temp] cesd [dict get $device c_esd] \
        cpad [dict get $options -cpad] cin [dict get $options -cin] \
        rgate [dict get $options -rgate] cwire [dict get $options -cwire] \
        load [dict get $options -load] correlation [list 0.0 [dict get $options -correlation]]
}

# (13, 14) and the gain floor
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
    set path [dict get $options -sweep]
    if {$path eq ""} {
        set path [file join [dict get $options -sweeps] $corner sweep.dat]
    }
    set data [extract::read $path]
    set device [dict merge [extract::device $data] [dict filter $data key temp c_esd vdd]]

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
    dict create corner $corner device $device design $design result $result kit $kit \
        iterations [dict get $search iterations]
}

set columns {corner cgs_from n ispec_sq_ua w_um ls_nh lg_nh i_f gm_ms gm_kit_ms cgs_ff cgs_kit_ff
             cgd_ff cesd_ff nf_db zin_re zin_im s11_db gain_db load_ohm}
set formats {%-8s %-4s %6.3f %11.3f %8.1f %6.3f %6.2f %6.3f %7.2f %9.2f %7.1f %10.1f
             %6.1f %7.1f %5.2f %6.2f %6.2f %6.1f %7.2f %8.1f}
set lines {}
lappend lines "# generated by make synth (synth/synth.tcl from the synth/sweep.sp sweeps); do not edit"
lappend lines "# I_D [dict get $options -current] A, L [dict get $options -length] m, Cin [dict get $options -cin] F,\
 Cpad [dict get $options -cpad] F, Rgate [dict get $options -rgate] ohm, Cwire [dict get $options -cwire] F,\
 c = [format %+.3f [dict get $options -correlation]]j, reflection weight [dict get $options -weight],\
 gain floor [dict get $options -gain_min] dB, coil Q 10, 2.4 GHz"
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
            [dict get $result gain_db] [dict get $options -load]]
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
