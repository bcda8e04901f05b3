# Touchstone writer: known two-ports, port order, both settings and both gains, missing and garbled data

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root bench lib touchstone.tcl]

proc data_lines {path} {
    lrange [touchstone::lines [measure::table $path 9] {corner}] 2 end
}

test touchstone-header {comments first, then the option line} -body {
    lrange [touchstone::lines [measure::table [file join $cases touchstone_through.txt] 9] {{corner tt}}] 0 1
} -result {{! corner tt} {# GHz S RI R 50}}

test touchstone-through {a matched 50 ohm through: S21 = S12 = 1, S11 = S22 = 0, GHz} -body {
    data_lines [file join $cases touchstone_through.txt]
} -result {{0.1 0 0 1 0 1 0 0 0} {2.4 0 0 1 0 1 0 0 0}}

# 50 ohm in series between 50 ohm ports: S11 = R / (R + 100) = 0.2, S21 = 100 / (R + 100) = 0.8
test touchstone-series-r {a series 50 ohm: S11 0.2, S21 0.8} -body {
    data_lines [file join $cases touchstone_series_r.txt]
} -result {{1 0.2 0 0.8 0 0.8 0 0.2 0}}

test touchstone-order {an amplifier: S21 before S12, as Touchstone's two-port order is S11 S21 S12 S22} -body {
    lassign [lindex [data_lines [file join $cases touchstone_amplifier.txt]] 0] \
        frequency r11 i11 r21 i21 r12 i12 r22 i22
    list $r21 $i21 $r12 $i12
} -result {5 -2 0.01 0.02}

test touchstone-missing {a missing data file fails} -body {
    data_lines [file join $cases nothing.txt]
} -returnCodes error -match glob -result {*nothing.txt: missing}

test touchstone-garbled {a short row fails} -body {
    data_lines [file join $cases touchstone_garbled.txt]
} -returnCodes error -match glob -result {*touchstone_garbled.txt:1: 6 columns, expected 9}

test touchstone-empty {an empty data file fails} -setup {
    set path [makeFile "" empty.txt]
} -body {
    data_lines $path
} -returnCodes error -match glob -result {*no rows}

test touchstone-zero-frequency {a row at 0 Hz fails} -body {
    touchstone::lines {{0 0 0 1 0 1 0 0 0}} {}
} -returnCodes error -result {frequency 0 is not positive}

test touchstone-names {each setting and gain its own file name} -body {
    list [touchstone::name tt 0] [touchstone::name ss_cold 1] [touchstone::name ff_hot 1.0] \
        [touchstone::name tt 0 1] [touchstone::name ss_hot 1 1.0] [touchstone::name ff_cold 1 0]
} -result {lna_tt.s2p lna_ss_cold_lp.s2p lna_ff_hot_lp.s2p lna_tt_att.s2p lna_ss_hot_lp_att.s2p lna_ff_cold_lp.s2p}

test touchstone-names-garbled {a gain of 0.5 fails} -body {
    touchstone::name tt 0 0.5
} -returnCodes error -result {setting '0.5' is neither 0 nor 1}

# a deck's run folder from case files, and the post's file in a folder of its own
proc post_run {bias asked {gain touchstone_gain_high.txt} {asked_att 0}} {
    global cases
    set directory [makeDirectory run[incr ::runs]]
    file copy -force [file join $cases $bias] [file join $directory bias.txt]
    file copy -force [file join $cases touchstone_through.txt] [file join $directory s2p.txt]
    if {$gain ne ""} {
        file copy -force [file join $cases $gain] [file join $directory gain.txt]
    }
    set path [touchstone::post $directory [file join $directory out] tt 1.8 27 $asked $asked_att]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    list [file tail $path] {*}[lrange $lines 1 3] [lsearch -inline -glob $lines {! written by *}]
}

test touchstone-post-full {lp low: lna_tt.s2p, its setting, gain and bias in the header} -body {
    post_run touchstone_bias_full.txt 0
} -result {lna_tt.s2p {! setting: lp low, full power} {! gain: att low, high gain} {! bias: supply current 2.498 mA, M1 2.313 mA} {! written by bench/lib/touchstone.tcl from bench/s2p.sp (signoff sim signoff/s2p/cuyvel.toml s2p)}}

test touchstone-post-lp {lp high: lna_tt_lp.s2p, its setting, gain and bias in the header} -body {
    post_run touchstone_bias_lp.txt 1
} -result {lna_tt_lp.s2p {! setting: lp high, low power} {! gain: att low, high gain} {! bias: supply current 1.241 mA, M1 1.149 mA} {! written by bench/lib/touchstone.tcl from bench/s2p.sp (signoff sim signoff/s2p/cuyvel.toml s2p --at lp=1)}}

test touchstone-post-att {att high: lna_tt_att.s2p, low gain in the header and the command} -body {
    post_run touchstone_bias_full.txt 0 touchstone_gain_low.txt 1
} -result {lna_tt_att.s2p {! setting: lp low, full power} {! gain: att high, low gain} {! bias: supply current 2.498 mA, M1 2.313 mA} {! written by bench/lib/touchstone.tcl from bench/s2p.sp (signoff sim signoff/s2p/cuyvel.toml s2p --at att=1)}}

test touchstone-post-lp-att {lp and att high: lna_tt_lp_att.s2p} -body {
    post_run touchstone_bias_lp.txt 1 touchstone_gain_low.txt 1
} -result {lna_tt_lp_att.s2p {! setting: lp high, low power} {! gain: att high, low gain} {! bias: supply current 1.241 mA, M1 1.149 mA} {! written by bench/lib/touchstone.tcl from bench/s2p.sp (signoff sim signoff/s2p/cuyvel.toml s2p --at lp=1 --at att=1)}}

test touchstone-post-att-asked {a deck that ran high gain where low gain was asked fails} -body {
    post_run touchstone_bias_full.txt 0 touchstone_gain_high.txt 1
} -returnCodes error -result {the deck ran att = 0, the run asked for att = 1}

test touchstone-post-att-asked-high {a deck that ran low gain where high gain was asked fails} -body {
    post_run touchstone_bias_full.txt 0 touchstone_gain_low.txt 0
} -returnCodes error -result {the deck ran att = 1, the run asked for att = 0}

test touchstone-post-gain-garbled {a gain of 0.5 fails} -body {
    post_run touchstone_bias_full.txt 0 touchstone_gain_half.txt 0
} -returnCodes error -result {setting '5.00000000e-01' is neither 0 nor 1}

test touchstone-post-gain-short {a gain file without its value fails} -body {
    post_run touchstone_bias_full.txt 0 touchstone_gain_short.txt 0
} -returnCodes error -match glob -result {*gain.txt:1: 1 columns, expected 2}

test touchstone-post-no-gain {a run folder without gain.txt fails} -body {
    post_run touchstone_bias_full.txt 0 ""
} -returnCodes error -match glob -result {*gain.txt: missing}

test touchstone-post-asked {a deck that ran lp low where lp high was asked fails} -body {
    post_run touchstone_bias_full.txt 1
} -returnCodes error -result {the deck ran lp = 0, the run asked for lp = 1}

test touchstone-post-asked-low {a deck that ran lp high where lp low was asked fails} -body {
    post_run touchstone_bias_lp.txt 0
} -returnCodes error -result {the deck ran lp = 1, the run asked for lp = 0}

# 3.0 mA lies in lp low's window (1.5 to 5.0 mA) only, 1.0 mA in lp high's (0.6 to 2.5 mA) only
test touchstone-post-window-lp {3.0 mA with lp high is outside its window} -body {
    post_run touchstone_bias_lp_3ma.txt 1
} -returnCodes error -result {supply current 3 mA outside the bias window of lp = 1; no file written}

test touchstone-post-window-full {1.0 mA with lp low is outside its window} -body {
    post_run touchstone_bias_full_1ma.txt 0
} -returnCodes error -result {supply current 1 mA outside the bias window of lp = 0; no file written}

test touchstone-post-setting-garbled {a setting of 0.5 fails} -body {
    post_run touchstone_bias_half.txt 0
} -returnCodes error -result {setting '0.5' is neither 0 nor 1}

test touchstone-post-no-bias {a run folder without bias.txt fails} -body {
    touchstone::post [makeDirectory empty_run] [makeDirectory empty_out] tt 1.8 27 0
} -returnCodes error -match glob -result {*bias.txt: missing}

cleanupTests
