# Design point of the input stage from the SPICE netlists of lna and lna_core

namespace eval netlist {
    variable suffixes {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # role {file instance parameter}; the estimates are optional wire loads
    variable roles {
        m1_w {core xm1 w}  m1_l {core xm1 l}  m1_nf {core xm1 nf}
        m2_w {core xm2 w}  m2_l {core xm2 l}  m2_nf {core xm2 nf}
        lg {lna xlg l}  ls {lna xls l}  rgate {lna rgate value}  ld {lna xld l}
        rsh_w {lna xrsh w}  rsh_l {lna xrsh l}  ct_w {lna xct w}  ct_l {lna xct l}
        cc_w {lna xcc w}  cc_l {lna xcc l}  cin_w {lna xcin w}  cin_l {lna xcin l}
    }
    variable optional {
        lstrap {lna lstrap value}  cwire_in {lna cin_est value}  cwire_gate {lna cgate_est value}
        cwire_d {lna cd_est value}  cwire_rfout {lna crfout_est value}
    }
}

# SPICE number with its scale suffix (8.8n, 171, 2p, 1meg) and an optional unit (h, ohm, v, a, s)
proc netlist::value {text} {
    variable suffixes
    set text [string tolower [string trim $text "{} "]]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)((?:meg|[tgkmunpf])?)(?:h|ohm|v|a|s)?$} \
            $text -> number suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $suffixes $suffix]}
}

# Instances of a netlist file by lower-case name: nodes, model (or the value of an
# R, C or L) and parameters. Continuation lines are joined, comments dropped.
proc netlist::read {path} {
    if {![file readable $path]} {
        error "missing netlist $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {[;$].*} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation with nothing to continue"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set instances [dict create]
    foreach line $lines {
        if {[string index $line 0] eq "."} continue
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set name [lindex $words 0]
        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z_0-9]+)=(.+)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend nodes $word
            }
        }
        if {[string index $name 0] in {r c l}} {
            dict set parameters value [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
        }
        dict set instances $name [dict create nodes [lrange $nodes 0 end-1] \
            model [lindex $nodes end] parameters $parameters]
    }
    return $instances
}

# Numbers of the roles above from the top netlist (lna) and the core's
proc netlist::design_point {lna_path core_path} {
    variable roles
    variable optional
    set files [dict create lna [read $lna_path] core [read $core_path]]
    set paths [dict create lna $lna_path core $core_path]
    set point [dict create]
    foreach {table required} [list $roles 1 $optional 0] {
        dict for {role where} $table {
            lassign $where file instance parameter
            set instances [dict get $files $file]
            if {![dict exists $instances $instance]} {
                if {$required} {
                    error "no instance $instance in [dict get $paths $file]"
                }
                dict set point $role 0.0
                continue
            }
            set parameters [dict get $instances $instance parameters]
            if {![dict exists $parameters $parameter]} {
                error "$instance in [dict get $paths $file] has no $parameter"
            }
            dict set point $role [value [dict get $parameters $parameter]]
        }
    }
    return $point
}

# Capacitance between each pair of the nets (sorted, as "a b C"), from the C
# elements of an extracted netlist; a net not in nets counts as ground (0).
proc netlist::wiring {path nets} {
    set pairs [dict create]
    dict for {name instance} [read $path] {
        if {[string index $name 0] ne "c"} continue
        lassign [dict get $instance nodes] a
        set b [dict get $instance model]
        set capacitance [value [dict get $instance parameters value]]
        set ends {}
        foreach net [list $a $b] {
            lappend ends [expr {$net in $nets ? $net : 0}]
        }
        if {[lindex $ends 0] eq [lindex $ends 1]} continue
        set ends [lsort $ends]
        dict set pairs $ends [expr {([dict exists $pairs $ends] ? [dict get $pairs $ends] : 0.0)
                                    + $capacitance}]
    }
    set result {}
    foreach ends [lsort [dict keys $pairs]] {
        lappend result {*}$ends [dict get $pairs $ends]
    }
    return $result
}
