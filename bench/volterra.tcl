# Two-tone IIP3 by Volterra series on lna_top (command bench volterra, cell lna_top):
# model/volterra.tcl's analysis, with M1 and M2 searched in a copy of the netlist
# whose nets carry the names that the search takes (bench/devices.tcl)

set bench [file dirname [file normalize [info script]]]
source [file join $bench .. model volterra.tcl]
source [file join $bench devices.tcl]
set volterra::bench $bench

rename volterra::find_device volterra::find_device_by_name
proc volterra::find_device {netlist gate channel voltages} {
    set view [devices::view $netlist [file join $::env(SIGNOFF_DIR) devices.spice]]
    find_device_by_name $view $gate $channel $voltages
}

measure::main {
    volterra::main
}
