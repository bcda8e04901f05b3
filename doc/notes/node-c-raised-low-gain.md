# M1's headroom in low gain at ss_cold

## Failure

The split cascode's diodes (8 fingers at I_b / 2, doc/notes/gain-step-line-mismatch.md) run at
1/32 of M2's current density, so with Rc unchanged node c fell from 0.25 to 0.17 V at tt and the
high gain to 17.9 dB. With Rc at 11.27 um (12.8 kohm with its switch) node c sat at 0.29 V at tt,
but the p1db bench in low gain (`signoff sim signoff/cuyvel.toml p1db --corner C --at att=1`, on
the extracted lna_top with the new devices typed in) read at -14 dBm:

| corner | node c at rest | node c's lowest | M1's lowest V_DS | gain at -14 less -40 dBm |
|---|---|---|---|---|
| tt | 0.293 V | 0.123 V | 0.124 V | -0.73 dB |
| ss_cold | 0.225 V | 0.079 V | 0.082 V | -1.33 dB (ICP1dB -15.1 dBm) |
| ss_hot | 0.306 V | 0.129 V | 0.134 V | -0.86 dB |
| ff_cold | 0.270 V | 0.107 V | 0.102 V | -0.38 dB |
| ff_hot | 0.364 V | 0.183 V | 0.181 V | -0.39 dB |

## Cause

Node c sits near I_b Rc less the difference of the diodes' and M2's V_GS. I_b, set by the
constant-gm reference, is lowest at ss_cold (M1 1.70 mA against 2.31 mA at tt), so I_b Rc and
node c are lowest there, and M1 runs out of V_DS at its current peaks (design review R21).

## Fix

Rc raised in both gains: xrc 13.7 um and xrclp 11.65 um (about 15.5 kohm with the switch), as far
as the cascode gate line's feed keeps its 0.2 V rule at 0.9 vdd and ss_cold (now a row,
cas_feed_headroom). A scratch operating point at ss_cold and 0.9 vdd gave that feed 0.324 V with
Rc at 11.27 um and 0.274 V at 12.87 um. At 12.87 um the p1db bench read, in low gain:

| corner | node c's lowest | M1's lowest V_DS | gain change at -14 dBm |
|---|---|---|---|
| tt | 0.161 V | 0.160 V | -0.23 dB |
| ss_cold | 0.104 V | 0.104 V | -0.56 dB |
| ff_cold | 0.145 V | 0.136 V | -0.07 dB |

Since 0.104 V left 4 mV at ss_cold, Rc was then taken to 13.7 um (about 6% more), estimated from
the figures above, not run on its own. The figures at the final sizes, on the drawn and extracted
layout, are the sign-off run's (README and doc/design_review.rst).
