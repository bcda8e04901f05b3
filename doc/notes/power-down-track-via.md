# Power-down PMOS row: no via on 0.45 um tracks

## Failure

The first drawing of the power-down devices (layout/bias_half.tcl, bias::power_down) failed LVS:
the PMOS clamp's drain and the buffer's gate were open from their metal2 tracks, so bias_p, en_d
and en_b each split into two nets, and the clamp and the buffer matched no schematic device.

## Cause

The three metal2 tracks under the PMOS row were drawn 0.45 um tall to fit between the n-tap ring
and the mirror's stripes. bias::via1 draws the via1 area 0.26 um wide and 0.1 um inside the
track at each end, so on those tracks it was 0.26 by 0.25 um. That is under the 0.26 um square
that Magic's via1 type needs to hold one cut with its enclosure, and Magic writes no cut for an
area smaller than that. The GDS had the metal1 and metal2 but no cut, so extraction saw no
connection; DRC was clean, since nothing drawn broke a rule.

## Fix

The tracks are 0.5 um tall (bias_p and en_b 39.7 to 40.2, en_d 40.45 to 40.95, en 41.2 to 41.7),
so the via1 areas on them are 0.26 by 0.30 um and Magic cuts each one; DRC in both decks is clean and
LVS matches (`signoff run signoff/lna_core.toml`, SIGNOFF PASS).
