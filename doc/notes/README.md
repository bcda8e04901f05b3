# Design notes

One note for each design failure met, with its cause and fix. The figures in a note come from
ngspice runs of the schematic (sky130A models, scratch decks) made when the failure was met, unless
the note names a bench or the extracted core; the circuit has moved on since, and the current figures are the benches'
(README and doc/design_review.rst).
