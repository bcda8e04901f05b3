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

    # Halves, bottoms aligned; the channel between them carries g, gr, vdd, the
    # three cascode gate lines vcas, vh and vv, and vss
    set rf [rf_half 0 0]
    set rf_east [lindex [dict get $rf bbox] 2]
    set channel 11.0
    set bias_west [expr {$rf_east + $channel}]
    set bias [bias_half $bias_west 0]
    set rf_pins [dict get $rf pins]
    set bias_pins [dict get $bias pins]

    # Columns (met4, vertical), west to east. Each RF pin runs east on its own
    # layer (met2, met3, or met4 for vdd, which so takes the westernmost column)
    # to its column and steps up to met4; each column runs
    # west onto its bias pin on met3, which steps up to met4 where the pin is met4
    # (the MIMs' top plates, where the bias pin sits on the plate's west edge, and
    # vdd's met4 line). Every horizontal run in the channel is on met2 or met3
    # but vdd's from the RF half, and so crosses the columns. vcas, vh and vv take
    # the three eastern columns side by side, alike from the RF half to their MIMs.
    set columns {vdd 1.5 g 3.1 gr 4.7 vcas 6.3 vh 7.9 vv 9.5}
    foreach {net rf_key} {g g_east gr gr vdd vdd vcas vcas vh vh vv vv} {
        set column [expr {$rf_east + [dict get $columns $net]}]
        lassign [dict get $rf_pins $rf_key] rf_layer - rf_low - rf_high
        set bias_key [expr {$net eq "vdd" ? "vdd_w" : $net}]
        lassign [dict get $bias_pins $bias_key] bias_layer - bias_low - bias_high
        set rf_middle [expr {($rf_low + $rf_high) / 2.0}]
        set bias_middle [expr {($bias_low + $bias_high) / 2.0}]

        # RF side: east to the column on the pin's layer, vias up to met4
        if {$rf_layer eq "metal3"} {
            core::rect metal3 $rf_east $rf_low [expr {$column + 0.4}] $rf_high
        } elseif {$rf_layer eq "metal4"} {
            core::rect metal4 $rf_east $rf_low [expr {$column + 0.4}] $rf_high
        } elseif {$rf_layer eq "metal2"} {
            core::rect metal2 $rf_east $rf_low [expr {$column + 0.4}] $rf_high
            core::rect metal3 [expr {$column - 0.4}] [expr {$rf_middle - 0.35}] [expr {$column + 0.4}] [expr {$rf_middle + 0.35}]
            core::rect via2 [expr {$column - 0.14}] [expr {$rf_middle - 0.14}] [expr {$column + 0.14}] [expr {$rf_middle + 0.14}]
        } else {
            error "lna_core: RF pin $rf_key on $rf_layer, expected metal2, metal3 or metal4"
        }
        if {$rf_layer ne "metal4"} {
            core::via via3 $column $rf_middle
        }

        # the column
        core::rect metal4 [expr {$column - 0.4}] [expr {min($rf_low, $bias_low)}] \
            [expr {$column + 0.4}] [expr {max($rf_high, $bias_high)}]

        # bias side: met3 west of the column to the pin, via3 at each end (the
        # pin's end only where the pin is met4)
        # (met3 kept 1.34 um from a MIM's capm, capm.11)
        core::rect metal3 [expr {$column - 0.4}] $bias_low [expr {$bias_west + 0.6}] $bias_high
        core::via via3 $column $bias_middle
        if {$bias_layer eq "metal4"} {
            core::via via3 [expr {$bias_west + 0.3}] $bias_middle
        } elseif {$bias_layer ne "metal3"} {
            error "lna_core: bias pin $bias_key on $bias_layer, expected metal3 or metal4"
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
    lassign [dict get $bias_pins att] layer xl yl xh yh
    core::label_port att 8 $layer $xl $yl $xh $yh

    select top cell
    file mkdir build/layout
    gds write build/layout/lna_core.gds
} message]} {
    puts stderr "lna_core: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
