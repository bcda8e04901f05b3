# Error budget on the extracted core (make budget): the wiring capacitance that
# the drawn core puts on g, c, s and d, then bench/budget_extracted.sp with
# the merged netlist's names for M1 and M2
# usage, from the project root: tclsh bench/budget_extracted.tcl

set extracted build/extracted/lna_core.merged.spice
foreach path [list $extracted build/synth/tt/header.spice bench/budget_extracted.sp] {
    if {![file readable $path]} {
        puts stderr "budget: missing $path (make extract synth-tt)"
        exit 1
    }
}
set handle [open $extracted r]
set netlist [read $handle]
close $handle

# wiring capacitance on each net, to every other net
set wiring {g 0 c 0 s 0 d 0}
set names {}
foreach line [split $netlist \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match {C*} [lindex $words 0]]} {
        lassign $words name a b value
        foreach net [list $a $b] {
            if {[dict exists $wiring $net]} {
                dict set wiring $net [expr {[dict get $wiring $net] + $value}]
            }
        }
    }
    if {[string match {X*} [lindex $words 0]] && [lindex $words 5] eq "sky130_fd_pr__nfet_01v8"} {
        set nets [lsort [lrange $words 1 4]]
        if {$nets eq [lsort {c g s vss}]} {dict set names M1_NAME [string tolower [lindex $words 0]]}
        if {$nets eq [lsort {d vcas c vss}]} {dict set names M2_NAME [string tolower [lindex $words 0]]}
    }
}
foreach key {M1_NAME M2_NAME} {
    if {![dict exists $names $key]} {
        puts stderr "budget: no $key device in $extracted"
        exit 1
    }
}
dict for {net value} $wiring {
    puts [format "wiring_%s_ff = %.1f" $net [expr {$value * 1e15}]]
}

# deck with the names in place
set handle [open bench/budget_extracted.sp r]
set deck [string map [dict merge $names [dict create EXTRACTED $extracted]] [read $handle]]
close $handle
file mkdir build/budget
set handle [open build/budget/extracted.sp w]
puts -nonewline $handle $deck
close $handle
if {[catch {exec ngspice -b build/budget/extracted.sp 2>@1} output]} {
    puts stderr "budget: ngspice failed: $output"
    exit 1
}
set printed 0
foreach line [split $output \n] {
    if {[regexp -nocase {^\s*error} $line]} {
        puts stderr "budget: $line"
        exit 1
    }
    if {[regexp {^[a-z0-9_]+ = } $line]} {
        puts $line
        incr printed
    }
}
if {$printed < 12} {
    puts stderr "budget: only $printed figures printed"
    exit 1
}
