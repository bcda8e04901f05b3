# Deck runner: a header's parameter won over the run's own

## Failure

The rf bench in the low-power setting also runs its deck with lp low, to compare the supply
current and the load at d. Its first cut printed the same current and load for both runs
(1.2405 mA and 133.7 ohm at tt on the schematic): the second run had been made with lp high.

## Cause

bench/lib/deck.tcl wrote the run's parameters first and the header after them. With signoff's
`at` key the header carries `.param lp=1.0`, and ngspice takes the last definition.

## Fix

The parameters are written after the header and the netlist, just before the deck body. A test
(tests/deck.test, deck-parameter-after-header) runs the divider case behind a header that sets
the same parameter.
