# Finger merge of the extracted core: sums, orientation, other lines, bad input

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root layout merge.tcl]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# the merged line of the 0.15 um device, as a dict of its parameters
proc merged_device {text} {
    foreach line [split $text \n] {
        if {[string match "X0 *" $line]} {
            set words [regexp -all -inline {\S+} $line]
            set values [dict create nets [lrange $words 1 4]]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set values $key $value
            }
            return $values
        }
    }
    error "no X0"
}

test merge-sums {four fingers become one: widths and nf add, areas follow drain and source} -body {
    set device [merged_device [merge::netlist [read_case merge_fingers.spice]]]
    list [dict get $device nets] [dict get $device w] [dict get $device nf] \
        [dict get $device ad] [dict get $device as] [dict get $device pd] [dict get $device ps]
} -result {{a g b vss} 16 4 1503 8 16 24}

test merge-length {a finger of another length stays a device of its own} -body {
    set text [merge::netlist [read_case merge_fingers.spice]]
    list [regexp -line {^X3 a g b vss sky130_fd_pr__nfet_01v8 w=4 .* l=0.25 nf=1$} $text] \
        [llength [regexp -all -inline -line {^X\d+ .*fet} $text]]
} -result {1 2}

test merge-other-lines {resistors, capacitors and subcircuit lines stay in place} -body {
    set lines [split [merge::netlist [read_case merge_fingers.spice]] \n]
    list [lindex $lines 2] [string match "X4 a vss *" [lindex $lines 5]] \
        [string match "Cw0 a b *" [lindex $lines 6]] [lindex $lines 7]
} -result {{.subckt pair a b g vss} 1 1 {.ends pair}}

test merge-count {fingers are counted before and after} -body {
    set text [read_case merge_fingers.spice]
    list [merge::count $text] [merge::count [merge::netlist $text]]
} -result {5 2}

test merge-suffix {a scale suffix is read} -body {
    list [merge::number 1.5k] [merge::number 2u] [merge::number 3meg] [merge::number 4]
} -result {1500.0 2e-6 3000000.0 4}

test merge-garbled {a parameter that is not a number fails} -body {
    merge::netlist "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4x l=0.15"
} -returnCodes error -match glob -result {*not a parameter 'w=4x'*}

test merge-missing-size {a finger without its junction areas fails} -body {
    merge::netlist "X0 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15"
} -returnCodes error -match glob -result {*no ad*}

test merge-continuation {a continued line fails rather than being dropped} -body {
    merge::netlist "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4\n+ as=2 ps=6 w=4 l=0.15"
} -returnCodes error -match glob -result {*continuation*}

test merge-missing-file {a missing netlist fails} -body {
    merge::main [list [file join $cases no_such.spice] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {*missing*}

test merge-no-subckt {a file with no subcircuit fails} -body {
    merge::main [list [file join $cases bench_garbled.txt] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {*no subcircuit*}

cleanupTests
