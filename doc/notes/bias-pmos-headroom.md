# Beta multiplier headroom with the pfet_01v8 threshold

## Failure

The first PMOS mirror used 10/2 um units at 53 uA. At tt the diode's V_SG was 1.6 V, bias_p sat at
0.20 V and the 4x NMOS side ran in triode. Moving the NMOS diode to the RS side instead (so the
1x device took the headroom) found a second operating point at tt, with the PMOS mirror in triode
and 330 uA in the 1x branch.

## Cause

The pfet_01v8 threshold is about 1.05 V at tt and 1.16 V at ss_cold at L = 1 to 2 um, so a
strongly inverted PMOS diode leaves almost nothing under 1.46 V (0.9 vdd at ss_cold).

## Fix

The diode stays on the PMOS side over the 4x branch, and the PMOS units are 80/1 um, weakly
inverted, with a bias current near 40 uA. bias_p is 0.25 V at ss_cold and 0.9 vdd, enough for the
4x devices and their low-threshold cascode in weak inversion.
