# Stand-in for signoff sim in the tests of make supply-split
# (tests/supply_split.test): it simulates nothing. Called as
#   sim CONFIG split --corner C --schematic --samples 0 [--at lp=1] --out OUT
# it writes OUT/spec/split/C[_lp_1]/header.spice and command.log as a run of
# the split bench would, with figures of the test's own: COPY_NAME =
# (copy's number) + (corner's position) / 10 + lp / 100 + (name's position) / 1000,
# and prints signoff's two lines. Corner broken exits 1 with no figures;
# corner short leaves out d_nb_move_mv; corner extracted names the
# configured netlists instead of the schematic.
set corner [lindex $argv [expr {[lsearch $argv --corner] + 1}]]
set out [lindex $argv [expr {[lsearch $argv --out] + 1}]]
set lp [expr {[lsearch $argv lp=1] >= 0 ? 1 : 0}]
set names {id_m1_ma id_m1_low_ma s_all s_tank s_core s_lp s_ib s_feed s_cas s_diode s_ib_lp
    s_feed_ratio s_replica s_mirror nb_v nb_move_mv bias_p_v bias_p_low_v}
set corners {tt ss_cold ss_hot ff_cold ff_hot short extracted}
set folder [file join $out spec split [expr {$lp ? "${corner}_lp_1" : $corner}]]
file mkdir $folder
set handle [open [file join $folder header.spice] w]
puts $handle [expr {$lp ? "* $corner lp=1.0" : "* $corner"}]
close $handle
set at [expr {$lp ? " lp=1.0" : ""}]
if {$corner eq "broken"} {
    puts "split $corner$at: the command of bench split exited with 1: error: stand-in"
    puts "Not a sign-off. Schematic of lna_core; runs in $out/spec"
    exit 1
}
set handle [open [file join $folder command.log] w]
puts $handle "note: schematic core only (stand-in)"
set shown {}
foreach copy {a b c d} number {1 2 3 4} {
    set index 0
    foreach name $names {
        incr index
        if {$corner eq "short" && "${copy}_$name" eq "d_nb_move_mv"} continue
        set value [expr {$number + [lsearch $corners $corner] / 10.0 + $lp / 100.0 + $index / 1000.0}]
        puts $handle [format "%s = %.6g" ${copy}_$name $value]
        lappend shown ${copy}_$name=[format %.5g $value]
    }
}
close $handle
puts "split $corner$at: [join [lrange $shown 0 17] {, }] and [expr {[llength $shown] - 18}] more"
if {$corner eq "extracted"} {
    puts "Not a sign-off. Configured netlists; runs in $out/spec"
} else {
    puts "Not a sign-off. Schematic of lna_core; runs in $out/spec"
}
