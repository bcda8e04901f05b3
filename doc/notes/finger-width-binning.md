# Hand-run decks binned M1 on its total width

## Failure

The error budget's schematic deck, run as `ngspice -b` from the project root, gave 18.44 dB of gain,
NF 2.64 dB and Zin 46.8 - j4.1 ohm at tt with the final tank and the rf bench's measured mixer port.
The rf bench at tt gives 18.68 dB, NF 2.62 dB and a worst S11 of -24.4 dB (against -25.4 dB) on
the same circuit.

## Cause

The kit's nfet_01v8 is binned by width. ngspice's default picks the bin from a device's total
width, so M1 (344 um as 80 fingers of 4.3 um) took the bin for widths above 7 um. The rf bench's
ngspice runs in HSPICE-compatible mode, which bins on the width of one finger, as does the
synthesis sweep (a single 4.5 um finger). At the same 2.63 mA, the per-finger bin gives M1 gm
39.6 mS instead of 37.3 mS, n = 1 + gmbs/gm of 1.17 instead of 1.19, and Cgb 71 fF instead of 74 fF.

## Fix

bench/budget.sp sets `.option wnflag=1`, which bins on W per finger in the default mode. It then
matches the rf bench to the digits printed (18.6845 dB, NF 2.61995 dB, worst S11 -24.38 dB).
Earlier hand-run figures in the notes on input match and on synthesis at the real load were made in
the default mode and were not re-run.
