# Netlist reader: design point from known netlists, wiring pairs, missing parts

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root synth netlist.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test netlist-values {SPICE numbers with their scale suffixes} -body {
    lmap text {8.8n 171 2p 1meg 0.58N 60f 1.5k 4.148e-9 3.0uH} {format %.6g [netlist::value $text]}
} -result {8.8e-09 171 2e-12 1e+06 5.8e-10 6e-14 1500 4.148e-09 3e-06}

test netlist-garbled-value {a parameter that is no number fails} -body {
    netlist::value 8.8x
} -returnCodes error -result {not a number: '8.8x'}

test netlist-point {the test netlists give their sizes, continuation lines and estimates too} -body {
    set point [netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_core.sp]]
    set expected {m1_w 300 m1_l 0.15 m1_nf 70 m2_w 200 m2_l 0.25 m2_nf 44 lg 9.1e-9 ls 0.61e-9
                  rgate 1.5 ld 2.9e-9 rsh_w 6.5 rsh_l 2.2 ct_w 21 ct_l 22 cc_w 30 cc_l 32 cin_w 40
                  cin_l 41 lstrap 3e-12 cwire_in 55e-15 cwire_gate 0.0 cwire_d 0.0 cwire_rfout 20e-15}
    set wrong {}
    dict for {role value} $expected {
        if {![dict exists $point $role] || ($value == 0.0 ? [dict get $point $role] != 0.0
                : ![close_to [dict get $point $role] $value 1e-9])} {
            lappend wrong $role
        }
    }
    set wrong
} -result {}

test netlist-missing-instance {a netlist without M2 fails and names it} -body {
    netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_core_no_m2.sp]
} -returnCodes error -match glob -result {no instance xm2 in *netlist_core_no_m2.sp}

test netlist-missing-file {a missing netlist fails} -body {
    netlist::design_point [file join $cases nothing.sp] [file join $cases netlist_core.sp]
} -returnCodes error -match glob -result {missing netlist *nothing.sp}

test netlist-wiring {capacitances summed by pair, other nets as ground} -body {
    set pairs [netlist::wiring [file join $cases netlist_extracted.spice] {g c s d}]
    lmap value $pairs {expr {[string is double -strict $value] ? [format %.3g [expr {$value * 1e15}]] : $value}}
} -result {0 c 5 0 d 4 c g 15 g s 7}

cleanupTests
