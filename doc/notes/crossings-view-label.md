# Crossed corners labelled extracted while the schematic ran

## Failure

The first extracted run of `make crossings` printed its table under "figures (extracted)", but
S11 read -10.6 to -12.0 dB at every crossing, against -20 to -25 dB in the sign-off runs.

## Cause

signoff/crossings/cuyvel.toml had no layout or extracted key, so `signoff sim` simulated the
schematic (its log said "Schematic of lna_core"), and bench/crossings.tcl took the view from its own
argument. The schematic had lost its wire-load estimates and its coils were centred on the
extracted core, so its match was off.

## Fix

The crossings configuration names the same merged extracted netlist as signoff/cuyvel.toml, and
bench/crossings.tcl checks that each run's log names the netlist it asked for ("Configured
netlists" or "Schematic of lna_core"); a run on the other view fails the table. The run was
repeated on the extracted core (doc/design_review.rst, crossed corners).
