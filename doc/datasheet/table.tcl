# Datasheet tables from a signoff run: results against the locked rows, and the model's parameters
# usage: tclsh doc/datasheet/table.tcl VALUES_CSV LIMITS_TOML PENDING RUN [--model DIR] [--iip3 PNG] [--project CONFIG] [--into DATASHEET]

namespace eval table {
    variable script [file normalize [info script]]
}

# Whole text of a file that must be there
proc table::text {path {hint ""}} {
    if {![file readable $path]} {
        error "$path: missing$hint"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Limits file: the few keys of [[corner]], [[spec]] and [[goal]] that the table
# needs. Only one-line values are read (strings, numbers, booleans, arrays of
# those); anything else fails, and so does a spec row with neither min nor max.
proc table::limits {path {needCorners 1}} {
    set text [text $path]

    set corners {}
    set specs {}
    set goals {}
    set section top
    set entry {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line $path $number]]
        if {$line eq ""} continue

        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $line -> name]} {
            close_entry $section $entry corners specs goals $path
            set section $name
            set entry [dict create line $number]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_.]+)\s*\]$} $line -> name]} {
            close_entry $section $entry corners specs goals $path
            set section table:$name
            set entry {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read: $line"
        }
        set value [toml_value $value "$path:$number"]
        if {$section in {corner spec goal}} {
            if {[dict exists $entry $key]} {
                error "$path:$number: $key twice in one \[\[$section\]\]"
            }
            dict set entry $key $value
        }
    }
    close_entry $section $entry corners specs goals $path

    if {$needCorners && [llength $corners] == 0} {
        error "$path: no \[\[corner\]\]"
    }
    # a locked file's rows are at the default setting, and judged on their
    # values; at and statistic rows are read with --project
    foreach spec $specs {
        if {$needCorners && [dict exists $spec at]} {
            error "$path:[dict get $spec line]: spec [dict get $spec name] has an at key, which only --project reads"
        }
        if {$needCorners && [dict exists $spec statistic]} {
            error "$path:[dict get $spec line]: spec [dict get $spec name] has a statistic, which only --project reads"
        }
    }
    if {[llength $specs] == 0} {
        error "$path: no \[\[spec\]\]"
    }
    return [dict create corners $corners specs $specs goals $goals]
}

# Text before an unquoted #
proc table::strip_comment {line path number} {
    set quoted 0
    set escaped 0
    set index 0
    foreach character [split $line ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $character eq "\\"} {
            set escaped 1
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    if {$quoted} {
        error "$path:$number: unterminated string"
    }
    return $line
}

# One TOML value on one line: a basic string, a number, a boolean or an array of those
proc table::toml_value {text where} {
    set text [string trim $text]
    if {[string index $text 0] eq "\["} {
        if {[string index $text end] ne "\]"} {
            error "$where: an array must close on its line: $text"
        }
        set items {}
        set inner [string trim [string range $text 1 end-1]]
        while {$inner ne ""} {
            if {[regexp {^("(?:[^"\\]|\\.)*"|[^,"\[\]]+)\s*(?:,\s*|$)(.*)$} $inner -> item rest]} {
                lappend items [toml_value $item $where]
                set inner [string trim $rest]
            } else {
                error "$where: cannot read the array $text"
            }
        }
        return $items
    }
    if {[string index $text 0] eq "\{"} {
        if {[string index $text end] ne "\}"} {
            error "$where: an inline table must close on its line: $text"
        }
        set table {}
        foreach item [split [string range $text 1 end-1] ,] {
            if {[string trim $item] eq ""} continue
            if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(.+?)\s*$} $item -> key value]} {
                error "$where: cannot read the inline table $text"
            }
            dict set table $key [toml_value $value $where]
        }
        return $table
    }
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        if {[regexp {\\[^"\\nt]} $body]} {
            error "$where: unsupported escape in $text"
        }
        return [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $body]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    set number [string map {_ ""} $text]
    if {[regexp {^[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?$} $number]} {
        return [expr {$number + 0}]
    }
    error "$where: cannot read the value $text"
}

proc table::close_entry {section entry cornersName specsName goalsName path} {
    upvar 1 $cornersName corners $specsName specs $goalsName goals
    switch -- $section {
        corner {
            need $entry name $path corner
            lappend corners [dict get $entry name]
        }
        spec {
            need $entry name $path spec
            if {![dict exists $entry min] && ![dict exists $entry max]} {
                error "$path:[dict get $entry line]: spec [dict get $entry name] has neither min nor max"
            }
            # a statistic row's value is one figure over its samples (signoff's
            # mean, sigma, sigma/mean or 3sigma), so it needs samples
            if {[dict exists $entry statistic]} {
                set statistic [dict get $entry statistic]
                if {$statistic ni {mean sigma sigma/mean 3sigma}} {
                    error "$path:[dict get $entry line]: spec [dict get $entry name] has the statistic $statistic, which the table does not know"
                }
                if {![dict exists $entry samples] || ![string is double -strict [dict get $entry samples]]
                        || [dict get $entry samples] < 2} {
                    error "$path:[dict get $entry line]: spec [dict get $entry name] has a statistic and not 2 or more samples"
                }
            }
            foreach key {min max samples} {
                if {[dict exists $entry $key] && ![string is double -strict [dict get $entry $key]]} {
                    error "$path:[dict get $entry line]: $key of [dict get $entry name] is not a number"
                }
            }
            foreach {key default} {unit "" stretch 0 corners {} samples 0} {
                if {![dict exists $entry $key]} {
                    dict set entry $key $default
                }
            }
            lappend specs $entry
        }
        goal {
            need $entry figure $path goal
            need $entry value $path goal
            lappend goals $entry
        }
    }
}

proc table::need {entry key path section} {
    if {![dict exists $entry $key]} {
        error "$path:[dict get $entry line]: \[\[$section\]\] without $key"
    }
}

# values.csv of a signoff run: row,where,value,unit,netlist. Returns a dict
# row -> list of {where value netlist}; any other shape fails.
proc table::values {path} {
    set text [text $path " (run signoff run first)"]
    set lines [split [string trimright $text \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path:1: header is not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [csv_fields [string trimright $line \r] $path:$number]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w+$} $row] || $where eq ""} {
            error "$path:$number: cannot read: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$path:$number: not a number: $value"
        }
        dict lappend values $row [list $where $value $netlist]
    }
    if {[dict size $values] == 0} {
        error "$path: no values"
    }
    return $values
}

# The fields of one CSV line: plain, or quoted with "" for a quote inside (as
# Python's csv writes a place such as "tt att=1, sigma of 20 samples"); a quote
# inside a plain field, or a quoted field left open, fails
proc table::csv_fields {line where} {
    set fields {}
    set rest $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> body separator rest]} {
                error "$where: a quoted field is left open or runs on after its quote: $line"
            }
            lappend fields [string map {\"\" \"} $body]
        } else {
            regexp {^([^,]*)(,|$)(.*)$} $rest -> body separator rest
            if {[string first \" $body] >= 0} {
                error "$where: a quote inside a plain field: $line"
            }
            lappend fields $body
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

# signoff/pending: key -> reason
proc table::pending {path} {
    set reasons {}
    foreach line [split [text $path] \n] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
        if {[regexp {^(\S+)\s+(.*\S)\s*$} $line -> key reason]} {
            dict set reasons $key $reason
        }
    }
    return $reasons
}

# Distance to the limit, positive when met; the nearer bound for a row with both
proc table::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

# The entry {where value netlist} with the smallest margin
proc table::worst {spec entries} {
    set worst {}
    foreach entry $entries {
        set margin [margin $spec [lindex $entry 1]]
        if {$worst eq "" || $margin < $lowest} {
            set worst $entry
            set lowest $margin
        }
    }
    return $worst
}

# Mismatch sample entries of a row: every where other than a plain corner name
proc table::samples {entries corners} {
    lmap entry $entries {
        if {[lindex $entry 0] in $corners} continue
        set entry
    }
}

proc table::number {value {digits 5}} {
    set text [format %.${digits}g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# A margin in dBm is a difference in dB
proc table::margin_text {spec margin} {
    set unit [dict get $spec unit]
    if {$unit eq "dBm"} {
        set unit dB
    }
    string trim "[number $margin 3] $unit"
}

proc table::limit_text {spec} {
    set unit [dict get $spec unit]
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts ">= [number [dict get $spec min]]"
    }
    if {[dict exists $spec max]} {
        lappend parts "<= [number [dict get $spec max]]"
    }
    string trim "[join $parts { and }] $unit"
}

# The results table as markdown lines
proc table::results {limits values reasons run {name cuyvel}} {
    set corners [dict get $limits corners]
    set lines {}
    lappend lines "<!-- generated by doc/datasheet/table.tcl from $run; do not edit -->"
    lappend lines ""
    set header "| row | limit | [join $corners { | }] | mismatch samples (min / max) | worst | margin |"
    lappend lines $header
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 5}]]"

    set schematic 0
    set worst_values {}
    foreach spec [dict get $limits specs] {
        set row [dict get $spec name]
        set label $row
        if {[dict exists $spec label]} {
            append label " ([dict get $spec label])"
        }
        if {[dict get $spec stretch]} {
            append label " (stretch)"
        }
        set entries [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
        foreach entry $entries {
            if {[lindex $entry 2] ne "configured"} {
                set schematic 1
            }
        }

        # a row with no value at all
        if {[llength $entries] == 0} {
            set reason "no value in this run"
            set key "$name:spec:$row"
            dict for {pattern text} $reasons {
                if {[string match $pattern $key]} {
                    set reason $text
                    break
                }
            }
            set rest [lrepeat [expr {[llength $corners] + 2}] ""]
            lappend lines "| $label | [limit_text $spec] | not measured: $reason | [join $rest { | }] |"
            continue
        }

        # corners, then samples
        set rowCorners [dict get $spec corners]
        if {[llength $rowCorners] == 0} {
            set rowCorners $corners
        }
        set cells {}
        set sampleEntries [samples $entries $corners]
        if {[dict exists $spec statistic]} {
            # one figure over the samples at each of its corners, named
            # "CORNER, STATISTIC of N samples": in its corner's column, with the
            # statistic and the count beside
            set statistic [dict get $spec statistic]
            set byCorner {}
            set counts {}
            foreach entry $entries {
                set where [lindex $entry 0]
                if {![regexp {^(\w+), (\S+) of (\d+) samples$} $where -> corner named count]
                        || $corner ni $corners || $named ne $statistic} {
                    error "row $row: values.csv names $where, not the $statistic of a corner's samples"
                }
                dict lappend byCorner $corner [number [lindex $entry 1]]
                if {"$statistic of $count samples" ni $counts} {
                    lappend counts "$statistic of $count samples"
                }
            }
            foreach corner $corners {
                set cell ""
                if {$corner in $rowCorners} {
                    set cell [expr {[dict exists $byCorner $corner] ? [join [dict get $byCorner $corner] { / }] : "no value"}]
                }
                lappend cells $cell
            }
            set sampleCell [join $counts {; }]
            set judged [lmap entry $entries {
                regexp {^(\w+),} [lindex $entry 0] -> corner
                if {$corner ni $rowCorners} continue
                set entry
            }]
        } else {
            foreach corner $corners {
                set cell ""
                if {[dict get $spec samples] == 0 && $corner in $rowCorners} {
                    set cell "no value"
                    foreach entry $entries {
                        if {[lindex $entry 0] eq $corner} {
                            set cell [number [lindex $entry 1]]
                        }
                    }
                }
                lappend cells $cell
            }
            set sampleCell ""
            if {[dict get $spec samples] > 0} {
                if {[llength $sampleEntries] == 0} {
                    error "row $row asks for samples and values.csv has none"
                }
                set sampleValues [lmap entry $sampleEntries {lindex $entry 1}]
                set sampleCell "[number [tcl::mathfunc::min {*}$sampleValues]] / [number [tcl::mathfunc::max {*}$sampleValues]] ([llength $sampleValues])"
                set judged $sampleEntries
            } else {
                set judged [lmap entry $entries {
                    if {[lindex $entry 0] ni $rowCorners} continue
                    set entry
                }]
            }
            foreach entry $entries {
                set where [lindex $entry 0]
                if {$where ni $corners && !([regexp {^(\w+) sample \d+$} $where -> corner] && $corner in $corners)} {
                    error "row $row: values.csv names $where, which is neither a corner nor a sample of one"
                }
            }
        }
        set missing [expr {"no value" in $cells}]
        if {[llength $judged] == 0} {
            error "row $row has values but none at its corners"
        }
        set worst [worst $spec $judged]
        lassign $worst where value
        set margin [margin $spec $value]
        dict set worst_values $row $value
        set marginText [margin_text $spec $margin]
        if {$margin < 0} {
            append marginText " (missed)"
        }
        if {$missing} {
            append marginText " (a corner has no value)"
        }
        lappend lines "| $label | [limit_text $spec] | [join $cells { | }] | $sampleCell | [number $value] ($where) | [string trim $marginText] |"
    }

    # goals of the form spec.A - spec.B, on the rows' worst values
    foreach goal [dict get $limits goals] {
        set expression [dict get $goal value]
        if {![regexp {^\s*spec\.(\w+)\s*-\s*spec\.(\w+)\s*$} $expression -> first second]} {
            error "goal [dict get $goal figure]: cannot evaluate $expression"
        }
        set unit ""
        foreach spec [dict get $limits specs] {
            if {[dict get $spec name] eq $first} {
                set unit [dict get $spec unit]
            }
        }
        set goalSpec [dict create name [dict get $goal figure] unit $unit]
        foreach key {min max} {
            if {[dict exists $goal $key]} {
                dict set goalSpec $key [dict get $goal $key]
            }
        }
        set cells [lrepeat [llength $corners] ""]
        if {[dict exists $worst_values $first] && [dict exists $worst_values $second]} {
            set value [expr {[dict get $worst_values $first] - [dict get $worst_values $second]}]
            set margin [margin $goalSpec $value]
            set marginText [margin_text $goalSpec $margin]
            if {$margin < 0} {
                append marginText " (missed)"
            }
            lappend lines "| [dict get $goal figure] (goal) | [limit_text $goalSpec] | [join $cells { | }] |  | [number $value] ($first - $second) | $marginText |"
        } else {
            set rest [lrepeat [expr {[llength $corners] + 2}] ""]
            lappend lines "| [dict get $goal figure] (goal) | [limit_text $goalSpec] | not measured: $first or $second has no value | [join $rest { | }] |"
        }
    }

    lappend lines ""
    if {$schematic} {
        lappend lines "Some values of this run were simulated on the schematic, not on the extracted layout."
    } else {
        lappend lines "Every value was simulated on the extracted layout (values.csv: netlist configured)."
    }
    return $lines
}

# Rows with mismatch samples: count, lowest, mean, highest and standard
# deviation over the samples
proc table::mismatch {limits values run} {
    set corners [dict get $limits corners]
    set lines [list "<!-- generated by doc/datasheet/table.tcl from $run; do not edit -->" ""]
    lappend lines "| row | samples | lowest | mean | highest | standard deviation | limit |"
    lappend lines "|---|---|---|---|---|---|---|"
    set count 0
    foreach spec [dict get $limits specs] {
        if {[dict get $spec samples] == 0} continue
        set row [dict get $spec name]
        set entries [expr {[dict exists $values $row] ? [samples [dict get $values $row] $corners] : {}}]
        if {[llength $entries] == 0} {
            error "row $row asks for samples and values.csv has none"
        }
        set sampleValues [lmap entry $entries {lindex $entry 1}]
        set size [llength $sampleValues]
        set mean [expr {[tcl::mathop::+ {*}$sampleValues] / double($size)}]
        set squares 0.0
        foreach value $sampleValues {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        set deviation [expr {$size > 1 ? sqrt($squares / ($size - 1)) : 0.0}]
        set unit [dict get $spec unit]
        lappend lines "| $row | $size | [number [tcl::mathfunc::min {*}$sampleValues]] |\
            [number $mean] | [number [tcl::mathfunc::max {*}$sampleValues]] |\
            [string trim "[number $deviation 3] $unit"] | [limit_text $spec] |"
        incr count
    }
    if {$count == 0} {
        error "no row has mismatch samples"
    }
    return $lines
}

# The model's parameters, one table a setting and a corner a column. Each
# run's folder under DIR is CORNER plus a suffix: none for lp low, _lp_1.0
# (signoff sim --at lp=1) or _lp_1 (a row's at = {lp = 1}) for lp high, never
# both, and _att_1.0 or _att_1 for low gain (att high, lp low). SETTINGS picks
# the tables: low and high for the model section, gain for the low-gain
# section; a folder of a setting not picked is left out here and shown in its
# own section. A folder of any other name fails, so that no other run is taken
# for one of these.
proc table::model {directory corners run {settings {low high}}} {
    set suffixes {low {{}} high {_lp_1.0 _lp_1} gain {_att_1.0 _att_1}}
    set titles {low "With lp low (full power):" high "With lp high (low power):" gain "With att high (low gain, lp low):"}
    set known {}
    dict for {setting names} $suffixes {
        foreach corner $corners {
            foreach suffix $names {
                lappend known $corner$suffix
            }
        }
    }
    foreach folder [lsort [glob -nocomplain -type d -directory $directory *]] {
        if {[file tail $folder] ni $known} {
            error "$folder: a model run the table does not know; it reads CORNER, CORNER_lp_1 and CORNER_att_1 for\
                the corners [join $corners {, }]"
        }
    }
    set found {}
    foreach setting $settings {
        if {![dict exists $suffixes $setting]} {
            error "no model setting $setting"
        }
        dict set found $setting {}
        foreach corner $corners {
            set paths {}
            foreach suffix [dict get $suffixes $setting] {
                set path [file join $directory $corner$suffix parameters.txt]
                if {[file exists $path]} {
                    lappend paths $path
                }
            }
            if {[llength $paths] > 1} {
                error "two runs of $corner [phrase $setting]: [join $paths { and }]"
            }
            if {[llength $paths] == 1} {
                dict set found $setting $corner [parameters [lindex $paths 0]]
            }
        }
    }
    set any 0
    foreach setting $settings {
        if {[dict size [dict get $found $setting]] > 0} {
            set any 1
        }
    }
    if {!$any && $settings eq {low high}} {
        return [list "<!-- generated by doc/datasheet/table.tcl; no parameters.txt under $directory -->" "" \
            "The model and its `model` bench are not built yet, so the last sign-off run has no\
            parameters for it and the rows model_gain, model_gain_lp and model_gain_att have no value."]
    }
    set lines [list "<!-- generated by doc/datasheet/table.tcl from $directory, $run; do not edit -->"]
    foreach setting $settings {
        lappend lines "" [dict get $titles $setting] ""
        set columns [dict keys [dict get $found $setting]]
        if {[llength $columns] == 0} {
            lappend lines "This run wrote no parameters [phrase $setting]."
            continue
        }
        set names {}
        dict for {corner parameters} [dict get $found $setting] {
            foreach name [dict keys $parameters] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
        lappend lines "| parameter | [join $columns { | }] |"
        lappend lines "|[string repeat ---| [expr {[llength $columns] + 1}]]"
        foreach name $names {
            set cells [lmap corner $columns {
                set parameters [dict get $found $setting $corner]
                expr {[dict exists $parameters $name] ? [number [dict get $parameters $name]] : "none"}
            }]
            lappend lines "| $name | [join $cells { | }] |"
        }
        set absent [lmap corner $corners {
            if {$corner in $columns} continue
            set corner
        }]
        if {[llength $absent] > 0} {
            lappend lines "" "This run wrote no parameters [phrase $setting] at [join $absent {, }]."
        }
    }
    return $lines
}

proc table::phrase {setting} {
    dict get {low "with lp low" high "with lp high" gain "in low gain"} $setting
}

# name = value lines; anything else but blanks and # comments fails
proc table::parameters {path} {
    set text [text $path]
    set parameters {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [regexp {^\s*#} $line]} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path:$number: cannot read: $line"
        }
        dict set parameters $name $value
    }
    if {[dict size $parameters] == 0} {
        error "$path: no parameters"
    }
    return $parameters
}

# The two-tone IIP3 section: a pointer to its page and its plot, each where it exists
proc table::iip3 {picture page} {
    set lines [list "<!-- generated by doc/datasheet/table.tcl; do not edit -->" ""]
    if {![file exists $picture] && ![file exists $page]} {
        lappend lines "The two-tone IIP3 ($page) is not built yet."
        return $lines
    }
    if {[file exists $page]} {
        lappend lines "The two-tone IIP3, by Volterra series and checked against two-tone transients of the\
            extracted circuit, is described with its runs and results in $page."
    } else {
        lappend lines "The two-tone IIP3's page ($page) is not written yet. Its plot at tt is below."
    }
    if {[file exists $picture]} {
        lappend lines "" "!\[Two-tone IIP3 at tt\](plots/[file tail $picture])"
    }
    return $lines
}

# The project's own rows (a sign-off configuration's [[spec]] and [[goal]]
# entries) in three tables on the locked corners: rows without an at key; rows
# of the low-power setting (at = {lp = 1}); and rows of low gain (at = {att = 1},
# lp low, or at = {att = 1, lp = 1}, labelled "lp high"). Any other at fails. A
# goal goes to the table of the first row it names.
proc table::project {path locked values reasons run} {
    # the corners are the locked file's; a project configuration has none
    set project [limits $path 0]
    set corners [dict get $locked corners]
    set tables [dict create full {} low {} gain {}]
    set setting_of {}
    foreach spec [dict get $project specs] {
        set at [expr {[dict exists $spec at] ? [dict get $spec at] : {}}]
        set setting [setting $at]
        if {$setting eq ""} {
            set text [join [lmap key [dict keys $at] {set key "$key = [dict get $at $key]"}] {, }]
            error "$path:[dict get $spec line]: spec [dict get $spec name] has at = {$text}; the table knows\
                at = {lp = 1}, at = {att = 1} and at = {att = 1, lp = 1} only"
        }
        if {$setting eq "gain" && [dict exists $at lp]} {
            dict set spec label "lp high"
        }
        dict lappend tables $setting $spec
        dict set setting_of [dict get $spec name] $setting
    }
    set goals [dict create full {} low {} gain {}]
    foreach goal [dict get $project goals] {
        set setting full
        if {[regexp {^\s*spec\.(\w+)} [dict get $goal value] -> first] && [dict exists $setting_of $first]} {
            set setting [dict get $setting_of $first]
        }
        dict lappend goals $setting $goal
    }

    # every row's values under its corner's name: "CORNER", "CORNER sample K"
    # or "CORNER, STATISTIC of N samples", once the row's own at is read off
    set named {}
    foreach spec [dict get $project specs] {
        set row [dict get $spec name]
        if {![dict exists $values $row]} continue
        set at [expr {[dict exists $spec at] ? [dict get $spec at] : {}}]
        foreach entry [dict get $values $row] {
            lassign $entry where value netlist
            set place [place $where]
            if {$place eq "" || ![same_at [dict get $place at] $at]} {
                error "row $row: values.csv names $where, not a corner [at_text $at]"
            }
            dict lappend named $row [list [dict get $place corner][dict get $place rest] $value $netlist]
        }
    }

    set made {}
    foreach setting {full low gain} {
        lappend made [results [dict create corners $corners specs [dict get $tables $setting] \
            goals [dict get $goals $setting]] $named $reasons $run]
    }
    # the low-gain table says which rows run with lp high
    set gain [lindex $made 2]
    lappend gain "" "Each row runs with att high (low gain); rows marked (lp high) run with lp high too, the rest\
        with lp low."
    lset made 2 $gain
    return $made
}

# The table of a row's at: full for none, low for lp = 1, gain for att = 1
# with or without lp = 1; "" for any other
proc table::setting {at} {
    set keys [lsort [dict keys $at]]
    foreach key $keys {
        if {![string is double -strict [dict get $at $key]] || [dict get $at $key] != 1} {
            return ""
        }
    }
    switch -- $keys {
        "" {return full}
        lp {return low}
        att - {att lp} {return gain}
    }
    return ""
}

# A values.csv place: the corner, its conditions NAME=VALUE and what follows
# (" sample K" or ", STATISTIC of N samples"), as a dict; "" for any other form
proc table::place {where} {
    if {![regexp {^(\w+)((?: [A-Za-z]\w*=[^ ,=]+)*)( sample \d+|, \S+ of \d+ samples)?$} $where -> corner conditions rest]} {
        return ""
    }
    set at {}
    foreach condition [split [string trim $conditions] " "] {
        lassign [split $condition =] key value
        if {[dict exists $at $key]} {
            return ""
        }
        dict set at $key $value
    }
    dict create corner $corner at $at rest $rest
}

# Whether a place's conditions are a row's at: the same names, equal numbers
proc table::same_at {found at} {
    if {[lsort [dict keys $found]] ne [lsort [dict keys $at]]} {
        return 0
    }
    dict for {key value} $at {
        set other [dict get $found $key]
        if {![string is double -strict $other] || $other != $value} {
            return 0
        }
    }
    return 1
}

proc table::at_text {at} {
    if {[dict size $at] == 0} {
        return "at the default setting"
    }
    set parts [lmap key [lsort [dict keys $at]] {
        set key $key=[dict get $at $key]
    }]
    return "with [join $parts { }]"
}

# Replaces the text between <!-- NAME: begin --> and <!-- NAME: end --> in a file
proc table::fill {path name lines} {
    set text [text $path]
    set begin "<!-- $name: begin -->"
    set end "<!-- $name: end -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first || [string first $begin $text [expr {$first + 1}]] >= 0} {
        error "$path: needs exactly one $begin before $end"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    set text "$head\n[join $lines \n]\n$tail"
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

proc table::main {arguments} {
    if {[llength $arguments] < 4} {
        error "usage: tclsh doc/datasheet/table.tcl VALUES_CSV LIMITS_TOML PENDING RUN \[--model DIR\] \[--iip3 PNG\] \[--project CONFIG\] \[--into DATASHEET\]"
    }
    lassign $arguments valuesPath limitsPath pendingPath run
    set options [dict create --model "" --iip3 "" --into "" --project ""]
    foreach {key value} [lrange $arguments 4 end] {
        if {![dict exists $options $key] || $value eq ""} {
            error "unknown or empty option $key"
        }
        dict set options $key $value
    }
    set limits [limits $limitsPath]
    set name [lindex [split [file tail $limitsPath] .] 0]
    set lines [results $limits [values $valuesPath] [pending $pendingPath] $run $name]
    set into [dict get $options --into]
    if {$into eq ""} {
        puts [join $lines \n]
        return
    }
    fill $into results $lines
    fill $into mismatch [mismatch $limits [values $valuesPath] $run]
    if {[dict get $options --project] ne ""} {
        lassign [project [dict get $options --project] $limits [values $valuesPath] \
            [pending $pendingPath] $run] full low gain
        fill $into project $full
        fill $into lowpower $low
        # the model's low-gain parameters under the low-gain rows
        if {[dict get $options --model] ne ""} {
            lappend gain "" {*}[model [dict get $options --model] [dict get $limits corners] $run gain]
        }
        fill $into lowgain $gain
    }
    if {[dict get $options --model] ne ""} {
        fill $into model [model [dict get $options --model] [dict get $limits corners] $run]
    }
    if {[dict get $options --iip3] ne ""} {
        set picture [dict get $options --iip3]
        fill $into iip3 [iip3 $picture [file join [file dirname [file dirname $picture]] iip3.md]]
    }
    puts "datasheet: $into filled from $run"
}

if {[info exists argv0] && [file normalize $argv0] eq $table::script} {
    if {[catch {table::main $argv} message]} {
        puts stderr "table: $message"
        exit 1
    }
}
