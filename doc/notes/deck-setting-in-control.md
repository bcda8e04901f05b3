# Setting parameter inside a .control block

## Failure

The downconvert bench in the low-power setting printed no gain: its log read `.csparam: no such
command available in ngspice`, and the bias window's vectors were missing. power and the two
IIP3 decks carried the same slip without an error, since they never read the setting.

## Cause

The `.param lp = 0` default (and the `.csparam` that hands the setting to the control script)
had been placed after each deck's last `.include`. In these four decks that include is
bench/lib/fundamental.ctl inside `.control`, so the lines became control commands.

## Fix

The default sits after the last netlist include, ahead of `.control`, in every deck. A check of
every deck in bench/ found no other `.param lp` inside a control block.
