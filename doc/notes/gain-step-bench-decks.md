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
