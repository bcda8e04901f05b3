# Error budget on the extracted lna_top (make budget): bench/budget_extracted.sp with
# the merged netlist's names for M1, M2, Rsh and the MIM units of Cin, Cc and Ct
# (bench/budget.tcl reads the wiring itself, by netlist::wiring)
# usage, from the project root: tclsh bench/budget_extracted.tcl

set extracted build/extracted/lna_top.merged.spice
foreach path [list $extracted build/synth/tt/header.spice bench/budget_extracted.sp] {
    if {![file readable $path]} {
        puts stderr "budget: missing $path (make extract synth-tt)"
        exit 1
    }
}
set handle [open $extracted r]
set netlist [read $handle]
close $handle

# M1's gate is the port gate, the core's inner nets are xcore_NET
set names {}
set sums {CIN_SUM {rfin lg_in} CC_SUM {d rfout} CT_SUM {d vdd}}
set terms {}
foreach line [split $netlist \n] {
    set words [regexp -all -inline {\S+} $line]
    set name [string tolower [lindex $words 0]]
    if {[string match {X*} [lindex $words 0]] && [lindex $words 5] eq "sky130_fd_pr__nfet_01v8"} {
        set nets [lsort [lrange $words 1 4]]
        if {$nets eq [lsort {xcore_c gate s vss}]} {dict set names M1_NAME $name}
        if {$nets eq [lsort {d xcore_vcas xcore_c vss}]} {dict set names M2_NAME $name}
    }
    if {[string match {X*} [lindex $words 0]] && [lindex $words 4] eq "sky130_fd_pr__res_high_po_5p73"
            && [lsort [lrange $words 1 2]] eq [lsort {d vdd}]} {
        dict set names RSH_NAME $name
    }
    if {[string match {X*} [lindex $words 0]] && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
        dict for {key plates} $sums {
            if {[lrange $words 1 2] eq $plates} {
                dict lappend terms $key "@c.xlna.xtop.$name.c1\[capacitance\]"
            }
        }
    }
}
dict for {key plates} $sums {
    if {![dict exists $terms $key]} {
        puts stderr "budget: no MIM unit from [lindex $plates 0] to [lindex $plates 1] in $extracted"
        exit 1
    }
    dict set names $key [join [dict get $terms $key] " + "]
}
foreach key {M1_NAME M2_NAME RSH_NAME} {
    if {![dict exists $names $key]} {
        puts stderr "budget: no $key device in $extracted"
        exit 1
    }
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
