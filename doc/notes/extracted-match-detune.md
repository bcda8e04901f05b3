# Match and gain moved on the extracted core

## Failure

With every bench on the extracted core and the schematic's coils (Lg 9.87 nH, Ls 0.53 nH), rf at
tt gave S11 -12.8 dB against -24.4 dB on the schematic, gain 17.86 dB against 18.68 dB, and NF
2.75 dB against 2.62 dB (finger-by-finger extraction).

## Cause

The drawn wiring puts 83 fF on g, 85 fF on node c and 83 fF on s, against the 20, 30 and 20 fF
estimates that the schematic carried (sums of the extracted capacitances to each net at tt). The
gate's extra capacitance moves the input resonance down and lowers M1's effective
transconductance into the matched source. Node c takes more of M1's signal current at 2.4 GHz.

## Fix

Lg, Ls and Rsh, which lie outside the core, were re-centred on the extracted core at tt with rf
(scratch copies of the project, one `signoff sim` each). Lg 8.8 nH and Ls 0.58 nH put S11 at
-24.7 dB. The tank needed no change: with Ct at 22.8 um the gain at 2.40 and 2.48 GHz differs by
0.005 dB. Rsh grew from l = 2 to 2.4 um (152.5 to 171.1 ohm at tt) to bring the gain back to
18.5 dB, the plan's centre. lna also carries two more estimates now, 2 pH of source strap and
ground return beside Ls, and 0.3 ohm of gate strip in the gate resistance (1.74 ohm).
