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
    set point [netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_top.sp] \
        [file join $cases netlist_core.sp]]
    set expected {m1_w 300 m1_l 0.15 m1_nf 70 m2_w 220 m2_l 0.25 m2_nf 44 lg 9.1e-9 ls 0.61e-9
                  rgate 1.5 ld 2.9e-9 lstrap 3e-12 rsh_w 6.5 rsh_l 2.2 ct_w 21 ct_l 22
                  rshlp_w 6.5 rshlp_l 1.7 msh_w 48 msh_l 0.15 msh_nf 8}
    set wrong {}
    dict for {role value} $expected {
        if {![dict exists $point $role] || ![close_to [dict get $point $role] $value 1e-9]} {
            lappend wrong $role
        }
    }
    set wrong
} -result {}

# C = 2 fF/um2 (w + 0.15 um) (l + 0.15 um) a unit, the kit's typical card
test netlist-units {Cin's three and Cc's two units of unequal sizes read back summed} -body {
    set point [netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_top.sp] \
        [file join $cases netlist_core.sp]]
    list [dict get $point cin_units] [format %.6g [dict get $point cin_area]] \
        [close_to [dict get $point cin] 2.405335e-12 1e-9] \
        [dict get $point cc_units] [format %.6g [dict get $point cc_area]] \
        [close_to [dict get $point cc] 1.99169e-12 1e-9]
} -result {3 1184 1 2 985 1}

test netlist-unit-capacitance {one 22 x 22 um unit is 0.9812 pF, not its bare 0.968 pF} -body {
    format %.4f [expr {[netlist::mim_capacitance 22 22] * 1e12}]
} -result 0.9812

test netlist-unit-missing {a gap in the units' numbers fails and names them} -body {
    netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_top_gap.sp] \
        [file join $cases netlist_core.sp]
} -returnCodes error -match glob -result {units of xcin in *netlist_top_gap.sp are 1, 3, 4, not 1 to 3}

test netlist-unit-garbled {a unit whose size is no number fails} -body {
    netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_top_garbled.sp] \
        [file join $cases netlist_core.sp]
} -returnCodes error -result {not a number: '5x'}

test netlist-no-units {a lna_top without Cc's units fails} -body {
    netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_lna.sp] \
        [file join $cases netlist_core.sp]
} -returnCodes error -match glob -result {no instance xrsh in *netlist_lna.sp}

test netlist-missing-instance {a netlist without M2 fails and names its first group} -body {
    netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_top.sp] \
        [file join $cases netlist_core_no_m2.sp]
} -returnCodes error -match glob -result {no instance xm2a in *netlist_core_no_m2.sp}

# M2's groups: m2a 8, m2h 36 and m2v 24 fingers of 5 um. High gain has m2a and m2h
# on (44 fingers, 220 um), low gain m2a and m2v (32, 160 um); x is 8 / 32, where
# m2a over m2a + m2h would be 8 / 44 and m2v's share 24 / 32
test netlist-m2-groups {M2's groups give each state's width and x = 1/4 from the finger counts} -body {
    set point [netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_top.sp] \
        [file join $cases netlist_core.sp]]
    lmap key {m2a_nf m2h_nf m2v_nf m2_w m2_nf m2_w_low m2_nf_low steer} {format %.6g [dict get $point $key]}
} -result {8 36 24 220 44 160 32 0.25}

test netlist-m2-core-alone {the core file alone gives the same groups} -body {
    set groups [netlist::core_groups [file join $cases netlist_core.sp]]
    list [format %.6g [dict get $groups steer]] [format %.6g [dict get $groups m2v_w]]
} -result {0.25 120}

test netlist-m2-missing-group {a core without M2v fails and names it} -body {
    netlist::core_groups [file join $cases netlist_core_no_m2v.sp]
} -returnCodes error -match glob -result {no instance xm2v in *netlist_core_no_m2v.sp}

test netlist-m2-wrong-drain {a steering group into d, not vdd, fails} -body {
    netlist::core_groups [file join $cases netlist_core_m2v_into_d.sp]
} -returnCodes error -match glob -result {xm2v in *netlist_core_m2v_into_d.sp drains into d, not vdd}

test netlist-m2-wrong-source {a group whose source is not node c fails} -body {
    netlist::core_groups [file join $cases netlist_core_m2_source.sp]
} -returnCodes error -match glob -result {xm2a in *netlist_core_m2_source.sp has its source on s, not c}

test netlist-m2-garbled {a group's finger count that is no number fails} -body {
    netlist::core_groups [file join $cases netlist_core_m2_garbled.sp]
} -returnCodes error -result {not a number: '3x6'}

test netlist-m2-finger {a group of other fingers fails: x is a finger ratio only at one finger} -body {
    netlist::core_groups [file join $cases netlist_core_m2_finger.sp]
} -returnCodes error -match glob -result {xm2v in *netlist_core_m2_finger.sp has fingers of 4.5 um, m2a 5.0 um}

test netlist-missing-segment {a lna_top without Rsh's low-power segment fails and names it} -body {
    netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_top_no_rshlp.sp] \
        [file join $cases netlist_core.sp]
} -returnCodes error -match glob -result {no instance xrshlp in *netlist_top_no_rshlp.sp}

test netlist-missing-switch {a lna_top without the segment's switch fails and names it} -body {
    netlist::design_point [file join $cases netlist_lna.sp] [file join $cases netlist_top_no_switch.sp] \
        [file join $cases netlist_core.sp]
} -returnCodes error -match glob -result {no instance xmsh in *netlist_top_no_switch.sp}

test netlist-missing-file {a missing netlist fails} -body {
    netlist::design_point [file join $cases nothing.sp] [file join $cases netlist_top.sp] \
        [file join $cases netlist_core.sp]
} -returnCodes error -match glob -result {missing netlist *nothing.sp}

proc femto {pairs} {
    lmap value $pairs {expr {[string is double -strict $value] ? [format %.3g [expr {$value * 1e15}]] : $value}}
}

test netlist-wiring {extracted lna_top's nets by role, summed by pair, other nets as ground} -body {
    femto [netlist::wiring [file join $cases netlist_top_extracted.spice]]
} -result {0 d 50 0 g 7 0 in 30 0 rfout 17 c d 10 d rfout 80 g s 25 in pad 100}

test netlist-wiring-names {names passed in: lna_core's own nets} -body {
    femto [netlist::wiring [file join $cases netlist_extracted.spice] {g g c c s s d d}]
} -result {0 c 5 0 d 4 c g 15 g s 7}

cleanupTests
