# Synthesis model at the circuit's design point: gain, Zin, S11, NF and shares of F - 1
#
# tclsh synth/budget.tcl ?-name value ...?   (after make synth-tt; run from the project root)
# Prints "name = number" lines for the model at the schematic's sizes (step A), then
# steps B to E, each putting one more of the schematic's quantities into the model.

set here [file dirname [info script]]
source [file join $here extract.tcl]
source [file join $here noise.tcl]

proc fail {message} {
    puts stderr "budget: $message"
    exit 1
}

# design point, as in ip/lna.sp and ip/lna_core.sp
set options [dict create \
    -sweep build/synth/tt/sweep.dat \
    -width 344e-6 -length 0.15e-6 -current 2.5e-3 \
    -ls 0.53e-9 -lg 9.87e-9 -rgate 1.44 -cwire 40e-15 \
    -cin 4e-12 -cpad 150e-15 -correlation -0.395 -q 10.0 \
    -rsh 152.7 -ld 3e-9 -cc 2e-12 -rport 1107.7 -cport 56.45e-15 \
    -load {}]
# -rsh: res_high_po w=7 l=2 at tt (bench/budget.sp prints rsh_ohm)
# -cport: the rf bench's 36.45 fF at tt plus the 20 fF output wire estimate
# -load: the tank's total R; empty takes Rsh || Ld's Rp || the port through Cc

# schematic quantities for steps B to E, at tt (see doc/error_budget.md)
set schematic [dict create \
    cgb 71e-15 gm 39.6e-3 cgs 261e-15 cgd 86e-15 n 1.17 \
    gcascode 38.4e-3 cdrain 0.44e-12]

foreach {name value} $argv {
    if {![dict exists $options $name]} {
        fail "unknown option $name"
    }
    dict set options $name $value
}
dict for {name value} $options {
    if {$name ni {-sweep -load} && ![string is double -strict $value]} {
        fail "$name needs a number"
    }
}

# tank R at 2.4 GHz
proc tank_load {options} {
    set omega [expr {2.0 * acos(-1) * 2.4e9}]
    set q [dict get $options -q]
    set coil_rp [expr {$omega * [dict get $options -ld] / $q * (1.0 + $q * $q)}]
    set port [cx::inverse [list [expr {1.0 / [dict get $options -rport]}] \
        [expr {$omega * [dict get $options -cport]}]]]
    set branch [cx::add $port [list 0.0 [expr {-1.0 / ($omega * [dict get $options -cc])}]]]
    set port_rp [expr {1.0 / [lindex [cx::inverse $branch] 0]}]
    dict create coil_rp $coil_rp port_rp $port_rp \
        load [expr {1.0 / (1.0 / [dict get $options -rsh] + 1.0 / $coil_rp + 1.0 / $port_rp)}]
}

set data [extract::read [dict get $options -sweep]]
set device [dict merge [extract::device $data] [dict filter $data key temp c_esd vdd]]
set tank [tank_load $options]
set load [dict get $options -load]
if {$load eq ""} {
    set load [dict get $tank load]
}

# step A: the model as the synthesis evaluates it
set width [dict get $options -width]
set current [dict get $options -current]
set n [dict get $device n]
set inversion [ekv::inversion $current \
    [ekv::ispec_scaled [dict get $device ispec_square] $width [dict get $options -length]]]
set design [dict create width $width inversion $inversion n $n \
    ls [dict get $options -ls] lg [dict get $options -lg] \
    gm [ekv::gm $current $n [dict get $device ut] $inversion] \
    cgs [dict get [extract::kit_point $device $width $current 1] cgs] \
    cgd [ekv::cgd $width [dict get $device cgdo]] \
    celsius [dict get $device temp] cesd [dict get $device c_esd] \
    cpad [dict get $options -cpad] cin [dict get $options -cin] q [dict get $options -q] \
    rgate [dict get $options -rgate] cwire [dict get $options -cwire] load $load \
    correlation [list 0.0 [dict get $options -correlation]]]

proc show {prefix name value} {
    puts [format "%s%s = %.6g" $prefix $name $value]
}

# Lg's loss and the gate resistance share one transfer; split by resistance
proc report {prefix design} {
    set result [noise::analyse $design]
    set shares [dict get $result shares]
    set r_lg [expr {2.0 * acos(-1) * 2.4e9 * [dict get $design lg] / [dict get $design q]}]
    set r_gate [dict get $design rgate]
    set gate_loss [dict get $shares gate_loss]
    lassign [dict get $result zin] zin_re zin_im
    show $prefix gain_d_db [dict get $result gain_db]
    show $prefix zin_re $zin_re
    show $prefix zin_im $zin_im
    show $prefix s11_db [dict get $result s11_db]
    show $prefix nf_db [dict get $result nf_db]
    show $prefix f_minus_1 [expr {[dict get $result factor] - 1.0}]
    show $prefix lg_loss [expr {$gate_loss * $r_lg / ($r_lg + $r_gate)}]
    show $prefix ls_loss [dict get $shares source_loss]
    show $prefix gate_resistance [expr {$gate_loss * $r_gate / ($r_lg + $r_gate)}]
    show $prefix m1 [expr {[dict get $shares channel] + [dict get $shares gate]}]
    show $prefix m1_channel [dict get $shares channel]
    show $prefix m1_gate [dict get $shares gate]
}

puts "# model: [dict get $options -sweep], not in the model: m2 ld_loss rsh rb bias pad_esd"
show "" load_ohm $load
show "" ld_rp_ohm [dict get $tank coil_rp]
show "" port_rp_ohm [dict get $tank port_rp]
show "" n [dict get $design n]
show "" i_f [dict get $design inversion]
show "" gm_ms [expr {[dict get $design gm] * 1e3}]
show "" cgs_ff [expr {[dict get $design cgs] * 1e15}]
show "" cgd_ff [expr {[dict get $design cgd] * 1e15}]
report "" $design

# steps B to E
set step $design
dict set step cwire [expr {[dict get $options -cwire] + [dict get $schematic cgb]}]
report b_ $step
dict set step gm [dict get $schematic gm]
dict set step cgs [dict get $schematic cgs]
dict set step cgd [dict get $schematic cgd]
report c_ $step
dict set step n [dict get $schematic n]
report d_ $step
dict set step gcascode [dict get $schematic gcascode]
dict set step cdrain [dict get $schematic cdrain]
report e_ $step
