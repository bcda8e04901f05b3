# Design point of the input stage from the SPICE netlists of lna, lna_top and lna_core

namespace eval netlist {
    variable suffixes {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # role {file instance parameter}: lna holds the coils and the two estimates
    # that stay off the drawn block, lna_top the block's capacitors and Rsh.
    # Rsh is two segments: xrsh always, xrshlp through the switch xmsh, opened
    # while lp is high
    variable roles {
        m1_w {core xm1 w}  m1_l {core xm1 l}  m1_nf {core xm1 nf}
        lg {lna xlg l}  ls {lna xls l}  rgate {lna rgate value}  ld {lna xld l}
        lstrap {lna lstrap value}
        rsh_w {top xrsh w}  rsh_l {top xrsh l}  ct_w {top xct w}  ct_l {top xct l}
        rshlp_w {top xrshlp w}  rshlp_l {top xrshlp l}
        msh_w {top xmsh w}  msh_l {top xmsh l}  msh_nf {top xmsh nf}
    }
    # MIM capacitors drawn as arrays of units: role {file unit-name prefix}, the
    # units named prefix1, prefix2, ...
    variable arrays {cin {top xcin}  cc {top xcc}}

    # M2 in three finger groups, sources on node c: group {instance drain}. m2a is
    # always on into d, m2h into d while att is low (high gain), m2v into vdd while
    # att is high (low gain)
    variable groups {m2a {xm2a d}  m2h {xm2h d}  m2v {xm2v vdd}}

    # the kit's MIM card at typical (sky130_fd_pr__cap_mim_m3_1): C = ca (w + dw) (l + dw),
    # w and l in um
    variable mim {ca 2e-15 dw 0.15}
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

# A MIM unit's capacitance at the kit's typical card, w and l in um
proc netlist::mim_capacitance {w l} {
    variable mim
    set dw [dict get $mim dw]
    expr {[dict get $mim ca] * ($w + $dw) * ($l + $dw)}
}

# M2's groups from lna_core's instances (netlist::read): each group's w, l and nf
# (m2a_w, ...), and the two gain states. High gain: m2a and m2h on, both into d;
# m2_w, m2_nf their sum. Low gain: m2a and m2v on, m2_w_low and m2_nf_low their
# sum, and steer, the fraction x of M1's signal current that reaches d, m2a's
# fingers over those on (both groups at one bias, so their currents go as their
# fingers). Every group must have its drain where its role puts it, its source on
# c, and the same L and finger width as the others.
proc netlist::m2_groups {instances path} {
    variable groups
    set point [dict create]
    dict for {group where} $groups {
        lassign $where instance drain
        if {![dict exists $instances $instance]} {
            error "no instance $instance in $path"
        }
        set device [dict get $instances $instance]
        set nodes [dict get $device nodes]
        if {[llength $nodes] != 4} {
            error "$instance in $path has [llength $nodes] nodes, not drain, gate, source, body"
        }
        if {[lindex $nodes 0] ne $drain} {
            error "$instance in $path drains into [lindex $nodes 0], not $drain"
        }
        if {[lindex $nodes 2] ne "c"} {
            error "$instance in $path has its source on [lindex $nodes 2], not c"
        }
        foreach parameter {w l nf} {
            set parameters [dict get $device parameters]
            if {![dict exists $parameters $parameter]} {
                error "$instance in $path has no $parameter"
            }
            dict set point ${group}_$parameter [value [dict get $parameters $parameter]]
        }
        set nf [dict get $point ${group}_nf]
        if {$nf < 1 || $nf != round($nf)} {
            error "$instance in $path has nf=$nf, not a whole number of fingers"
        }
    }
    set finger [expr {[dict get $point m2a_w] / [dict get $point m2a_nf]}]
    foreach group {m2h m2v} {
        set other [expr {[dict get $point ${group}_w] / [dict get $point ${group}_nf]}]
        if {abs($other - $finger) > 1e-9 * $finger} {
            error "[lindex [dict get $groups $group] 0] in $path has fingers of $other um, m2a $finger um"
        }
        if {[dict get $point ${group}_l] != [dict get $point m2a_l]} {
            error "[lindex [dict get $groups $group] 0] in $path has L [dict get $point ${group}_l] um, m2a [dict get $point m2a_l] um"
        }
    }
    dict set point m2_l [dict get $point m2a_l]
    dict set point m2_w [expr {[dict get $point m2a_w] + [dict get $point m2h_w]}]
    dict set point m2_nf [expr {[dict get $point m2a_nf] + [dict get $point m2h_nf]}]
    dict set point m2_w_low [expr {[dict get $point m2a_w] + [dict get $point m2v_w]}]
    dict set point m2_nf_low [expr {[dict get $point m2a_nf] + [dict get $point m2v_nf]}]
    dict set point steer [expr {[dict get $point m2a_nf] / [dict get $point m2_nf_low]}]
    return $point
}

# M2's groups of a lna_core netlist file alone
proc netlist::core_groups {core_path} {
    m2_groups [read $core_path] $core_path
}

# Numbers of the roles above from lna, lna_top and lna_core; each array of MIM
# units gives its count (NAME_units), summed area (NAME_area, um2) and summed
# capacitance at typical (NAME, F). Units must be numbered 1 to N without a gap.
proc netlist::design_point {lna_path top_path core_path} {
    variable roles
    variable arrays
    set files [dict create lna [read $lna_path] top [read $top_path] core [read $core_path]]
    set paths [dict create lna $lna_path top $top_path core $core_path]
    set point [dict create]
    dict for {role where} $roles {
        lassign $where file instance parameter
        set instances [dict get $files $file]
        if {![dict exists $instances $instance]} {
            error "no instance $instance in [dict get $paths $file]"
        }
        set parameters [dict get $instances $instance parameters]
        if {![dict exists $parameters $parameter]} {
            error "$instance in [dict get $paths $file] has no $parameter"
        }
        dict set point $role [value [dict get $parameters $parameter]]
    }
    set point [dict merge $point [m2_groups [dict get $files core] $core_path]]
    dict for {role where} $arrays {
        lassign $where file prefix
        set instances [dict get $files $file]
        set path [dict get $paths $file]
        set numbers {}
        dict for {name instance} $instances {
            if {[regexp "^${prefix}(\\d+)\$" $name -> number]} {
                lappend numbers [scan $number %d]
            }
        }
        if {[llength $numbers] == 0} {
            error "no units ${prefix}1.. in $path"
        }
        set numbers [lsort -integer $numbers]
        if {[lindex $numbers 0] != 1 || [lindex $numbers end] != [llength $numbers]} {
            error "units of $prefix in $path are [join $numbers {, }], not 1 to [llength $numbers]"
        }
        set area 0.0
        set capacitance 0.0
        foreach number $numbers {
            set instance [dict get $instances $prefix$number]
            set sizes {}
            foreach parameter {w l} {
                set parameters [dict get $instance parameters]
                if {![dict exists $parameters $parameter]} {
                    error "$prefix$number in $path has no $parameter"
                }
                lappend sizes [value [dict get $parameters $parameter]]
            }
            lassign $sizes w l
            set area [expr {$area + $w * $l}]
            set capacitance [expr {$capacitance + [mim_capacitance $w $l]}]
        }
        dict set point ${role}_units [llength $numbers]
        dict set point ${role}_area $area
        dict set point $role $capacitance
    }
    return $point
}

# Capacitance between each pair of roles (sorted, as "a b C"), from the C
# elements of an extracted netlist; names maps a net to its role, and a net
# not in names counts as ground (0). By default the nets of the extracted
# lna_top: the pad and the coil side of Cin, M1's gate (port gate), the core's
# node c (xcore_c), s, d and the mixer port.
proc netlist::wiring {path {names {rfin pad lg_in in gate g xcore_c c s s d d rfout rfout}}} {
    set pairs [dict create]
    dict for {name instance} [read $path] {
        if {[string index $name 0] ne "c"} continue
        lassign [dict get $instance nodes] a
        set b [dict get $instance model]
        set capacitance [value [dict get $instance parameters value]]
        set ends {}
        foreach net [list $a $b] {
            lappend ends [expr {[dict exists $names $net] ? [dict get $names $net] : 0}]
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
