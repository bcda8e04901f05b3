# IIP3 by Volterra series (model/volterra.tcl) and the two-tone reductions
# (bench/iip3_tones.ctl, bench/iip3.tcl): known answers, worst corner, bad input

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root model volterra.tcl]
source [file join $root bench iip3.tcl]

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# A network at every frequency the analysis asks for: values is a dict
# label -> drive -> quantity -> complex, label one of f1 f2 low high beat
# 2f1 2f2 sum dc; a label left out takes the entry default
proc network {values} {
    set frequencies {f1 2.410e9 f2 2.415e9 low 2.405e9 high 2.420e9 beat 5e6
        2f1 4.820e9 2f2 4.830e9 sum 4.825e9 dc 1e3}
    set network {}
    dict for {label frequency} $frequencies {
        set entry [expr {[dict exists $values $label] ? [dict get $values $label] : [dict get $values default]}]
        dict set network $frequency $entry
    }
    return $network
}

# ---- Volterra ----

test volterra-cubic {a pure cubic i = g1 v + g3 v^3 into R: IIP3 amplitude sqrt(4/3 g1/g3)} -body {
    set g1 0.04
    set g3 0.3
    set load 200.0
    # the control is the source itself; the current does not move it
    set network [network [dict create default [dict create \
        source [dict create v {1.0 0.0} out [list [expr {$g1 * $load}] 0.0]] \
        m1 [dict create v {0.0 0.0} out [list $load 0.0]]]]]
    set element [dict create name m1 controls v coefficients [dict create 3 $g3]]
    set result [volterra::analyse $network [list $element] out]
    set amplitude [volterra::intercept_amplitude [dict get $result fundamental] [dict get $result products {2 -1}]]
    near $amplitude [expr {sqrt(4.0 / 3.0 * $g1 / $g3)}] 0.01
} -result 1

test volterra-cubic-sign {a compressing cubic gives the same intercept, and a factor 2 in g3 moves it 1.5 dB} -body {
    set network [network [dict create default [dict create \
        source [dict create v {1.0 0.0} out {8.0 0.0}] m1 [dict create v {0.0 0.0} out {200.0 0.0}]]]]
    set low [volterra::analyse $network [list [dict create name m1 controls v coefficients {3 -0.3}]] out]
    set high [volterra::analyse $network [list [dict create name m1 controls v coefficients {3 0.6}]] out]
    set a [dict get [volterra::iip3 $low] worst]
    set b [dict get [volterra::iip3 $high] worst]
    list [near $a [expr {10 * log10(4.0 / 3.0 * 0.04 / 0.3 / 400 / 1e-3)}] 0.001] \
        [expr {abs($a - $b - 10 * log10(2)) < 0.01}]
} -result {1 1}

test volterra-degenerated {quadratic plus cubic under resistive degeneration: a3 = (g3 (1 + g1 R) - 2 g2^2 R) / (1 + g1 R)^5} -body {
    set g1 0.04
    set g2 0.2
    set g3 0.3
    set degeneration 20.0
    set load 200.0
    set loop [expr {1 + $g1 * $degeneration}]
    # v = x - R i: the linear network holds g1, the nonlinear current feeds back through R
    set network [network [dict create default [dict create \
        source [dict create v [list [expr {1 / $loop}] 0.0] out [list [expr {$load * $g1 / $loop}] 0.0]] \
        m1 [dict create v [list [expr {-$degeneration / $loop}] 0.0] out [list [expr {$load / $loop}] 0.0]]]]]
    set element [dict create name m1 controls v coefficients [dict create 2 $g2 3 $g3]]
    set result [volterra::analyse $network [list $element] out]
    set amplitude [volterra::intercept_amplitude [dict get $result fundamental] [dict get $result products {2 -1}]]
    set a1 [expr {$g1 / $loop}]
    set a3 [expr {($g3 * $loop - 2 * $g2 * $g2 * $degeneration) / pow($loop, 5)}]
    near $amplitude [expr {sqrt(4.0 / 3.0 * abs($a1 / $a3))}] 0.01
} -result 1

test volterra-interaction {the product weighs the beat twice and the second harmonic once: g3 + 2/3 g2^2 (2 F(f1 - f2) + F(2 f1))} -body {
    set g2 0.2
    set g3 0.3
    set h1 {2.0 1.0}
    set h2 {1.5 -0.5}
    set beat {-3.0 1.0}
    set harmonic {-7.0 -2.0}
    set transfer {10.0 0.0}
    set default [dict create source [dict create v {0.0 0.0} out {0.0 0.0}] m1 [dict create v {-1.0 0.0} out $transfer]]
    set values [dict create default $default f1 $default f2 $default beat $default 2f1 $default]
    dict set values f1 source [dict create v $h1 out {1.0 0.0}]
    dict set values f2 source [dict create v $h2 out {1.0 0.0}]
    # the network holds positive frequencies; f1 - f2 is the conjugate of the beat
    dict set values beat m1 [dict create v [volterra::cconj $beat] out $transfer]
    dict set values 2f1 m1 [dict create v $harmonic out $transfer]
    set element [dict create name m1 controls v coefficients [dict create 2 $g2 3 $g3]]
    set result [volterra::analyse [network $values] [list $element] out]

    # (3/8) H1(f1)^2 conj(H1(f2)) (g3 + 2/3 g2^2 (2 F(f1 - f2) + F(2 f1))) T
    set weight [volterra::cadd [volterra::cscale $beat 2.0] $harmonic]
    set epsilon [volterra::cadd [list $g3 0.0] [volterra::cscale $weight [expr {2.0 / 3.0 * $g2 * $g2}]]]
    set expected [volterra::cmul [volterra::cmul $h1 $h1] [volterra::cconj $h2]]
    set expected [volterra::cmul [volterra::cscale $expected 0.375] $epsilon]
    set expected [volterra::cmul $expected $transfer]
    set got [dict get $result products {2 -1}]
    list [near [lindex $got 0] [lindex $expected 0] 1e-9] [near [lindex $got 1] [lindex $expected 1] 1e-9]
} -result {1 1}

test volterra-two-controls {a cross term g_xy v_x v_y of two driven controls: 3/8 of g v_x^2 v_y over three orders of tones} -body {
    set network [network [dict create default [dict create \
        source [dict create x {1.0 0.0} y {0.5 0.0} out {0.0 0.0}] \
        m1 [dict create x {0.0 0.0} y {0.0 0.0} out {1.0 0.0}]]]]
    # i = g x^2 y: at 2f1 - f2 the coefficient is g (1/2)^3 (x^2 y* + 2 x y x*) = g 3/8 x x y
    set element [dict create name m1 controls {x y} coefficients [dict create {2 1} 0.8]]
    set result [volterra::analyse $network [list $element] out]
    near [lindex [dict get $result products {2 -1}] 0] [expr {0.8 * 0.375 * 0.5}] 1e-9
} -result 1

test volterra-no-product {no nonlinear term: the intercept is undefined and says so} -body {
    set network [network [dict create default [dict create \
        source [dict create v {1.0 0.0} out {1.0 0.0}] m1 [dict create v {0.0 0.0} out {1.0 0.0}]]]]
    volterra::iip3 [volterra::analyse $network [list [dict create name m1 controls v coefficients {}]] out]
} -returnCodes error -match glob -result {*undefined*}

test volterra-missing-frequency {a network without the beat fails} -body {
    set network [network [dict create default [dict create \
        source [dict create v {1.0 0.0} out {1.0 0.0}] m1 [dict create v {-1.0 0.0} out {1.0 0.0}]]]]
    dict unset network 5e6
    volterra::analyse $network [list [dict create name m1 controls v coefficients {2 0.2 3 0.3}]] out
} -returnCodes error -match glob -result {*no point at 5e+06 Hz*}

# ---- Taylor coefficients from sweeps ----

proc grid {function} {
    set rows {}
    for {set i -10} {$i <= 10} {incr i} {
        for {set k -10} {$k <= 10} {incr k} {
            set x [expr {0.75 + 0.005 * $i}]
            set y [expr {0.33 + 0.005 * $k}]
            lappend rows [list $x $y [$function [expr {$x - 0.75}] [expr {$y - 0.33}]]]
        }
    }
    return $rows
}
proc known {u w} {
    expr {2.6e-3 + 0.039 * $u + 0.22 * $u * $u + 0.32 * $u ** 3 + 0.0029 * $w
        + 0.032 * $u * $w + 0.105 * $u * $u * $w - 0.016 * $u * $w * $w + 0.5 * $u ** 4}
}

test taylor-known {a known polynomial of V_GS and V_DS gives its coefficients back} -body {
    set c [volterra::taylor [grid known] 0.75 0.33]
    list [near [dict get $c {1 0}] 0.039 1e-6] [near [dict get $c {2 0}] 0.22 1e-6] \
        [near [dict get $c {3 0}] 0.32 1e-6] [near [dict get $c {0 1}] 0.0029 1e-6] \
        [near [dict get $c {1 1}] 0.032 1e-6] [near [dict get $c {2 1}] 0.105 1e-6] \
        [near [dict get $c {1 2}] -0.016 1e-6] [expr {abs([dict get $c {0 2}]) < 1e-9}]
} -result {1 1 1 1 1 1 1 1}

test taylor-exponential {an exponential i = I exp(v / 0.05) gives g3 = I / (6 0.05^3) within 1%} -body {
    set rows {}
    for {set i -20} {$i <= 20} {incr i} {
        set v [expr {0.005 * $i / 2}]
        lappend rows [list $v 0.0 [expr {1e-3 * exp($v / 0.05)}]]
    }
    set c [volterra::taylor $rows 0.0 0.0]
    near [dict get $c {3 0}] [expr {1e-3 / (6 * 0.05 ** 3)}] 0.01
} -result 1

test taylor-jump {a sweep with one point off by 1% of its spread fails the fit} -body {
    set rows [grid known]
    lset rows 200 2 [expr {[lindex $rows 200 2] + 0.01 * 0.01}]
    volterra::taylor $rows 0.75 0.33
} -returnCodes error -match glob -result {*misses the points*}

test taylor-outside {an operating point outside the sweep fails} -body {
    volterra::taylor [grid known] 0.95 0.33
} -returnCodes error -match glob -result {*outside the sweep*}

test sweep-missing {a missing sweep file fails} -body {
    volterra::read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {*missing*}

test sweep-garbled {a sweep with nan in it fails} -body {
    volterra::read_sweep [file join $cases iip3_sweep_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test network-garbled {a network file with a short row fails} -body {
    volterra::read_network [file join $cases iip3_sweep_garbled.txt]
} -returnCodes error -match glob -result {*columns, expected 16*}

# ---- worst corner ----

test worst-order {the lowest IIP3 is the worst in either order} -body {
    list [volterra::worst {tt 0.4 ss_cold -2.1 ff_hot 1.0}] [volterra::worst {ss_cold -2.1 ff_hot 1.0 tt 0.4}] \
        [volterra::worst {ff_hot 1.0 tt 0.4}] [volterra::worst {tt 0.4 ff_hot 1.0}]
} -result {ss_cold ss_cold tt tt}

test worst-garbled {a corner without a number fails} -body {
    volterra::worst {tt 0.4 ss_cold nan}
} -returnCodes error -match glob -result {*not a number*}

# ---- M1 and M2 by role in a netlist ----

set voltages {g 0.8 s 0.05 c 0.35 vcas 1.2 d 1.8 vss 0.0}

test devices-top {M1 and M2 are found on lna_top's extracted nets, returned by role} -body {
    set netlist [file join $cases devices_top.spice]
    list [lrange [volterra::find_device $netlist g {c s} $voltages] 0 3] \
        [lrange [volterra::find_device $netlist vcas {c d} $voltages] 0 2]
} -result {{c s vss sky130_fd_pr__nfet_01v8} {d c vss}}

test devices-core {lna_core's own nets still give M1 and M2, continuation joined} -body {
    set netlist [file join $cases devices_core.spice]
    list [volterra::find_device $netlist g {c s} $voltages] \
        [lrange [volterra::find_device $netlist vcas {c d} $voltages] 0 2]
} -result {{c s vss sky130_fd_pr__nfet_01v8 {w=275.2 l=0.15 nf=64 ad=45 as=48 pd=296 ps=315}} {d c vss}}

test devices-swapped {M1's drain and source in the other order are still M1, junctions swapped} -body {
    set path [makeFile "X3 s gate xcore_c vss sky130_fd_pr__nfet_01v8 w=1 ad=1 as=2 pd=3 ps=4 l=0.15" swapped.spice]
    volterra::find_device $path g {c s} $voltages
} -result {c s vss sky130_fd_pr__nfet_01v8 {w=1 as=1 ad=2 ps=3 pd=4 l=0.15}}

test devices-foreign {a netlist with neither naming fails} -body {
    volterra::find_device [file join $cases devices_other.spice] g {c s} $voltages
} -returnCodes error -match glob -result {*0 devices with gate g between c s, expected one}

test devices-missing {a missing netlist fails} -body {
    volterra::find_device [file join $cases no_such.spice] g {c s} $voltages
} -returnCodes error -match glob -result {*no_such.spice*}

# ---- two-tone reductions ----

test tones-known {the reduction over whole periods gives known tones back beside a 2.39 GHz LO} -body {
    set here [pwd]
    cd [file join $cases]
    set status [catch {exec ngspice -b iip3_tones.sp 2>@1} output]
    cd $here
    set figures [iip3::figures $output]
    list [near [dict get $figures out_f1_mv] 100 0.001] [near [dict get $figures out_f2_mv] 90 0.001] \
        [near [dict get $figures out_low_uv] 100 0.001] [near [dict get $figures out_high_uv] 200 0.001] \
        [near [dict get $figures beat_gate_uv] 1000 0.001] [near [dict get $figures beat_source_uv] 500 0.001] \
        [near [dict get $figures level_dbm] -31.01 0.001] [near [dict get $figures idd_ma] 3 0.001]
} -result {1 1 1 1 1 1 1 1}

test levels-cubic {products that follow 3:1 give the same IIP3 at every level and a slope of 3} -body {
    # IIP3 0 dBm, gain 8x: output product = fundamental x (P / IIP3)^2
    set runs {}
    foreach level {-35 -30 -25 -20} {
        set fundamental [expr {8 * [volterra::amplitude $level] / 2 * 1000}]
        set product [expr {$fundamental * 1000 * pow(10, 2 * $level / 20.0)}]
        lappend runs [dict create level_dbm $level out_f1_mv $fundamental out_f2_mv $fundamental \
            out_low_uv $product out_high_uv [expr {$product / 2}] gain_db [expr {20 * log10(8)}]]
    }
    set table [iip3::reduce $runs]
    set result {}
    foreach row [dict get $table levels] {
        lappend result [format %.3f [dict get $row iip3_dbm]]
    }
    foreach pair [dict get $table pairs] {
        lappend result [format %.3f [dict get $pair slope]]
    }
    set result
} -result {0.000 0.000 0.000 0.000 3.000 3.000 3.000}

test levels-order {levels given out of order are sorted, and a missing figure fails} -body {
    set run [dict create level_dbm -30 out_f1_mv 10 out_f2_mv 10 out_low_uv 10 out_high_uv 12 gain_db 18]
    set other [dict create level_dbm -35 out_f1_mv 5.6 out_f2_mv 5.6 out_low_uv 3 out_high_uv 3 gain_db 18]
    set table [iip3::reduce [list $run $other]]
    set order [lmap row [dict get $table levels] {dict get $row level_dbm}]
    list $order [catch {iip3::reduce [list [dict remove $run out_low_uv] $other]} message] $message
} -result {{-35 -30} 1 {level -30: no out_low_uv (the run printed no figures?)}}

test model-figure {the model's IIP3, the core's, the gain error, g1 and g3 are read from its run} -body {
    set model [iip3::model_figure [file join $cases iip3_model] tt]
    list [dict get $model iip3_dbm] [dict get $model core_dbm] [dict get $model gain_error_db] [dict get $model g1] [dict get $model g3]
} -result {0.040129 -1.5557 0.1287 0.029854 0.052255}

test model-figure-bad {a run without the model's IIP3, a nan, or no run at all, fails} -body {
    list [catch {iip3::model_figure [file join $cases iip3_model] ss_cold} message] $message \
        [catch {iip3::model_figure [file join $cases iip3_model] ff_cold}] \
        [catch {iip3::model_figure [file join $cases iip3_model] ff_hot}]
} -result {1 {model ss_cold: no iip3_model_dbm (a measure failed)} 1 1}

cleanupTests
