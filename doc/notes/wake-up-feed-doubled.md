# Wake-up over 2 us with lp high once the feed doubled

## Failure

With the 1/16 replica (a feed of four mirror units) and the 160/1 um cascode on the 4x side drawn
and extracted, the mode bench at ss_cold (`signoff sim signoff/cuyvel.toml mode --corner ss_cold
--at lp=1`) gave wake_us = 2.046 us with lp high, over the 2 us of the row wake_lp (1.71 us
before). With lp low it read 1.40 us, and the start-up at ss_cold 1.79 us (1.60 us before).

## Cause

The saved nodes of that run's first en edge show two parts:

- For 1.1 us after en rises the current stays near zero while bias_p slews down from vdd, where
  the power-down clamp held it. The 4x side's current pulls it at about 1.6 V/us; the feed's two
  new units add 160 um of 1 um long PMOS gate to bias_p's 400 um.
- Then the feed fills gr while vcas, charged by one unit into Ccas, is still low, so M2r and with
  it M1r are off: gr overshoots to 1.58 V (0.79 V final), g follows through RB to 0.99 V, the
  supply current peaks at 4.4 mA and settles with g at RB (Cin + Cgs), about 0.17 us, for
  another microsecond.

## Attempts

Each on a scratch copy of the extracted lna_top and of ip/lna_core.sp with the same edit in both,
`signoff sim signoff/cuyvel.toml mode --corner ss_cold --at lp=L`; wake_us with lp low / lp high:

| change | wake (us) | note |
|---|---|---|
| none | 1.40 / 2.05 | |
| injector xmsi 4/1 um (was 1/1) | 1.12 / 2.00 | bias_n rises only 10 mV more: xmss takes kick down as bias_n rises, so the injection is capped |
| xmsi 4/1 and a kick-gated 1/1 um pull-down on bias_p | 8.68 / 0.87 | ff_cold with lp high 10 us, the start-up bench never settled (30 us): rejected |
| a 0.46 pF MIM from vcas to gr, xmsi 1/1 | 1.61 / 1.94 | gr tracks vcas, no overshoot; g then climbs from below at RB (Cin + Cgs) |
| the same with xmsi 4/1 | 1.47 / 1.78 | |
| 1.8 pF from vcas to gr, xmsi 4/1 | 1.66 / 1.53 | a second 30 x 30 um MIM |
| RB 15 kohm (14.5 um), xmsi 4/1 | 1.31 / 1.55 | NF at ss_hot with lp high 4.200 dB against 4.150 dB |
| RB 20 um (about 21 kohm), xmsi 4/1 | 1.41 / 1.68 | NF at ss_hot with lp high 4.173 dB (`signoff sim ... rf --corner ss_hot --at lp=1`) |

## Fix

RB is 20 um long and the injector 4/1 um: no new capacitor, the smallest change to the drawing,
for 0.023 dB of noise figure at the tightest corner. On the same scratch copy: wake 1.11 and
1.37 us at ss_hot, 0.88 us at ff_cold and 1.09 us at tt with lp high; the start-up at ss_cold
1.39 us with lp low and 1.60 us with lp high. The figures of the drawn change are those of
`signoff run signoff/cuyvel.toml` (README, doc/design_review.rst).
