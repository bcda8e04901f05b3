# lna's symbol: xschem's netlisted call against the .subckt line of ip/lna.sp

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set folders {}

# port names of a .subckt, continuation lines joined
proc subckt_ports {path name} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path r]
    set text [regsub -all {\n\+} [read $handle] { }]
    close $handle
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            return [lmap word [lrange $words 2 end] {if {[string match *=* $word]} break; set word}]
        }
    }
    error "$path: no .subckt $name"
}

# xschem in batch with a HOME of its own, so that an empty HOME works;
# symbols are looked up in library (when given) before ip/
proc netlist_schematic {schematic {library ""}} {
    global root
    if {[auto_execok xschem] eq ""} {
        error "xschem: not installed"
    }
    set folder [file join [tcltest::temporaryDirectory] xschem[pid][incr ::runs]]
    file delete -force $folder
    lappend ::folders $folder
    file mkdir [file join $folder home .xschem] [file join $folder out]
    set rc [open [file join $folder home .xschem xschemrc] w]
    if {$library ne ""} {
        puts $rc [list append XSCHEM_LIBRARY_PATH :$library]
    }
    puts $rc [list append XSCHEM_LIBRARY_PATH :[file join $root ip]]
    close $rc
    set name [file rootname [file tail $schematic]].spice
    catch {exec env HOME=[file join $folder home] xschem -n -s -q -x --tcl {set undo_type memory} \
        -o [file join $folder out] -N $name $schematic << "" 2>@1} log
    set netlist [file join $folder out $name]
    if {![file readable $netlist]} {
        error "xschem wrote no netlist for $schematic: $log"
    }
    return $netlist
}

# nets of the one call of a subcircuit in a netlist
proc call_nets {netlist name} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set calls {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] eq $name} {
            lappend calls [lrange $words 1 end-1]
        }
    }
    if {[llength $calls] != 1} {
        error "$netlist: [llength $calls] calls of $name, expected 1"
    }
    lindex $calls 0
}

proc check_symbol {schematic {library ""}} {
    global root
    set ports [subckt_ports [file join $root ip lna.sp] lna]
    set nets [call_nets [netlist_schematic $schematic $library] lna]
    if {$nets ne $ports} {
        error "call of lna connects {$nets}, ip/lna.sp has ports {$ports}"
    }
    return $nets
}

test symbol-ports {the symbol's call has ip/lna.sp's ports by name and order} -body {
    check_symbol [file join $cases lna_symbol.sch]
} -result [subckt_ports [file join $root ip lna.sp] lna]

test symbol-seven-pins {lna has seven ports, the last att, as the symbol's call} -body {
    subckt_ports [file join $root ip lna.sp] lna
} -result {rfin rfout vdd vss en lp att}

test symbol-swapped {rfin and rfout swapped at the symbol fail} -body {
    check_symbol [file join $cases lna_symbol_swapped.sch]
} -returnCodes error -match glob -result {call of lna connects {rfout rfin vdd vss en lp att}*}

# Deliberate test bug: a copy of ip/lna.sym with att's pin, stub and label
# taken out (the symbol as it was before att), found ahead of ip/lna.sym
test symbol-no-att {a symbol without att fails and its call shows six nets} -setup {
    set library [file join [tcltest::temporaryDirectory] no_att[pid]]
    file delete -force $library
    file mkdir $library
    lappend folders $library
    set handle [open [file join $root ip lna.sym] r]
    set lines [split [read $handle] \n]
    close $handle
    set kept [lsearch -all -inline -not -regexp $lines {name=att |^T \{att\}|^L 4 -80 40 -60 40 }]
    set handle [open [file join $library lna.sym] w]
    puts -nonewline $handle [join $kept \n]
    close $handle
} -body {
    list [expr {[llength $lines] - [llength $kept]}] \
        [catch {check_symbol [file join $cases lna_symbol.sch] $library} message] $message
} -result {3 1 {call of lna connects {rfin rfout vdd vss en lp}, ip/lna.sp has ports {rfin rfout vdd vss en lp att}}}

test symbol-missing-schematic {a missing schematic fails} -body {
    check_symbol [file join $cases nothing.sch]
} -returnCodes error -match glob -result {xschem wrote no netlist*}

test symbol-subckt-continued {a .subckt line with continuation and parameters} -setup {
    set path [makeFile ".subckt lna rfin rfout\n+ vdd vss en w=2\n.ends" subckt.sp]
} -body {
    subckt_ports $path lna
} -result {rfin rfout vdd vss en}

test symbol-no-subckt {a netlist without the subcircuit fails} -setup {
    set path [makeFile ".subckt other a b\n.ends" other.sp]
} -body {
    subckt_ports $path lna
} -returnCodes error -match glob -result {*no .subckt lna}

test symbol-no-xschem {a missing xschem fails, never skips} -setup {
    set saved $env(PATH)
    set env(PATH) /nonexistent
    auto_reset
} -body {
    netlist_schematic [file join $cases lna_symbol.sch]
} -cleanup {
    set env(PATH) $saved
    auto_reset
} -returnCodes error -result {xschem: not installed}

foreach folder $folders {
    file delete -force $folder
}
cleanupTests
