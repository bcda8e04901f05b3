# Crossed corners side by side (make crossings): one signoff sim a bench and
# corner, four at a time, then one table of what each printed.
# usage: tclsh bench/crossings.tcl [view] [lp]   (view: schematic or extracted; lp 0 or 1)

set config signoff/crossings/cuyvel.toml
set benches {top rf startup mode}
set corners {ss_cold_high_vdd ff_hot_low_vdd ff_cold_low_vdd ss_hot_high_vdd ss_low_passives ff_high_passives}
set view [expr {$argc > 0 ? [lindex $argv 0] : "schematic"}]
if {$view ni {schematic extracted}} {
    puts stderr "crossings: view is schematic or extracted, not $view"
    exit 1
}
set setting [expr {$argc > 1 ? [lindex $argv 1] : 0}]
if {$setting ni {0 1}} {
    puts stderr "crossings: lp is 0 or 1, not $setting"
    exit 1
}
set jobs 4
set folder [expr {$setting ? "build/crossings/lp" : "build/crossings"}]
file mkdir $folder

# runs
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set running {}
proc collect {key channel log} {
    global running
    puts -nonewline $log [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        close $log
        dict unset running $key
    }
}
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        lassign [lindex $queue 0] bench corner
        set queue [lrange $queue 1 end]
        set key $bench.$corner
        set command [list signoff sim $config $bench --corner $corner --samples 0 -D run=$key.lp$setting]
        if {$setting} {
            lappend command --at lp=1
        }
        if {$view eq "schematic"} {
            lappend command --schematic
        }
        set channel [open "| $command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $key $channel [open $folder/$key.log w]]
        dict set running $key $channel
    }
    vwait running
}

# table: one line a run, as signoff sim summarised it
set table [open $folder/table.md w]
puts $table "| bench | corner | figures ($view, lp $setting) |"
puts $table "|---|---|---|"
# signoff sim names the netlist it simulated; a run on the other view fails
set netlist [dict get {schematic "Schematic of lna_top" extracted "Configured netlists"} $view]
set failed 0
foreach bench $benches {
    foreach corner $corners {
        set handle [open $folder/$bench.$corner.log r]
        set text [read $handle]
        close $handle
        if {[string first "Not a sign-off. $netlist" $text] < 0} {
            puts $table "| $bench | $corner | not the $view netlist: see $folder/$bench.$corner.log |"
            incr failed
        } elseif {[regexp -line "^$bench ${corner}(?: lp=\\S+)?: (.*)\$" $text -> figures]} {
            puts $table "| $bench | $corner | $figures |"
        } else {
            puts $table "| $bench | $corner | no figures: see $folder/$bench.$corner.log |"
            incr failed
        }
    }
}
close $table
puts [string trimright [read [set handle [open $folder/table.md r]]]]
close $handle
if {$failed > 0} {
    puts "crossings: $failed runs printed no figures"
    exit 1
}
