# lna_top's Verilog black box against the .subckt line of ip/lna_top.sp

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# en, lp and att are 1.8 V CMOS inputs; every other port is analog
set digital {en lp att}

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

# a black box: (* blackbox *), one module with an ANSI port list and an
# empty body; returns the module's name and its ports as direction name ...
proc blackbox_ports {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set text [regsub -all {/\*.*?\*/} $text { }]
    set text [regsub -all -line {//.*$} $text { }]
    if {![regexp {^\s*\(\*\s*blackbox\s*\*\)(.*)$} $text -> text]} {
        error "$path: no (* blackbox *) before the module"
    }
    if {![regexp {^\s*module\s+([A-Za-z_]\w*)\s*\(([^()]*)\)\s*;(.*?)\mendmodule\s*$} $text -> name list body]} {
        error "$path: unparsed module"
    }
    if {[string trim $body] ne ""} {
        error "$path: module $name has a body: '[string trim $body]'"
    }
    set ports {}
    foreach declaration [split $list ,] {
        set declaration [string trim $declaration]
        if {![regexp {^(input|output|inout)\s+wire\s+([A-Za-z_]\w*)$} $declaration -> direction port]} {
            error "$path: unparsed port '$declaration'"
        }
        lappend ports $direction $port
    }
    list $name $ports
}

# names, order and directions of the black box against the .subckt
proc check_blackbox {verilog spice name} {
    global digital
    lassign [blackbox_ports $verilog] module pairs
    if {$module ne $name} {
        error "module $module, expected $name"
    }
    set ports [subckt_ports $spice $name]
    set names [lmap {direction port} $pairs {set port}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "a port declared twice: {$names}"
    }
    set missing [lmap port $ports {if {$port in $names} continue; set port}]
    set extra [lmap port $names {if {$port in $ports} continue; set port}]
    if {[llength $missing] || [llength $extra]} {
        error "ports missing {$missing}, extra {$extra}"
    }
    if {$names ne $ports} {
        set moved [lmap a $names b $ports {if {$a eq $b} continue; set b}]
        error "ports out of order at {$moved}: {$names}, [file tail $spice] has {$ports}"
    }
    foreach {direction port} $pairs {
        set expected [expr {$port in $digital ? "input" : "inout"}]
        if {$direction ne $expected} {
            error "port $port is $direction, expected $expected"
        }
    }
    return $names
}

# Yosys's reading of the file; a missing Yosys fails
proc yosys_read {path} {
    if {[auto_execok yosys] eq ""} {
        error "yosys: not installed"
    }
    if {[catch {exec yosys -q -p "read_verilog -sv $path" 2>@1} log]} {
        error "yosys: [lindex [split [string trim $log] \n] 0]"
    }
    return read
}

set verilog [file join $root ip lna_top.v]
set spice [file join $root ip lna_top.sp]

test blackbox-ports {ip/lna_top.v has ip/lna_top.sp's ports by name and order} -body {
    check_blackbox $verilog $spice lna_top
} -result [subckt_ports $spice lna_top]

test blackbox-directions {analog ports and supplies inout, en, lp and att inputs} -body {
    lindex [blackbox_ports $verilog] 1
} -result {inout rfin inout lg_in inout gate inout s inout d inout vdd inout vss inout rfout input en input lp input att}

test blackbox-swapped {s and d swapped fail and are named} -body {
    check_blackbox [file join $cases lna_top_swapped.v] $spice lna_top
} -returnCodes error -match glob -result {ports out of order at {s d}: *}

test blackbox-missing-port {a black box without lp fails and names it} -body {
    check_blackbox [file join $cases lna_top_missing.v] $spice lna_top
} -returnCodes error -result {ports missing {lp}, extra {}}

test blackbox-missing-att {a black box without att fails and names it} -body {
    check_blackbox [file join $cases lna_top_no_att.v] $spice lna_top
} -returnCodes error -result {ports missing {att}, extra {}}

test blackbox-eleven-ports {lna_top has eleven ports, the last att} -body {
    set ports [subckt_ports $spice lna_top]
    list [llength $ports] [lindex $ports end]
} -result {11 att}

test blackbox-garbled {a port list with a lost comma fails} -body {
    check_blackbox [file join $cases lna_top_garbled.v] $spice lna_top
} -returnCodes error -match glob -result {*lna_top_garbled.v: unparsed port 'inout wire s*}

test blackbox-no-attribute {a module without (* blackbox *) fails} -setup {
    set path [makeFile "module lna_top (inout wire rfin);\nendmodule" plain.v]
} -body {
    blackbox_ports $path
} -returnCodes error -match glob -result {*plain.v: no (\* blackbox \*) before the module}

test blackbox-body {a module with a body is no black box} -setup {
    set path [makeFile "(* blackbox *)\nmodule lna_top (inout wire rfin);\nassign rfin = 1'b0;\nendmodule" body.v]
} -body {
    blackbox_ports $path
} -returnCodes error -match glob -result {*module lna_top has a body: 'assign rfin = 1'b0;'}

test blackbox-direction-att {att declared inout fails} -setup {
    set text [string map {{input wire att} {inout wire att}} [viewFile $verilog]]
    set path [makeFile $text att_inout.v]
} -body {
    check_blackbox $path $spice lna_top
} -returnCodes error -result {port att is inout, expected input}

test blackbox-direction {en declared inout fails} -setup {
    set text [string map {{input wire en} {inout wire en}} [viewFile $verilog]]
    set path [makeFile $text en_inout.v]
} -body {
    check_blackbox $path $spice lna_top
} -returnCodes error -result {port en is inout, expected input}

test blackbox-missing-file {a missing file fails} -body {
    check_blackbox [file join $cases nothing.v] $spice lna_top
} -returnCodes error -match glob -result {*nothing.v: missing}

test blackbox-yosys {Yosys reads ip/lna_top.v as SystemVerilog} -body {
    yosys_read $verilog
} -result read

test blackbox-yosys-garbled {Yosys refuses the garbled copy} -body {
    yosys_read [file join $cases lna_top_garbled.v]
} -returnCodes error -match glob -result {yosys: *}

test blackbox-no-yosys {a missing Yosys fails, never skips} -setup {
    set saved $env(PATH)
    set env(PATH) /nonexistent
    auto_reset
} -body {
    yosys_read $verilog
} -cleanup {
    set env(PATH) $saved
    auto_reset
} -returnCodes error -result {yosys: not installed}

cleanupTests
