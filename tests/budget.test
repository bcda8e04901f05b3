# Error budget's comparison: figures from a run's output, NF and Zin verdicts

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set argv0 budget.test
source [file join $root bench budget.tcl]

test budget-figures {name = number lines are read, others passed over} -body {
    figures "note: start\nnf_db = 2.72\nzin_re = 47.1\nm1_id_ma = 2.3067\n" {nf_db zin_re} run
} -result {nf_db 2.72 zin_re 47.1 m1_id_ma 2.3067}

test budget-figures-missing {a required figure that was not printed fails} -body {
    figures "nf_db = 2.72\n" {nf_db zin_re} run
} -returnCodes error -result {run printed no zin_re}

test budget-figures-garbled {a figure that is no number fails} -body {
    figures "nf_db = 2.7x\n" {nf_db} run
} -returnCodes error -result {run: garbled figure 'nf_db = 2.7x'}

test budget-figures-error {an ngspice error line fails the run} -body {
    figures "Error: no such vector nf\nnf_db = 2.72\n" {nf_db} run
} -returnCodes error -result {run: Error: no such vector nf}

test budget-nf {the difference keeps its sign, the limit holds in both directions} -body {
    lmap pair {{2.60 2.78} {2.78 2.60} {2.40 2.78} {3.10 2.78}} {
        lassign [nf_verdict {*}$pair 0.3] difference verdict
        format "%+.2f %s" $difference $verdict
    }
} -result {{-0.18 pass} {+0.18 pass} {-0.38 miss} {+0.32 miss}}

test budget-zin {distance over ngspice's magnitude: 3-4-5 cases, and a factor of 2 misses} -body {
    lmap case {{53 4 50 0} {50 0 53 4} {44 -8 40 -8} {100 0 50 0}} {
        lassign [zin_verdict {*}$case 10.0] percent verdict
        format "%.1f %s" $percent $verdict
    }
} -result {{10.0 pass} {9.4 pass} {9.8 pass} {100.0 miss}}

test budget-zin-zero {ngspice's Zin at zero cannot be judged} -body {
    zin_verdict 1 1 0 0 10.0
} -returnCodes error -result {ngspice's Zin is zero}

# settings: the deck's setting line, the setting the deck ran in, the load each has
proc case_text {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test budget-setting-deck {the one .param lp = 0 line is set, nothing else moves} -body {
    set text [budget::setting_deck [case_text budget_deck_lp.sp] 1]
    list [regexp -all -line {^\.param lp = 1$} $text] [regexp -all -line {^\.param lpx = 0$} $text] \
        [regexp -all -line {^\* \.param lp = 0 in a comment stays$} $text] \
        [string equal [budget::setting_deck [case_text budget_deck_lp.sp] 0] [case_text budget_deck_lp.sp]]
} -result {1 1 1 1}

test budget-setting-deck-missing {a deck without its setting line fails} -body {
    budget::setting_deck [case_text budget_deck_no_lp.sp] 1
} -returnCodes error -result {the deck has 0 lines '.param lp = 0', not one}

test budget-setting-deck-twice {a deck with two setting lines fails} -body {
    budget::setting_deck "[case_text budget_deck_lp.sp]\n.param lp = 0\n" 1
} -returnCodes error -result {the deck has 2 lines '.param lp = 0', not one}

test budget-setting-deck-value {a setting other than 0 or 1 fails} -body {
    budget::setting_deck [case_text budget_deck_lp.sp] 2
} -returnCodes error -result {setting lp is '2', neither 0 nor 1}

test budget-deck-setting {lp's voltage gives the setting the deck ran in; none fails} -body {
    list [deck_setting {lp_v 1.8} 1.8] [deck_setting {lp_v 0} 1.8] [deck_setting {lp_v 0.6} 1.8] \
        [catch {deck_setting {nf_db 2.7} 1.8} message] $message
} -result {1 0 0 1 {the deck printed no lp_v}}

# 1 / 20 mS is 50 ohm: 300 || (250 + 50) = 150, and 250 || (300 + 50) = 145.83
test budget-load {both segments and the switch while lp is low, xrsh alone while high, in both orders} -body {
    lmap case {{0 300 250 20} {0 250 300 20} {1 300 250 20} {1 250 300 1e-6}} {
        lassign $case lp a b g
        format %.2f [load_ohm $lp [dict create rsh_a_ohm $a rsh_b_ohm $b rsh_switch_ms $g]]
    }
} -result {150.00 145.83 300.00 250.00}

test budget-load-missing-segment {a deck without the second segment fails} -body {
    load_ohm 0 {rsh_a_ohm 340 rsh_switch_ms 20}
} -returnCodes error -result {no rsh_b_ohm: Rsh's segment is missing}

test budget-load-missing-switch {a deck without the segment's switch fails, in either setting} -body {
    list [catch {load_ohm 1 {rsh_a_ohm 340 rsh_b_ohm 255}} message] $message
} -result {1 {no rsh_switch_ms: Rsh's segment is missing}}

test budget-load-open-switch {a switch that does not conduct while lp is low fails} -body {
    load_ohm 0 {rsh_a_ohm 340 rsh_b_ohm 255 rsh_switch_ms 0}
} -returnCodes error -result {the segment's switch conducts 0 mS while lp is low}

test budget-load-garbled {a segment that is no number fails} -body {
    load_ohm 1 {rsh_a_ohm 34x rsh_b_ohm 255 rsh_switch_ms 20}
} -returnCodes error -result {rsh_a_ohm is '34x', no number}

test budget-extracted-names {the extracted block's devices by their nets: M2's groups, both segments, the switch, not lp's inverter} -body {
    set names [budget::extracted_names [case_text budget_top_extracted.spice]]
    lmap key {M1_NAME M2_NAME M2H_NAME M2V_NAME RSH_NAME RSHLP_NAME MSH_NAME SEG_NET CIN_SUM CC_SUM CT_SUM} {dict get $names $key}
} -result {x7 x20 x21 x23 x140 x129 x45 rshlp {@c.xlna.xtop.x6.c1[capacitance] + @c.xlna.xtop.x171.c1[capacitance]} {@c.xlna.xtop.x47.c1[capacitance]} {@c.xlna.xtop.x118.c1[capacitance]}}

test budget-extracted-no-m2v {an extracted block without M2v, the group into vdd, fails} -body {
    budget::extracted_names [case_text budget_top_extracted_no_m2v.spice] case
} -returnCodes error -result {no M2V_NAME device in case}

test budget-extracted-no-segment {an extracted block without the second segment fails} -body {
    budget::extracted_names [case_text budget_top_extracted_no_rshlp.spice] case
} -returnCodes error -result {no RSHLP_NAME device in case}

# low gain: the deck's att line, the gain the deck ran in, M2 in each state

test budget-gain-deck {the one .param att = 0 line is set, lp's line stays} -body {
    set deck "[case_text budget_deck_lp.sp].param att = 0\n"
    set text [budget::gain_deck $deck 1]
    list [regexp -all -line {^\.param att = 1$} $text] [regexp -all -line {^\.param lp = 0$} $text] \
        [regexp -all -line {^\.param att = 0$} $text] [string equal [budget::gain_deck $deck 0] $deck]
} -result {1 1 0 1}

test budget-gain-deck-missing {a deck without its att line fails} -body {
    budget::gain_deck [case_text budget_deck_lp.sp] 1
} -returnCodes error -result {the deck has 0 lines '.param att = 0', not one}

test budget-gain-deck-value {a gain other than 0 or 1 fails} -body {
    budget::gain_deck [case_text budget_deck_lp.sp] 2
} -returnCodes error -result {gain att is '2', neither 0 nor 1}

test budget-deck-gain {att's voltage gives the gain the deck ran in; none fails} -body {
    list [deck_gain {att_v 1.8} 1.8] [deck_gain {att_v 0} 1.8] [deck_gain {att_v 1.0} 1.8] \
        [catch {deck_gain {lp_v 1.8} 1.8} message] $message
} -result {1 0 1 1 {the deck printed no att_v}}

# groups of unequal widths: 40 um into d always, 180 um into d in high gain, 120 um into vdd in low
test budget-m2-state {high gain: the groups into d on, x 1, M2v off; low gain: M2a and M2v on, x, M2h off} -body {
    set point {m2_w 220 m2_w_low 160 steer 0.25 m2h_w 180 m2v_w 120}
    list [lmap value [m2_state $point 0] {format %.4g $value}] [lmap value [m2_state $point 1] {format %.4g $value}] \
        [catch {m2_state $point 2} message] $message
} -result {{0.00022 1 0.00012} {0.00016 0.25 0.00018} 1 {gain att is '2', neither 0 nor 1}}

# by device: unequal figures for each group, so that a swap of M2a, M2h or M2v shows
set by_op {m1 0.24 m2a 1.40 m2h 0.002 m2v 0.28 rsh 1.05 ld_loss 0.38 gate_resistance 0.045
           lg_loss 0.35 ls_loss 0.013 f_minus_1 3.82}
set by_result {factor 4.5 shares {m1_channel 0.2 m1_gate 0.06 m2 0.08 partition 1.4 rsh 0.98 ld_loss 0.34
               gate_resistance 0.045 lg_loss 0.349 ls_loss 0.012} groups {m2a 1.25 m2v 0.26}}
proc by_rows {att} {
    lmap row [by_device $::by_result $::by_op $att] {
        lassign $row label script spice
        list $label [share_text $script] [share_text $spice]
    }
}

test budget-by-device-low {low gain: M2a into d, M2v into vdd, M2h off; the rest is F - 1 less every row} -body {
    by_rows 1
} -result {{M1 0.260 0.240} {{M2 into d} 1.250 1.400} {{M2 into vdd} 0.260 0.280} {{M2 off} - 0.002} {{M2 through c} 0.080 -} {{M2 partition} 1.400 -} {Rsh 0.980 1.050} {{Ld loss} 0.340 0.380} {Rgate 0.045 0.045} {{Lg loss} 0.349 0.350} {{Ls loss} 0.012 0.013} {rest - 0.060} {{F - 1} 3.500 3.820}}

test budget-by-device-high {high gain: M2a and M2h into d, M2v off, nothing into vdd} -body {
    lrange [by_rows 0] 1 3
} -result {{{M2 into d} 1.250 1.402} {{M2 into vdd} 0.260 0.000} {{M2 off} - 0.280}}

test budget-by-device-missing {a deck that printed no M2v fails} -body {
    by_device $by_result [dict remove $by_op m2v] 1
} -returnCodes error -result {the deck printed no m2v}

test budget-nf-low-gain {the low gain's 0.5 dB holds in both directions, and a doubled difference misses} -body {
    lmap pair {{6.45 6.83} {7.21 6.83} {6.20 6.83} {7.40 6.83}} {
        lassign [nf_verdict {*}$pair 0.5] difference verdict
        format "%+.2f %s" $difference $verdict
    }
} -result {{-0.38 pass} {+0.38 pass} {-0.63 miss} {+0.57 miss}}

cleanupTests
