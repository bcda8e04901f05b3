# lna_top's first DRC: MIM too near the d bar, a gap at the vss stack

## Failure

The first `signoff run signoff/lna_top.toml` failed DRC: capm.11 and capm.2b_a (MIM to unrelated
metal3, 1.34 and 1.2 um) near the south edge of Ct, and m2.2 and m3.2 (0.14 and 0.3 um spacing)
at the vss stack on the core's vss label. LVS and the bias row passed.

## Cause

Ct was placed 1.0 um north of the core's d bar (metal3), and its bottom plate and capacitor layer
came within 1.0 and 1.2 um of it. The vss stack's met2 and met3 stopped 0.1 um short of the
core's own vss pieces east of the label, which is a spacing error between shapes of one net.

## Fix

Ct (and so the tank above it) sits 1.5 um north of the d bar, and the stack's met2 and met3 run
0.1 um into the core's vss pieces. KLayout's deck and Magic's full rules are clean since.
