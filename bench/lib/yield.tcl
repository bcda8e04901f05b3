# Yield under mismatch at the worst corners (make yield, not part of CI): reduces
# the rf bench's per-sample gain, noise figure and S11 from run folders of
# `signoff sim signoff/cuyvel.toml rf --corner C --samples N --at lp=L`.
#
# usage: tclsh bench/lib/yield.tcl LIMITS SAMPLES TABLE CORNER:LP:FOLDER ...
#        tclsh bench/lib/yield.tcl --fill TABLE DATASHEET
#
# The first form reads FOLDER/spec/values.csv of each run, named with its corner
# and setting (lp 0 or 1), takes the samples of the rows gain_mismatch,
# nf_mismatch and s11_mismatch (where "CORNER sample K", or "CORNER lp=N.0
# sample K" when the setting was given) and their limits from LIMITS, and prints and writes to
# TABLE, for each run and figure: samples counted, mean, sigma (the sample
# standard deviation, divided by n - 1), least, greatest, the 3-sigma bound
# (mean - 3 sigma under a min limit, mean + 3 sigma under a max limit), the
# limit, whether the bound lies inside it, and the numbers of the samples
# outside it. The worst-corner judgment is NF at ss_hot and gain and S11 at
# ff_hot, in both settings; the other pairs are printed as information. The
# second form copies TABLE, which must be this script's, into DATASHEET between
# <!-- yield: begin --> and <!-- yield: end -->.
#
# Exit status: 1 when a run cannot be reduced: a missing or garbled file, a line
# that cannot be parsed, a sample with no value for a figure, a count of
# samples other than SAMPLES, a value from another corner or setting or from
# another netlist than the extracted one, two runs of one corner and setting,
# or a worst-corner pair with no run.
# A 3-sigma bound or a sample outside its limit is a result, not a failure: at a
# worst corner it is a listed miss under the table, counted on the last line
# printed, and the exit status stays 0. signoff judges the rows on its own
# samples; this script only reduces what the bench printed, and its status says
# whether the reduction is whole, so that a miss reaches the datasheet instead
# of leaving no table.

namespace eval yield {
    variable script [file normalize [info script]]
    # figure -> row of the limits file and the bench figure it must read
    variable rows {gain {gain_mismatch rf.gain_db} nf {nf_mismatch rf.nf_db} s11 {s11_mismatch rf.s11_db}}
    variable labels {gain gain nf NF s11 S11}
    # the worst corner of each figure, in both settings
    variable worst {gain ff_hot nf ss_hot s11 ff_hot}
}

source [file join [file dirname $yield::script] measure.tcl]
source [file join [file dirname [file dirname [file dirname $yield::script]]] doc datasheet table.tcl]

# The three mismatch rows of a limits file: figure -> {name min|max limit unit}
proc yield::limits {path} {
    variable rows
    set limits [table::limits $path]
    set found {}
    dict for {figure pair} $rows {
        lassign $pair name expected
        set spec {}
        foreach entry [dict get $limits specs] {
            if {[dict get $entry name] eq $name} {
                set spec $entry
            }
        }
        if {$spec eq ""} {
            error "$path: no row $name"
        }
        if {![dict exists $spec figure] || [dict get $spec figure] ne $expected} {
            error "$path: row $name does not read $expected"
        }
        if {[dict get $spec samples] <= 0} {
            error "$path: row $name has no samples"
        }
        if {[dict exists $spec min] == [dict exists $spec max]} {
            error "$path: row $name needs exactly one of min and max"
        }
        set kind [expr {[dict exists $spec min] ? "min" : "max"}]
        dict set found $figure [list $name $kind [dict get $spec $kind] [dict get $spec unit]]
    }
    return [list [dict get $limits corners] $found]
}

# CORNER:LP:FOLDER -> {corner lp folder}
proc yield::run_argument {text corners} {
    if {![regexp {^(\w+):([01]):(.+)$} $text -> corner lp folder]} {
        error "cannot read the run '$text'; write CORNER:LP:FOLDER with LP 0 or 1"
    }
    if {$corner ni $corners} {
        error "run '$text': $corner is not a corner of the limits file ([join $corners {, }])"
    }
    list $corner $lp $folder
}

# The samples of one run: figure -> dict sample number -> value. Every line of
# values.csv must parse; every sample of the three rows must name this run's
# corner and setting and the extracted netlist, and each figure must have a
# value at the same samples, 1 to count.
proc yield::samples {folder corner lp limits count} {
    set path [file join $folder spec values.csv]
    if {![file readable $path]} {
        error "$path: missing (run make yield first)"
    }
    set values [table::values $path]
    set found {}
    dict for {figure limit} $limits {
        lassign $limit name kind bound unit
        dict set found $figure {}
        if {![dict exists $values $name]} continue
        foreach entry [dict get $values $name] {
            lassign $entry where value netlist
            # high gain: a run with --at att=0 names it "CORNER att=0.0 lp=N.0 sample K"
            if {![regexp {^(\w+)(?: att=0(?:\.0)?)?(?: lp=(\S+))? sample (\d+)$} $where -> at setting number]} {
                error "$path: $name at '$where' is not a sample"
            }
            set setting [expr {$setting eq "" ? 0 : [measure::setting $setting]}]
            if {$at ne $corner || $setting != $lp} {
                error "$path: $name at '$where' is not from $corner with lp $lp"
            }
            if {$netlist ne "configured"} {
                error "$path: $name at '$where' was simulated on the $netlist netlist, not the extracted lna_top (configured)"
            }
            set number [scan $number %d]
            if {$number < 1} {
                error "$path: $name at '$where': samples are numbered from 1"
            }
            if {[dict exists $found $figure $number]} {
                error "$path: $name has sample $number twice"
            }
            dict set found $figure $number $value
        }
    }

    # every figure at every sample, and as many samples as asked for
    set numbers {}
    dict for {figure values} $found {
        foreach number [dict keys $values] {
            if {$number ni $numbers} {
                lappend numbers $number
            }
        }
    }
    set numbers [lsort -integer $numbers]
    dict for {figure values} $found {
        set absent [lmap number $numbers {
            if {[dict exists $values $number]} continue
            set number
        }]
        if {[llength $absent] > 0} {
            error "$path: [lindex [dict get $limits $figure] 0] has no value at sample [join $absent {, }]"
        }
    }
    if {[llength $numbers] != $count} {
        error "$path: [llength $numbers] samples, $count asked for (a run that gave no value leaves its row without samples; see the run's log)"
    }
    if {[lindex $numbers end] != $count} {
        error "$path: samples are numbered [lindex $numbers 0] to [lindex $numbers end], not 1 to $count"
    }
    return $found
}

# count, mean, sigma (sample standard deviation, n - 1), least, greatest
proc yield::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count samples: a sample standard deviation needs at least 2"
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    list $count $mean $sigma [measure::lowest $values] [measure::highest $values]
}

# The 3-sigma bound on the limit's side and whether it lies inside the limit
proc yield::bound {kind limit mean sigma} {
    switch -- $kind {
        min {
            set bound [expr {$mean - 3.0 * $sigma}]
            return [list $bound [expr {$bound >= $limit}]]
        }
        max {
            set bound [expr {$mean + 3.0 * $sigma}]
            return [list $bound [expr {$bound <= $limit}]]
        }
    }
    error "a limit is min or max, not $kind"
}

# Numbers of the samples outside the limit, in rising order
proc yield::outside {kind limit samples} {
    set numbers {}
    dict for {number value} $samples {
        if {($kind eq "min" && $value < $limit) || ($kind eq "max" && $value > $limit)} {
            lappend numbers $number
        }
    }
    lsort -integer $numbers
}

# Whether a figure at a corner belongs to the worst-corner judgment
proc yield::judged {figure corner} {
    variable worst
    expr {[dict get $worst $figure] eq $corner}
}

# One result a run and figure: a dict of everything the table prints
proc yield::reduce {runs limits count} {
    set results {}
    foreach run $runs {
        lassign $run corner lp folder
        set samples [samples $folder $corner $lp $limits $count]
        dict for {figure limit} $limits {
            lassign $limit name kind value unit
            set figureSamples [dict get $samples $figure]
            lassign [statistics [dict values $figureSamples]] size mean sigma least greatest
            lassign [bound $kind $value $mean $sigma] bound inside
            lappend results [dict create corner $corner lp $lp folder $folder figure $figure \
                row $name kind $kind limit $value unit $unit count $size mean $mean sigma $sigma \
                least $least greatest $greatest bound $bound inside $inside \
                outside [outside $kind $value $figureSamples] judged [judged $figure $corner]]
        }
    }
    return $results
}

# Worst-corner pairs with no run, as "CORNER lp N" words
proc yield::unjudged {runs} {
    variable worst
    set absent {}
    foreach lp {0 1} {
        foreach corner [lsort -unique [dict values $worst]] {
            set present 0
            foreach run $runs {
                if {[lindex $run 0] eq $corner && [lindex $run 1] == $lp} {
                    set present 1
                }
            }
            if {!$present} {
                lappend absent "$corner lp $lp"
            }
        }
    }
    return $absent
}

proc yield::limit_text {kind limit unit} {
    string trim "[dict get {min >= max <=} $kind] [table::number $limit] $unit"
}

# The table as markdown lines; the first line names the command and the runs
proc yield::table {results runs asked command} {
    variable labels
    set names [lmap run $runs {
        lassign $run corner lp folder
        format "%s (%s, lp %s)" $folder $corner $lp
    }]
    set lines {}
    lappend lines "<!-- generated by $command from run folders [join $names {, }],\
        $asked samples each; figures from the extracted lna_top; do not edit -->"
    lappend lines ""
    lappend lines "| corner | lp | figure | judged | samples | mean | sigma | least | greatest | 3-sigma bound | limit | bound inside | samples outside the limit |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set misses {}
    foreach result $results {
        dict with result {
            set role [expr {$judged ? "worst corner" : "information"}]
            set outsideText [expr {[llength $outside] ? [join $outside {, }] : "none"}]
            set side [expr {$kind eq "min" ? "mean - 3 sigma" : "mean + 3 sigma"}]
            lappend lines [format "| %s | %s | %s | %s | %d | %.3f | %.4f | %.3f | %.3f | %.3f (%s) | %s | %s | %s |" \
                $corner $lp [dict get $labels $figure] $role $count $mean $sigma $least $greatest \
                $bound $side [limit_text $kind $limit $unit] [expr {$inside ? "yes" : "no"}] $outsideText]
            if {$judged} {
                if {!$inside} {
                    lappend misses [format "%s at %s, lp %s: 3-sigma bound %.3f %s outside %s" \
                        [dict get $labels $figure] $corner $lp $bound $unit [limit_text $kind $limit $unit]]
                }
                if {[llength $outside]} {
                    lappend misses [format "%s at %s, lp %s: %d of %d samples outside %s (%s)" \
                        [dict get $labels $figure] $corner $lp [llength $outside] $count \
                        [limit_text $kind $limit $unit] [join $outside {, }]]
                }
            }
        }
    }
    lappend lines ""
    lappend lines "Each run folder holds $asked mismatch samples of the rf bench on the extracted lna_top\
        (values.csv: netlist configured): [join $names {, }]. Sigma is the sample standard deviation\
        (divided by n - 1). The worst-corner judgment is NF at ss_hot and gain and S11 at ff_hot, in\
        both settings; the other rows are information. The limits are those of the rows\
        gain_mismatch, nf_mismatch and s11_mismatch."
    lappend lines ""
    if {[llength $misses] == 0} {
        lappend lines "At the worst corners every 3-sigma bound lies inside its limit and no sample lies outside it."
    } else {
        lappend lines "Misses at the worst corners:"
        lappend lines ""
        foreach miss $misses {
            lappend lines "- $miss"
        }
    }
    return [list $lines [llength $misses]]
}

# Copies a table of this script into a datasheet between the yield markers
proc yield::fill {tablePath datasheet} {
    set text [string trimright [table::text $tablePath " (run make yield first)"] \n]
    set lines [split $text \n]
    if {![string match "<!-- generated by tclsh bench/lib/yield.tcl *" [lindex $lines 0]]} {
        error "$tablePath: its first line is not that of a table of bench/lib/yield.tcl"
    }
    if {![regexp -line {^\| corner \| lp \| figure \|} $text]} {
        error "$tablePath: no table"
    }
    table::fill $datasheet yield $lines
}

proc yield::main {arguments} {
    if {[lindex $arguments 0] eq "--fill"} {
        if {[llength $arguments] != 3} {
            error "usage: tclsh bench/lib/yield.tcl --fill TABLE DATASHEET"
        }
        lassign $arguments -> tablePath datasheet
        fill $tablePath $datasheet
        puts "yield: $datasheet filled from $tablePath"
        return
    }
    if {[llength $arguments] < 4} {
        error "usage: tclsh bench/lib/yield.tcl LIMITS SAMPLES TABLE CORNER:LP:FOLDER ..."
    }
    set runArguments [lassign $arguments limitsPath count tablePath]
    if {![string is integer -strict $count] || $count < 2} {
        error "SAMPLES is a whole number of at least 2, not '$count'"
    }
    lassign [limits $limitsPath] corners limits
    set runs {}
    foreach text $runArguments {
        set run [run_argument $text $corners]
        foreach other $runs {
            if {[lrange $other 0 1] eq [lrange $run 0 1]} {
                error "two runs of [lindex $run 0] with lp [lindex $run 1]: [lindex $other 2] and [lindex $run 2]"
            }
        }
        lappend runs $run
    }
    set absent [unjudged $runs]
    if {[llength $absent] > 0} {
        error "the worst-corner judgment has no run of [join $absent {, }]"
    }
    set results [reduce $runs $limits $count]
    lassign [table $results $runs $count [concat tclsh bench/lib/yield.tcl $arguments]] lines misses
    file mkdir [file dirname $tablePath]
    set handle [open $tablePath.new w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $tablePath.new $tablePath
    puts [join $lines \n]
    puts ""
    if {$misses == 0} {
        puts "yield: $tablePath written; no miss at the worst corners"
    } else {
        puts "yield: $tablePath written; [expr {$misses == 1 ? "1 listed miss" : "$misses listed misses"}]\
            at the worst corners (printed above; a miss leaves the exit status 0)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq $yield::script} {
    if {[catch {yield::main $argv} message]} {
        puts stderr "yield: $message"
        exit 1
    }
}
