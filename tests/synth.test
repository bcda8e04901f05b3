# Synthesis tests: tclsh tests/synth.test from the project root

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root synth extract.tcl]
source [file join $root synth noise.tcl]
source [file join $root synth dfp.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Charge-based EKV sweep with known n and Ispec: i = q^2 + q,
# (V_G - V_T0) / (n U_T) = 2q + ln q, gm = I_D / (n U_T (q + 1)).
# leakage adds a constant drain current, which moves the gm/ID peak off the first row.
proc ekv_sweep {path n ispec_square {leakage 0.0}} {
    set ut [ekv::thermal_voltage 27]
    set width 4.5e-6
    set length 0.15e-6
    set ispec [expr {$ispec_square * $width / $length}]
    set handle [open $path w]
    puts $handle "# charge-based EKV sweep, n = $n, Ispec per square = $ispec_square"
    puts $handle "temp = 27\nvdd = 1.8\nvds = 0.9\nwidth = $width\nlength = $length\nc_esd = 1.86e-13"
    for {set k 0} {$k <= 400} {incr k} {
        set q [expr {1e-4 * 10 ** ($k / 80.0)}]
        set vgs [expr {0.45 + $n * $ut * (2.0 * $q + log($q))}]
        set current [expr {$ispec * ($q * $q + $q)}]
        set gm [expr {$current / ($n * $ut * ($q + 1.0))}]
        set inversion [expr {$q * $q + $q}]
        set cgs [ekv::cgs $width $length [ekv::oxide_capacitance] 2.45e-10 $inversion]
        puts $handle [list $vgs [expr {$current + $leakage}] $gm $cgs [expr {2.45e-10 * $width}]]
    }
    close $handle
}

proc run_synth {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root synth synth.tcl] {*}$args} output]
    list $status $output
}

proc nf_of {output} {
    foreach line [split $output \n] {
        if {[string match "tt *" $line]} {
            return [lindex $line 14]
        }
    }
    error "no tt row in: $output"
}

set work [file join [temporaryDirectory] synth_test]
file mkdir $work
set sweep [file join $work sweep.dat]
ekv_sweep $sweep 1.4 1.2e-6

test synth-G-1 {normalised gm n U_T / I_D is 0.618 at i_F = 1} -body {
    set ut [ekv::thermal_voltage 27]
    set normalised [expr {[ekv::gm 2.5e-3 1.5 $ut 1.0] * 1.5 * $ut / 2.5e-3}]
    close_to $normalised 0.618 1e-3
} -result 1

test synth-G-limits {G tends to 1 in weak and 1/sqrt(i_F) in strong inversion} -body {
    list [close_to [ekv::G 1e-6] 1.0 1e-3] [close_to [expr {[ekv::G 1e4] * 100.0}] 1.0 1e-2]
} -result {1 1}

test synth-cgs-strong {Cgs of (4) tends to (2/3) W L C_ox plus overlap} -body {
    set cox [ekv::oxide_capacitance]
    set length_cv [expr {0.15e-6 - 2.0 * $ekv::dlc}]
    set expected [expr {2.0 / 3.0 * 100e-6 * $length_cv * $cox + 2.45e-10 * 100e-6}]
    list [close_to [expr {[ekv::cgs 100e-6 0.15e-6 $cox 2.45e-10 1e6] / $expected}] 1.0 2e-3] \
        [close_to [expr {[ekv::cgs 100e-6 0.15e-6 $cox 2.45e-10 1e-6] / (2.45e-10 * 100e-6)}] 1.0 1e-3]
} -result {1 1}

test synth-extract {n and Ispec come back from a charge-based EKV sweep} -body {
    set device [extract::device [extract::read $sweep]]
    list [close_to [dict get $device n] 1.4 2e-3] \
        [close_to [expr {[dict get $device ispec_square] / 1.2e-6}] 1.0 1e-2]
} -result {1 1}

test synth-extract-peak {a leaky low end does not move n: the peak is found mid-sweep} -body {
    set leaky [file join $work leaky.dat]
    ekv_sweep $leaky 1.4 1.2e-6 2e-12
    set device [extract::device [extract::read $leaky]]
    close_to [dict get $device n] 1.4 1e-2
} -result 1

test synth-zin-rlc {Delta_11 / Delta of a series R-L-C} -body {
    set omega [expr {2.0 * acos(-1) * 2.4e9}]
    set branch [cx::inverse [list 20.0 [expr {$omega * 10e-9}]]]
    set shunt [list 0.0 [expr {$omega * 300e-15}]]
    set matrix [list [list $branch [cx::scale -1.0 $branch]] \
                     [list [cx::scale -1.0 $branch] [cx::add $branch $shunt]]]
    lassign [noise::port_impedance $matrix] real imaginary
    set expected [expr {$omega * 10e-9 - 1.0 / ($omega * 300e-15)}]
    list [close_to $real 20.0 1e-9] [close_to $imaginary $expected 1e-9]
} -result {1 1}

test synth-zin-degenerated {amplifier Zin is Zseries + 1/jwCgs + Z_Ls (1 + gm / jwCgs)} -body {
    set design [dict create gm 0.04 n 1.0 cgs 300e-15 cgd 0.0 inversion 1.0 \
        lg 12e-9 ls 0.5e-9 cpad 0.0 cesd 0.0 cin 4e-12 rgate 5.0]
    set omega [expr {2.0 * acos(-1) * 2.4e9}]
    set zcgs [list 0.0 [expr {-1.0 / ($omega * 300e-15)}]]
    set zseries [list [expr {$omega * 12e-9 / 10.0 + 5.0}] \
        [expr {$omega * 12e-9 - 1.0 / ($omega * 4e-12)}]]
    set zls [list [expr {$omega * 0.5e-9 / 10.0}] [expr {$omega * 0.5e-9}]]
    set expected [cx::add [cx::add $zseries $zcgs] \
        [cx::mul $zls [cx::add {1.0 0.0} [cx::scale 0.04 $zcgs]]]]
    lassign [dict get [noise::analyse $design] zin] real imaginary
    list [close_to $real [lindex $expected 0] 1e-6] [close_to $imaginary [lindex $expected 1] 1e-6] \
        [close_to [lindex $expected 0] [expr {23.85 + 0.04 * 0.5e-9 / 300e-15}] 0.01]
} -result {1 1 1}

test synth-dfp-quadratic {DFP finds the minimum of a quadratic} -body {
    proc quadratic {x} {
        lassign $x a b c
        expr {($a - 1) ** 2 + 10 * ($b + 2) ** 2 + 3 * ($c - 0.5) ** 2 + $a * $b}
    }
    set search [dfp::minimise quadratic {0 0 0}]
    lassign [dict get $search x] a b c
    list [dict get $search converged] [close_to $a [expr {80.0 / 39.0}] 1e-6] \
        [close_to $b [expr {-82.0 / 39.0}] 1e-6] [close_to $c 0.5 1e-6]
} -result {1 1 1 1}

test synth-dfp-bound {the iteration bound stops DFP and says so} -body {
    proc valley {x} {
        lassign $x a b
        expr {100 * ($b - $a * $a) ** 2 + (1 - $a) ** 2}
    }
    set search [dfp::minimise valley {-1.2 1} -iterations 2]
    list [dict get $search converged] [dict get $search iterations]
} -result {0 2}

test synth-correlation-sign {c = +j0.395 changes the NF found} -body {
    lassign [run_synth -sweep $sweep -gain_min 0 tt] status_negative negative
    lassign [run_synth -sweep $sweep -gain_min 0 -correlation 0.395 tt] status_positive positive
    list $status_negative $status_positive [expr {[nf_of $positive] - [nf_of $negative] > 0.05}]
} -result {0 0 1}

test synth-correlation-default {the sign shows at the default gain floor too} -body {
    set negative [noise::analyse [dict create gm 0.045 n 1.5 cgs 320e-15 cgd 100e-15 \
        inversion 0.8 lg 12e-9 ls 0.3e-9 correlation {0.0 -0.395}]]
    set positive [noise::analyse [dict create gm 0.045 n 1.5 cgs 320e-15 cgd 100e-15 \
        inversion 0.8 lg 12e-9 ls 0.3e-9 correlation {0.0 0.395}]]
    expr {abs([dict get $positive factor] - [dict get $negative factor]) > 1e-3}
} -result 1

test synth-missing-sweep {a missing sweep file fails and names the file} -body {
    lassign [run_synth -sweep [file join $work nothing.dat] tt] status output
    list $status [string match "*missing sweep file*nothing.dat*" $output]
} -result {1 1}

test synth-missing-corner {a corner without a sweep fails} -body {
    lassign [run_synth -sweeps [file join $work none] tt] status output
    list $status [string match "*none/tt/sweep.dat*" $output]
} -result {1 1}

test synth-garbled-sweep {a garbled sweep line fails, naming file and line} -body {
    set garbled [file join $root tests cases synth_garbled_sweep.dat]
    lassign [run_synth -sweep $garbled tt] status output
    list $status [string match "*synth_garbled_sweep.dat:12:*" $output]
} -result {1 1}

file delete -force $work
cleanupTests
