# P1dB transients stop once the ESD diode conducts

## Failure

The p1db bench was planned with levels up to -8 dBm. Every transient above about -12 dBm stopped
with "timestep too small" at the moment the pad swung 0.1 V below vss, where the pw2nd diode starts
to conduct. The same diode alone, driven by a 0.3 V sine through 50 ohm, stops at t = 0.238 ns with
its anode-cathode voltage at exactly 0.1000 V. Gear integration, tighter reltol, abstol, vntol and
chgtol, a 0.1 ps step, itl4 and trtol changes all failed the same way.

## Cause

ngspice 45's diode model computes the sidewall depletion charge above fcs * php with the bottom
junction's constant F1 (from pb, mj and fc) instead of the sidewall's own. With the kit's pw2nd card
(pb 0.729, mj 0.44, fc 0.5, php 0.2, fcs 0.5) the sidewall branch takes over at 0.1 V and its charge
jumps by czero_sw (F1 - F1_sw) = 1.44 fF x 0.319 V = 0.46 fC, so Newton has no solution across
that point. The capacitance stays continuous, which is why .ac (336 fF at tt) is unaffected. A plain
copy of the card runs through with pj = 0, or with php raised until both constants agree, and
with fcs = 0.3 the stop moves to 0.06 V: the fault is in the sidewall branch. The kit's php is a
legal value; the simulator is wrong.

## Fix

None that keeps the diodes real. Dropping the perimeter (perim = 0) runs, but removes the
sidewall's capacitance and most of pd2nw's saturation current, and overriding php in memory
edits the kit. The bench's levels are now -40 (reference), -24, -20, -17 and -14 dBm. The gain
has not fallen 1 dB by -14 dBm at tt, so icp1db prints -14 dBm as a lower bound, which meets the
specification's -24 dBm. The upper levels stay on the pending list until an ngspice with the
corrected sidewall charge is installed.
