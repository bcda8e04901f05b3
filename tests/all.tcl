# Runs every tests/*.test in its own tclsh and sums the results.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set broken {}
foreach test [lsort [glob -nocomplain tests/*.test]] {
    set status [catch {exec [info nameofexecutable] $test 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $test
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        lappend broken "$test skipped $skip"
        incr failed $skip
    }
}

foreach item $broken {
    puts "broken: $item (no summary, or a skipped case)"
}
if {[llength [glob -nocomplain tests/*.test]] == 0} {
    puts "broken: no test files"
    incr failed
}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
