# Deck runner of the command benches: parameters reach the body, errors fail

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root bench lib deck.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test deck-divider {a 3 k over 1 k divider of 2 V gives 0.5 V} -body {
    set directory [makeDirectory divider]
    set figures [deck::run divider $directory [list [file join $cases deck_divider.sp]] \
        [dict create top 2 upper 3k lower 1k]]
    near [dict get $figures out_v] 0.5 1e-6
} -result 1

test deck-divider-swapped {the swapped divider gives 1.5 V} -body {
    set directory [makeDirectory swapped]
    set figures [deck::run swapped $directory [list [file join $cases deck_divider.sp]] \
        [dict create top 2 upper 1k lower 3k]]
    near [dict get $figures out_v] 1.5 1e-6
} -result 1

test deck-missing {a missing body fails before ngspice runs} -body {
    deck::run missing [makeDirectory missing] [list [file join $cases no_such_deck.sp]]
} -returnCodes error -match glob -result {*missing input*}

test deck-error {an ngspice error fails the run, even with figures printed} -body {
    deck::run bad [makeDirectory bad] [list [file join $cases deck_bad_model.sp]]
} -returnCodes error -match glob -result {bad:*}

test deck-garbled {a figure that is not a number fails} -body {
    deck::figures garbled "gain_db = nan\n"
} -returnCodes error -match glob -result {*not a number*}

test deck-require {a figure that was not printed fails} -body {
    deck::require run [dict create idd_ma 2.9] {idd_ma gain_db}
} -returnCodes error -match glob -result {*no gain_db*}

test deck-parameter-after-header {a parameter given to the run wins over the header's} -body {
    set directory [makeDirectory header]
    set figures [deck::run header $directory [list [file join $cases deck_header_lp.sp] \
        [file join $cases deck_divider.sp]] [dict create top 2 upper 3k lower 1k]]
    near [dict get $figures out_v] 0.5 1e-6
} -result 1

test deck-setting {SIGNOFF_LP gives the setting, 0 when unset, and a garbled one fails} -body {
    set saved [array get ::env SIGNOFF_LP]
    unset -nocomplain ::env(SIGNOFF_LP)
    set unset [deck::setting]
    set ::env(SIGNOFF_LP) 1.0
    set high [deck::setting]
    set ::env(SIGNOFF_LP) 0
    set low [deck::setting]
    set ::env(SIGNOFF_LP) 0.5
    set garbled [catch {deck::setting}]
    unset ::env(SIGNOFF_LP)
    array set ::env $saved
    list $unset $high $low $garbled
} -result {0 1 0 1}

test deck-gain {SIGNOFF_ATT gives the gain, 0 when unset, and a garbled one fails} -body {
    set saved [array get ::env SIGNOFF_ATT]
    unset -nocomplain ::env(SIGNOFF_ATT)
    set unset [deck::gain]
    set ::env(SIGNOFF_ATT) 1.0
    set low [deck::gain]
    set ::env(SIGNOFF_ATT) 0
    set high [deck::gain]
    set ::env(SIGNOFF_ATT) 0.5
    set garbled [catch {deck::gain}]
    unset ::env(SIGNOFF_ATT)
    array set ::env $saved
    list $unset $low $high $garbled
} -result {0 1 0 1}

test deck-gain-parameter {the run's gain reaches the body as att, unless the run gives its own} -body {
    set saved [array get ::env SIGNOFF_ATT]
    set ::env(SIGNOFF_ATT) 1
    set directory [makeDirectory gain]
    deck::run gain $directory [list [file join $cases deck_divider.sp]] \
        [dict create top 2 upper 3k lower 1k]
    deck::run gain_own $directory [list [file join $cases deck_divider.sp]] \
        [dict create top 2 upper 3k lower 1k att 0]
    unset ::env(SIGNOFF_ATT)
    array set ::env $saved
    list [regexp -line {^\.param att = 1$} [viewFile gain.cir $directory]] \
        [regexp -line {^\.param att = 0$} [viewFile gain_own.cir $directory]]
} -result {1 1}

cleanupTests
