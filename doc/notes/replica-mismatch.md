# Replica mismatch sets the spread of M1's current

## Failure

200 fixed-seed mismatch samples of the rf bench on the extracted lna_top (`signoff sim
signoff/cuyvel.toml rf --corner ss_hot --samples 200 --at lp=1`, 1/32 replica) put the noise
figure at ss_hot with lp high at 3.81 to 4.70 dB (sigma 0.15 dB): 12 of 200 samples over the
4.5 dB limit. At ff_hot with lp high the gain kept only 0.05 dB beyond three sigma of its 16 dB
limit. The supply current's sigma was 5 to 7% at those corners, and the noise figure's and the
gain's spread followed it: the tt mismatch rows, at lp low, never saw this.

## Cause

The replica M1r (2 fingers of 4.3 x 0.15 um, 1.3 um2) against M1 (41 um2): its V_T spread of a few
mV moves the mirrored current by 5 to 10% in moderate inversion. The beta pair's offset (unit
20/1 um) was the other candidate.

Runs on the schematic lna_top, `signoff sim signoff/cuyvel.toml rf --corner ss_hot --at lp=1
--samples 40 --schematic` (the same 40 seeds each), in scratch copies of the tree that differed
from the landed circuit only as named:

| circuit | M1's current, mean and sigma | NF, mean and sigma | gain, sigma |
|---|---|---|---|
| landed (1/32 replica) | 1.141 mA, 6.84% | 4.151 dB, 0.134 dB | 0.460 dB |
| replica's area doubled (M1r 4 fingers, M2r 2, the feed 320/1 um) | 1.124 mA, 4.95% | 4.175 dB, 0.100 dB | 0.338 dB |
| beta pair's area doubled (each 20/1 um unit at 40/1 um) | 1.007 mA, 6.96% | 4.443 dB, 0.156 dB | 0.489 dB |

Doubling the replica's area cut the current's variance from 46.8 to 24.5 %2; the beta pair's
doubling left it where it was (48.4 %2, within the sampling error of a sigma from 40 samples,
about 11%). Solved for the two parts, the replica holds about 45 %2 of 47 (a sigma of 6.7% at
1/32, 4.7% at 1/16), and everything else about 2 %2 (1.5%). The noise figure's and the gain's
sigma follow the current's.

## Fix

The replica is 1/16 (M1r 4 fingers, M2r 2, drawn in the same place in M1's and M2's arrays) and
its feed four mirror units instead of two (320/1 um and its cascode): about 70 uA more at tt. RS
went from 5.73 to 5.85 um long so that M1 stays at 2.31 mA with the new cascode of the 4x side
(doc/notes/bias-supply-sensitivity-split.md), and the supply current at tt reads 2.57 mA on the
schematic (`signoff sim signoff/cuyvel.toml rf --corner tt --schematic`), inside the 2.40 to 2.60
mA row. A 1/8 replica (3 x 72 uA more) would not fit that row.

The 1/16 replica alone brings the noise figure's sigma at ss_hot with lp high to about 0.10 dB,
which still leaves three sigma over a mean of 4.15 to 4.26 dB at the 4.5 dB edge; the low-power
current was raised to the top of its window as the next lever (RS's low-power segment 4.48 to
3.95 um: 1.35 mA at tt on the schematic, against 1.10 to 1.40 mA). The yield after both, on the
extracted lna_top, is in doc/datasheet.md (make yield).
