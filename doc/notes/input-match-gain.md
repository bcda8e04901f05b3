# Gain short of the hand estimate

## Failure

The first tuned circuit (Ls = 0.6 nH, Lg = 8.5 nH, Ld = 3 nH, Rsh = 186 ohm) reached S11 of
-25 dB but only 15.7 dB of gain. The hand estimate expected about 0.15 S of effective
transconductance from the available source voltage, so 60 ohm of load for 18.5 dB. The circuit
gave 0.065 S: M1's gate-source voltage was 2.1 V per volt of available source voltage, about
half the estimate.

## Cause

With the kit's Cgs of 0.31 pF, wT Ls is about 80 ohm, so the input series branch carries about
95 ohm of real part with Lg's loss. The 336 fF of pad and ESD capacitance at the port transforms
that down to 50 ohm. The match holds while the current into the gate, and with it Vgs, falls.
Lowering Ls to bring the branch to 50 ohm raises the gain by 1.5 dB, but with the port
capacitance in place the match is then lost (Ls = 0.25 nH: Re(Zin) = 35 ohm, S11 = -12 dB).

## Fix

M1 now takes the synthesis width at tt (row `tt kit` of synth/results.txt, 60 ohm load, 18.5 dB
floor): 344 um as 80 fingers of 4.3 um, with the replica M1r at 5 fingers so that the ratio stays 16.
The gain is then held by Rsh rather than by giving up match. Lg and Ls were re-centred on the
schematic with the wire loads in place, minimising the worst S11 over 2.40 to 2.48 GHz:

| | synthesis (model) | schematic, re-centred | move |
|---|---|---|---|
| W | 344 um | 344 um | none |
| Lg | 13.36 nH | 9.87 nH | -26% |
| Ls | 0.256 nH | 0.53 nH | +108% |
| Rsh | (60 ohm total load) | 261 ohm, 113 ohm total at the tank | |

The moves are larger than a fine tune, because the model leaves out 74 fF of gate-bulk capacitance
of M1 at its bias and uses the weak-inversion slope n = 1.58 where the kit's body effect gives
1 + gmbs/gm = 1.19. With the synthesis inductors on the schematic, Zin is 93 + j73 ohm at
2.40 GHz (S11 -4.5 dB). Once Lg is shortened to resonate the larger gate capacitance, its loss falls from 20 to 15 ohm, Re(Zin)
drops to 37 ohm at Ls = 0.256 nH, and Ls has to double to bring it back to 47 ohm
(the error budget walks Zin from the model to the schematic step by step).

We compared this input with the previous one (W 432 um, Lg 8.3 nH, Ls 0.65 nH, Rsh 410 ohm), both
with the core's wire-load estimates and both re-centred (W 432 um then takes Lg 8.44 nH, Ls 0.69 nH)
and set to 18.5 dB at tt. The figures come
from ngspice runs of the schematic with a noiseless 50 ohm source, the pad and ESD part, and 300 ohm
in parallel with 0.3 pF standing in for the mixer (NF with the source's share at 290 K):

| corner | W 344 um: idd (mA) | gain (dB) | worst S11 (dB) | NF (dB) | W 432 um: gain (dB) | worst S11 (dB) | NF (dB) |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.80 V | 2.92 | 18.51 | -25.7 | 2.57 | 18.51 | -27.5 | 2.66 |
| ss -40 C 1.62 V | 2.11 | 18.33 | -24.6 | 2.18 | 18.21 | -25.8 | 2.28 |
| ss 85 C 1.62 V | 2.76 | 18.47 | -22.8 | 3.16 | 18.36 | -24.6 | 3.30 |
| ff -40 C 1.98 V | 3.03 | 18.70 | -20.6 | 1.88 | 18.62 | -23.1 | 1.91 |
| ff 85 C 1.98 V | 4.04 | 18.24 | -25.0 | 2.83 | 18.26 | -25.3 | 2.89 |

The synthesis width wins on noise at every corner (0.03 to 0.14 dB) and meets every row, so it is
adopted. The gain spread is 0.46 dB, and the match keeps at least 12 dB of margin against the
-8 dB limit. A scan of widths on the schematic (each re-centred and set to 18.5 dB at tt) puts the
noise minimum near the synthesis width: 2.59 dB at 288 um, 2.57 dB at 344 um, 2.66 dB at 432 um,
2.78 dB at 504 um and 2.93 dB at 576 um.
