# Model's g3 from the core alone missed Volterra by up to 4.9 dB

## Failure

The first rebuilt model bench took g3 from the drawn core by itself, like g1: lna_core with its
gate driven by a current, its source through Lstrap and Ls and its drain held at vdd, analysed
by Volterra series with M1 and M2 swept about that block's operating point. The model's IIP3 came
out at +0.04, -0.77, +1.47, -1.56 and +1.13 dBm at tt, ss_cold, ss_hot, ff_cold and ff_hot
(`signoff sim signoff/cuyvel.toml model --corner C`, extracted). Volterra of the whole amplifier
into the port's R and C gives +0.40, -3.36, -0.82, +3.31 and +4.40 dBm. At ff_cold the core's g3
even had the wrong sign (compression, -0.079 A/V3). At ss_cold the two-tone transients into R
and C read -3.98 to -1.99 dBm, 1.2 to 3.2 dB under the model.

## Cause

The amplifier's third-order product is a partial cancellation. At tt the cubic terms, the order-2
path through f2 - f1 and the one through 2f stand at 0.97, 1.28 and 1.05 of the whole product, at
31, 140 and -132 degrees (doc/iip3.md). The order-2 currents come back through the gate's
termination at 5 MHz and 4.8 GHz, and through the drain's swing on M2. The block drives its gate
with a current and holds its drain still, so it changes both paths, and a few dB follow.

## Fix

g3 maps the whole amplifier's Volterra intercept, into the port's R and C and without the
mixer switching, onto the model's control per volt of source. The model's IIP3 then equals
Volterra's at every corner (+0.40 dBm at tt, -3.36 dBm at ss_cold). g1 still comes from the core
alone, since the current gain into a held drain is a linear figure that the gate's
termination does not change. The bench prints the core's own figure as iip3_core_dbm.
