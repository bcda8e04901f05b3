# Tank centred on a stand-in mixer load

## Failure

The tank (Ld 3 nH, Ct 21 x 21 um, Rsh 261 ohm) was first centred into a stand-in mixer load of
300 ohm in parallel with 0.3 pF. The rf bench then measured the mixer's RF port at tt as 1108 ohm in
parallel with 36 fF, and the gain read 20.28 dB (against 18.5 dB planned) with the tank's peak
at 2.59 GHz instead of 2.44 GHz.

## Cause

The 25% mixer with 1 kohm baseband loads is much lighter and far less capacitive than the
estimate: the switches are off three quarters of the time and the baseband capacitors sit behind
them. About 260 fF less than assumed hung on the tank, and the load resistance was twice as high.

## Fix

Ct grew to 22.8 x 22.8 um and Rsh became res_high_po w = 7, l = 2 (153 ohm at tt). The wider
resistor's own capacitance to the substrate also sits on the tank, so Ct and Rsh were stepped
together in scratch ac runs with the rf bench's measured port. The rf bench at tt now gives
18.68 dB, S11 -24.4 dB and NF 2.62 dB, with the peak near 2.44 GHz.
