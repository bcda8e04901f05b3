# Supply sensitivity of M1's current

## Failure

With plain mirrors (PMOS 40/1 um, NMOS 20/1 um) the sensitivity S = (dI/I)/(dvdd/vdd) of M1's
current between 0.9 vdd and vdd was 0.32 to 0.47 over the corners, against 0.1. Longer devices
(PMOS and NMOS at 4 um) brought it only to 0.22 to 0.30.

## Cause

Three terms add: DIBL of the 4x NMOS, whose drain follows vdd (about 0.18); channel-length
modulation of the PMOS mirror outputs against the diode (about 0.11); and DIBL of M2 at
L = 0.15 um, whose drain is the tank at vdd, moving M1's drain and so M1's current (about 0.08).

## Fix

- The 4x side has an nfet_01v8_lvt cascode with its gate on bias_n, which holds its drains near
  0.16 V.
- Every PMOS mirror device has a cascode with its gate on vss, so all of them, the diode included,
  sit at the same V_SD and their ratio no longer moves with vdd.
- M2, M2r and M2c are at L = 0.25 um.

S is now 0.055 to 0.070 at all five corners. M2's longer channel costs about 0.2 dB of noise
figure at tt (2.61 dB).
