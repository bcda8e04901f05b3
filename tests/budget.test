# Error budget's comparison: figures from a run's output, NF and Zin verdicts

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set argv0 budget.test
source [file join $root bench budget.tcl]

test budget-figures {name = number lines are read, others passed over} -body {
    figures "note: start\nnf_db = 2.72\nzin_re = 47.1\nm1_id_ma = 2.3067\n" {nf_db zin_re} run
} -result {nf_db 2.72 zin_re 47.1 m1_id_ma 2.3067}

test budget-figures-missing {a required figure that was not printed fails} -body {
    figures "nf_db = 2.72\n" {nf_db zin_re} run
} -returnCodes error -result {run printed no zin_re}

test budget-figures-garbled {a figure that is no number fails} -body {
    figures "nf_db = 2.7x\n" {nf_db} run
} -returnCodes error -result {run: garbled figure 'nf_db = 2.7x'}

test budget-figures-error {an ngspice error line fails the run} -body {
    figures "Error: no such vector nf\nnf_db = 2.72\n" {nf_db} run
} -returnCodes error -result {run: Error: no such vector nf}

test budget-nf {the difference keeps its sign, the limit holds in both directions} -body {
    lmap pair {{2.60 2.78} {2.78 2.60} {2.40 2.78} {3.10 2.78}} {
        lassign [nf_verdict {*}$pair 0.3] difference verdict
        format "%+.2f %s" $difference $verdict
    }
} -result {{-0.18 pass} {+0.18 pass} {-0.38 miss} {+0.32 miss}}

test budget-zin {distance over ngspice's magnitude: 3-4-5 cases, and a factor of 2 misses} -body {
    lmap case {{53 4 50 0} {50 0 53 4} {44 -8 40 -8} {100 0 50 0}} {
        lassign [zin_verdict {*}$case 10.0] percent verdict
        format "%.1f %s" $percent $verdict
    }
} -result {{10.0 pass} {9.4 pass} {9.8 pass} {100.0 miss}}

test budget-zin-zero {ngspice's Zin at zero cannot be judged} -body {
    zin_verdict 1 1 0 0 10.0
} -returnCodes error -result {ngspice's Zin is zero}

cleanupTests
