# Merges the fingers of the extracted core into one MOSFET per set of nets
# usage: tclsh layout/merge.tcl EXTRACTED.spice MERGED.spice
#
# Magic extracts one device a finger (about 300 in lna_core), which makes the
# benches' transients ten times slower than the schematic's. Fingers that share
# drain, gate, source, body, model and length are one device with the widths,
# junction areas and perimeters summed and nf the finger count, as netgen merges
# them for LVS. Drain and source are unordered: a finger written the other way
# round has its areas swapped. Every other line is kept as it is.

namespace eval merge {}

# SPICE number with an optional scale suffix (1.7k, 0.5u, 2meg)
proc merge::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    error "not a number"
}

proc merge::parameters {words line} {
    set values {}
    foreach word $words {
        if {![regexp {^(\w+)=(\S+)$} $word -> key text] || [catch {number $text} value]} {
            error "merge: not a parameter '$word' in: $line"
        }
        dict set values $key $value
    }
    return $values
}

proc merge::netlist {text} {
    set lines {}
    set order {}
    set devices {}
    set kept {}
    if {[regexp -line {^\s*\+.*$} $text line]} {
        error "merge: continuation lines are not read: $line"
    }
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase {x*} [lindex $words 0]]
                || ![string match {*fet*} [lindex $words 5]]} {
            lappend lines [list line $line]
            continue
        }
        lassign $words name drain gate source body model
        set values [parameters [lrange $words 6 end] $line]
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "merge: no $key in: $line"
            }
        }
        if {[dict exists $values nf] || [dict exists $values m]} {
            error "merge: nf or m already set in: $line"
        }
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            set values [dict merge $values [dict create \
                ad [dict get $values as] as [dict get $values ad] \
                pd [dict get $values ps] ps [dict get $values pd]]]
        }
        set key [list $drain $gate $source $body $model [dict get $values l]]
        if {![dict exists $devices $key]} {
            dict set devices $key [dict create name $name w 0 ad 0 as 0 pd 0 ps 0 nf 0]
            lappend lines [list device $key]
        }
        set device [dict get $devices $key]
        foreach field {w ad as pd ps} {
            dict set device $field [expr {[dict get $device $field] + [dict get $values $field]}]
        }
        dict incr device nf
        dict set devices $key $device
    }

    set out {}
    foreach item $lines {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend out $value
            continue
        }
        lassign $value drain gate source body model length
        set device [dict get $devices $value]
        set sizes {}
        foreach field {w ad as pd ps} {
            lappend sizes "$field=[format %.6g [dict get $device $field]]"
        }
        lappend out [format "%s %s %s %s %s %s %s l=%s nf=%d" [dict get $device name] \
            $drain $gate $source $body $model [join $sizes] $length [dict get $device nf]]
    }
    join $out \n
}

proc merge::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh layout/merge.tcl EXTRACTED.spice MERGED.spice"
    }
    lassign $argv input output
    if {![file readable $input]} {
        error "merge: missing $input"
    }
    set handle [open $input r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt} $text] || ![regexp -line {^\.ends} $text]} {
        error "merge: $input holds no subcircuit"
    }
    set merged [netlist $text]
    set handle [open $output w]
    puts -nonewline $handle $merged
    close $handle
    puts "merge: [count $text] MOSFETs extracted, [count $merged] after merging fingers"
}

proc merge::count {text} {
    llength [regexp -all -inline -line {^[Xx]\S*(?:\s+\S+){4}\s+\S*fet\S*\s} $text]
}

if {[info exists argv0] && [file tail $argv0] eq "merge.tcl"} {
    if {[catch {merge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
