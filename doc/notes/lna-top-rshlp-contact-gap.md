# lna_top: Rsh's second segment open from d

## Failure

After the short above was fixed, LVS of lna_top still failed: 30 nets in the layout against 29
in the schematic, with d one res_high_po end short, and a net of a single resistor end at the
south contact of Rsh's second segment (xrshlp).

## Cause

The metal2 that joins that contact to the d strap east of the first segment started at the
segment's box edge. The box that Magic gives for the 5.73 um generator's cell ends at its
contacts' li, and the metal2 over the contact's via1 row ends 0.2 um inside it, so a 0.2 um gap
was left on metal2. It is wider than the 0.14 um spacing rule, so DRC was clean.

## Fix

The join starts 0.3 um inside the box and overlaps the contact's metal2. LVS matches, DRC is
clean in both decks (`signoff run signoff/lna_top.toml`, SIGNOFF PASS).
