# Bench reductions for the Cuyvel decks

namespace eval measure {
    # bias window of the supply current by setting (lp), mA
    variable windows {0 {1.5 5.0} 1 {0.6 2.5}}
}

# The whole text of a file; a file that can't be read fails
proc measure::text {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Rows of numbers from a wrdata file; every row must have exactly $columns
# numbers, and at least one row must be there.
proc measure::table {path columns} {
    set text [measure::text $path]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "$path:$number: [llength $row] columns, expected $columns"
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path:$number: not a number: $value"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# A deck's list of runs: exactly $count rows of run number, one time (s) and
# $columns - 2 more numbers
proc measure::runs {path count {columns 2}} {
    set rows [table $path $columns]
    if {[llength $rows] != $count} {
        error "[file tail $path]: [llength $rows] runs, expected $count"
    }
    return $rows
}

# One row: the deck's scale column, supply current and M1's current in mA, and
# the setting lp the run was made in
proc measure::bias {path} {
    set rows [table $path 4]
    if {[llength $rows] != 1} {
        error "$path: [llength $rows] rows, expected 1"
    }
    lassign [lindex $rows 0] scale idd id_m1 lp
    return [list $idd $id_m1 [setting $lp]]
}

# A setting as the decks write it (0 or 1, possibly as 1.0 or 1e+00)
proc measure::setting {value} {
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        error "setting '$value' is neither 0 nor 1"
    }
    expr {$value == 0 ? 0 : 1}
}

# Whether a supply current (mA) lies in the bias window of the setting it was
# drawn in
proc measure::in_window {idd {lp 0}} {
    variable windows
    lassign [dict get $windows [setting $lp]] low high
    expr {$idd >= $low && $idd <= $high}
}

# Whether a run's final supply current (mA) lies in the window of the setting
# it ends in; a note when it does not
proc measure::run_in_window {run final setting} {
    if {[in_window $final $setting]} {
        return 1
    }
    puts [format "note: run %d ends at %.4g mA, outside the bias window of setting %d" \
        $run $final $setting]
    return 0
}

# 20 log10 of a ratio of two positive magnitudes (voltages, resistances)
proc measure::ratio_db {value reference} {
    if {$value <= 0 || $reference <= 0} {
        error "ratio of $value to $reference: both must be positive"
    }
    expr {20 * log10(double($value) / $reference)}
}

# Whether two currents agree within share of the first
proc measure::agree {reference value {share 0.01}} {
    expr {abs($value - $reference) <= $share * abs($reference)}
}

proc measure::highest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    tcl::mathfunc::max {*}$values
}

proc measure::lowest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    tcl::mathfunc::min {*}$values
}

proc measure::db20 {re im} {
    expr {10.0 * log10($re * $re + $im * $im)}
}

# Rows whose first column (frequency) lies in low to high; none fails
proc measure::between {rows low high} {
    set kept {}
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency >= $low * (1 - 1e-9) && $frequency <= $high * (1 + 1e-9)} {
            lappend kept $row
        }
    }
    if {[llength $kept] == 0} {
        error "no point between $low and $high Hz"
    }
    return $kept
}

# Highest |S11| in dB over low to high (Hz); rows are frequency, Re, Im
proc measure::s11_highest_db {rows low high} {
    set values {}
    foreach row [between $rows $low $high] {
        lassign $row frequency re im
        lappend values [db20 $re $im]
    }
    highest $values
}

# Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|),
# each S a {re im} pair
proc measure::mu {s11 s21 s12 s22} {
    lassign $s11 a11 b11
    lassign $s21 a21 b21
    lassign $s12 a12 b12
    lassign $s22 a22 b22

    # Delta = S11 S22 - S12 S21
    set delta_re [expr {$a11 * $a22 - $b11 * $b22 - ($a12 * $a21 - $b12 * $b21)}]
    set delta_im [expr {$a11 * $b22 + $b11 * $a22 - ($a12 * $b21 + $b12 * $a21)}]

    # conj(S11) Delta
    set product_re [expr {$a11 * $delta_re + $b11 * $delta_im}]
    set product_im [expr {$a11 * $delta_im - $b11 * $delta_re}]

    set numerator [expr {1.0 - ($a11 * $a11 + $b11 * $b11)}]
    set mismatch [expr {hypot($a22 - $product_re, $b22 - $product_im)}]
    set feedback [expr {hypot($a12 * $a21 - $b12 * $b21, $a12 * $b21 + $b12 * $a21)}]
    set denominator [expr {$mismatch + $feedback}]
    if {$denominator <= 0} {
        error "mu undefined: |S22 - conj(S11) Delta| + |S12 S21| is zero"
    }
    expr {$numerator / $denominator}
}

# Lowest mu over rows of frequency and Re, Im of S11, S21, S12, S22
proc measure::mu_lowest {rows} {
    set values {}
    foreach row $rows {
        lassign $row frequency r11 i11 r21 i21 r12 i12 r22 i22
        lappend values [mu [list $r11 $i11] [list $r21 $i21] [list $r12 $i12] [list $r22 $i22]]
    }
    lowest $values
}

# Input 1 dB compression point from gains (dB) at levels (dBm). The first
# level is the small-signal reference, the others rise. Between the last
# level above the 1 dB drop and the first at or below it, 1 - g / g_ref is
# interpolated linearly in input power (mW), which is exact for a cubic
# nonlinearity. Returns {interpolated P} or {lower_bound P_top}; an empty
# list when a level is missing.
proc measure::p1db {levels gains expected} {
    if {[llength $levels] != $expected || [llength $gains] != $expected} {
        return {}
    }
    set reference [lindex $gains 0]
    set target [expr {1.0 - pow(10.0, -1.0 / 20.0)}]
    set previous_power [expr {pow(10.0, [lindex $levels 0] / 10.0)}]
    set previous_loss 0.0
    set previous_level [lindex $levels 0]
    foreach level [lrange $levels 1 end] gain [lrange $gains 1 end] {
        if {$level <= $previous_level} {
            error "levels must rise: $levels"
        }
        set power [expr {pow(10.0, $level / 10.0)}]
        set loss [expr {1.0 - pow(10.0, ($gain - $reference) / 20.0)}]
        if {$loss >= $target} {
            set share [expr {($target - $previous_loss) / ($loss - $previous_loss)}]
            set point [expr {$previous_power + $share * ($power - $previous_power)}]
            return [list interpolated [expr {10.0 * log10($point)}]]
        }
        set previous_power $power
        set previous_loss $loss
        set previous_level $level
    }
    return [list lower_bound [lindex $levels end]]
}

# Time from ramp_end until the current stays within share of its final value
# (the last sample); rows are time and current. The crossing is interpolated
# between the last sample outside the band and the next one.
proc measure::settle {rows ramp_end {share 0.02}} {
    if {[llength $rows] < 2} {
        error "too few samples"
    }
    settle_band $rows $ramp_end [expr {abs([lindex $rows end 1]) * $share}]
}

# Time from edge until the value stays within band (absolute, in its unit) of
# its final value (the last sample); rows are time and value, interpolated as
# measure::settle
proc measure::settle_band {rows edge band} {
    if {[llength $rows] < 2} {
        error "too few samples"
    }
    if {![string is double -strict $band] || $band <= 0} {
        error "band '$band' must be a positive number"
    }
    set final [lindex $rows end 1]
    set last_outside -1
    set index 0
    foreach row $rows {
        lassign $row time value
        if {$time >= $edge && abs($value - $final) > $band} {
            set last_outside $index
        }
        incr index
    }
    if {$last_outside < 0} {
        return 0.0
    }
    lassign [lindex $rows $last_outside] time_out value_out
    lassign [lindex $rows [expr {$last_outside + 1}]] time_in value_in
    set excess_out [expr {abs($value_out - $final) - $band}]
    set excess_in [expr {abs($value_in - $final) - $band}]
    set crossing $time_in
    if {$excess_out != $excess_in} {
        set crossing [expr {$time_out + ($time_in - $time_out) * $excess_out / ($excess_out - $excess_in)}]
    }
    expr {max(0.0, $crossing - $edge)}
}

# Time average of column $column (trapezoids) between $from and $to; samples
# must cover both ends
proc measure::average {rows column from to} {
    set area 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous time0 value0
            set low [expr {max($time0, $from)}]
            set high [expr {min($time, $to)}]
            if {$high > $low && $time > $time0} {
                set at_low [expr {$value0 + ($value - $value0) * ($low - $time0) / ($time - $time0)}]
                set at_high [expr {$value0 + ($value - $value0) * ($high - $time0) / ($time - $time0)}]
                set area [expr {$area + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            }
        }
        set previous [list $time $value]
    }
    if {[lindex $rows 0 0] > $from || [lindex $rows end 0] < $to} {
        error "samples cover [lindex $rows 0 0] to [lindex $rows end 0] s, not $from to $to s"
    }
    expr {$area / ($to - $from)}
}

# Largest |value| of the given columns (2 to 5 unless given) at the samples
# between $from and $to
proc measure::farthest {rows from to {columns {2 3 4 5}}} {
    set values {}
    foreach row $rows {
        if {[lindex $row 0] >= $from && [lindex $row 0] <= $to} {
            foreach column $columns {
                if {$column >= [llength $row]} {
                    error "no column $column in a row of [llength $row]"
                }
                lappend values [expr {abs([lindex $row $column])}]
            }
        }
    }
    if {[llength $values] == 0} {
        error "no sample between $from and $to s"
    }
    highest $values
}

# Lowest value of column $column at the samples between $from and $to
proc measure::lowest_between {rows column from to} {
    set values {}
    foreach row $rows {
        if {[lindex $row 0] >= $from && [lindex $row 0] <= $to} {
            lappend values [lindex $row $column]
        }
    }
    if {[llength $values] == 0} {
        error "no sample between $from and $to s"
    }
    lowest $values
}

proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Runs a post script's body; any error is reported and exits non-zero.
proc measure::main {body} {
    if {[catch {uplevel 1 $body} message] == 1} {
        puts stderr "error: $message"
        exit 1
    }
}
