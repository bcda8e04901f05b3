# Reductions of the supply_split bench (bench/supply_split_bench.tcl, make supply-split)
#
# usage: tclsh bench/lib/supply_split.tcl FOLDER
#            prints the figures of one copy's run folder (start.txt from
#            bench/supply_split_start.ctl, sweep_CASE.txt from
#            bench/supply_split_sweep.ctl)
#        tclsh bench/lib/supply_split.tcl --table TABLE CORNER:LP:OUT ...
#            writes TABLE from runs of `signoff sim
#            signoff/supply_split/cuyvel.toml split --schematic --out OUT`,
#            one a corner and setting (lp 0 or 1), each with its output in
#            OUT.log
#
# S of a quantity X is ((X0 - X1) / X0) / ((V0 - V1) / V0) between the sweep's
# first point V0 (the corner's vdd) and its last V1 (0.9 vdd). Sweeps (cases):
#   all   the whole supply: the core's vdd, the tank's and the lp inverter's
#   tank  the tank's supply alone (M2's drain follows it through Ld)
#   core  all but the tank
#   lp    the lp inverter's supply alone (its output, the RS and Rc switches'
#         gate while lp is low)
# Figures of a copy:
#   id_m1_ma, id_m1_low_ma  M1's current at vdd and at 0.9 vdd (whole supply)
#   s_all, s_tank, s_core, s_lp  S of M1's current in each sweep
#   s_ib, s_feed, s_cas, s_diode  S of I_b, the feed's, the cascode line's and
#                the mirror diode branch's currents, whole supply
#   s_ib_lp      S of I_b, lp inverter's supply alone
#   s_feed_ratio S of the feed's current over I_b, whole supply
#   s_replica    S of M1's current over the feed's, all but the tank
#   s_mirror     S of I_b over the diode branch's current, whole supply
#   nb_v, nb_move_mv, bias_p_v, bias_p_low_v  the 4x side's drains (nb) at
#                vdd and their fall to 0.9 vdd, and the diode node at both ends
# A run fails when a file is missing or garbled, a sweep does not run from
# vdd to 0.9 vdd or jumps (any of its currents moving by more than 2% in one
# step of 0.5% of vdd), a current is not positive, a sweep's first point is more
# than 1% from the transient's end, or M1's current leaves the bias window of
# the setting (measure::in_window: 1.5 to 5.0 mA with lp low, 0.6 to 2.5 mA
# with lp high) at the transient's end or at either end of a sweep: a failed
# operating point lands on the zero-current state.

namespace eval supply_split {
    variable script [file normalize [info script]]
    variable cases {all tank core lp}
    variable columns {sweep id_m1 ib feed cas diode bias_p nb}
    variable copies {a b c d}
    # the table's columns: figure and heading
    variable headings {
        id_m1_ma {M1 (mA)} s_all {S} s_tank {S tank} s_core {S but tank} s_lp {S lp inverter}
        s_ib {S I_b} s_feed_ratio {S feed/I_b} s_replica {S M1/feed}
        s_cas {S cascode line} s_mirror {S I_b/diode} nb_move_mv {nb fall (mV)}
    }
    variable titles {
        a "a: the circuit with ammeters"
        b "b: ideal cascode on the 4x side"
        c "c: ideal PMOS mirror"
        d "d: ideal cascode and ideal mirror"
    }
}

source [file join [file dirname $supply_split::script] measure.tcl]

# S from a quantity at the two ends of a sweep and the supply at both
proc supply_split::sensitivity {x0 x1 v0 v1} {
    foreach value [list $x0 $x1 $v0 $v1] {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    if {$v0 <= 0 || $v1 <= 0 || $v0 == $v1} {
        error "supply from $v0 to $v1 V: no step"
    }
    if {$x0 <= 0 || $x1 <= 0} {
        error "quantity from $x0 to $x1: not positive"
    }
    expr {(double($x0 - $x1) / $x0) / (double($v0 - $v1) / $v0)}
}

# A sweep file's first and last points as dicts of the columns; it must run
# from supply down to 0.9 supply, falling, with no step that moves M1's
# current or I_b by more than the share jump
proc supply_split::sweep {path supply {jump 0.02}} {
    variable columns
    set rows [measure::table $path [llength $columns]]
    if {[llength $rows] < 2} {
        error "[file tail $path]: [llength $rows] points, expected at least 2"
    }
    # steps of 0.5% of vdd: every current moves by well under 1% a step on the
    # live state; a jump to another state moves one of them far more (at
    # ss_cold the ideal-cascode copy once kept M1's current within 0.3% while
    # the feed's fell 9%)
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            if {[lindex $row 0] >= [lindex $previous 0]} {
                error "[file tail $path]: the sweep does not fall at [lindex $row 0] V"
            }
            foreach {name label} {id_m1 "M1's current" ib I_b feed "the feed's current"
                    cas "the cascode line's current" diode "the diode branch's current"} {
                set index [lsearch -exact $columns $name]
                set value [lindex $row $index]
                set before [lindex $previous $index]
                if {abs($value - $before) > $jump * abs($before)} {
                    error [format "%s: %s jumps from %.4g to %.4g A at %.4g V" [file tail $path] $label \
                        $before $value [lindex $row 0]]
                }
            }
        }
        set previous $row
    }
    set ends {}
    foreach row [list [lindex $rows 0] [lindex $rows end]] {
        set point {}
        foreach column $columns value $row {
            dict set point $column $value
        }
        lappend ends $point
    }
    lassign $ends first last
    if {abs([dict get $first sweep] - $supply) > 1e-6 * $supply} {
        error [format "%s: starts at %.6g V, not at vdd %.6g V" [file tail $path] [dict get $first sweep] $supply]
    }
    if {abs([dict get $last sweep] - 0.9 * $supply) > 1e-4 * $supply} {
        error [format "%s: ends at %.6g V, not at 0.9 vdd %.6g V" [file tail $path] [dict get $last sweep] [expr {0.9 * $supply}]]
    }
    foreach point $ends {
        foreach column {id_m1 ib feed cas diode} {
            if {[dict get $point $column] <= 0} {
                error [format "%s: %s is %.4g A at %.6g V, not positive" [file tail $path] $column \
                    [dict get $point $column] [dict get $point sweep]]
            }
        }
    }
    return $ends
}

# S of column (or of column over divisor) between a sweep's ends
proc supply_split::term {ends column {divisor ""}} {
    lassign $ends first last
    set x0 [dict get $first $column]
    set x1 [dict get $last $column]
    if {$divisor ne ""} {
        set x0 [expr {double($x0) / [dict get $first $divisor]}]
        set x1 [expr {double($x1) / [dict get $last $divisor]}]
    }
    sensitivity $x0 $x1 [dict get $first sweep] [dict get $last sweep]
}

# The node voltages that ngspice's wrnodev wrote (.ic v(NODE) = VALUE) as
# .nodeset lines in target, but for the nodes in skip (driven by sources)
proc supply_split::nodesets {source target skip} {
    set text [measure::text $source]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {![regexp {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$} $line -> node value]
                || ![string is double -strict $value]} {
            error "[file tail $source]:$number: not a node voltage: $line"
        }
        if {[lsearch -exact $skip $node] < 0} {
            lappend lines ".nodeset v($node)=$value"
        }
    }
    if {[llength $lines] == 0} {
        error "[file tail $source]: no node voltages"
    }
    set handle [open $target w]
    puts $handle "* nodesets from [file tail $source], written by bench/lib/supply_split.tcl"
    puts $handle [join $lines \n]
    close $handle
    llength $lines
}

# The figures of one copy's run folder, in the order printed
proc supply_split::reduce {directory} {
    variable cases
    set start [measure::table [file join $directory start.txt] 6]
    if {[llength $start] != 1} {
        error "start.txt: [llength $start] rows, expected 1"
    }
    lassign [lindex $start 0] scale supply setting id_m1 bias_p bias_n
    set setting [measure::setting $setting]
    if {$supply <= 0} {
        error "start.txt: supply $supply V"
    }
    if {![measure::in_window [expr {1e3 * $id_m1}] $setting]} {
        error [format "the transient ends with M1 at %.4g mA, outside the bias window of setting %d" \
            [expr {1e3 * $id_m1}] $setting]
    }
    foreach case $cases {
        set ends [sweep [file join $directory sweep_$case.txt] $supply]
        foreach point $ends {
            set current [expr {1e3 * [dict get $point id_m1]}]
            if {![measure::in_window $current $setting]} {
                error [format "sweep %s: M1 at %.4g mA at %.4g V, outside the bias window of setting %d (the zero-current state?)" \
                    $case $current [dict get $point sweep] $setting]
            }
        }
        set first [lindex $ends 0]
        if {![measure::agree $id_m1 [dict get $first id_m1]]} {
            error [format "sweep %s starts with M1 at %.4g mA, the transient ends at %.4g mA (more than 1%% apart)" \
                $case [expr {1e3 * [dict get $first id_m1]}] [expr {1e3 * $id_m1}]]
        }
        set sweeps($case) $ends
    }
    lassign $sweeps(all) first last
    dict create \
        id_m1_ma [expr {1e3 * [dict get $first id_m1]}] \
        id_m1_low_ma [expr {1e3 * [dict get $last id_m1]}] \
        s_all [term $sweeps(all) id_m1] \
        s_tank [term $sweeps(tank) id_m1] \
        s_core [term $sweeps(core) id_m1] \
        s_lp [term $sweeps(lp) id_m1] \
        s_ib [term $sweeps(all) ib] \
        s_feed [term $sweeps(all) feed] \
        s_cas [term $sweeps(all) cas] \
        s_diode [term $sweeps(all) diode] \
        s_ib_lp [term $sweeps(lp) ib] \
        s_feed_ratio [term $sweeps(all) feed ib] \
        s_replica [term $sweeps(core) id_m1 feed] \
        s_mirror [term $sweeps(all) ib diode] \
        nb_v [dict get $first nb] \
        nb_move_mv [expr {1e3 * ([dict get $first nb] - [dict get $last nb])}] \
        bias_p_v [dict get $first bias_p] \
        bias_p_low_v [dict get $last bias_p]
}

# The figures of one run of `signoff sim ... split --corner CORNER
# --schematic --out OUT` whose output is in OUT.log: the log must say that the
# schematic of lna_core was simulated and hold the bench's line for the
# corner, OUT/spec/split must hold one run folder, whose header names the
# corner and setting, and its command.log the figures (name = number; an
# error line or a garbled figure fails). signoff's own line shortens long
# lists, so the figures are read from command.log.
proc supply_split::run_figures {out corner setting} {
    set log $out.log
    if {![file readable $log]} {
        error "$log: missing"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Not a sign-off\. Schematic of lna_core\M} $text]} {
        error "$log: not a run on the schematic of lna_core (no 'Not a sign-off. Schematic of lna_core')"
    }
    if {![regexp -line "^split ${corner}(?: lp=\\S+)?: " $text]} {
        error "$log: no line of bench split at $corner"
    }
    set folders [glob -nocomplain -type d [file join $out spec split *]]
    if {[llength $folders] != 1} {
        error "$out/spec/split: [llength $folders] run folders, expected 1"
    }
    set folder [lindex $folders 0]
    set handle [open [file join $folder header.spice] r]
    set first [gets $handle]
    close $handle
    if {![regexp {^\* (\S+)(?: lp=(\S+))?\s*$} $first -> named lp] || $named ne $corner} {
        error "$folder/header.spice: '$first' does not name corner $corner"
    }
    set lp [expr {$lp eq "" ? 0 : [measure::setting $lp]}]
    if {$lp != $setting} {
        error "$folder/header.spice: the run is at lp=$lp, expected $setting"
    }
    set path [file join $folder command.log]
    set output [measure::text $path]
    set figures {}
    set number 0
    foreach line [split $output \n] {
        incr number
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "$path:$number: $line"
        }
        if {[regexp {^\s*(\w+) = (.*)$} $line -> name value]} {
            set value [string trim $value]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path:$number: garbled figure: $line"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# The table: one section a copy, a row a corner and setting, a column a term.
# runs is a list of CORNER:LP:OUT (OUT the --out folder, OUT.log signoff's
# output); every figure of every heading must be there.
proc supply_split::table {path runs} {
    variable copies
    variable headings
    variable titles
    set seen {}
    set results {}
    foreach run $runs {
        if {![regexp {^([^:]+):([01]):(.+)$} $run -> corner setting out]} {
            error "run '$run' is not CORNER:LP:OUT with LP 0 or 1"
        }
        if {[dict exists $seen $corner:$setting]} {
            error "two runs of $corner lp $setting"
        }
        dict set seen $corner:$setting 1
        set figures [run_figures $out $corner $setting]
        foreach copy $copies {
            foreach name [dict keys $headings] {
                if {![dict exists $figures ${copy}_$name]} {
                    error "$out: no ${copy}_$name"
                }
            }
        }
        lappend results [list $corner $setting $figures]
    }
    if {[llength $results] == 0} {
        error "no runs"
    }
    set text "Supply sensitivity S of M1's current and its terms, from vdd to 0.9 vdd, on the\n"
    append text "schematic core (ip/lna_core.sp with ammeters; the extracted netlist takes none),\n"
    append text "make supply-split: bench/supply_split_bench.tcl through signoff sim signoff/supply_split/cuyvel.toml --schematic\n"
    foreach copy $copies {
        append text "\n[dict get $titles $copy]\n\n"
        append text "| corner | lp | [join [dict values $headings] { | }] |\n"
        append text "|---|---|[string repeat ---| [dict size $headings]]\n"
        foreach result $results {
            lassign $result corner setting figures
            set cells {}
            foreach name [dict keys $headings] {
                set value [dict get $figures ${copy}_$name]
                lappend cells [format [expr {$name in {id_m1_ma nb_move_mv} ? "%.3f" : "%.4f"}] $value]
            }
            append text "| $corner | $setting | [join $cells { | }] |\n"
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq $supply_split::script} {
    measure::main {
        if {[lindex $argv 0] eq "--table"} {
            if {$argc < 3} {
                error "usage: tclsh bench/lib/supply_split.tcl --table TABLE CORNER:LP:OUT ..."
            }
            puts -nonewline [supply_split::table [lindex $argv 1] [lrange $argv 2 end]]
        } elseif {$argc == 1} {
            dict for {name value} [supply_split::reduce [lindex $argv 0]] {
                measure::figure $name $value
            }
        } else {
            error "usage: tclsh bench/lib/supply_split.tcl FOLDER, or --table TABLE CORNER:LP:OUT ..."
        }
    }
}
