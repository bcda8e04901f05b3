# Crossings table: a corner name read as an array

## Failure

`make crossings CROSSINGS_LP=1` ran all 24 runs and then stopped while writing its table, with
`can't read "corner(?: lp=\S+)": variable isn't array`.

## Cause

bench/crossings.tcl matched each run's summary line with `"^$bench $corner(?: lp=\S+)?: ..."`.
Tcl reads `$corner(` as the start of an array element, so the pattern was never built.

## Fix

The variable is written `${corner}`. The same command then wrote build/crossings/lp/table.md
from a second full run; the figures are in doc/design_review.rst, section Crossed corners.
