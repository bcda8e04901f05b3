# lna_top with the Rsh switch: gate and s shorted

## Failure

The first lna_top with Rsh in two segments and the low-power switch was clean in DRC, but
`signoff run signoff/lna_top.toml` could neither extract nor compare it: the ports gate and s
were shorted. The s label had moved from x = 19.1 um to 31.2 um.

## Cause

layout/lna_top.tcl read the box of Rsh's second segment into sxl, syl, sxh and syh, the names
that already held the core's s pin. The s strap drawn later from those names became a metal4
bar 6 um wide from the south edge up to the second segment's top, across M1's gate bus on
metal4, so g and s merged. Neither deck flags it: every shape was legal.

## Fix

The segment's box is r2xl, r2yl, r2xh and r2yh. The s strap is again the core's source pin
carried south, LVS matches and DRC stays clean.
