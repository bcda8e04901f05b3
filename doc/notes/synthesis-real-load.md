# Synthesis at the real load widens M1 past the schematic's optimum

## Failure

We ran the synthesis at tt with the schematic's own inputs: `tclsh synth/synth.tcl -rgate 1.26
-cwire 40e-15 -load 135 -cgs kit tt`. The 135 ohm is the tank's total load that the schematic
showed at the time, with Rsh 410 ohm. The script returned W 738 um, Ls 0.792 nH and Lg 7.74 nH, with
NF 1.65 dB and 20.1 dB of gain in its model. On the schematic (160 fingers of 4.6 um, replica
10 fingers), every run in ngspice at tt with the pad, ESD and 300 ohm in parallel with 0.3 pF:

| case | worst S11 (dB) | gain (dB) | NF (dB) |
|---|---|---|---|
| synthesis inductors, Rsh 410 ohm | -8.8 | 15.1 | 3.80 |
| re-centred (Lg 6.21 nH, Ls 1.22 nH), Rsh 410 ohm | -28.5 | 14.5 | 3.56 |
| re-centred, Rsh about 12 kohm (removed) | -31.6 | 17.8 | 3.39 |

The gain cannot reach 18.5 dB even with the shunt gone, and the noise is 0.8 dB above the 344 um
input (2.57 dB at 18.5 dB).

## Cause

At 135 ohm the script's gain floor does not bind: its model reads the gain about 3 dB high (it
leaves out the coupling capacitor's divider into the mixer, M1's output conductance and M2's real
input at node c). With the floor slack, it follows its noise figure to the widest M1 that the
match allows. In its model, width costs nothing there, because the cascode is noiseless. On the
schematic, M2's share of F - 1 grows with the capacitance at node c, from 0.13 at 344 um to 0.37
at 736 um. The input Q falls too, so V_GS per available volt drops from 2.54 to 1.31.

## Fix

The design takes the width of the `tt kit` row (60 ohm load, where the floor binds), 344 um. A width
scan on the schematic, each width re-centred and set to 18.5 dB, has its noise minimum there. The
error budget lists what the model leaves out. The script's load input is not a setting that can
be taken from the schematic until the model carries M2, the coupling divider and M1's gate-bulk
capacitance.
