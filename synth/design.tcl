# The input stage's design dict for noise::analyse at W, Ls and Lg, from the sweeps and the options

set here [file dirname [info script]]
source [file join $here extract.tcl]
source [file join $here noise.tcl]
source [file join $here netlist.tcl]

namespace eval design {
    variable options {
        -current 2.5e-3 -length 0.15e-6 -cgs ekv
        -load 60.0 -cin 4e-12 -cpad 150e-15 -rgate 0.0 -correlation -0.395 -q 10.0
        -cwire 0.0 -cwire_in 0.0 -cwire_gate 0.0 -cwire_s 0.0 -cwire_c 0.0 -cwire_d 0.0 -wiring {}
        -lstrap 0.0 -m2_width 216e-6 -steer 1.0 -m2_off_width 0.0
        -rsh {} -ld 3e-9 -cc 2e-12 -rport {} -cport 0.0 -ct {} -ftank 2.44e9
        -terms {cgb m2 load excess}
    }
    variable terms {cgb m2 load excess}
}

# Options that must be numbers; -rsh and -rport may be empty
proc design::check {options} {
    variable terms
    dict for {name value} $options {
        if {$name in {-cgs -wiring -terms -sweep -sweeps -out -extracted}} continue
        if {$name in {-rsh -rport -ct} && $value eq ""} continue
        if {![string is double -strict $value]} {
            error "$name needs a number"
        }
    }
    if {[dict get $options -m2_off_width] < 0.0} {
        error "-m2_off_width needs a width of 0 or more, not [dict get $options -m2_off_width]"
    }
    set steer [dict get $options -steer]
    if {$steer <= 0.0 || $steer > 1.0} {
        error "-steer needs a fraction above 0 and at most 1, not $steer"
    }
    foreach term [dict get $options -terms] {
        if {$term ni $terms} {
            error "unknown term $term (one of $terms)"
        }
    }
    foreach {a b capacitance} [dict get $options -wiring] {
        if {$a ni [concat $noise::nodes 0] || $b ni [concat $noise::nodes 0] || ![string is double -strict $capacitance]} {
            error "garbled -wiring entry '$a $b $capacitance'"
        }
    }
}

# options with the wiring pairs of an extracted lna_top (netlist::wiring) in
# place: pairs among the model's nodes go to -wiring; the mixer port's node
# rfout is not one of them, so d to rfout goes beside Cc (-cc), rfout to the
# AC grounds beside the port's C (-cport), and rfout to any other node (under
# 1 fF on lna_top) to ground at both ends
proc design::with_wiring {options pairs} {
    set nodes [concat $noise::nodes 0]
    set wiring [dict get $options -wiring]
    foreach {a b capacitance} $pairs {
        if {![string is double -strict $capacitance]} {
            error "garbled wiring entry '$a $b $capacitance'"
        }
        if {$a eq "rfout" || $b eq "rfout"} {
            set other [expr {$a eq "rfout" ? $b : $a}]
            if {$other eq "d"} {
                dict set options -cc [expr {[dict get $options -cc] + $capacitance}]
                continue
            }
            dict set options -cport [expr {[dict get $options -cport] + $capacitance}]
            if {$other ne "0"} {
                lappend wiring $other 0 $capacitance
            }
            continue
        }
        if {$a ni $nodes || $b ni $nodes} {
            error "wiring between $a and $b: no such node in the model ($noise::nodes)"
        }
        lappend wiring $a $b $capacitance
    }
    dict set options -wiring $wiring
    return $options
}

# -m2_width is the width of M2's groups that are on, and -steer the fraction x of
# M1's signal current they put into d (1 in high gain, M2a's fingers over those on
# in low gain, netlist::m2_groups). -m2_off_width is the width of the group that is
# off, whose source capacitance at c is the sweep's M2 finger at V_GS 0 scaled.
# M1 takes gm and n from EKV at the current, as the synthesis does, and Cgs from (4)
# or the kit; its other capacitances, body transconductance and output conductance, and
# all of M2, come from the kit's sweep at the same current density. The kit's drain
# noise over the EKV G_nch at that density is each device's excess factor.
proc design::point {device options width ls lg} {
    set length [dict get $options -length]
    set current [dict get $options -current]
    set n [dict get $device n]
    set ut [dict get $device ut]
    set kelvin [expr {[dict get $device temp] + 273.15}]
    set thermal [expr {4.0 * $noise::boltzmann * $kelvin}]

    set ispec [ekv::ispec_scaled [dict get $device ispec_square] $width $length]
    set inversion [ekv::inversion $current $ispec]
    set gm [ekv::gm $current $n $ut $inversion]
    set kit [extract::kit_point $device $width $current 1]
    if {[dict get $options -cgs] eq "kit"} {
        set cgs [dict get $kit cgs]
    } else {
        set cgs [ekv::cgs $width $length [dict get $device cox] [dict get $device cgso] $inversion]
    }
    set cgd [ekv::cgd $width [dict get $device cgdo]]
    set cgb [expr {[dict get $kit cgg] - [dict get $kit cgs] - [dict get $kit cgd]}]
    set excess [expr {[dict get $kit sid] / $thermal
                      / [ekv::channel_noise_conductance $gm $n $inversion]}]

    set width2 [dict get $options -m2_width]
    set kit2 [extract::kit_point $device $width2 $current 1 m2_points]
    set inversion2 [ekv::inversion $current \
        [ekv::ispec_scaled [dict get $device ispec_square] $width2 [dict get $device m2_length]]]
    set gnoise2 [ekv::channel_noise_conductance [ekv::gm $current $n $ut $inversion2] $n $inversion2]

    set css_off 0.0
    set width_off [dict get $options -m2_off_width]
    if {$width_off > 0.0} {
        if {[dict get $device m2_off_vgs] > 0.0} {
            error "the sweep's M2 rows start at V_GS [dict get $device m2_off_vgs] V: no finger that is off"
        }
        set css_off [expr {[dict get $device m2_off_css] * $width_off / [dict get $device width]}]
    }

    set terms {}
    foreach term $::design::terms {
        dict set terms $term [expr {$term in [dict get $options -terms]}]
    }
    dict create width $width ls $ls lg $lg \
        inversion $inversion gm $gm n $n cgs $cgs cgd $cgd cgb $cgb \
        gmb [expr {[dict get $kit gmbs] / [dict get $kit gm] * $gm}] gds [dict get $kit gds] \
        csb [expr {[dict get $kit css] - [dict get $kit cgs]}] \
        cdb [expr {[dict get $kit cdd] - [dict get $kit cgd]}] excess $excess \
        gm2 [dict get $kit2 gm] gmb2 [dict get $kit2 gmbs] gds2 [dict get $kit2 gds] \
        css2 [dict get $kit2 css] cdd2 [dict get $kit2 cdd] \
        gnoise2 $gnoise2 excess2 [expr {[dict get $kit2 sid] / $thermal / $gnoise2}] \
        inversion2 $inversion2 \
        celsius [dict get $device temp] cesd [dict get $device c_esd] \
        cpad [dict get $options -cpad] cin [dict get $options -cin] q [dict get $options -q] \
        rgate [dict get $options -rgate] cwire [dict get $options -cwire] \
        cwire_in [dict get $options -cwire_in] cwire_gate [dict get $options -cwire_gate] \
        cwire_s [dict get $options -cwire_s] cwire_c [dict get $options -cwire_c] \
        cwire_d [dict get $options -cwire_d] wiring [dict get $options -wiring] \
        lstrap [dict get $options -lstrap] load [dict get $options -load] \
        rsh [dict get $options -rsh] ld [dict get $options -ld] cc [dict get $options -cc] \
        rport [dict get $options -rport] cport [dict get $options -cport] \
        ct [dict get $options -ct] ftank [dict get $options -ftank] terms $terms \
        steer [dict get $options -steer] css_off $css_off \
        correlation [list 0.0 [dict get $options -correlation]]
}

# device dict with the sweep's header values
proc design::device {path} {
    set data [extract::read $path]
    dict merge [extract::device $data] [dict filter $data key temp c_esd vdd]
}
