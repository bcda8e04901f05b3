# Drawn core with empty devices

## Failure

The first joined layout of lna_core passed DRC, but LVS found 0 devices against 25 in the
schematic, and the extracted netlist held only wiring capacitance. Every device cell in
build/layout/lna_core.gds was empty.

## Cause

layout/lna_core.tcl defined a procedure named `snap` for rounding coordinates. Magic has a command
of that name, and the kit's device generators call it (`snap internal`) while they draw. They
called the script's procedure instead, failed, and left empty cells behind. A second run then
stopped on an error of the script itself, but Magic exits 0 after a script error, so make kept the
GDS of the first run.

## Fix

The top script's procedures live in the namespace `core` (as the halves' do in `rf` and `bias`)
and reuse no name of Magic's. The drawing runs inside a catch that exits 1 on any error, and make
deletes the GDS before Magic runs, so a failed script can never leave an old layout in place.

A later shared procedure, layout::frame in layout/common.tcl, called Magic's box command as
`::box`, which Magic refuses with an empty error, so it calls it by its plain name and itself
bears another.
