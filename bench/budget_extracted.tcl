# Error budget on the extracted lna_top (make budget): bench/budget_extracted.sp with
# the merged netlist's names for M1, M2's three groups, Rsh's two segments, the
# segment's switch and the MIM units of Cin, Cc and Ct (bench/budget.tcl reads the
# wiring itself, by netlist::wiring), in the setting asked for (lp 0 full power, 1 low
# power) and the gain (att 0 high gain, 1 low gain)
# usage, from the project root: tclsh bench/budget_extracted.tcl ?LP? ?ATT?

namespace eval budget {
    variable extracted build/extracted/lna_top.merged.spice
}

# A deck's text with its one ".param lp = 0" line set to the setting
proc budget::setting_deck {text lp} {
    if {$lp ni {0 1}} {
        error "setting lp is '$lp', neither 0 nor 1"
    }
    param_deck $text lp $lp
}

# A deck's text with its one ".param att = 0" line set to the gain (1 low gain)
proc budget::gain_deck {text att} {
    if {$att ni {0 1}} {
        error "gain att is '$att', neither 0 nor 1"
    }
    param_deck $text att $att
}

# A deck's text with its one ".param NAME = 0" line set to value
proc budget::param_deck {text name value} {
    set count [regsub -all -line "^\\.param $name = 0\$" $text ".param $name = $value" text]
    if {$count != 1} {
        error "the deck has $count lines '.param $name = 0', not one"
    }
    return $text
}

# The deck's names in the merged extracted netlist's text: M1 and M2's groups by
# their nets (M2a on vcas into d, M2h on vh into d, M2v on vv into vdd), Rsh (d to vdd), the segment's switch (gate on lp, one end on vdd) and
# the segment from d to the switch's other end (SEG_NET), the MIM sums
proc budget::extracted_names {netlist {path extracted}} {
    set names {}
    set sums {CIN_SUM {rfin lg_in} CC_SUM {d rfout} CT_SUM {d vdd}}
    set terms {}
    set resistors {}
    set switches {}
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {X*} [lindex $words 0]]} continue
        set name [string tolower [lindex $words 0]]
        if {[lindex $words 5] eq "sky130_fd_pr__nfet_01v8"} {
            set nets [lsort [lrange $words 1 4]]
            if {$nets eq [lsort {xcore_c gate s vss}]} {dict set names M1_NAME $name}
            if {$nets eq [lsort {d xcore_vcas xcore_c vss}]} {dict set names M2_NAME $name}
            if {$nets eq [lsort {d xcore_vh xcore_c vss}]} {dict set names M2H_NAME $name}
            if {$nets eq [lsort {vdd xcore_vv xcore_c vss}]} {dict set names M2V_NAME $name}
        }
        if {[lindex $words 5] eq "sky130_fd_pr__pfet_01v8" && [lindex $words 2] eq "lp"} {
            foreach {end other} [list [lindex $words 1] [lindex $words 3] [lindex $words 3] [lindex $words 1]] {
                if {$end eq "vdd" && $other ne "vdd"} {
                    lappend switches $name $other
                }
            }
        }
        if {[lindex $words 4] eq "sky130_fd_pr__res_high_po_5p73"} {
            lappend resistors $name [lsort [lrange $words 1 2]]
        }
        if {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            dict for {key plates} $sums {
                if {[lrange $words 1 2] eq $plates} {
                    dict lappend terms $key "@c.xlna.xtop.$name.c1\[capacitance\]"
                }
            }
        }
    }
    # the switch is the lp-gated PMOS whose other end meets a segment from d
    # (lp's inverter in the core is gated on lp too)
    foreach {name nets} $resistors {
        if {$nets eq [lsort {d vdd}]} {dict set names RSH_NAME $name}
        foreach {switch net} $switches {
            if {$nets eq [lsort [list d $net]]} {
                if {[dict exists $names RSHLP_NAME]} {
                    error "two segments of Rsh through an lp switch in $path"
                }
                dict set names RSHLP_NAME $name
                dict set names MSH_NAME $switch
                dict set names SEG_NET $net
            }
        }
    }
    dict for {key plates} $sums {
        if {![dict exists $terms $key]} {
            error "no MIM unit from [lindex $plates 0] to [lindex $plates 1] in $path"
        }
        dict set names $key [join [dict get $terms $key] " + "]
    }
    foreach key {M1_NAME M2_NAME M2H_NAME M2V_NAME RSH_NAME RSHLP_NAME MSH_NAME} {
        if {![dict exists $names $key]} {
            error "no $key device in $path"
        }
    }
    return $names
}

proc budget::extracted_main {lp {att 0}} {
    variable extracted
    foreach path [list $extracted build/synth/tt/header.spice bench/budget_extracted.sp] {
        if {![file readable $path]} {
            error "missing $path (make extract synth-tt)"
        }
    }
    set handle [open $extracted r]
    set names [extracted_names [::read $handle] $extracted]
    close $handle
    # deck with the names and the setting in place
    set handle [open bench/budget_extracted.sp r]
    set deck [string map [dict merge $names [dict create EXTRACTED $extracted]] [::read $handle]]
    close $handle
    set deck [gain_deck [setting_deck $deck $lp] $att]
    file mkdir build/budget
    set path "build/budget/extracted[expr {$lp ? "_lp1" : ""}][expr {$att ? "_att1" : ""}].sp"
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed: $output"
    }
    set printed 0
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error $line
        }
        if {[regexp {^[a-z0-9_]+ = } $line]} {
            puts $line
            incr printed
        }
    }
    if {$printed < 12} {
        error "only $printed figures printed"
    }
}

if {[file tail $::argv0] eq "budget_extracted.tcl"} {
    set lp [expr {[llength $argv] > 0 ? [lindex $argv 0] : 0}]
    set att [expr {[llength $argv] > 1 ? [lindex $argv 1] : 0}]
    if {[llength $argv] > 2 || [catch {budget::extracted_main $lp $att} message]} {
        puts stderr "budget: [expr {[llength $argv] > 2 ? "usage: tclsh bench/budget_extracted.tcl ?LP? ?ATT?" : $message}]"
        exit 1
    }
}
