# Run synth/sweep.sp at one corner: tclsh synth/sweep.tcl CORNER ?BUILD_DIR?

set corners {
    tt      {process tt temp 27  vdd 1.8  rescap res_typical__cap_typical res nom  cap nom}
    ss_cold {process ss temp -40 vdd 1.62 rescap res_high__cap_high       res high cap high}
    ss_hot  {process ss temp 85  vdd 1.62 rescap res_high__cap_high       res high cap high}
    ff_cold {process ff temp -40 vdd 1.98 rescap res_low__cap_low         res low  cap low}
    ff_hot  {process ff temp 85  vdd 1.98 rescap res_low__cap_low         res low  cap low}
}

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh synth/sweep.tcl CORNER ?BUILD_DIR?"
}
set corner [lindex $argv 0]
set build [expr {[llength $argv] == 2 ? [lindex $argv 1] : "build/synth"}]
if {![dict exists $corners $corner]} {
    fail "unknown corner '$corner' (one of [dict keys $corners])"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
if {![file isdirectory $combined]} {
    fail "no kit models under $combined"
}

# corner header
set setting [dict get $corners $corner]
set process [dict get $setting process]
set rescap [dict get $setting rescap]
set includes [list \
    continuous/parameters_fet_$process.spice \
    continuous/parameters_res_[dict get $setting res].spice \
    continuous/parameters_cap_[dict get $setting cap].spice \
    continuous/models_global.spice \
    continuous/models_fet.spice \
    continuous/models_bjt.spice \
    continuous/models_diodes.spice \
    continuous/models_resistors.spice \
    continuous/models_capacitors.spice \
    corners/$process.spice \
    corners/$process/specialized_cells.spice \
    rescap/$rescap.spice \
    rescap/${rescap}__lin.spice]
set header "* $corner models, written by synth/sweep.tcl\n"
foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
    append header ".param $parameter\n"
}
foreach include $includes {
    set path [file join $combined $include]
    if {![file readable $path]} {
        fail "missing kit file $path"
    }
    append header ".include $path\n"
}
append header ".temp [dict get $setting temp]\n"
append header ".param vdd=[dict get $setting vdd]\n"

set directory [file join $build $corner]
file mkdir $directory
set handle [open [file join $directory header.spice] w]
puts -nonewline $handle $header
close $handle
file delete -force [file join $directory sweep.dat]

# simulation
set deck [file normalize [file join [file dirname [info script]] sweep.sp]]
set here [pwd]
cd $directory
set status [catch {exec ngspice -b $deck >& sweep.log} result]
cd $here
set log [file join $directory sweep.log]
if {$status} {
    fail "ngspice failed at $corner (see $log): $result"
}
set handle [open $log]
set text [read $handle]
close $handle
foreach line [split $text \n] {
    if {[regexp -nocase {error|no such} $line]} {
        fail "ngspice reported at $corner (see $log): $line"
    }
}
if {![file exists [file join $directory sweep.dat]]} {
    fail "ngspice wrote no [file join $directory sweep.dat]"
}
puts "sweep: $corner -> [file join $directory sweep.dat]"
