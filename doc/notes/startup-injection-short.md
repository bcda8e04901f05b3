# Start-up branch held the bias at zero current

## Failure

With vdd steady at ss_cold the beta multiplier stayed at about 1 uA. M1 drew 72 uA and the
whole LNA 79 uA, both in .op and in a transient started from bias_p = vdd, bias_n = 0. The other
corners started.

## Cause

The injecting NMOS ran from bias_p to bias_n. At ss_cold the wide PMOS diode puts bias_p at
0.55 V, just under bias_n, and the sense node kept the injector fully on, so the injector
conducted from bias_n back into bias_p. It tied the two gate lines together and the loop found
a stable point near zero current.

## Fix

The injector now takes its drain from vdd and pushes current into bias_n only. When the loop
runs, the sense device pulls its gate to vss while its source sits at bias_n, so V_GS is about
-0.7 V and its current is below 1e-21 A at every corner. The LNA now starts from the zero-current
state with vdd steady within 0.8 us at all five corners.
