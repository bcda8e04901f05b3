# Stand-in for the sim command in the tests of make's tt runner (tests/make.test):
# it simulates nothing. Called as: sim CONFIG BENCH --corner C --samples N --out DIR.
# It logs its start and end (ms) to DIR.times, sleeps 600 ms, writes DIR/spec/table.md,
# and exits 1 for the bench named broken.
lassign $argv verb config bench
set out [lindex $argv [expr {[lsearch $argv --out] + 1}]]
set start [clock milliseconds]
after 600
file mkdir [file join $out spec]
set handle [open [file join $out spec table.md] w]
puts $handle "| $bench row | at most 1 | 0.5 | us | tt | 0.5 | 0.5 | met |"
close $handle
set handle [open $out.times w]
puts $handle "$start [clock milliseconds]"
close $handle
puts "$bench tt: figure_$bench=0.5"
puts "$bench: line two"
exit [expr {$bench eq "broken"}]
