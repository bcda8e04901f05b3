# Touchstone 2-port file from the s2p deck (make s2p)

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval touchstone {}

# Lines of a file in GHz, real and imaginary, 50 ohm. Rows are the deck's wrdata
# columns: frequency (Hz), then Re, Im of S11, S21, S12, S22, the order that
# Touchstone wants for two ports.
proc touchstone::lines {rows comments} {
    set lines [lmap comment $comments {string cat "! " $comment}]
    lappend lines "# GHz S RI R 50"
    foreach row $rows {
        if {[llength $row] != 9} {
            error "[llength $row] columns, expected 9"
        }
        set values [lassign $row frequency]
        if {$frequency <= 0} {
            error "frequency $frequency is not positive"
        }
        lappend lines [join [concat [format %.9g [expr {$frequency / 1e9}]] \
            [lmap value $values {format %.9g $value}]] " "]
    }
    return $lines
}

proc touchstone::write {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# File name of a corner, setting and gain: lna_CORNER.s2p, then _lp with lp
# high and _att with att high (low gain): lna_CORNER_lp_att.s2p with both
proc touchstone::name {corner lp {att 0}} {
    string cat lna_ $corner [expr {[measure::setting $lp] ? "_lp" : ""}] \
        [expr {[measure::setting $att] ? "_att" : ""}] .s2p
}

proc touchstone::setting_comment {lp} {
    expr {[measure::setting $lp] ? "setting: lp high, low power" : "setting: lp low, full power"}
}

proc touchstone::gain_comment {att} {
    expr {[measure::setting $att] ? "gain: att high, low gain" : "gain: att low, high gain"}
}

# The gain the deck ran, from its gain.txt: one row of ngspice's wrdata of a
# constant, the value in the second column (0 high gain, 1 low gain)
proc touchstone::gain {path} {
    set rows [measure::table $path 2]
    if {[llength $rows] != 1} {
        error "$path: [llength $rows] rows, expected 1"
    }
    measure::setting [lindex $rows 0 1]
}

# One run's file from its folder: the setting (bias.txt) and the gain
# (gain.txt) the deck ran must be the ones asked for, and its supply current
# in that setting's bias window. Returns the file's path.
proc touchstone::post {directory folder corner vdd temp asked {asked_att 0}} {
    lassign [measure::bias [file join $directory bias.txt]] idd id_m1 lp
    if {$lp != $asked} {
        error "the deck ran lp = $lp, the run asked for lp = $asked"
    }
    set att [gain [file join $directory gain.txt]]
    if {$att != [measure::setting $asked_att]} {
        error "the deck ran att = $att, the run asked for att = $asked_att"
    }
    if {![measure::in_window $idd $lp]} {
        error [format "supply current %.4g mA outside the bias window of lp = %d; no file written" $idd $lp]
    }
    set rows [measure::table [file join $directory s2p.txt] 9]
    set command "signoff sim signoff/s2p/cuyvel.toml s2p[expr {$lp ? { --at lp=1} : {}}][expr {$att ? { --at att=1} : {}}]"
    set comments [list \
        "Cuyvel lna, corner $corner, vdd $vdd V, temperature $temp C" \
        [setting_comment $lp] \
        [gain_comment $att] \
        [format "bias: supply current %.3f mA, M1 %.3f mA" $idd $id_m1] \
        "netlist: ip/lna.sp with the extracted lna_top (build/extracted/lna_top.merged.spice), lumped Q = 10 coils" \
        "port 1: the input port, with the pad and ESD diodes (bench/parts/pad_esd.sp) inside the two-port" \
        "port 2: rfout, the mixer RF port; reference impedance 50 ohm at both ports" \
        "written by bench/lib/touchstone.tcl from bench/s2p.sp ($command)"]
    set path [file join $folder [name $corner $lp $att]]
    write $path [lines $rows $comments]
    return $path
}

# run as the bench's post script, not when sourced by the tests
if {[file normalize [info script]] ne [file normalize $argv0]} return

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set path [touchstone::post $directory [file join build s2p] $env(SIGNOFF_CORNER) \
        $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) [deck::setting] [deck::gain]]
    set rows [measure::table [file join $directory s2p.txt] 9]
    puts "s2p_points = [llength $rows]"
}
