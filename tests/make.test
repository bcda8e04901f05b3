# make's tt runner: benches side by side, at most TT_JOBS at once, a run folder
# each, the time printed, any failed bench failing the run; make table reads
# the run folders. The sim command is a stand-in (tests/cases/make_sim_stand_in.tcl).

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set stand_in [file join $root tests cases make_sim_stand_in.tcl]

# make TARGET with the stand-in, into a scratch run folder; returns {code output folder}
proc run_make {target benches jobs} {
    set folder [makeDirectory make_[incr ::make_count]]
    set code [catch {exec make -C $::root --no-print-directory $target \
        SIGNOFF=[list tclsh $::stand_in] TT_BENCHES=$benches TT_JOBS=$jobs SIM_DIR=$folder 2>@1} output]
    list $code $output $folder
}
set make_count 0

# largest number of stand-in runs that overlapped in time
proc overlap {folder benches} {
    set events {}
    foreach bench $benches {
        set handle [open [file join $folder $bench.times] r]
        lassign [read $handle] start end
        close $handle
        lappend events [list $start 1] [list $end -1]
    }
    set running 0
    set most 0
    foreach event [lsort -integer -index 0 [lsort -integer -index 1 $events]] {
        incr running [lindex $event 1]
        set most [expr {max($most, $running)}]
    }
    return $most
}

test make-side-by-side {five benches run four at once, each printed whole, the time printed} -body {
    set benches {b1 b2 b3 b4 b5}
    lassign [run_make tt-run $benches 4] code output folder
    set whole 1
    foreach bench $benches {
        if {![regexp "== signoff sim $bench at tt \\(\\d+ s\\)\n$bench tt: figure_$bench=0.5\n$bench: line two" $output]} {
            set whole 0
        }
    }
    list $code [overlap $folder $benches] $whole \
        [regexp {== tt benches \(b1 b2 b3 b4 b5\) took \d+ s} $output]
} -result {0 4 1 1}

test make-jobs {two jobs at most with TT_JOBS 2} -body {
    set benches {b1 b2 b3 b4}
    lassign [run_make tt-run $benches 2] code output folder
    list $code [overlap $folder $benches]
} -result {0 2}

test make-failure {a failed bench fails the run, and the others still run} -body {
    set benches {b1 broken b3}
    lassign [run_make tt-run $benches 4] code output folder
    list $code [file exists [file join $folder b1 spec table.md]] \
        [file exists [file join $folder b3 spec table.md]] \
        [string match "*== signoff sim broken at tt failed (exit 1)*" $output] \
        [regexp {took \d+ s} $output]
} -result {1 1 1 1 1}

test make-table {make table reads every bench's run folder} -body {
    set benches {b1 b2}
    lassign [run_make tt-run $benches 2] code output folder
    set code [catch {exec make -C $::root --no-print-directory table TT_BENCHES=$benches SIM_DIR=$folder 2>@1} table]
    list $code [string match "*| b1 row |*" $table] [string match "*| b2 row |*" $table]
} -result {0 1 1}

test make-table-missing {make table fails when a bench's run folder is missing} -body {
    set benches {b1 b2}
    lassign [run_make tt-run $benches 2] code output folder
    file delete -force [file join $folder b2]
    set code [catch {exec make -C $::root --no-print-directory table TT_BENCHES=$benches SIM_DIR=$folder 2>@1} table]
    list $code [string match "*no $folder/b2/spec/table.md*" $table]
} -result {1 1}

cleanupTests
