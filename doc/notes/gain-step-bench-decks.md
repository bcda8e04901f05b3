# Two slips in the benches' low-gain runs

## rf: the high-gain repeat indexed a scalar

The rf deck's repeat of .ac with att low at a single frequency (`ac lin 1 2.4G 2.4G`) read the
gain as `db(v(rfout)[0])`; ngspice 45 stops with "indexing a scalar (rfout)" when an analysis has
one point. Fix: `db(v(rfout))` for the one-point runs.

## p1db: a new plot before the level loop

The p1db deck's level list in low gain was first chosen after a `setplot new`. Every vector made
by `let` before the first transient (the tone's amplitude) then lived in that plot, and the
loop's gain expression, evaluated in the transient's plot, found no `amplitude`: "no such vector
gain" at every corner. Fix: the level list and its count are control variables (`set`), and the
count is written to levels.txt after the loop, in a plot of its own as bias.txt is.

## make yield ran the low-gain rows' samples too

With rows at `at = {att = 1}` in signoff/cuyvel.toml, `signoff sim ... rf --samples 200 --at lp=L`
also ran every sample with att high (a low-gain run of each sample beside the high-gain one), so
the first `make yield` with the gain step ran twice the simulations it reduces (24.6 min, with other runs beside it). Fix: the Makefile
passes `--at lp=L --at att=0`, which runs high gain alone, and bench/lib/yield.tcl reads the
places signoff then writes ("ss_hot att=0.0 lp=1.0 sample K"), with a test, and refuses a
low-gain sample.

## tests/mode.test: cases after cleanupTests

The mode reduction's new cases were first appended after the file's `cleanupTests`; tcltest ran
them but its count (and tests/all.tcl's) stopped at the 17 before. `cleanupTests` is the file's
last line again, and the count is 29.

## steer_off read as a wrong unit by signoff sim

The off gate line sits a few microvolts from vss, printed in mV (0.0067 mV at tt). `signoff sim
... mode --corner tt` took so small a figure against a 10 mV limit for one printed in another unit
and left the row steer_off unmeasured, exiting 1, so `make` (the tt benches) failed, while
`signoff run` had judged the row. Fix: the mode bench lists steer_off_mv in as_printed, as it
does the power-down figures; `make tt-run` then passes, every bench at tt.
