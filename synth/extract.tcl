# Sweep file reader and gm/ID extraction of n and Ispec

source [file join [file dirname [info script]] ekv.tcl]

namespace eval extract {
    variable required {temp vdd vds width length c_esd}
}

# Lines are comments (#), "name = number" or five numbers: vgs id gm cgs cgd.
proc extract::read {path} {
    variable required
    if {![file exists $path]} {
        error "missing sweep file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set data [dict create rows {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^([a-z_]+)\s*=\s*(\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path:$number: garbled value in '$line'"
            }
            dict set data $name $value
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "$path:$number: garbled line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: garbled line '$line'"
            }
        }
        dict lappend data rows $fields
    }
    foreach name $required {
        if {![dict exists $data $name]} {
            error "$path: no '$name = ...' line"
        }
    }
    if {[llength [dict get $data rows]] < 20} {
        error "$path: [llength [dict get $data rows]] sweep rows, at least 20 needed"
    }
    return $data
}

# n from the weak-inversion plateau of gm/ID, (gm/ID)max = 1 / (n U_T).
# Ispec where gm n U_T / I_D falls to G(1) = 0.618, that is i_F = 1,
# interpolated in log I_D. C_GDO from Cgd at that point (saturated, so
# overlap and fringe only); the model card sets cgso = cgdo.
proc extract::device {data} {
    set ut [ekv::thermal_voltage [dict get $data temp]]
    set width [dict get $data width]
    set length [dict get $data length]

    set points {}
    foreach row [dict get $data rows] {
        lassign $row vgs id gm cgs cgd
        if {$id > 0.0 && $gm > 0.0} {
            lappend points [list $vgs $id [expr {$gm / $id}] $cgs $cgd]
        }
    }
    if {[llength $points] < 20} {
        error "too few conducting points in the sweep"
    }
    set peak 0.0
    foreach point $points {
        set peak [expr {max($peak, [lindex $point 2])}]
    }
    set n [expr {1.0 / ($ut * $peak)}]

    set target [ekv::G 1.0]
    set previous {}
    set ispec {}
    foreach point $points {
        set normalised [expr {[lindex $point 2] * $n * $ut}]
        if {$previous ne "" && [lindex $previous 0] >= $target && $normalised < $target} {
            lassign $previous upper upper_point
            set fraction [expr {($upper - $target) / ($upper - $normalised)}]
            set log_id [expr {log([lindex $upper_point 1])
                + $fraction * (log([lindex $point 1]) - log([lindex $upper_point 1]))}]
            set ispec [expr {exp($log_id)}]
            set cgd [expr {[lindex $upper_point 4]
                + $fraction * ([lindex $point 4] - [lindex $upper_point 4])}]
            break
        }
        set previous [list $normalised $point]
    }
    if {$ispec eq ""} {
        error "gm n U_T / I_D never falls to G(1) in the sweep"
    }
    dict create n $n ut $ut \
        ispec_square [expr {$ispec * $length / $width}] \
        cgdo [expr {$cgd / $width}] cgso [expr {$cgd / $width}] \
        cox [ekv::oxide_capacitance] points $points width $width length $length
}

# Kit gm and Cgs of a device of width W at drain current I_D, from the
# sweep at the same current density. With clamp set, a density outside the
# sweep takes its nearest end (for trial points of a search).
proc extract::kit_point {device width drain_current {clamp 0}} {
    set density [expr {$drain_current / $width * [dict get $device width]}]
    if {$clamp} {
        set points [dict get $device points]
        set lowest [expr {[lindex $points 0 1] * 1.000001}]
        set highest [expr {[lindex $points end 1] * 0.999999}]
        set density [expr {min(max($density, $lowest), $highest)}]
    }
    set previous {}
    foreach point [dict get $device points] {
        if {$previous ne "" && [lindex $previous 1] <= $density && [lindex $point 1] > $density} {
            set fraction [expr {(log($density) - log([lindex $previous 1]))
                / (log([lindex $point 1]) - log([lindex $previous 1]))}]
            set ratio [expr {[lindex $previous 2] + $fraction * ([lindex $point 2] - [lindex $previous 2])}]
            set cgs [expr {[lindex $previous 3] + $fraction * ([lindex $point 3] - [lindex $previous 3])}]
            set scale [expr {$width / [dict get $device width]}]
            return [dict create gm [expr {$ratio * $drain_current}] cgs [expr {$cgs * $scale}]]
        }
        set previous $point
    }
    error "current density beyond the sweep"
}
