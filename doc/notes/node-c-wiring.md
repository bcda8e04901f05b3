# Node c wiring three times the estimate

## Failure

The first RF half had 143 fF of wiring capacitance at node c (M1's drain, M2's source), against
the 30 fF that the schematic assumed. Node c is where M2's channel noise enters, so its
capacitance costs noise figure directly.

## Cause

The device generator runs metal1 over the whole length of every source and drain stripe. At node
c the stripes of M1 and M2 face the gate buses and the s and d stripes along their whole length.

## Fix

On the c, rc, d and gr stripes metal1 now covers only the part under the stripe's own band (the
generator's via-coverage settings); local interconnect still runs the whole stripe with all its
contacts. M1's sources keep full-length metal1 for low source resistance. Node c's wiring fell to
85 fF (c to s 41, to g 17, to d 15, to vcas 10). M2's drain metal now covers the top 35% of each
stripe, which adds an estimated 1 to 2 ohm in series with d, small against the 171 ohm of Rsh.
