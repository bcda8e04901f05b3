# ngspice runs for the command benches: a deck body from bench/ behind the
# corner's header and the netlist that signoff gives

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval deck {
    variable bench [file dirname [file dirname [file normalize [info script]]]]
}

# Writes NAME.cir in directory: title, the given includes with the parameters
# before the last one (the body), then runs ngspice there. Returns its
# name = number lines as a dict. Any error line, a non-zero exit or a missing
# input fails.
proc deck::run {name directory includes {parameters {}}} {
    if {![dict exists $parameters lp]} {
        dict set parameters lp [setting]
    }
    if {![dict exists $parameters att]} {
        dict set parameters att [gain]
    }
    foreach path $includes {
        if {![file readable $path]} {
            error "$name: missing input $path"
        }
    }
    set deck [file join $directory $name.cir]
    set handle [open $deck w]
    puts $handle "Cuyvel $name (written by bench/lib/deck.tcl)"
    # parameters after the header and netlist, before the body: ngspice takes
    # the last .param, and a header may set lp for the bench's own setting
    foreach path [lrange $includes 0 end-1] {
        puts $handle ".include [file normalize $path]"
    }
    dict for {key value} $parameters {
        puts $handle ".param $key = $value"
    }
    puts $handle ".include [file normalize [lindex $includes end]]"
    puts $handle ".end"
    close $handle

    set log [file join $directory $name.log]
    set here [pwd]
    cd $directory
    set code [catch {exec ngspice -b $name.cir >& $log} message]
    cd $here
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {$code != 0} {
        error "$name: ngspice failed ($message), see $log"
    }
    return [figures $name $output]
}

# name = number lines of an ngspice log; an error line fails the run
proc deck::figures {name output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|\merror:|timestep too small|singular matrix} $line]} {
            error "$name: $line"
        }
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$name: not a number: $line"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

# A 0/1 parameter of the run, which signoff gives a bench in the environment
# (SIGNOFF_LP, SIGNOFF_ATT); 0 when unset, and anything but 0 or 1 fails
proc deck::flag {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return 0
    }
    measure::setting $::env($name)
}

# The setting of the run (lp: 1 for the low-power setting)
proc deck::setting {} {
    flag SIGNOFF_LP
}

# The gain of the run (att: 1 for the low gain)
proc deck::gain {} {
    flag SIGNOFF_ATT
}

# The figures that must be there
proc deck::require {name figures keys} {
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "$name: no $key (a measure failed)"
        }
    }
}

# The mixer's RF port as a parallel R and C at 2.4 GHz, from its own transient
# (bench/rf_port.sp): mixer_r in ohm and mixer_c in F for the deck bodies, and
# mixer_c_ff as printed
proc deck::mixer_port {directory header} {
    variable bench
    set port [run port $directory [list $header [file join $bench rf_port.sp]]]
    require port $port {mixer_r_ohm mixer_c_ff}
    dict create mixer_r [dict get $port mixer_r_ohm] \
        mixer_c [expr {[dict get $port mixer_c_ff] * 1e-15}] \
        mixer_c_ff [dict get $port mixer_c_ff]
}
