# MIM capacitors larger than the generator draws

## Failure

A trial placement for lna_top in Magic asked the kit's MIM generator for the decoupling capacitors
at 50 x 50 um. The cell it drew measured 31.86 x 30.4 um: a 30 x 30 um capacitor (1.8 pF, not
5 pF), with no error and no warning.

## Cause

The generator (sky130::sky130_fd_pr__cap_mim_m3_1 in the kit's Magic library) clamps w and l to
30 um. Cin (44 x 44 um), Cc (31 x 31 um) and the two decoupling capacitors (50 x 50 um each) of
lna's schematic were all larger than that.

## Fix

Each of them is now an array of units, written unit by unit in ip/lna_top.sp as it is drawn, so
that LVS compares unit with unit: Cin 4 units of 22 x 22 um (1936 um2, as 44 x 44), Cc 2 units of
22 x 22 um (968 um2 against 961), the decoupling 6 units of 29 x 29 um (5046 um2 against 5000).
Every unit's drawn size is checked in layout/lna_top.tcl (top::mim), which stops with an error if
the generator drew anything else. The units' extra perimeter adds a few percent of capacitance;
Lg and Ls were re-centred on the extracted lna_top with them (lna-top-match-detune.md).
