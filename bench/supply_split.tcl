# Analysis copies of lna_core for the supply-sensitivity split (make supply-split)
#
# usage: tclsh bench/supply_split.tcl NETLIST FOLDER
#
# Reads the subcircuit lna_core from NETLIST (ip/lna_core.sp, the schematic)
# and writes four copies into FOLDER, each as the subcircuit lna_core_split
# with four more ports (the mirror's diode node, I_b's node and nb, the drains
# of the 4x side under xmbc, named as in NETLIST, and vdd_lp, the supply of the lp inverter
# xmlpp, whose output lp_b drives the RS switch xmrs; in every copy xmlpp's
# source and well are moved onto vdd_lp):
#   lna_core_a.sp  ammeters: zero-volt sources at the drains of xmpc1 (I_b's
#                  branch, vam_ib), xmpcf (the feed, vam_feed), xmpcas (the
#                  cascode gate line, vam_cas) and xmpc2 (the mirror's diode
#                  branch, vam_diode)
#   lna_core_b.sp  a with an ideal cascode on the 4x side: xmbc removed, the
#                  drains of xmb2a to xmb2d held at the parameter nb_hold by
#                  vhold, and their current drawn from the diode node by fcas
#   lna_core_c.sp  a with an ideal PMOS mirror: xmp1, xmpc1, xmpfeed, xmpcf and
#                  xmpcas removed, each output a current-controlled source
#                  copying the diode branch's current (vam_diode) by its width
#                  ratio to xmp2, through the same ammeters
#   lna_core_d.sp  b and c together
# Devices are found by instance name; a missing device, a device that is no
# MOS, a terminal on another net than the topology needs, or unequal lengths
# in the mirror fail with a message naming them. The copies are generated
# into run folders and never committed.

namespace eval split {
    variable copies {a {ammeters} b {ammeters cascode} c {ammeters mirror} d {ammeters cascode mirror}}
    variable about {
        a "ammeters in I_b's branch, the feed, the cascode line and the mirror's diode branch"
        b "as a, with an ideal cascode on the 4x side (nb held at nb_hold, its current copied to the diode node)"
        c "as a, with an ideal PMOS mirror (outputs copied from the diode branch by current-controlled sources)"
        d "as a, with the ideal cascode of b and the ideal mirror of c"
    }
    variable terminals {drain 0 gate 1 source 2 bulk 3}
}

# The subcircuit NAME of PATH as {ports lines}: logical lines (continuations
# joined) between .subckt and .ends, comments kept
proc split::read_subckt {path {name lna_core}} {
    if {![file readable $path]} {
        error "supply_split: $path: missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set logical {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match +* $line]} {
            if {[llength $logical] == 0 || [string match {\**} [lindex $logical end]]} {
                error "supply_split: $path: continuation line with nothing to continue: $line"
            }
            lset logical end "[lindex $logical end] [string trim [string range $line 1 end]]"
        } else {
            lappend logical $line
        }
    }
    set ports {}
    set body {}
    set inside 0
    set found 0
    foreach line $logical {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set ports [lrange $words 2 end]
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        lappend body $line
    }
    if {!$found} {
        error "supply_split: $path: no .subckt $name"
    }
    if {$inside} {
        error "supply_split: $path: .subckt $name has no .ends"
    }
    list $ports $body
}

# Index of device NAME's line in lines; an error when it is not there once
proc split::find {lines name} {
    set hits {}
    set index 0
    foreach line $lines {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
            lappend hits $index
        }
        incr index
    }
    if {[llength $hits] == 0} {
        error "supply_split: no device $name in lna_core"
    }
    if {[llength $hits] > 1} {
        error "supply_split: device $name appears [llength $hits] times in lna_core"
    }
    lindex $hits 0
}

# A MOS instance: dict of drain gate source bulk model w l m (w and m
# multiplied out as total width)
proc split::mos {lines name} {
    set words [regexp -all -inline {\S+} [lindex $lines [find $lines $name]]]
    set model [lindex $words 5]
    if {[llength $words] < 6 || ![regexp {^sky130_fd_pr__[np]fet_} $model]} {
        error "supply_split: $name is no MOS instance (drain gate source bulk model): [join $words]"
    }
    set device [dict create name $name model $model m 1]
    foreach key {drain gate source bulk} word [lrange $words 1 4] {
        if {[string first = $word] >= 0} {
            error "supply_split: $name has no $key terminal: [join $words]"
        }
        dict set device $key $word
    }
    foreach word [lrange $words 6 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set device [string tolower $key] $value
        }
    }
    foreach key {w l} {
        if {![dict exists $device $key] || ![string is double -strict [dict get $device $key]]} {
            error "supply_split: $name has no numeric $key"
        }
    }
    if {![string is double -strict [dict get $device m]]} {
        error "supply_split: $name has no numeric m"
    }
    return $device
}

# An error unless device's terminal is on node
proc split::expect {device terminal node why} {
    set actual [dict get $device $terminal]
    if {![string equal -nocase $actual $node]} {
        error "supply_split: [dict get $device name]'s $terminal is on $actual, not on $node ($why)"
    }
}

# Device NAME's line with terminal moved to node
proc split::move {lines name terminal node} {
    variable terminals
    set index [find $lines $name]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    lset words [expr {1 + [dict get $terminals $terminal]}] $node
    lset lines $index [join $words]
    return $lines
}

# Device NAME's line commented out, with the reason
proc split::remove {lines name why} {
    set index [find $lines $name]
    lset lines $index "* supply_split removed ($why): [lindex $lines $index]"
    return $lines
}

# The nets that the rewrites touch, from the devices' terminals, each checked
# against the topology: diode (the mirror's gate line, the diode branch's
# drain), supply, ib, feed, cas, nb (the 4x side's drains, xmbc's source), ground, and
# each mirror output's width ratio to the diode branch
proc split::roles {lines} {
    set mp2 [mos $lines xmp2]
    set mpc2 [mos $lines xmpc2]
    set diode [dict get $mp2 gate]
    set supply [dict get $mp2 source]
    expect $mpc2 source [dict get $mp2 drain] "xmpc2 cascodes xmp2"
    expect $mpc2 drain $diode "the mirror's diode is taken below its cascode"
    set roles [dict create diode $diode supply $supply]
    set unit [expr {double([dict get $mp2 w]) * [dict get $mp2 m]}]

    # outputs: mirror device, its cascode (or none) and the role of its output net
    foreach {output cascode role} {xmp1 xmpc1 ib xmpfeed xmpcf feed xmpcas {} cas} {
        set mirror [mos $lines $output]
        expect $mirror gate $diode "a mirror output"
        expect $mirror source $supply "a mirror output"
        if {[dict get $mirror l] != [dict get $mp2 l] || [dict get $mirror model] ne [dict get $mp2 model]} {
            error "supply_split: $output is [dict get $mirror model] l=[dict get $mirror l], xmp2 [dict get $mp2 model] l=[dict get $mp2 l]: no plain width ratio"
        }
        set end $mirror
        if {$cascode ne ""} {
            set end [mos $lines $cascode]
            expect $end source [dict get $mirror drain] "$cascode cascodes $output"
        }
        dict set roles $role [dict get $end drain]
        dict set roles ${role}_device [dict get $end name]
        dict set roles ${role}_ratio [expr {double([dict get $mirror w]) * [dict get $mirror m] / $unit}]
    }

    # the 4x side: xmbc from the diode node down to the drains of xmb2a to xmb2d
    set mbc [mos $lines xmbc]
    expect $mbc drain $diode "the 4x side's cascode feeds the mirror's diode"
    set nb [dict get $mbc source]
    foreach name {xmb2a xmb2b xmb2c xmb2d} {
        expect [mos $lines $name] drain $nb "the 4x side under its cascode"
    }
    dict set roles nb $nb
    dict set roles ground [dict get $mbc bulk]
    set mb1 [mos $lines xmb1]
    expect $mb1 drain [dict get $roles ib] "the 1x side's diode carries I_b"

    # the lp inverter, whose output drives the RS switch's gate
    set lpp [mos $lines xmlpp]
    expect $lpp source $supply "the lp inverter runs from vdd"
    expect $lpp bulk $supply "the lp inverter's well is on vdd"
    expect [mos $lines xmrs] gate [dict get $lpp drain] "the RS switch is driven by the lp inverter"
    return $roles
}

# An error if any of names is already a net or device of lines
proc split::fresh {lines names} {
    foreach line $lines {
        if {[string match {\**} $line]} continue
        foreach word [regexp -all -inline {[^\s=]+} $line] {
            if {[lsearch -exact -nocase $names $word] >= 0} {
                error "supply_split: $word is already in lna_core: $line"
            }
        }
    }
}

# The lines of one copy: rewrites is a list of ammeters, cascode, mirror
proc split::rewrite {lines rewrites} {
    set roles [roles $lines]
    fresh $lines {vdd_lp am_ib am_feed am_cas am_diode vam_ib vam_feed vam_cas vam_diode
        vhold fcas fm_ib fm_feed fm_cas nb_hold}
    set added {}
    # in every copy: the lp inverter from a supply of its own, brought out as a port
    set lines [move $lines xmlpp source vdd_lp]
    set lines [move $lines xmlpp bulk vdd_lp]
    if {"ammeters" in $rewrites} {
        foreach {role device} [list ib [dict get $roles ib_device] feed [dict get $roles feed_device] \
                cas [dict get $roles cas_device] diode xmpc2] {
            set lines [move $lines $device drain am_$role]
            lappend added "* supply_split ammeter: the current out of $device's drain into [dict get $roles $role]" \
                "vam_$role am_$role [dict get $roles $role] 0"
        }
    }
    if {"cascode" in $rewrites} {
        set lines [remove $lines xmbc "ideal cascode on the 4x side"]
        set nb [dict get $roles nb]
        set ground [dict get $roles ground]
        lappend added "* supply_split ideal cascode: $nb held at nb_hold, its current drawn from the diode node" \
            "vhold $nb $ground {nb_hold}" \
            "fcas [dict get $roles diode] $ground vhold -1"
    }
    if {"mirror" in $rewrites} {
        if {"ammeters" ni $rewrites} {
            error "supply_split: the ideal mirror copies the diode branch's ammeter; it needs the ammeters"
        }
        foreach name {xmp1 xmpc1 xmpfeed xmpcf xmpcas} {
            set lines [remove $lines $name "ideal PMOS mirror"]
        }
        foreach role {ib feed cas} {
            set ratio [dict get $roles ${role}_ratio]
            lappend added "* supply_split ideal mirror: [format %g $ratio] times the diode branch's current into [dict get $roles $role]" \
                "fm_$role [dict get $roles supply] am_$role vam_diode [format %.12g $ratio]"
        }
    }
    concat $lines $added
}

# Writes the copies into folder; returns their paths by letter
proc split::generate {netlist folder} {
    variable copies
    variable about
    lassign [read_subckt $netlist] ports lines
    set roles [roles $lines]
    set extra [list [dict get $roles diode] [dict get $roles ib] [dict get $roles nb] vdd_lp]
    foreach node $extra {
        if {[lsearch -exact -nocase $ports $node] >= 0} {
            error "supply_split: $node is already a port of lna_core"
        }
    }
    file mkdir $folder
    set paths {}
    dict for {letter rewrites} $copies {
        set path [file join $folder lna_core_$letter.sp]
        set handle [open $path w]
        puts $handle "* GENERATED by bench/supply_split.tcl from $netlist: never committed, do not edit"
        puts $handle "* copy $letter: [dict get $about $letter]"
        puts $handle "* ports: lna_core's, then the mirror's diode node, I_b's node, the 4x side's drains (xmbc's source) and the lp inverter's supply"
        puts $handle ".subckt lna_core_split [join [concat $ports $extra]]"
        foreach line [rewrite $lines $rewrites] {
            puts $handle $line
        }
        puts $handle ".ends lna_core_split"
        close $handle
        dict set paths $letter $path
    }
    return $paths
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh bench/supply_split.tcl NETLIST FOLDER"
        exit 2
    }
    if {[catch {split::generate {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    dict for {letter path} $result {
        puts "copy $letter: $path"
    }
}
