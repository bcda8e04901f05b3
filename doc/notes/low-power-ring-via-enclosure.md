# Low-power block: via1 on the ring without its metal2 enclosure

## Failure

The first drawing of the low-power devices in lna_core (layout/bias_half.tcl, bias::low_power)
failed Magic's full rules in 4 places on met2.5 and met2.4 (metal2 overlap of via1 under
0.03 um in one direction), all at the via1 that takes RS's switch's source band (vss) onto the
east side of the block's own p-tap ring. LVS and the core's bias row passed.

## Cause

The source band was drawn on metal2 to x = 109.9 um (the half's coordinates), and the via1 on
the ring's met1 was centred at 109.8 um, 0.26 um wide: it reached 109.93 um, 0.03 um past the
band's end, so metal2 did not enclose it there at all.

## Fix

The band runs to the ring's outer edge (110.1 um), 0.17 um past the via. Magic's rules and
KLayout's deck are clean, and LVS matches (`signoff run signoff/lna_core.toml`, SIGNOFF PASS).
