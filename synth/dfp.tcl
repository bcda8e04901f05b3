# Davidon-Fletcher-Powell variable-metric minimiser

namespace eval dfp {}

proc dfp::call {function x} {
    set value [{*}$function $x]
    if {![string is double -strict $value]} {
        error "objective returned '$value'"
    }
    return $value
}

proc dfp::dot {a b} {
    set sum 0.0
    foreach u $a v $b {
        set sum [expr {$sum + $u * $v}]
    }
    return $sum
}

proc dfp::axpy {alpha x y} {
    set result {}
    foreach u $x v $y {
        lappend result [expr {$alpha * $u + $v}]
    }
    return $result
}

proc dfp::times {matrix vector} {
    set result {}
    foreach row $matrix {
        lappend result [dot $row $vector]
    }
    return $result
}

proc dfp::identity {size} {
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat $size 0.0]
        lset row $i 1.0
        lappend matrix $row
    }
    return $matrix
}

# central differences
proc dfp::gradient {function x step} {
    set result {}
    for {set i 0} {$i < [llength $x]} {incr i} {
        set up $x
        set down $x
        lset up $i [expr {[lindex $x $i] + $step}]
        lset down $i [expr {[lindex $x $i] - $step}]
        lappend result [expr {([call $function $up] - [call $function $down]) / (2.0 * $step)}]
    }
    return $result
}

# Bracket a minimum along direction by doubling, then golden-section search.
proc dfp::line_search {function x direction value iterations} {
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low 0.0
    set low_value $value
    set middle 1.0
    set middle_value [call $function [axpy $middle $direction $x]]
    while {$middle_value >= $low_value && $middle > 1e-12} {
        set middle [expr {$middle / 4.0}]
        set middle_value [call $function [axpy $middle $direction $x]]
    }
    if {$middle_value >= $low_value} {
        return [list 0.0 $value]
    }
    set high [expr {2.0 * $middle}]
    set high_value [call $function [axpy $high $direction $x]]
    set expansions 0
    while {$high_value < $middle_value && $expansions < 60} {
        set low $middle
        set low_value $middle_value
        set middle $high
        set middle_value $high_value
        set high [expr {2.0 * $high}]
        set high_value [call $function [axpy $high $direction $x]]
        incr expansions
    }

    set a $low
    set b $high
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [call $function [axpy $c $direction $x]]
    set fd [call $function [axpy $d $direction $x]]
    for {set i 0} {$i < $iterations} {incr i} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [call $function [axpy $c $direction $x]]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [call $function [axpy $d $direction $x]]
        }
    }
    set best_step $middle
    set best $middle_value
    if {$fc < $best} {
        set best_step $c
        set best $fc
    }
    if {$fd < $best} {
        set best_step $d
        set best $fd
    }
    list $best_step $best
}

# Minimise {*}function over the vector x; options -iterations -tolerance -step -line.
# Returns a dict: x value iterations converged.
proc dfp::minimise {function x args} {
    set options [dict merge {-iterations 200 -tolerance 1e-9 -step 1e-5 -line 40} $args]
    set step [dict get $options -step]
    set size [llength $x]
    set metric [identity $size]
    set value [call $function $x]
    set grad [gradient $function $x $step]
    set converged 0

    for {set iteration 1} {$iteration <= [dict get $options -iterations]} {incr iteration} {
        if {sqrt([dot $grad $grad]) < [dict get $options -tolerance]} {
            set converged 1
            break
        }
        set direction [lmap component [times $metric $grad] {expr {-$component}}]
        if {[dot $direction $grad] >= 0.0} {
            set metric [identity $size]
            set direction [lmap component $grad {expr {-$component}}]
        }
        lassign [line_search $function $x $direction $value [dict get $options -line]] alpha next_value
        if {$alpha == 0.0} {
            set converged 1
            break
        }
        set next [axpy $alpha $direction $x]
        set next_grad [gradient $function $next $step]

        # metric update
        set s [axpy -1.0 $x $next]
        set y [axpy -1.0 $grad $next_grad]
        set sy [dot $s $y]
        set hy [times $metric $y]
        set yhy [dot $y $hy]
        if {$sy > 0.0 && $yhy > 0.0} {
            set updated {}
            for {set i 0} {$i < $size} {incr i} {
                set row {}
                for {set j 0} {$j < $size} {incr j} {
                    lappend row [expr {[lindex $metric $i $j]
                        + [lindex $s $i] * [lindex $s $j] / $sy
                        - [lindex $hy $i] * [lindex $hy $j] / $yhy}]
                }
                lappend updated $row
            }
            set metric $updated
        } else {
            set metric [identity $size]
        }

        set change [expr {$value - $next_value}]
        set x $next
        set value $next_value
        set grad $next_grad
        if {$change < [dict get $options -tolerance] * (abs($value) + 1e-12) && $change >= 0.0
                && sqrt([dot $grad $grad]) < 1e3 * [dict get $options -tolerance]} {
            set converged 1
            break
        }
    }
    dict create x $x value $value iterations [expr {min($iteration, [dict get $options -iterations])}] converged $converged
}
