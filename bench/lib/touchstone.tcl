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

# File name of a corner and setting: lna_CORNER.s2p, lna_CORNER_lp.s2p with lp high
proc touchstone::name {corner lp} {
    string cat lna_ $corner [expr {[measure::setting $lp] ? "_lp" : ""}] .s2p
}

proc touchstone::setting_comment {lp} {
    expr {[measure::setting $lp] ? "setting: lp high, low power" : "setting: lp low, full power"}
}

# One run's file from its folder: the setting the deck ran (bias.txt) must be
# the one asked for and its supply current in that setting's bias window.
# Returns the file's path.
proc touchstone::post {directory folder corner vdd temp asked} {
    lassign [measure::bias [file join $directory bias.txt]] idd id_m1 lp
    if {$lp != $asked} {
        error "the deck ran lp = $lp, the run asked for lp = $asked"
    }
    if {![measure::in_window $idd $lp]} {
        error [format "supply current %.4g mA outside the bias window of lp = %d; no file written" $idd $lp]
    }
    set rows [measure::table [file join $directory s2p.txt] 9]
    set command "signoff sim signoff/s2p/cuyvel.toml s2p[expr {$lp ? { --at lp=1} : {}}]"
    set comments [list \
        "Cuyvel lna, corner $corner, vdd $vdd V, temperature $temp C" \
        [setting_comment $lp] \
        [format "bias: supply current %.3f mA, M1 %.3f mA" $idd $id_m1] \
        "netlist: ip/lna.sp with the extracted lna_top (build/extracted/lna_top.merged.spice), lumped Q = 10 coils" \
        "port 1: the input port, with the pad and ESD diodes (bench/parts/pad_esd.sp) inside the two-port" \
        "port 2: rfout, the mixer RF port; reference impedance 50 ohm at both ports" \
        "written by bench/lib/touchstone.tcl from bench/s2p.sp ($command)"]
    set path [file join $folder [name $corner $lp]]
    write $path [lines $rows $comments]
    return $path
}

# run as the bench's post script, not when sourced by the tests
if {[file normalize [info script]] ne [file normalize $argv0]} return

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set path [touchstone::post $directory [file join build s2p] $env(SIGNOFF_CORNER) \
        $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) [deck::setting]]
    set rows [measure::table [file join $directory s2p.txt] 9]
    puts "s2p_points = [llength $rows]"
}
