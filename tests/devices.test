# M1 and M2 of the extracted lna_top under the names volterra's search takes
# (bench/devices.tcl): renamed devices, untouched wires, a foreign netlist

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root bench devices.tcl]
source [file join $root model volterra.tcl]

test devices-renamed {M1 and M2 are found with gates g and vcas} -body {
    set view [devices::view [file join $cases devices_top.spice] [makeFile {} view.spice]]
    set voltages {g 0.8 s 0.05 c 0.35 vcas 1.2 d 1.8 vss 0.0}
    list [lrange [volterra::find_device $view g {c s} $voltages] 0 2] \
        [lrange [volterra::find_device $view vcas {c d} $voltages] 0 2]
} -result {{c s vss} {d c vss}}

test devices-wires-kept {capacitors and MIMs keep their nets} -body {
    set handle [open [devices::view [file join $cases devices_top.spice] [makeFile {} view.spice]] r]
    set text [read $handle]
    close $handle
    list [regexp -line {^Cw5 d xcore_c } $text] [regexp -line {^X12 d rfout } $text] \
        [regexp -line {^\.subckt lna_top rfin lg_in gate } $text]
} -result {1 1 1}

test devices-swapped {M1's drain and source in the other order are still M1} -body {
    set path [makeFile "X3 s gate xcore_c vss sky130_fd_pr__nfet_01v8 w=1 ad=1 as=2 pd=1 ps=2 l=0.15" swapped.spice]
    set view [devices::view $path [makeFile {} view.spice]]
    lrange [volterra::find_device $view g {c s} {g 0.8 s 0.05 c 0.35 vss 0.0}] 0 1
} -result {c s}

test devices-foreign {a netlist with neither naming fails} -body {
    devices::view [file join $cases devices_other.spice] [makeFile {} view.spice]
} -returnCodes error -match glob -result {*neither lna_top's extracted nets*}

test devices-missing {a missing netlist fails} -body {
    devices::view [file join $cases no_such.spice] [makeFile {} view.spice]
} -returnCodes error -match glob -result {*no_such.spice*}

cleanupTests
