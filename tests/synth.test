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
# off_css, if given, adds an M2 row at V_GS 0 (a finger that is off) with that source capacitance.
proc ekv_sweep {path n ispec_square {leakage 0.0} {off_css {}}} {
    set ut [ekv::thermal_voltage 27]
    set thermal [expr {4.0 * $noise::boltzmann * 300.15}]
    set width 4.5e-6
    set handle [open $path w]
    puts $handle "# charge-based EKV sweep, n = $n, Ispec per square = $ispec_square"
    puts $handle "temp = 27\nvdd = 1.8\nvds = 0.9\nvc = 0.32\nwidth = $width\nlength = 0.15e-6"
    puts $handle "m2_length = 0.25e-6\nc_esd = 1.86e-13"
    foreach device {m1 m1c m2} length {0.15e-6 0.15e-6 0.25e-6} excess {1.5 1.5 2.0} {
        if {$device eq "m2" && $off_css ne ""} {
            puts $handle [list m2 0 1e-14 1e-12 3e-13 1e-14 2e-15 1e-15 1e-15 2e-15 $off_css 1e-28]
        }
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
# the same with an M2 finger that is off, 3 fF at its source
set offsweep [file join $work off.dat]
ekv_sweep $offsweep 1.4 1.2e-6 0.0 3e-15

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

# Low gain: M2's groups steer x of M1's signal current into d. gds2 0 leaves d's
# impedance alone, so the gain goes exactly as x and a share at d as 1 / x^2.
proc steered {x args} {
    noise::analyse [dict merge $::built [dict create gds2 0.0 steer $x] $args]
}

test synth-steer-one {x = 1 gives the high-gain figures exactly, with no partition} -body {
    set high [noise::analyse $built]
    set one [noise::analyse [dict replace $built steer 1.0]]
    list [expr {[dict get $one nf_db] == [dict get $high nf_db]}] \
        [expr {[dict get $one zin] eq [dict get $high zin]}] \
        [expr {[dict get $one gain_db] == [dict get $high gain_db]}] \
        [dict get $one shares partition] [dict get $one groups m2v] \
        [expr {abs([dict get $one groups m2a] / [dict get $one shares m2] - 1.0) < 1e-12}]
} -result {1 1 1 0.0 0.0 1}

test synth-steer-gain {the gain falls by 20 log10 x: 12.04 dB at x = 1/4, 6.02 dB at 1/2} -body {
    set high [steered 1.0]
    lmap x {0.25 0.5} {
        format %.4f [expr {[dict get $high gain_db] - [dict get [steered $x] gain_db]}]
    }
} -result {12.0412 6.0206}

test synth-steer-load {the load's share of F - 1 rises by 1 / x^2: 16 at x = 1/4, 4 at 1/2} -body {
    set high [steered 1.0]
    lmap x {0.25 0.5} {
        set low [steered $x]
        list [format %.6f [expr {[dict get $low shares rsh] / [dict get $high shares rsh]}]] \
            [format %.6f [expr {[dict get $low shares ld_loss] / [dict get $high shares ld_loss]}]]
    }
} -result {{16.000000 16.000000} {4.000000 4.000000}}

test synth-partition {x (1 - x): none at 0 and 1, a quarter at 1/2, 3/16 at 1/4 and 3/4} -body {
    lmap x {0 1 0.5 0.25 0.75 0.4 0.6} {format %.4f [noise::partition $x]}
} -result {0.0000 0.0000 0.2500 0.1875 0.1875 0.2400 0.2400}

# the partition leaves d as Rsh's noise does: partition over Rsh is
# x (1 - x) gnoise2 excess2 Rsh at every x, 0.1875 * 0.02 * 2.0 * 171 = 1.2825 at 1/4
test synth-partition-share {the partition's share against Rsh's is x (1 - x) gnoise2 excess2 Rsh} -body {
    lmap x {0.25 0.5 0.75 1.0} {
        set low [steered $x gnoise2 0.02]
        format %.6f [expr {[dict get $low shares partition] / [dict get $low shares rsh]}]
    }
} -result {1.282500 1.710000 1.282500 0.000000}

test synth-partition-groups {M2a's and M2v's shares add up to the share through c and the partition} -body {
    lmap x {0.25 0.75} {
        set low [steered $x]
        set groups [expr {[dict get $low groups m2a] + [dict get $low groups m2v]}]
        set terms [expr {[dict get $low shares m2] + [dict get $low shares partition]}]
        expr {abs($groups / $terms - 1.0) < 1e-9}
    }
} -result {1 1}

# referred to the input the partition goes as x (1 - x) / x^2 = (1 - x) / x: 3 at 1/4,
# 1/3 at 3/4, nine times less
test synth-partition-referred {the partition's share of F - 1 at x = 1/4 is 9 times that at 3/4} -body {
    format %.6f [expr {[dict get [steered 0.25] shares partition] / [dict get [steered 0.75] shares partition]}]
} -result 9.000000

test synth-partition-term {switching M2 off takes the partition with it} -body {
    set low [noise::analyse [dict merge $built {steer 0.25 terms {m2 0}}]]
    list [dict get $low shares m2] [dict get $low shares partition] [dict get $low groups m2a] [dict get $low groups m2v]
} -result {0.0 0.0 0.0 0.0}

test synth-steer-garbled {a steered fraction outside 0 to 1, or no number, fails} -body {
    lmap x {1.5 -0.1 x} {
        catch {noise::analyse [dict replace $built steer $x]} message
        set message
    }
} -result {{steer is '1.5', not a fraction from 0 to 1} {steer is '-0.1', not a fraction from 0 to 1} {steer is 'x', not a fraction from 0 to 1}}

test synth-steer-option {the -steer option must be above 0 and at most 1} -body {
    lmap x {0 1.2} {
        catch {design::check [dict replace $design::options -steer $x]} message
        set message
    }
} -result {{-steer needs a fraction above 0 and at most 1, not 0} {-steer needs a fraction above 0 and at most 1, not 1.2}}

test synth-off-group {the group that is off adds its source capacitance at c, as wiring at c would} -body {
    set off [noise::analyse [dict replace $built css_off 68e-15]]
    set wire [noise::analyse [dict replace $built cwire_c 68e-15]]
    list [expr {abs([dict get $off nf_db] - [dict get $wire nf_db]) < 1e-9}] \
        [expr {[dict get $off shares m2] > [dict get [noise::analyse $built] shares m2]}]
} -result {1 1}

test synth-off-group-sweep {the off finger's 3 fF scales by width: 108 um of 4.5 um fingers is 72 fF} -body {
    set device [design::device $offsweep]
    set design [design::point $device [dict replace $design::options -current 2.5e-3 -m2_off_width 108e-6] \
        344e-6 0.5e-9 9e-9]
    list [format %.4g [expr {[dict get $design css_off] * 1e15}]] [dict get $device m2_off_vgs]
} -result {72 0}

test synth-off-group-no-point {an off width on a sweep without an M2 row at V_GS 0 fails} -body {
    set device [design::device $sweep]
    design::point $device [dict replace $design::options -current 2.5e-3 -m2_off_width 108e-6] 344e-6 0.5e-9 9e-9
} -returnCodes error -match glob -result {the sweep's M2 rows start at V_GS 0.1* V: no finger that is off}

test synth-core-width {-m2_width against M2's groups in -core: 220 um passes, 200 um fails} -body {
    set core [file join $root tests cases netlist_core.sp]
    lassign [run_synth -sweep $offsweep -core $core -m2_width 220e-6 tt] status_right right
    lassign [run_synth -sweep $offsweep -core $core -m2_width 200e-6 tt] status_wrong wrong
    list $status_right [string match "*nf_lg_db gain_lg_db partition_f*" $right] $status_wrong \
        [string match "*-m2_width 200e-6 m is not the 0.00022 m of M2's groups on in high gain*" $wrong]
} -result {0 1 1 1}

test synth-core-garbled {a -core whose M2 groups are missing or garbled fails} -body {
    set result {}
    foreach name {netlist_core_no_m2v.sp netlist_core_m2_garbled.sp} {
        lassign [run_synth -sweep $offsweep -core [file join $root tests cases $name] -m2_width 220e-6 tt] status output
        lappend result $status [string match "synth: *" $output]
    }
    set result
} -result {1 1 1 1}

file delete -force $work
cleanupTests
