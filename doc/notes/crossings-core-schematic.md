# Crossed corners: the core column on the schematic core

## Failure

The first `make crossings` with lna_top drawn printed M1's current on the core alone (core bench)
of 1.77 to 3.20 mA, and the table's check passed, yet that column came from the schematic of
lna_core, not from its drawing.

## Cause

bench/core.sp instantiates lna_core. signoff/crossings/cuyvel.toml now lists lna_top alone, whose
extracted netlist is flat and holds no lna_core subcircuit, so signoff kept the deck's own
`.include ../ip/lna_core.sp`. The log still named "Configured netlists", since lna_top was
configured, so bench/crossings.tcl's view check could not see it.

## Fix

The crossings run lna_top's own bias bench (bench/top.sp: lna_top with ideal coils outside it,
as signoff/lna_top.toml runs it) in place of the core bench, and the mode bench beside rf and
startup. Re-run on the extracted lna_top: M1's current on the block 1.78 to 3.20 mA
(doc/design_review.rst, crossed corners). The core bench stays the row of signoff/lna_core.toml,
where lna_core is the listed cell.
