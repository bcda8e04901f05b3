# Sweep file reader, gm/ID extraction of n and Ispec, and the kit's values at a current density

source [file join [file dirname [info script]] ekv.tcl]

namespace eval extract {
    variable required {temp vdd vds vc width length m2_length c_esd}
    variable devices {m1 rows m1c op_rows m2 m2_rows}
    variable columns {vgs id gm gmbs gds cgg cgs cgd cdd css sid}
}

# Lines are comments (#), "name = number", or a device and the eleven numbers of
# extract::columns: m1 is M1's finger at vds, m1c the same at node c's voltage vc,
# m2 M2's finger with its source at vc.
proc extract::read {path} {
    variable required
    variable columns
    variable devices
    if {![file exists $path]} {
        error "missing sweep file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set data [dict create rows {} op_rows {} m2_rows {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^([a-z_0-9]+)\s*=\s*(\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path:$number: garbled value in '$line'"
            }
            dict set data $name $value
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set device [lindex $fields 0]
        set fields [lrange $fields 1 end]
        if {![dict exists $devices $device] || [llength $fields] != [llength $columns]} {
            error "$path:$number: garbled line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: garbled line '$line'"
            }
        }
        dict lappend data [dict get $devices $device] $fields
    }
    foreach name $required {
        if {![dict exists $data $name]} {
            error "$path: no '$name = ...' line"
        }
    }
    dict for {device key} $devices {
        if {[llength [dict get $data $key]] < 20} {
            error "$path: [llength [dict get $data $key]] $device sweep rows, at least 20 needed"
        }
    }
    return $data
}

# rows as dicts of extract::columns, conducting ones only
proc extract::points {rows} {
    variable columns
    set points {}
    foreach row $rows {
        set point [dict create]
        foreach name $columns value $row {
            dict set point $name $value
        }
        if {[dict get $point id] > 0.0 && [dict get $point gm] > 0.0} {
            lappend points $point
        }
    }
    return $points
}

# n from the weak-inversion plateau of gm/ID, (gm/ID)max = 1 / (n U_T).
# Ispec where gm n U_T / I_D falls to G(1) = 0.618, that is i_F = 1,
# interpolated in log I_D. C_GDO from Cgd at that point (saturated, so
# overlap and fringe only); the model card sets cgso = cgdo.
# M2's finger at its lowest V_GS (m2_off_vgs, 0 V in synth/sweep.sp) stands for a
# finger that is off: its source capacitance m2_off_css, overlap and junction.
proc extract::device {data} {
    set ut [ekv::thermal_voltage [dict get $data temp]]
    set width [dict get $data width]
    set length [dict get $data length]

    set points [points [dict get $data rows]]
    if {[llength $points] < 20} {
        error "too few conducting points in the sweep"
    }
    set peak 0.0
    foreach point $points {
        set peak [expr {max($peak, [dict get $point gm] / [dict get $point id])}]
    }
    set n [expr {1.0 / ($ut * $peak)}]

    set target [ekv::G 1.0]
    set previous {}
    set ispec {}
    foreach point $points {
        set normalised [expr {[dict get $point gm] / [dict get $point id] * $n * $ut}]
        if {$previous ne "" && [lindex $previous 0] >= $target && $normalised < $target} {
            lassign $previous upper upper_point
            set fraction [expr {($upper - $target) / ($upper - $normalised)}]
            set log_id [expr {log([dict get $upper_point id])
                + $fraction * (log([dict get $point id]) - log([dict get $upper_point id]))}]
            set ispec [expr {exp($log_id)}]
            set cgd [expr {[dict get $upper_point cgd]
                + $fraction * ([dict get $point cgd] - [dict get $upper_point cgd])}]
            break
        }
        set previous [list $normalised $point]
    }
    if {$ispec eq ""} {
        error "gm n U_T / I_D never falls to G(1) in the sweep"
    }
    foreach key {op_rows m2_rows} {
        if {[llength [points [dict get $data $key]]] < 20} {
            error "too few conducting points in the sweep's $key"
        }
    }
    set lowest [lindex [lsort -real -index 0 [dict get $data m2_rows]] 0]
    dict create n $n ut $ut \
        m2_off_vgs [lindex $lowest 0] m2_off_css [lindex $lowest [lsearch -exact $extract::columns css]] \
        ispec_square [expr {$ispec * $length / $width}] \
        cgdo [expr {$cgd / $width}] cgso [expr {$cgd / $width}] \
        cox [ekv::oxide_capacitance] points $points width $width length $length \
        op_points [points [dict get $data op_rows]] m2_points [points [dict get $data m2_rows]] \
        m2_length [dict get $data m2_length] vc [dict get $data vc]
}

# The kit's values for a device of width W at drain current I_D, from the sweep
# at the same current density, interpolated in log I_D and scaled by W: gm, gmbs,
# gds, the capacitances and the drain noise density sid. With clamp set, a density
# outside the sweep takes its nearest end (for trial points of a search).
# which is op_points (M1 at node c's voltage), points (M1 at vds) or m2_points.
proc extract::kit_point {device width drain_current {clamp 0} {which op_points}} {
    variable columns
    set points [dict get $device $which]
    set density [expr {$drain_current / $width * [dict get $device width]}]
    if {$clamp} {
        set lowest [expr {[dict get [lindex $points 0] id] * 1.000001}]
        set highest [expr {[dict get [lindex $points end] id] * 0.999999}]
        set density [expr {min(max($density, $lowest), $highest)}]
    }
    set previous {}
    foreach point $points {
        if {$previous ne "" && [dict get $previous id] <= $density && [dict get $point id] > $density} {
            set fraction [expr {(log($density) - log([dict get $previous id]))
                / (log([dict get $point id]) - log([dict get $previous id]))}]
            set scale [expr {$width / [dict get $device width]}]
            set result [dict create]
            foreach name [lrange $columns 2 end] {
                set low [dict get $previous $name]
                set value [expr {$low + $fraction * ([dict get $point $name] - $low)}]
                dict set result $name [expr {$value * $scale}]
            }
            dict set result vgs [expr {[dict get $previous vgs]
                + $fraction * ([dict get $point vgs] - [dict get $previous vgs])}]
            return $result
        }
        set previous $point
    }
    error "current density beyond the sweep"
}
