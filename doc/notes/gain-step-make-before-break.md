# Node c fell at a change of gain with one feed steered between the lines

## Failure

With a single feed switched between vh and vv (and the line that went off clamped once the other
passed V_T), the mode bench's att runs (`signoff sim signoff/cuyvel.toml mode --corner C`, on the
extracted lna_top with the new devices typed in) printed node c's lowest voltage during a change
as 0.089 V at tt and 0.060 V at ss_cold, against 0.29 and 0.22 V at rest. vcas fell by 0.22 V
and g moved by 10 mV. The settling (0.32 us at tt, 0.39 us at ss_cold) still met 0.5 us.

## Cause

The three lines share Rc. While the new line's MIM (1.35 pF) charges from its feed, that feed's
current is not in Rc, so rcas, and with it vcas and the line that is going off, fall by up to
I_b Rc / 2 for the 80 ns of the charge. M2a's gate follows vcas, and node c follows the gates.

## Attempts

Each with two feeds, one a line, each line's switch and clamp on one control node, and Rc at 11.27 um:

| control of the line going off | node c's lowest, lp low: tt / ss_cold / ff_cold / ff_hot | tt, lp high | settling, lp low |
|---|---|---|---|
| weak pull-up 0.42/8 um, nothing added | 0.041 / - / - / - V | 0.043 V | 0.34 us (tt) |
| the same and 60 fF (an ideal capacitor) | 0.092 / 0.077 / - / 0.136 V | | 0.26 to 0.35 us |
| the same and 120 fF (ideal) | 0.257 / 0.224 / - / 0.296 V | | 0.24 to 0.26 us |
| the same and 200 fF (ideal) | 0.293 / 0.224 / - / 0.362 V | | up to 0.46 us (ss_cold) |
| the same and a 7.5 x 7.5 um MIM | 0.251 / 0.224 / 0.088 / 0.250 V | 0.081 V | 0.24 to 0.34 us |
| pull-up from a mirror copy at I_b / 16 and a 12 x 12 um MIM | 0.281 / 0.224 / 0.247 / 0.325 V | 0.270 V | 0.21 to 0.30 us |

A fixed-strength pull-up cut the old line too early where it is strong (ff_cold) or where the
new line charges slowly (lp high, half the current); cut too late, the two lines overlap and Rc
carries half as much again.

## Fix

Each line's switch and clamp share one control node (sh, sv), pulled down at once when the line
goes on and charged from a mirror copy at I_b / 16 into about 0.3 pF when it goes off. The old
line keeps its feed, and its current in Rc, while the new one charges, and both times scale with
I_b over the corners and in both settings. Node c's lowest during a change is 0.22 to 0.32 V at
the five corners in both settings (0.29 V at rest at tt); the att_settle row reads 0.21 to 0.30 us
with lp low.
