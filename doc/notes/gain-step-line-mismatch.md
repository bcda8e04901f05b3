# The step's spread with a copy of the whole gate line for each group

## Failure

With vh and vv each a full copy of vcas's line (xmpcas 80/1 um, xm2c 2 fingers, Rc and its
low-power segment), `signoff sim signoff/cuyvel.toml rf --corner tt --at att=1 --samples 20`
on the extracted lna_top with the new devices typed in read the step from 11.46 to 12.36 dB, a
sigma of 0.25 dB against the row's 0.15 dB. The supply current was 2.607 mA at tt, over the
2.60 mA of the idd_tt row: the line that is on added a whole I_b (36 uA).

## Cause

The split between M2a (on vcas) and M2v (on vv) moves with the difference between the two gate
voltages, about 0.03 dB per mV in those samples. Printed per sample (the rf deck's op, vv less
vcas in low gain), the difference ran from -18 to +12 mV. Most of it was I_b Rc: the voltage at
the foot of the diodes (rcas) differed between the two copies by up to 13 mV, the mismatch of
two mirror copies and two resistors times 0.32 V. The 2-finger diodes added 2 to 7 mV.

## Fix

- One Rc for all three lines: each diode's source is on rcas. Rc carries vcas's feed and the feed
  of the line that is on, so a feed's mismatch now reaches its line only through the diode's
  1/g_m (about 1 kohm).
- Each feed is half a mirror unit (40/1 um, I_b / 2), so the supply current is as it was
  (2.568 mA at tt).
- The diodes are 8 fingers of M2's 4.5/0.25 um, four times the area, for their V_T mismatch. At
  I_b / 2 they run at 1/32 of M2's density, so Rc grew to keep node c (and was raised further
  for M1's headroom, doc/notes/node-c-raised-low-gain.md).

The same 20 samples then read 11.71 to 12.06 dB, sigma 0.095 dB; with the make-before-break
control (doc/notes/gain-step-make-before-break.md) 11.76 to 12.11 dB, sigma 0.098 dB.
