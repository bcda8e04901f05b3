# M1 and M2 of lna_top's extracted netlist under the names that
# volterra::find_device (model/volterra.tcl) looks for

namespace eval devices {}

# M1 and M2 as volterra::find_device looks for them (gates g and vcas, channels
# c to s and c to d): lna_top's extracted netlist is flat, with M1's gate on the
# port gate and the core's inner nets as xcore_c and xcore_vcas, so a copy with
# those nets renamed is written for the search. A netlist with neither naming fails.
proc devices::view {netlist path} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set names {gate g xcore_c c xcore_vcas vcas}
    set lines {}
    set renamed 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase {[xm]*} [lindex $words 0]] && [llength $words] >= 6} {
            set nets [lmap net [lrange $words 1 4] {
                if {[dict exists $names $net]} {
                    incr renamed
                    dict get $names $net
                } else {
                    set net
                }
            }]
            set line [join [list [lindex $words 0] {*}$nets {*}[lrange $words 5 end]]]
        }
        lappend lines $line
    }
    if {!$renamed && ![regexp -line {^\s*\.subckt\s+lna_core\s} $text]} {
        error "$netlist: neither lna_top's extracted nets (xcore_c) nor lna_core"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
