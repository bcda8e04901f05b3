# Two-tone IIP3 runs and their report (make iip3)
# usage: tclsh bench/iip3.tcl [--report] [levels...]   (default -35 -30 -25 -20 dBm a tone;
# --report reads the runs already under build/iip3 again)

set bench [file dirname [file normalize [info script]]]
source [file join $bench lib deck.tcl]
source [file join [file dirname $bench] model volterra.tcl]

namespace eval iip3 {
    variable config signoff/iip3/cuyvel.toml
    variable folder build/iip3
    variable jobs 2
}

# name = number lines of a run's log; an error line fails
proc iip3::figures {text} {
    deck::figures run $text
}

proc iip3::db {ratio} {
    expr {20.0 * log10($ratio)}
}

# Per level and per pair of levels from runs (dicts of a transient's
# figures). Each level: the products below the tones (dBc, the larger
# product), the one-level IIP3 assuming 3:1, and both products referred to
# the input through the lowest level's gain. Each pair of neighbouring levels:
# the products' slope and the intercept of the two measured lines.
proc iip3::reduce {runs} {
    set keys {level_dbm gain_db out_f1_mv out_f2_mv out_low_uv out_high_uv}
    set sorted {}
    foreach run $runs {
        foreach key $keys {
            if {![dict exists $run $key]} {
                set level [expr {[dict exists $run level_dbm] ? [dict get $run level_dbm] : "?"}]
                error "level $level: no $key (the run printed no figures?)"
            }
        }
        lappend sorted $run
    }
    if {[llength $sorted] == 0} {
        error "no levels"
    }
    set sorted [lsort -real -index 1 [lmap run $sorted {list $run [dict get $run level_dbm]}]]
    set sorted [lmap item $sorted {lindex $item 0}]
    set reference [dict get [lindex $sorted 0] gain_db]

    set levels {}
    foreach run $sorted {
        set level [dict get $run level_dbm]
        set tone [expr {([dict get $run out_f1_mv] + [dict get $run out_f2_mv]) / 2.0 * 1e-3}]
        set low [expr {[dict get $run out_low_uv] * 1e-6}]
        set high [expr {[dict get $run out_high_uv] * 1e-6}]
        set product [expr {max($low, $high)}]
        set below [db [expr {$tone / $product}]]
        # an output amplitude as available input power through the reference gain
        set referred [expr {$level - $reference + [dict get $run gain_db]}]
        lappend levels [dict create level_dbm $level gain_db [dict get $run gain_db] \
            below_low_dbc [db [expr {$tone / $low}]] below_high_dbc [db [expr {$tone / $high}]] \
            iip3_dbm [expr {$level + $below / 2.0}] \
            tone_in_dbm $referred \
            low_in_dbm [expr {$referred - [db [expr {$tone / $low}]]}] \
            high_in_dbm [expr {$referred - [db [expr {$tone / $high}]]}] \
            product_in_dbm [expr {$referred - $below}]]
    }

    set pairs {}
    foreach a [lrange $levels 0 end-1] b [lrange $levels 1 end] {
        set step [expr {[dict get $b level_dbm] - [dict get $a level_dbm]}]
        if {$step <= 0} {
            error "two runs at level [dict get $a level_dbm]"
        }
        set slope [expr {([dict get $b product_in_dbm] - [dict get $a product_in_dbm]) / $step}]
        set tone_slope [expr {([dict get $b tone_in_dbm] - [dict get $a tone_in_dbm]) / $step}]
        # where the two measured lines cross, if they do
        set intercept {}
        if {$slope > $tone_slope} {
            set intercept [expr {[dict get $a level_dbm] + ([dict get $a tone_in_dbm] - [dict get $a product_in_dbm]) / ($slope - $tone_slope)}]
        }
        lappend pairs [dict create from [dict get $a level_dbm] to [dict get $b level_dbm] \
            slope $slope tone_slope $tone_slope intercept_dbm $intercept]
    }
    dict create levels $levels pairs $pairs
}

# Corner names of the configuration, in its order
proc iip3::corners {config} {
    set handle [open $config r]
    set text [read $handle]
    close $handle
    set names {}
    foreach {line name} [regexp -all -inline -line {^\s*\[\[corner\]\]\s*\n\s*name\s*=\s*"([^"]+)"} $text] {
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "$config: no corners"
    }
    return $names
}

# One signoff sim; its output goes to log. Returns the output.
proc iip3::simulate {bench corners out arguments log {configuration {}}} {
    variable config
    variable jobs
    if {$configuration eq {}} {
        set configuration $config
    }
    set command [list signoff sim $configuration $bench --corner [join $corners ,] --samples 0 \
        -j $jobs --out $out {*}$arguments]
    puts "== [join $command]"
    set status [catch {exec {*}$command 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {[string first "Configured netlists" $output] < 0} {
        puts $output
        error "$bench: not run on the extracted core (see $log)"
    }
    return $output
}

# Figures of every run folder under out/spec/bench that matches pattern
proc iip3::collect {out bench pattern file} {
    set runs {}
    foreach directory [lsort [glob -nocomplain -types d [file join $out spec $bench $pattern]]] {
        set path [file join $directory $file]
        if {![file readable $path]} {
            error "$path: missing"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        lappend runs [file tail $directory] [figures $text]
    }
    return $runs
}

proc iip3::format_value {value {digits 2}} {
    if {$value eq {}} {
        return "none"
    }
    format "%.${digits}f" $value
}

# Where the products grow 3:1 (a pair's slope within 2.5 to 3.5), the IIP3
# of the 3:1 line through the upper level of the highest such pair; else says
# that none does and gives the one-level range
proc iip3::extrapolation {table} {
    set chosen {}
    foreach pair [dict get $table pairs] {
        if {[dict get $pair slope] >= 2.5 && [dict get $pair slope] <= 3.5} {
            set chosen $pair
        }
    }
    set values [lmap row [dict get $table levels] {dict get $row iip3_dbm}]
    set range "[format %.2f [tcl::mathfunc::min {*}$values]] to [format %.2f [tcl::mathfunc::max {*}$values]] dBm"
    if {$chosen eq {}} {
        return "Extrapolation: no pair of levels grows 3:1 (2.5 to 3.5 dB/dB), so no intercept is extrapolated; the one-level figures span $range."
    }
    set upper [dict get $chosen to]
    foreach row [dict get $table levels] {
        if {[dict get $row level_dbm] == $upper} {
            set value [dict get $row iip3_dbm]
        }
    }
    format "Extrapolation: the products grow %.2f:1 from %.0f to %.0f dBm; the 3:1 line through %.0f dBm gives IIP3 %.2f dBm (one-level figures span %s)." \
        [dict get $chosen slope] [dict get $chosen from] $upper $upper $value $range
}

# The behavioural model's own figures at a corner from its bench's run
# under out (iip3_model_dbm, iip3_core_dbm, gain_error_db, and g1, g3 from
# parameters.txt); a missing figure fails
proc iip3::model_figure {out corner} {
    set directory [file join $out spec model $corner]
    set log [file join $directory command.log]
    if {![file readable $log]} {
        error "model at $corner: no $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set figures [figures $text]
    deck::require "model $corner" $figures {iip3_model_dbm iip3_core_dbm gain_error_db}
    set result [dict create iip3_dbm [dict get $figures iip3_model_dbm] \
        core_dbm [dict get $figures iip3_core_dbm] gain_error_db [dict get $figures gain_error_db]]
    set handle [open [file join $directory parameters.txt] r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(g1|g3)\s*=\s*(\S+)} $line -> name number]} {
            dict set result $name $number
        }
    }
    close $handle
    deck::require "model $corner parameters" $result {g1 g3}
    return $result
}

# simulate 0 reads the runs already under build/iip3 again
proc iip3::main {levels {simulate 1}} {
    variable config
    variable folder
    file mkdir $folder
    set corners [corners $config]

    # Volterra at every corner
    set out $folder/volterra
    if {$simulate} {
        simulate volterra $corners $out {} $folder/volterra.log
    }
    set volterra {}
    foreach {corner figures} [collect $out volterra * command.log] {
        deck::require "volterra $corner" $figures {iip3_dbm iip3_low_dbm iip3_high_dbm gain_db g1_m1 g2_m1 g3_m1 mixer_r_ohm mixer_c_ff}
        dict set volterra $corner $figures
    }
    foreach corner $corners {
        if {![dict exists $volterra $corner]} {
            error "volterra: no run at $corner"
        }
    }
    set worst [volterra::worst [dict map {corner figures} $volterra {dict get $figures iip3_dbm}]]
    set transient_corners [lsort -unique [list tt $worst]]
    set transient_corners [concat tt [lsearch -all -inline -not $transient_corners tt]]

    # two-tone transients: with the mixer at tt and the worst corner, into
    # the port's R and C at tt
    set at [list --at level=[join $levels ,]]
    set transients {}
    foreach corner $transient_corners {
        set out $folder/mixer-$corner
        if {$simulate} {
            simulate mixer [list $corner] $out $at $folder/mixer-$corner.log
        }
        dict set transients mixer $corner [collect $out mixer ${corner}_level_* run.log]
    }
    foreach corner $transient_corners {
        set port [dict get $volterra $corner]
        set out $folder/rc-$corner
        if {$simulate} {
            simulate rc [list $corner] $out [concat $at --at mixer_r=[dict get $port mixer_r_ohm] \
                --at mixer_c=[expr {[dict get $port mixer_c_ff] * 1e-15}]] $folder/rc-$corner.log
        }
        dict set transients rc $corner [collect $out rc ${corner}_level_* run.log]
    }

    # the behavioural model's bench of the sign-off configuration at the same corners
    set out $folder/model
    if {$simulate} {
        simulate model $transient_corners $out {} $folder/model.log signoff/cuyvel.toml
    }
    set models {}
    foreach corner $transient_corners {
        dict set models $corner [model_figure $out $corner]
    }

    write_results $corners $worst $volterra $transients $levels $models
    plot [dict get $volterra tt] [dict get $transients mixer tt] [dict get $transients rc tt]
}

# build/iip3/results.md
proc iip3::write_results {corners worst volterra transients levels models} {
    variable folder
    set out {}
    lappend out "# Two-tone IIP3 of Cuyvel (extracted lna_top)" ""
    lappend out "Made by \`make iip3\` (tclsh bench/iip3.tcl), configuration"
    lappend out "signoff/iip3/cuyvel.toml, on the extracted lna_top (build/extracted/lna_top.merged.spice)."
    lappend out "Tones 2.410 and 2.415 GHz, products at 2.405 and 2.420 GHz, LO 2.39 GHz. Levels are the"
    lappend out "available power of each tone." ""

    # Volterra
    lappend out "## Volterra series (model/volterra.tcl), mixer port as its R and C" ""
    lappend out "| corner | IIP3 (dBm) | lower, upper product | M1 alone | M1 V_GS terms alone | gain (dB) | M1 g1 (mS), g2 (A/V2), g3 (A/V3) | port R (ohm), C (fF) |"
    lappend out "|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set f [dict get $volterra $corner]
        lappend out [format "| %s | %.2f | %.2f, %.2f | %.2f | %.2f | %.2f | %.1f, %.3f, %.3f | %.0f, %.1f |" \
            $corner [dict get $f iip3_dbm] [dict get $f iip3_low_dbm] [dict get $f iip3_high_dbm] \
            [dict get $f iip3_m1_only_dbm] [dict get $f iip3_m1_vgs_only_dbm] [dict get $f gain_db] \
            [expr {1000 * [dict get $f g1_m1]}] [dict get $f g2_m1] [dict get $f g3_m1] \
            [dict get $f mixer_r_ohm] [dict get $f mixer_c_ff]]
    }
    lappend out "" "Worst of the configured corners by Volterra: **$worst**." ""
    lappend out "The lower product's paths at each corner, as magnitude against the whole product and phase:"
    lappend out "the cubic terms alone, and the quadratic terms through the network at f2 - f1 and at 2f."
    lappend out "M1's V_GS per ampere of its own current there (ohm) is what the interaction goes through." ""
    lappend out "| corner | cubic | through f2 - f1 | through 2f | Z(f2 - f1) | Z(2f1) | gain change (dB per mW a tone) |"
    lappend out "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set f [dict get $volterra $corner]
        set parts {}
        foreach class {cubic beat harmonic} {
            lappend parts [format "%.2f at %.0f deg" [dict get $f share_${class}_low] [dict get $f phase_${class}_low_deg]]
        }
        lappend out [format "| %s | %s | %s | %s | %.2f%+.2fj | %.2f%+.2fj | %+.2f |" $corner {*}$parts \
            [dict get $f z_beat_re] [dict get $f z_beat_im] [dict get $f z_2f1_re] [dict get $f z_2f1_im] \
            [dict get $f gain_change_db_per_mw]]
    }
    lappend out ""

    # transients
    set reduced {}
    foreach kind {mixer rc} {
        dict for {corner runs} [dict get $transients $kind] {
            set list {}
            foreach {name figures} $runs {
                lappend list $figures
            }
            if {[llength $list] != [llength $levels]} {
                lappend out "**$kind at $corner: [llength $list] of [llength $levels] levels printed figures; see build/iip3/$kind-$corner.log.**" ""
            }
            dict set reduced $kind $corner [reduce $list]
            set list [lsort -real -index 1 [lmap run $list {list $run [dict get $run level_dbm]}]]
            dict set reduced_runs $kind $corner [lmap item $list {lindex $item 0}]
        }
    }
    lappend out "## Two-tone transients (ngspice, 500 ns, windows 300 to 500 ns)" ""
    lappend out "One-level IIP3 = level + (tone - larger product) / 2, which holds only where the products grow 3:1."
    lappend out "The early window (100 to 300 ns) shows whether the run had settled." ""
    dict for {kind corners_reduced} $reduced {
        dict for {corner table} $corners_reduced {
            set title [dict get {mixer "with the mixer switching" rc "into the mixer port's R and C (no switches)"} $kind]
            lappend out "### $corner, $title" ""
            lappend out "| level (dBm) | gain (dB) | lower, upper product (dBc) | one-level IIP3 (dBm) | early/late window, lower product | M1 current (mA) | beat at gate, source (uV) |"
            lappend out "|---|---|---|---|---|---|---|"
            foreach row [dict get $table levels] run [dict get $reduced_runs $kind $corner] {
                lappend out [format "| %.0f | %.2f | %.1f, %.1f | %.2f | %.3f | %.3f | %.0f, %.0f |" \
                    [dict get $row level_dbm] [dict get $row gain_db] \
                    [expr {-[dict get $row below_low_dbc]}] [expr {-[dict get $row below_high_dbc]}] \
                    [dict get $row iip3_dbm] [expr {[dict get $run early_low_uv] / [dict get $run out_low_uv]}] \
                    [dict get $run id_m1_ma] [dict get $run beat_gate_uv] [dict get $run beat_source_uv]]
            }
            lappend out "" "| levels (dBm) | product slope (dB/dB) | tone slope | intercept of the two measured lines (dBm) |"
            lappend out "|---|---|---|---|"
            foreach pair [dict get $table pairs] {
                lappend out [format "| %.0f to %.0f | %.2f | %.2f | %s |" [dict get $pair from] [dict get $pair to] \
                    [dict get $pair slope] [dict get $pair tone_slope] [format_value [dict get $pair intercept_dbm]]]
            }
            lappend out "" [extrapolation $table] ""
        }
    }

    # Volterra's second order against the transients at tt
    set f [dict get $volterra tt]
    lappend out "### Second order at tt: Volterra against the transient into R and C" ""
    lappend out "| level (dBm) | M1 current rise (uA), Volterra / transient | beat at source (uV), Volterra / transient | beat at gate (uV), Volterra / transient |"
    lappend out "|---|---|---|---|"
    set rest [dict get $f id_m1_ma]
    foreach run [dict get $reduced_runs rc tt] {
        set level [dict get $run level_dbm]
        set square [expr {[volterra::amplitude $level] ** 2}]
        lappend out [format "| %.0f | %.0f / %.0f | %.0f / %.0f | %.0f / %.0f |" $level \
            [expr {1e6 * [dict get $f dc_m1_per_v2] * $square}] [expr {1000 * ([dict get $run id_m1_ma] - $rest)}] \
            [expr {1e6 * [dict get $f beat_source_per_v2] * $square}] [dict get $run beat_source_uv] \
            [expr {1e6 * [dict get $f beat_gate_per_v2] * $square}] [dict get $run beat_gate_uv]]
    }
    lappend out ""

    # comparison and mechanism
    lappend out "## Comparison at tt" ""
    set mixer [dict get $reduced mixer tt]
    set rc [dict get $reduced rc tt]
    set predicted [dict get $f iip3_dbm]
    lappend out "| level (dBm) | Volterra IIP3 | one-level IIP3, into R and C | one-level IIP3, mixer switching | products, mixer over R and C (dB) |"
    lappend out "|---|---|---|---|---|"
    foreach a [dict get $rc levels] b [dict get $mixer levels] {
        lappend out [format "| %.0f | %.2f | %.2f | %.2f | %+.1f |" [dict get $a level_dbm] $predicted \
            [dict get $a iip3_dbm] [dict get $b iip3_dbm] \
            [expr {[dict get $b product_in_dbm] - [dict get $a product_in_dbm]}]]
    }
    lappend out ""
    set a [lindex [dict get $rc levels] 0]
    set b [lindex [dict get $mixer levels] 0]
    set excess [expr {[dict get $b product_in_dbm] - [dict get $a product_in_dbm]}]
    set level [format %.0f [dict get $a level_dbm]]
    if {$excess > 6} {
        lappend out "Low-level products: at $level dBm the products with the mixer switching stand [format %.1f $excess] dB above"
        lappend out "those into the port's R and C, so the mixer switches set them. The Volterra analysis"
        lappend out "holds the port as a linear R and C and leaves that mechanism out."
    } else {
        lappend out "Low-level products: at $level dBm the products with the mixer switching stand within [format %.1f $excess] dB"
        lappend out "of those into the port's R and C, so the amplifier itself sets them."
    }
    set gaps [lmap row [dict get $rc levels] {expr {[dict get $row iip3_dbm] - $predicted}}]
    lappend out "Volterra against the one-level IIP3 into R and C: [join [lmap gap $gaps {format %+.2f $gap}] {, }] dB"
    lappend out "(transient minus Volterra, by rising level)."
    lappend out ""
    # the behavioural model beside the transients into R and C
    lappend out "## Behavioural model against the transients into R and C" ""
    lappend out "The model bench (\`signoff sim signoff/cuyvel.toml model\`) maps onto g3 the whole amplifier's third"
    lappend out "order into the port's R and C, by Volterra series from M1's and M2's Taylor coefficients, so its"
    lappend out "IIP3 is Volterra's. The drawn core's own third order (gate driven by a current, drain at AC"
    lappend out "ground) is printed beside it as the IIP3 that g3 would give from the core alone." ""
    lappend out "| corner | model IIP3 (dBm) | model g1 (S), g3 (A/V3) | core alone (dBm) | one-level IIP3 into R and C, by rising level (dBm) | model minus transient (dB) |"
    lappend out "|---|---|---|---|---|---|"
    dict for {corner model} $models {
        set table [dict get $reduced rc $corner]
        set values [lmap row [dict get $table levels] {dict get $row iip3_dbm}]
        set gaps [lmap value $values {format %+.2f [expr {[dict get $model iip3_dbm] - $value}]}]
        lappend out [format "| %s | %.2f | %.4g, %.4g | %.2f | %s | %s |" $corner [dict get $model iip3_dbm] \
            [dict get $model g1] [dict get $model g3] [dict get $model core_dbm] \
            [join [lmap value $values {format %.2f $value}] {, }] [join $gaps {, }]]
    }
    lappend out ""

    set handle [open $folder/results.md w]
    puts $handle [join $out \n]
    close $handle

    # the plot's data: level, tone and products referred to the input
    set handle [open $folder/plot.dat w]
    foreach kind {mixer rc} {
        puts $handle "# $kind tt: level tone_in lower_in upper_in"
        foreach row [dict get $reduced $kind tt levels] {
            puts $handle [format "%.2f %.4f %.4f %.4f" [dict get $row level_dbm] [dict get $row tone_in_dbm] \
                [dict get $row low_in_dbm] [dict get $row high_in_dbm]]
        }
        puts $handle "\n"
    }
    close $handle
    puts [join $out \n]
}

# doc/plots/iip3_tt.png: tones and products referred to the input, the 1:1
# and 3:1 lines and Volterra's 3:1 line
proc iip3::plot {volterra mixer rc} {
    variable folder
    set predicted [dict get $volterra iip3_dbm]
    set top [lindex [dict get [reduce [lmap {name run} $mixer {set run}]] levels] end]
    set script [file join $folder plot.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 640,480 font ',10'"
    puts $handle "set output 'doc/plots/iip3_tt.png'"
    puts $handle "set title 'Cuyvel two-tone IIP3 at tt, extracted core (make iip3)'"
    puts $handle "set xlabel 'available power of each tone (dBm)'"
    puts $handle "set ylabel 'at the RF port, referred to the input (dBm)'"
    puts $handle "set key right bottom"
    puts $handle "set grid"
    puts $handle "set xrange \[-40:10\]"
    puts $handle "set yrange \[-120:10\]"
    puts $handle "iip3 = $predicted"
    puts $handle "top = [dict get $top iip3_dbm]"
    puts $handle "plot x title '1:1' lw 1 lc rgb '#808080', \\"
    puts $handle "  3 * x - 2 * iip3 title sprintf('3:1, Volterra IIP3 %.1f dBm', iip3) lw 2 lc rgb '#1f77b4', \\"
    puts $handle "  3 * x - 2 * top title sprintf('3:1 through the mixer run at [format %.0f [dict get $top level_dbm]] dBm (%.1f dBm)', top) dt 2 lw 1 lc rgb '#d62728', \\"
    puts $handle "  '$folder/plot.dat' index 0 using 1:2 title 'tone, mixer switching' with linespoints pt 7 lc rgb '#2ca02c', \\"
    puts $handle "  '' index 0 using 1:(\$3 > \$4 ? \$3 : \$4) title 'larger product, mixer switching' with linespoints pt 5 lc rgb '#d62728', \\"
    puts $handle "  '' index 1 using 1:(\$3 > \$4 ? \$3 : \$4) title 'larger product, port R and C' with linespoints pt 4 lc rgb '#ff7f0e'"
    close $handle
    exec gnuplot $script
    puts "== doc/plots/iip3_tt.png"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set simulate 1
    if {[lindex $argv 0] eq "--report"} {
        set simulate 0
        set argv [lrange $argv 1 end]
        set argc [llength $argv]
    }
    set levels [expr {$argc > 0 ? $argv : {-35 -30 -25 -20}}]
    foreach level $levels {
        if {![string is double -strict $level] || $level > -17} {
            puts stderr "iip3: level $level: a number at or below -17 dBm (the ESD diode's model stops the transient above)"
            exit 1
        }
    }
    if {[catch {iip3::main $levels $simulate} message]} {
        puts stderr "iip3: $message"
        exit 1
    }
}
