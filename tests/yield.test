# Yield reduction (bench/lib/yield.tcl): mean, sample sigma and 3-sigma bounds
# worked by hand, samples outside a limit in both orders, min and max limits the
# right way round, bad runs failing, the copy into the datasheet, and make's
# yield runner with a stand-in for signoff sim (tests/cases/yield_sim_stand_in.tcl)

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root bench lib yield.tcl]
source $script

# scratch folders under build/, not in the tree
set scratch [file join $root build tests yield.[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# the specification's limits, as make yield reads them
lassign [yield::limits [file join $root signoff cuyvel.limits.toml]] corners limits

proc case {name} {
    file join $::cases $name
}

# results of one run as {figure {name value ...}} with the numbers rounded
proc reduced {folder corner lp count {limits ""}} {
    if {$limits eq ""} {
        set limits $::limits
    }
    set found {}
    foreach result [yield::reduce [list [list $corner $lp $folder]] $limits $count] {
        dict set found [dict get $result figure] [dict create \
            count [dict get $result count] \
            mean [format %.6g [dict get $result mean]] \
            sigma [format %.6g [dict get $result sigma]] \
            least [dict get $result least] greatest [dict get $result greatest] \
            bound [format %.6g [dict get $result bound]] inside [dict get $result inside] \
            outside [dict get $result outside] judged [dict get $result judged]]
    }
    return $found
}

proc pick {found figure args} {
    lmap key $args {dict get $found $figure $key}
}

# a run folder in the test's scratch space with values.csv as given
proc run_folder {name text} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder spec]
    set handle [open [file join $folder spec values.csv] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a copy of a case run renamed to another corner and setting (lp 1: "lp=1.0")
proc renamed {case name corner lp} {
    set text [read_text [file join [case $case] spec values.csv]]
    set text [regsub -all -line {^(\w+_mismatch),\w+ sample } $text "\\1,$corner[expr {$lp ? " lp=1.0" : ""}] sample "]
    run_folder $name $text
}

# limits
test limits-read {the three rows, their sides and limits from the limits file} -body {
    dict map {figure limit} $limits {set limit}
} -result {gain {gain_mismatch min 16 dB} nf {nf_mismatch max 4.5 dB} s11 {s11_mismatch max -8 dB}}

test limits-other-file {limits come from the file named, not from the script} -body {
    lassign [yield::limits [case yield_limits.toml]] -> other
    set found [reduced [case yield_known] ss_hot 0 5 $other]
    list [pick $found gain bound inside outside] [pick $found nf bound inside outside] \
        [pick $found s11 bound inside outside]
} -result {{16.5 0 {}} {4.25 0 {2 5}} {-18 0 {1 3 4}}}

test limits-missing-row {a limits file without one of the rows fails} -body {
    set path [makeFile [string map {nf_mismatch nf_other} [read_text [case yield_limits.toml]]] no_nf.toml]
    yield::limits $path
} -returnCodes error -match glob -result {*no row nf_mismatch*}

# known answers: 5 samples m - a, m - a, m, m + a, m + a have sample sigma a
# exactly (population sigma 0.894 a); the 3-sigma bound is m - 3a under the
# min limit and m + 3a under a max limit
test known-gain {gain: mean 18, sigma 0.5, bound 18 - 1.5 = 16.5 inside >= 16} -body {
    pick [reduced [case yield_known] ss_hot 0 5] gain count mean sigma least greatest bound inside outside
} -result {5 18 0.5 17.5 18.5 16.5 1 {}}

test known-nf {NF: mean 3.5, sigma 0.25, bound 3.5 + 0.75 = 4.25 inside <= 4.5} -body {
    pick [reduced [case yield_known] ss_hot 0 5] nf count mean sigma least greatest bound inside outside
} -result {5 3.5 0.25 3.25 3.75 4.25 1 {}}

test known-s11 {S11: mean -21, sigma 1, bound -21 + 3 = -18 inside <= -8} -body {
    pick [reduced [case yield_known] ss_hot 0 5] s11 count mean sigma least greatest bound inside outside
} -result {5 -21 1 -22 -20 -18 1 {}}

test known-lp {lp high, where "ss_hot lp=1.0 sample K": three samples m - a, m, m + a have sigma a} -body {
    set found [reduced [case yield_known_lp] ss_hot 1 3]
    list [pick $found gain mean sigma bound inside] [pick $found nf mean sigma bound inside outside] \
        [pick $found s11 mean sigma bound inside]
} -result {{17.5 0.5 16 1} {4.25 0.25 5 0 {}} {-18 1 -15 1}}

test known-high-gain {high gain named: "ss_hot att=0.0 lp=1.0 sample K" reads as lp high} -body {
    set text [read_text [file join [case yield_known_lp] spec values.csv]]
    set text [string map {"ss_hot lp=1.0 sample" "ss_hot att=0.0 lp=1.0 sample"} $text]
    set found [reduced [run_folder high_gain $text] ss_hot 1 3]
    pick $found nf mean sigma
} -result {4.25 0.25}

test low-gain-refused {a low-gain sample ("ss_hot att=1.0 lp=1.0 sample K") fails} -body {
    set text [read_text [file join [case yield_known_lp] spec values.csv]]
    set text [string map {"ss_hot lp=1.0 sample" "ss_hot att=1.0 lp=1.0 sample"} $text]
    reduced [run_folder low_gain $text] ss_hot 1 3
} -returnCodes error -match glob -result {*is not a sample*}

test statistics-sigma {sample sigma divides by n - 1: 1, 3 give sigma sqrt(2)} -body {
    lassign [yield::statistics {1 3}] count mean sigma least greatest
    list $count $mean [format %.6f $sigma] $least $greatest
} -result {2 2.0 1.414214 1 3}

test statistics-one {one sample has no sample sigma and fails} -body {
    yield::statistics {18.0}
} -returnCodes error -match glob -result {*at least 2*}

test bound-sides {mean - 3 sigma under a min limit, mean + 3 sigma under a max limit, each way} -body {
    list [yield::bound min 16 18.0 0.5] [yield::bound min 16 18.0 1.0] \
        [yield::bound max 4.5 3.5 0.25] [yield::bound max 4.5 3.5 0.5]
} -result {{16.5 1} {15.0 0} {4.25 1} {5.0 0}}

# samples outside: unequal values in both orders, both sides of the limit
test outside-a {outside: gain 15.5 at 2 and 15.0 at 4, NF 4.75 at 1 and 5.0 at 3, S11 -6.0 at 2 and -7.5 at 5} -body {
    set found [reduced [case yield_outside_a] ff_hot 0 5]
    list [pick $found gain outside least greatest] [pick $found nf outside least greatest] \
        [pick $found s11 outside least greatest]
} -result {{{2 4} 15.0 19.0} {{1 3} 2.0 5.0} {{2 5} -25 -6.0}}

test outside-b {the same with the outside values swapped and the lines reversed} -body {
    set found [reduced [case yield_outside_b] ff_hot 0 5]
    list [pick $found gain outside least greatest] [pick $found nf outside least greatest] \
        [pick $found s11 outside least greatest]
} -result {{{2 4} 15.0 19.0} {{1 3} 2.0 5.0} {{2 5} -25 -6.0}}

test outside-sides {a min limit lists only low samples, a max limit only high ones; on the limit is inside} -body {
    list [yield::outside min 16 {1 16.0 2 15.99 3 30.0}] [yield::outside max 4.5 {1 4.5 2 4.51 3 0.5}] \
        [yield::outside max -8 {1 -8 2 -7.99 3 -30}]
} -result {2 2 2}

test judged-pairs {NF at ss_hot, gain and S11 at ff_hot; the other pairs are information} -body {
    lmap figure {gain nf s11} {
        list [yield::judged $figure ss_hot] [yield::judged $figure ff_hot]
    }
} -result {{0 1} {1 0} {0 1}}

# bad runs
test missing-file {a run folder without values.csv fails} -body {
    yield::samples [case yield_no_such_run] ss_hot 0 $limits 5
} -returnCodes error -match glob -result {*values.csv: missing*}

test garbled-value {a value that is not a number fails with its line} -body {
    yield::samples [case yield_garbled] ss_hot 0 $limits 5
} -returnCodes error -match glob -result {*values.csv:12: not a number: 3.5x}

test garbled-line {a line with a field missing fails} -body {
    set folder [run_folder short "row,where,value,unit,netlist\ngain_mismatch,ss_hot sample 1,18.0,dB\n"]
    yield::samples $folder ss_hot 0 $limits 1
} -returnCodes error -match glob -result {*:2: 4 fields, expected 5}

test garbled-where {a mismatch row at a where that is no sample fails} -body {
    set folder [run_folder nosample "row,where,value,unit,netlist\ngain_mismatch,ss_hot,18.0,dB,configured\n"]
    yield::samples $folder ss_hot 0 $limits 1
} -returnCodes error -match glob -result {*gain_mismatch at 'ss_hot' is not a sample}

test missing-sample {NF without sample 3 fails, naming the sample} -body {
    yield::samples [case yield_missing_sample] ss_hot 0 $limits 5
} -returnCodes error -match glob -result {*nf_mismatch has no value at sample 3}

test count-more {five samples where six are asked for fail} -body {
    yield::samples [case yield_known] ss_hot 0 $limits 6
} -returnCodes error -match glob -result {*5 samples, 6 asked for*}

test count-fewer {five samples where four are asked for fail} -body {
    yield::samples [case yield_known] ss_hot 0 $limits 4
} -returnCodes error -match glob -result {*5 samples, 4 asked for*}

test count-none {a run whose rows have no samples (a failed sample empties signoff's row) fails} -body {
    set folder [run_folder empty "row,where,value,unit,netlist\ngain,ss_hot,18.0,dB,configured\n"]
    yield::samples $folder ss_hot 0 $limits 5
} -returnCodes error -match glob -result {*0 samples, 5 asked for*}

test count-numbering {samples numbered 2 to 6 where 1 to 5 are asked for fail} -body {
    set text [regsub -all { sample (\d)} [read_text [file join [case yield_known] spec values.csv]] { sample 1\1}]
    yield::samples [run_folder numbering $text] ss_hot 0 $limits 5
} -returnCodes error -match glob -result {*numbered 11 to 15, not 1 to 5}

test twice {a sample given twice fails} -body {
    set folder [run_folder twice "row,where,value,unit,netlist\ngain_mismatch,ss_hot sample 1,18.0,dB,configured\ngain_mismatch,ss_hot sample 1,18.5,dB,configured\n"]
    yield::samples $folder ss_hot 0 $limits 1
} -returnCodes error -match glob -result {*sample 1 twice}

test other-corner {a run named ff_hot whose samples are from ss_hot fails} -body {
    yield::samples [case yield_known] ff_hot 0 $limits 5
} -returnCodes error -match glob -result {*is not from ff_hot with lp 0}

test other-setting {a run named lp 1 whose samples are from lp low fails, and the other way round} -body {
    list [catch {yield::samples [case yield_known] ss_hot 1 $limits 5} one] [string match {*not from ss_hot with lp 1} $one] \
        [catch {yield::samples [case yield_known_lp] ss_hot 0 $limits 3} two] [string match {*not from ss_hot with lp 0} $two]
} -result {1 1 1 1}

test schematic {a sample simulated on the schematic fails} -body {
    set folder [run_folder schematic "row,where,value,unit,netlist\ngain_mismatch,ss_hot sample 1,18.0,dB,schematic\n"]
    yield::samples $folder ss_hot 0 $limits 1
} -returnCodes error -match glob -result {*on the schematic netlist, not the extracted lna_top*}

test run-argument {CORNER:LP:FOLDER; a corner outside the limits file or another lp fails} -body {
    list [yield::run_argument ss_hot:1:build/yield/ss_hot_lp1 $corners] \
        [catch {yield::run_argument nokit:0:x $corners}] [catch {yield::run_argument ss_hot:2:x $corners}]
} -result {{ss_hot 1 build/yield/ss_hot_lp1} 1 1}

# the whole script
proc four_runs {prefix {ffLow yield_known}} {
    list ss_hot:0:[renamed yield_known ${prefix}_ss0 ss_hot 0] ss_hot:1:[renamed yield_known ${prefix}_ss1 ss_hot 1] \
        ff_hot:0:[renamed $ffLow ${prefix}_ff0 ff_hot 0] ff_hot:1:[renamed yield_known ${prefix}_ff1 ff_hot 1]
}

test main-table {four runs: exit 0, the table with its first line, a line a run and figure} -body {
    set runs [four_runs main]
    set table [file join [makeDirectory main_out] table.md]
    set code [catch {exec tclsh $script [file join $root signoff cuyvel.limits.toml] 5 $table {*}$runs} output]
    set lines [split [read_text $table] \n]
    list $code \
        [string match "<!-- generated by tclsh bench/lib/yield.tcl * from run folders *main_ss0 (ss_hot, lp 0),*main_ff1 (ff_hot, lp 1), 5 samples each; figures from the extracted lna_top; do not edit -->" [lindex $lines 0]] \
        [llength [lsearch -all $lines {| ??_hot | ? | *}]] \
        [lsearch -inline $lines {| ss_hot | 1 | NF |*}] \
        [lsearch -inline $lines {| ff_hot | 0 | gain |*}] \
        [string match "*no miss at the worst corners*" $output]
} -result {0 1 12 {| ss_hot | 1 | NF | worst corner | 5 | 3.500 | 0.2500 | 3.250 | 3.750 | 4.250 (mean + 3 sigma) | <= 4.5 dB | yes | none |} {| ff_hot | 0 | gain | worst corner | 5 | 18.000 | 0.5000 | 17.500 | 18.500 | 16.500 (mean - 3 sigma) | >= 16 dB | yes | none |} 1}

test main-misses {misses at a worst corner are listed, and leave the exit status 0} -body {
    set runs [four_runs misses yield_outside_a]
    set table [file join [makeDirectory misses_out] table.md]
    set code [catch {exec tclsh $script [file join $root signoff cuyvel.limits.toml] 5 $table {*}$runs} output]
    set text [read_text $table]
    list $code [regexp -line {^- gain at ff_hot, lp 0: 2 of 5 samples outside >= 16 dB \(2, 4\)$} $text] \
        [regexp -line {^- S11 at ff_hot, lp 0: 2 of 5 samples outside <= -8 dB \(2, 5\)$} $text] \
        [regexp -line {^\| ff_hot \| 0 \| NF \| information \|.*\| 1, 3 \|$} $text] \
        [regexp -line {^- NF at ff_hot} $text] \
        [regexp {listed misses at the worst corners} $output]
} -result {0 1 1 1 0 1}

test main-missing {a missing run folder exits 1} -body {
    set runs [lreplace [four_runs gone] 3 3 ff_hot:1:[case yield_no_such_run]]
    list [catch {exec tclsh $script [file join $root signoff cuyvel.limits.toml] 5 \
        [file join [makeDirectory gone_out] table.md] {*}$runs} output] [string match "*missing*" $output]
} -result {1 1}

test main-unjudged {without a run of ff_hot with lp high the script exits 1} -body {
    set runs [lrange [four_runs three] 0 2]
    list [catch {exec tclsh $script [file join $root signoff cuyvel.limits.toml] 5 \
        [file join [makeDirectory three_out] table.md] {*}$runs} output] [string match "*no run of ff_hot lp 1*" $output]
} -result {1 1}

test main-twice {two runs of one corner and setting exit 1} -body {
    set runs [four_runs twice]
    lappend runs [lindex $runs 0]
    list [catch {exec tclsh $script [file join $root signoff cuyvel.limits.toml] 5 \
        [file join [makeDirectory twice_out] table.md] {*}$runs} output] [string match "*two runs of ss_hot with lp 0*" $output]
} -result {1 1}

test main-count {a wrong count exits 1 and writes no table} -body {
    set runs [four_runs count]
    set table [file join [makeDirectory count_out] table.md]
    list [catch {exec tclsh $script [file join $root signoff cuyvel.limits.toml] 6 $table {*}$runs} output] \
        [file exists $table] [string match "*5 samples, 6 asked for*" $output]
} -result {1 0 1}

# the copy into the datasheet
proc table_of {name} {
    set table [file join [makeDirectory $name] table.md]
    exec tclsh $::script [file join $::root signoff cuyvel.limits.toml] 5 $table {*}[four_runs $name]
    return $table
}

test fill {the table replaces the text between the markers; the rest stays} -body {
    set table [table_of fill]
    set datasheet [makeFile [read_text [case yield_datasheet.md]] datasheet.md]
    exec tclsh $script --fill $table $datasheet
    set text [read_text $datasheet]
    set expected [string map [list PLACEHOLDER [string trimright [read_text $table] \n]] \
        [regsub {<!-- yield: begin -->\n.*\n<!-- yield: end -->} [read_text [case yield_datasheet.md]] \
        "<!-- yield: begin -->\nPLACEHOLDER\n<!-- yield: end -->"]]
    list [expr {$text eq $expected}] [string match "*Text before the table.*Text after the table.*" $text] \
        [string match "*has not been made*" $text]
} -result {1 1 0}

test fill-no-markers {a datasheet without the markers fails and is left alone} -body {
    set table [table_of nomarkers]
    set datasheet [makeFile "# Datasheet\n\nNo markers.\n" nomarkers.md]
    list [catch {exec tclsh $script --fill $table $datasheet} output] \
        [string match "*needs exactly one <!-- yield: begin -->*" $output] [read_text $datasheet]
} -result {1 1 {# Datasheet

No markers.
}}

test fill-no-end {a datasheet with the begin marker only fails} -body {
    set table [table_of noend]
    set datasheet [makeFile "<!-- yield: begin -->\nold\n" noend.md]
    catch {exec tclsh $script --fill $table $datasheet} output
} -result 1

test fill-no-table {a missing table fails} -body {
    set datasheet [makeFile [read_text [case yield_datasheet.md]] notable.md]
    list [catch {exec tclsh $script --fill [file join [makeDirectory notable] table.md] $datasheet} output] \
        [string match "*table.md: missing*" $output]
} -result {1 1}

test fill-other-table {a file that is not this script's table fails} -body {
    set datasheet [makeFile [read_text [case yield_datasheet.md]] other.md]
    set table [makeFile "| a | b |\n|---|---|\n" other_table.md]
    list [catch {exec tclsh $script --fill $table $datasheet} output] \
        [string match "*not that of a table of bench/lib/yield.tcl*" $output]
} -result {1 1}

# make's yield runner and the datasheet target, with the stand-in
set stand_in [file join $cases yield_sim_stand_in.tcl]
proc run_make {target folder args} {
    set code [catch {exec make -C $::root --no-print-directory $target \
        SIGNOFF=[list tclsh $::stand_in] YIELD_SAMPLES=4 YIELD_DIR=$folder {*}$args 2>@1} output]
    list $code $output
}

proc with_change {change body} {
    set ::env(YIELD_STAND_IN) $change
    try {
        uplevel 1 $body
    } finally {
        unset ::env(YIELD_STAND_IN)
    }
}

test make-yield {four runs one after another with their arguments, then the table} -body {
    set folder [makeDirectory make_yield]
    lassign [run_make yield-run $folder] code output
    set arguments [lmap run {ss_hot_lp0 ss_hot_lp1 ff_hot_lp0 ff_hot_lp1} {
        string trim [read_text [file join $folder $run.args]]
    }]
    set times [lmap run {ss_hot_lp0 ss_hot_lp1 ff_hot_lp0 ff_hot_lp1} {
        string trim [read_text [file join $folder $run.times]]
    }]
    set sequential 1
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {[lindex $later 0] < [lindex $earlier 1]} {
            set sequential 0
        }
    }
    list $code $sequential $arguments \
        [string match "<!-- generated by tclsh bench/lib/yield.tcl signoff/cuyvel.limits.toml 4 *" [read_text [file join $folder table.md]]] \
        [string match "*== ff_hot lp 1 took * s, exit 1*" $output]
} -match glob -result [list 0 1 [list \
    "sim signoff/cuyvel.toml rf --corner ss_hot --samples 4 --at lp=0 --at att=0 --out */ss_hot_lp0" \
    "sim signoff/cuyvel.toml rf --corner ss_hot --samples 4 --at lp=1 --at att=0 --out */ss_hot_lp1" \
    "sim signoff/cuyvel.toml rf --corner ff_hot --samples 4 --at lp=0 --at att=0 --out */ff_hot_lp0" \
    "sim signoff/cuyvel.toml rf --corner ff_hot --samples 4 --at lp=1 --at att=0 --out */ff_hot_lp1"] 1 1]

test make-yield-short {a run short of a sample fails make yield, and leaves no table} -body {
    set folder [makeDirectory make_short]
    with_change short:ff_hot_lp1 {
        lassign [run_make yield-run $folder] code output
    }
    list $code [file exists [file join $folder table.md]] [string match "*nf_mismatch has no value at sample 4*" $output]
} -result {1 0 1}

test make-yield-error {a signoff sim that ends with exit 2 stops make yield there} -body {
    set folder [makeDirectory make_error]
    with_change exit2:ss_hot_lp1 {
        lassign [run_make yield-run $folder] code output
    }
    list $code [file exists [file join $folder ff_hot_lp0.args]] \
        [string match "*signoff sim at ss_hot lp 1 ended with exit 2*" $output]
} -result {1 0 1}

test make-yield-schematic {a run on the schematic fails make yield} -body {
    set folder [makeDirectory make_schematic]
    with_change schematic:ff_hot_lp0 {
        lassign [run_make yield-run $folder] code output
    }
    list $code [string match "*ff_hot_lp0.log does not name the extracted netlists*" $output]
} -result {1 1}

test make-datasheet-yield {make datasheet-yield fills a datasheet from the table, and fails without one} -body {
    set folder [makeDirectory make_datasheet]
    run_make yield-run $folder
    set datasheet [makeFile [read_text [case yield_datasheet.md]] make_datasheet.md]
    lassign [run_make datasheet-yield $folder DATASHEET=$datasheet] code output
    set filled [string match "*<!-- yield: begin -->\n<!-- generated by tclsh bench/lib/yield.tcl*<!-- yield: end -->*" \
        [read_text $datasheet]]
    lassign [run_make datasheet-yield [makeDirectory make_datasheet_empty] DATASHEET=$datasheet] missingCode
    list $code $filled $missingCode
} -result {0 1 1}

cleanupTests
file delete -force $scratch
