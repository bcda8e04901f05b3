# Noise runs inside the sweep's loop

## Failure

synth/sweep.sp gained a one-point .noise of each finger at every gate voltage. The first version
stopped at the first row: ngspice printed `no such plot noise1` for every `destroy noise1`, and
`&cgs1: no such variable` where a capacitance was echoed after the next .ac. sweep.tcl failed on the
log's error lines, as it must.

## Cause

A vector made by `let` lives in the plot that was current when it was made, and each `ac` or
`noise` makes a new current plot, so a value taken from one .ac is gone once the next one has run.
The plot that a `noise` run writes is not always named noise1 inside a loop. onoise_spectrum of a
one-point run is a scalar, so `onoise_spectrum[0]` fails as well.

## Fix

Each value is turned into text with `set name = "$&vector"` before the next analysis, and `destroy
all` after each noise run drops every plot but const, where the loop variable lives. The noise
density is `onoise_spectrum^2` over the 10 mohm sense resistor squared. The sweep of three fingers
with three .ac and three .noise runs a row takes under 2 s at tt.
