# Cuyvel lna_core: RF half west, bias half east, joined across a channel
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here rf_half.tcl]
source [file join $here bias_half.tcl]

# Names of Magic's own commands (snap, box, ...) are not reused: the device
# generators call them.
namespace eval core {}

proc core::rect {layer xl yl xh yh} {
    layout::frame 0 0 $xl $yl $xh $yh
    paint $layer
}

# Via of the given type, 0.4 um square, centred
proc core::via {type xc yc} {
    core::rect $type [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
}

proc core::label_port {net index layer xl yl xh yh} {
    layout::frame 0 0 $xl $yl $xh $yh
    label $net FreeSans 0.5um 0 0 0 c $layer
    port make $index
}

proc core::pin {pins key} {
    if {![dict exists $pins $key]} {
        error "lna_core: no pin $key"
    }
    lassign [dict get $pins $key] layer xl yl xh yh
    list $layer $yl $yh
}

# A script error must fail make layout: Magic itself exits 0 after one.
if {[catch {
    drc off
    cellname create lna_core
    load lna_core

    # Halves, bottoms aligned; the channel between them carries g, gr, vcas and vss
    set rf [rf_half 0 0]
    set rf_east [lindex [dict get $rf bbox] 2]
    set channel 8.0
    set bias_west [expr {$rf_east + $channel}]
    set bias [bias_half $bias_west 0]
    set rf_pins [dict get $rf pins]
    set bias_pins [dict get $bias pins]

    # Columns (met4, vertical), west to east: g, gr, vcas, then the vss stack.
    # Each RF pin runs east on met3 to its column, each bias pin west to it. vcas
    # reaches its bias pin on met4, so it takes the easternmost column, which no
    # other vertical crosses; g's RF pin is at the height of the bias vss pin, so
    # g takes the westernmost.
    set columns {g 1.5 gr 3.1 vcas 4.7}
    foreach {net rf_key} {g g_east gr gr vcas vcas} {
        set column [expr {$rf_east + [dict get $columns $net]}]
        lassign [core::pin $rf_pins $rf_key] rf_layer rf_low rf_high
        lassign [core::pin $bias_pins $net] bias_layer bias_low bias_high
        if {$rf_layer ne "metal3"} {
            error "lna_core: RF pin $rf_key on $rf_layer, expected metal3"
        }

        # RF side: met3 east to the column, via3 up
        set rf_middle [expr {($rf_low + $rf_high) / 2.0}]
        core::rect metal3 $rf_east $rf_low [expr {$column + 0.4}] $rf_high
        core::via via3 $column $rf_middle

        # bias side: met4 straight in, or met3 after a via3
        set bias_middle [expr {($bias_low + $bias_high) / 2.0}]
        core::rect metal4 [expr {$column - 0.4}] [expr {min($rf_low, $bias_low)}] \
            [expr {$column + 0.4}] [expr {max($rf_high, $bias_high)}]
        if {$bias_layer eq "metal4"} {
            core::rect metal4 [expr {$column - 0.4}] $bias_low $bias_west $bias_high
        } else {
            core::rect metal3 [expr {$column - 0.4}] $bias_low $bias_west $bias_high
            core::via via3 $column $bias_middle
        }
    }

    # vss: met1 from the RF ring's east side to a stack under the bias vss pin
    lassign [core::pin $rf_pins vss] rf_layer
    lassign [core::pin $bias_pins vss] bias_layer vss_low vss_high
    if {$rf_layer ne "metal1" || $bias_layer ne "metal3"} {
        error "lna_core: vss pins on $rf_layer and $bias_layer, expected metal1 and metal3"
    }
    set stack [expr {$bias_west - 1.0}]
    set vss_middle [expr {($vss_low + $vss_high) / 2.0}]
    core::rect metal1 $rf_east $vss_low [expr {$stack + 0.6}] $vss_high
    core::rect metal2 [expr {$stack - 0.6}] $vss_low [expr {$stack + 0.6}] $vss_high
    core::rect metal3 [expr {$stack - 0.6}] $vss_low $bias_west $vss_high
    core::via via1 $stack $vss_middle
    core::via via2 $stack $vss_middle

    # Ports on metal, in the schematic's order
    lassign [dict get $rf_pins g] layer xl yl xh yh
    core::label_port g 1 $layer $xl $yl $xh $yh
    lassign [dict get $rf_pins s] layer xl yl xh yh
    core::label_port s 2 $layer $xl $yl $xh $yh
    lassign [dict get $rf_pins d] layer xl yl xh yh
    core::label_port d 3 $layer $xl $yl $xh $yh
    lassign [dict get $bias_pins vdd] layer xl yl xh yh
    core::label_port vdd 4 $layer $xl $yl $xh $yh
    core::label_port vss 5 metal1 $rf_east $vss_low [expr {$stack - 0.6}] $vss_high
    lassign [dict get $bias_pins en] layer xl yl xh yh
    core::label_port en 6 $layer $xl $yl $xh $yh
    lassign [dict get $bias_pins lp] layer xl yl xh yh
    core::label_port lp 7 $layer $xl $yl $xh $yh

    select top cell
    file mkdir build/layout
    gds write build/layout/lna_core.gds
} message]} {
    puts stderr "lna_core: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
