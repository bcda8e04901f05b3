# Two-tone IIP3 by Volterra series on lna_top (command bench volterra, cell lna_top):
# model/volterra.tcl's analysis, which finds M1 and M2 by lna_top's extracted nets

set bench [file dirname [file normalize [info script]]]
source [file join $bench .. model volterra.tcl]
set volterra::bench $bench

measure::main {
    volterra::main
}
