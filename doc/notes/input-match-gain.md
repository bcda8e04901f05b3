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

Ls stays at 0.65 nH with Lg = 8.3 nH for the match (S11 at or under -22 dB over the band at every
corner). The load is raised instead: Rsh is 410 ohm of res_high_po, giving about 130 ohm across
the tank with the coil and the mixer. The gain is 18.3 to 18.7 dB over the corners.
