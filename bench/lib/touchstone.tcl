# Touchstone 2-port file from the s2p deck (make s2p)

source [file join [file dirname [info script]] measure.tcl]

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

# run as the bench's post script, not when sourced by the tests
if {[file normalize [info script]] ne [file normalize $argv0]} return

measure::main {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set corner $env(SIGNOFF_CORNER)
    set rows [measure::table [file join $directory s2p.txt] 9]
    set comments [list \
        "Cuyvel lna, corner $corner, vdd $env(SIGNOFF_VDD) V, temperature $env(SIGNOFF_TEMP) C" \
        "netlist: ip/lna.sp with the extracted lna_top (build/extracted/lna_top.merged.spice), lumped Q = 10 coils" \
        "port 1: the input port, with the pad and ESD diodes (bench/parts/pad_esd.sp) inside the two-port" \
        "port 2: rfout, the mixer RF port; reference impedance 50 ohm at both ports" \
        "written by bench/lib/touchstone.tcl from bench/s2p.sp (signoff sim signoff/s2p/cuyvel.toml s2p)"]
    set path [file join build s2p lna_$corner.s2p]
    touchstone::write $path [touchstone::lines $rows $comments]
    puts "s2p_points = [llength $rows]"
}
