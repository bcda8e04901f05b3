# Synthesis tests: tclsh tests/synth.test from the project root

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root synth design.tcl]
source [file join $root synth dfp.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Charge-based EKV sweep with known n and Ispec: i = q^2 + q,
# (V_G - V_T0) / (n U_T) = 2q + ln q, gm = I_D / (n U_T (q + 1)).
# leakage adds a constant drain current, which moves the gm/ID peak off the first row.
# The same rows stand for M1 at node c (m1c) and, at L 0.25 um, for M2. gmbs is (n - 1) gm,
# Cgb 0.3 Cgs, and the drain noise 1.5 (M1) and 2.0 (M2) times 4 k T G_nch of (9).
proc ekv_sweep {path n ispec_square {leakage 0.0}} {
    set ut [ekv::thermal_voltage 27]
    set thermal [expr {4.0 * $noise::boltzmann * 300.15}]
    set width 4.5e-6
    set handle [open $path w]
    puts $handle "# charge-based EKV sweep, n = $n, Ispec per square = $ispec_square"
    puts $handle "temp = 27\nvdd = 1.8\nvds = 0.9\nvc = 0.32\nwidth = $width\nlength = 0.15e-6"
    puts $handle "m2_length = 0.25e-6\nc_esd = 1.86e-13"
    foreach device {m1 m1c m2} length {0.15e-6 0.15e-6 0.25e-6} excess {1.5 1.5 2.0} {
        set ispec [expr {$ispec_square * $width / $length}]
        for {set k 0} {$k <= 400} {incr k} {
            set q [expr {1e-4 * 10 ** ($k / 80.0)}]
            set vgs [expr {0.45 + $n * $ut * (2.0 * $q + log($q))}]
            set current [expr {$ispec * ($q * $q + $q)}]
            set gm [expr {$current / ($n * $ut * ($q + 1.0))}]
            set inversion [expr {$q * $q + $q}]
            set cgs [ekv::cgs $width $length [ekv::oxide_capacitance] 2.45e-10 $inversion]
            set cgd [expr {2.45e-10 * $width}]
            set sid [expr {$excess * $thermal * [ekv::channel_noise_conductance $gm $n $inversion]}]
            puts $handle [list $device $vgs [expr {$current + $leakage}] $gm [expr {($n - 1.0) * $gm}] \
                [expr {0.02 * $gm}] [expr {1.3 * $cgs + $cgd}] $cgs $cgd [expr {$cgd + 1e-15}] \
                [expr {$cgs + 1e-15}] $sid]
        }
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

proc width_of {output} {
    foreach line [split $output \n] {
        if {[string match "tt *" $line]} {
            return [lindex $line 4]
        }
    }
    error "no tt row in: $output"
}

# design at the built sizes, with each new term's input given
set built [dict create gm 0.04 n 1.17 cgs 261e-15 cgd 85e-15 cgb 71e-15 inversion 1.0 \
    lg 8.8e-9 ls 0.58e-9 rgate 1.74 cin 3.9e-12 rsh 171.0 ld 3e-9 rport 1107.7 cport 56e-15 \
    cc 1.94e-12 ct 1.05e-12 gm2 0.032 gmb2 0.006 css2 287e-15 cdb 132e-15 excess 1.5 excess2 2.0]
proc without {design term} {
    dict set design terms [dict create $term 0]
    noise::analyse $design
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

test synth-correlation-sign {c = +j0.395 changes the NF found by the plain model} -body {
    lassign [run_synth -sweep $sweep -gain_min 0 -terms {} tt] status_negative negative
    lassign [run_synth -sweep $sweep -gain_min 0 -terms {} -correlation 0.395 tt] status_positive positive
    list $status_negative $status_positive [expr {[nf_of $positive] - [nf_of $negative] > 0.05}]
} -result {0 0 1}

test synth-correlation-sign-terms {with every term in, c = +j0.395 moves W by more than 3 %} -body {
    lassign [run_synth -sweep $sweep -gain_min 0 tt] status_negative negative
    lassign [run_synth -sweep $sweep -gain_min 0 -correlation 0.395 tt] status_positive positive
    list $status_negative $status_positive \
        [expr {abs([width_of $positive] / [width_of $negative] - 1.0) > 0.03}]
} -result {0 0 1}

test synth-correlation-default {the sign shows at the default gain floor too} -body {
    set negative [noise::analyse [dict create gm 0.045 n 1.5 cgs 320e-15 cgd 100e-15 \
        inversion 0.8 lg 12e-9 ls 0.3e-9 correlation {0.0 -0.395}]]
    set positive [noise::analyse [dict create gm 0.045 n 1.5 cgs 320e-15 cgd 100e-15 \
        inversion 0.8 lg 12e-9 ls 0.3e-9 correlation {0.0 0.395}]]
    expr {abs([dict get $positive factor] - [dict get $negative factor]) > 1e-3}
} -result 1

test synth-term-cgb {M1's 71 fF gate-bulk capacitance raises Im(Zin) by 17.5 ohm and lowers NF} -body {
    set with [noise::analyse $built]
    set other [without $built cgb]
    set rise [expr {[lindex [dict get $with zin] 1] - [lindex [dict get $other zin] 1]}]
    list [close_to $rise 17.5 1.0] [expr {[dict get $with nf_db] < [dict get $other nf_db] - 0.05}]
} -result {1 1}

test synth-term-m2 {M2's channel noise adds 0.15 dB, its share twice with twice its excess} -body {
    set with [noise::analyse $built]
    set other [without $built m2]
    set doubled [noise::analyse [dict replace $built excess2 4.0]]
    list [close_to [expr {[dict get $with nf_db] - [dict get $other nf_db]}] 0.15 0.02] \
        [dict get $other shares m2] \
        [close_to [expr {[dict get $doubled shares m2] / [dict get $with shares m2]}] 2.0 1e-9]
} -result {1 0.0 1}

test synth-term-load {Rsh and Ld's loss add 0.20 dB, in the ratio of their conductances} -body {
    set with [noise::analyse $built]
    set other [without $built load]
    set omega [expr {2.0 * acos(-1) * 2.4e9}]
    set coil [expr {$omega * 3e-9 / 10.0 / (($omega * 3e-9 / 10.0) ** 2 + ($omega * 3e-9) ** 2)}]
    list [close_to [expr {[dict get $with nf_db] - [dict get $other nf_db]}] 0.20 0.02] \
        [close_to [expr {[dict get $with shares rsh] / [dict get $with shares ld_loss]}] \
            [expr {1.0 / 171.0 / $coil}] 1e-6] \
        [expr {[dict get $other shares rsh] + [dict get $other shares ld_loss]}]
} -result {1 1 0.0}

test synth-term-excess {the excess factors scale M1's and M2's channel noise (c = 0)} -body {
    set plain [dict replace $built correlation {0.0 0.0}]
    set with [noise::analyse $plain]
    set other [without $plain excess]
    list [close_to [expr {[dict get $with shares m1_channel] / [dict get $other shares m1_channel]}] 1.5 1e-9] \
        [close_to [expr {[dict get $with shares m2] / [dict get $other shares m2]}] 2.0 1e-9] \
        [close_to [expr {[dict get [noise::analyse $built] nf_db] - [dict get [without $built excess] nf_db]}] \
            0.20 0.02]
} -result {1 1 1}

test synth-kit-point {excess factors, Cgb and body transconductance come back from the sweep} -body {
    set device [design::device $sweep]
    set design [design::point $device [dict replace $design::options -current 2.5e-3] 344e-6 0.5e-9 9e-9]
    set kit [extract::kit_point $device 344e-6 2.5e-3]
    list [close_to [dict get $design excess] 1.5 0.02] [close_to [dict get $design excess2] 2.0 0.03] \
        [close_to [expr {[dict get $design cgb] / [dict get $kit cgs]}] 0.3 1e-6] \
        [close_to [expr {[dict get $design gmb] / [dict get $design gm]}] 0.4 1e-6]
} -result {1 1 1 1}

test synth-wiring-port {d to rfout goes beside Cc, rfout to ground beside the port's C} -body {
    set options [design::with_wiring [dict merge $design::options {-cc 2e-12 -cport 36e-15}] \
        {0 d 50e-15 d rfout 80e-15 0 rfout 17e-15 in rfout 1e-15 in pad 100e-15 g s 25e-15}]
    list [format %.4g [dict get $options -cc]] [format %.4g [dict get $options -cport]] \
        [dict get $options -wiring]
} -result {2.08e-12 5.4e-14 {0 d 50e-15 in 0 1e-15 in pad 100e-15 g s 25e-15}}

test synth-wiring-port-gain {the same 80 fF beside Cc and from d to ground give unequal gains} -body {
    set plain [dict merge $built {wiring {} rsh 162.41 ct 1.114e-12 cc 1.962e-12 cport 36.45e-15}]
    set beside [noise::analyse [dict replace $plain cc [expr {1.962e-12 + 80e-15}]]]
    set grounded [noise::analyse [dict replace $plain wiring {0 d 80e-15}]]
    expr {abs([dict get $beside gain_db] - [dict get $grounded gain_db]) > 0.05}
} -result 1

test synth-wiring-unknown {a wiring pair on a node the model lacks fails} -body {
    design::with_wiring $design::options {vcas d 1e-15}
} -returnCodes error -match glob -result {wiring between vcas and d: no such node*}

test synth-wiring-garbled {a wiring pair whose capacitance is no number fails} -body {
    design::with_wiring $design::options {d rfout 8x}
} -returnCodes error -result {garbled wiring entry 'd rfout 8x'}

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
