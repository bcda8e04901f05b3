# Model's output fit failed at the fast corners

## Failure

The first model bench fitted the output as a parallel R and C from the amplifier's output
impedance at 2.4 GHz with the mixer port taken away. It ran at tt, ss_cold and ss_hot, but stopped
at ff_cold and ff_hot: the admittance there had a negative susceptance (-0.16 and -0.46 mS), which
no parallel R and C can give (`signoff sim signoff/cuyvel.toml model`, extracted).

## Cause

Without the port's 36 fF the tank resonates above 2.4 GHz, most at the fast corners, where the
kit's capacitances are lowest, so the output is inductive in the band there.

## Fix

The model's output is the tank as the port sees it: rout, lout and cout in parallel, fitted by
least squares over 2.3 to 2.5 GHz (21 points), like the input branch. At ff_hot that gives
84.9 ohm, 5.41 nH and 0.78 pF. The inductor holds rfout at 0 V DC, so a biased load needs a
coupling capacitor; the model bench's port has none to bias.
