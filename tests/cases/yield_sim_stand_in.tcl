# Stand-in for signoff sim in the tests of make's yield runner (tests/yield.test):
# it simulates nothing. Called as: sim CONFIG BENCH --corner C --samples N
# [--at lp=N] --out DIR. It writes its arguments and its start and end (ms) to
# DIR.args and DIR.times, sleeps 300 ms, writes DIR/spec/values.csv with N
# samples of the three mismatch rows, named as signoff names them, prints the
# line that names the extracted netlists and exits 1, as signoff sim does when
# a row misses at the corner it is given. YIELD_STAND_IN=WHAT:RUN, RUN the
# folder's name (ss_hot_lp0), changes that run: exit2 exits 2, short leaves out
# the last sample's NF, schematic names the schematic instead.
set start [clock milliseconds]
set out [lindex $argv [expr {[lsearch $argv --out] + 1}]]
set corner [lindex $argv [expr {[lsearch $argv --corner] + 1}]]
set count [lindex $argv [expr {[lsearch $argv --samples] + 1}]]
# signoff names a sample run with --at lp=N as "CORNER lp=N.0 sample K"
set at ""
set given [lsearch -inline -glob $argv lp=*]
if {$given ne ""} {
    set at " lp=[format %.1f [string range $given 3 end]]"
}
set change ""
if {[info exists env(YIELD_STAND_IN)]} {
    lassign [split $env(YIELD_STAND_IN) :] what run
    if {$run eq [file tail $out]} {
        set change $what
    }
}
set handle [open $out.args w]
puts $handle $argv
close $handle
after 300
file delete -force $out
file mkdir [file join $out spec]
set handle [open [file join $out spec values.csv] w]
puts $handle "row,where,value,unit,netlist"
foreach {row base step} {gain_mismatch 18.0 0.125 nf_mismatch 3.5 0.0625 s11_mismatch -20.0 -0.25} {
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {$change eq "short" && $row eq "nf_mismatch" && $sample == $count} continue
        puts $handle "$row,$corner$at sample $sample,[expr {$base + $step * ($sample % 3)}],dB,configured"
    }
}
close $handle
set handle [open $out.times w]
puts $handle "$start [clock milliseconds]"
close $handle
puts "rf $corner$at mismatch: gain_db=..."
if {$change eq "exit2"} {
    puts "SIGNOFF ERROR: stand-in"
    exit 2
}
if {$change eq "schematic"} {
    puts "Not a sign-off. Schematic of lna_top; runs in $out/spec"
} else {
    puts "Not a sign-off. Configured netlists; runs in $out/spec"
}
exit 1
